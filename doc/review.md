# BORA's review table

The design review of the plan (document "Design review of the BORA plan") found ten faults, R1 to
R10, and wrote their fixes into the plan. This table names, for each, the test or run in this
project that shows its fix, with the run that made each figure. A second review of the plan (the
section below the table) added three cases.

| # | Finding | What shows the fix | Status |
|---|---|---|---|
| R1 | band search, preset and overlap do not fit together | comes with the logic: its band search (binary over four bits at VPRE, then one count at c+1, keeping the count nearer W) and the `temp_hold` row that runs that search at each temperature and holds at the others. Until then `bora/search.py` holds the rule with the plan's W = 64, the loop bench picks its band with it, and the oscillator bench prints an estimate of the hold margin as a comment line | open: `temp_hold` in `signoff/pending` |
| R2 | the preset has no source and cannot settle in time | `benches/settle_bench.py --corner ss` and `--corner ff`: a transistor transient of the bias, the filter with PRE high and the pump (on, switches open), the ring running, from rest: power-up at code 7 (filter capacitors at either rail), then trim steps 7 to 8 and 8 to 0. VPRE comes from a replica of the control PMOS buffered to 179 ohm at tt (259 ohm at ss, 125 C), PRE switches both VCTRL and the R1-C1 node, and PRE is high from BIAS on. Measured (runs build/dev/settle/ss, build/dev/settle/ff, 2026-12-20; VPRE, VCTRL and the R1-C1 node within 1 mV, the ring within 0.1 %): B, the power-up wait, 263.5 ns at ss (from VSS) and 112.9 ns at ff; S0, after a trim step, 42.7 ns at ss and 11.3 ns at ff. The logic is to take B = 80 and S0 = 16 reference cycles (320 and 64 ns) | shown; B is over the plan's 0.2 us line at ss (the lock-time row, 5 us, keeps room: about 4.0 us by the plan's sum) |
| R3 | the lock detector can say locked with no clock or a railed loop | comes with the logic (lock on the running sum of c - W, a count below W/2 an error, the Gray count sampled on the falling REF edge; its cocotb cases) | open: `logic` in `signoff/pending` |
| R4 | the loop run cannot give a clean phase-step response | The loop bench (`benches/pll_bench.py --loop`, signoff's `loop`): from rest, VCTRL and the R1-C1 node start at the lock point read from the ring with the loop's loads, and REF's first edge comes 30 ps after FB's first regular edge. ngspice stops every ten reference cycles from the 60th and reads the PFD error over the last 20; once its spread is within 0.5 ps it delays REF by 25 ps from the next edge and runs 40 cycles more. Frequency error, spur, static phase error and power are read from the 20 cycles before the step; the error after it, less the pre-step mean, is written as the step response for the model's comparison. In `signoff run` of 2026-12-20: flat at cycle 130 at tt (spread 0.30 ps) and 160 at ff (0.47 ps); and at ss (`signoff sim ... loop --corner ss`) at cycle 110 (0.34 ps) | shown; the comparison with the model comes with the model (`model_agreement` pending) |
| R5 | the divider is judged against a frequency the loop can exceed | `benches/divider_check.py --corner tt` (build/divider_check/tt, 2026-12-20): the transistor ring at code 15 with VCTRL at VSS runs at 6.85, 6.63 and 6.33 GHz at -40, 40 and 125 C; the transistor divider, driven at 1.1 times each, divides correctly at every N = 14 to 18 (0 failures). The divider's own highest correct input is 21.8 to 24.5 GHz at tt, 16.4 at ss and 125 C, 31.1 at ff and -40 C (`bora/divspeed.py`, runs build/dev/div/final/fmax_*); the ring's highest over the oscillator bench's corners is 7.59 GHz (ff, -40 C). Row `divider_speed` itself comes with the model bench | shown at tt; the row with the model |
| R6 | pump step not wired; loop gain moves with rscale and N | ICP1 and ICP0 are ports of `bora_cp`, which mirrors I_BCP, a 1/20 copy of the ring's starving current from the bias. `benches/loop_gain.py --corner tt` (build/loop_gain/tt, 2026-12-20) measures the pump at each code with the real bias: k = 0.759, 1.000, 1.237, 1.469; and at each lock point N = 14 to 18, with Kvco from steps 10 mV either side, prints Icp*R1*|Kvco|/N: a crossover of 4.32 MHz at N = 14 and 4.29 MHz at N = 18 (4.29 to 4.35 MHz over N, a spread of 1.3 %) | shown at tt; the other corners come with the model bench |
| R7 | a lock point can drift out of the pump's working range | The oscillator bench measures the pump's control window (UP and DN each within 10 % of mid-window, `bora/window.py`) with the transistor bias supplying I_BCP, at -40, 40 and 125 C, and counts bands only inside it (`signoff run` of 2026-12-20): tt 0.095-0.590, 0.115-0.560, 0.140-0.530 V; ss 0.095-0.560, 0.115-0.530, 0.135-0.500 V; ff 0.100-0.620, 0.120-0.590, 0.145-0.560 V. It prints Kvco at both ends of the window at each lock point (at tt, 40 C, N = 16: -2.99 and -2.67 GHz/V) | shown; the model takes Kvco at both ends when it comes |
| R8 | the oscillator's temperature sweep hides the compensation's bow | The oscillator bench runs -40, 40 and 125 C inside each corner's run (the temperature set that the fix names, not the corner's own temperature); its figures are the worst of the three (`signoff run` of 2026-12-20: cover 1.80 to 5.52 GHz at worst, overlap 68.1 %, pushing 0.26 %/% at ss) | shown |
| R9 | CI does not fit in 150 CPU-minutes as split | `benches/cost_bench.py --corner tt` (build/cost/tt, 2026-12-20): 0.49 CPU-seconds per nanosecond of the ring (2 ps step) and 0.94 of the whole loop (4 ps step), 10 ns of each. Each bench prints the CPU time of its ngspice runs; the split is in the README's section "CI time": the oscillator bench steps VCTRL and the code inside one run per temperature and reads frequency from interpolated crossings, and the loop bench steps REF as soon as the loop is flat | shown for what is built: about 70 CPU-minutes now, about 125 with the parts to come |
| R10 | the bias's current noise is missing from the jitter budget | `benches/bias_noise.py`: `.noise` of the bias with the stages' gates, the pump and the wire loads as loads, at the N = 16 lock point at tt; the ring's sensitivity to VN and VP from short transients; S_phi = (f0/f)^2 S_y through the loop's |1 - H|^2 (with the PFD's sampling delay), 10 kHz to 125 MHz. ESTIMATE (run build/dev/settle/noise_tt, 2026-12-20): the bias's share is 3.86 ps rms at tt, with the loop at 6.47 MHz and 59.6 deg and the integral of |1 - H|^2/f^2 equal to 1/(1.79 MHz); the same bench gives 5.03 ps at ss and 2.79 ps at ff (noise_ss, noise_ff) | the bias has its own term now, and is over its 3 ps line at ss: open (note "Noise: the bias alone is over its jitter line"), for the model issue |

## Second review of the plan

A second reading of the plan against the specification (no simulation) raised three cases. Each
held for the plan as written. The parts they bear on (`temp_hold`, the logic's lock detector,
the model's bandwidth rows) are not built yet, so each stands in `signoff/pending` under its own
key, with its rule, until that part comes.

1. **The hold budget took half the supply range** (key `supply_range_hold`). The plan's drift
   budget D adds only 5 % of VDD times the pushing, and `temp_hold` applies only a 5 % supply
   step; but the supply may move from 0.665 to 0.735 V after the search, 10.5 %. At the allowed
   0.5 %/% that is 5.3 % of frequency, so a band with no margin left in `temp_hold` can still
   run out of the control window. The band plan in the bias's header already takes the whole
   range (D = drift + 10.5 % x pushing: 2.8 % at tt, 5.0 % at ss, 5.3 % at ff, from the
   oscillator bench's runs of 2026-12-20). The rule for `temp_hold`, when it is built with the
   logic's search: search at 0.665 V and hold at 0.735 V, and the reverse, at every pair of
   temperatures, judging the margin against the control window at the final supply.
2. **One cycle slip does not raise loss of lock** (key `slip_detection`). With the running sum
   of c - W, one slip moves the sum by one count, inside the plan's ±2, and slips in opposite
   directions cancel; a held frequency error is caught only because it slips again and again.
   The rule for the logic: clear the sum when `locked` rises, and from then on raise loss of
   lock when the sum is nonzero at two successive window ends; a cocotb case slips once.
3. **Bandwidth at every ICP setting** (key `icp_bandwidth`). ICP scales the pump by 0.75 to 1.5
   (measured k at tt with the transistor bias: 0.759, 1, 1.237, 1.469, build/loop_gain/tt),
   which moves the bandwidth by about the same factor; the rows bandwidth_high, phase_margin and the jitter
   rows must take the worst of all four codes at every corner, and the steps of k narrow until
   every code passes. It holds for this design: `benches/loop_gain.py --corner tt`
   (build/loop_gain/tt, 2026-12-20; the loop's equations at the N = 16 lock point, an estimate)
   gives 4.96, 6.60, 8.21 and 9.74 MHz at codes 0 to 3, so codes 2 and 3 pass the 8 MHz limit
   at tt already. The rule for the model bench: sweep ICP as it sweeps N and the control
   window; the filter or the k steps change with it.
