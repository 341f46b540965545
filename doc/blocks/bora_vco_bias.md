# bora_vco_bias: the ring's bias

The bias of the seven-stage ring: a trimmed Vgs/R core, a share that tracks VDD and the
degenerated control PMOS, summed into the VN diode stack; VP, IBCP and VPRE are taken from it.
Netlist: `spice/bora_vco_bias.sp`; behavioural view with the same ports:
`spice/behav/bora_vco_bias.sp` (written by `spice/behav/gen_ring_views.py`).

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| EN | in | high: bias and ring on; low: header off, VN to VSS, VP to VDD (the ring stops, the bias draws leakage only) |
| TRIM3..TRIM0 | in | band code; a higher code is a faster ring |
| VCTRL | in | control voltage, held against VDD by the filter; higher VCTRL, less current, slower ring (Kvco negative) |
| VP, VN | out | gates of each stage's starving PMOS and NMOS |
| IBCP | out | sinks I_ring / 20 from the pump's input |
| VPRE | out | the filter's preset, the VCTRL of mid-window, from a shunt buffer |

## How it works

Three currents are summed into VN's diode stack, less a fixed sink. The stack is 3:1 with each
stage's starving NMOS (six units of 150 fins against the stage's 300), so it carries 3 I_ring, where I_ring is
the stages' starving current:

- I_core = Vgs(N1) / Ra(code), the Vgs/R core; the trim switches legs of Ra in (code up, more
  current, faster ring); Ra is ideal x rscale. Npa carries the core's current, Npc copies it 1:1
  into VN. Each is eight units (m=8), a 40 nm stack of 112 fins each, and the VN stack, the VP
  mirror and the VP diode six unit stacks each: every unit has its own offset, so that one 20 mV
  offset moves the ring current by 0.4 to 2 % instead of 10 to 13 % (note "Bias against mismatch:
  the copy pair as unit stacks costs three quarters more ring CPU").
- I_share = (VDD - VN) / Rs, the share that tracks VDD: the ring at fixed current slows as VDD
  rises, and this share grows with VDD; Rs sets the balance (the pushing in the table below). One
  resistor, so its pole is VN's (GHz), far above 80 MHz.
- I_ctrl, the control PMOS Nct, gate VCTRL, source to VDD through Rd (ideal x rscale).
- less VN / Rsk, taken back out to centre the codes.

VP is a full-current mirror of VN (Nmn, 3 I_ring) into a PMOS diode stack, 3:1 with each stage's
starving PMOS. IBCP sinks I_ring / 20 through a 15-fin copy of the 6 x 150-fin stack. VPRE is the VCTRL
at which the control PMOS carries 30 times the current of a replica (1/30 of Nct, same gate length
and fin density, Rd x 30) whose current a resistor sets, buffered by a shunt loop; it does not move
with the code, so the search at VPRE lands near the window's middle at every code.

The header Nhd feeds the core, the share, the control PMOS and the replica: about 5 mA near
4 GHz at a 6 mV drop (tt, build/j/op_tt). The ENB inverter that drives it was scaled x3 with it.
Rs sets the pushing: 885 ohm / 3 balances ss (+0.26 %/%) against ff (-0.24 %/%; build/j/s1_osc_ss,
s1_osc_ff). Rsk takes about 0.3 mA back out of VN, so that every corner locks in the middle codes.

Start-up: whenever EN is high the share flows into VN, so VP is up and Npb feeds N1's drain: the
core cannot rest at zero current; no other start-up device is needed.

## Noise

In a starved ring the bias's relative current noise is the ring's frequency noise, and the loop
removes it only below a few MHz. Every device of the bias adds a relative current noise that
falls as its current rises, so the bias is built at three times the current of its first cut
(every fin count x 3, every resistor / 3, at the same current densities, so that its operating
point, temperature and supply behaviour stay as they were), with three more changes:

- the VN stack at 3 I_ring (was I_ring);
- the VP branch at full current, 3 I_ring (was I_ring / 2);
- N1 and its load Npb at 12 times their first size (N1 48 fins, Npb 72): N1's current density, and
  so the core's temperature and supply behaviour, are unchanged, and its gm, which divides its own
  noise and Npb's, is 12 times larger.

No filter on the core's copy was built: the filter, its PRE bypass and the port it needs were left
out, since the current alone brought the bias under its line (below).

Random jitter, 10 kHz to 125 MHz (ESTIMATE; the model bench in the clean-clone CI run of commit
9097620, build/ci/9097620/spec/model, the worst over every operating point, each with its own
bias noise), the unit-stack bias; the bias before (CI run of fddc9c5) and the first cut (CI run of
2026-12-21, build/lead/ci2, N = 16's bias noise at every point) beside it:

| corner | worst point | rj_rms_ps | bias | before: rj_rms_ps | first cut: rj_rms_ps, bias |
|---|---|---|---|---|---|
| tt | N 14, code 5, 0.359 V, ICP 0 | 2.78 | 1.83 ps, 44 % | 2.83 | 4.71, 4.23 ps (80 %) |
| ss | N 14, code 6, 0.298 V, ICP 0 | 3.24 | 2.18 ps, 45 % | 3.34 | 7.09, 6.77 ps (91 %) |
| ff | N 14, code 4, 0.394 V, ICP 0 | 2.37 | 1.51 ps, 40 % | 2.40 | 3.98, 3.52 ps (78 %) |
| ss, wscale = 2 | N 14, code 6, 0.294 V, ICP 0 | 3.24 | 2.17 ps, 45 % | 3.33 | 7.29, 6.97 ps (91 %) |

At ss the ring's own share is 2.22 ps (the phase-noise plot's terms, `make plots` from
`model/corners`).

The bias's devices at ss, N = 16, ICP 1 (5.03 MHz), as shares of the bias's jitter variance
(`benches/bias_noise.py --corner ss`, run build/w1/bn_ss, 2026-12-22, the unit-stack bias): the
VN stack Ndn2 17.3 %, Ndn1 7.7 %; N1 13.4 %, its load Npb 8.3 %; the core's copy pair's
source-side units Npcs 7.5 %, Npas 7.1 % and drain-side units Npc 3.2 %, Npa 2.9 %; the VP
branch Nmn2 8.5 %, Ndp2 6.3 %, Nmn1 3.9 %, Ndp1 2.7 %; Ra3 4.0 %, Rs 3.2 %, Rd 1.7 %, Rsk
0.8 %, Nct 0.7 %. The bias there is 2.00 ps rms of 2.80 ps (2.12 ps with the bias before,
build/j/bn2_ss; 4.96 ps with the first cut, build/lead/bn/ss).

## Band plan (on paper, before sizing)

- Target 3.5 to 4.5 GHz = 1.29x; x 1.2 process x 1.5 resistors (0.8 to 1.2 rscale) gives codes
  spanning at least 2.3x at fixed control. Each code adds the same core current, so the bands step
  evenly in frequency, by about (2.3 - 1) / 15 = 9 % of the lowest band's frequency, about
  0.24 GHz (6 % at 4 GHz).
- Overlap needed: 2/W + 2D with W = 64 (2/W = 3.1 %) and D = drift at a lock point over -40 to
  125 C (aim 1.5 %) + the whole supply range (0.665 to 0.735 V, 10.5 %) x pushing (aim
  0.25 %/%: 2.6 %), D = 4.1 %: overlap at least 11.4 % of the lock frequency, about 0.46 GHz at
  4 GHz, and at least 10 % of a band's range (row band_overlap).
- Band range = step + overlap, at least 6 % + 11.4 % = 17.4 %, about 0.7 GHz at 4 GHz, inside a
  0.3 V window (0.2 to 0.5 V at tt): |Kvco| at least 2.3 GHz/V. With Rd = 250 ohm and a 240-fin
  pmos_slvt the control current moves by about a quarter of the stack's current over the window:
  |Kvco| about 3 GHz/V (f / (I_ring Rd) would hold only if gm Rd >> 1; at 0.7 V the control PMOS
  cannot have that much headroom).

## Measured

Oscillator bench in the clean-clone CI run of commit 9097620 (`signoff run`, build/ci/9097620/spec/osc,
each corner with its wscale = 2 run), the unit-stack bias:

| figure | tt | ss | ff |
|---|---|---|---|
| control window at -40 / 40 / 125 C (V) | 0.090..0.595 / 0.105..0.565 / 0.130..0.540 | 0.087..0.563 / 0.107..0.533 / 0.122..0.508 | 0.092..0.628 / 0.112..0.598 / 0.132..0.573 |
| cover, worst temperature (GHz) | 1.984..6.255 | 1.779..5.532 | 2.213..7.000 |
| least overlap, % of a band's range | 75.3 | 69.9 | 79.0 |
| pushing, worst lock point (%/%) | 0.184 | 0.232 | 0.250 |
| temp_hold, worst (%) | +9.05 | +3.67 | +8.97 |
| N = 16 at 40 C: code, VCTRL | 7, 0.364 V | 8, 0.291 V | 5, 0.342 V |
| ring and bias supply at N = 16, 40 C, mid-window | 9.08 mA (6.4 mW) | 7.60 mA | 10.40 mA |
| ring's top (code 15, VCTRL 0 V) at -40 / 40 / 125 C (GHz) | 6.89 / 6.65 / 6.34 | 6.15 / 5.90 / 5.60 | 7.63 / 7.40 / 7.09 |
| at wscale = 2: cover, overlap, pushing, temp_hold | 1.978..6.238, 75.4, 0.186, +8.74 | 1.773..5.515, 69.3, 0.236, +3.34 | 2.206..6.985, 79.0, 0.253, +9.11 |

Mismatch mode (osc_mc, same run; 16 fixed seeds of a 20 mV sigma offset on every transistor
instance, each unit its own): worst cover_lo 2.288 / 2.190 / 2.503 GHz (seed 2), worst cover_hi
5.786 / 4.977 / 6.463 GHz (seed 4), least overlap 74.1 / 62.2 / 77.2 % at tt / ss / ff. The bias
before gave 3.71, 3.48 and 3.78 GHz for the worst cover_hi (CI run of fddc9c5).

The bias before (27 transistors; CI run of fddc9c5): cover 1.986..6.239, 1.785..5.528 and
2.222..6.998 GHz, overlap 75.2, 69.7 and 78.9 %, pushing 0.137, 0.262 and 0.244 %/%, temp_hold
+8.45, +3.00 and +9.48 % at tt, ss and ff; 9.02 mA at tt.

The first cut drew 3.26 mA for ring and bias at tt in the same place (build/lead/ci2/spec/osc/tt);
the tripled bias before the unit stacks drew 9.02 mA, 5.76 mA (4.0 mW) more. Cover, overlap, pushing and temp_hold
moved little against the first cut's rows in build/lead/ci2 (ss: 1.789..5.529 GHz, 68.0 %,
0.263 %/%, +2.99 %).

Enable runs on the bias before the unit stacks, not run again on it (`build/j/enable/enable.py`, bora_vco with IBCP held 0.3 V under VDD and OUT at
3 fF; VDD ramped from 0 in 2 ns with EN high, then EN low from 20 to 40 ns; runs
build/j/enable/en_ss at ss, 125 C, code 8, VCTRL 0.27 V and build/j/enable/en_ff at ff, -40 C,
code 5, VCTRL 0.34 V): the ring's first edge came at 1.07 ns (ss) and 1.20 ns (ff), before VDD
was full; with EN low the ring and bias drew 49.7 uA (ss) and 0.20 uA (ff), leakage of the larger
devices; after EN rose again the first edge came 0.28 ns (ss) and 0.37 ns (ff) later, at the
same frequency as before (3.9905 and 3.9546 GHz over 10 ns).

Settling (`benches/settle_bench.py --corner ss|ff`: bora_vco, the filter with PRE high and the
pump as IBCP's load; runs build/w1/settle_ss, build/w1/settle_ff, 2026-12-22, on the unit-stack
bias of commit fd76a5b), in ns from the event's input step:

| event | ss: VPRE, VCTRL, R1-C1, frequency | ff: VPRE, VCTRL, R1-C1, frequency |
|---|---|---|
| power-up, filter at VDD | 228.9, 240.4, 265.1, 226.3 | 86.4, 90.4, 101.3, 88.3 |
| trim 7 -> 8 | 0, 0, 0, 1.5 | 0, 0, 0, 1.1 |
| trim 8 -> 0 | 9.8, 20.8, 45.3, 30.1 | 1.0, 3.1, 12.2, 12.2 |
| power-up, filter at VSS | 266.3, 277.5, 301.7, 263.6 | 115.1, 119.0, 129.7, 117.1 |
| B, S0 | 277.5, 45.3 | 119.0, 12.2 |

B = 80 and S0 = 16 reference cycles (320 and 64 ns) hold them, with 42 ns and 19 ns to spare at
ss. The bias before (27 transistors; runs build/j/settle_ss, build/j/settle_ff, 2026-12-21) gave
B 263.0 and 112.7 ns, S0 42.7 and 11.4 ns: the unit-stack bias settles 5 to 7 % slower; the
shares of C1's 72 pF and of the 40 nm copy pair in that were not separated.

Transistor loop at N = 16 (the loop bench in the CI run of commit 9097620,
build/ci/9097620/spec/loop): tt -1.88 ppm, spur -84.4 dBc, static phase error -2.26 ps, 6.33 mW,
step_err_pct 1.56 %; ss -8.32 ppm, -79.5 dBc, -0.99 ps, 5.65 mW, 2.40 %; ff +0.69 ppm,
-83.4 dBc, -3.39 ps, 7.76 mW, 2.34 %.

## Behavioural view

`spice/behav/bora_vco_bias.sp`, fitted to the transistor bias at tt, with no supply or temperature
dependence: it is for closing the loop at tt.

- I_ring = EN (i0 (1 + s code) + max(VDD - VCTRL - vsg, 0) / rd): the trimmed reference plus the
  degenerated control PMOS; code = TRIM[3:0].
- VN = TNI(I_ring) and VP = VDD - TPI(I_ring / 2): the inverse I-V tables of the generator's diode
  stacks (see [bora_vco_stage](bora_vco_stage.md#behavioural-view)), so that a stage's starving
  devices carry I_ring.
- IBCP sinks I_ring / m, m = 20 as in the transistor bias.
- VPRE = VDD - vsg - imid rd, through 200 ohm: the control PMOS's replica at mid-window.

Fit (the loop bench's band run at tt, build/dev/lead/tr/t1/ring_codes, on the bias of 2026-12-20):
the ring gives about 4.26 GHz per mA of I_ring, 2.44 GHz at code 0 and 0.243 GHz a code at
VPRE = 0.339 V, and Kvco about -3 GHz/V, so rd = 1.42 kohm, i0 = 0.459 mA, s = 0.124,
imid = 0.113 mA.

## Own test

`make bias-check` (`benches/bias_check.py`, DC, a few CPU-seconds; "How the benches measure",
section "Bias check") holds each stage's starving stacks at a third of the VN and VP stacks'
current (0.323 to 0.332 at tt, ss and ff) and the starving current's supply slope inside the band
that keeps pushing within its row at every corner (1.02 to 1.09 against 0.77 to 1.46;
build/w1/bias_check, 2026-12-22, the unit-stack bias). The two planted circuit faults fail it at
every corner.

## Failures met

- [Bias: a denser core device made the core follow VDD](../notes/bias-core-density.md)
- [Bias: the Vgs/R core latched at full current](../notes/bias-core-latch.md)
- [Bias: a stronger control PMOS doubled the temperature drift](../notes/bias-ctrl-ptat.md)
- [Bias: pushing grew with the trim code](../notes/bias-pushing-code.md)
- [Bias: VPRE moved with the trim code](../notes/bias-vpre-code.md)
- [Bias: VPRE from separate DC or transient runs did not converge reliably](../notes/bias-vpre-op.md)
- [Bias against mismatch: the degenerated copy pair slowed the high bands at ss](../notes/bias-mismatch-bandwidth.md)
- [Bias against mismatch: degenerating the VN and VP mirrors starved the control PMOS](../notes/bias-mismatch-degeneration.md)
- [Bias against mismatch: three unit stacks leave the VN stack's offset dominant](../notes/bias-mismatch-units.md)
- [Bias against mismatch: the copy pair as unit stacks costs three quarters more ring CPU](../notes/bias-mismatch-unit-pair.md)
- [Bias against mismatch: a wider code step and a stronger copy pair cost temp_hold and pushing](../notes/bias-trim-wide-step.md)
- [Bias against mismatch: a lower VN put every VN-gated device deeper into weak inversion](../notes/bias-mismatch-lower-vn.md)
- [bora/window.py: the window run's second sweep started at a rail, away from its nodesets](../notes/cp-window-sweep-start.md)
- [Mismatch: one offset in the core's mirror collapses the trim](../notes/mc-trim-collapse.md)
- [Noise: the bias alone is over its jitter line (ESTIMATE)](../notes/noise-bias-budget.md)
- [Ring: the bias settles slowly at ss, 125 C, and rings at low codes](../notes/ring-bias-settling.md)
- [Noise bench: the .noise operating points spent most of their run in gmin stepping](../notes/noise-op-gmin-steps.md)
- [Loop bench: the start from rest kicked VCTRL](../notes/loop-start-kick.md)
