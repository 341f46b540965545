# Loop bench: the run stopped at ff at the first REF edge after CKOEN rose

**Failure.** The loop bench at ff stopped with "Timestep too small ... trouble with node dr_m"
(the REF driver's middle node) at 248.87 ns, the first REF edge after the check of cycle 60 had
raised CKOEN (a 20 ps step at 246.3 ns: build/e/bench_ff/loop). The deck stopped and resumed
there without raising CKOEN ran through (build/e/fftest/a.sp), and so did one that raised CKOEN
along a 100 ps step (c.sp); the whole bench with the 100 ps step stopped at the same edge again
(build/e/final_ff/loop). With a largest step of 3 ps the bench's own control ran through that
edge (build/e/fftest/d3p.sp).

**Cause.** Not found beyond this: at ff a REF edge taken at the 4 ps largest step is at the edge
of what ngspice converges on with this kit (the PFD bench stopped the same way at 3 to 5 ps:
note "PFD bench: the transient stopped on "timestep too small" above 2 ps at ff"), and what the
check and CKOEN's rise leave behind tips it.

**Fix.** At ff the loop bench's largest step is 3 ps (4 ps at tt and ss); CKOEN, a logic
signal, rises along a 100 ps step.
Later REF's source became two PULSE sources whose corners are breakpoints (note "Loop bench: the
loop run stopped at a REF edge"), and every corner runs at 4 ps.
