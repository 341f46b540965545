# Mismatch bench: slow seeds measured their bands twice

**Failure.** The mismatch mode took 6.05, 5.96 and 6.14 CPU-minutes at tt, ss and ff against the
4.5 that CI's time leaves it (signoff sim runs of 2026-12-22, kept in build/base:
bora.sim.osc_mc, mc_ss, mc_ff). The seeds with steps short of edges took 28 to 39 CPU-s against
about 19 (tt: seeds 3, 4, 13 and 15); seed 13's steps run again took 64.7 ns of transient, more
than its first pass (60.5 ns).

**Cause.** Every seed's first pass measured three periods of 1.25 and 1 times `f_floor`, a
floor set across the corners before the seeds existed; the seeds whose trim collapses (note
"Mismatch: one offset in the core's mirror collapses the trim") run below it at the upper codes,
and seed 13 at every code. The window run cannot tell them: f / I_BCP spans 0.061 to 0.177 GHz per
uA over the seeds at tt and 0.047 to 0.169 at ff, and 1.02 to 1.72 times over one seed's own codes
and ends (the bias of each seed alone at codes 0, 8 and 15 and both window ends,
build/h_osc/probe/probe.log). A step run again then waited 1.6 ns (CODE_SETTLE + V_SETTLE)
whatever came before it, although the steps run again keep the first pass's order.

**Fix.** A seed's bands run in four parts of four codes (bora/mismatch.py: PARTS, part_floors,
one_seed). The first part measures as before; each later one measures three periods of 0.85 of
the frequency that the part before leads one to expect at each end: its top code's, carried up the
codes along `f_floor` raised to the power that the part before followed, held to 0 to 1 (a band
rises with its code; a collapsing one barely). A seed whose run needed the bias's node hints
takes them at once in its later parts. A step run again waits as the first pass waits for the
same move from the step before it: 1.0 ns after a code step and as the run's first, 0.6 ns after
a VCTRL step, 1.6 ns after both (rerun_settles).

Runs (signoff sim, 2026-12-22, this tree) against the ones above: seed 1 at tt took 56.8 ns of
transient against 60.5, seeds 3, 13 and 15 took 72.8, 85.4 and 75.3 against 101.9, 125.2 and 114.3
(build/h_osc/mc_tt_v2). Four steps still ran again at tt (seeds 4 and 13, in their first part).
At ff, seed 7's third part found no operating point and ran again from the node hints, as seed
11's first part always has (note "Mismatch bench: a seed's ring run found no operating point at
ff"). Run side by side at ss on the same machine, the old and the new bench took 7.17 and 6.27
CPU-minutes (-13 %: build/h_osc/basecopy/build/ab_mc_base_ss, a copy of this tree with the files
as committed, and build/h_osc/ab_mc_new_ss; load 6 to 9 on eight cores, which raised both).

| run (corner) | ns | cover_lo_ghz | cover_hi_ghz | overlap_pct |
|---|---|---|---|---|
| tt, build/base | 1162.0 | 2.45785 | 3.71226 | 53.5461 |
| tt, build/h_osc/mc_tt_v2 | 997.3 | 2.45785 | 3.71409 | 53.5461 |
| ss, build/base | 1229.8 | 2.31645 | 3.49806 | 49.6791 |
| ss, build/h_osc/mc_ss_v2 | 1029.6 | 2.31645 | 3.48213 | 49.6791 |
| ff, build/base | 1223.1 | 2.72320 | 3.77841 | 52.1033 |
| ff, build/h_osc/mc_ff_v2 | 1004.5 | 2.72320 | 3.77889 | 52.1033 |

cover_lo and overlap did not move; cover_hi moved by +0.0018, -0.0159 and +0.0005 GHz, within the
0.03 allowed either way. At ss its seed 3 reads code 15 at the window's low end in the first pass
now, 0.6 ns after the step at its high end and then three periods of 0.85 of the expected
frequency, where it was read in a step run again after 1.6 ns (build/h_osc/mc_ss_v1, with the
reruns' waits alone: 3.49061). The parts alone, without the reruns' waits, would spare the
reruns but lengthen the first pass as much (0.85 of the top code's own frequency at every code
above it; build/h_osc/ana/mc_split3.py on the baseline's bands).
