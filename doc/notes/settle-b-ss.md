# Settling: the power-up wait B at ss is over the architecture's 0.2 us line

**Failure.** The settling bench (benches/settle_bench.py; runs build/dev/settle/ss and
build/dev/settle/ff, 2026-12-20) gives the sequencer's wait B, from EN to a ring whose count can
be trusted (VPRE and VCTRL within 1 mV, the ring within 0.1 % of their final values), of
263.5 ns at ss and 112.9 ns at ff, against the 0.2 us that the architecture's lock-time budget
allows. At ss the power-up with the filter's capacitors charged to the full supply (VCTRL and the
R1-C1 node at 0 V, run pwr0) takes 263.5 ns, with them uncharged (VCTRL at VDD, run main) 227.9 ns.
S0, after the trim steps 7 -> 8 and 8 -> 0, is 42.7 ns at ss and 11.3 ns at ff (budget 0.5 us).

**Cause.** At power-up VCTRL and C1 start 0.31 to 0.35 V away from VPRE, and VPRE's buffer moves
C1 + C2 (about 80 pF at ss) through its own output resistance (259 ohm at ss, 125 C, as the
header of spice/bora_vco_bias.sp gives it from build/dev/ring/x/rout_ss) and the filter's preset
gates: the last part of the approach follows a time constant of 45 to 50 ns at ss (the 10 ns
steps of the averaged VPRE shrink by 0.8 to 0.82 each in both runs), and 1 mV is about 5.7 time
constants from 0.3 V. From VSS the first part is slower still: VPRE's pull-up is a diode,
and the R1-C1 node's rise in run pwr0 (4 mV/ns falling to 1.7 mV/ns over the first 80 ns, on
75 pF) is 0.3 mA falling to 0.13 mA. A trim step moves VPRE by 0.4 mV (7 -> 8)
or 2.6 mV (8 -> 0) only, so S0 is short.

**Fix.** Not applied here (the cells and rtl/bora_pkg.sv are not this task's): B is to be set from
these runs, e.g. 80 reference cycles (320 ns) and S0 16 cycles (64 ns), which still leaves the
lock from reset at about 0.32 + 0.06 + 5 x 80 x 4 ns + 1.5 + 0.5 = 4.0 us against the 5 us row
(the architecture's own sum with its other terms). A shorter B needs a lower output resistance
or a stronger pull-up at VPRE (the bias's). Open: a relock that enters SEARCH with VCTRL railed
(without BIAS) needs the power-up figure as its first wait, not S0.
