# Loop bench: the settled window read 0.76 ps at ff

**Failure.** At ff the loop's own check found the PFD error flat (0.3 ps over the 20 cycles at
cycle 150), but the bench's reading of the same window gave 0.763 ps, over the 0.5 ps line, and
printed no spur, static phase error or step response (build/lead/sim/loop_ff, loop_3p).

**Cause.** The bench read REF at the PFD from the REF driver's output edge, about 8 ps long at ff,
by linear interpolation between time points 3 ps apart. That edge's crossing read 7.96, 8.12 and
7.54 ps after the source's, repeating every three cycles as the time grid did (4 ns is 1333.3
steps of 3 ps); FB's edge stood still, so the error's spread was the interpolation's.

**Fix.** REF at the PFD is the source's edge, which reads within 0.02 ps, plus the driver's mean
delay over the window: the same run then reads 0.368 ps (spur -84.8 dBc, static phase error
-3.68 ps), and ss reads 0.341 ps as before (build/lead/sim/loop_ss).
