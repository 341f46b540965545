* bora_div: BORA's feedback divider (level), N = 14 to 18, a chain of four 2/3 cells.
* Ports: VDD VSS CLK P3 P2 P1 P0 EXT FB
* Includes no cells: the bench includes the leaf cell bora_div23.
*
*  CLK -> [cell 0] -OUT-> [cell 1] -OUT-> [cell 2] -OUT-> [cell 3]
*           P0  ^MODIN      P1  ^          P2  ^            P3  ^ MODIN = VDD
*   FB <- MODOUT+ <--MODOUT-----+ <--MODOUT---OR--- MODOUT -----+
*                                              ^ EXT
* N = 2^n + P: with EXT low, n = 4 and N = 16 + 8*P3 + 4*P2 + 2*P1 + P0 (P = 0..2 gives 16..18);
* with EXT high, cell 2's MODIN is forced high, so cell 2 ends the chain, n = 3 and
* N = 8 + 4*P2 + 2*P1 + P0 (P = 6, 7 gives 14, 15; P3 is then ignored). Cell 3 keeps dividing
* with EXT high; its output goes nowhere.
*
* FB is cell 0's MODOUT: it rises one cell delay after a rising CLK edge, once every N CLK cycles,
* and stays high for one CLK period: its duty cycle is 1/N (6.28 % measured at N = 16, 4 GHz, tt).
* Only its rising edge is used (by the PFD). Being retimed by the first cell, its edge carries no
* ripple delay of the slower cells: CLK to FB is 26.3 ps at tt, 36.0 ps at ss, 19.5 ps at ff at
* 4 GHz, the same for every N (build/dev/div/final/at4g_*, 2026-12-20).
*
* Devices: 4 x 26 in the cells and 6 here, 110 in all. A 4 GHz transient of one bora_div alone at
* a 2 ps step took 0.67 s of wall time per ns (build/dev/div/final/delay_tt_40: 48 ns in 32 s);
* five instances in one deck took 1.03 s per ns each (final/at4g_tt: 54 ns in 279 s).
.subckt bora_div VDD VSS CLK P3 P2 P1 P0 EXT FB
X0 VDD VSS CLK  mi0 P0 c1  FB  bora_div23
X1 VDD VSS c1   mi1 P1 c2  mi0 bora_div23
X2 VDD VSS c2   mi2 P2 c3  mi1 bora_div23
X3 VDD VSS c3   VDD P3 c4  mo3 bora_div23
* mi2 = mo3 OR EXT: a NOR and an inverter, one rvt fin each (they switch once in N input cycles,
* and mi2 only has to settle within one period of c2)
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
