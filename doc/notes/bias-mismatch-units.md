# Bias against mismatch: three unit stacks leave the VN stack's offset dominant

**Failure.** With the bias's VN stack, VP mirror and VP diode each drawn as three unit stacks (a
stage's 300/300 and 400/400), the core's copy pair as three units of 300 fins on 60 ohm each, N1
as four instances and Npb as three, the mismatch mode at ss, 125 C gave cover_hi 4.14 GHz for
seed 15 (limit 4.5; the other 15 seeds 4.70 GHz or more; build/m/mc_w0b_ss).

**Cause.** Seed 15 draws -45.6 mV on one top device of the VN stack (Ndn1_2), -32.6 and
-32.1 mV on two of the VP diode's and +27.9 mV on one Npc unit. At ss, code 15, a 20 mV offset
on one unit's top device moves the ring current by 3.2 % (VN stack), 2.4 % (VP mirror) and 2.0 %
(VP diode), the copy pair's units 1.3 to 1.6 % (operating point sweep build/m/s_w0_ss, the same
stacks with the pair's units on 102 ohm): the stacks' top devices, in weak to moderate inversion,
now set the spread, about 10 % of the ring current per sigma in all.

**Fix.** Six unit stacks of 150/150 (VN stack and VP mirror) and 200/200 (VP diode), each with
its own offset: the worst seed at ss, 125 C is again seed 15, at 4.5025 GHz, with no margin left
(build/m/mc_m2_ss); that attempt missed the bandwidth row at ss (note "Bias against mismatch:
the degenerated copy pair slowed the high bands at ss").
