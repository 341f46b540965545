# Loop bench: the start from rest kicked VCTRL

**Failure.** The loop from its lock point took 100 reference cycles to come flat within 0.5 ps
at tt (build/lead/rel, the release run; again in build/base/bora.sim.loop, 2026-12-22, 22.6
CPU-minutes), most of the loop bench's cost. With REF placed 5 ps after FB at the PFD instead of
about 24 ps, it still took 60 (build/l2/tt): the PFD error rose from -5 ps to +1.5 ps within
ten cycles and then fell slowly to its settled -2.8 ps, in the loop's slow tail.

**Cause.** The bias's start from rest (uic, every node but the supplies and the filter at 0 V)
couples charge into the filter through the pump: VCTRL jumped from 0.35032 V to 0.35093 V in the
first 0.5 ns while the R1-C1 node stayed put, and was still 0.43 mV high at the first FB edge
(5.2 ns; the first-FB-edges deck with VCTRL saved, build/exp/ffb, run by hand). That excess,
decaying through R1 into C1 (about 11 ns), runs the ring 0.4 MHz slow and delays FB by about
4 ps after REF's first edge: a phase error larger than the one the bench means to start with,
and one that the slow tail then carries.

**Fix.** A bench hold: 10 ohm from each filter node to the lock point's VCTRL, let go a quarter
period after REF's first edge, before the pump is enabled, along a 25 ps tanh; the first FB
edges are found with the same hold. VCTRL and the R1-C1 node then sat within 3 uV of
0.35032 V through the start and after the hold let go (the same deck with the hold,
build/exp/ffb/deck_hold.sp).
