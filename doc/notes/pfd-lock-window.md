# bora_pfd: the lock window read high at 40 ps, then spread, then drifted

**Failure.** (1) The first cut of LKW (a NOR of UP and DN, sampled by a TSPC flip-flop clocked by
the same pulse delayed through an inverter into 4 fF) read high at every error from 40 ps on, of
either sign (build/e/pfd/new_tt, coarse sweep). (2) With the clock 100 ps later (12 fF) it read
high above 103.5 ps at tt but above 177 ps at ss (build/e/pfd/v12_tt, v12_ss). (3) At ff a sweep
that came to the threshold from above read high at 69 ps, one from below low at 70 ps
(build/e/pfd/k4_ff). (4) A pull-down that emptied the window's capacitor at the pulse's end
moved the threshold from 100 to 90 ps at tt (build/e/pfd/lookk4r); without it, a bisection at a
1.2 ns reference period read 6 to 10 ps lower at ss than the 4 ns sweep (bis4_ss, yk_ss).

**Cause.** (1) The clock rose 108 ps after the pulse began, against a pulse of 93 ps at zero
error: a 15 ps threshold; and the capacitor sat on the clock itself, whose slow edge let the
sampler's input stage follow the pulse after the clock began to rise (X rose at 228 ps, the pulse
ended at 119 ps: build/e/pfd/look). (2) A minimum transistor charging a capacitor is 1.7 times
slower at ss (0.665 V, 125 C), the reset overlap it is measured against only 1.46 times; with an
RC in its place the 1-fin driver's own resistance still added (148 ps at ss: rc_ss, lookss).
(3) The keeper of the sampler's Y node was switched by the output: a high output held Y up
against the next sample's discharge. (4) The pull-down ended the clock before the replica's node
cb had recovered, and the clock's return cuts cb's recovery off, so cb was left part-way up; left
out, the RC emptied slowly (about 220 ps at ss) and a short period found it still charged.

**Fix.** The clock is a replica of the reset NAND, a 4-fin inverter into an ideal RC (20 kohm x
rscale, 7.5 fF x cscale) and two minimum inverters for a sharp edge; the replica's node starts to
recover only once the clock has risen (no pulse is lost) and, once past the next stage's
threshold, completes on its own, after which a 2-fin NMOS empties the RC; Y's keeper is switched
by X. LKW turns high at 97.5 ps at tt, 132.5 to 134.5 ps at ss and 68.6 to 69.4 ps at ff (either
sign, 4 ns period, build/e/pfd/fx_tt, fx_ss, fx_ff), the same within 1 ps at a 1.2 ns period
(bis6_*), with no dependence on the previous sample (lookfix75). The spread over the corners is the
RC's (rscale x cscale, 1.32 at ss, 0.72 at ff).
