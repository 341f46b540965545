* bora_pll: BORA's analog loop (level). Includes no cells: the bench includes the leaf cells and
* the levels bora_vco and bora_div.
* Ports: VDD VSS REF EN TRIM3 TRIM2 TRIM1 TRIM0 PRE CPEN ICP1 ICP0 P3 P2 P1 P0 EXT FB CKO
*
*  REF --> PFD --UP/DN--> pump --> VCTRL (filter to VDD) --> ring (bias, 7 stages) --> OUT
*   ^                      ^ IBCP <----- bias                                          |
*   +---- FB <-- divider <------------------------------------------------------------+--> buffer --> CKO
*
* The pump mirrors the ring's starving current (IBCP), so the loop gain is k*fref*R1/Rd
* (design review R6). The bench loads CKO with the clock tree's input, 20 fF.
.subckt bora_pll VDD VSS REF EN TRIM3 TRIM2 TRIM1 TRIM0 PRE CPEN ICP1 ICP0 P3 P2 P1 P0 EXT FB CKO
Xvco VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL OUT IBCP VPRE bora_vco
Xdiv VDD VSS OUT P3 P2 P1 P0 EXT FB bora_div
Xpfd VDD VSS REF FB UP DN bora_pfd
Xcp VDD VSS UP DN CPEN ICP1 ICP0 IBCP VCTRL bora_cp
Xlf VDD VSS VCTRL PRE VPRE bora_lf
Xbuf VDD VSS OUT CKO bora_buf
* wire load on each net this level makes
Cw_vctrl VCTRL VSS {cwire*cscale}
Cw_out OUT VSS {cwire*cscale}
Cw_ibcp IBCP VSS {cwire*cscale}
Cw_vpre VPRE VSS {cwire*cscale}
Cw_up UP VSS {cwire*cscale}
Cw_dn DN VSS {cwire*cscale}
.ends bora_pll
