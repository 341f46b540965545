# Model bench: no operating point for the frozen points at the ss_cold crossing

**Failure.** The model bench at the crossing case ss_cold (ss, 0.665 V, -40 C, rscale 1.2,
cscale 1.1; `signoff sim signoff/crossings.toml model --corner ss_cold --at wscale=1`, sources of
commit d92f71e) stopped in its noise part: run `freeze` (the blocks' switching points, each
instance with every port held, one operating point and one .noise) failed with "Transient op
failed, timestep too small; trouble with node xf1.sp2" after gmin and source stepping
(build/l/model_ss_cold). Every block measurement before it had run: bands, search points,
divider, PFD, the probe ring (3.993 GHz at N = 16), the ISF and the pump.

**Cause.** The 40 frozen instances are solved in one matrix with `.option rshunt=1e12`. At ss and
-40 C that operating point does not converge, while either half alone does: the 30 ring-stage
points alone, the divider, output-inverter and buffer points alone, and the PFD points alone
each converge, but the buffer and PFD points together do not (build/l/diag_freeze/keep_*, op
only). More Newton iterations (itl1 = 1000) or a lower gmin do not help; a 1 nS shunt
(rshunt = 1e9) converges (build/l/diag_freeze/opt_0 .. opt_4). It is the solver's, not a block's:
no node of a running block is in question.

**Fix.** The freeze deck takes rshunt = 1e9 (bora/blocks_noise.py); at ss that moves the
freeze run's noise totals by under 2e-6 of themselves (the clean-clone run's freeze deck of
2026-12-21 rerun with rshunt = 1e9, build/l/diag_freeze/ss_1e9). On the quieter bias the bias's
own noise deck then stopped the same way at ss_cold (trouble with its enable node,
build/lead/cross/model_ss_cold) and takes the same shunt, which moved its noise by under 3e-4
(build/lead/cross/nz); the model bench at ss_cold then met every row
(build/lead/cross/model_ss_cold2).
