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

**Second look (2026-12-21, build/e).** With the quieter bias the bench at ff stopped at 3 ps at
10.69 ns in the loop run from the lock point, 8 ps after the middle of the second REF fall; the
lock point, the first FB edges and the ten cycles from VPRE ran through (build/e/ff_0; 12.3
CPU-minutes to the stop). A copy cut at 12 ns stopped at the same time point; with REF 0.37 ps
later it ran through, and at that stop's phase these ran to 12 ns: igcmod = 0 in the driver (a
copy of the kit card with that one flag changed), 1 kohm from the source into the driver, a 40 ps
source edge; gmin 1e-10 stopped at the same point (build/e/cut). Two small decks that stop as the
loop does at 4 ps, and what did not help there, are in note "Loop bench: a small deck that stops
as the loop does at ff". The node that the log names is not the cause: the same stops name the FB
driver's node, or nodes that ideal sources hold.

Loop runs at ff, 3 ps, each changing only the ideal source's 10-90 % edge into the driver:
1. 40 ps, the whole bench (build/e/ff_k40): the loop run stopped at 82.69 ns, dr_m named.
2. 160 ps, the loop deck of attempt 1 (build/e/ffloop_k160): stopped by hand after 9 minutes
   with no stop, to free its core for the tt run.
3. 80 ps, the loop deck of attempt 1 (build/e/ffloop_k80, 34 CPU-minutes): ran through, with no
   stop. Its own check found the PFD error flat at cycle 100 (CKOEN at cycle 20); the bench's
   reading of that run (analyse and gate_check, outside the bench): spread 0.365 ps, static phase
   error -3.19 ps, -0.34 ppm, spur -83.2 dBc, 7.75 mW, driver delay 11.7 ps. step_err_pct was not
   computed (it needs the bench's block measurements).

The whole bench at tt with the 80 ps edge ran through at 3 ps (build/e/tt_k80, 39.7 CPU-minutes):
2.09 ppm, spur -81.8 dBc, static phase error -1.91 ps, step 2.35 %, 6.33 mW.

The bench now drives the REF driver with an 80 ps edge (REF_EDGE). One run through at ff is not a
cause found: the whole bench at ff and ss with it, and tt at 4 ps, have not been run.

**Then.** The bench starts every corner at 3 ps (ss too, since the driver decks with the 80 ps
edge stopped in 7 of 16 start phases at 4 ps and none at 3 ps). In the release run of 2026-12-21
on commit 0ffae82 (build/lead/rel) the whole loop bench ran through at tt, ss and ff with no
stop: ff -0.34 ppm, -83.2 dBc, step 1.06 %; ss +0.71 ppm, -78.3 dBc, step 2.02 %; tt as above.
The cause of the stop is still not found, so a change of deck may bring it back (pending row
loop_timestep).
