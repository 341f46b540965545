* bora_pfd: BORA tri-state phase-frequency detector with a delayed reset.
*
* Ports: VDD VSS REF FB UP DN
*   UP rises on a rising edge of REF (REF leads), DN on a rising edge of FB (FB leads); when both
*   are high, RST = UP.DN, delayed, clears both. The delay keeps both pump sides on long enough
*   to reach their full current at zero phase error (no dead zone): 83 ps at tt, 121 ps at ss and
*   58 ps at ff, with bora_cp at 50 uA, code 1; the pump's current passes 90 % of its value 12 to
*   18 ps into a pulse (build/dev/pump/final/<corner>/<corner>_zero and _fblag/_fblead,
*   2026-12-20; 2 ps time step).
*
* Each side is a resettable dynamic flip-flop with D = 1 (two stages, six devices), an output
* inverter and a keeper:
*   X: precharged high through NP1 (RST low) and NP2 (clock low), discharged by NN1 when RST
*      rises; it floats only while the clock is high (2 ns at 250 MHz).
*   Y: discharged by NN2 and NN3 when the clock rises with X high (the edge that sets the output),
*      pulled high by NP3 when X falls (reset).
*   The keeper (NP5, NN5: rvt, 1 fin) holds Y between those events, so the output stays put when
*   the other input is missing for many cycles (acquisition).
* Sizes: minimum (1 fin) where the node only drives gates inside the cell; 2 fins on the Y
* evaluate path, against a 1-fin rvt keeper; 2-fin output inverters for the pump's switch drivers
* (8 fins of gate load on each output). Power: 1.0 to 1.3 uW at 250 MHz over the corners.
* The reset path is a NAND of UP and DN, then three minimum inverters; Cd sets most of the delay.
*
* Wire load: every local net carries cwire*cscale.
.subckt bora_pfd VDD VSS REF FB UP DN
*
* ---- UP side (clock REF) ----
NPu1 xu1 RST VDD VDD pmos_lvt l=20n nfin=1   $ precharge of X, off during reset
NPu2 xu  REF xu1 VDD pmos_lvt l=20n nfin=1   $ precharge of X while REF is low
NNu1 xu  RST VSS VSS nmos_lvt l=20n nfin=1   $ reset discharges X
NPu3 yu  xu  VDD VDD pmos_lvt l=20n nfin=2   $ X low (reset) pulls Y high
NNu2 yu  REF yu1 VSS nmos_lvt l=20n nfin=2   $ REF edge with X high discharges Y; 2 fins against the keeper
NNu3 yu1 xu  VSS VSS nmos_lvt l=20n nfin=2
NPu4 UP  yu  VDD VDD pmos_lvt l=20n nfin=2   $ output inverter: drives the pump's UP inverter (8 fins)
NNu4 UP  yu  VSS VSS nmos_lvt l=20n nfin=2
NPu5 yu  UP  VDD VDD pmos_rvt l=20n nfin=1   $ keeper: holds Y high while UP is low
NNu5 yu  UP  VSS VSS nmos_rvt l=20n nfin=1   $ keeper: holds Y low while UP is high
*
* ---- DN side (clock FB), the same ----
NPd1 xd1 RST VDD VDD pmos_lvt l=20n nfin=1
NPd2 xd  FB  xd1 VDD pmos_lvt l=20n nfin=1
NNd1 xd  RST VSS VSS nmos_lvt l=20n nfin=1
NPd3 yd  xd  VDD VDD pmos_lvt l=20n nfin=2
NNd2 yd  FB  yd1 VSS nmos_lvt l=20n nfin=2
NNd3 yd1 xd  VSS VSS nmos_lvt l=20n nfin=2
NPd4 DN  yd  VDD VDD pmos_lvt l=20n nfin=2   $ drives the pump's DN switch drivers (8 fins)
NNd4 DN  yd  VSS VSS nmos_lvt l=20n nfin=2
NPd5 yd  DN  VDD VDD pmos_rvt l=20n nfin=1
NNd5 yd  DN  VSS VSS nmos_rvt l=20n nfin=1
*
* ---- reset: RST = UP.DN after the delay ----
NPr1 rb  UP  VDD VDD pmos_lvt l=20n nfin=1   $ NAND of UP and DN, minimum size (slow on purpose)
NPr2 rb  DN  VDD VDD pmos_lvt l=20n nfin=1
NNr1 rb  UP  r1  VSS nmos_lvt l=20n nfin=1
NNr2 r1  DN  VSS VSS nmos_lvt l=20n nfin=1
Cd   rb  VSS {2f*cscale}                     $ reset delay: with the 1-fin NAND sets most of the pulse width
NPt0 rd0 rb  VDD VDD pmos_lvt l=20n nfin=1   $ three minimum inverters: delay, and RST active high
NNt0 rd0 rb  VSS VSS nmos_lvt l=20n nfin=1
NPt1 rd1 rd0 VDD VDD pmos_lvt l=20n nfin=1
NNt1 rd1 rd0 VSS VSS nmos_lvt l=20n nfin=1
NPt2 RST rd1 VDD VDD pmos_lvt l=20n nfin=1
NNt2 RST rd1 VSS VSS nmos_lvt l=20n nfin=1
*
* ---- wire load on every local net ----
Cw_xu  xu  VSS {cwire*cscale}
Cw_xu1 xu1 VSS {cwire*cscale}
Cw_yu  yu  VSS {cwire*cscale}
Cw_yu1 yu1 VSS {cwire*cscale}
Cw_xd  xd  VSS {cwire*cscale}
Cw_xd1 xd1 VSS {cwire*cscale}
Cw_yd  yd  VSS {cwire*cscale}
Cw_yd1 yd1 VSS {cwire*cscale}
Cw_rb  rb  VSS {cwire*cscale}
Cw_r1  r1  VSS {cwire*cscale}
Cw_rd0 rd0 VSS {cwire*cscale}
Cw_rd1 rd1 VSS {cwire*cscale}
Cw_RST RST VSS {cwire*cscale}
.ends bora_pfd
