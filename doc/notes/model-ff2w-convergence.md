# Model bench: at ff and twice the wire load two runs found no solution

**Failure.** In the clean-clone CI run of commit 07904ee (build/ci/07904ee) the model bench at ff
and twice the wire load stopped in its PFD and pump run: "Timestep too small; time =
1.13061e-10 ... trouble with node xpfd.xu1", 113 ps into the start from rest, so the stretch rows
phase_margin_2w, supply_jitter_2w and random_jitter_2w read "not measured". The deck differed from
that of the run before (build/ci/8be8dfd, which ran) only in I_BCP, 54.7453 against 54.7406 uA,
now read at the lock point by the operating-point run. With that run mended, the bias's noise deck
stopped at the same corner (build/i14/pf_ff2): at its fourth operating point (code 5, VCTRL
0.3868 V) source stepping and ngspice's transient operating point both failed, "trouble with node
vdd".

**Cause.** Both decks sat at the edge of convergence. The PFD and pump deck starts from rest
(uic) with 5 ps steps, and the PFD's precharge node xu1 does not converge while every node rises
at once. The noise deck skipped gmin stepping (a cut of issue 13, judged on one operating point
a deck), and the further points' operating points, each reached from the last by new trim and
VCTRL values, need it.

**Fix.** The PFD and pump deck steps 1 ps over the first 0.5 ns from rest (P_START); the deck ran
through at ff with twice the wire load (build/i14/pumpfix/fine), and the model bench at tt gave
the same figures as the CI run (build/i14/pf_tt). The bias's noise deck takes ngspice's own gmin
stepping (NOISE_OP_GMIN_STEPS = 1): that deck ran through at ff with twice the wire load in 27
CPU-s against 40 for the failing one, 7.9 against 2.1 CPU-s at tt and 5.1 against 2.5 at ss
(build/i14/pumpfix/nz_*).
