# Loop bench: ten cycles from VPRE moved the R1-C1 node away at ss

**Failure.** The ten transistor cycles closed from VPRE at ss moved VCTRL from 0.31170 to
0.31437 V but the R1-C1 node from 0.31156 to 0.31079 V, away from the lock point at 0.34286 V, and
the bench stopped (build/lead/sim/loop_ss_vpre/spec/loop/ss/from_vpre). VCTRL first fell to
0.30317 V and only then rose.

**Cause.** REF was placed 10 ps after the first FB edge that began a period within 20 % of the
reference's; from rest the ring's start gave FB edges at 2.96 and 7.69 ns (a 4.73 ns period),
so REF came 700 ps ahead of the next FB edge, and the pump's first pulses answered that phase
error, not the ring's 1 % frequency error.

**Fix.** REF is placed after the first FB edge that begins two periods each within 5 % of the
reference's (pll_bench.FB_REGULAR).
