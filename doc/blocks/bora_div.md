# bora_div: the feedback divider

Divides the ring's output by N = 14 to 18 with a chain of four 2/3 cells
([bora_div23](bora_div23.md)). Netlist: `spice/bora_div.sp`, a level: it includes no cells,
and the bench includes the leaf cell bora_div23.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| CLK | in | the ring's output (OUT of bora_vco) |
| P3..P0 | in | the division code P (static) |
| EXT | in | high: the chain ends at cell 2, for N = 14 and 15 |
| FB | out | to the PFD: one pulse every N CLK cycles; only its rising edge is used |

## How it works

```
 CLK -> [cell 0] -OUT-> [cell 1] -OUT-> [cell 2] -OUT-> [cell 3]
          P0  ^MODIN      P1  ^          P2  ^            P3  ^ MODIN = VDD
  FB <- MODOUT+ <--MODOUT-----+ <--MODOUT---OR--- MODOUT -----+
                                             ^ EXT
```

- N = 2^n + P. With EXT low, n = 4 and N = 16 + 8 P3 + 4 P2 + 2 P1 + P0 (P = 0 to 2 gives 16 to
  18).
- With EXT high, cell 2's MODIN is forced high, so cell 2 ends the chain: n = 3 and
  N = 8 + 4 P2 + 2 P1 + P0 (P = 6 and 7 give 14 and 15; P3 is then ignored). Cell 3 keeps
  dividing; its output goes nowhere.
- mi2 = mo3 OR EXT is a NOR and an inverter of one rvt fin each: they switch once in N input
  cycles, and mi2 only has to settle within one period of c2.
- FB is cell 0's MODOUT. It rises one cell delay after a rising CLK edge, once every N CLK
  cycles, and stays high for one CLK period, so its duty cycle is 1/N. Cell 0 retimes it, so its
  edge carries no ripple delay of the slower cells, and CLK to FB is the same for every N.

## Measured

Runs of 2026-12-20, at 4 GHz (build/dev/div/final/at4g_*; delay run build/dev/div/final/delay_tt_40):

| figure | tt | ss | ff |
|---|---|---|---|
| CLK to FB (ps), every N | 26.3 | 36.0 | 19.5 |
| FB duty cycle at N = 16 | 6.28 % | | |

Devices: 4 x 26 in the cells and 6 at this level, 110 in all.

Simulation cost: a 4 GHz transient of one bora_div alone at a 2 ps step took 0.67 s of wall time
per ns (build/dev/div/final/delay_tt_40: 48 ns in 32 s); five instances in one deck took 1.03 s
per ns each (build/dev/div/final/at4g_tt: 54 ns in 279 s).

## Failures met

- [Divider: charge sharing in the F flip-flop's input stage](../notes/div-charge-sharing.md)
- [Divider: lvt dynamic nodes leaked at 125 C with a 0.5 GHz input](../notes/div-leakage.md)
- [Model bench: the divider's edge searches ran every test to its end](../notes/model-divider-search-cost.md)
