# Bias: a denser core device made the core follow VDD

**Failure.** To add positive temperature coefficient to the core (frequency drift at ss was up
to 2.2 % over -40 to 125 C), N1 went from 4 fins to 2 (higher current density, above its
zero-temperature-coefficient point). The core then followed VDD: pushing reached +1.9 %/% at
40 C and +3.6 %/% at 125 C (ss, code 10, VCTRL 0.3 V, build/dev/ring/x/pr_ss_*, run "n1f2",
2026-12-20). With 3 fins the pushing was still +0.53 %/% at code 9, 125 C (run "n1f3").

**Cause.** N1's load is a copy of I_ring, and I_ring rises with VDD by design (the share). The
core's current then rises with VDD by (dlnVgs/dlnI) x (the core's share of I_ring) of that, a
positive loop; a denser N1 has a larger dlnVgs/dlnI, and at high codes, where the core is most
of I_ring, the loop nears unity gain.

**Fix.** N1 stays at 4 fins. The drift that this leaves at the lock points over -40 to 125 C
(1.4 % at tt, 2.3 % at ss, 2.8 % at ff with the final design: build/dev/ring/osc_*, 2026-12-20)
is left to the band overlap (see the band plan in spice/bora_vco_bias.sp).
