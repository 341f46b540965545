* bora_vco_bias: the ring's bias
.subckt bora_vco_bias VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE
* ---- enable ----
* ENB: static; x3 with the header
Nei  enb EN VSS VSS nmos_lvt l=20n nfin=6
Nep  enb EN VDD VDD pmos_lvt l=20n nfin=9
* header: feeds core, share, control PMOS and replica (~5 mA near 4 GHz) at a few mV drop
Nhd  vddh enb VDD VDD pmos_lvt l=20n nfin=6000
* rest with EN low: VN to VSS, VP to VDD
Npd  VN enb VSS VSS nmos_lvt l=20n nfin=12
Npu  VP EN VDD VDD pmos_lvt l=20n nfin=12
* ---- Vgs/R core: Ra holds Vgs(N1); N1, N2, N3, Npa close the loop ----
* N1: the core's Vgs, near its zero-TC point; 4 fins a unit against Npb's 6 (denser follows
* VDD); 12 units, so that its gm divides its own noise and Npb's; four units of 12 fins (m=4),
* each its own offset: one offset on all 48 fins moved the ring current 4.5 %
N1   b a VSS VSS nmos_slvt l=20n nfin=12 m=4
* N2: the loop's second stage; Vgs(N2) ~0.26 V keeps N1 saturated
N2   c b VSS VSS nmos_lvt l=20n nfin=72
* N3: diode for Npa and Npc (1:15), a 40 nm stack as theirs; C tracks VDD, so the core ignores VDD
N3   c c c3 VDD pmos_lvt l=20n nfin=60
N3s  c3 c vddh VDD pmos_lvt l=20n nfin=60
* Npa: Vgs(N1)/Ra, 0.12 mA at code 0 to ~3 mA at code 15 (1.5 mA at code 7, tt); eight units
* (m=8), each a 40 nm stack (2 in series) of 112 fins: more overdrive than 900 fins at 20 nm,
* and each unit its own offset, so that the pair's spread falls with the count; the stacks'
* middle nodes strapped (pa); no resistor, so Npc keeps its 0.25 V at ss
Npa  a c pa VDD pmos_lvt l=20n nfin=112 m=8
Npas pa c vddh VDD pmos_lvt l=20n nfin=112 m=8
* Npc: the core's copy into VN, 1:1 with Npa, drawn as its units
Npc  VN c pc VDD pmos_lvt l=20n nfin=112 m=8
Npcs pc c vddh VDD pmos_lvt l=20n nfin=112 m=8
* Npb: N1's load, a copy of VP; keeps the core off zero current (start-up); three units of 24
Npb  b VP VDD VDD pmos_lvt l=20n nfin=24 m=3
* Ccb: the loop's dominant pole, 0.3 pF per 4 fins of N1, as N1's gm grows
Ccb  b VSS {3.6p*cscale}
* Ra: base leg (code 0) and binary legs; each code adds Vgs(N1)/1.6k ~ 0.2 mA of core current
Ra0  a VSS {2.5k*rscale}
Ra3  a s3 {200*rscale}
Ra2  a s2 {400*rscale}
Ra1  a s1 {800*rscale}
Ra0b a s0 {1.6k*rscale}
* trim switches, gate at VDD: each under 2 % of its leg
Nsa3 s3 TRIM3 VSS VSS nmos_lvt l=20n nfin=1200
Nsa2 s2 TRIM2 VSS VSS nmos_lvt l=20n nfin=600
Nsa1 s1 TRIM1 VSS VSS nmos_lvt l=20n nfin=300
Nsa0 s0 TRIM0 VSS VSS nmos_lvt l=20n nfin=150
* ---- VDD share ----
* Rs: ~1.2 mA at tt; sets the pushing, balancing ss against ff
Rs   vddh VN {295*rscale}
* Rsk: takes ~0.3 mA back out of VN, so that every corner locks in the middle codes
Rsk  VN VSS {1.2667k*rscale}
* ---- control PMOS ----
* Rd: degeneration; sets Kvco and bounds the current at VCTRL = 0 V
Rd   vddh xd {250*rscale}
* Nct: pmos_slvt, so that it still conducts at the window's top (0.5 V); 240 fins with Rd move the
* control current by about a quarter of the stack's over the window: |Kvco| ~3 GHz/V
Nct  VN VCTRL xd VDD pmos_slvt l=20n nfin=240
* ---- VN diode stack, 3:1 with each stage's starving NMOS (3 I_ring, for noise) ----
* six unit stacks of 150/150 (m=6), each unit its own offset (one offset on 900 fins moved the
* ring current 11 %), middle nodes strapped
Ndn1 VN VN vn1 VSS nmos_lvt l=20n nfin=150 m=6
Ndn2 vn1 VN VSS VSS nmos_lvt l=20n nfin=150 m=6
* ---- VP: 3 I_ring into a PMOS diode stack, 3:1 with each stage's starving PMOS ----
* six unit stacks each (m=6): mirror 150/150, diode 200/200, as the VN stack
Nmn1 VP VN m1 VSS nmos_lvt l=20n nfin=150 m=6
Nmn2 m1 VN VSS VSS nmos_lvt l=20n nfin=150 m=6
Ndp1 VP VP p1 VDD pmos_lvt l=20n nfin=200 m=6
Ndp2 p1 VP VDD VDD pmos_lvt l=20n nfin=200 m=6
* ---- IBCP: sinks I_ring / 20 (15 of the stack's 6 x 150 fins carry 3 I_ring / 60) ----
Nb1  IBCP VN ib1 VSS nmos_lvt l=20n nfin=15
Nb2  ib1 VN VSS VSS nmos_lvt l=20n nfin=15
* ---- VPRE: replica of the control PMOS at mid-window, shunt-buffered ----
* replica: 1/30 of Nct with Rd x 30; at VCTRL = VPRE the control PMOS carries 30 I_rep
Rdr  vddh rs {7.5k*rscale}
Nr   d VPRE rs VDD pmos_slvt l=20n nfin=8
* I_rep = (VPRE - Vsg(Nsh)) / Rrp, the same at every code
Rrp  d VSS {10k*rscale}
* shunt device: VPRE up, less replica current, d down, Nsh sinks more; lowers VPRE's resistance
Nsh  VSS d VPRE VDD pmos_slvt l=20n nfin=160
* pull-up: a diode from VDD, the same at every code; sources the preset's charge
Npp  VPRE VPRE vddh VDD pmos_lvt l=20n nfin=20
* damps the shunt loop with the preset switch open
Cpre VPRE VSS {0.5p*cscale}
* ---- wire load on every local net ----
Cw_enb enb VSS {cwire*cscale*wscale}
Cw_vddh vddh VSS {cwire*cscale*wscale}
Cw_a a VSS {cwire*cscale*wscale}
Cw_b b VSS {cwire*cscale*wscale}
Cw_c c VSS {cwire*cscale*wscale}
Cw_s3 s3 VSS {cwire*cscale*wscale}
Cw_s2 s2 VSS {cwire*cscale*wscale}
Cw_s1 s1 VSS {cwire*cscale*wscale}
Cw_s0 s0 VSS {cwire*cscale*wscale}
Cw_xd xd VSS {cwire*cscale*wscale}
* the strapped middle nodes: one wire for each unit
Cw_c3 c3 VSS {cwire*cscale*wscale}
Cw_pa pa VSS {8*cwire*cscale*wscale}
Cw_pc pc VSS {8*cwire*cscale*wscale}
Cw_vn1 vn1 VSS {6*cwire*cscale*wscale}
Cw_m1 m1 VSS {6*cwire*cscale*wscale}
Cw_p1 p1 VSS {6*cwire*cscale*wscale}
Cw_ib1 ib1 VSS {cwire*cscale*wscale}
Cw_rs rs VSS {cwire*cscale*wscale}
Cw_d d VSS {cwire*cscale*wscale}
.ends bora_vco_bias
