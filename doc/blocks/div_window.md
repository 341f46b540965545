# bora_div: update window and latency of P and EXT

What the logic (bora_sdm, bora_ctrl) and the model's loop take from the divider. Figures name
their runs; this page is kept up to date as the divider bench and the window runs land.

## Latency

P3..P0 and EXT that the logic registers at FB rise k set the count of the FB period from FB rise
k + 1 to FB rise k + 2: a latency of one FB period, the same for every N(k) in 11..22 and for any
change inside the window. (The divider samples P and EXT together at the rise of cell 1's MODOUT,
one VCO period before each FB rise, and the cells read them just after that FB rise.)

In integer mode (P and EXT static) the divider counts N as before.

## Window

P and EXT may change anywhere from FB's rise to the register's sampling instant less its setup:
about N - 1 VCO periods after FB's rise, N being the count of the FB period in which they change.
The shortest period (N = 11) sets the bound. Design value, which the divider bench drives at its
two edges: **from 20 ps to 9 VCO periods after FB's rise** (1.07 ns at the fastest clock that
the bench uses, 8.39 GHz: 1.1 x the ring's top at ff, -40 C).

First figures (tt, 25 C, 4 GHz clock through a clock driver, changes from a source that FB
clocks, 20 ps edges, a sequence of 23 periods with N from 11 to 22 and EXT runs of 1, 2 and 3):

| change after FB's rise | miscounted periods | run |
|---|---|---|
| 15 ps | 0 | build/n1/early |
| 2300 ps (9.2 VCO periods) | 0 | build/n1/late |

The window at each corner and temperature (bisection runs) follows.
