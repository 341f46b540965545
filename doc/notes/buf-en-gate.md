# bora_buf: CKO with EN low

**Failure.** The buffer of HEAD with the EN port wired to no device (a copy of the project,
build/h2/old) printed early_cko_pulses = 1 at tt, ss and ff in the CKO gate bench, the latch
preset open and the stopped ring's output held low: CKO low while EN was low, then one whole
pulse to 1.01 to 1.02 VDD as the ring started, long before CKOEN (build/h2/old_gate_tt, ss, ff).
With the ring's output left to its start from rest (0.06 to 0.89 VDD) instead, CKO rose at
0.28 ns and sat at VDD until EN rose at 1 ns, at tt (build/h2/dev2_old_tt, the bench before the
ring's output was preset).

**Cause.** The gate's latch is clocked by IN alone. With EN low the ring stops (VN at VSS, VP
at VDD), so the latch keeps its power-up state: with IN high the slave holds the gate open and
CKO follows IN; with IN low the slave follows the master, whose power-up state opens the gate at
IN's first rise after EN, before the master has taken CKOEN low.

**Fix.** EN low forces the gate net low through a NOR at the slave's output (gt = NOR(s, enb)),
with no ratio against any device, and resets the master (m low, as with CKOEN low taken), so that
after EN rises the gate opens only through CKOEN. A copy with the NOR alone (build/h2/noreset)
still printed 1 at tt, ss and ff: the master's open state reached the slave while IN was low
(build/h2/noreset_gate_tt, ss, ff; the buffer alone with IN held low,
build/h2/enchk2_noreset_tt, ss, ff). With the reset the bench prints 0 at tt, ss and ff, CKO at
most 0.010 VDD before CKOEN (build/h2/gate_tt, ss, ff), and the buffer alone, its latch's storage
preset open, gives no pulse with IN held low, at mid-rail or high while EN is low
(build/h2/enchk2_new_tt, ss, ff). With EN high the buffer's 4 GHz figures are those of HEAD's
to 0.001 ps (build/h2/buf_new_* against buf_old_*).

**Then.** The buffer alone with gt preset high as well, and IN high from t = 0, gave one pulse
at the start (0.58 to 0.95 VDD, build/h2/enchk_new_tt, ss, ff): from uic the NOR takes 12 to
17 ps to pull gt below a tenth of VDD from a level that it never holds while EN is low, and IN is
already high. The gate bench presets gt high too (the old buffer's slave holds it), but there IN starts low
(the stopped ring's output preset low), so the preset cannot race IN; its CKO stays below
0.010 VDD from t = 0.
