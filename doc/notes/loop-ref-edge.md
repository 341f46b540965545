# Loop bench: the loop run stopped at a REF edge

**Failure.** With REF's first edge 10 ps after FB's, the loop run at tt stopped at 39.39 ns on
"Timestep too small ... timestep = 5e-24: trouble with node dr_m" (the REF driver's middle node), 10
ps after the middle of a REF fall, with a 4 ps largest step; at ff the run at 3 ps stopped the same
way at 202.87 ns (signoff sim runs in build/lead/sim, since overwritten; the tt deck is kept as
build/lead/dbg/A). The tt deck stopped at the same time point with reltol 2e-3, itl4 = 100 and
chgtol 1e-13, and one fall later with trtol = 20 or abstol 1e-10 (build/lead/dbg: A, E, tI, tQ, tR,
tAb). Trap damped with xmu = 0.4 ran past those stops (C, fX3, fX4) but stopped elsewhere: at tt at
27.36 ns and at ff at 128.82 ns, 6 ps after a REF rise (the second tries in build/lead/sim, since
overwritten).

**Cause.** Not found. The REF driver alone from the loop's source (a tanh of a sine; 200 cycles at a
1.4 ns period, 4 ps) stopped in 6 of 12 start phases at ff and 1 of 12 at tt; with xmu = 0.4 in 4 of
12 at ff, with gear in 3 of 12, with the kit's gate tunnelling turned off (igcmod = 0) in none of
20; the model's charges and gate current are smooth and finite across the edge (build/i: long/b1 to
b6, d7, dc). Once the Newton solve is lost at an edge it fails at every step size; ngspice's OSDI
load starts each try from the last iterate, not from a predictor (read in its source, not run).

**Fix.** None that removes it. REF from two PULSE sources (25 ps edges, the second 25 ps later for
the step, mixed by the step's DC source), whose corners are breakpoints, ran the driver alone
through in 12 of 12 start phases at ff and at tt and in 24 of 24 at ff (build/lead/pulse), but in
the loop the ten cycles from VPRE then stopped at all three corners, at the corner of a REF ramp, on
the B source's branch or dr_m (the third tries in build/lead/sim, since overwritten), where the tanh
source had run through in every run. The bench keeps the tanh source and pure trap at a 4 ps largest
step, and a stop sends the whole loop part (lock point, first edges, ten cycles from VPRE, loop) to
3 ps, in folders named with the step, the stop written in the bench's log (note "Loop bench: the
ring's frequency moved with the largest step"). In the clean-clone run of 2026-12-21 tt stopped at 4
ps (39.39 ns) and ran at 3 ps; ss ran at 4 ps; ff stopped at 4 ps (4.86 ns, its first REF edge), at
3 ps (150.87 ns) and at 2.5 ps (18.87 ns), and its 2 ps try was stopped unfinished (build/lead/ci1):
the ladder ends at 3 ps, since 2 ps at ff passes the bench's time-out, and the loop rows at ff stand
in the pending list; PFD bench runs at 2 ps went through at every corner (note "PFD bench: the
transient stopped on "timestep too small" above 2 ps at ff").

Under signoff a stopped ngspice run voids the bench even when its rerun at 3 ps printed the figures
(the tt loop rows read "not measured" in the clean-clone run of 2026-12-21, build/lead/ci2), so tt
starts at 3 ps, where its decks ran through in that run and in `make run` (build/run/tt); ss runs at
4 ps.
