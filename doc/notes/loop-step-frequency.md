# Loop bench: the ring's frequency moved with the largest step

**Failure.** At ff the loop part stopped at a 4 ps step and was rerun at 3 ps from the lock point
read at 4 ps; the rerun's loop started 47 ps off (LKW high to cycle 50) and came flat only at cycle
150, 43 CPU-minutes (build/lead/sim/loop_ff, loop_3p).

**Cause.** The ring read at a 4 ps largest step runs about 0.26 % slower than at 3 ps at ff, 62
against 83 points a period: at code 6 and VCTRL 0.39556 V, 3.98970 GHz at 4 ps against 4.00014 GHz
in the earlier run at 3 ps; at one step the readings agree within 0.01 % whatever the order of
the points (build/lead/rs: a, c, e). A lock point read at 4 ps is 2.5 mV off for a loop at 3 ps.

**Fix.** A stop sends the whole loop part to the smaller step: the lock point's ring runs, the
first FB edges, the ten cycles from VPRE and the loop, all at that step.
