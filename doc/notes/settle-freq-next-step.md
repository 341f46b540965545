# Settling bench: the frequency's last reading took in the next step

**Failure.** With the scaled bias, benches/settle_bench.py at ss (run build/j/settle_ss_a,
2026-12-21) gave S0 = 298.9 ns: the ring's frequency after the trim step 7 -> 8 read as settled
only 298.9 ns into its 300 ns event, although VPRE, VCTRL and the R1-C1 node were settled at once
and the frequency's last 20 ns agreed with the 20 ns before within 5e-6.

**Cause.** The bench reads frequency as a phase that runs linearly between rising edges. The
last 2 ns average of an event (window ending at the event's end) interpolated its end through
the ring period that spans the next event's input step (8 -> 0, a 3.88 to 2.26 GHz step); that
period was 264.6 ps against 257.7 ps before, and the reading fell 0.10 % off the final value, out
of the 0.1 % band. From 505 to 800.8 ns the readings moved by 0.02 % in all.

**Fix.** The frequency's last average in an event ends at the event's last rising edge, so no
interpolation reaches past it. The same raw data, measured again with the fix: the step 7 -> 8
settles in 1.7 ns, and S0 is 42.7 ns (the R1-C1 node after 8 -> 0); B is 263.0 ns. The bench was
then run again: ss B 263.0 ns, S0 42.7 ns (build/j/settle_ss); ff B 112.7 ns, S0 11.4 ns
(build/j/settle_ff). B = 80 and S0 = 16 reference cycles stand.
