# Loop bench: the transistor loop closed from VPRE does not fit the bench's budget

**Failure.** The transistor loop at tt, closed from VPRE as the sequencer closes it (PRE high
with VCTRL and the R1-C1 node at the search's code's VPRE, 0.339 V against a lock point of
0.349 V; PRE low and CPEN high half a period after REF's first edge), came flat within 0.5 ps
over 20 cycles at cycle 250 (spread 0.4 ps at the check of cycle 250; 80.8 ps at cycle 60,
10.4 ps at 130, 1.5 ps at 200), against cycle 130 from the lock point. The run, with 40 cycles
after the step, took 43.7 CPU-minutes with its ring runs, on a machine with other simulations on
it (build/e/exp/vpre_tt, the cells before the lock window and the gate). The bench's transistor
part must stay within about 15 CPU-minutes a corner.

**Cause.** At VPRE the ring runs about 0.8 % fast; the loop pulls in and then settles in its slow
tail (a closed-loop pole near the filter's zero), as the design review estimated (260 cycles).

**Fix.** The bench runs, at every corner, ten reference cycles of the transistor loop closed from
VPRE (the FB count and the direction of the pump's correction) and the transistor loop started at
the lock point for spur, static phase error, power and the step (benches/pll_bench.py,
run_loop). The specification's way out, a settling run with the ring and divider behavioural,
did not run through and cost more than transistors (note "Loop bench: the behavioural settling
run from VPRE stopped, and cost more than transistors"), so the settling from VPRE stands on this
tt run alone; `--vpre-full` repeats it.
