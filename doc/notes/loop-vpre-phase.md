# Loop bench: ten cycles from VPRE counted 9 FB edges at ss

**Failure.** The ten transistor cycles closed from VPRE counted 9 FB edges in 10 reference
cycles at ss, and VCTRL went from 0.3117 V past the lock point (0.3429 V) to 0.3734 V
(build/e/final_ss/from_vpre).

**Cause.** REF was placed 30 ps after the first regular FB edge of the run from the lock point,
to save a run; from VPRE the ring is 2 % fast and FB came 231 ps before REF. The pump's first
pulses then answered that phase error, not the frequency error, and pushed VCTRL far past the
lock point, so the ring ran slow for the rest of the ten cycles. With REF placed 30 ps after the
run's own first FB edge from VPRE, ss counted 10 and moved VCTRL from 0.3117 to 0.3270 V, toward
the lock point (build/e/bench_ss2/from_vpre).

**Fix.** The run from VPRE finds its own first regular FB edge (run first_fb_vpre), as before.
