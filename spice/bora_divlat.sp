* bora_divlat: static D latch of the divider's P and EXT register
.subckt bora_divlat VDD VSS D EN ENB QB
* transparent while EN is high (ENB its complement); QB = NOT D. Static, since the register may
* hold for a whole FB period at the slowest ring (tens of ns). rvt and one fin throughout: it
* switches at most once an FB period, and its slowest path has about two VCO periods
* transmission gate: D to the storage node s while EN is high
Ntn  s  EN  D   VSS nmos_rvt l=20n nfin=1
Ntp  s  ENB D   VDD pmos_rvt l=20n nfin=1
* inverter: s to QB
Nip  QB s   VDD VDD pmos_rvt l=20n nfin=1
Nin  QB s   VSS VSS nmos_rvt l=20n nfin=1
* feedback: a clocked inverter from QB to s, on while EN is low, off while the gate writes
Nfp1 f1 QB  VDD VDD pmos_rvt l=20n nfin=1
Nfp2 s  EN  f1  VDD pmos_rvt l=20n nfin=1
Nfn2 s  ENB f2  VSS nmos_rvt l=20n nfin=1
Nfn1 f2 QB  VSS VSS nmos_rvt l=20n nfin=1
* wire load on every local net
Cw_s  s  VSS {cwire*cscale}
Cw_f1 f1 VSS {cwire*cscale}
Cw_f2 f2 VSS {cwire*cscale}
.ends bora_divlat
