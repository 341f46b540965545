# bora_div: the feedback divider

Divides the ring's output by N = 11 to 22: N = 14 to 18 in integer mode, N(k) from the modulator
in fractional mode, a new N every FB period. A chain of four 2/3 cells ([bora_div23](bora_div23.md)
three times, then [bora_div23h](bora_div23h.md)), and a register of static latches
([bora_divlat](bora_divlat.md)) that retimes P and EXT. Netlist: `spice/bora_div.sp`, a level:
it includes no cells, and the bench includes the leaf cells.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| CLK | in | the ring's output (OUT of bora_vco) |
| P3..P0 | in | the division code P, from the logic's FB-domain flip-flops; P3 must be 0 |
| EXT | in | high: the chain ends at cell 2 (N = 8 + P, 11 to 15); low: four cells (N = 16 + P) |
| FB | out | to the PFD and the logic: one pulse every N CLK cycles; only its rising edge is used |

P and EXT that the logic registers at FB rise k set the FB period from rise k + 1 to k + 2, and
may change anywhere from FB's rise to 7.5 VCO periods after it (the page
[update window and latency](div_window.md)).

## How it works

```
 CLK -> [cell 0] -OUT-> [cell 1] -OUT-> [cell 2] -OUT-> [cell 3, held while EXT]
          pr0 ^MODIN      pr1 ^ mi0      pr2 ^ mi1        P3  ^ MODIN = VDD
  FB <- MODOUT+ <--MODOUT-----+ <--MODOUT----+ <--MODOUT------+  (mo3)
                                        |
             P2..P0 -> latches open while mi1 is low -> pr2..pr0
             EXT -> flip-flop on mi1's rise -> HOLD of cell 3
```

- N = 2^n + P. With EXT low, n = 4 and N = 16 + 4 P2 + 2 P1 + P0 (P3 = 0). With EXT high, cell 3
  is held with its OUT low and its MODOUT high, so cell 2's MODIN stays high and cell 2 ends the
  chain: n = 3 and N = 8 + P.
- The held state is the one in which a four-cell cycle leaves cell 3 from its MODOUT's rise to
  its next rising edge, across FB's rise; let go before that edge, cell 3 goes on as if it had
  never stopped, whatever the length of the EXT run (the design review's FN1).
- Each cell reads its P at the end of its MODOUT pulse, just after FB's rise, and cell 2 reads
  its MODIN all through its MODOUT pulse. cell 2's MODOUT (mi1) rises once a chain cycle, about
  three VCO periods before FB, and falls only after the cycle's reads. So P2..P0 pass latches
  open while mi1 is low, and EXT a flip-flop that mi1's rise clocks: it moves between cell 3's
  last edge of one cycle and its first of the next. P and EXT from the logic may then change
  anywhere in the period before mi1's rise (the review's M2).
- FB is cell 0's MODOUT. It rises one cell delay after a rising CLK edge, once every N CLK
  cycles, and stays high for one CLK period. Cell 0 retimes it, so its edge carries no ripple
  delay of the slower cells, and CLK to FB is the same for every N. Nothing new loads FB or
  mi0; the register adds one gate on mi1.
- The behavioural views (`spice/behav/`) have no bora_div23h or bora_divlat: with `--behav` the
  loop bench takes them as transistors.

## Measured

Runs of 2026-12-20, at 4 GHz (build/dev/div/final/at4g_*; delay run build/dev/div/final/delay_tt_40):

| figure | tt | ss | ff |
|---|---|---|---|
| CLK to FB (ps), every N | 26.3 | 36.0 | 19.5 |
| FB duty cycle at N = 16 | 6.28 % | | |

With the register and the held last cell (P and EXT static; the model bench, `signoff sim
signoff/bora.toml model --corner <c> -j 1`, build/model_tt_f, model_ss_f, model_ff_f, 2026-12-23): CLK
to FB at 4 GHz, N = 16, 26.18, 35.91 and 19.52 ps at tt, ss and ff (26.18, 35.91 and 19.53 in
the CI run of commit 9097620); highest correct input frequency over the ring's top, least of
-40, 40 and 125 C and N = 14 to 18 (row divider_speed): 240.4, 191.4 and 288.0 % (242.0, 191.4
and 293.0 before; the searches step by 2 %). Every other figure of the model bench is as in that
CI run. `benches/divider_check.py` at tt: N = 14 to 18 divide at 1.1 x the ring's top at -40, 40
and 125 C (build/divider_check_tt_f).

From rest (every node at 0 V) at N = 16, tt, 4 GHz, FB's first rises come at the same CLK
cycles as the divider's before the register, 14.15, 30.15, 46.15 and 62.15 periods in
(build/start/n16 against build/f1/half, the divider alone; the loop decks were not rerun).

Under a changing N: the row frac_divider and the update window (page [update window and
latency](div_window.md)).

Devices: 3 x 26 in bora_div23, 30 in bora_div23h, 5 x 8 in the latches and 6 at this level, 154
in all (110 as built for integer mode only). The loop's transistor runs pay for each one: a
10 ns slice of the loop deck at tt (`benches/cost_bench.py`) took 18.6 and 16.7 CPU-s with the
register against 16.3 and 15.2 without, run in turn on a loaded machine (build/costcmp; the same
2552 time points), about 11 % more, as the deck's 433 devices then (435 now) against 391.

Simulation cost: a 4 GHz transient of one bora_div alone at a 2 ps step took 0.67 s of wall time
per ns (build/dev/div/final/delay_tt_40: 48 ns in 32 s); five instances in one deck took 1.03 s
per ns each (build/dev/div/final/at4g_tt: 54 ns in 279 s).

## Failures met

- [Divider: charge sharing in the F flip-flop's input stage](../notes/div-charge-sharing.md)
- [Divider: lvt dynamic nodes leaked at 125 C with a 0.5 GHz input](../notes/div-leakage.md)
- [Model bench: the divider's edge searches ran every test to its end](../notes/model-divider-search-cost.md)
- [Divider: the fourth cell re-entered the chain out of phase after an odd run of EXT cycles](../notes/div-fourth-cell-phase.md)
- [Divider: P and EXT had to change within one VCO period of FB's rise](../notes/div-update-window.md)
