# Logic: the modulator's chained accumulators missed clk_fb's 1250 ps by 548 ps

**Failure.** The first bora_sdm, each accumulator adding the new sum of the one before and N(k)
decoded from the same rise's carries, had a worst setup slack of -548 ps at the slow Liberty
into p (the kit's synthesis of the modulator alone at clk_fb 1250 ps, ideal clocks, no wires;
build/sdmflow, whose log the fixed version's overwrote). The path ran through all three 16-bit
carry chains, then the sum of six carries and ndiv: about 1.75 ns.

**Cause.** One carry chain is about 0.8 ns at slow; chained, the three ripple one after another,
and the carry sum behind them adds about 0.45 ns.

**Fix.** The second and third stages add the sum that the stage before registered at the rise
before, and the carries are registered and aligned (the first's three rises, the second's one
and two, the third's one to three), so N(k) is the chained form's N three rises later, the same
sequence after three more rises of ndiv. The twin takes the same registers (model.bora_sdm.FILL
counts the three rises). Worst setup slack between flip-flops +285 ps, 517 cells against 488
(the same run, build/sdmflow).
