# PFD bench: the transient stopped on "timestep too small" above 2 ps at ff

**Failure.** The PFD bench (bora/pfd.py: REF and FB from ideal sources through kit-sized clock
drivers into bora_pfd and bora_cp) stopped with "Timestep too small ... trouble with node dr_m",
the REF driver's middle node, at or just after a REF edge: with PWL sources at a largest step of
10 and 40 ps at tt (build/e/pfd/old_tt_10e-12, old_tt_40e-12); with smooth (tanh) sources at
10 ps at tt, with gear at 10 and 20 ps too (old_tt_10e-12_gear, old_tt_20e-12_gear); at ff at 4
and 5 ps, and in one bisection run at 3 ps (bis2_ff, bis4_ff, tv_base_ff). The same stop came
with the cell before the lock window (t4_old_ff), with a 100 ohm source resistance (bis3_ff, then
at the gate node), with KLU, gear, xmu = 0.4 or 0.45, reltol = 1e-4, no rshunt, other driver
sizes, and with no driver at all (then at the PFD's REF input: tv_nodrv_ff).

**Cause.** Not found. The step is cut to about 1e-23 s without Newton converging at the node
that the REF edge moves first. A driver alone into a load runs at 4 ps and stops at 10 ps at ff,
and runs at 10 ps with xmu = 0.4 or a PULSE source (build/e/drv), neither of which helped the
whole bench.

**Fix.** Smooth sources (tanh steps, no breakpoints) and a largest step of 2 ps at every corner,
with which every run at tt, ss and ff went through (build/e/pfd/fx_*, bis6_*).
