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
(6.16 GHz, ss, 125 C). For the flow: P and EXT must settle within 890 ps of FB's rise at the
divider's FB pin (the bound at the fastest clock), and may move as early as FB's rise itself (no
minimum beyond the logic's own clock-to-q).

First figures (tt, 25 C, 4 GHz clock through a clock driver, changes from a source that FB
clocks, 20 ps edges, a sequence of 25 periods with N from 11 to 22 and EXT runs of 1, 2 and 3):

| every change after FB's rise | miscounted periods | run |
|---|---|---|
| 15 ps | 0 | build/n2/early |
| 1900 ps (7.6 VCO periods) | 0 | build/n2/late |

Measured window at each corner and temperature (`python -m bora.divfrac --window`, design runs
outside CI, build/win/<corner>_<temp>): the divider alone, clocked at 1.1 x the ring's top at
that corner and temperature, P and EXT stepping through N = 16, 11, 16, 11, 15, 11, 22, 11, 12,
11, 20, 16 (every change lands in an N = 11 period, into each mode). First a run with the changes
at 11 ps (the earliest that the source gives after FB's rise) and 7 VCO periods in turn; then the
late edge by bisection of 7 to 9 VCO periods in five runs, every change at the tested delay. The
latest edge for a period of N is N - 11 VCO periods later than the table's.

| corner | temperature | clock (GHz) | 11 ps and 7 periods in turn | latest change that counts right | first that fails |
|---|---|---|---|---|---|
| tt | -40 C | 7.579 | 0 miscounted | 8.19 VCO periods, 1080 ps | 8.25, 1089 ps |
| tt | 125 C | 6.974 | 0 miscounted | 8.25 VCO periods, 1183 ps | 8.31, 1192 ps |
| ss | -40 C | 6.765 | 0 miscounted | 8.25 VCO periods, 1220 ps | 8.31, 1229 ps |
| ss | 125 C | 6.160 | 0 miscounted | 8.25 VCO periods, 1339 ps | 8.31, 1349 ps |
| ff | -40 C | 8.393 | 0 miscounted | 8.13 VCO periods, 968 ps | 8.19, 976 ps |
| ff | 125 C | 7.799 | 0 miscounted | 8.19 VCO periods, 1050 ps | 8.25, 1058 ps |

These runs took the revision before the last, whose register samples P and EXT in the same
latches at the same instant (the last change feeds the EXT flip-flop's second latch from an
inverter; note "Divider: the EXT flip-flop's second latch flipped the first"); the divider bench
drives the final revision at 20 ps and 7.5 VCO periods at every corner and temperature, 0
miscounted (build/fd_tt3, fd_ss3, fd_ff3).

So the window is from FB's rise (earlier is out of reach of a register that FB clocks; the
divider's own bound lies some three VCO periods before FB) to N - 2.9 VCO periods after it, and
the design value of 7.5 VCO periods leaves at least 0.6 of a period (75 ps at ff, -40 C).
The window in time grows as the ring slows: at 4.5 GHz, the fastest locked ring, 7.5 VCO periods
are 1.67 ns; the bound of 7.5 periods at 1.1 x the ring's top (894 ps at ff, -40 C) covers a
trial band running fast in the search.
