* bora_pll: the analog loop
.subckt bora_pll VDD VSS REF EN TRIM3 TRIM2 TRIM1 TRIM0 PRE CPEN ICP1 ICP0 FRACEN P3 P2 P1 P0
+ EXT
+ CKOEN FB CKO LKW
* blocks
Xvco VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL OUT IBCP VPRE bora_vco
Xdiv VDD VSS OUT P3 P2 P1 P0 EXT FB bora_div
Xpfd VDD VSS REF FB FRACEN UP DN OFS LKW bora_pfd
Xcp VDD VSS UP DN OFS CPEN ICP1 ICP0 IBCP VCTRL bora_cp
Xlf VDD VSS VCTRL PRE VPRE bora_lf
Xbuf VDD VSS OUT CKOEN EN CKO bora_buf
* wire load on each net this level makes; wscale on the ring's and pump's nets
Cw_vctrl VCTRL VSS {cwire*cscale*wscale}
Cw_out OUT VSS {cwire*cscale*wscale}
Cw_ibcp IBCP VSS {cwire*cscale*wscale}
Cw_vpre VPRE VSS {cwire*cscale*wscale}
Cw_up UP VSS {cwire*cscale*wscale}
Cw_dn DN VSS {cwire*cscale*wscale}
Cw_ofs OFS VSS {cwire*cscale*wscale}
.ends bora_pll
