# Flow: the modulator's crossings were timed as paths within one clock

**Failure.** With bora_sdm instantiated in bora_ctrl and the SDC as it was, the SDC's own test
(`flow/sdc_check.py`, build/sdc1, 2026-12-23) failed: worst pre-route setup slack -230 ps at slow
and -121 ps at fast. The worst paths ran from FRAC's register (clk_ref) into the modulator's
first accumulator (clk_fb), timed over the 800 ps between a REF edge and the next FB edge, and
from the modulator's P and EXT flip-flops (clk_fb) to the ports p and ext, timed against
clk_ref's output delay (-206 ps).

**Cause.** The SDC knew only the Gray count, the reset's release and the asynchronous inputs as
crossings. FRAC, NDIV and the dither reach the modulator only while it is held in reset, P and
EXT come from either clock's flip-flops through a static select, and REF is sampled as data at
FB's rise (`rhi`), so none of them is a path within one clock.

**Fix.** Written exceptions in `flow/bora_ctrl.sdc` for each crossing, with clk_fb at 1250 ps
and P and EXT's output delay from the divider's update window (the SDC of the modulator's work,
taken at its merge; a first set with a stand-in output delay passed too, build/sdc2). The test
passes: 0.5 ps at slow, the count's half-cycle path gs2 into trim (50.9 ps for the logic before
the fractional mode, build/mainsrc/build/sdc_main; 52.9 ps with the modulator replaced by five
flip-flops, build/ctrlonly/build/sdc), 710 ps at fast (build/sdc3).
