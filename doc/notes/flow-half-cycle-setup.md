# Flow: the count's half-cycle path had 86 ps of setup slack at slow

**Failure.** The first routed run closed setup at the slow corner by only 86 ps (build/a/w1,
read again in build/a/t/sta_slow.log). The worst path runs from gs2 (REF's falling edge)
through the Gray-to-binary chain, the window's subtraction and the sequencer's next state into
cnting_q on REF's rising edge: about 45 cells in half a REF period (2000 ps).

**Cause.** The count is sampled on the falling edge and used on the rising edge, so that path has
half a period. Synthesis was aimed at the full period (4000 ps), and the flow's repair stopped
at its 20 ps setup margin.

**Fix.** Synthesis aims at half the period (ABC_CLOCK_PERIOD_IN_PS = 2000) and the repair at a
100 ps setup margin: 133 ps at slow (build/a/w2; the same under `signoff sim` in
build/a/sim_clean). Open: a binary copy of the count taken on the
falling edge, or a third flip-flop on the rising edge, would give this path a whole period; that
is the RTL's to choose.
