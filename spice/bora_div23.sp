* bora_div23: TSPC 2/3 cell of BORA's modular divider (after Vaucher's chain of 2/3 cells).
* Ports: VDD VSS CLK MODIN P OUT MODOUT
*
* Two flip-flops clocked on the rising CLK edge (k counts CLK cycles):
*   F[k+1] = NOT( F[k] + M[k]*P )      OUT = F: divides by 2, or by 3 when M*P holds F low once more
*   M[k+1] = MODIN[k] * F[k]           MODOUT = M: high for one CLK cycle once a chain cycle
* MODIN comes from the next (slower) cell, whose clock is OUT; it changes a cell delay after OUT
* rises, in a cycle where F was low before the edge, so it is never sampled while it moves.
* A behavioural run of these equations (build/dev/div/logic_check.py) gave N = 14..18 from 20
* random start states.
*
* Both flip-flops are true-single-phase (TSPC, Yuan and Svensson): a clocked input stage (a gate
* with a PMOS in series, transparent while CLK is low), a precharged NMOS stage and a clocked
* output stage. The F flip-flop carries its logic in the input stage: xf = NOT(F + M*P), so OUT
* comes straight from the output stage with no inverter in the divide-by-2 loop. OUT never holds
* high across an edge (F is high one cycle at a time), so the precharged node's fall at the rising
* edge cannot glitch it. The M flip-flop samples F and gates MODIN in its output stage:
* mb = NOT(ym * MODIN); MODIN moves only while ym is low (see above). An inverter gives MODOUT.
*
* Devices: rvt throughout. A TSPC stage holds its output by charge for half a clock period, and
* the later cells are clocked at a quarter and an eighth of the input rate; at ss, 125 C an lvt
* cell leaked enough to stop dividing at a 0.5 GHz input (note "Divider: lvt dynamic nodes leaked at 125 C with a 0.5 GHz input"). An rvt fin
* leaks 1.1 nA (P) and 0.32 nA (N) there, about six times less than lvt, and still gives 36 uA
* (N) / 32 uA (P) at 0.7 V, tt (build/dev/div/char_ss/leak, char_tt/leak).
* Sizes: the cell is copied four times and its first instance is a load on the ring's output, so
* every device is as small as the speed asks: the clocked devices of the divide-by-2 loop and
* the outputs carry 2 fins, the rest 1. CLK presents 0.45 fF at tt (12 fins; 0.40 at ss, 0.54
* at ff). With these sizes the chain divides correctly up to 23.1 GHz at tt, 25 C and 16.4 GHz at
* ss, 125 C, and draws 6 uW at 4 GHz (build/dev/div/final, 2026-12-20).
* l = 20n (the models are fitted there).
.subckt bora_div23 VDD VSS CLK MODIN P OUT MODOUT
* --- F flip-flop: input stage xf = NOT(OUT + M*P) while CLK is low ---
* three PMOS in series pull xf up in the low half-cycle, the slowest edge of the loop: 2 fins each
Npf1  pf1 OUT  VDD VDD pmos_rvt l=20n nfin=2
Npf2  pf2 MODOUT pf1 VDD pmos_rvt l=20n nfin=2
Npf3  pf2 P    pf1 VDD pmos_rvt l=20n nfin=2
Npfc  xf  CLK  pf2 VDD pmos_rvt l=20n nfin=2
* pull-down, active at any phase: OUT alone, or P and M in series. P (static) sits next to xf:
* with P low, xf never meets nf1 (the reverse order let nf1's charge lift xf when M rose)
Nnf1  xf  OUT  VSS VSS nmos_rvt l=20n nfin=1
Nnf2  xf  P    nf1 VSS nmos_rvt l=20n nfin=1
Nnf3  nf1 MODOUT VSS VSS nmos_rvt l=20n nfin=1
* precharged stage: yf high while CLK is low, falls at the rising edge when xf is high.
* This fall starts each OUT edge: 2 fins, against 1 fin of precharge
Npyf  yf  CLK  VDD VDD pmos_rvt l=20n nfin=1
Nnyf1 yf  xf   nyf VSS nmos_rvt l=20n nfin=2
Nnyf2 nyf CLK  VSS VSS nmos_rvt l=20n nfin=2
* output stage: OUT = NOT yf while CLK is high, held while it is low. OUT drives the next cell's
* clock (about 0.4 fF) and four gates here: 2 fins each side
Npo   OUT yf   VDD VDD pmos_rvt l=20n nfin=2
Nno1  OUT CLK  no1 VSS nmos_rvt l=20n nfin=2
Nno2  no1 yf   VSS VSS nmos_rvt l=20n nfin=2
* --- M flip-flop: samples OUT; its output stage gates MODIN ---
* input stage: clocked inverter of OUT, one fin each: its load is one precharged gate
Npm1  pm1 OUT  VDD VDD pmos_rvt l=20n nfin=1
Npmc  xm  CLK  pm1 VDD pmos_rvt l=20n nfin=1
Nnm1  xm  OUT  VSS VSS nmos_rvt l=20n nfin=1
* precharged stage: 2 fins of pull-down so that ym falls well before the output stage can pull mb
Npym  ym  CLK  VDD VDD pmos_rvt l=20n nfin=1
Nnym1 ym  xm   nym VSS nmos_rvt l=20n nfin=2
Nnym2 nym CLK  VSS VSS nmos_rvt l=20n nfin=2
* output stage mb = NOT(ym * MODIN) while CLK is high: one fin each, the three in series are
* weak against ym's fall, which keeps mb's dip small in the one cycle a chain cycle when MODIN is
* high and mb stays high
Npmb1 mb  ym   VDD VDD pmos_rvt l=20n nfin=1
Npmb2 mb  MODIN VDD VDD pmos_rvt l=20n nfin=1
Nnmb1 mb  CLK  nmb1 VSS nmos_rvt l=20n nfin=1
Nnmb2 nmb1 ym  nmb2 VSS nmos_rvt l=20n nfin=1
Nnmb3 nmb2 MODIN VSS VSS nmos_rvt l=20n nfin=1
* inverter: M, to this cell's input stage and to MODOUT (the previous cell's MODIN, or FB to the
* PFD for the first cell): 2 fins give FB a 20-80 % rise of 14 ps into 1 fF at tt, 21 ps at ss
* (build/dev/div/final/at4g_tt, at4g_ss); 1 fin gave 19 ps at tt with lvt devices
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
