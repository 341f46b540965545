# Mismatch bench: slow seeds gave too few edges

**Failure.** The first mismatch band runs at tt (steps as the model bench's band runs, three
periods of 0.85 x f_floor measured) stopped at seed 3, code 6 at VCTRL 0.585 V, and at seed 13,
code 2 at 0.605 V: "2 rising edges" in the measuring part (logs build/k/exp3_tt_a.log and
exp3_tt_b.log; their run folder build/k/exp3_tt was removed since). Seed 3 ran at 1.89 GHz
there, against 3.18 GHz with no offsets.

**Cause.** Offsets slow some seeds' bands far below f_floor, which was set 0.8 to 0.84 of the
lowest nominal frequency at any corner; in seed 3 the top codes ran at 0.6 of their nominal
frequency (note "Mismatch: one offset in the core's mirror collapses the trim").

**Fix.** A step with fewer than three rising edges is run again after a code step, with three
periods of 1.2 x the period its last two edges gave (or of half the floor with fewer edges), up
to three times; a step still short, or one that would need more than 20 ns, raises
(bora/mismatch.py, band_points). Seeds 3 and 13 at tt then ran through, with 13 and 19 steps
run again (build/k/exp4_tt_a).
