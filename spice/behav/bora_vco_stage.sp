* Written by spice/behav/gen_ring_views.py from a DC run of the bias's diode stacks at tt, 25 C
* (build/behav_tables); do not edit, run the script.
* bora_vco_stage, behavioural view: a current-starved inverter.
* Ports as the transistor cell: VDD VSS IN OUT VP VN.
* Equations: the pull-down current is the starving NMOS stack's, In = TN(VN), and the pull-up the
* starving PMOS stack's, Ip = 2*TP(VDD - VP): TN and TP are the I-V tables of the bias's
* diode-connected stacks (the stage's NMOS stack is the same size as the bias's VN diode, and
* its PMOS stack twice the VP diode). So the view takes the transistor bias's VP and VN, and the
* bias's behavioural view gives VP and VN that the transistor stage reads the same way.
* The input steers between the two currents with a tanh about VDD/2, and each side fades out
* within about 40 mV of its rail. cst is the node's capacitance (about 50 fF in the transistor
* stage); with the bias's view it puts the ring near 4 GHz at code 7 at VPRE.
* The ring's operating point on these views met a singular matrix in the direct Newton step from
* .ic (build/dev/lead/bring2/codes); gmin stepping from the start finds it cleanly, so any deck
* that includes this view skips the direct step.
.option noopiter
.subckt bora_vco_stage VDD VSS IN OUT VP VN
.param cst=47.4f
Bpu VDD OUT I = 2*max(0, pwl(v(VDD)-v(VP),
+ 0.15,2.5333e-06, 0.17,5.2842e-06, 0.19,1.0688e-05, 0.21,2.0641e-05, 0.23,3.7531e-05,
+ 0.25,6.3815e-05, 0.27,0.00010162, 0.29,0.00015253, 0.31,0.00021762, 0.33,0.00029749,
+ 0.35,0.00039236, 0.37,0.0005022, 0.39,0.00062676, 0.41,0.00076566, 0.43,0.00091838,
+ 0.45,0.0010843, 0.47,0.0012628, 0.49,0.001453, 0.51,0.0016542, 0.53,0.0018655,
+ 0.55,0.0020862, 0.57,0.0023154, 0.59,0.0025523, 0.61,0.0027933, 0.63,0.0030435,
+ 0.65,0.0032989, 0.67,0.0035589, 0.69,0.003824))
+ * 0.5*(1-tanh((v(IN)-v(VSS)-0.5*(v(VDD)-v(VSS)))/0.03))
+ * (1-exp(-max(v(VDD)-v(OUT),0)/0.04))
Bpd OUT VSS I = max(0, pwl(v(VN)-v(VSS),
+ 0.15,3.4619e-06, 0.17,7.3737e-06, 0.19,1.5459e-05, 0.21,3.1531e-05, 0.23,6.155e-05,
+ 0.25,0.00011307, 0.27,0.0001935, 0.29,0.00030824, 0.31,0.00045985, 0.33,0.00064832,
+ 0.35,0.00087181, 0.37,0.0011274, 0.39,0.0014117, 0.41,0.0017213, 0.43,0.0020529,
+ 0.45,0.0024036, 0.47,0.0027707, 0.49,0.0031518, 0.51,0.0035448, 0.53,0.0039477,
+ 0.55,0.0043551, 0.57,0.004774, 0.59,0.0051983, 0.61,0.0056269, 0.63,0.0060586,
+ 0.65,0.0064924, 0.67,0.0069275, 0.69,0.0073629))
+ * 0.5*(1+tanh((v(IN)-v(VSS)-0.5*(v(VDD)-v(VSS)))/0.03))
+ * (1-exp(-max(v(OUT)-v(VSS),0)/0.04))
Cst OUT VSS {cst*cscale}
* output conductance, as the starving devices' own: 20 kohm to mid-supply, at most 17.5 uA at a
* rail, under 2 % of a stage's current; with only a 1 Mohm path the operating point met a
* singular matrix (build/dev/lead/bring2)
Rdu OUT VDD 40k
Rdd OUT VSS 40k
Cw OUT VSS {cwire*cscale*wscale}
.ends bora_vco_stage
