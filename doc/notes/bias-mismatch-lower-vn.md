# Bias against mismatch: a lower VN put every VN-gated device deeper into weak inversion

**Failure.** The VN stack, the VP mirror (Nmn), the IBCP copy and each stage's starving NMOS at
three times their fins (2700, 2700, 45 and 900; the same 1:3), the copy pair Npa, Npc each on
40 ohm, Rs 380 and Rd 320 ohm: the mismatch mode at ss, 125 C gave cover_hi 3.65 GHz for seed 13
(limit 4.5; build/i15/v15c/signoff/bora.sim.osc_mc/spec/osc_mc/ss), against 3.93 GHz for
that seed with the bias before (build/ci/fddc9c5/spec/osc_mc/ss). The seeds that a copy-pair
offset held down rose: seed 3 from 3.48 to 4.68 GHz, seed 15 from 3.61 to 5.34, seed 4 from 3.98
to 5.19. The oscillator bench at ss held its rows (pushing 0.244 %/%, temp_hold +4.91 %, cover
1.742 to 6.028 GHz, overlap 64.9 %; build/i15/v15c/signoff/bora.sim.osc/spec/osc/ss); the model bench at
ss gave a least bandwidth of 4.21 MHz (N = 18 now locks at code 10, 0.359 V) but random jitter
3.91 ps rms against 3.34 (N = 14, code 6, ICP 0; build/i15/v15c/signoff/bora.sim.model/spec/model/ss); at
ff the least phase margin fell to 58.20 deg against 58.76 and random jitter rose from 2.40 to
2.88 ps (build/i15/v15c/signoff/bora.sim.model/spec/model/ff).

**Cause.** The fins lowered VN by about 90 mV at ss, 125 C, code 15 (0.304 V against 0.398 V at
VCTRL 0.12 V), which paid for the pair's degeneration (0.135 V) with Npc keeping 0.21 V of drain.
But every device whose gate is VN now runs at a third of its current density, deeper in weak
inversion, where a threshold offset moves its current most. The ring current's change for
+20 mV on one instance at that point (build/i15/v15c/v15c/sens_base.txt, sens_variant.txt, made by
build/i15/v15c/v15c/op.py): Npc -12.4 to -5.5 %, Npa +11.8 to +3.9 %, but the VN stack's Ndn1 +10.4 to
+19.0 % and Ndn2 +5.6 to +13.1 %, the VP mirror's Nmn1 -7.7 to -11.4 % and Nmn2 -4.1 to -8.2 %;
over the twelve devices that matter the root sum of squares rose from 24.6 to 29.2 %. Seed 13
draws +33.6 mV on Nmn1: its ring is slow at every code (code 0 from 0.91 GHz). At the same drain
headroom of Npc (about 0.2 V) the pair degenerated without extra fins (15 ohm) gives 19.8 %, and
1.5 times the fins with 35 ohm 21.1 %: each fin added costs the VN-gated stacks more than the
pair gains. The same current density raises each VN-gated device's relative current noise, hence
the random jitter.

**Fix.** Not made: the variant stays on branch v15c only. VN's level sets the inversion of every
VN-gated device, whatever their fins, so headroom for the pair cannot be bought this way. What is
left: the pair degenerated at the VN that stands (the headroom limit of note "Bias against
mismatch: the degenerated copy pair slowed the high bands at ss" applies), and the VN- and
VP-gated stacks' own offsets taken down by units (note "Bias against mismatch: three unit stacks
leave the VN stack's offset dominant"); neither alone brings the spread to the few percent a
sigma that 4.6 GHz needs at ss.
