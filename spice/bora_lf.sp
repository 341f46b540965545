* bora_lf: BORA's loop filter, second order, passive, referred to VDD.
* Ports: VDD VSS VCTRL PRE VPRE
*
* R1 in series with C1, and C2, from VCTRL to VDD: the filter stores VDD - VCTRL, so supply ripple
* above the loop bandwidth leaves the control PMOS's current alone. PRE (active high) closes two
* transmission gates, from VCTRL and from the R1-C1 node to VPRE, so that the band search counts
* at VPRE and C1 starts the close of the loop already at VPRE (design review R2).
*
* Values: the crossover is wc = Icp*R1*|Kvco|/N; with Icp = k*I_ring and Kvco ~ f/(I_ring*Rd) it
* is k*fref*R1/Rd, the same at every N, band and rscale (design review R6). For a crossover of
* 3.5 MHz (a -3 dB bandwidth near 5 MHz, the plan's aim) with the first-cut ring's
* |Kvco| = 2.8 GHz/V and Icp = 47 uA at N = 16 (the oscillator's first tt runs):
*   R1 = wc*N/(Icp*|Kvco|) = 2.2e7*16/(47u*2.8G) = 2.7 kohm;
*   C1 = 4/(wc*R1) = 68 pF: the zero at a quarter of the crossover (0.87 MHz);
*   C2 = 1/(4*wc*R1) = 4.3 pF: the pole at four times the crossover (14 MHz);
*   phase margin about atan(4) - atan(1/4) - wc*Tref/2 = 76 - 14 - 2.5 = 59.5 deg.
* Resistors are ideal x rscale, capacitors ideal x cscale.
.subckt bora_lf VDD VSS VCTRL PRE VPRE
R1 VCTRL nz {2.7k*rscale}
C1 nz VDD {68p*cscale}
C2 VCTRL VDD {4.3p*cscale}
* PRE's complement for the PMOS halves of the gates
Nib preb PRE VSS VSS nmos_lvt l=20n nfin=2    $ drives two 16/32-fin gates in well under 1 ns
Nip preb PRE VDD VDD pmos_lvt l=20n nfin=2
* gate on VCTRL: 16 fins each side, 0.5 kohm at tt (0.72 kohm at ss) at mid-window against C2;
* off, 17 pA (87 pA at ss, 125 C) with 0.1 V across: under 1e-6 of Icp (run: build/dev/lead/tg.sp)
Nsv VCTRL PRE VPRE VSS nmos_lvt l=20n nfin=16
Npsv VCTRL preb VPRE VDD pmos_lvt l=20n nfin=16
* gate on the R1-C1 node: 32 fins each side, about 0.25 kohm, so that C1 settles through it and the
* VPRE buffer's 200 ohm in about 36 ns (tau) at tt
Nsz nz PRE VPRE VSS nmos_lvt l=20n nfin=32
Npsz nz preb VPRE VDD pmos_lvt l=20n nfin=32
Cw_nz nz VSS {cwire*cscale}
Cw_preb preb VSS {cwire*cscale}
.ends bora_lf
