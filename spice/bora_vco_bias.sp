* bora_vco_bias: the bias of BORA's ring: a trimmed Vgs/R core, a VDD-tracking share and the
* degenerated control PMOS, summed into the VN diode stack; VP, IBCP and VPRE from it.
* Ports: VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE
*
* How it works. Three currents are summed into VN's diode stack (1:1 with each stage's starving
* NMOS, so the diode's current I_ring is the stages' starving current), less a fixed sink:
*   I_core  = Vgs(N1) / Ra(code)   the Vgs/R core; the trim switches legs of Ra in (code up, more
*                                  current, faster ring); Ra is ideal x rscale
*   I_share = (VDD - VN) / Rs      the share that tracks VDD, ~0.34 mA at tt: the ring at fixed
*                                  current slows by about 0.7 to 1.2 % per % of VDD, and this
*                                  share grows by about 2.3 % per % of VDD; one resistor, so its
*                                  pole is VN's (GHz), far above the 80 MHz the plan asks
*   I_ctrl  = the control PMOS, gate VCTRL, source to VDD through Rd (ideal x rscale): higher
*             VCTRL, less current, slower ring (Kvco negative)
*   - VN / Rsk                     ~0.1 mA taken back out, to centre the codes
* VP is a half-current mirror of VN into a PMOS diode stack; IBCP sinks I_ring / M, M = 20.
* VPRE is the VCTRL at which the control PMOS carries about 0.17 mA: a replica at 1/10 of it
* (same gate length and fin density, Rd x 10) whose current is set by a resistor, buffered by a
* shunt loop. It does not move with the code, so the search at VPRE lands near the window's
* middle at every code.
* EN low turns the header off (no core, share, control or replica current), pulls VN to VSS and
* VP to VDD: the ring stops and the bias draws leakage only.
* Start-up: whenever EN is high the share flows into VN, so VP is up and Npb feeds N1's drain:
* the core cannot rest at zero current. No other start-up device is needed. Run: with VDD
* ramped from 0 in 2 ns the ring's first edge came 0.7 to 0.9 ns before VDD was full; after EN low
* then high again the first edge came 0.35 to 0.45 ns after EN, at the same frequency
* (ss 125 C code 8, ff -40 C code 5: build/dev/ring/x/en_ss, en_ff, enable.py, 2026-12-20).
*
* Choice for the core's noise (design review R10): the ring's current is mostly
* resistor-defined: Ra carries the core's current itself (0.04 to 1.2 mA over the codes, about
* 0.5 mA near 4 GHz at tt), Rs the share (0.34 mA), Rd degenerates the control PMOS; the core
* is not filtered (a filter would need a bypass switch that the port list does not carry).
*
* Band plan (on paper, before sizing):
*   target 3.5 to 4.5 GHz = 1.29x; x 1.2 process x 1.5 resistors (0.8 to 1.2 rscale) gives
*   codes spanning >= 2.3x at fixed control. Each code adds the same core current, so the bands
*   step evenly in frequency, by about (2.3 - 1) / 15 = 9 % of the lowest band's frequency,
*   about 0.24 GHz (6 % at 4 GHz).
*   Overlap needed: 2/W + 2D with W = 64 (2/W = 3.1 %) and D = drift at a lock point over -40 to
*   125 C (aim 1.5 %) + the whole supply range (0.665 to 0.735 V, 10.5 %) x pushing (aim
*   0.25 %/%: 2.6 %), D = 4.1 %: overlap >= 11.4 % of the lock frequency, about 0.46 GHz at
*   4 GHz, and >= 10 % of a band's range (row band_overlap).
*   Band range = step + overlap >= 6 % + 11.4 % = 17.4 %, about 0.7 GHz at 4 GHz, inside a
*   0.3 V window (0.2 to 0.5 V at tt): |Kvco| >= 2.3 GHz/V. With Rd = 750 ohm and an 80-fin
*   pmos_slvt the control current moves by about 0.25 mA over the window, a quarter of I_ring:
*   |Kvco| about 3 GHz/V (f / (I_ring Rd) = 5.6 GHz/V would hold only if gm Rd >> 1; at
*   0.7 V the control PMOS cannot have that much headroom).
*
* Measured (osc bench, benches/osc_bench.py, 2026-12-20, the pump's control window from
* bora/window.py with this bias supplying IBCP; runs build/dev/ring/osc_tt, osc_ss, osc_ff; the
* band-plan lines from their band_table.csv):
*   corner                          tt              ss              ff
*   window at -40 C (V)             0.100..0.590    0.095..0.555    0.105..0.620
*             40 C                  0.120..0.560    0.115..0.525    0.125..0.590
*             125 C                 0.140..0.530    0.135..0.500    0.145..0.560
*   span at mid-window, 40 C        2.47x           2.52x           2.42x
*     (at 125 C)                    2.33x           2.35x           2.30x
*   step between codes near 4 GHz   0.21..0.26 GHz  0.21..0.24      0.21..0.28
*   band range near 4 GHz           0.96..1.38 GHz  0.69..1.16      1.20..1.59
*   overlap, % of lock frequency    14.0..43 %      9.6..33 %       18.5..49 %
*   overlap, % of band range (row)  74.2 %          67.5 %          77.9 %
*   drift at lock points, -40..125  1.4 %           2.3 %           2.8 %
*   pushing, worst lock point       0.14 %/%        0.26 %/%        0.24 %/%
*   D = drift + 10.5 % x pushing    2.8 %           5.0 %           5.3 %
*   2/W + 2D needed                 8.7 %           13.2 %          13.7 %
*   cover (worst temperature)       2.01..6.23 GHz  1.80..5.51      2.25..6.98
*   N = 16 at 40 C: code, VCTRL     7, 0.356 V      8, 0.286 V      5, 0.337 V
*   highest frequency (code 15, VCTRL 0 V) at -40/40/125 C:
*                                   6.85/6.63/6.32  6.12/5.89/5.60  7.59/7.38/7.09 GHz
*   The plan holds at tt and ff. At ss, 125 C the overlap falls as the code rises: 18.5 % of
*   the lock frequency near 3.55 GHz (codes 6, 7), 13.6 % near 4.2 GHz (codes 9, 10), 12.3 %
*   near 4.4 GHz (codes 10, 11) and 9.6 % for codes 12, 13 (4.7 to 4.9 GHz, above N = 18),
*   against the 13.2 % that ss's drift and pushing ask if both add up in the worst direction:
*   it is met up to about 4.2 GHz. The logic's search holds there by +2.99 % (the oscillator
*   bench's temp_hold, over -40 to 125 C and the supply range; build/f/osc_ss).
*   The drift is mostly the control PMOS's: in weak inversion its current at fixed VCTRL rises
*   with temperature by about Kvco x 70 mV, the same in every band (note "Bias: a stronger control PMOS doubled the temperature drift").
*   Twice the wire load (wscale = 2) moved tt's cover by under 0.3 % and VCTRL at N = 16 by
*   4 mV (build/dev/ring/osc_tt_w2).
*
.subckt bora_vco_bias VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE
* ---- enable ----
* ENB for the header: a static signal, so a minimum inverter (it drives ~140 fF of header gate)
Nei  enb EN VSS VSS nmos_lvt l=20n nfin=2
Nep  enb EN VDD VDD pmos_lvt l=20n nfin=3
* header for the core, the share, the control PMOS and the replica: ~1.8 mA at 4 GHz (up to
* ~3 mA at code 15); 2000 fins keep its drop near 10 mV, a small share of the 0.665 V headroom
Nhd  vddh enb VDD VDD pmos_lvt l=20n nfin=2000
* rest states with EN low: VN to VSS, VP to VDD (the stages' starving devices off)
Npd  VN enb VSS VSS nmos_lvt l=20n nfin=4
Npu  VP EN VDD VDD pmos_lvt l=20n nfin=4
* ---- Vgs/R core: Ra (node a) holds Vgs(N1); N1 -> N2 -> N3 -> Npa close the loop ----
* N1: the core's Vgs. nmos_slvt, Vgs 0.28 to 0.36 V over the codes (tt, 40 C), at or a little
* below its zero-temperature-coefficient point (~0.38 V), so the core's current moves little with
* temperature, and Npa keeps >= 0.2 V of drain headroom at 0.665 V. 2 or 3 fins (denser, more
* PTAT) made the core follow VDD; 8 fins (CTAT) doubled the drift (note "Bias: a denser core device made the core follow VDD",
* note "Bias: a stronger control PMOS doubled the temperature drift")
N1   b a VSS VSS nmos_slvt l=20n nfin=4
* N2: the loop's second stage; B = Vgs(N2) ~0.27 V keeps N1 saturated
N2   c b VSS VSS nmos_lvt l=20n nfin=24
* N3: diode that sets C for Npa and Npc (1:15), C tracks VDD so the core ignores VDD
N3   c c vddh VDD pmos_lvt l=20n nfin=20
* Npa: supplies Vgs(N1)/Ra, 0.04 to 1.2 mA over the codes, at Vsg 0.3 to 0.4 V
Npa  a c vddh VDD pmos_lvt l=20n nfin=300
* Npc: the core's copy into VN, 1:1 with Npa
Npc  VN c vddh VDD pmos_lvt l=20n nfin=300
* Npb: N1's load, a copy of VP (~5 % of I_ring): N1's Vgs follows I_ring a little, and the
* share keeps this path, and so the core, from resting at zero current (start-up)
Npb  b VP VDD VDD pmos_lvt l=20n nfin=6
* Ccb: the loop's dominant pole at B; with 0.3 pF the ring is within 0.1 % about 3 periods
* after a code step (build/dev/ring/osc_tt/bands_tp40, 2026-12-20); an early run with 1 pF
* needed about 2.5 ns (its folder was reused since)
Ccb  b VSS {0.3p*cscale}
* Ra: base leg (code 0) and binary legs; each code adds Vgs(N1)/4.8k ~ 75 uA of core current
Ra0  a VSS {7.5k*rscale}
Ra3  a s3 {600*rscale}
Ra2  a s2 {1.2k*rscale}
Ra1  a s1 {2.4k*rscale}
Ra0b a s0 {4.8k*rscale}
* trim switches to VSS, gate at VDD: ~200 uS per fin, so each is under 2 % of its leg
Nsa3 s3 TRIM3 VSS VSS nmos_lvt l=20n nfin=400
Nsa2 s2 TRIM2 VSS VSS nmos_lvt l=20n nfin=200
Nsa1 s1 TRIM1 VSS VSS nmos_lvt l=20n nfin=100
Nsa0 s0 TRIM0 VSS VSS nmos_lvt l=20n nfin=50
* ---- VDD share ----
* Rs: ~0.34 mA at tt; sets the pushing at the lock points: 885 ohm balances ss (+0.26 %/%)
* against ff (-0.24 %/%); 850 ohm gave +0.29 and -0.21 (osc bench, 2026-12-20)
Rs   vddh VN {885*rscale}
* Rsk: takes ~0.1 mA back out of VN, so that every corner locks in the middle codes (N = 16
* at code 7 at tt, 8 at ss, 5 at ff, 40 C); without it ff's lock points sat at codes 1 to 5
Rsk  VN VSS {3.8k*rscale}
* ---- control PMOS ----
* Rd: degeneration, sets Kvco (-3.05 to -2.65 GHz/V over the window at tt, 40 C) and bounds the
* current at VCTRL = 0 V (design review R5)
Rd   vddh xd {750*rscale}
* Nct: pmos_slvt, the lowest threshold, so that it still conducts at the window's top (0.5 V)
Nct  VN VCTRL xd VDD pmos_slvt l=20n nfin=80
* ---- VN diode stack (1:1 with the stages' starving NMOS), VP branch, IBCP ----
Ndn1 VN VN vn1 VSS nmos_lvt l=20n nfin=300
Ndn2 vn1 VN VSS VSS nmos_lvt l=20n nfin=300
* VP: half of I_ring into a PMOS diode stack, mirrored 2:1 by each stage's starving PMOS
Nmn1 VP VN m1 VSS nmos_lvt l=20n nfin=150
Nmn2 m1 VN VSS VSS nmos_lvt l=20n nfin=150
Ndp1 VP VP p1 VDD pmos_lvt l=20n nfin=200
Ndp2 p1 VP VDD VDD pmos_lvt l=20n nfin=200
* IBCP: sinks I_ring / 20 (M = 300 / 15), ~50 uA near 4 GHz at tt
Nb1  IBCP VN ib1 VSS nmos_lvt l=20n nfin=15
Nb2  ib1 VN VSS VSS nmos_lvt l=20n nfin=15
* ---- VPRE: replica of the control PMOS at mid-window, shunt-buffered ----
* replica: 1/10 of Nct with Rd x 10, so at VCTRL = VPRE the control PMOS carries 10 I_rep
Rdr  vddh rs {7.5k*rscale}
Nr   d VPRE rs VDD pmos_slvt l=20n nfin=8
* I_rep = (VPRE - Vsg(Nsh)) / Rrp ~ 17 uA at tt, the same at every code (VPRE 0.331 to 0.343 V
* over the codes and -40 to 125 C at tt: build/dev/ring/osc_tt)
Rrp  d VSS {10k*rscale}
* shunt device: VPRE up -> less replica current -> D down -> Nsh sinks more; the loop's gain
* lowers VPRE's output resistance
Nsh  VSS d VPRE VDD pmos_slvt l=20n nfin=160
* pull-up: a diode from VDD, ~0.1 mA, the same at every code; sources the preset's charge.
* With Nsh 160 fins, VPRE's output resistance is 179 ohm at tt, 40 C and 259 ohm at ss, 125 C
* (+-10 uA into VPRE, code 8, VCTRL 0.35 V: build/dev/ring/x/rout_tt, rout_ss)
Npp  VPRE VPRE vddh VDD pmos_lvt l=20n nfin=20
* damps the shunt loop when the filter's preset switch is open: a 50 uA step out of VPRE
* settles without overshoot (with 1 fF instead it undershoots by 8 mV; build/dev/ring/x/vstep_tt)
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
Cw_vn1 vn1 VSS {cwire*cscale*wscale}
Cw_m1 m1 VSS {cwire*cscale*wscale}
Cw_p1 p1 VSS {cwire*cscale*wscale}
Cw_ib1 ib1 VSS {cwire*cscale*wscale}
Cw_rs rs VSS {cwire*cscale*wscale}
Cw_d d VSS {cwire*cscale*wscale}
.ends bora_vco_bias
