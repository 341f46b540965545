* bora_div: feedback divider, N = 11 to 22, P and EXT retimed inside
.subckt bora_div VDD VSS CLK P3 P2 P1 P0 EXT FB
* chain of four 2/3 cells (bora_div23, and bora_div23h last; the bench includes the cells);
* FB is cell 0's MODOUT, which nothing at this level loads
X0 VDD VSS CLK  mi0 pr0 c1  FB  bora_div23
X1 VDD VSS c1   mi1 pr1 c2  mi0 bora_div23
X2 VDD VSS c2   mi2 pr2 c3  mi1 bora_div23
X3 VDD VSS c3   VDD pr3 e1  c4  mo3 bora_div23h
*
* --- register: P3..P0 and EXT sampled at the rise of cell 1's MODOUT (mi0) ---
* mi0 rises one VCO period before FB, once a chain cycle in either mode, after the cells have
* read the last P of the cycle; the register's outputs settle before the cells read P again
* (cell 0 reads P0 while FB is high). So P and EXT that change anywhere in the FB period before
* set the count of the next FB period.
* clock: one fin on mi0 (a gate beside cell 0's two), then 2 fins for each of ck and ckb, which
* carry 20 fins of gates each
Nk0p k0  mi0 VDD VDD pmos_rvt l=20n nfin=1
Nk0n k0  mi0 VSS VSS nmos_rvt l=20n nfin=1
Nk1p ck  k0  VDD VDD pmos_rvt l=20n nfin=2
Nk1n ck  k0  VSS VSS nmos_rvt l=20n nfin=2
Nk2p ckb ck  VDD VDD pmos_rvt l=20n nfin=2
Nk2n ckb ck  VSS VSS nmos_rvt l=20n nfin=2
* five flip-flops, each a latch open while ck is low and one open while it is high
XM0 VDD VSS P0  ckb ck  q0 bora_divlat
XS0 VDD VSS q0  ck  ckb pr0 bora_divlat
XM1 VDD VSS P1  ckb ck  q1 bora_divlat
XS1 VDD VSS q1  ck  ckb pr1 bora_divlat
XM2 VDD VSS P2  ckb ck  q2 bora_divlat
XS2 VDD VSS q2  ck  ckb pr2 bora_divlat
XM3 VDD VSS P3  ckb ck  q3 bora_divlat
XS3 VDD VSS q3  ck  ckb pr3 bora_divlat
XMe VDD VSS EXT ckb ck  qe bora_divlat
XSe VDD VSS qe  ck  ckb e1  bora_divlat
*
* --- EXT to cell 2: e1 once more through a latch open while cell 2's MODOUT (mi1) is low ---
* Cell 2 must see its MODIN steady while mi1 is high (a fall there would cut mi1, mi0 and FB
* short), and a four-cell cycle's first evaluation of cell 2 must see it low: e2 follows e1 just
* after mi1 falls, some four VCO periods before that evaluation. e1 also holds cell 3 (HOLD):
* it moves one VCO period before FB, before cell 3's first edge of the cycle.
* one fin each: mi1's added load is one gate, and the latch's enables carry two gates each
Nm0p m2b mi1 VDD VDD pmos_rvt l=20n nfin=1
Nm0n m2b mi1 VSS VSS nmos_rvt l=20n nfin=1
Nm1p m2  m2b VDD VDD pmos_rvt l=20n nfin=1
Nm1n m2  m2b VSS VSS nmos_rvt l=20n nfin=1
XL2 VDD VSS e1 m2b m2 e2b bora_divlat
* mi2 = mo3 OR e2 = NAND(NOT mo3, e2b) (EXT high: cell 2 ends the chain): one rvt fin each, as
* they switch once in N input cycles and mi2 settles within one period of c2
Nx0p mo3b mo3 VDD VDD pmos_rvt l=20n nfin=1
Nx0n mo3b mo3 VSS VSS nmos_rvt l=20n nfin=1
Nnd1 mi2 mo3b VDD VDD pmos_rvt l=20n nfin=1
Nnd2 mi2 e2b  VDD VDD pmos_rvt l=20n nfin=1
Nnd3 mi2 mo3b nd  VSS nmos_rvt l=20n nfin=1
Nnd4 nd  e2b  VSS VSS nmos_rvt l=20n nfin=1
* wire load on each net this level makes
Cw_c1  c1  VSS {cwire*cscale}
Cw_c2  c2  VSS {cwire*cscale}
Cw_c3  c3  VSS {cwire*cscale}
Cw_c4  c4  VSS {cwire*cscale}
Cw_mi0 mi0 VSS {cwire*cscale}
Cw_mi1 mi1 VSS {cwire*cscale}
Cw_mi2 mi2 VSS {cwire*cscale}
Cw_mo3 mo3 VSS {cwire*cscale}
Cw_mo3b mo3b VSS {cwire*cscale}
Cw_nd  nd  VSS {cwire*cscale}
Cw_k0  k0  VSS {cwire*cscale}
Cw_ck  ck  VSS {cwire*cscale}
Cw_ckb ckb VSS {cwire*cscale}
Cw_m2b m2b VSS {cwire*cscale}
Cw_m2  m2  VSS {cwire*cscale}
Cw_q0  q0  VSS {cwire*cscale}
Cw_q1  q1  VSS {cwire*cscale}
Cw_q2  q2  VSS {cwire*cscale}
Cw_q3  q3  VSS {cwire*cscale}
Cw_qe  qe  VSS {cwire*cscale}
Cw_pr0 pr0 VSS {cwire*cscale}
Cw_pr1 pr1 VSS {cwire*cscale}
Cw_pr2 pr2 VSS {cwire*cscale}
Cw_pr3 pr3 VSS {cwire*cscale}
Cw_e1  e1  VSS {cwire*cscale}
Cw_e2b e2b VSS {cwire*cscale}
.ends bora_div
