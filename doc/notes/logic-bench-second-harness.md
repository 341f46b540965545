# Logic bench: a case that built a second harness on the same logic ran two reference clocks

**Failure.** The first cut of frac_last_step_choice failed "P and EXT give N = 16 after an FB
rise, the loop's divider takes 14" at 4009 ns (build/logic_choice, 2026-12-23): its first target,
14 + 0x4521/2^16, locked as planned; the second, 14 + 0x6000/2^16, failed in its first cycles.

**Cause.** The case built a new harness for each target on the same logic. A harness's start
resets the logic and starts REF's clock; the first harness's clock, its pending FB pulses and
its REF-edge monitor kept running, so the second loop met a logic clocked and pulsed by both.
The logic did as designed.

**Fix.** One harness for the case: the first target from reset, the next written while locked
(NDIV, FRACH, FRACL, each a restart), as frac_refused and frac_write_locked do.
