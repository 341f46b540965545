# Model: the band plan judged each count at its floor, the logic reads one over too

**Failure.** With the logic counting over 2W (note "Model: fractional bandwidth at ss,
attempts", attempt 3), the band plan made on tt's band frequencies at VPRE has its switch at
14 + 0x4521/2^16 (code 5, counting 128 exactly) and 14 + 0x4522/2^16 (code 6: code 5 counts
floor(x) = 127, so c + 1 is kept), while the logic's twin closed round the model's loop at tt
reads 128 at 0x4522 too and keeps code 5. At each of the plan's four switch pairs at tt, ss and
ff the twin keeps at the pair's upper target the code that the plan keeps at its lower one
(build/s2w/find_choice.py, 2026-12-23). The model judged the loop at a band that the logic does
not keep at those targets.

**Cause.** The logic counts FB's edges in a window that starts at any phase of FB, so it reads
floor(x) or floor(x) + 1 of x = 2W f / (ratio fref); the plan's search took floor(x) at every
count, and a switch target is by its making a target where some count's x is within a FRAC unit
of a whole number.

**Fix.** bora.search.readings gives both readings and bora.search.search_all every code that a
search can keep with either reading at each of its counts (the last step against the count at
which c was kept, as the logic compares); the band plan (bora.frac_plan.plan) judges each
fractional target at every such code, and a switch target is one where that set changes. The
twin's codes over eight phases of FB equal search_all's on a table of counts that are not whole
(tests/test_seq.py). The figures with both readings, `.venv/bin/python
benches/filter_check.py` on the committed corner files (build/s2w/filter_check_both.log,
2026-12-23): least bandwidth 4.406, 3.162 and 4.661 MHz at tt, ss and ff, greatest 6.197,
5.365 and 6.961 MHz, least phase margin 60.38, 60.27 and 58.69 deg, all rows held; with the
floor alone they were 4.406, 3.162, 4.661; 6.178, 5.364, 6.961; 60.40, 60.28, 58.69
(filter_check_floor.log). The integer targets still judge the floor only (the model's
integer_rows unchanged: 5.240, 3.162, 5.363 MHz least). With both readings they would reach a
second code at every N at tt (N 14 code 4 to N 18 code 9; ss and ff already reach both):
5.240 MHz least, 6.202 MHz greatest, 60.38 deg, by build/s2w/int_both_bw.py (bandwidth and
phase margin only: the model's noise judgement stops at tt's code 4, 0.291 V, where no supply and
bias-noise point is measured, build/s2w/model_int_both_tt.log). A count one under, which the
modulator's wander of FB's edges could give near a whole x, is not judged.
