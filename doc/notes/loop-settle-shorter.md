# Loop bench: the loop from its lock point waited 100 cycles to settle

**Failure.** The loop bench's run from the lock point came flat within 0.5 ps over 20 cycles at
REF edge 100 at tt and ff and 120 at ss, then took the 25 ps step and 40 cycles more: one
ngspice run of 575 to 655 ns, 22.6 to 29.3 CPU-minutes a corner with the bench's other runs
(signoff sim runs of 2026-12-22 on commit 19dcb0d: build/base/bora.sim.loop/spec/loop/tt,
build/base/loop_ss, build/base/loop_ff), 40 % of CI.

**Cause.** The loop's slow tail (a closed-loop pole near the filter's zero) carried four
disturbances of the start, each a bench artefact: the bias's start from rest kicked VCTRL (note
"Loop bench: the start from rest kicked VCTRL"); REF came 10 ps after FB at its source, 24 ps at
the PFD once the REF driver's 14 ps were added; CKOEN, raised at cycle 20, moved the ring by
50 ppm and FB by 0.9 ps (note "Loop bench: the loop waited for CKOEN's gate"); and at ss the first
REF fall's LKW held the PFD's state from before REF's first edge, which put CKOEN off to cycle 30.

**Fix.** The filter is held at the lock point until a quarter period after REF's first edge;
REF comes 5 ps after FB at the PFD (the driver's delay read in the run from VPRE); the first
check, which raises CKOEN, comes at REF edge 5 and reads LKW from the second REF fall on; the
last check is at cycle 100, so one run is at most 141 cycles. The flatness check itself (0.5 ps
over 20 cycles, CKOEN 20 cycles before) and the 40 cycles after the step are unchanged. The loop
now settles at cycle 25 at tt, 45 at ss and 35 at ff (build/l5/tt, ss, ff).

Each figure, the longer run against the shorter (the baseline runs above against build/l5; the
share is the move over the row's margin to its limit in the longer run):

| corner | figure | longer run | shorter run | move, share of margin |
|---|---|---|---|---|
| tt | freq_err_ppm (at most 100) | +2.094 | -3.324 | 5.5 % |
| tt | spur_dbc (at most -32) | -81.79 | -85.27 | better |
| tt | power_mw (at most 12) | 6.3255 | 6.3255 | 0.0 % |
| tt | step_err_pct (at most 20) | 2.347 | 1.592 | better |
| tt | spe_ps (not judged at tt) | -1.906 | -2.603 | |
| ss | freq_err_ppm | +0.714 | -4.496 | 5.2 % |
| ss | spur_dbc | -78.30 | -78.79 | better |
| ss | power_mw (not judged at ss) | 5.6502 | 5.6501 | |
| ss | step_err_pct | 2.022 | 1.425 | better |
| ss | spe_ps (at most 10, stretch) | -0.047 | -0.304 | 2.6 % of 10 ps |
| ff | freq_err_ppm | -0.336 | -0.485 | 0.1 % |
| ff | spur_dbc | -83.16 | -83.73 | better |
| ff | power_mw (not judged at ff) | 7.7526 | 7.7526 | |
| ff | step_err_pct | 1.063 | 1.754 | 3.6 % |
| ff | spe_ps (not judged at ff) | -3.187 | -3.501 | |

Every move is under a tenth of its row's margin. CPU of the bench's ngspice runs, on a machine
loaded 3 to 9 by other runs: 13.7, 16.3 and 15.2 minutes against 22.6, 29.3 and 27.4.
