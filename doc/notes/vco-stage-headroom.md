# Ring stage: starving devices short of headroom at ss

**Failure.** At ss (0.665 V) pushing at the lock points reached +0.41 %/% (N = 18, 40 C;
build/dev/ring/osc_ss, 2026-12-20, since overwritten) with starving devices of 200 (NMOS) and
260 (PMOS) fins. The bias showed VN = 0.423 V and VP = 0.236 V at code 10: the VP mirror's NMOS
stack had 0.24 V across it and was near triode, so its current, and the PMOS side of the ring,
rose with VDD.

**Cause.** Starving devices sized for ~0.1 V of overdrive at tt need more at ss (higher
thresholds, 125 C), and every stack in the bias and the stage lost its margin at 0.665 V.

**Fix.** Starving NMOS 300 + 300 fins, PMOS 400 + 400, with the bias's VN stack, VP mirror and
VP diode scaled the same way (ratios unchanged). Pushing at ss fell to +0.04 .. +0.12 %/% at 40 C
(same bench, next run).
