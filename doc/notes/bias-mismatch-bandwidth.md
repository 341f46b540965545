# Bias against mismatch: the degenerated copy pair slowed the high bands at ss

**Failure.** With the core's copy pair (Npa, Npc) as three units of 300 fins, each on 60 ohm, and
the VN stack, the VP mirror and the VP diode as six unit stacks each, the mismatch rows held at
tt, ss and ff (worst seed: cover_hi 5.206, 4.5025 and 5.821 GHz; runs build/m/sg_mc_tt,
build/m/mc_m2_ss, build/m/sg_mc_ff), but the model bench at ss gave a least bandwidth of
2.89 MHz (limit 3; N = 18, code 10, ICP 0, VCTRL 0.204 V, Kvco -1.69 GHz/V; run
build/m/corners/ss), against 3.11 MHz with the bias before (build/j/s1_model_ss). At ss pushing
rose from 0.26 to 0.36 %/% and temp_hold fell from +3.06 to +1.93 % (build/m/osc_m2_ss against
build/j/s1_osc_ss); seed 15 at ss kept no margin.

**Cause.** Each unit's resistor drops about 70 mV at code 15 at ss (about 1 mA on 72 ohm), out
of the 0.25 V that Npc had from vddh to VN (build/m/op_j_ss): Npc is left near 0.18 V and its
current follows its drain. The high bands at ss run about 2 % slower (code 15 at 125 C and the
window's low end 5.41 GHz against 5.53) and rise with VDD; N = 18's lock point in code 10 moved
from 0.217 V to 0.204 V, where the control PMOS has less gain.

**Fix.** Not made within this task: J's bias stays in place. What is left to try: less drop in
the pair with more units (the pair's spread then comes from the units' count, not the resistor),
or the pair's headroom taken back elsewhere; each needs the mismatch bench at ss again, since
seed 15 kept no margin.
