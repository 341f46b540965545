# Bias: pushing grew with the trim code

**Failure.** With the VDD share trimmed together with the core (share a fixed fraction of
I_ring), pushing at fixed VDD-referred control rose with the code: -0.01 %/% at code 4,
+0.21 at code 8, +0.41 at code 12 (tt, 25 C, VCTRL 0.35 V). With one untrimmed share resistor it
still rose: +0.29 at code 12 and +0.49 at code 15; stacking the core's mirror PMOS (Npa, Npc)
for output resistance made it worse (+0.57 at code 15). (push1.py runs in
build/dev/ring/x/pu_tt_None, 2026-12-20; each variant overwrote the last.)

**Cause.** Two things. The ring at fixed current is less VDD-sensitive at high current (-1.16 %/%
at 0.6 mA, -0.69 at 1.2 mA; build/dev/ring/x/tt/r_260_340_200_260_lvt_*), so a share in
proportion to I_ring over-compensates at high codes: the share must be about constant in
absolute terms. And at high codes the core's devices ran out of headroom at the low VDD step
(node C 0.23 V, N2 near triode with 11 fins), so its current fell with VDD.

**Fix.** One untrimmed share resistor (Rs); N2 24 fins, N3 20, Npa and Npc 300 fins unstacked.
Pushing at code 15 fell to +0.22 %/% at tt (push1.py, same folder). With the final design the
worst lock point is 0.14 %/% at tt, 0.26 at ss and 0.24 at ff (osc bench with the pump's window,
build/dev/ring/osc_tt, osc_ss, osc_ff, 2026-12-20).
