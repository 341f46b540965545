# Logic bench: FB held at exactly one count off W read W in one window

**Failure.** The case near_w_lkw_low_slow, with FB held at 63/64 of N x fref while the loop was
closed, failed its hold check: the windows from cycle 1554 read 63, 63, 63, 64, 63, ... (build/d2,
logic_new1.out, 2026-12-21). A window at W voids a case that must show the count alone keeps
locked low.

**Cause.** hold() sets the ring's scale from VCTRL at the start of each cycle, and VCTRL moves
within the cycle, so the FB rate is not exact. At a whole count a window a fraction of an edge
long or short reads one more or one fewer.

**Fix.** Both near-W cases hold FB 1.5 counts off W (W - 1.5 and W + 1.5), so each window reads
one or two counts off and never W. The check that no window reads W stays in the case.
