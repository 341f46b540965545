* bora_lf: loop filter, behavioural view
.subckt bora_lf VDD VSS VCTRL PRE VPRE
* values as the transistor cell
.param r1=2.7k c1=72p c2=4.3p
R1 VCTRL nz {r1*rscale}
C1 nz VDD {c1*cscale}
C2 VCTRL VDD {c2*cscale}
* wire load
Cw nz VSS {cwire*cscale}
* PRE closes ideal 100 ohm switches from VCTRL and the R1-C1 node to VPRE
S1 VCTRL VPRE PRE VSS sw_lf
S2 nz VPRE PRE VSS sw_lf
.model sw_lf sw(vt=0.35 vh=0.02 ron=100 roff=1e12)
.ends bora_lf
