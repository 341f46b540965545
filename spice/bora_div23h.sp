* bora_div23h: TSPC 2/3 divider cell with a hold, the divider's last cell
.subckt bora_div23h VDD VSS CLK MODIN P HOLD OUT MODOUT
* bora_div23 with one more input in the F flip-flop's input stage: xf = NOT(OUT + M*P + HOLD).
* HOLD high keeps xf low, so OUT stays low and MODOUT falls at the next edge: the cell rests in
* the state that a four-cell chain cycle gives it at FB's rise, and starts from it when HOLD falls.
* rvt throughout and l = 20n, as bora_div23
* --- F flip-flop: input stage xf = NOT(OUT + M*P + HOLD) while CLK is low ---
* four PMOS in series: this cell runs at an eighth of the input rate, so its xf may rise slower
* than the first cells'; HOLD's PMOS at VDD, 2 fins as the others
Npfh  pfh HOLD VDD VDD pmos_rvt l=20n nfin=2
Npf1  pf1 OUT  pfh VDD pmos_rvt l=20n nfin=2
Npf2  pf2 MODOUT pf1 VDD pmos_rvt l=20n nfin=2
Npf3  pf2 P    pf1 VDD pmos_rvt l=20n nfin=2
Npfc  xf  CLK  pf2 VDD pmos_rvt l=20n nfin=2
* pull-down at any phase: OUT, P and M in series (P next to xf, note "Divider: charge sharing in
* the F flip-flop's input stage"), or HOLD; one fin each
Nnf1  xf  OUT  VSS VSS nmos_rvt l=20n nfin=1
Nnf2  xf  P    nf1 VSS nmos_rvt l=20n nfin=1
Nnf3  nf1 MODOUT VSS VSS nmos_rvt l=20n nfin=1
Nnfh  xf  HOLD VSS VSS nmos_rvt l=20n nfin=1
* precharged stage: yf falls at the rising edge when xf is high
Npyf  yf  CLK  VDD VDD pmos_rvt l=20n nfin=1
Nnyf1 yf  xf   nyf VSS nmos_rvt l=20n nfin=2
Nnyf2 nyf CLK  VSS VSS nmos_rvt l=20n nfin=2
* output stage: OUT = NOT yf while CLK is high
Npo   OUT yf   VDD VDD pmos_rvt l=20n nfin=2
Nno1  OUT CLK  no1 VSS nmos_rvt l=20n nfin=2
Nno2  no1 yf   VSS VSS nmos_rvt l=20n nfin=2
* --- M flip-flop: samples OUT; its output stage gates MODIN (as bora_div23) ---
Npm1  pm1 OUT  VDD VDD pmos_rvt l=20n nfin=1
Npmc  xm  CLK  pm1 VDD pmos_rvt l=20n nfin=1
Nnm1  xm  OUT  VSS VSS nmos_rvt l=20n nfin=1
Npym  ym  CLK  VDD VDD pmos_rvt l=20n nfin=1
Nnym1 ym  xm   nym VSS nmos_rvt l=20n nfin=2
Nnym2 nym CLK  VSS VSS nmos_rvt l=20n nfin=2
* mb's pull-ups through HOLD's PMOS (2 fins, so that the pair in series still pulls mb up within
* a phase; a slower MODOUT fall only widens its margin after the previous cell's); HOLD's NMOS
* holds mb low
Npmbh pmh  HOLD VDD VDD pmos_rvt l=20n nfin=2
Npmb1 mb  ym   pmh VDD pmos_rvt l=20n nfin=1
Npmb2 mb  MODIN pmh VDD pmos_rvt l=20n nfin=1
Nnmbh mb  HOLD VSS VSS nmos_rvt l=20n nfin=1
Nnmb1 mb  CLK  nmb1 VSS nmos_rvt l=20n nfin=1
Nnmb2 nmb1 ym  nmb2 VSS nmos_rvt l=20n nfin=1
Nnmb3 nmb2 MODIN VSS VSS nmos_rvt l=20n nfin=1
* inverter to MODOUT: 2 fins, as the other cells (it is cell 2's MODIN)
Npmo  MODOUT mb VDD VDD pmos_rvt l=20n nfin=2
Nnmo  MODOUT mb VSS VSS nmos_rvt l=20n nfin=2
* wire load on every local net
Cw_pfh  pfh  VSS {cwire*cscale}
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
Cw_pmh  pmh  VSS {cwire*cscale}
.ends bora_div23h
