# Logic: P and EXT unknown after EN with FRAC set and the ring stopped

**Failure.** frac_from_off (EN cleared from reset, FRAC written while off, then EN set) failed
"p is 'XXXX' at 62.000 ns" (build/logic_fo, 2026-12-23): at the restart that entered fractional
mode, P and EXT showed the modulator's flip-flops, which no FB edge had clocked yet.

**Cause.** FRACEN selected the modulator's P and EXT from the restart on. The modulator's P and
EXT flip-flops have no reset: they show NDIV's decode only from FB's first rise with the
modulator in reset, and the ring had been off since power-up, so there was none. In silicon the
divider would count an arbitrary P and EXT (P3 too, which must stay 0) for BIAS's first FB
period; in simulation an X on a product output.

**Fix.** P and EXT are the modulator's only while it runs (`run_q`: fractional mode, SEARCH on),
else P and EXT's own flip-flops; at SEARCH's first edge both show NDIV's decode (the modulator
was clocked in reset through BIAS), and integer mode never selects the modulator. The case passes
(build/logic_fo2).
