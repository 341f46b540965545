# Logic bench: a relock case took the first lock's cycle as the relock's

**Failure.** The first cut of relock_lol_stays_clear failed "relock dropped": it read the relock
at cycle 738, one cycle after the first lock and before the hold (build/d2, 2026-12-21: the
verdict in logic_new1.out; the log that named cycle 738 was overwritten by later runs).

**Cause.** The harness's k_locked is set at the first cycle where locked reads high. The case
cleared it while locked was still high, so it was set again at once.

**Fix.** The relock's cycle is the cycle where the run stops, which is the first with locked high
after the search started.
