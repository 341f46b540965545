* bora_div: feedback divider, N = 14 to 18
.subckt bora_div VDD VSS CLK P3 P2 P1 P0 EXT FB
* chain of four 2/3 cells (bora_div23, included by the bench); FB is cell 0's MODOUT
X0 VDD VSS CLK  mi0 P0 c1  FB  bora_div23
X1 VDD VSS c1   mi1 P1 c2  mi0 bora_div23
X2 VDD VSS c2   mi2 P2 c3  mi1 bora_div23
X3 VDD VSS c3   VDD P3 c4  mo3 bora_div23
* mi2 = mo3 OR EXT (EXT high: cell 2 ends the chain): one rvt fin each, as they switch once in
* N input cycles and mi2 settles within one period of c2
Nnx1 nx  mo3 VSS VSS nmos_rvt l=20n nfin=1
Nnx2 nx  EXT VSS VSS nmos_rvt l=20n nfin=1
Npx1 px1 mo3 VDD VDD pmos_rvt l=20n nfin=1
Npx2 nx  EXT px1 VDD pmos_rvt l=20n nfin=1
Nni  mi2 nx  VSS VSS nmos_rvt l=20n nfin=1
Npi  mi2 nx  VDD VDD pmos_rvt l=20n nfin=1
* wire load on each net this level makes
Cw_c1  c1  VSS {cwire*cscale}
Cw_c2  c2  VSS {cwire*cscale}
Cw_c3  c3  VSS {cwire*cscale}
Cw_c4  c4  VSS {cwire*cscale}
Cw_mi0 mi0 VSS {cwire*cscale}
Cw_mi1 mi1 VSS {cwire*cscale}
Cw_mi2 mi2 VSS {cwire*cscale}
Cw_mo3 mo3 VSS {cwire*cscale}
Cw_nx  nx  VSS {cwire*cscale}
Cw_px1 px1 VSS {cwire*cscale}
.ends bora_div
