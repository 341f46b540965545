# bora_ctrl: the control logic

Starts the loop from reset, searches the band, closes the loop, detects lock and loss of lock,
gates the output clock, and holds a small register block; in fractional mode it runs the
modulator `bora_sdm` (`rtl/bora_sdm.sv`) that sets P and EXT at each FB edge. Synthesisable
SystemVerilog: `rtl/bora_pkg.sv` (parameters, register map) and `rtl/bora_ctrl.sv`. Its ports,
registers and sequence are in the [datasheet](../datasheet.md), sections 3 and 4.

## How it works

- One clock domain, REF's, for every register but the FB counter.
- The FB counter counts FB's rising edges in Gray code; REF's falling edge samples it, so a count
  is read in the middle of a REF period, and a second flip-flop on REF's rising edge passes it on:
  the Gray-to-binary chain and the window's judgement get a whole REF period (note "Flow: the
  count one bit wider missed setup on its half-cycle path at slow").
- The sequencer: OFF, BIAS (wait B with PRE high), SEARCH (binary over the trim bits, then one
  count at c + 1), CLOSE, WAIT_LOCK, LOCKED. A count of a window of W = 64 REF cycles is judged
  against W (the search's windows FW x W in fractional mode, below).
- Lock: L = 2 windows in a row that count exactly W with LKW low. While locked, the running sum of
  c - W must stay in -1..1; lol rises on a sum nonzero at two window ends or on a window that saw
  LKW (a slip won back inside one window); a sum of two or more, or P = 4 unsettled windows in a row, is a loss
  of lock, and with CTRL.AR a relock search at c - 1, c and c + 1; with AR clear the logic waits
  in WAIT_LOCK, in the same band. CKOEN falls in every branch that clears `locked`.
- Reset is asserted at once and released in step with REF through two flip-flops; LKW is
  sampled on REF's falling edge through two flip-flops.

## Fractional mode

- FRAC is two registers (FRACL 7, FRACH 8; the address port is four bits). A FRAC write restarts
  the sequence as an NDIV write does; N + FRAC/2^16 above 18.0 is refused with ERR.N (a FRAC byte
  other than 0 at N = 18, or N = 18 with FRAC not 0), the old values kept.
- The mode (FRACEN, FRAC not 0) and the dither (CTRL.DOFF clear) are taken at each restart and at
  no other time; `fracen` is that flip-flop, for the pump's offset, and STATE bit 3 reads it.
- The modulator is held in reset in OFF and BIAS and throughout integer mode (`run_q`, a REF
  flip-flop on its asynchronous reset, released through its own synchroniser on FB). From SEARCH
  on it runs, so the search counts FB against W for N + FRAC/2^16 and picks the band for the
  fractional target. FRAC, NDIV and the dither change only with it in reset.
- P and EXT: the modulator's flip-flops while it runs (`run_q`), else today's; with FRAC = 0 they
  are today's flip-flops' values at every instant. In BIAS the modulator's P and EXT are not taken:
  they have no reset and show NDIV's decode only once FB has risen (note "Logic: P and EXT unknown
  after EN with FRAC set and the ring stopped"); at SEARCH's first edge both sides show it.
- Lock window. The pump's offset widens every pump pulse past LKW's 100 ps, so in fractional mode
  lk1 samples `rhi` in place of LKW: REF's level at FB's rising edge, one FB flip-flop. The offset
  keeps FB ahead of REF by about t_off (716, 979 and 1285 ps at ff, tt and ss at mid-window; bora_pfd's page), and the modulator moves FB by up to ±2
  VCO periods (±570 ps at 3.5 GHz) about that, so a settled loop has FB inside REF's low half
  before its rise on every cycle and reads REF low; a loop pulling in or railed lets FB fall behind
  REF on some cycles and reads it high. The window's edge is REF's rise (margin: t_off less the
  excursion) on one side and REF's fall, 2 ns before it, on the other: at N = 14 (±571 ps) 144 ps
  and 713 ps at ff, 713 and 144 ps at ss at mid-window, and -44 ps at ss with VCTRL at the control
  window's top (118 ps or more at the corners' lock points; note "The fractional offset's one-shot:
  an RC against the ring's period"; pending row frac_lead_window); L windows of exactly W with REF low at every FB edge lock, and while locked an FB
  edge that reads REF high raises lol. The rules of counts, sums and windows are the integer
  mode's. A loop in fractional mode whose phase stays inside the 2 ns window reads locked while
  its frequency is off by up to about (2 ns - 2 x excursion)/(L W Tref), some 1700 ppm at worst,
  against about 400 ppm for LKW's 100 ps in integer mode; the loop's own settling from the close
  (tens of cycles) is far faster than the two windows.
- Search. Every search window (the binary steps, code 0's, c + 1's) counts FW x W = 128 REF
  cycles and is judged against 128 (`wc`): a bit kept at or below 128, the distance |c - 128|,
  the run check below 64, the tolerance FW x TOL = 16 (c + 1 sits 7 to 8 counts over 128 near
  4.4 GHz). In K_UP, where the kept code c counted at or below 128 (`kv`, which K_ZERO now sets
  only for code 0 at or below the window) and c + 1 counts above it, the search ends on c if c's
  distance is 0 and on c + 1 otherwise; in every other case on c + 1 only if strictly nearer, as
  in integer mode. A relock runs the whole search from code 8 (after the B wait) in place of the
  scan of c - 1, c and c + 1: it makes bora.search's choice by construction, where a scan keeps
  that choice only when both codes either side of 128 fall inside it, and costs two windows more
  (a relock has no row). The count, its synchronisers and the window start are one bit wider (9,
  for FB below 4 x REF over 128 cycles), the distance five bits; the timer's 7 bits hold 127.
  With FRAC = 0 every output is as before, cycle for cycle (the integer cases of the logic bench
  and of the twin's tests unchanged). The rule and why: note "Model: fractional bandwidth at ss,
  attempts", attempt 3.
- Added logic: 81 cells at synthesis besides the modulator's (1043 against 962, the modulator
  replaced by five flip-flops, build/ctrlonly/build/sdc; the modulator brings the whole to 1510,
  build/sdc2).

## Bench

The logic bench (`benches/logic_bench.py`, bench logic) runs 71 cocotb cases of bora_ctrl on Icarus, closed
round the model's cycle-level loop at each corner's block measurements (`model/corners`), beside
a cycle-by-cycle twin of the logic (`model/bora_seq.py`). A monitor at the logic's own ports fails
any case at a REF edge with `ckoen` high and `locked` low. Twelve cases run with AR clear (FB
stopped, the loop railed slow and fast, a lone slip; N = 14 at each corner). All 47 pass
(build/i14/logic, 2026-12-22, with lol on a window that saw LKW: note "Logic: a lone slip at ff
raised no lol"). Two planted faults of the logic (`tests/faults/lock_sum_not_cleared.patch`,
`tests/faults/lock_count_near_w.patch`) are each caught by it (runs build/d2/copy_*, 2026-12-21;
with the CKOEN change, build/h1/fault2_*, 2026-12-22).

Its 24 fractional cases run the model's loop in fractional mode (the modulator's twin clocked by
the loop's FB edges, the divider's latency, the pump's offset: each corner's own `pfd.t_off`, or
0.8 ns where the corner has none measured) with NDIV, FRAC and the modulator's reset from the
logic's twin, and check the logic's P and EXT after every FB rise against the N(k) that the loop's
divider takes. Lock from reset at the architecture's fractions (15 + 0x5555, 17 + 0xFF00,
14 + 0x7F00, 16 + 0x0001 and 16 + 0x4CCD over 2^16) at each corner, at the twin's cycle, then eight
settled windows with no lol and REF low at every FB edge; reset in fractional mode; FRAC written
while off, then EN (no X on P and EXT); a pull-in
from 3 % slow whose windows count W while REF reads high (locked waits for L clean windows);
railed 0.5 % slow and fast (never locked, lol, the lock error, a search); FB stopped from reset
and while locked; refused FRAC and N; FRAC writes while locked, into integer mode too; and integer
mode with FRAC written 0 (fracen low, the modulator held in reset, P and EXT the integer decode at
every FB rise, the integer lock's cycle). All 73 cases of the bench pass, bora_sdm's two
among them (build/logic_all3, 2026-12-23): 35.5 to 44.6 CPU-seconds in all over runs on this
machine (build/logic_all, build/logic_all3), of which the fractional cases are about 11 to 14
(the rest alone 29.8 to 33.4, build/logic_intonly and build/logic_intonly2; the bench before the
fractional mode, 47 cases, 22.1, build/mainsrc/build/logic). With the search over 2W in fractional mode and
frac_last_step_choice (at tt, closed round the model's loop, every search window counted over
128 from the loop's FB edges: 14 + 0x4521/2^16 counts 128 at code 5 and keeps it, 14 +
0x6000/2^16 counts 127 at code 5 and 135 at code 6 and keeps 6, where the nearer rule keeps 5),
all 74 pass (build/logic and build/logic_full2.log of the fractional search's work, 2026-12-23):
53.8 CPU-seconds (57.0 in a run of the other 73 under a heavier load), against 36.3 for the
bench of 15a54b9 run the same day on this machine (build/logic_main of that work); the fractional cases' searches take five windows
of 128 in place of 64. The nearer rule put back in the logic and its twin together fails
frac_last_step_choice ("closed on band 5, 6 wanted"; a patched copy, build/fault_up_run of that
work). FB leads REF by 0.32 to 1.27 ns over
the settled windows at every corner with the 0.8 ns offset; in the model's loop at tt, 0.18 to
1.12 ns at N = 14 + 0x5555/2^16 with 0.65 ns, the low end of the pump's range.

## Flow

`flow/run_flow.py` runs the kit's stock OpenROAD flow on asap7 through routing (`flow/config.mk`,
`flow/bora_ctrl.sdc`; `make flow`). Synthesis at the slow Liberty, repair at the slow and fast
corners, a 5 % derate. The SDC is in ps and fF: REF at 4000 ps; FB at 1250 ps, about 25 % over
the shortest FB period of fractional mode (N(k) down to 11 with a trial band 35 % fast: 1.6 ns);
the Gray count and the synchronised inputs bounded at 1000 ps. With the modulator (bora_sdm) the
flow times two clocks: P and EXT leave the FB domain with an output delay on clk_fb that holds
them inside the divider's update window, 20 to 890 ps after FB's rise ("bora_div: update window
and latency of P and EXT"); FRAC, NDIV and the dither bit reach the modulator under a written
false path (static while it runs: every change restarts the sequence, which holds it in reset),
and REF sampled at FB's rise, with its lock-window flip-flop, is bounded at 1000 ps as the other
crossings.

Routed, `signoff sim signoff/bora.toml flow --corner tt` (build/a/sim_final, 2026-12-21):

| figure | value |
|---|---|
| worst setup slack, slow and fast | 0.133 ns (slow; fast 0.904 ns) |
| worst hold slack, slow and fast | 0.021 ns (fast; slow 0.056 ns) |
| rule errors after detailed routing | 0 |
| cells (tie cells counted; taps and fillers not) | 1294 |
| cell area | 146.4 um^2 |
| die area (30 % utilisation) | 587.1 um^2 |
| power at the TT Liberty, both clocks at 250 MHz, inputs toggling in 10 % of cycles | 0.131 mW |

With the CKOEN change and lol on LKW (`flow/run_flow.py`, build/i14/flow, 2026-12-22): setup
slack 0.169 ns (slow; fast 0.910 ns), hold slack 0.020 ns (fast; slow 0.054 ns), no rule errors,
1251 cells, 138.4 um^2 of cells, 573.6 um^2 of die, 0.149 mW.

Before FB at 1250 ps and the divider's window, with clk_fb at 1600 ps and a stand-in output
delay for P and EXT (bora_sdm instantiated, the SDC's exceptions for its crossings: note "Flow:
the modulator's crossings were timed as paths within one clock"), `signoff sim signoff/bora.toml
flow --corner tt` (build/flow1 of the control's work, 2026-12-23): setup slack 0.151 ns (slow;
fast 0.665 ns), hold slack 0.020 ns (fast; slow 0.054 ns), no rule errors, 1990 cells, 233.9
um^2 of cells, 885.5 um^2 of die, 0.352 mW.

With the modulator (bora_sdm), P and EXT selected by run_q, and FB at 1250 ps (`flow/run_flow.py`,
build/flow3 of the modulator's work, 2026-12-23, 5.4 minutes, 8.4 CPU-minutes on two threads):
setup slack 0.146 ns (slow, the modulator's second accumulator; the REF half-cycle path 0.152 ns;
fast 0.696 ns), hold slack 0.020 ns (fast; slow 0.055 ns), no rule errors, 1942 cells, 229.0 um^2
of cells, 862.8 um^2 of die, 0.343 mW (FB at 250 MHz in the power run, the modulator running). P
and EXT settle 299 ps after FB's rise at slow, 541 ps inside the window. With FRACEN's select in
place of run_q's the same flow read 0.144 ns, 1992 cells (build/flow2 of the modulator's work).
With the as-built divider's window (settled within 222 ps) it missed setup by 113 ps at slow
(build/flow1 of the modulator's work; note "Flow: P and EXT missed the as-built divider's window by
113 ps at slow").

With the fractional search over 2W (the count 9 bits, the last step's rule, a relock's whole
search) and the count's second flip-flop on REF's rising edge (`flow/run_flow.py`, build/flow of
the fractional search's work, 2026-12-23, 7.7 minutes, 12.0 CPU-minutes on two threads beside
other runs): setup slack 0.193 ns (slow; fast 0.688 ns), hold slack 0.019 ns (fast; slow 0.054
ns), no rule errors, 2117 cells, 246.4 um^2 of cells, 945.9 um^2 of die, 0.385 mW. With the
second flip-flop still on REF's falling edge the same flow read 0.064 ns at slow, 2094 cells
(build/flow_prev of that work; note "Flow: the count one bit wider missed setup on its
half-cycle path at slow"). At synthesis (the SDC check's netlist) the logic maps to 1670 cells
against 1459 for 15a54b9 and 1526 for 15a54b9 with the second flip-flop moved alone
(build/sdc, build/sdc_main, build/sdc_ms of that work); the count's ninth bit takes about 60 of
them (1610 with an 8-bit count, build/sdc_cw, which would hold FB up to twice REF over 128
cycles). Judging the count on one scale in both modes (twice the count in integer mode,
against 128) mapped to 1683 and was not kept (build/sdc_x).

The SDC's own test (`flow/sdc_check.py`, about 25 CPU-seconds with the modulator) synthesises the logic with the
flow and times the netlist against the SDC before placement, clocks ideal: it fails on a negative
setup slack, an unconstrained endpoint or a clock missing. It catches the planted SDC fault
(clk_fb's period in ns): slack -0.647 ns slow, -0.335 ns fast (build/i14/sdcfault). On the
product it reads 0.051 ns slow and 0.755 ns fast (build/i14/sdc): the REF domain's half-cycle
path is tight before the flow's repair, so an RTL change that lengthens it shows here first.
With the modulator and FB at 1250 ps it reads 0.049 ns slow and 0.710 ns fast (build/sdc4), and
the planted fault, now clk_fb's period written 1.25, -1.056 ns slow and -0.532 ns fast (on a
patched copy, build/sdcfault, 2026-12-23). With the fractional search over 2W it read -0.129 ns at slow, and with
the count's second flip-flop on REF's rising edge 0.227 ns slow (the modulator's accumulator on
FB now its worst path) and 0.700 ns fast, 20 CPU-seconds (build/sdc of the fractional search's
work, 2026-12-23); the planted fault was not run again.

The worst setup path runs from the Gray count's second sampling flip-flop (REF's falling edge)
through the Gray-to-binary chain and the subtraction into the rising-edge logic, about 45 cells
in half a REF period (note "Flow: the count's half-cycle path had 86 ps of setup slack at slow").

## Notes

- "Flow: the modulator's crossings were timed as paths within one clock"
- "Flow: the count one bit wider missed setup on its half-cycle path at slow"
- "Logic bench: a case that built a second harness on the same logic ran two reference clocks"
- "Model: the band plan judged each count at its floor, the logic reads one over too"
- "Logic bench: a refused-FRAC case ran its fractional loop with no pump offset"
- "Logic: P and EXT unknown after EN with FRAC set and the ring stopped"

- "Logic: bora_ctrl maps to more cells than the 500 that the budget allows"
- "Logic: a relock search cannot start its first count after S0"
- "Logic bench: FB held at exactly one count off W read W in one window"
- "Logic bench: a relock case took the first lock's cycle as the relock's"
- "Logic: CKOEN stayed high in WAIT_LOCK after a persistent error with AR clear"
- "Logic: a lone slip at ff raised no lol"
- "Logic bench: a railed-fast case at ff locked again with the ring held 0.5 % over at VDD"
- "Logic twin tests: the slip test's lol came from a skipped sample, not its slip"
- "Flow: the Gray count's bound missed half its registers"
- "Flow: a bound on an asynchronous input left its synchroniser untimed"
- "Flow: the count's half-cycle path had 86 ps of setup slack at slow"
- "Flow: the routed run costs 12 to 15 CPU-minutes"
- "Flow: P and EXT missed the as-built divider's window by 113 ps at slow"
- "Logic: the modulator's chained accumulators missed clk_fb's 1250 ps by 548 ps"
