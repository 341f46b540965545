# Model bench: the divider's edge searches ran every test to its end

**Failure.** The model bench took 3.5 to 3.8 CPU-minutes a run at tt, ss and ff and each at
wscale = 2, against a target of 3.0 a run that CI's 150 CPU-minutes set (build/h_model/base_tt,
base_ss, base_ff, 2026-12-22, on a machine loaded with other runs; base_ss and base_ff ran from a
copy of the working tree with the bench's files as committed). Its largest part that moves no
band, pump or lock point was the divider's: 59 to 83 CPU-s for 32 to 34 runs of bora_div from
rest, 15 edge searches (three temperatures, N = 14 to 18) and the delay at 4 GHz. Searches that
took four runs instead of two: at tt, 40 C, N = 16; at ss, 40 C, N = 15 and 17; at ff, -40 C,
N = 16 (the same at wscale = 2).

**Cause.** Every test ran for settle + cycles + 1 FB periods, though its verdict is known
earlier: a failing test at the end of the first FB pulse past the settling that peaks under
0.8 VDD (94 of the 98 failing tests of those six runs; the other four, at ss, 40 C, failed on
the FB period's count), a passing one at the rising edge that ends the checked period. The first
test of N = 15 and 17 at ss, 40 C was placed by their ratio to N = 16 at 125 C, whose brackets
lay a 2 % step apart by chance: it carried the step along. FMAX_DELAY and FMAX_TEMP placed the
first test of N = 16 up to 3 % off.

**Fix.** `bora.divspeed.divides(..., early=True)`, which `highest_freq` uses: the run stops at
ngspice `stop when` conditions on FB crossing VDD/2, once the verdict is known; Python judges the
shorter run as before, and a stopped run that does not show a verdict runs again to its end. The
stops are on node values only (no breakpoint), so the time points are those of the full run:
at the frequencies of base_tt's and base_ss's tests, 32 and 34 tests gave the same verdicts and
the same time points and FB up to the stop as full runs, for 56.0 against 39.8 and 67.9 against
51.1 CPU-s (build/h_model/dev/early_tt, early_ss, summary.txt). The first test of N other than 16
is N = 16's f_pass at that temperature, and the first test of N = 16 sits on the estimate itself
(FMAX_DELAY 0.607, FMAX_TEMP 1.070 at -40 C and 0.958 at 125 C, fitted to N = 16's brackets):
a limit within the 2 % tolerance either side then takes two tests. Every search took two runs in
build/h_model/final_tt, final_ss and final_ff (30 runs a corner).

The tolerance (2 %), the check, the settling (one FB period) and the time step are as they were.
div_margin_pct moves with the grid that the tests fall on, within one step of 2 % in frequency.
bw_min_mhz, bw_max_mhz, pm_min_deg, dj_pp_ps and lock_us are the same to the last digit printed;
rj_rms_ps moves by 4e-5 ps at most, through the operating points of note "Noise bench: the
.noise operating points spent most of their run in gmin stepping".

| run | div_margin_pct before | after | moved | 10 % of the margin |
|---|---|---|---|---|
| tt | 245.909 | 242.049 | -3.86 | 23.6 |
| tt, wscale = 2 | 246.928 | 243.057 | -3.87 | 23.7 |
| ss | 190.616 | 191.179 | +0.56 | 18.1 |
| ss, wscale = 2 | 191.629 | 192.153 | +0.52 | 18.2 |
| ff | 290.187 | 294.412 | +4.23 | 28.0 |
| ff, wscale = 2 | 292.003 | 295.665 | +3.66 | 28.2 |

Before: build/h_model/base_*; after: build/h_model/final_*.
