* Written by spice/behav/gen_ring_views.py from a DC run of the bias's diode stacks at tt, 25 C
* (build/behav_tables); do not edit, run the script.
* bora_vco_bias, behavioural view. Ports as the transistor cell:
* VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE.
* Equations (the plan's "Loop sign, references and gain"), fitted to the transistor bias at tt:
*   I_ring = EN * ( i0*(1 + s*code) + max(VDD - VCTRL - vsg, 0)/rd )
*            the trimmed reference plus the degenerated control PMOS; code = TRIM[3:0]
*   VN = TNI(I_ring), VP = VDD - TPI(I_ring/2)   the inverse I-V tables of the bias's diode
*            stacks: a stage's starving devices then carry I_ring
*   I_BCP  = I_ring / m, sunk from IBCP             (m = 20, as the transistor bias)
*   VPRE   = VDD - vsg - imid*rd through 200 ohm    the control PMOS's replica at mid-window
* Fit (the loop bench's band run at tt, build/dev/lead/tr/t1/ring_codes): the ring gives about
* 4.26 GHz per mA of I_ring; 2.44 GHz at code 0 and 0.243 GHz a code at VPRE = 0.339 V, and
* Kvco about -3 GHz/V, so rd = 1.42 kohm, i0 = 0.459 mA, s = 0.124, imid = 0.113 mA.
* Supply and temperature dependence are left out: this view is for closing the loop at tt.
.subckt bora_vco_bias VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE
.param i0=0.459m s=0.124 vsg=0.2 rd=1.42k imid=0.113m m=20
Bcode code 0 V = (v(TRIM3)>0.5*v(VDD) ? 8 : 0) + (v(TRIM2)>0.5*v(VDD) ? 4 : 0)
+ + (v(TRIM1)>0.5*v(VDD) ? 2 : 0) + (v(TRIM0)>0.5*v(VDD) ? 1 : 0)
Ben en_on 0 V = v(EN) > 0.5*v(VDD) ? 1 : 0
Bir ir 0 V = v(en_on) * (i0/rscale*(1+s*v(code)) + max(v(VDD)-v(VCTRL)-vsg, 0)/(rd*rscale))
Bvn VN VSS V = pwl(v(ir),
+ 3.462e-06,0.15, 7.374e-06,0.17, 1.546e-05,0.19, 3.153e-05,0.21, 6.155e-05,0.23,
+ 0.0001131,0.25, 0.0001935,0.27, 0.0003082,0.29, 0.0004599,0.31, 0.0006483,0.33,
+ 0.0008718,0.35, 0.001127,0.37, 0.001412,0.39, 0.001721,0.41, 0.002053,0.43, 0.002404,0.45,
+ 0.002771,0.47, 0.003152,0.49, 0.003545,0.51, 0.003948,0.53, 0.004355,0.55, 0.004774,0.57,
+ 0.005198,0.59, 0.005627,0.61, 0.006059,0.63, 0.006492,0.65, 0.006927,0.67, 0.007363,0.69)
Bvp VP VSS V = v(VDD) - pwl(0.5*v(ir),
+ 2.533e-06,0.15, 5.284e-06,0.17, 1.069e-05,0.19, 2.064e-05,0.21, 3.753e-05,0.23,
+ 6.381e-05,0.25, 0.0001016,0.27, 0.0001525,0.29, 0.0002176,0.31, 0.0002975,0.33,
+ 0.0003924,0.35, 0.0005022,0.37, 0.0006268,0.39, 0.0007657,0.41, 0.0009184,0.43,
+ 0.001084,0.45, 0.001263,0.47, 0.001453,0.49, 0.001654,0.51, 0.001866,0.53, 0.002086,0.55,
+ 0.002315,0.57, 0.002552,0.59, 0.002793,0.61, 0.003043,0.63, 0.003299,0.65, 0.003559,0.67,
+ 0.003824,0.69)
Bbcp IBCP VSS I = v(ir)/m * (1-exp(-max(v(IBCP)-v(VSS),0)/0.05))
Bpre pre0 VSS V = v(VDD) - vsg - imid*rd*rscale
Rpre pre0 VPRE 200
.ends bora_vco_bias
