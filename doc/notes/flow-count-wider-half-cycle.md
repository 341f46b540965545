# Flow: the count one bit wider missed setup on its half-cycle path at slow

**Failure.** With the fractional search counting over 2W (the count 9 bits wide, the window's
judgement against 64 or 128), the SDC check (`flow/sdc_check.py`, build/sdc of the fractional
search's work, 2026-12-23) read a setup slack of -0.129 ns at slow before placement (0.680 ns
fast), against 0.049 ns before; the routed flow repaired it to 0.064 ns at slow
(`flow/run_flow.py`, build/flow_prev of that work), 82 ps under the 0.146 ns before. The worst
path runs from gs2 (REF's falling edge) through the Gray-to-binary chain, now eight XORs, the
window's 9-bit subtraction, the distance and the last step's choice into the sequencer's
registers on REF's rising edge, in half a REF period.

**Cause.** The count's second flip-flop took REF's falling edge, so everything after it had 2 ns
(note "Flow: the count's half-cycle path had 86 ps of setup slack at slow"); one more bit of the
chain and the subtraction and the fractional window's comparisons took the rest. Writing the
Gray-to-binary conversion in log2 levels did not help: synthesis laid it out as a chain again
(-0.225 ns, build/sdc of the same work).

**Fix.** The count's second flip-flop (gs2) takes REF's rising edge, as that note left open: at
every rising edge it holds the same falling-edge sample as before (the first flip-flop still
samples the Gray count in the middle of a REF period), so the logic and its twin are unchanged
cycle for cycle, and the chain, the subtraction and the judgement get a whole period. The
synchroniser's second stage has half a REF period, 2 ns, to settle in place of 4 ns. The SDC
check reads 0.227 ns at slow (the modulator's accumulator on FB, 1250 ps, is now its worst path)
and 0.700 ns at fast.
