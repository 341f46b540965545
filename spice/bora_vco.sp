* bora_vco: the ring oscillator (level)
.subckt bora_vco VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL OUT IBCP VPRE
* bias and seven stages
Xb VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE bora_vco_bias
X1 VDD VSS n7 n1 VP VN bora_vco_stage
X2 VDD VSS n1 n2 VP VN bora_vco_stage
X3 VDD VSS n2 n3 VP VN bora_vco_stage
X4 VDD VSS n3 n4 VP VN bora_vco_stage
X5 VDD VSS n4 n5 VP VN bora_vco_stage
X6 VDD VSS n5 n6 VP VN bora_vco_stage
X7 VDD VSS n6 n7 VP VN bora_vco_stage
* output inverter: 8/12 fins load n7 with ~1.4 fF (3 % of its ~50 fF, so the ring stays nearly
* symmetric) and drive 2 to 4 fF with edges well under a tenth of a 4 GHz period
Noo OUT n7 VSS VSS nmos_lvt l=20n nfin=8
Nop OUT n7 VDD VDD pmos_lvt l=20n nfin=12
* wire load on the nets this level makes
Cw_n1 n1 VSS {cwire*cscale*wscale}
Cw_n2 n2 VSS {cwire*cscale*wscale}
Cw_n3 n3 VSS {cwire*cscale*wscale}
Cw_n4 n4 VSS {cwire*cscale*wscale}
Cw_n5 n5 VSS {cwire*cscale*wscale}
Cw_n6 n6 VSS {cwire*cscale*wscale}
Cw_n7 n7 VSS {cwire*cscale*wscale}
Cw_VP VP VSS {cwire*cscale*wscale}
Cw_VN VN VSS {cwire*cscale*wscale}
.ends bora_vco
