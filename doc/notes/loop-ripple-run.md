# Ripple run: the transistor loop with 2 mV at 20 MHz on VDD beside the model

**At ff's worst point after the ring's S was read at each point alone.** The model bench's worst
supply-jitter point at ff moved from N 18, code 7 (13.07 ps in the CI run, S 0.259 from the shared
ring run: note "Model bench: the ring locked to the step grid at ff's 4.5 GHz points") to N 17,
code 6, VCTRL 0.3350 V, ICP 3: the supply_jitter row at ff reads 10.365 ps there (S 0.2051 %/%;
build/sens/after_ff, commit bb88f21). `benches/ripple_run.py --corner ff --n 17 --code 6 --icp 3`
on commit bb88f21 (build/sens/ripple_ff_n17; log build/sens/ripple_ff_n17.log; plot
doc/plots/ripple_ff.png), the same deck and reading as below: CKO 10.182 ps pp over periods 4 and
5 (10.093, 10.152 ps each; the 20 MHz tone alone 9.893 ps, residual 75 fs rms); OUT 10.063 ps.
The model at that point with S measured there (0.2051 %/%, ring_supply, the same run as the
bench's; |1 - H| 1.1523, |H| 0.1753): ring 10.234, divider and PFD/pump 0.035, buffer 0.096, in
all 10.365 ps, the row's figure: CKO against the row -1.8 %; OUT against the model without the
buffer term (10.269 ps) -2.0 %. With N 16's S of model/corners/ff.json (0.1973) the model would
give 9.976 ps. The PFD error's spread read 0.68, 2.08, 2.00 and 1.00 ps at REF edges 5 to 35, so
the ripple started at edge 35 unsettled by the loop bench's 0.5 ps, as at tt below; the runs'
edges agree to 0.00 fs before the onset. The two loop runs cost 16.57 and 16.45 CPU-minutes of
ngspice, the loop's parts 1.66, the ring runs, first FB edge and driver run 1.63, ring_supply
0.19.

Before it, at the worst point of the first fix (N 16, code 5, VCTRL 0.3310 V, ICP 3: 10.408 ps
with the ring read at 52 steps a period, build/sens/after_ff_v1; 10.314 ps in build/sens/after_ff),
`--n 16 --code 5 --icp 3` on commit d586f9d (build/sens/ripple_ff_n16, log
build/sens/ripple_ff_n16.log): CKO 10.221 ps (10.212, 10.169 ps each), OUT 10.023 ps; the model
there with its ring_supply's S of 0.2093 %/% (52.4 steps a period) 10.564 ps, -3.2 %; against
the final bench's figure at that point, 10.314 ps, -0.9 %. Loop runs 14.93 and 15.65
CPU-minutes.

**At the worst point after the model measured S at every operating point.** The model bench's
worst supply-jitter point at tt moved to N 14, code 5, VCTRL 0.3538 V, ICP 3 (4.884 ps,
build/h3/model_tt). `benches/ripple_run.py --corner tt --n 14 --code 5 --icp 3` on commit aa94e89
(build/i14/ripple_tt_n14; log build/i14/ripple_tt_n14.log; plot doc/plots/ripple_tt.png): the
same deck and reading as below, settled at the check of REF edge 35 (spread 0.450 ps, within the
loop bench's 0.5 ps). CKO 4.789 ps pp over periods 4 and 5 (4.762, 4.747 ps each; the 20 MHz tone
alone 4.668 ps, residual 49 fs rms); OUT 4.735 ps. The model at that point with S measured there
(0.0922 %/%, ring_supply; |1 - H| 1.1173, |H| 0.1249): ring 4.683, divider and PFD/pump 0.033,
buffer 0.127, in all 4.843 ps: CKO against the model -1.1 %. With N 16's S the model would give
4.667 ps. The two loop runs cost 14.09 and 14.40 CPU-minutes of ngspice.

**The first point.** `benches/ripple_run.py --corner tt --n 17 --code 8 --icp 3` (a design run,
outside CI), at the model's worst supply-jitter point at tt (N 17, code 8, ICP 3: the model
bench's log of CI run build/ci/8be8dfd, 4.542 ps), in build/h5/tt_n17_c8_i3_b, on the working
tree of 2026-12-22 about 05:50 (commit f4ce1ee with the output buffer's uncommitted EN gate; the
leaf cells as run are in the folder's cells.spice). The loop's parts are measured as the loop
bench measures them; the lock point comes from the loop bench's two ring runs at code 8 (VCTRL
0.34953 V); the REF driver's delay (14.35 ps) from a three-period run with the pump off. Two loop
runs, ripple_on and ripple_off, are the same deck but for one number (the sine's amplitude switch,
1 or 0): the loop from its lock point as the loop bench starts it, its settling checks, and from
the last check a 2 mV 20 MHz sine on VDD (in series with the DC source; the logic's high static
outputs, EN, trim, ICP and divider bits, and CPEN and CKOEN ride on VDD; REF's driver stays on its
own clean supply), raised over two ripple periods by
a raised cosine, then three more periods. CKO's and the ring's OUT rising edges of the two runs
are subtracted edge by edge (crossings of half of v(vdd)); the peak to peak is read over the last
two whole periods, the 4th and 5th after the onset, where the model's onset transient is 0.14
and 0.06 % of the steady figure (1.2 % in the 3rd).

**Figures** (build/h5/tt_n17_c8_i3_b; log build/h5/tt_n17_c8_i3_b.log; plot
doc/plots/ripple_tt.png):

| figure | value |
|---|---|
| CKO, ripple on less off, pp over periods 4 and 5 | 4.043 ps (each period 4.023, 4.020 ps) |
| CKO, the 20 MHz tone alone | 3.889 ps pp; fit residual 51 fs rms |
| OUT, pp over periods 4 and 5 | 3.994 ps (3.962, 3.954 ps) |
| edges before the onset, on less off | within 0.00 fs (the runs agree bit for bit) |
| S at the point (ring_supply at code 8, VCTRL 0.3475 V, the model's lock point) | 0.0781 %/% (the model's S, N 16's point: 0.0861) |
| the model's \|1 - H\|, \|H\| at N 17, ICP 3 (loop parts of this run) | 1.1186, 0.1263 |
| model with the point's S: ring, divider and PFD/pump, buffer | 3.975 + 0.033 + 0.127 = 4.135 ps |
| model with N 16's S (the model row's figure at this point) | 4.542 ps |
| CKO against the model's whole figure | -2.2 % |
| OUT against the model without the buffer term | 3.994 against 4.008 ps, -0.3 % |

The model's figure holds the ring (S |1 - H|), the divider and PFD/pump (through |H|) and the
buffer (CKO's delay from the ring node: the output inverter and the buffer), added at the worst
phase; its divider, PFD/pump and buffer terms are those of model/corners/tt.json (the buffer
before its EN gate). CKO is the like edge for that figure; OUT has no buffer term, but the
model's buffer term also holds the output inverter's share. The two loop runs cost 13.76 and
14.12 CPU-minutes of ngspice, the loop's parts 1.24, the ring runs, first FB edge and driver run
1.96, ring_supply 0.10.

Not met: the ripple started at the last check (REF edge 35) with the PFD error's spread at
0.650 ps, not within the loop bench's 0.5 ps (0.631, 1.351, 1.910 and 0.650 ps at edges 5 to 35).
Both runs carry the same settling, and their edges agree to 0.00 fs before the onset, so the
difference holds the ripple's part alone as long as the loop is linear over a few ps.
ring_supply read
0.07831 %/% in the first attempt (build/h5/tt_n17_c8_i3/ring_supply) and 0.07814 in this one:
bora/blocks_noise.py changed between them (the deck's VDD steps and gate timing differ).

## Ripple run: the progress lines came at the run's end

**Failure.** The first attempt (build/h5/tt_n17_c8_i3, three measured periods) printed the checks
of REF edges 5, 15 and 25 and then nothing for minutes; at 9.6 CPU-minutes a run, with no line of
the check of edge 35 (146.5 ns), the run read as at least 3.9 CPU-s a ns, well over budget, and
was stopped. The same deck run alone printed the checks of edges 5, 15 and 25 at 125, 209 and
286 CPU-s (build/h5/cost_loop/watch.log): 2.0 CPU-s a ns after the start. In the second attempt
the ripple_on ngspice process made no write to its output from 06:02 to 06:03 (its write count
stood at 134, /proc/<pid>/io), a minute before its end, though at 2.0 CPU-s a ns it had passed
the check of edge 35 some 6 CPU-minutes into its 13.8; the lines of that check and of all five
ripple periods came together at the end (build/h5/tt_n17_c8_i3_b.log).

**Cause.** ngspice's standard output is fully buffered on a pipe, so the echo lines of a long
run come in bursts, not as ngspice makes them (note "Runner: ngspice's lines reached the bench
only when the run ended", build/i14/buftest).

**Fix.** bora/spice.py runs ngspice under `stdbuf -oL`; this run was let run to its end.

## Ripple run: three measured periods over the CPU budget

**Failure.** Two ramp periods, one wait and three measured periods after a settling to REF edge 35
come to about 450 ns of loop, about 15.5 CPU-minutes a run at tt, over the 15 that a run may take.

**Cause.** The loop costs 2.0 CPU-s a ns after its first 26 ns, which cost 4.8 a ns
(build/h5/cost_loop); the ripple's deck costs what the loop bench's does (65 and 72 CPU-s over 30
ns, build/h5/cost/ripdeck, base; 91.5 and 90.2 over 40 ns with CKO running, the EN-gated buffer
and the buffer before it, build/h5/cost/ckoen_newbuf, build/h5/cost_old/ckoen_oldbuf).

**Fix.** Two measured periods (the 4th and 5th after the onset): 13.76 and 14.12 CPU-minutes
(build/h5/tt_n17_c8_i3_b). The two periods read 4.023 and 4.020 ps at CKO, so the transient had
died before them.

## Ripple run: the search line named the last code tried

**Failure.** The log's search line reads "(8, 64), (12, 79), (10, 71), (9, 68), (9, 68) -> code
9; code 8 taken" (build/h5/tt_n17_c8_i3_b.log), but the search at N 17 on that run's bands (f at
VPRE of each code, as the log prints them) picks code 8, as the model's searches do.

**Cause.** The line as first edited for at_code printed the last code of the search's trail, not
the code the search returned (at N 16 the trail ends at 8 and the search returns 7).

**Fix.** bands_for_lock keeps the search's code apart from the code taken and prints it; the run's
code (8, as given) and every figure are unchanged. The run was not repeated for the line.
