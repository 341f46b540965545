# How the benches measure

What each bench runs and how it turns waveforms into the figures that the rows judge. Each bench
prints `name = number` figures and `#` lines; a failed ngspice run, an unread log or a figure that
cannot be computed makes it exit non-zero. ngspice can exit 0 after an abort, so every log is read.

## Decks
Every deck includes, in this order: `spice/bora_params.sp` (rscale, cscale, wscale and the wire
load), the corner's header (its `.param` lines win, since the last one of a name wins), the leaf
cells, the levels (`bora_vco`, `bora_div`, `bora_pll`) and the bench's own lines. Outside
signoff the corner's header comes from the corner table of `signoff/bora.limits.toml`.

## Oscillator bench (`benches/osc_bench.py`, bench osc)
At each of -40, 40 and 125 C:
1. The pump's control window [a, b]: ICP code 1, the real bias at code 8, its VCTRL tied to its
   own VPRE. Three pump copies (UP on, DN on, both off), each with its own IBCP supply and
   ammeter, on one swept source, swept from VDD/2 down and then up, two steps short of the rails.
2. The band table: one stepped transient through the 16 codes, VCTRL at a, (a + b)/2 and b in
   each, and code 15 with VCTRL at VSS (the ring's top). VPRE and I_BCP of each code at
   VCTRL = VPRE, as the search sees them.
3. Pushing at each lock point N = 14 to 18: VDD at 0.98, 1 and 1.02 of nominal with VDD - VCTRL
   held; pushing = (f(1.02) - f(0.98)) / f(1) / 4, in % per %.
4. At each supply end (0.665 and 0.735 V) other than the corner's own: the window again, and the
   codes that temp_hold needs.

Stepped ring runs: tanh steps of 20 ps on VCTRL and VDD and 100 ps on the trim bits; the output
loaded with 3 fF; IBCP held at VDD - 0.3 V; VPRE open, as in the search before the preset switch
closes. The frequency of a step is (n - 1) / (t_n - t_1) over the rising VDD/2 crossings of the
output in the step's measuring part; a step with too few edges is rerun longer.

Figures:
- `cover_lo_ghz`, `cover_hi_ghz`: the continuous range that the bands cover inside the window,
  worst over the three temperatures.
- `overlap_pct`: the least overlap of adjacent bands that reach into 3.5 to 4.5 GHz, as a share
  of the larger band's range.
- `pushing_pct_per_pct`: the largest |pushing| over the lock points.
- `temp_hold_pct`: at every temperature and supply end the logic's search (W from the logic's
  package) picks a code for each N from the frequencies at VPRE; that code is held at every other
  temperature and supply end, and the margin is how far N x 250 MHz lies inside its band there,
  as a share of N x 250 MHz. The least over N = 14 to 18 and all points.

Mismatch mode (`--mismatch`, bench osc_mc): 16 fixed seeds (NumPy `default_rng(1)` to `(16)`) of
a 20 mV sigma threshold offset on every transistor of ring, bias and pump, each of the seven
stages its own copy; every code at both window ends at the corner's temperature; the worst seed of
each figure is printed with its seed.

## Model bench (`benches/pll_bench.py`, bench model)
Each block is measured at the corner (pump curves and window, the ring's bands and Kvco, the
divider's delay and highest correct frequency, noise sources from `.noise` at the cycle's bias
points and the ring's impulse sensitivity from 200 steps a cycle with small charge kicks), then the
phase-domain model (`model/`) gives:
- bandwidth and phase margin over N = 14 to 18, all four ICP codes and every lock point that the
  search and a later drift can reach;
- supply jitter for a 2 mV, 20 MHz sine on VDD, from the blocks' supply sensitivities;
- random jitter from 10 kHz to 125 MHz (ESTIMATE; the reference is taken as noiseless), the sum of
  the bias, ring, pump, R1, divider, PFD and buffer terms, each shaped by the loop;
- lock time from reset, band search included, from the cycle-level loop (PFD, pump curves, the
  filter's exact response between pulses, the ring's band fits) run with a twin of the logic's
  sequencer; N is written at the first REF edge after the reset's release;
- divider margin: the divider's highest correct input frequency at every N against the ring's top
  (code 15, VCTRL at VSS), least of -40, 40 and 125 C. Correct division means that each of the
  FB periods after settling is N input periods within a quarter period, and each FB pulse swings
  above 0.8 VDD and below 0.2 VDD.

## Loop bench (`benches/pll_bench.py --loop`, bench loop)
The whole transistor loop at N = 16: REF through a driver of the kit's transistors from an ideal
source; ten cycles from VPRE; then the loop from the lock point until the PFD error is flat within
0.5 ps over 20 cycles, where the frequency error, the reference spur and the power are read; then
a 25 ps REF step, whose phase error less its mean before the step is set beside the model's step
response (`step_err_pct`: the largest difference as a share of the step).

Edges are read at interpolated VDD/2 crossings (for a 4 GHz sine at 16 samples a period the
error is under 40 fs). The spur is read from the time-interval error: the phase modulation's
sideband beta/2, in dBc (within 0.05 dB for beta up to 0.2 rad), after a fit of a line and the
harmonics below f0/2 over whole offset periods.

## Logic bench (`benches/logic_bench.py`, bench logic)
`bora_ctrl` in Icarus under cocotb, closed round the model's cycle-level loop at each corner's
block measurements (`model/corners/*.json`); it prints each case's verdict and `failures`.

## Other scripts
- `benches/loop_gain.py`: ICP ratios to code 1 and Kvco from steps 10 mV either side of each lock
  point.
- `benches/divider_check.py`: the divider at 1.1 times the ring's top, the 10 % margin of
  divider_speed.
- `benches/cost_bench.py`: the CPU time of one stepped ring run and one slice of the loop deck.

## Settling bench (`benches/settle_bench.py`, a design run outside CI)
It sets the sequencer's waits B and S0 (`rtl/bora_pkg.sv`). The deck holds the ring
(`bora_vco`: bias, seven stages, output inverter), the filter with PRE high throughout, and the
pump enabled with UP = DN = 0 and ICP code 1 as the load on IBCP: the bias with its real loads,
in the search's state. VCTRL, IBCP and VPRE carry the wire load; OUT carries 3 fF (the divider's
first cell and the buffer). Trapezoidal, largest step 2 ps, from rest, one thread; inputs move
on 100 ps tanh steps (no PWL breakpoints).

Two runs, with events of fixed length (power-ups 500 ns, trim steps 300 ns):
- "main": EN and PRE rise together with TRIM = 7, every node at 0 V but the supply and the
  driven inputs, the filter's capacitors uncharged (VCTRL and the R1-C1 node at VDD); then TRIM
  7 to 8 (all four bits move); then 8 to 0 (the largest step down in current);
- "pwr0": the same power-up with the filter's capacitors charged to the full supply.

For each event, from the middle of its input step: VPRE, VCTRL and the R1-C1 node, each averaged
over a centred 2 ns window, and the time after which each stays within 1 mV of its final value;
the ring's frequency over the same windows and the time after which it stays within 0.1 %. The
final value is the mean over the event's last 20 ns; an event whose 20 ns before that differ by
more than half a band has not settled, and the bench raises.

Why these bands: a count of W = 64 cycles resolves 1.6 %, and the search decides a bit from a
count, so an unsettled ring adds its error to the count's own ±1. 0.1 % is 1/16 of a count, a
small part of the ±1 that the band plan already holds. With |Kvco| of 2.5 to 4 GHz/V near 4 GHz,
1 mV on VCTRL is 0.06 to 0.1 % of the frequency, so the two bands match.

B is the worst over the two power-ups of the last of VPRE, VCTRL and the frequency to settle,
from EN; S0 the worst over the two trim steps of the last of VCTRL, the R1-C1 node and the
frequency to settle.
