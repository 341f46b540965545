* bora_vco_stage: one stage of BORA's seven-stage current-starved ring oscillator.
* Ports: VDD VSS IN OUT VP VN
*   IN, OUT  the stage's input and output (the ring's nodes)
*   VP, VN   gates of the starving PMOS and NMOS, from bora_vco_bias. VN is the gate of a diode
*            stack of the same NMOS, 1:1, carrying the summed bias current I_ring, so each
*            stage's starving NMOS carries up to I_ring while it pulls OUT down; VP is a 2:1
*            mirror of a half-current PMOS diode stack.
* Sizing. A fin of the kit has only about 0.07 fF of gate capacitance, and a ring quiet enough
* for the jitter budget must run near 1 mA at 4 GHz ("starve it lightly": flicker sets a ring's
* noise), so the node capacitance comes from wide inverters: about 50 fF a node (from the
* ring's supply current, I = 7 C VDD f); the plan's quick probe with 4-fin inverters ran at
* 8 to 11 GHz on 0.1 to 0.5 mA. With these sizes the ring runs at
* about 4 GHz on I_ring ~ 0.94 mA (tt, 40 C; osc bench, build/dev/ring/osc_tt, 2026-12-20).
* Starving devices are two in series: the kit's models are fitted at l = 20 nm only, and the
* stack acts as a 40 nm channel (more output resistance, less flicker, less shift with VDD).
.subckt bora_vco_stage VDD VSS IN OUT VP VN
* inverter: wide, so that the node is ~50 fF and the stage is starved (its current is the
* starving pair's, not the inverter's); it drops little of the 0.665 V headroom at ss
Nin  OUT IN sn2 VSS nmos_lvt l=20n nfin=260
Nip  OUT IN sp2 VDD pmos_lvt l=20n nfin=340
* starving NMOS: 2 in series, 300 fins, 1:1 with the bias's VN diode stack; sized for headroom
* at ss (0.665 V, 125 C): with 200 fins the stacks ran short and pushing rose to +0.41 %/%
* (note "Ring stage: starving devices short of headroom at ss")
Nsn1 sn2 VN sn1 VSS nmos_lvt l=20n nfin=300
Nsn2 sn1 VN VSS VSS nmos_lvt l=20n nfin=300
* starving PMOS: 2 in series, 400 fins (a PMOS fin carries ~0.77x an NMOS fin's current);
* 2:1 with the bias's VP diode stack (200 fins, half the current)
Nsp1 sp2 VP sp1 VDD pmos_lvt l=20n nfin=400
Nsp2 sp1 VP VDD VDD pmos_lvt l=20n nfin=400
* wire load on every local net
Cw_sn2 sn2 VSS {cwire*cscale*wscale}
Cw_sn1 sn1 VSS {cwire*cscale*wscale}
Cw_sp2 sp2 VSS {cwire*cscale*wscale}
Cw_sp1 sp1 VSS {cwire*cscale*wscale}
.ends bora_vco_stage
