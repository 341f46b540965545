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

**Fix, tried and withdrawn.** The units were drawn as SPICE's unit multiplier, m=K (K identical units in parallel,
each a device of the layout), and the stacks' middle nodes strapped, with one wire load a unit on
them: every bench but the mismatch mode simulates each group as one instance, at the standing
design's cost (model bench 3.7, 3.9, 4.3 CPU-minutes at tt, ss, ff; build/i15/model_tt_run,
build/i15/model_ss, build/i15/model_ff), and the mismatch mode writes each unit as its own
instance with its own offset (bora/mismatch.py). With that netlist the mismatch rows held at every
corner: worst cover_hi 5.786 GHz at tt, 4.974 at ss and 6.426 at ff, each seed 4
(build/i15/mc_tt_run/spec/osc_mc/tt, build/i15/mc_ss, build/i15/mc_ff; 8.98, 8.84 and
9.10 CPU-minutes). C1 went from 68 to 72 pF, the zero lower by 6 %: the least phase margin at ff
rose to 59.52 deg (bandwidth 5.34 to 6.94 MHz), at ss 60.47 deg with the least bandwidth
3.163 MHz, at tt 60.41 deg (same runs).
But in the clean-clone CI run of that design (commit acd8970, build/ci/acd8970/osc_ss) the
oscillator bench at ss stopped: the pump window's DC sweep at -40 C, 0.735 V found no operating
point ("Timestep too small; vw_sweep = 0.01: trouble with node xw_sup_up.xosc_b.enb"), which the
same bias drawn as separate instances had passed. There was no time left to mend the window deck's
convergence and run CI again, so the bias on main is the one before; the mismatch mode's unit
expansion (m=K written as K instances) and the bias check's unit count stay, and do nothing to a
netlist with no m. Next: the window deck's DC sweep with gmin stepping or a nodeset from the bias's
operating point, then the whole CI.
