# Oscillator bench: every step measured three periods of its code's slowest frequency

**Failure.** The oscillator bench took 5.31 CPU-minutes a run at tt, 4.44 at ss and 4.60 at ff,
and the same at wscale = 2, against the 3.5 that CI's time leaves it (signoff sim runs of
2026-12-22, kept in build/base: bora.sim.osc, osc_ss, osc_ff). At tt that was 534 ns of ring
transient: the band tables 271, the hold tables at the supply ends 186, the pushing 77.

**Cause.** Every step measured three periods of its code's floor (0.85 of the code's slowest
frequency at the temperature before, `f_floor` at the first), whatever its point: at the window's
low end, where the ring runs 1.2 to 1.8 times faster than at its high end, that is four to six
periods. The waits are what the ring needs: read 1.2 instead of 1.8 floor periods after a VCTRL
step, band and hold points move by up to 0.30 % (build/h_osc/ana/vset.py on the same runs' raw
files), and the first point after a code step is still settling at 0.8 ns (ss, 125 C: code 14's
period reads 0.85 % long 0.7 ns after it; build/h_osc/ana/settle.py).

**Fix.** Each step measures three periods of its own floor, never more than of its code's: 0.85
of the frequency expected there. For the band table that is the temperature before at the same
point of the window (a point moved by 5.2 % at most from one temperature to the next in the
runs above); at the first temperature 1.15 and 1.05 times `f_floor` at a and mid-window (a
band's a and mid-window ran at least 1.17 and 1.07 times its b there); for the hold tables, the
same temperature's band at the same place in the supply end's window (benches/osc_bench.py:
band_steps, hold_steps, expected_at). The waits are unchanged. With the pushing's middle step
gone (note "Oscillator bench: the pushing runs measured the lock point that the band gives"),
the runs below replace the ones above (signoff sim, 2026-12-22, this tree): 484, 421 and 395 ns of
transient at tt, ss and ff, 9 to 10 % less (the pushing's longer wait included); no step ran short
of edges.

| run (corner) | ns | CPU-min | cover_lo_ghz | cover_hi_ghz | overlap_pct | pushing_pct_per_pct | temp_hold_pct |
|---|---|---|---|---|---|---|---|
| tt, build/base | 534.4 | 5.31 | 1.98724 | 6.24115 | 74.8981 | 0.136480 | 8.47013 |
| tt, build/h_osc/osc_tt_v3 | 483.6 | 4.88 | 1.98591 | 6.23906 | 75.2315 | 0.136936 | 8.44991 |
| tt w2, build/base | 535.2 | 5.30 | 1.98164 | 6.22546 | 75.3139 | 0.137527 | 8.17900 |
| tt w2, build/h_osc/osc_tt_v3 | 484.3 | 4.95 | 1.98029 | 6.22386 | 74.9823 | 0.137423 | 8.15942 |
| ss, build/base | 463.6 | 4.44 | 1.78410 | 5.53211 | 69.4252 | 0.260508 | 3.06401 |
| ss, build/h_osc/osc_ss_v3 | 421.0 | 4.31 | 1.78477 | 5.52796 | 69.7117 | 0.261560 | 3.00299 |
| ss w2, build/base | 464.0 | 4.55 | 1.77812 | 5.51535 | 67.5183 | 0.260032 | 2.74723 |
| ss w2, build/h_osc/osc_ss_v3 | 421.3 | 4.39 | 1.77882 | 5.51166 | 68.1754 | 0.260202 | 2.69337 |
| ff, build/base | 440.9 | 4.60 | 2.22116 | 6.99828 | 78.9628 | 0.241343 | 9.47604 |
| ff, build/h_osc/osc_ff_v3 | 395.4 | 5.00 | 2.22184 | 6.99754 | 78.8967 | 0.243821 | 9.48455 |
| ff w2, build/base | 441.1 | 4.60 | 2.21606 | 6.98399 | 78.9635 | 0.242752 | 9.24477 |
| ff w2, build/h_osc/osc_ff_v3 | 395.6 | 5.04 | 2.21675 | 6.98287 | 78.9341 | 0.244097 | 9.25270 |

Every figure moved by less than a tenth of its margin to its limit in the runs it replaces; the
largest shares of that tenth: temp_hold -0.20 (ss and ss w2), overlap +0.11 (ss w2), pushing
+0.10 (ff). temp_hold at ss moved by -0.06 points: its worst case reads code 10 at a, 125 C, the
band table's first point after a code step, 4.6351 GHz against 4.6379 (-0.06 %), now read over 3.4
instead of 4.2 periods of the code step's tail. The new runs shared the machine with other work
(load 4 to 7 on eight cores), which raised their CPU time per ns of transient by up to 28 % against
runs of the same steps at load 3 (build/h_osc/osc_ff_v2: 3.89 CPU-minutes for 386 ns); the transient
time does not move with the load. Run side by side at tt, wscale = 1, on the same machine, the old
and the new bench took 6.18 and 5.61 CPU-minutes (-9 %: build/h_osc/basecopy/build/ab_base_tt, a
copy of this tree with the bench's files as committed, and build/h_osc/ab_new_tt; load 5 to 9).

**Not done.** A larger time step: at 2.5 ps the band table at tt, 40 C took 0.83 of the CPU at
2 ps and read up to 0.17 % low, 0.09 % near 4.9 GHz (build/h_osc/tmax); at 3 ps it reads about
0.2 % low there (build/exp/ring_tt_3_40), which alone moves temp_hold at ss by some -0.2 points
of the 0.31 that its margin allows. Waits of 1.2 floor periods after a VCTRL step: 8 % less
transient on the baseline's raw files, but single readings move by up to 0.30 %
(build/h_osc/ana/vset.py).
