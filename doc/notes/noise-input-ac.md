# Noise bench: .noise aborted without an AC value on its input source

**Failure.** The first .noise run of benches/bias_noise.py stopped with "Warning: Noise input
source vctl has no AC value", "doAnalyses: Too many iterations without convergence" and "noise
simulation(s) aborted"; the operating point before it had converged. The same deck without
`ac 1` fails the same way again (build/dev/settle/x/noise_noac, 2026-12-20).

**Cause.** ngspice's noise analysis refers the output noise to its input source and needs that
source's AC value; without one it aborts, and the message about iterations points elsewhere.

**Fix.** The input source is written `Vctl VCTRL 0 <v_lock> ac 1`. The deck also sets
`.options sparse`: this ngspice is built with KLU, which refuses .noise ("Noise simulation is
not (yet) supported with 'option KLU'": the same deck with `.options klu`,
build/dev/settle/x/noise_klu), and the option makes the solver explicit.
