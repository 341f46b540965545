# Model: fractional bandwidth at ss, attempts

The failure and its cause are in note "Model: fractional targets at ss narrow the loop under the
bandwidth row": at ss the least bandwidth over the fractional targets is 2.525 MHz at 17.555466
(N 17, FRAC 0x8E33), a switch target searched at -40 C and 0.735 V that keeps code 9, held at
ss's 125 C and 0.665 V at VCTRL 0.173 V, where the band flattens. The rows stay as they are
judged: every fractional target of the band plan (switch targets and the 62.5 MHz grid), every
search point, every ICP code.

**Figures and runs.** Each attempt's bandwidth and phase margin come from
`.venv/bin/python benches/filter_check.py` (the model at each corner's committed block
measurements, model/corners/*.json, with the netlist's filter) and the model's own log at each
corner, `build/band/run_model.py CORNER` (both in build/band/ATTEMPT/). temp_hold and
frac_temp_hold come from `build/band/frac_hold.py HOLD_TABLE`, the search of the worktree run on
the hold tables of the oscillator bench in the clean-clone CI run of 9097620 (build/ci/9097620 of
the main tree, spec/osc/CORNER/hold_table.csv; the ring, bias and trim have not changed since),
where those tables hold every code that the search needs, and from the oscillator bench run anew
where they do not (named at the attempt). The integer rows do not move in any attempt: the
integer search is unchanged (FRAC = 0 is integer mode), and the integer figures below are the
model's own `integer_rows`.

**Before (today's search, build/band/baseline).** The last step keeps c+1 only when its count
is strictly nearer W, in both modes.

| corner | bw least | bw greatest | PM least | frac_temp_hold | integer: bw least, greatest, PM |
|---|---|---|---|---|---|
| tt | 4.918 MHz | 6.217 MHz | 60.37 deg | +5.04 % | 5.240, 6.157 MHz, 60.41 deg |
| ss | **2.525 MHz** | 5.366 MHz | 59.78 deg | +1.55 % | 3.162, 5.205 MHz, 60.47 deg |
| ff | 5.128 MHz | 7.014 MHz | 59.32 deg | +8.41 % | 5.363, 6.961 MHz, 59.54 deg |

temp_hold (integer) +9.05, +3.67 and +8.97 % at tt, ss and ff, unchanged by every attempt.

**Ways not taken, by analysis.** The filter: bandwidth scales about with R1 Icp |Kvco| at every
lock point, and the rows' spread is already 7.014 / 2.525 = 2.78 against 8 / 3 = 2.67, so no
R1, C1, C2 lifts ss's least to 3 MHz without ff's greatest passing 8 MHz (R1 up 19 % takes ss to
about 3.0 and ff to about 8.3 MHz). The pump: the model judges every ICP code at every lock
point, so the logic's choice of code changes no judged figure; ICP 3 at the failing point gives
2.87 MHz, and a pump 19 % stronger at every code takes ff's greatest past 8 MHz as the filter
does. What moves the least bandwidth alone is where the lock points sit in their band: the
search's choice between the two bands either side of a target.

## Attempt 1: ties to the faster band

**Change.** In fractional mode the last step keeps c+1 when its count is as near W as c's or
nearer (`bora.search.FRAC_LEAN = 0`: |c1 - W| <= |c0 - W|); integer mode as before.

| corner | bw least | bw greatest | PM least | frac_temp_hold |
|---|---|---|---|---|
| tt | 4.824 MHz | 6.213 MHz | 60.37 deg | +6.33 % |
| ss | **2.913 MHz** | 5.365 MHz | 60.27 deg | +2.45 % |
| ff | 5.011 MHz | 6.972 MHz | 59.18 deg | +7.46 % |

build/band/attempt1. ss's least is at 17.403076 (N 17, FRAC 0x6730), code 9, ICP 0, 0.196 V
(Kvco -1.73 GHz/V), a switch target searched at -40 C and 0.735 V, where code 9 counts 63 (the
target 1.6 % above its VPRE frequency) and code 10 counts 66: two counts above W against one
below, so a tie rule keeps code 9 too. Held at 125 C and 0.665 V the target lies 6.2 % above
code 9's VPRE frequency there, on the band's flat end.

**Dropped**: ss misses the row (2.913 MHz).
