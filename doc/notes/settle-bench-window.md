# Settling bench: averaging windows and event lengths

**Failure 1.** The first runs of benches/settle_bench.py (build/dev/settle/ss, ff, first runs,
2026-12-20) stopped with "averaging window reaches outside the waveform": the grid of 2 ns centred
averages ran to the nominal stop time, and ngspice's last time point lies a rounding error before
it. Fix: the grid ends half a window and half a grid step before the last time point.

**Failure 2.** After that fix the same data raised "not settled within the event" for the
frequency at the end of power-up (ff) and of the 7 -> 8 step (ss), although the averages were flat
to 0.01 %. Cause: an average centred within 1 ns of an event's end reaches into the next event's
input step. Fix: only averages whose whole window lies inside the event are judged.

**Failure 3.** With 300 ns events, the power-up with the filter at VSS at ss (run pwr0) was still
0.5 mV from its end (the bench's check: the last 20 ns against the 20 ns before, within half the
1 mV band). Fix: power-up events last 500 ns (trim steps keep 300 ns); the check stays, so an
event too short for its corner fails the run instead of giving a short settling time.
