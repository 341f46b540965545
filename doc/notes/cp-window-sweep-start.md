# bora/window.py: the window run's second sweep started at a rail, away from its nodesets

**What failed.** In the clean-clone CI run of commit acd8970 (the unit-stack bias drawn with
m=K), the oscillator bench at ss stopped in the pump window's run at -40 C and the fast supply
end, 0.735 V: "Timestep too small; vw_sweep = 0.01: trouble with node xw_sup_up.xosc_b.enb",
after 32 CPU-seconds in that one deck (build/ci/acd8970/osc_ss). The same bias drawn as
separate instances had passed it, and the bench's other window runs passed.

**Cause.** The deck swept VCTRL from mid-supply down to 0.01 V, then from 0.01 V up. ngspice's
second `dc` solves a fresh operating point at its first value, 0.01 V, where the nodesets
(set for mid-window) do not hold: the pump's copies of the IBCP supply, each a whole bias, were
then solved from far off, and at -40 C, 0.735 V the bias's enable node did not converge. More
gmin or source steps did not help, and without the pump's nodesets the mid-window point failed.

**Fix.** Both sweeps start at mid-supply, where the nodesets hold, and go outwards: mid to
0.01 V, then mid to VDD - 0.01 V. Each is written to its own raw file (window_lo.raw,
window_hi.raw), and `bora.window.read_window_raw` joins them into one rising grid with the
mid point once. With the unit-stack bias the oscillator bench at ss ran through; its four
window runs at the supply ends took 1.2 CPU-seconds in all (signoff sim osc --corner ss,
build/w1/osc_ss, 2026-12-22), and its figures are those of the bench runs of that bias
(cover_hi 5.53 GHz, pushing 0.232 %/%, temp_hold +3.67 %).

**Then.** In the clean-clone CI run of commit fd76a5b the window run at ff, -40 C, 0.665 V found
no operating point at mid-supply from its first hints (the same "trouble with node
xw_sup_up.xosc_b.enb", 106 CPU-seconds) and passed on its retry from the second hints
(window_tm40_v665_r1). The bias's hints in the oscillator bench (`BIAS_HINTS`, code 8) named no
node of the unit stacks' middles (c3, pa, pc), which then started from 0 V against about 0.92 VDD,
and the others were those of an earlier bias. With the window deck's operating point at tt,
40 C for every net of the bias, c3, pa and pc among them, all 27 window runs (tt, ss, ff; -40, 40
and 125 C; 0.665, 0.7 and 0.735 V) passed at the first try, in 0.7 to 3.6 CPU-seconds each, with
the same windows as before (a design run, build/w2/win_tt, win_ss, win_ff, 2026-12-22).
