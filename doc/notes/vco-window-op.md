# Oscillator bench: the pump's window run met a singular matrix with the real bias

**Failure.** With the real bias as the IBCP supply (code 8, its VCTRL tied to its own VPRE), the
window run of bora/window.py at tt, -40 C stopped: "Warning: singular matrix: check node
xw_cp_dis.pc" during gmin stepping of its operating point (build/dev/ring/osc_tt/window_tm40,
2026-12-20). The same run at 40 C passed.

**Cause.** The window deck gives the pump's nets starting values but had none for the four copies
of the bias, so its operating point fell back to gmin stepping, where the disabled pump copy's
floating cascode node made the matrix singular.

**Fix.** The bench's IBCP fragment carries `.nodeset` values for the bias's nets (fractions of
VDD from the bias's operating point at tt: BIAS_HINTS in benches/osc_bench.py). The window runs
then passed at tt, ss and ff, -40/40/125 C (build/dev/ring/osc_*/window_t*). Not checked: whether
ngspice applies a .nodeset written inside the wrapper subcircuit, or the runs now pass for another
reason; the run logs still show gmin stepping, without the singular matrix.
