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

**Fix.** The fourth cell is bora_div23h, a copy of the cell whose F input stage takes a HOLD
input: xf = NOT(OUT + M P + HOLD). While the retimed EXT is high it rests with OUT low and MODOUT
low, the state in which a four-cell cycle leaves it at FB's rise once its MODOUT falls; EXT from
the register releases it one VCO period before FB, before its first edge of the cycle. With the
register of the note "Divider: P and EXT had to change within one VCO period of FB's rise" the
same sequence counted right at 15 ps and 2300 ps after FB (build/n1/early, build/n1/late).
