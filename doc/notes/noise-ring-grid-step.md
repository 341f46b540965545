# Noise bench: a point whose period was a whole number of steps read a wrong 20 MHz tone

**Failure.** The first ring run over tt's five lock points, at 50 steps a cycle of the fastest
(4.44 ps), read S = 0.158 %/% at code 8 with the seven nodes' readings 293 % apart, against
0.078 to 0.093 at its neighbours (build/h3/dev/ring_tt, `build/h3/dev/dbg8.py 3`); with no
pattern terms in the fit the nodes read 0.080 to 0.143.

**Cause.** Code 8 ran at 4.2447 GHz, 53.007 steps a period: each edge fell at the same place in
its step, so the integration error that depends on that place (the step grid's pattern) moved
with the tone itself (the tone moves each edge by about one step) and could not be told from it.
At codes 6 and 9, 0.06 of a step off a whole number, the same fit read within 1 % over the nodes.

**Fix.** `bora.blocks_noise.grid_step` picks the largest step, 50 to 58 a cycle of the fastest
point, that keeps every point's period furthest from a whole number of steps (tt's five points:
at least 0.34 of a step off, 56.3 steps a cycle of 4.5 GHz), and the tone fit takes out the
pattern's first two harmonics in each edge's place within its step. The rerun read code 8 at
0.078 %/% with the nodes within 4.5 % (build/h3/dev/ring_tt3); a point whose nodes spread by more
than a fifth of S (or of 0.05 %/%, the larger) now fails the bench (own test
`test_ring_points_fails_where_the_nodes_disagree`).
