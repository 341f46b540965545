* bora_vco_stage: one stage of the ring
.subckt bora_vco_stage VDD VSS IN OUT VP VN
* inverter: wide, so that the node is ~50 fF (a fin's gate is ~0.07 fF) and the ring runs near
* 4 GHz on ~0.94 mA: lightly starved, for noise; drops little of the 0.665 V headroom at ss
Nin  OUT IN sn2 VSS nmos_lvt l=20n nfin=260
Nip  OUT IN sp2 VDD pmos_lvt l=20n nfin=340
* starving NMOS: 2 in series (a 40 nm channel: the kit is fitted at 20 nm only), 300 fins, 1:3
* with the bias's VN stack; 200 fins ran short of headroom at ss
Nsn1 sn2 VN sn1 VSS nmos_lvt l=20n nfin=300
Nsn2 sn1 VN VSS VSS nmos_lvt l=20n nfin=300
* starving PMOS: 2 in series, 400 fins (a PMOS fin carries ~0.77x an NMOS fin's current); 1:3
* with the bias's VP stack
Nsp1 sp2 VP sp1 VDD pmos_lvt l=20n nfin=400
Nsp2 sp1 VP VDD VDD pmos_lvt l=20n nfin=400
* wire load on every local net
Cw_sn2 sn2 VSS {cwire*cscale*wscale}
Cw_sn1 sn1 VSS {cwire*cscale*wscale}
Cw_sp2 sp2 VSS {cwire*cscale*wscale}
Cw_sp1 sp1 VSS {cwire*cscale*wscale}
.ends bora_vco_stage
