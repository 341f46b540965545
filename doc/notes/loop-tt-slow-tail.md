# Loop bench: at tt the loop from its lock point took 85 cycles to settle

**Failure.** In the clean-clone CI run of commit fd76a5b (the unit-stack bias, C1 72 pF) the loop
bench at tt found the PFD error flat within 0.5 ps over 20 cycles only at REF edge 85, against 25
in the CI run of fddc9c5 (the bias before); ss and ff settled at 25 as before. The run from the
lock point cost 15.6 CPU-minutes at tt, the longest single ngspice run of CI, and the bench
20.3 (12.8 before); 85 of the bench's 100-cycle cap (build/ci/fd76a5b/spec/loop/tt).

**Cause.** A slow tail, not a fault of the loop. The PFD error went from -5 ps to +0.6 ps in ten
cycles, then drifted to -2.0 ps at about -0.04 ps a cycle: the filter's C1 node moved from its
preset to the loop's own lock point with the zero's time constant (R1 C1 = 194 ns, 49 cycles).
The preset is the lock point that the bench reads from three ring runs at +-6 mV of VCTRL: 0.35745
V, where the settled loop holds the R1-C1 node at 0.35737 V (mean over 300 to 340 ns, loop.raw),
80 to 100 uV lower. Through R1 that offset is 2.6 ps of phase error (Tref x dV / (Icp R1)). At ss
and ff the preset was within 20 uV. The ring runs measure each VCTRL step from 0.8 ns after the
step, before the bias has settled: the same three steps held 8 ns, measured after 3 ns and begun
40 ns after the start from rest, read 128 ppm lower at each point and gave 0.35730 V (a run by
hand on a copy of the bench's deck, outside the project). Neither estimate is within the 20 uV
that a 25-cycle settle needs.

**Fix.** None in this change: every loop row is met, the run stays under the 20-minute limit of a
single ngspice run, and CI stays inside its budget (README, "CI time"). A lock point read with the
loop's own step and a settled bias would shorten the tt run by about 5 CPU-minutes; left for the
loop bench's next change.
