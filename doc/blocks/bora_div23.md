# bora_div23: the 2/3 divider cell

A true-single-phase (TSPC) 2/3 cell, copied three times in [bora_div](bora_div.md) (after
Vaucher's chain of 2/3 cells); the fourth cell is its copy with a hold,
[bora_div23h](bora_div23h.md). Netlist: `spice/bora_div23.sp`; behavioural view with the same
ports: `spice/behav/bora_div23.sp`.

## Ports

| port | direction | what |
|---|---|---|
| VDD, VSS | supply | 0.7 V ± 5 % |
| CLK | in | the input clock (the ring, or the previous cell's OUT) |
| MODIN | in | from the next (slower) cell's MODOUT, or VDD for the last cell |
| P | in | static: high, divide by 3 once a chain cycle |
| OUT | out | CLK divided by 2 or 3: the next cell's clock |
| MODOUT | out | high for one CLK cycle once a chain cycle: the previous cell's MODIN, or FB |

## How it works

Two flip-flops clocked on the rising CLK edge (k counts CLK cycles):

- F[k+1] = NOT(F[k] + M[k] P); OUT = F. It divides by 2, or by 3 when M P holds F low once more.
- M[k+1] = MODIN[k] F[k]; MODOUT = M, high for one CLK cycle once a chain cycle.

MODIN comes from the next cell, whose clock is OUT. It changes a cell delay after OUT rises, in a
cycle where F was low before the edge, so it is never sampled while it moves. A behavioural run
of these equations (build/dev/div/logic_check.py) gave N = 14 to 18 from 20 random start states.

Both flip-flops are TSPC (Yuan and Svensson): a clocked input stage (a gate with a PMOS in series,
transparent while CLK is low), a precharged NMOS stage and a clocked output stage.

- The F flip-flop carries its logic in the input stage, xf = NOT(F + M P), so OUT comes straight
  from the output stage, with no inverter in the divide-by-2 loop. OUT never holds high across an
  edge (F is high one cycle at a time), so the precharged node's fall at the rising edge cannot
  glitch it.
- In the swallow branch the static P sits next to xf, and M next to VSS: with P low, xf never
  meets the inner node (the other order let its charge lift xf when M rose).
- The M flip-flop samples F and gates MODIN in its output stage, mb = NOT(ym MODIN). MODIN moves
  only while ym is low. An inverter gives MODOUT.

## Sizes

- Every device is rvt. A TSPC stage holds its output by charge for half a clock period, and the
  later cells are clocked at a quarter and an eighth of the input rate. At ss, 125 C an lvt cell
  leaked enough to stop dividing at a 0.5 GHz input. An rvt fin there leaks 1.1 nA (P) and
  0.32 nA (N), about six times less than lvt, and still gives 36 uA (N) and 32 uA (P) at 0.7 V,
  tt (build/dev/div/char_ss/leak, char_tt/leak).
- The cell is copied four times, and its first instance loads the ring's output, so every device
  is as small as the speed asks: the clocked devices of the divide-by-2 loop and the outputs carry
  2 fins, the rest 1. l = 20 nm, where the models are fitted.
- The MODOUT inverter has 2 fins: FB's 20-80 % rise into 1 fF is 14 ps at tt and 21 ps at ss
  (build/dev/div/final/at4g_tt, at4g_ss); 1 fin gave 19 ps at tt with lvt devices.

## Measured

Runs of 2026-12-20 (build/dev/div/final):

| figure | value |
|---|---|
| CLK load | 0.45 fF at tt (12 fins; 0.40 at ss, 0.54 at ff) |
| highest input at which the chain divides correctly | 23.1 GHz at tt, 25 C; 16.4 GHz at ss, 125 C |
| power of the chain at 4 GHz | 6 uW |
| devices | 26 |

## Behavioural view

Three XSPICE flip-flops on each rising CLK edge: q <- !q & !s (OUT = q), s <- q & MODIN & P (swallow
one input cycle), mo <- q & MODIN (MODOUT). Every XSPICE delay is set (the default is 1 ns): CLK to
MODOUT is about 26 ps, as the transistor cell's CLK-to-FB delay at tt.

## Failures met

- [Divider: charge sharing in the F flip-flop's input stage](../notes/div-charge-sharing.md)
- [Divider: lvt dynamic nodes leaked at 125 C with a 0.5 GHz input](../notes/div-leakage.md)
