# Bias against mismatch: the copy pair as unit stacks costs three quarters more ring CPU

**Failure.** With the core's copy pair (Npa, Npc) as eight unit stacks a side (40 nm, 112 fins a
device, no resistor), N3 as a 40 nm stack, the VN stack, the VP mirror and the VP diode as six
unit stacks each, N1 as four instances and Npb as three (93 transistors in the bias against 27),
the mismatch rows at ss held with margin: worst cover_hi 4.970 GHz (seed 4; limit 4.5, the
issue's 4.6), cover_lo 2.181 GHz, overlap 65.7 % (build/i15/v15a/signoff/bora.sim.osc_mc/spec/osc_mc/ss),
at tt and ff seed 4 again, 5.789 and 6.478 GHz (build/i15/v15a/signoff/osc_mc_tt/spec/osc_mc/tt,
build/i15/v15a/signoff/osc_mc_ff/spec/osc_mc/ff); the osc bench at ss kept its rows (pushing 0.23 %/%,
temp_hold +3.61 %; build/i15/v15a/signoff/bora.sim.osc/spec/osc/ss); the model bench gave a least
bandwidth of 3.185 MHz at ss (build/i15/v15a/signoff/bora.sim.model/spec/model/ss) and a greatest of
6.978 MHz at ff, but a phase margin of 58.56 deg at ff against 58.76
(build/i15/v15a/signoff/model_ff/spec/model/ff). The ring runs cost 10.16 CPU-minutes (osc_mc, ss)
against 5.71 (tt 10.83 against 6.58, ff 10.12 against 6.67), 7.71 (osc, ss) against 4.48 and 6.4
(model, ss) against 4.0: the CI's 133.2 CPU-minutes would exceed its 150.

**Cause.** A ring run's cost follows its transistor count (42 in the stages, 27 in the bias
before, 93 now; about 1.75x the CPU for 1.96x the devices). At ss, 125 C, code 15, a 20 mV
offset on one instance moved the ring current by 13 % (Npa, Npc), 11 % (Ndn1), 12.6 % of the
PMOS side (Nmn1), 10.7 % (Ndp1), 4.7 % (N1, Npb); with the pair as 40 nm units at the higher
overdrive, one unit's drain-side device moves it 0.7 % and its source-side 0.4 %; one unit of
the six-unit stacks 1.8 % (VN), 2.0 % (VP mirror), 1.7 % (VP diode) (build/i15/v15a/sens, sens.py). The
pair's node c falls from 0.336 to 0.249 V at ss, 125 C, code 15 (N2's drain); Npc's drain keeps
its 0.25 V (VN 0.397 V, vddh 0.652 V).

**Fix.** The units are drawn as SPICE's unit multiplier, m=K (K identical units in parallel,
each a device of the layout), and the stacks' middle nodes strapped, with one wire load a unit on
them: every bench but the mismatch mode simulates each group as one instance, at the standing
design's cost (model bench 3.7, 3.9, 4.3 CPU-minutes at tt, ss, ff; build/i15/model_tt_run,
build/i15/model_ss, build/i15/model_ff), and the mismatch mode writes each unit as its own
instance with its own offset (bora/mismatch.py). C1 went from 68 to 72 pF, the zero lower by
6 %, for the least phase margin at ff (58.6 deg with 68 pF).

The first landing of this bias (commit acd8970) was withdrawn the same day: in its clean-clone
CI run the oscillator bench at ss stopped in the pump window's DC sweep at -40 C, 0.735 V (note
"bora/window.py: the window run's second sweep started at a rail, away from its nodesets").
With both of that deck's sweeps started at mid-supply the bench ran through, and the bias
stands again. Bench runs of 2026-12-22 on the working tree (signoff sim, one bench at one
corner, -j 1, build/w1): osc_mc's worst cover_hi 5.786 GHz at tt, 4.977 at ss and 6.463 at ff,
each seed 4; worst cover_lo 2.288, 2.190, 2.503 GHz (seed 2); least overlap 74.1, 62.2, 77.2 %
(7.6 CPU-minutes a corner, against 5.7 to 6.7); the osc bench at ss pushing 0.232 %/%,
temp_hold +3.67 % (0.262 and +3.00 before); the model bench at ss least bandwidth 3.162 MHz
(3.032 at twice the wire load, 3.004 before), at ff greatest 6.961 MHz (6.989; 7.154 before),
least phase margin 59.54 deg at ff, random jitter 3.24 ps at ss (3.34 before). The whole CI run
is in the README ("Results", "CI time").
