# Noise bench: the .noise operating points spent most of their run in gmin stepping

**Failure.** The model bench's two .noise runs (the bias and pump, "noise"; the frozen switching
points, "freeze") took 4.3 to 6.7 CPU-s of a run, though each is a few operating points and
small-signal sweeps: at ff 4.25 and 2.20 CPU-s, at tt 1.88 and 3.10 (their decks from
build/h_model/base_ff and base_tt, run again alone in build/h_model/dev/op_steps/ff, fz_ff, tt,
fz_tt). In the ff noise run dynamic and then true gmin stepping failed before source stepping
found each operating point (its run.log, and base_ff's noise/run.log).

**Cause.** In both decks the direct Newton iteration finds no operating point, and ngspice
then tries gmin stepping before source stepping: at ff (-40 C) it fails, and at tt and ss it
succeeds after many small steps. Source stepping finds the operating point at every corner.

**Fix.** Both decks carry `.option gminsteps=0` (OP_GMIN_STEPS in bora/blocks_noise.py): straight
to source stepping. The same decks then took 0.63 and 1.51 CPU-s at ff, 0.58 and 0.97 at tt,
0.36 and 0.89 at ss (1.07 and 1.81 before; build/h_model/dev/op_steps, the *_g0 folders and
summary.txt). The operating point is the same within the Newton tolerance: every noise spectrum
of the two runs within 2e-5 of itself at tt, ss and ff, VN within 3 uV. No figure moves but
rj_rms_ps, by 4e-5 ps or less, against 0.15 ps (10 % of its margin to 5 ps) and 0.045 ps (to
the stretch goal's 4 ps):

| run | rj_rms_ps before | after |
|---|---|---|
| tt | 2.82082 | 2.82082 |
| tt, wscale = 2 | 2.81399 | 2.81399 |
| ss | 3.50162 | 3.50158 |
| ss, wscale = 2 | 3.54714 | 3.54710 |
| ff | 2.44414 | 2.44416 |
| ff, wscale = 2 | 2.41724 | 2.41726 |

Before: build/h_model/base_*; after: build/h_model/final_*.
