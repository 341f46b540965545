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
   ammeter, on one swept source, swept from VDD/2 down and then from VDD/2 again up, each sweep
   starting where the nodesets hold, two steps short of the rails (note "bora/window.py: the
   window run's second sweep started at a rail, away from its nodesets").
2. The band table: one stepped transient through the 16 codes, VCTRL at a, (a + b)/2 and b in
   each, and code 15 with VCTRL at VSS (the ring's top). VPRE and I_BCP of each code at
   VCTRL = VPRE, as the search sees them.
3. Pushing at each lock point N = 14 to 18: VDD at 0.98 and 1.02 of nominal with VDD - VCTRL
   held; pushing = (f(1.02) - f(0.98)) / f(1) / 4, in % per %, where f(1) is the band's own at the
   lock point (N x 250 MHz).
4. At each supply end (0.665 and 0.735 V) other than the corner's own: the window again, and the
   codes that temp_hold needs.

Stepped ring runs: tanh steps of 20 ps on VCTRL and VDD and 100 ps on the trim bits; the output
loaded with 3 fF; IBCP held at VDD - 0.3 V; VPRE open, as in the search before the preset switch
closes. The frequency of a step is (n - 1) / (t_n - t_1) over the rising VDD/2 crossings of the
output in the step's measuring part; a step with too few edges is rerun longer. A step settles
0.8 ns after a code step and 1.8 periods of its code's floor after a VCTRL or VDD step (0.85 of
the code's slowest frequency at the temperature before; `f_floor` at the first), then measures
three periods of its own floor, at most three of the code's: 0.85 of the frequency expected at
that point (the temperature before at the same point of the window; for the supply ends, the
band at the same place in the window; at the first temperature 1.15 and 1.05 times `f_floor` at
a and mid-window). The pushing steps measure three periods of the code's floor; the 1.02
step, after a supply step of 4 %, waits twice as long.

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
stages its own copy, and each unit of a device drawn as K units (m=K) its own instance with its own
offset (the other benches simulate such a device as one instance, which is exact with no offsets); every code at both window ends at the corner's temperature; the worst seed of
each figure is printed with its seed. A seed's bands run in four parts of four codes: the first
measures three periods of 1.25 and 1 times `f_floor` at the window's low and high end, each later
one three periods of 0.85 of what the part before leads one to expect (its top code's frequency,
carried up the codes along `f_floor` to the power that the part before followed, 0 to 1). A step
is read over its last two periods; steps with fewer than three rising edges run again with three
periods of 1.2 times the last period seen, in their order, each settling as the first pass
settles the same move (1 ns after a code step, 0.6 ns after a VCTRL step, both after both).

## Model bench (`benches/pll_bench.py`, bench model)
Each block is measured at the corner (pump curves and window, the ring's bands and Kvco, the
divider's delay and highest correct frequency, noise sources from `.noise` at the cycle's bias
points and the ring's impulse sensitivity from 200 steps a cycle with small charge kicks), then the
phase-domain model (`model/`) gives:
- bandwidth and phase margin over N = 14 to 18, all four ICP codes and every lock point that the
  search and a later drift can reach;
- supply jitter for a 2 mV, 20 MHz sine on VDD, from the blocks' supply sensitivities, worst
  over every operating point that the model judges: the ring's S at 20 MHz is measured at each
  distinct (code, VCTRL) of those points (each N's lock point at the corner and the ends that a
  drift can reach), the divider's, PFD/pump's and buffer's at N = 16's lock point;
- random jitter from 10 kHz to 125 MHz (ESTIMATE; the reference is taken as noiseless), the sum of
  the bias, ring, pump, R1, divider, PFD and buffer terms, each shaped by the loop, worst over the
  same points; the bias term at each point from its own gate sensitivities and bias noise, the
  ring's own noise (impulse sensitivity and node noise) from N = 16's lock point;
- lock time from reset, band search included, from the cycle-level loop (PFD, pump curves, the
  filter's exact response between pulses, the ring's band fits) run with a twin of the logic's
  sequencer; N is written at the first REF edge after the reset's release;
- divider margin: the divider's highest correct input frequency at every N against the ring's top
  (code 15, VCTRL at VSS), least of -40, 40 and 125 C. Correct division means that each of the
  FB periods after settling is N input periods within a quarter period, and each FB pulse swings
  above 0.8 VDD and below 0.2 VDD.

The ring's supply sensitivity at every point comes from a probe-ring transient of its own: gate
offsets on VN and VP for the gate sensitivities, then the 20 MHz tone of 5 mV on VDD read over
8 ns centred on a zero crossing by a fit with the tone's frequency known; the +-2 % VDD steps (S
at DC) in a separate run at N = 16's lock point. Each run's step keeps the ring's period, at the
point and at its gate offsets, off a whole number of steps and at least 2 steps from a multiple
of 7, where the ring locks to the step grid; a point whose gate steps curve by over 10 % fails
the bench (notes "Model bench: the ring's supply sensitivity and the bias's noise came from one
lock point", "Noise bench: a point whose period was a whole number of steps read a wrong 20 MHz
tone", "Model bench: the ring locked to the step grid at ff's 4.5 GHz points"). Where the model makes no
figure, the bench prints it failing with a `#` line saying why: the lock time as the lock run's
bound (20 us) where a pair of N and ICP does not lock, the figures of a missing lock point past
their limits, a divider that fails at its search's floor (half the ring's top) at that floor, a
margin of -50 %; a failed run, a missing vector or an unreadable log still fails the bench.

The divider's highest frequency at each N and temperature is an edge search to 2 %: each test is
a run of `bora_div` from rest (one FB period of settling, then one checked period, 4 ps largest
step) that stops once its verdict is known, after the first FB pulse past the settling that
peaks under 0.8 VDD or at the rising edge that ends the checked period; the verdict is the one
that the whole run gives. The first test of N = 16 at the first temperature comes from the
divider's delay at 4 GHz, at the next temperatures from N = 16's bracket moved along a line in
temperature, and the first test of every other N from N = 16's highest pass at that temperature,
so that each search takes two runs. The PFD's reset overlap and lock window come from one
bisection run of 1 ns reference periods. The fractional offset (FRACEN high) comes from one run
of PFD and pump, one 4 ns cycle at each of 11 fixed errors from a 2 ns FB lead to a 0.5 ns REF
lead: the charge a cycle at each (the FracPump table) and where it crosses zero (Pfd.t_off), 35
to 48 CPU-seconds a corner (35 at tt at both wire loads in build/m_tt2; 40 at ss and 44 at ff run
alone, build/d2). The `.noise` runs find their operating points by source
stepping. At tt the block measurements took 3.3 to 3.4 CPU-minutes a run on a loaded machine
(build/h_model/final_tt, against 3.7 before: base_tt; the notes "Model bench: the divider's edge
searches ran every test to its end", "PFD bench: the bisection run idled through most of each
reference period" and "Noise bench: the .noise operating points spent most of their run in gmin
stepping").

## Loop bench (`benches/pll_bench.py --loop`, bench loop)
The whole transistor loop at N = 16: REF through a driver of the kit's transistors from an ideal
source; ten cycles from VPRE; then the loop from the lock point until the PFD error is flat within
0.5 ps over 20 cycles, where the frequency error, the reference spur and the power are read; then
a 25 ps REF step, whose phase error less its mean before the step is set beside the model's step
response (`step_err_pct`: the largest difference as a share of the step).

The lock point's VCTRL comes from ring runs with the loop's loads at +-30 mV about the band's
estimate (the parabola through the three), then from one run of the whole loop deck with the
filter held there throughout (REF running, the pump enabled, CKOEN high; 10 reference cycles from
rest): the ring's frequency over FB's last five periods, and VCTRL moved by its error over the
parabola's slope (note "Loop bench: at tt the loop
from its lock point took 85 cycles to settle"). The run from the lock point starts from rest with
a bench hold (10 ohm to that VCTRL on VCTRL and the R1-C1 node, let go a quarter period after
REF's first edge, before the pump is enabled), REF's first edge 5 ps after FB's at the PFD, and the pump enabled half a period after
it. ngspice itself checks the run every ten REF edges from edge 5 and prints each check as it
makes it (`# loop: check at REF edge ...`): the PFD error's spread over the last 20 edges and
LKW at the REF falls since the second. CKOEN rises at the first check with LKW low; the loop is
settled at the first check after that with the spread within 0.5 ps and CKOEN risen 20 edges
before, at cycle 100 at the latest.

Edges are read at interpolated VDD/2 crossings (for a 4 GHz sine at 16 samples a period the
error is under 40 fs). The spur is read from the time-interval error: the phase modulation's
sideband beta/2, in dBc (within 0.05 dB for beta up to 0.2 rad), after a fit of a line and the
harmonics below f0/2 over whole offset periods.

## Gate bench (`benches/cko_gate_bench.py`, bench gate)
One transient of `bora_pll` a corner (about 0.2 CPU-minutes), from power-up with EN low, the
buffer's retiming latch preset open (its worst power-up state) and the stopped ring's output low:
EN and PRE rise at 1 ns, REF starts, the loop closes (PRE low, CPEN high) half a period after
REF's first edge, and CKOEN rises 2 ns later; BIAS is compressed from 80 REF cycles and the search
left out (trim held at 8), as the gate's state follows EN, CKOEN and IN's edges only. It prints
`early_cko_pulses`, CKO's pulses before CKOEN (each rise through VDD/2, and a runt or a mid-rail
level above 0.1 VDD counted as one), and fails if CKO gives too few whole pulses after CKOEN (the
gate did not open) or the run fails.

## Fractional divider bench (`benches/frac_divider.py`, bench frac_div)
The divider alone (`bora_div`) at -40 and 125 C, one run each, clocked at 1.1 times the ring's top
at that corner and temperature (the oscillator bench's figures in the CI run of commit 9097620)
from an ideal 20 ps source through a clock tree's last stages (`bora.pfd.clock_driver`); FB loads
the PFD's FB input (REF held low) and a wire. P3..P0 and EXT come from two XSPICE state machines
that FB's 50 % rise clocks, one moving at the window's early edge (20 ps) and one at its late
edge (7.5 VCO periods), through XOR gates and a bridge with 20 ps edges and 100 ohm: their XOR
moves once after each FB rise, at the edge that the plan names, early and late in turn. The plan:
three periods at N = 11 while the divider starts from rest, then a seeded shuffle of 16..22 and
11..15 over a fixed pattern of modes (EXT runs of one, two and three between four-cell cycles);
the bench checks that it holds every N of 11..22, each of the four moves between the modes at
both edges and P changing in each mode, and does not run if not. Each FB period from the third
FB rise on is counted in CLK rises and set beside the N that the source registered one FB rise
before the period's start (the divider's latency); a period also fails if its FB pulse does not
swing above 0.8 VDD and below 0.2 VDD, and each period that no FB rise ends counts as one.
`frac_miscounted` is the sum over both runs. With `--check` (an own test, the planted divider
fault's) it exits 1 with "frac divider check failed" when a period is miscounted. 5 ps largest
step (8 ps and more stopped on "timestep too small").

The update window (`python -m bora.divfrac --window`, design runs outside CI): the same deck with
a sequence whose every change lands in an N = 11 period; a run with changes at 11 ps and 7 VCO
periods in turn, then the late edge by bisection of 7 to 9 VCO periods in five runs, 4 ps largest
step.

## Logic bench (`benches/logic_bench.py`, bench logic)
`bora_ctrl` in Icarus under cocotb, closed round the model's cycle-level loop at each corner's
block measurements (`model/corners/*.json`); it prints each case's verdict and `failures`. A
monitor at the logic's own ports fails any case at a REF edge with `ckoen` high and `locked` low.

## SDC check (`flow/sdc_check.py`, an own test)
The flow's synthesis, then OpenSTA with `flow/bora_ctrl.sdc` on the netlist before placement,
clocks ideal and no wires, at the slow and fast Liberty: fails on a negative setup slack, an
unconstrained endpoint or a clock count other than two.

## Filter check (`benches/filter_check.py`, an own test)
No simulation: R1, C1 and C2 are read from `spice/bora_lf.sp` (the same reader as the model
bench's, times each corner's rscale and cscale) and put in place of the filter in each corner's
committed block measurements (`model/corners/*.json`, written by `make corners`); the model then
gives the least and greatest bandwidth and the least phase margin over every lock point and ICP
code, each judged against its row's limit in the locked limits. It exits 0 when all hold, 1 with
"filter check failed" when one misses, and 2 (without that text) when it cannot run (no corner
file, a garbled filter). The planted filter fault (C2 written 43p) fails it at every corner
(phase margin 23.8, 23.4 and 24.5 deg at tt, ss and ff; the fault's patch applied to a copy of
the project's tracked files, 2026-12-22), where the whole model bench at three corners cost about
11 CPU-minutes. What it does not judge: the blocks themselves, which the model bench measures.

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

## Bias check (`benches/bias_check.py`, an own test)
A DC check of the ring's bias, run as a plain command outside signoff's corners: for each of tt,
ss and ff, `bora.spice` writes the corner's header from the corner table, and one ngspice run
(about 0.7 CPU-seconds) takes three operating points. The deck holds `bora_vco_bias` at the
corner's N = 16 lock point (code and VCTRL from the release run's model bench; VCTRL held that far
below VDD, as the filter holds it; IBCP 0.3 V under VDD, where the pump's input diode holds it)
and stage copies on its VP and VN: one with IN high, whose starving NMOS stack conducts, and one
with IN low, whose starving PMOS stack conducts, each with OUT held at VDD/2, the switching point
where a stage's current sets its delay (and at VDD/2 -+ VDD/8, printed only). The level adds
nothing else at DC: the seven stages' gates are the only other load on VP and VN. The currents are
the devices' own (`@n.xb.ndn1[ids]` and so on), at VDD x 0.98, 1 and 1.02.

1. The copies: each stage's starving NMOS and PMOS stack carries a third of the bias's VN and VP
   diode stacks' current (300 fins against 900, 400 against 1200). Band 1:3 +-10 %: twice the
   copy's largest move when OUT goes VDD/8 either way from VDD/2 (5.1 %, PMOS at ss), the mirrors'
   own drain dependence.
2. The supply compensation: the VN stack's relative slope S = (dI/I)/(dVDD/VDD), centred over the
   two supply steps. The VDD share is sized so that the starving current cancels the ring's
   roughly 1/VDD slope (the specification, section "The specification"), so the pushing at fixed
   VDD-referred control is S - a, with a the ring's own slope at a fixed starving current:
   a = S - pushing = 1.125 (tt), 0.962 (ss), 1.270 (ff), from this check's S and the release run's
   DC pushing at the same lock points (-0.087, +0.067, -0.164 %/%). One share serves all three
   corners, and S moves by under 0.08 between them, so S must lie where every corner's pushing
   stays within the row's 0.5 %/%: from the largest a less 0.5 to the least a plus 0.5,
   0.770 to 1.462.

It prints a line a corner and check (figure, band, the currents behind it), then a summary; it
exits 0 when all hold, and 1 with "bias check failed" when one does not. A run that cannot be made
(ngspice error, a missing device or figure, no kit) exits 2 without that text: it is no catch.
`tests/test_bias_check.py` checks its deck, parsing and judging on synthetic currents.

Figures with the unit-stack bias (build/w1/bias_check/tt, ss, ff, 2026-12-22; the faults each
on a copy of the project's tracked files with the fault's patch applied, runs
build/w1/bias_fault_stage_nmos_size and build/w1/bias_fault_vdd_share_size, not kept; the
sign-off's faults check plants the same patches; the lock points and the DC pushing from the
release run of 2026-12-21, build/lead/rel):

| corner | NMOS copy | PMOS copy | S | NMOS copy, NMOS at 200 fins | S, Rs at 885 ohm |
|---|---|---|---|---|---|
| tt | 0.3301 | 0.3272 | 1.022 | 0.2207 | 0.640 |
| ss | 0.3273 | 0.3233 | 1.019 | 0.2192 | 0.654 |
| ff | 0.3319 | 0.3282 | 1.086 | 0.2218 | 0.705 |

With the bias before it (27 transistors, 2026-12-22, build/bias_check): S 1.038, 1.029 and 1.107.

Each fault leaves the other checks inside their bands. The VDD-share fault would keep the pushing
within the row at ss's own lock point (S - a = -0.30 %/%) and only just break it at ff's
(-0.54 %/%); the check fails it at every corner because one share must serve every corner's ring.
