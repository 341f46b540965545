* bora_divlat: static D latch of the divider's P and EXT register
.subckt bora_divlat VDD VSS D EN ENB Q QB
* transparent while EN is high (ENB its complement); Q = D (the storage node), QB = NOT D.
* Static, since it may hold for a whole FB period at the slowest ring (tens of ns). rvt and one
* fin throughout: it switches at most once an FB period and has some two VCO periods to settle;
* while it holds, the feedback drives Q's load (a cell's P input, three fins of gates)
* transmission gate: D to the storage node Q while EN is high
Ntn  Q  EN  D   VSS nmos_rvt l=20n nfin=1
Ntp  Q  ENB D   VDD pmos_rvt l=20n nfin=1
* inverter: Q to QB
Nip  QB Q   VDD VDD pmos_rvt l=20n nfin=1
Nin  QB Q   VSS VSS nmos_rvt l=20n nfin=1
* feedback: a clocked inverter from QB to Q, on while EN is low, off while the gate writes
Nfp1 f1 QB  VDD VDD pmos_rvt l=20n nfin=1
Nfp2 Q  EN  f1  VDD pmos_rvt l=20n nfin=1
Nfn2 Q  ENB f2  VSS nmos_rvt l=20n nfin=1
Nfn1 f2 QB  VSS VSS nmos_rvt l=20n nfin=1
* wire load on every local net
Cw_f1 f1 VSS {cwire*cscale}
Cw_f2 f2 VSS {cwire*cscale}
.ends bora_divlat
