# Model: fractional bandwidth at ss, attempts

The failure and its cause are in note "Model: fractional targets at ss narrow the loop under the
bandwidth row": at ss the least bandwidth over the fractional targets is 2.525 MHz at 17.555466
(N 17, FRAC 0x8E33), a switch target searched at -40 C and 0.735 V that keeps code 9, held at
ss's 125 C and 0.665 V at VCTRL 0.173 V, where the band flattens. The rows stay as they are
judged: every fractional target of the band plan (switch targets and the 62.5 MHz grid), every
search point, every ICP code.

**Figures and runs.** Each attempt's bandwidth and phase margin come from `.venv/bin/python
benches/filter_check.py` (the model at each corner's committed block measurements,
model/corners/*.json, with the netlist's filter) and the model's own log at each corner,
`build/band/run_model.py CORNER` (both in build/band/ATTEMPT/). temp_hold and frac_temp_hold come
from `build/band/frac_hold.py HOLD_TABLE`, the search of the worktree run on the hold tables of the
oscillator bench in the clean-clone CI run of 9097620 (build/ci/9097620 of the main tree,
spec/osc/CORNER/hold_table.csv; the ring, bias and trim have not changed since), where those tables
hold every code that the search needs, and from the oscillator bench run anew (`signoff sim
signoff/bora.toml osc --corner CORNER -j 1 --out build/band/ATTEMPT/osc_CORNER`) where they do not
or where named. The integer rows do not move in any attempt: the integer search is unchanged (FRAC =
0 is integer mode), and the integer figures below are the model's own `integer_rows`.

**Before (today's search, build/band/baseline).** The last step keeps c+1 only when its count
is strictly nearer W, in both modes.

| corner | bw least | bw greatest | PM least | frac_temp_hold | integer: bw least, greatest, PM |
|---|---|---|---|---|---|
| tt | 4.918 MHz | 6.217 MHz | 60.37 deg | +5.04 % | 5.240, 6.157 MHz, 60.41 deg |
| ss | **2.525 MHz** | 5.366 MHz | 59.78 deg | +1.55 % | 3.162, 5.205 MHz, 60.47 deg |
| ff | 5.128 MHz | 7.014 MHz | 59.32 deg | +8.41 % | 5.363, 6.961 MHz, 59.54 deg |

temp_hold (integer) +9.05, +3.67 and +8.97 % at tt, ss and ff, unchanged by every attempt.

**Ways not taken, by analysis.** The filter: bandwidth scales about with R1 Icp |Kvco| at every lock
point, and the rows' spread is already 7.014 / 2.525 = 2.78 against 8 / 3 = 2.67, so no R1, C1, C2
lifts ss's least to 3 MHz without ff's greatest passing 8 MHz (R1 up 19 % would take ss to about 3.0
and ff to about 8.3 MHz, by proportion; not run). The pump: the model judges every ICP code at every
lock point, so the logic's choice of code changes no judged figure; ICP 3 at the failing point gives
2.87 MHz (the failure note's ss_narrow.log), and a pump 19 % stronger at every code takes ff's
greatest past 8 MHz as the filter does. What moves the least bandwidth alone is where the lock
points sit in their band: the search's choice between the two bands either side of a target.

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

## Attempt 2: a lean of one count to the faster band

**Change.** In fractional mode, where c counts at or under W and c+1 over it, the last step
keeps c+1 while c1 - W <= W - c0 + 1 (`bora.search.FRAC_LEAN = 1`); otherwise the nearer, as
before. Commit "Search, attempt 2 of the fractional bandwidth at ss".

| corner | bw least | bw greatest | PM least | frac_temp_hold | temp_hold |
|---|---|---|---|---|---|
| tt | 4.541 MHz | 6.210 MHz | 60.38 deg | +4.47 % | +9.05 % |
| ss | 3.155 MHz | 5.364 MHz | 60.28 deg | +1.13 % | +3.67 % |
| ff | 4.898 MHz | 6.971 MHz | 59.04 deg | +7.43 % | +8.97 % |

build/band/attempt2: filter_check.log and model_*.log; temp_hold and frac_temp_hold from the
oscillator bench at each corner (osc_tt, osc_ss, osc_ff; at wscale = 2, frac_temp_hold +1.06 %
at ss). ss's least is 3.155 MHz at 17.293442 (N 17, FRAC 0x4B1F), code 9, 0.212 V; the lock
points at ss now span 0.212 to 0.392 V. frac_temp_hold's worst moved to the slow end: a target
searched at 125 C, 0.665 V that keeps the faster band, held at -40 C, 0.735 V.

**Dropped**: the rows hold as the model judges them, but the model's search counts floor(x),
x = W f / ((N + FRAC/2^16) fref), and the logic's count does not: it counts FB's edges in a
window that starts at any phase of FB, so it reads floor(x) or one over. The sequencer's twin
closed round the model's loop shows it: at ss, 14 + 0x5555, it counts 70, 54, 62 and 66 at
codes 8, 4, 6 and 7 where floor(x) gives 69, 54, 61 and 65, and keeps code 6 where bora.search
keeps 7 (build/band/seq_lean/trace_counts.py); over the 77 targets of the model's lock run at ss
the twin's band differs from bora.search's at 10 without the lean and 11 with it
(twin_vs_search.py beside it, the lean patched into a copy of the twin). With each of the
search's five counts reading floor(x) or one over, every code a search can keep judged
(build/band/phase/phase_codes.py, targets either side of every count step as well as the band
plan's), ss's least bandwidth is 2.525 MHz with the lean of one, the failure's own point
(lean1_phase_ss.log), and 1.641 MHz with today's search (orig_phase_ss.log): a count one over
undoes a lean of one. A lean of three holds ss's bandwidth with the phase judged
(lean3_phase_ss.log), but keeps at 125 C, 0.665 V the band above the top targets (code 12 at
4.5 GHz), whose slow end at -40 C, 0.735 V no table measures; from code 11's it would lie about
0.15 % over the target (not run).

**Why.** A rule that keeps c while c's count reads at least T: at ss the slower band serves a
target searched at -40 C, 0.735 V only while x0, c's x there, is at least about 63.1 of 64 (held
at 125 C, 0.665 V the target then lies less than the 6 % over the band's VPRE frequency at which
the loop falls to 3 MHz), and the faster band serves a target searched at 125 C, 0.665 V only
while x0 is under about 64.6 (c+1's slow end at -40 C, 0.735 V lies 5.6 % under its VPRE
frequency at 125 C, 0.665 V, codes 10 and 11 of the CI run's table, a band step of 4.9 %). A
count that reads floor(x0) or one over asks T - 1 >= 63.1 and T <= 64.6: no whole count at
W = 64. At 2W the bounds double, T - 1 >= 126.2 and T <= 129.2, and T = 128, the window itself,
fits.

## Attempt 3: fractional mode counts over 2W, and keeps c only on an exact count

**Change.** In fractional mode the search counts over 2W = 128 reference cycles
(`bora.search.FRAC_WINDOW = 2`, `frac_window`), and where c counts at or under the window and
c+1 over it, it keeps c+1 unless c counts the window exactly; integer mode as before. The band
plan searches, and finds its switch targets, at that window (bora.frac_plan.plan). Commit
"Search, attempt 3 of the fractional bandwidth at ss".

| corner | bw least | bw greatest | PM least | frac_temp_hold | temp_hold |
|---|---|---|---|---|---|
| tt | 4.406 MHz | 6.178 MHz | 60.40 deg | +3.80 % | +9.05 % |
| ss | 3.162 MHz | 5.364 MHz | 60.28 deg | +0.90 % | +3.67 % |
| ff | 4.661 MHz | 6.961 MHz | 58.69 deg | +5.96 % | +8.97 % |

build/band/attempt3: filter_check.log, model_*.log; frac_temp_hold and temp_hold from
frac_hold.py on attempt 2's oscillator bench tables (build/band/attempt2/osc_*/spec/osc/*/
hold_table.csv, which hold every code this search needs) and, at ss, from the oscillator bench
run on this commit (osc_ss: frac_temp_hold +0.904 %, +0.808 % at wscale = 2; temp_hold +3.67 %).
ss's least over the fractional targets is 3.163 MHz at 17.999985 (N 17, FRAC 0xFFFF), code 10,
0.223 V; N = 18's 3.162 MHz is the row's least. The integer rows do not move (the model's
integer_rows: 5.240, 3.162, 5.363 MHz least; 6.157, 5.205, 6.961 MHz greatest; 60.41, 60.47,
59.54 deg). With the fault lf_c2_decimal's C2 (43p) the filter check fails again, on phase margin
at every corner (build/band/attempt3/fault/filter_check.log); without it, it passes.

**With the count's phase.** With each of the five counts reading floor(x) or one over at 2W,
every code a search can keep judged (build/band/phase/phase_codes.py exact CORNER TABLE 128,
exact128_phase_*.log):

| corner | bw least | bw greatest | PM least | frac_temp_hold |
|---|---|---|---|---|
| tt | 4.406 MHz | 6.197 MHz | 60.38 deg | +3.80 % |
| ss | 3.162 MHz | 5.366 MHz | 60.27 deg | not judged: no table holds code 5 at 125 C, 0.735 V |
| ff | 4.661 MHz | 6.961 MHz | 58.69 deg | +5.96 % |

ss's least over the fractional targets is again 3.163 MHz at 17.999985, code 10. A count one
under, which the modulator's wander of FB's edges could give near a whole x, is not judged; at
T = 128 it leaves c+1's slow end at 129 x 1.049 = 135.4 of the 135.5 that ss allows.

**Cost.** Five count windows of 128 cycles where the search had 64: 1.28 us more to lock. The
fractional lock from reset, run with the lean of attempt 2 patched into a copy of the twin and the
pump's offset set to 0.8 ns by hand (build/band/seq_lean/frac_lock_lean.log), took 2.956, 2.956
and 2.700 us at tt, ss and ff; 2W would bring it to about 4.2 us against the 5 us row, to be run
when the twin counts 2W. The count must hold twice the numbers: the logic's count width, and the
search's error bound TOL (8 counts), which c+1 a band step over 2W (7 to 8 counts near 4.4 GHz)
would reach.

**Kept**, for the logic to take: the model's figures above judge bora.search, which the logic's
search and its twin do not run yet (the rule below). Until they do, the rows the model judges
are those of a search the logic does not run, and bandwidth_low stays pending.

**The count's phase, today.** The model's judgement (bora.frac_plan and bora.search) takes each
count as floor(x); the logic reads floor(x) or one over. Judged with both, today's search gives
1.641 MHz and 53.93 deg at ss (orig_phase_ss.log). N = 14..18 were not judged with the phase here (the
phase_codes runs judge them as committed); their targets lie within a few MHz of a band's VPRE
frequency, where a count one over moves the nearer code less, but that was not run.

**The logic's rule.** With FRACEN: every search count window (the binary's, K_ZERO's, K_UP's and
the relock scan's) is 2W reference cycles and compares with 2W (a bit kept on a count at or under
2W; distances |count - 2W|; the run check at half of it; TOL at 2W's scale). In K_UP, where the
kept code counted at or under 2W and c+1 counts over it, the search ends on c if c's count was
exactly 2W (kd = 0) and on c+1 otherwise; in every other case as today (c+1 if strictly nearer).
The relock scan keeps, in fractional mode, the same choice between the two codes either side of
2W (or runs the whole search). Without FRACEN nothing changes.

## The logic takes attempt 3

**Change.** bora_ctrl and its twin (model/bora_seq.py) run the rule above with FRACEN: FW = 2 in
the logic's package (bora.search.FRAC_WINDOW equals it, a test says so), the count 9 bits, the
distance 5, TOL 16 at 2W. K_ZERO sets the kept-code flag only where code 0 counts at or under the
window, so that K_UP knows c's side. A relock in fractional mode runs the whole search: the same
choice by construction, where the scan of c - 1, c and c + 1 would keep it only when both codes
either side of 2W fall inside it; it costs two windows more, and a relock has no row. With
FRAC = 0 every output is as before, cycle for cycle. The model's band plan now judges every code
that either count reading can keep (note "Model: the band plan judged each count at its floor,
the logic reads one over too").

**Figures.** The logic bench, all cases at every corner, pass, among them
frac_last_step_choice (at tt, closed round the model's loop: 14 + 0x4521/2^16 counts 128 at code 5
and keeps it; 14 + 0x6000/2^16 counts 127 at code 5 and 135 at code 6 and keeps 6). Fractional
lock from reset, model.lock.frac_lock_us with the pump's offset set to 0.8 ns by hand on the
committed corner files: 4.236 us at tt (14 + 0x7F00/2^16, ICP 0), 4.236 us at ss (14 +
0x0001/2^16, ICP 0), 3.980 us at ff (14 + 0x5555/2^16, ICP 0), against 2.956 us before; 13.4 to
13.7 CPU-s a corner against 10.2 to 10.9 (build/s2w/frac_lock_*.log, frac_lock.py beside them).
With both count readings judged (`.venv/bin/python benches/filter_check.py`,
build/s2w/filter_check_both.log; the model's own logs build/s2w/model_*.log, run_model.py beside
them):

| corner | bw least | bw greatest | PM least | frac_temp_hold |
|---|---|---|---|---|
| tt | 4.406 MHz | 6.197 MHz | 60.38 deg | +3.80 % |
| ss | 3.162 MHz | 5.365 MHz | 60.27 deg | +0.904 % |
| ff | 4.661 MHz | 6.961 MHz | 58.69 deg | +5.96 % |

frac_temp_hold from the oscillator bench run on this work at each corner
(`.venv/bin/python benches/osc_bench.py --corner CORNER --workdir build/s2w/osc_CORNER`, whose
band plan judges both readings; it measured code 5 at 0.735 V at ss, which the earlier tables
lacked). ss's worst: 17.275909 (N 17, FRAC 0x46A2), code 11 searched at 125 C and 0.665 V, held
at -40 C and 0.735 V, slow end; tt's 17.859482 (N 17, FRAC 0xDC07), code 10, searched at 125 C
and 0.665 V, held at -40 C and 0.735 V; ff's 17.425018 (N 17, FRAC 0x6CCE), code 8, searched and
held at -40 C and 0.665 V. temp_hold (integer) +9.05, +3.67 and +8.97 % at tt, ss and ff,
unchanged. The oscillator bench took 5.1 to 6.4 CPU-minutes a corner. The integer lock from
reset, the twin closed round the model's loop at every N, ICP code and corner, locks at the same
cycle in the same band as the twin of 15a54b9 (build/s2w/int_cycles_*.log).
The routed flow on this work (`flow/run_flow.py`, build/flow of the fractional search's work):
setup slack 0.193 ns slow, 0.688 ns fast, hold 0.019 ns fast, 0.054 ns slow, no rule errors,
2117 cells against 1942 before; the count's half-cycle path needed its second flip-flop on REF's
rising edge (note "Flow: the count one bit wider missed setup on its half-cycle path at slow").
