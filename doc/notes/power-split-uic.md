# Power by block: the split supplies started at 0 V and slowed the ring

**Failure.** The first run of benches/power_split.py stopped in its first FB run: "FB gave no
period near the reference's 4 ns in 25.0 ns from rest (edges at 6.533, 11.245, 15.956,
20.667 ns)", a ring at about 3.40 GHz where the lock point (code 7, VCTRL 0.3503 V) gives 4 GHz
(build/b2/power, 2026-12-21, since overwritten).

**Cause.** The run's copy of bora_pll puts each instance's VDD on a 0 V source of its own
(VDD_vco, VDD_lf and so on). The loop decks start from rest with uic and set .ic on VDD only, so
each new supply node started at 0 V: the filter's capacitors from VCTRL to VDD_lf started with
VCTRL across them instead of VCTRL - VDD, and VCTRL jumped by VDD when the 0 V source pulled
VDD_lf up. 3.40 GHz is band 7 near the control window's top.

**Fix.** Every loop deck of the run adds .ic at VDD for each split supply node
(power_split.with_supply_ic). The next run locked: 3.999502 GHz over cycles 10 to 20, the
blocks' sum equal to the whole supply, 6.324 mW (build/b2/power_try2).
