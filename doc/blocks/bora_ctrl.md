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
  c - W must stay in -1..1; a sum of two or more, or P = 4 unsettled windows in a row, is a loss
  of lock, and with CTRL.AR a relock search at c - 1, c and c + 1.
- Reset is asserted at once and released in step with REF through two flip-flops; LKW is
  sampled on REF's falling edge through two flip-flops.

## Bench

The logic bench (`benches/logic_bench.py`, bench logic) runs 35 cocotb cases on Icarus, closed
round the model's cycle-level loop at each corner's block measurements (`model/corners`), beside
a cycle-by-cycle twin of the logic (`model/bora_seq.py`). Two planted faults of the logic
(`tests/faults/lock_sum_not_cleared.patch`, `tests/faults/lock_count_near_w.patch`) are each
caught by it (runs build/d2/copy_*, 2026-12-21).

## Flow

`flow/run_flow.py` runs the kit's stock OpenROAD flow on asap7 through routing (`flow/config.mk`,
`flow/bora_ctrl.sdc`; `make flow`). Synthesis at the slow Liberty, repair at the slow and fast
corners, a 5 % derate. The SDC is in ps and fF: REF at 4000 ps; FB at 1600 ps, 25 % over the
divided ring's fastest (about 7 GHz / 14); the Gray count and the synchronised inputs bounded at
1000 ps.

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

The worst setup path runs from the Gray count's second sampling flip-flop (REF's falling edge)
through the Gray-to-binary chain and the subtraction into the rising-edge logic, about 45 cells
in half a REF period (note "Flow: the count's half-cycle path had 86 ps of setup slack at slow").

## Notes

- "Logic: bora_ctrl maps to more cells than the 500 that the budget allows"
- "Logic: a relock search cannot start its first count after S0"
- "Logic bench: FB held at exactly one count off W read W in one window"
- "Logic bench: a relock case took the first lock's cycle as the relock's"
- "Flow: the Gray count's bound missed half its registers"
- "Flow: a bound on an asynchronous input left its synchroniser untimed"
- "Flow: the count's half-cycle path had 86 ps of setup slack at slow"
- "Flow: the routed run costs 12 to 15 CPU-minutes"
