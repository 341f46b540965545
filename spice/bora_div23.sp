* bora_div23: TSPC 2/3 divider cell
.subckt bora_div23 VDD VSS CLK MODIN P OUT MODOUT
* rvt throughout: dynamic nodes hold for half a slow clock at 125 C; l = 20n, as fitted
* --- F flip-flop: input stage xf = NOT(OUT + M*P) while CLK is low ---
* three PMOS in series pull xf up in the low half-cycle, the slowest edge of the loop: 2 fins each
Npf1  pf1 OUT  VDD VDD pmos_rvt l=20n nfin=2
Npf2  pf2 MODOUT pf1 VDD pmos_rvt l=20n nfin=2
Npf3  pf2 P    pf1 VDD pmos_rvt l=20n nfin=2
Npfc  xf  CLK  pf2 VDD pmos_rvt l=20n nfin=2
* pull-down at any phase: OUT, or P and M in series; P (static) next to xf, so that with P low
* nf1's charge cannot lift xf when M rises
Nnf1  xf  OUT  VSS VSS nmos_rvt l=20n nfin=1
Nnf2  xf  P    nf1 VSS nmos_rvt l=20n nfin=1
Nnf3  nf1 MODOUT VSS VSS nmos_rvt l=20n nfin=1
* precharged stage: yf falls at the rising edge when xf is high; starts each OUT edge, so 2 fins
* against 1 of precharge
Npyf  yf  CLK  VDD VDD pmos_rvt l=20n nfin=1
Nnyf1 yf  xf   nyf VSS nmos_rvt l=20n nfin=2
Nnyf2 nyf CLK  VSS VSS nmos_rvt l=20n nfin=2
* output stage: OUT = NOT yf while CLK is high; drives the next cell's clock and four gates here:
* 2 fins each side
Npo   OUT yf   VDD VDD pmos_rvt l=20n nfin=2
Nno1  OUT CLK  no1 VSS nmos_rvt l=20n nfin=2
Nno2  no1 yf   VSS VSS nmos_rvt l=20n nfin=2
* --- M flip-flop: samples OUT; its output stage gates MODIN ---
* input stage: clocked inverter of OUT, one fin each: its load is one precharged gate
Npm1  pm1 OUT  VDD VDD pmos_rvt l=20n nfin=1
Npmc  xm  CLK  pm1 VDD pmos_rvt l=20n nfin=1
Nnm1  xm  OUT  VSS VSS nmos_rvt l=20n nfin=1
* precharged stage: 2 fins of pull-down, so that ym falls well before the output stage pulls mb
Npym  ym  CLK  VDD VDD pmos_rvt l=20n nfin=1
Nnym1 ym  xm   nym VSS nmos_rvt l=20n nfin=2
Nnym2 nym CLK  VSS VSS nmos_rvt l=20n nfin=2
* output stage mb = NOT(ym * MODIN) while CLK is high: one fin each; the series three are weak
* against ym's fall, which keeps mb's dip small when MODIN is high and mb stays high
Npmb1 mb  ym   VDD VDD pmos_rvt l=20n nfin=1
Npmb2 mb  MODIN VDD VDD pmos_rvt l=20n nfin=1
Nnmb1 mb  CLK  nmb1 VSS nmos_rvt l=20n nfin=1
Nnmb2 nmb1 ym  nmb2 VSS nmos_rvt l=20n nfin=1
Nnmb3 nmb2 MODIN VSS VSS nmos_rvt l=20n nfin=1
* inverter: M to this cell's input stage and MODOUT (the previous cell's MODIN, or FB);
* 2 fins for FB's edge into the PFD
Npmo  MODOUT mb VDD VDD pmos_rvt l=20n nfin=2
Nnmo  MODOUT mb VSS VSS nmos_rvt l=20n nfin=2
* wire load on every local net
Cw_pf1  pf1  VSS {cwire*cscale}
Cw_pf2  pf2  VSS {cwire*cscale}
Cw_xf   xf   VSS {cwire*cscale}
Cw_nf1  nf1  VSS {cwire*cscale}
Cw_yf   yf   VSS {cwire*cscale}
Cw_nyf  nyf  VSS {cwire*cscale}
Cw_no1  no1  VSS {cwire*cscale}
Cw_pm1  pm1  VSS {cwire*cscale}
Cw_xm   xm   VSS {cwire*cscale}
Cw_ym   ym   VSS {cwire*cscale}
Cw_nym  nym  VSS {cwire*cscale}
Cw_mb   mb   VSS {cwire*cscale}
Cw_nmb1 nmb1 VSS {cwire*cscale}
Cw_nmb2 nmb2 VSS {cwire*cscale}
.ends bora_div23
