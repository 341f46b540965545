# Logic twin tests: the slip test's lol came from a skipped sample, not its slip

**Failure.** The new twin test of a lone slip with AR clear, written with the committed slip
test's `ring.ph -= 1`, saw no lol (pytest of tests/test_seq.py, 2026-12-22). The committed test
test_lock_after_l_good_windows_and_slip_raises_lol passes with or without that line
(build/h1/replay/twin_slip_nudge.out).

**Cause.** The test ring's edges in a cycle are the whole numbers inside its phase step, so moving
its phase by one whole FB period changes no count. The committed test's lol came from run(),
which stopped after the lock edge without sampling that cycle, so the first locked window read
W - 1.

**Fix.** run() samples the cycle of the edge that stops it; the ring drops FB edges on request
(`drop`), and the slip tests drop one, after checking that lol is low before the slip. The twin's
tests pass (build/h1/pytest_final.out).
