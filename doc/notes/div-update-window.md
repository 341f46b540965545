# Divider: P and EXT had to change within one VCO period of FB's rise

**Failure.** The divider as built (same runs as the note "Divider: the fourth cell re-entered the
chain out of phase after an odd run of EXT cycles"), with every change of P and EXT a fixed delay
after FB's rise: at half a VCO period only FN1's periods miscounted (build/f1/half); at one VCO
period the first EXT cycle of each run counted 12 for 15 and the next four-cell cycle 9 or 17
(build/f1/t250, 10 of 17); at two and four VCO periods the first EXT cycle counted 8
(build/f1/t500, build/f1/t1000, 10 of 17 each). The design review's finding M2. The logic's
outputs, registered on FB behind its clock tree, cannot promise less than a VCO period.

**Cause.** The cells read P just after FB's rise, each at the end of its MODOUT pulse: P0 at the
CLK edge that ends FB, P1 to P3 up to about four VCO periods later; cell 2 reads EXT (its MODIN)
all through its MODOUT pulse, which spans FB's rise, and again at each of its evaluations in the
period. A change after half a VCO period reached some cells in the period it was meant for and
others one period late, and EXT falling while cell 2's MODOUT was high cut that pulse, cell 1's
and FB short (build/f1/half, FB rise 5: mi1 and mi0 fell 0.6 VCO periods after FB's rise).

**Fix.** P and EXT are retimed inside the divider at the rise of cell 2's MODOUT (mi1), which
comes once a chain cycle, about three VCO periods before FB in either mode, and falls only after
the cells have read the cycle's P. P2..P0 pass latches open while mi1 is low; EXT passes a
flip-flop that mi1's rise clocks, into the fourth cell's hold (note "Divider: the fourth cell
re-entered the chain out of phase after an odd run of EXT cycles"). P and EXT that the logic
registers at FB rise k set the period from FB rise k + 1 to k + 2, and may change anywhere from
FB's rise to about three VCO periods before the next. A first version sampled at the rise of cell
1's MODOUT with five static flip-flops (build/n1: right at 15 ps and 2300 ps after FB at tt,
4 GHz) and was dropped for its 100 devices; the loop's transistor runs pay for every device of
the divider.
