# Divider: the fourth cell re-entered the chain out of phase after an odd run of EXT cycles

**Failure.** The divider as built, alone at tt, 25 C, a 4 GHz clock through a clock driver, P and
EXT from a source that FB clocks changing them half a VCO period after each FB rise: every
four-cell period that followed an odd run of EXT cycles counted 8 (N = 16, 16, 20 and 22 after runs
of one and three), and those after even runs counted right (build/f1/half: 4 of 17 periods
miscounted). The design review's finding FN1.

**Cause.** While EXT was high, cell 2 ended the chain and the fourth cell went on halving c3 with
nothing to keep it in step: it toggles once an EXT cycle, so after an odd run it stood half its
cycle away from where a four-cell cycle leaves it at FB's rise, and its MODOUT came one c3 period
early, ending the first four-cell cycle at 8.

**Fix.** The fourth cell is bora_div23h, a copy of the cell with a HOLD input that keeps its OUT
low and its MODOUT high: the state in which a four-cell cycle leaves it from its MODOUT's rise to
its next rising edge, across FB's rise. Held while EXT is high, it asks cell 2 to end every cycle
(so the OR of EXT into cell 2's MODIN is gone); let go before its next rising edge, it goes on
exactly as in a four-cell cycle. EXT reaches HOLD through a flip-flop that the rise of cell 2's
MODOUT clocks, about three VCO periods before FB, which lies after cell 3's last edge of one
cycle and before its first of the next (note "Divider: P and EXT had to change within one VCO
period of FB's rise"). The first version held the cell with MODOUT low and kept the OR; it needed
EXT to cell 2 later than the hold (an extra latch) and was dropped for the device count that the
loop's runs pay (build/n1). With the hold, the same sequence counted right (build/n2).
