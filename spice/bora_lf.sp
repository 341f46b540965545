* bora_lf: loop filter, passive, second order
.subckt bora_lf VDD VSS VCTRL PRE VPRE
* R1-C1 and C2 to VDD, so the filter holds VDD - VCTRL: zero at a quarter of the 3.5 MHz
* crossover, pole at four times it; C1 72p (68p left ff's least phase margin at 58.6 deg with
* the unit-stack bias)
R1 VCTRL nz {2.7k*rscale}
C1 nz VDD {72p*cscale}
C2 VCTRL VDD {4.3p*cscale}
* PRE's complement for the PMOS halves of the gates
Nib preb PRE VSS VSS nmos_lvt l=20n nfin=2    $ drives two 16/32-fin gates in well under 1 ns
Nip preb PRE VDD VDD pmos_lvt l=20n nfin=2
* gate on VCTRL: 16 fins each side, ~0.5 kohm against C2; off, it leaks under 1e-6 of Icp
Nsv VCTRL PRE VPRE VSS nmos_lvt l=20n nfin=16
Npsv VCTRL preb VPRE VDD pmos_lvt l=20n nfin=16
* gate on the R1-C1 node: 32 fins each side, ~0.25 kohm, so that C1 settles to VPRE in ~36 ns
* (tau) at tt
Nsz nz PRE VPRE VSS nmos_lvt l=20n nfin=32
Npsz nz preb VPRE VDD pmos_lvt l=20n nfin=32
* wire load on every local net
Cw_nz nz VSS {cwire*cscale}
Cw_preb preb VSS {cwire*cscale}
.ends bora_lf
