# Model bench: the ring locked to the step grid at ff's 4.5 GHz points

**Failure.** The model bench's one ring run over all of ff's ten judged points (one deck, one
step of 3.941 ps) read S = 0.2435 and 0.2166 %/% at the two 4.5 GHz points (code 7 at 0.3404 V,
code 8 at 0.4117 V), with their gate steps curved by 18 and 17 % of the step, where a ring run at
each point alone read 0.2012 and 0.1782; the two 4.0 GHz points read 8.5 and 8.7 % high
(build/sens/r0_ff, on commit fd9bc34). The supply_jitter row at ff took the 4.5 GHz point's S:
13.07 ps at N 18 in the CI run, where the transistor loop at that point had given 9.57 ps (the
design review, "Review of the CI-budget and repair landings", M1).

**Cause.** The step, not what ran before the point: the single point with the shared run's step
read 0.2436 (curvature 18 %), and the shared run with the single point's step read 0.2010
(build/sens/e2_ff). A seven-stage ring switches a stage every period / 14; with the period near a
multiple of 7 steps, every stage's edge falls at one or two places of its step, the integration
error is the same at each, and the ring locks to the grid. Over the steps a period at code 7,
4.5 GHz (build/sens/sw_ff_c7, a ring run each): 56 and 63 (8 x 7, 9 x 7) read S 0.000 and
0.001, the frequency pulled by 0.2 %; 55.5 to 56.5 read 0.228 to 0.257 with curvatures of 12 to
17 %; the whole numbers 57 to 62 and 64 read 0.166 to 0.604; every other step from 50 to 64 read
0.197 to 0.209, and 100.5 and 150.5 read 0.2022 and 0.2016. The shared run stood at 56.28
steps a period there, 0.28 off a whole number, which was all that `grid_step` looked at; the
4.0 GHz points stood at 63.3.

Two more failures came while fixing it. With the period kept 1.3 to 1.7 steps from 7 x 7 the
pushing run's VDD steps at ff, wscale = 2 did not settle ("ring_dc: VDD step 1 has not settled:
3.98268 then 3.98492 GHz", build/sens/after_ff_v1/spec/model/ff_wscale_2; at 50.3 and 50.7 steps
a period both steps stood unsettled, from 51 on they read -0.167 to -0.185 %/%,
build/sens/dc_ff2). And at 52.505 steps a period (ff, code 5, 4.0 GHz) the tone fit read S 0.81
to 0.93 %/% (0.25 to 0.32 without the grid's pattern terms; build/sens/ripple_ff_n16_stop1/
ring_supply): twice the period was a whole number of steps within 0.01, so each edge's place in
its step moved by half a step a period and the pattern's second harmonic, which the fit takes
out, moved as slowly as the tone. The new gate-curvature check stopped that run (43 %).

**Fix.** `bora.blocks_noise.ring_points` runs each point alone (folders ring/p0, p1, ..., the
N = 16 lock point first), its step chosen by `grid_step` for the point's frequency and its gate
offsets' (+-1.6 %): each period x steps with x and 2 x as far from a whole number as it can, and x
at least 2 steps from a multiple of 7 (GRID_LOCK); the pushing run's step by the same rule. A
point whose gate steps curve by more than 10 % of the step (CURV_MAX) fails the bench: off the
lock the curvature read 0.1 to 2.9 %, on it 14 to 28 %. Own tests in tests/test_model_ops.py
(the rule on ff's frequencies, and a synthetic ring whose gate step curves by 5 and 15 %).

At 50 to 58 steps a cycle the same rule still let the ring lock at some points (tt, wscale = 2,
code 7 at 52.47 steps a period: S 0.130 %/% at a phase of -138 deg against 0.098, curvature 6 %,
build/sens/after_tt_v1; ss's code 6 at 52.55: nodes 34 % apart, build/sens/after_ss_v1; over 50
to 62 steps at tt's codes 7 and 8 the whole numbers read up to 38 % high, build/sens/sw_tt_c7,
sw_tt_c8). The span is 80 to 92 steps a cycle now (GRID_LOCK 1.25 steps): the lock's width in
steps falls with the step: at 80 to 200 steps ff's N 16 point read 0.180 to 0.183 %/%
(build/sens/sw_ff_c6), and every judged point's runs at 100 to 116 and at 140 to 160 steps agreed
within 4 % but one: ss's code 6 (S 0.019 %/%, the tone nearly in quadrature) at 140 to 160 steps
read 0.040 with its nodes 54 % apart (build/sens/refB_ss), where 52.5, 87.7 and 100 to 116 steps
read 0.019 to 0.020.

**Results.** The model bench, `signoff sim signoff/bora.toml model --corner C -j 1` on commit
bb88f21 (build/sens/after_tt, after_ss, after_ff), beside single-point ring runs at finer steps
(`build/sens/ref.py`: 100 to 116 steps a cycle, build/sens/ref_C; 140 to 160, build/sens/refB_C;
the mean of the two, ss's the first alone) and the shared run before (commit fd9bc34,
build/sens/before_tt, before_ss; ff's build/sens/r0_ff), wscale = 1:

| corner | code, VCTRL (V) | GHz | S, each point's run | S, finer single-point runs | difference | S, shared run before | difference |
|---|---|---|---|---|---|---|---|
| tt | 7, 0.3554 | 4.008 | 0.0983 | 0.0995 | -1.3 % | 0.0983 | -1.3 % |
| tt | 5, 0.3593 | 3.504 | 0.1017 | 0.1033 | -1.5 % | 0.1007 | -2.5 % |
| tt | 6, 0.3573 | 3.754 | 0.1022 | 0.1037 | -1.4 % | 0.1015 | -2.1 % |
| tt | 8, 0.3552 | 4.260 | 0.0900 | 0.0910 | -1.1 % | 0.0886 | -2.6 % |
| tt | 9, 0.3557 | 4.512 | 0.0778 | 0.0773 | +0.7 % | 0.0790 | +2.3 % |
| ss | 9, 0.3486 | 4.006 | 0.0612 | 0.0610 | +0.4 % | 0.0618 | +1.4 % |
| ss | 6, 0.2981 | 3.504 | 0.0193 | 0.0193 | +0.0 % | 0.0195 | +1.0 % |
| ss | 7, 0.2840 | 3.752 | 0.0407 | 0.0408 | -0.2 % | 0.0458 | +12.3 % |
| ss | 8, 0.2660 | 4.008 | 0.0811 | 0.0803 | +1.0 % | 0.0810 | +0.9 % |
| ss | 9, 0.2477 | 4.259 | 0.1333 | 0.1327 | +0.5 % | 0.1333 | +0.5 % |
| ss | 10, 0.3329 | 4.261 | 0.0988 | 0.0992 | -0.4 % | 0.0997 | +0.5 % |
| ss | 10, 0.2232 | 4.514 | 0.2027 | 0.2024 | +0.1 % | 0.2029 | +0.2 % |
| ss | 11, 0.3159 | 4.513 | 0.1479 | 0.1474 | +0.3 % | 0.1479 | +0.3 % |
| ff | 6, 0.3996 | 4.013 | 0.1790 | 0.1845 | -3.0 % | 0.1921 | +4.1 % |
| ff | 3, 0.3274 | 3.508 | 0.1922 | 0.1940 | -0.9 % | 0.1911 | -1.5 % |
| ff | 4, 0.3938 | 3.505 | 0.1648 | 0.1673 | -1.5 % | 0.1638 | -2.1 % |
| ff | 4, 0.3304 | 3.754 | 0.2001 | 0.2054 | -2.6 % | 0.1986 | -3.3 % |
| ff | 5, 0.3957 | 3.760 | 0.1753 | 0.1778 | -1.4 % | 0.1738 | -2.2 % |
| ff | 5, 0.3310 | 4.014 | 0.2043 | 0.2077 | -1.6 % | 0.2205 | +6.2 % |
| ff | 6, 0.3350 | 4.266 | 0.2051 | 0.2072 | -1.0 % | 0.2035 | -1.8 % |
| ff | 7, 0.4051 | 4.265 | 0.1807 | 0.1830 | -1.3 % | 0.1796 | -1.9 % |
| ff | 7, 0.3404 | 4.517 | 0.2014 | 0.2028 | -0.7 % | 0.2435 | +20.1 % |
| ff | 8, 0.4117 | 4.517 | 0.1789 | 0.1794 | -0.3 % | 0.2166 | +20.7 % |

The gate sensitivities a and b read within 0.6 % of the finer runs at every point, the gate steps'
curvature 0.1 to 0.9 %. The wscale = 2 runs (build/sens/after_C/spec/model/C_wscale_2) ran through
at every corner with their own points' curvatures within the same 0.1 to 0.9 %; the nodes'
readings spread by 7.4 % at most where S is over 0.05 %/% (ss's code 6, S 0.019, 36 %).

| corner | dj_pp_ps before / after | where after (N, code, VCTRL, ICP) | rj_rms_ps before / after |
|---|---|---|---|
| tt | 5.310 / 5.346 | 15, 6, 0.3573 V, 3 | 2.777 / 2.780 |
| tt, wscale = 2 | 5.292 / 5.356 | 15, 6, 0.3548 V, 3 (before 14, 5) | 2.774 / 2.775 |
| ss | 10.458 / 10.447 | 18, 10, 0.2232 V, 3 | 3.244 / 3.280 |
| ss, wscale = 2 | 11.142 / 11.116 | 18, 10, 0.2143 V, 3 | 3.237 / 3.269 |
| ff | 13.07 / 10.365 | 17, 6, 0.3350 V, 3 (before 18, 7, 0.3404 V) | 2.37 / 2.373 |
| ff, wscale = 2 | 13.966 / 10.366 | 17, 6, 0.3310 V, 3 | (not in the README) / 2.400 |

Before: build/sens/before_tt, before_ss; ff's from the README's results (the CI run), not run
again here.

CPU (this machine at a load of 7 to 9 on 8 cores; CPU-seconds move by a third with the load):
the ring part (each point's run and the pushing run) took 35.1 and 29.1 CPU-s at tt (wscale 1
and 2) before, 57.6 and 68.7 after; at ss 38.1 and 52.3 before, 90.7 and 89.6 after; at ff 93.5
and 85.0 after; the whole model bench 4.4 to 4.9 CPU-minutes a run before, 4.4 to 6.2 after.
The ring part's time points, which do not move with the load, rose from 21867 to 31518 at tt and from 34113 to 49881 at ss (either
wscale), 1.44 and 1.46 times: about 16 and 18 CPU-s a run at the before runs' rate, twice that a
corner with both wscale runs; ff's shared run took 46.1 CPU-s alone (build/sens/r0_ff).
