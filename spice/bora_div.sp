* bora_div: feedback divider, N = 11 to 22, P and EXT retimed inside
.subckt bora_div VDD VSS CLK P3 P2 P1 P0 EXT FB
* chain of four 2/3 cells (bora_div23, and bora_div23h last; the bench includes the cells);
* FB is cell 0's MODOUT, which nothing at this level loads
X0 VDD VSS CLK  mi0 pr0 c1  FB  bora_div23
X1 VDD VSS c1   mi1 pr1 c2  mi0 bora_div23
X2 VDD VSS c2   mo3 pr2 c3  mi1 bora_div23
X3 VDD VSS c3   VDD P3 ext3 c4  mo3 bora_div23h
*
* --- register: P and EXT taken at the rise of cell 2's MODOUT (mi1) ---
* mi1 rises about three VCO periods before FB, once a chain cycle in either mode, and falls after
* the cells have read the cycle's P (each at the end of its MODOUT pulse, just after FB's rise).
* P2..P0 pass latches that are open while mi1 is low and hold while it is high; EXT passes a
* flip-flop that mi1's rise clocks, so that it holds cell 3 from one cycle's mi1 rise to the
* next, moving between cell 3's last edge of a cycle and its first of the next. Its output is the
* second latch's storage node, which a start from rest leaves low: the chain starts with four
* cells, as before the register. So P and EXT that
* change anywhere in an FB period before its mi1 rise set the count of the next FB period.
* P3 goes straight to cell 3: it is 0 for every N from 11 to 22.
* clock: one fin each, as mi1's added load is one gate and each enable carries eight fins
Nm0p m2b mi1 VDD VDD pmos_rvt l=20n nfin=1
Nm0n m2b mi1 VSS VSS nmos_rvt l=20n nfin=1
Nm1p m2  m2b VDD VDD pmos_rvt l=20n nfin=1
Nm1n m2  m2b VSS VSS nmos_rvt l=20n nfin=1
XL0 VDD VSS P0  m2b m2  pr0 pb0 bora_divlat
XL1 VDD VSS P1  m2b m2  pr1 pb1 bora_divlat
XL2 VDD VSS P2  m2b m2  pr2 pb2 bora_divlat
XLm VDD VSS EXT m2b m2  qm  qmb bora_divlat
* the second latch from an inverter of the first's QB: a latch's storage node cannot drive
* another latch's node through its gate (note "Divider: the EXT flip-flop's second latch flipped the first")
Nebp eb  qmb VDD VDD pmos_rvt l=20n nfin=1
Nebn eb  qmb VSS VSS nmos_rvt l=20n nfin=1
XLs VDD VSS eb  m2  m2b ext3 qsb bora_divlat
*
* EXT high holds cell 3 with its MODOUT high (bora_div23h), so that cell 2 ends the chain:
* N = 8 + P; low, the four cells give N = 16 + P
* wire load on each net this level makes
Cw_c1   c1   VSS {cwire*cscale}
Cw_c2   c2   VSS {cwire*cscale}
Cw_c3   c3   VSS {cwire*cscale}
Cw_c4   c4   VSS {cwire*cscale}
Cw_mi0  mi0  VSS {cwire*cscale}
Cw_mi1  mi1  VSS {cwire*cscale}
Cw_mo3  mo3  VSS {cwire*cscale}
Cw_m2b  m2b  VSS {cwire*cscale}
Cw_m2   m2   VSS {cwire*cscale}
Cw_pr0  pr0  VSS {cwire*cscale}
Cw_pr1  pr1  VSS {cwire*cscale}
Cw_pr2  pr2  VSS {cwire*cscale}
Cw_pb0  pb0  VSS {cwire*cscale}
Cw_pb1  pb1  VSS {cwire*cscale}
Cw_pb2  pb2  VSS {cwire*cscale}
Cw_qm   qm   VSS {cwire*cscale}
Cw_qmb  qmb  VSS {cwire*cscale}
Cw_qsb  qsb  VSS {cwire*cscale}
Cw_eb   eb   VSS {cwire*cscale}
Cw_ext3 ext3 VSS {cwire*cscale}
.ends bora_div
