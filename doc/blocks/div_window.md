# bora_div: update window and latency of P and EXT

What the logic (bora_sdm, bora_ctrl) and the model's loop take from the divider. Figures name
their runs; this page is kept up to date as the window runs land.

## Latency

P3..P0 and EXT that the logic registers at FB rise k set the count of the FB period from FB rise
k + 1 to FB rise k + 2: **a latency of one FB period**, the same for every N(k) in 11..22 and for
any change inside the window. The divider takes P and EXT at the rise of cell 2's MODOUT, about
three VCO periods before each FB rise, and its cells read them just after that FB rise.

In integer mode (P and EXT static) the divider counts N as before. P3 goes straight to the last
cell and must stay 0 (it is 0 for every N from 11 to 22).

## Window

P and EXT may change anywhere from FB's rise to the rise of cell 2's MODOUT before the next FB
rise, less the latches' setup: about N - 3 VCO periods after FB's rise, N being the count of the
FB period in which they change. The shortest period (N = 11) sets the bound.

Design value, which the divider bench (row frac_divider) drives at its two edges at every corner,
-40 and 125 C: **from 20 ps to 7.5 VCO periods after FB's rise**, 894 ps at the fastest clock
that the bench uses (8.39 GHz: 1.1 x the ring's top at ff, -40 C) and 1.22 ns at the slowest
(6.16 GHz, ss, 125 C). For the logic's output delay: at most 890 ps after FB's rise at the
logic's fast corner, from 0 ps (its hold) at the fast and slow corners.

First figures (tt, 25 C, 4 GHz clock through a clock driver, changes from a source that FB
clocks, 20 ps edges, a sequence of 25 periods with N from 11 to 22 and EXT runs of 1, 2 and 3):

| every change after FB's rise | miscounted periods | run |
|---|---|---|
| 15 ps | 0 | build/n2/early |
| 1900 ps (7.6 VCO periods) | 0 | build/n2/late |

The window at each corner and temperature (bisection runs) follows.
