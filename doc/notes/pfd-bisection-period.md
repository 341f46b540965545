# PFD bench: the bisection run idled through most of each reference period

**Failure.** The PFD bench (bora/pfd.py, bisect_deck) took 11.4 to 13.2 CPU-s of each model
bench run (build/h_model/base_tt, base_ss, base_ff) and runs once more in each loop bench run:
16 reference periods of 1.2 ns at a largest step of 2 ps, which the step limit sets everywhere.

**Cause.** The period was set so that REF falls at 0.6 ns, after every FB pulse has ended (an
error of at most B_HI = 250 ps, FB high for FB_HIGH = 250 ps). REF's fall only times the read
of LKW, and nothing happens in the rest of the period but the wait for the next edge.

**Fix.** T_BIS = 1.0 ns: REF falls at 0.5 ns, as the latest FB pulse ends; the run stops for the
next FB delay at 0.72 ns, before an FB edge led by B_HI (0.75 ns). The same bisection at 1.2, 1.0
and 0.9 ns gave at tt, ss and ff (build/h_model/dev/pfd_t, one folder a corner and period):

| corner | t_reset at 1.2 / 1.0 / 0.9 ns (ps) | t_window (ps) | CPU-s |
|---|---|---|---|
| tt | 85.54 / 85.53 / 85.52 | 97.01 / 97.01 / 97.00 | 11.9 / 10.2 / 9.4 |
| ss | 125.10 / 125.05 / 125.02 | 131.41 / 131.41 / 131.40 | 12.5 / 10.3 / 10.1 |
| ff | 59.82 / 59.81 / 59.81 | 69.54 / 69.54 / 69.54 | 12.4 / 11.2 / 10.5 |

Every LKW reading of the bisection was the same, with FB missing LKW read high, and 0.9 ns would
leave REF's fall before the latest FB pulse ends. The model's figures do not move with t_reset
or t_window by 2 to 3 ps (the block measurements of model/corners/ss.json and tt.json with each
moved: every figure the same to six digits, build/h_model/dev/pfd_sens.txt), and none moved
between build/h_model/base_* and build/h_model/final_* but through the other two changes of that
day (notes "Model bench: the divider's edge searches ran every test to its end" and "Noise bench:
the .noise operating points spent most of their run in gmin stepping"). The loop bench's t_reset
moves with it by 0.05 ps at most.
