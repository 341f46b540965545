# Loop bench: at tt the loop from its lock point took 85 cycles to settle

**Failure.** In the clean-clone CI run of commit fd76a5b (the unit-stack bias, C1 72 pF) the loop
bench at tt found the PFD error flat within 0.5 ps over 20 cycles only at REF edge 85, against 25
in the CI run of fddc9c5 (the bias before); ss and ff settled at 25 as before. The run from the
lock point cost 15.6 CPU-minutes at tt, the longest single ngspice run of CI, and the bench
20.3 (12.8 before); 85 of the bench's 100-cycle cap (build/ci/fd76a5b/spec/loop/tt). The
same run took 24.5 CPU-minutes in the release run of that clone and 21.7 in the CI run of
commit 1d63878 (build/ci/1d63878), on a host slower then, past the 20 minutes that CI allows
a single ngspice run.

**Cause.** A slow tail, not a fault of the loop. The PFD error went from -5 ps to +0.6 ps in ten
cycles, then drifted to -2.0 ps at about -0.04 ps a cycle: the filter's C1 node moved from its
preset to the loop's own lock point with the zero's time constant (R1 C1 = 194 ns, 49 cycles).
The preset is the lock point that the bench reads from three ring runs at +-6 mV of VCTRL: 0.35745
V, where the settled loop holds the R1-C1 node at 0.35737 V (mean over 300 to 340 ns, loop.raw),
80 to 100 uV lower. Through R1 that offset is 2.6 ps of phase error (Tref x dV / (Icp R1)). At ss
and ff the preset was within 30 uV. The ring runs measure each VCTRL step
from 0.8 ns after the step, before the bias has settled. The same three steps held 8 ns, measured
after 3 ns and begun 40 ns after the start from rest, read 120 to 160 ppm lower at each point, and
gave 0.35730 V at tt, 0.35026 V at ss and 0.40275 V at ff, where the bench's runs gave 0.35745,
0.35031 and 0.40279 and the settled loops hold VCTRL at 0.35735, 0.35034 and 0.40279 V: the
settled ring runs sit 40 to 80 uV under the loop at every corner, and the bench's short runs
+100, -30 and 0 uV off it. Driving the pump's UP and DN together with 85 ps pulses at 250 MHz in
the settled run, as the locked PFD does, moved the tt estimate by 7 uV only. (Runs by hand on
copies of the bench's ring_vctrl_fine decks from the CI run, outside the project, 2026-12-22.)
So neither read is within the 20 uV that a 25-cycle settle at tt needs, and the part of the
loop's context that moves the ring by 30 to 60 ppm was not found.

**Fix.** The lock point is read in the loop's own context: after the ring runs, one run of the
whole loop deck from rest with the filter held at their lock point throughout (REF running, the
pump enabled, CKOEN high, 10 reference cycles) gives the ring's frequency over FB's last five
periods, and VCTRL moves by that error over the ring runs' slope (`lock_in_loop` in
benches/pll_bench.py). A copy of the loop deck held at 0.35735 V read 4.00004 to 4.00008 GHz and
at 0.35730 V 4.00023 GHz, so the loop's context, not the ring runs' settling alone, holds the
offset. The ring runs at +-6 mV were then dropped: the parabola through the three runs at
+-30 mV gave 0.35736, 0.35029 and 0.40279 V at tt, ss and ff in the CI run of commit df4aa79,
nearer the held runs' 0.35736, 0.35032 and 0.40280 V than the +-6 mV runs' 0.35745, 0.35031 and
0.40279 V.

First try, with 15 held cycles and the +-6 mV runs (signoff sim runs, three side by side,
build/w3, 2026-12-23): the held run read -78.3 ppm at tt and moved VCTRL from 0.35745 to 0.35736
V; the loop settled at REF edge 25 at tt (85 before) and 35 at ss and ff (35 before); the run from
the lock point at tt fell from 15.6 to 9.4 CPU-minutes; the held run cost 2.6 to 2.8. In the
clean-clone CI run of that commit (df4aa79, build/ci/df4aa79) the same, but CI took 154.1
CPU-minutes on a host about a fifth slower than that of fd76a5b's run (the oscillator, mismatch
and model benches, unchanged between the two, cost 1.16 to 1.22 times as much), so the held run
was cut to 10 cycles and the +-6 mV runs dropped. As built (build/w4, 2026-12-23, three side by
side): the held runs read -1.1, +19.2 and +3.1 ppm at tt, ss and ff and gave 0.35736, 0.35032 and
0.40280 V; the loop settled at REF edge 25, 35 and 35; the held run cost 1.4 to 1.5 CPU-minutes,
the ring runs 0.4 to 0.6 (0.9 to 1.0 before), the run from the lock point at tt 8.7, the bench
14.0, 16.0 and 16.5 at tt, ss and ff (20.3, 14.4 and 14.7 in the CI run of fd76a5b). Every loop
row moved within its margin: tt -1.88 ppm, -84.4 dBc, static phase error -2.26 ps, step_err_pct
1.56 %; ss -8.32 ppm, -79.5 dBc, -0.99 ps, 2.40 %; ff +0.69 ppm, -83.4 dBc, -3.39 ps, 2.34 %.
