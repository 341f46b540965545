# Bias against mismatch: degenerating the VN and VP mirrors starved the control PMOS

**Failure.** With source resistors of 40 ohm in every stage's starving NMOS and PMOS stack (a
third of that in the bias's three-times stacks, as three unit stacks), the core's copy pair
(Npa, Npc) as three units on 45 ohm each and Rsk at 2.5 k, the oscillator bench at ss gave
pushing 0.60 %/% (limit 0.5) and temp_hold -6.1 % (N = 18), cover_hi 5.11 GHz against 5.53
(build/m/osc_v3b_ss); the mismatch mode at ss, 125 C gave cover_hi 4.10 GHz for seed 9
(limit 4.5; build/m/mc_v3b_ss). Code 15 ran only 4.86 to 5.14 GHz across the control window
at ss (seed 1).

**Cause.** The resistors lift VN by 45 to 60 mV at code 15 (0.45 V against 0.40 V at ss,
125 C; operating points build/m/op_v3_ss, the same circuit with Rsk at 1.27 k, and
build/m/op_j_ss). The control PMOS drains into VN: its drain-source voltage fell to about 40 mV
(xd 0.49 V), so the control current, and with it each high band's range, collapsed; the VDD
share through Rs fell with the higher VN. The offsets' effect on the ring current did fall: from
about 25 % to 7 % per sigma at code 15, ss (operating point sweeps build/m/s_v0_ss,
build/m/s_v3_ss).

**Fix.** VN is left where it was: no resistors in the VN and VP mirrors. Their bias sides are
drawn as unit stacks, each with its own offset (the next attempt, note "Bias against mismatch:
three unit stacks leave the VN stack's offset dominant"), and only the core's copy pair, whose
drain has 0.25 V to spare at ss, is degenerated.
