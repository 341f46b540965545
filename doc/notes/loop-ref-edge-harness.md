# Loop bench: a small deck that stops as the loop does at ff

**Failure.** The loop bench at ff stopped at 10.69 ns in the lock-point run ("Timestep too small
... trouble with node dr_m", 3 ps largest step, build/e/ff_0/loop), 8 ps after the middle of the
second REF fall. The lock point, the first FB edges and the ten cycles from VPRE ran through
(build/e/ff_0, 2026-12-21). A copy of that deck cut at 12 ns stopped at the same time point in
49 s of CPU; the same copy with REF 0.37 ps later ran through (build/e/cut: base, base_r).

**Seen in two small decks** (build/e/pfdscr, scripts p.py and s2.py; runs in build/e/cut/s2_*,
s21_*, 2026-12-21). REF and FB from tanh-of-sine sources (1.4 ns period, 20 ps edges, FB 1 ps
after REF) through two copies of the bench's REF driver, at ff, for 6 cycles, in 16 start phases
0.25 ps apart. Deck A loads each driver with a 2-fin inverter; deck B with bora_pfd and bora_cp,
as the PFD bench does. Runs that stopped, of 16:

| largest step | A | B |
|---|---|---|
| 5 ps | 12 | - |
| 4 ps | 10 | 13 |
| 3 ps | 0 | 2 |
| 2 ps, 1 ps | 0, 0 | - |

At 4 ps in deck A these stopped as often: gmin 1e-9, rshunt 1e9, gear, maxord = 1, vntol 1e-4,
abstol 1e-9, 1-and-2-fin drivers, a 40 ps source edge, and the kit's gate tunnelling turned off
(igcmod = 0, a copy of the kit card with that one flag changed) in the drivers only or in the
loads only. With igcmod = 0 in the drivers and the loads together, or in every device, none of 16
stopped. In deck B at 3 ps, igcmod = 0 in the drivers stopped 7 of 16 and in every device 1 of 16.
An 80 ps source edge stopped 6 of 16 (A, 4 ps), 7 of 16 (B, 4 ps) and 0 of 16 (B, 3 ps). In 8
start phases 2 ps apart (deck B, 4 ps), these stopped at least 3 of 8: breakpoints every 6 ps
about each edge (steps of 0.4 to 3.2 ps through it), 5 fF on the driver's output, 100 ohm or 1
kohm between the driver and the PFD, 1 kohm between the driver's stages, sparse in place of KLU,
itl4 = 100, xmu = 0.3, trtol = 1, reltol 1e-2, chgtol 1e-16.

**Cause.** Not found. What the runs show:
- The node that the log names is not the trouble. It is dr_m in most stops, but also df_m (the FB
  driver), vddb and fbs (nodes that ideal sources hold), and dr_m while REF is still and FB's driver
  switches (deck B at 1.2623 ns, FB's fall). Once a time point fails, the run fails at every step
  down to 4e-24 s.
- The stop comes at the time point after the driver's output has made most of its swing in one
  step (REF driver's output 0.757 V, above the 0.735 V supply, then 0.326 V, in the loop deck).
  ngspice takes the largest step straight through the driver's 8 ps output edge: its truncation
  check did not shorten the step there in any deck.
- The kit's charges are continuous across VDS = 0 (a 4-fin NMOS at VGS = VDD, VDS from -1 mV to
  1 mV: build/e/qsw).

**Fix.** None found in these decks that holds at 4 ps: see note "Loop bench: the loop run stopped
at a REF edge" for the loop runs.
