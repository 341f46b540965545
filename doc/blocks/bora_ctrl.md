# bora_ctrl: the control logic

Starts the loop from reset, searches the band, closes the loop, detects lock and loss of lock,
gates the output clock, and holds a small register block. Synthesisable SystemVerilog:
`rtl/bora_pkg.sv` (parameters, register map) and `rtl/bora_ctrl.sv`. Its ports, registers and
sequence are in the [datasheet](../datasheet.md), sections 3 and 4.

## How it works

- One clock domain, REF's, for every register but the FB counter.
- The FB counter counts FB's rising edges in Gray code; REF's falling edge samples it through two
  flip-flops, so a count is read in the middle of a REF period.
- The sequencer: OFF, BIAS (wait B with PRE high), SEARCH (binary over the trim bits, then one
  count at c + 1), CLOSE, WAIT_LOCK, LOCKED. A count of a window of W = 64 REF cycles is judged
  against W.
- Lock: L = 2 windows in a row that count exactly W with LKW low. While locked, the running sum of
  c - W must stay in -1..1; lol rises on a sum nonzero at two window ends or on a window that saw
  LKW (a slip won back inside one window); a sum of two or more, or P = 4 unsettled windows in a row, is a loss
  of lock, and with CTRL.AR a relock search at c - 1, c and c + 1; with AR clear the logic waits
  in WAIT_LOCK, in the same band. CKOEN falls in every branch that clears `locked`.
- Reset is asserted at once and released in step with REF through two flip-flops; LKW is
  sampled on REF's falling edge through two flip-flops.

## Bench

The logic bench (`benches/logic_bench.py`, bench logic) runs 47 cocotb cases on Icarus, closed
round the model's cycle-level loop at each corner's block measurements (`model/corners`), beside
a cycle-by-cycle twin of the logic (`model/bora_seq.py`). A monitor at the logic's own ports fails
any case at a REF edge with `ckoen` high and `locked` low. Twelve cases run with AR clear (FB
stopped, the loop railed slow and fast, a lone slip; N = 14 at each corner). All 47 pass
(build/i14/logic, 2026-12-22, with lol on a window that saw LKW: note "Logic: a lone slip at ff
raised no lol"). Two planted faults of the logic (`tests/faults/lock_sum_not_cleared.patch`,
`tests/faults/lock_count_near_w.patch`) are each caught by it (runs build/d2/copy_*, 2026-12-21;
with the CKOEN change, build/h1/fault2_*, 2026-12-22).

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

With the modulator (bora_sdm) and FB at 1250 ps (`flow/run_flow.py`, build/flow2, 2026-12-23,
8.2 minutes, 11.8 CPU-minutes on two threads): setup slack 0.144 ns (slow, the modulator's second
accumulator; the REF half-cycle path 0.151 ns; fast 0.697 ns), hold slack 0.020 ns (fast; slow
0.055 ns), no rule errors, 1992 cells, 234.8 um^2 of cells, 885.5 um^2 of die, 0.354 mW (FB at
250 MHz in the power run, the modulator running). P and EXT settle 295 ps after FB's rise at
slow, 545 ps inside the window. With the as-built divider's window (settled within 222 ps) the
same flow missed setup by 113 ps at slow (build/flow1; note "Flow: P and EXT missed the as-built
divider's window by 113 ps at slow").

The SDC's own test (`flow/sdc_check.py`, about 15 CPU-seconds) synthesises the logic with the
flow and times the netlist against the SDC before placement, clocks ideal: it fails on a negative
setup slack, an unconstrained endpoint or a clock missing. It catches the planted SDC fault
(clk_fb's period in ns): slack -0.647 ns slow, -0.335 ns fast (build/i14/sdcfault). On the
product it reads 0.051 ns slow and 0.755 ns fast (build/i14/sdc): the REF domain's half-cycle
path is tight before the flow's repair, so an RTL change that lengthens it shows here first.
With the modulator and FB at 1250 ps it reads 0.0005 ns slow and 0.710 ns fast (build/sdc2), and
the planted fault, now clk_fb's period written 1.25, -1.077 ns slow and -0.539 ns fast (on a
patched copy, build/sdcfault, 2026-12-23).

The worst setup path runs from the Gray count's second sampling flip-flop (REF's falling edge)
through the Gray-to-binary chain and the subtraction into the rising-edge logic, about 45 cells
in half a REF period (note "Flow: the count's half-cycle path had 86 ps of setup slack at slow").

## Notes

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
