# PFD bench: the charge-curve run read the offset as 5 ns

**Failure.** The first charge-curve run with FRACEN high (bora.pfd --frac at tt) read a charge a
cycle of 124.6 fC at a 2 ns FB lead, rising to 196 fC, where about -40 fC was due: every cycle's
FB edge was paired with the REF edge before it, as if REF led by 4 ns less the FB lead
(build/d1/frac_tt, first run).

**Cause.** The run started with its first FB edge at time zero, ahead of REF's first edge, while
the supply and the drivers came up from rest: the PFD missed it, took REF's first edge alone and
from then on saw FB one cycle late.

**Fix.** The run's first cycle is at zero error (REF and FB together, 1 ns after the start), the
second near the balance, then the sweep; edges in the first 0.5 ns are not read (the behavioural
view's drivers crossed VDD/2 at 1 ps). The rerun read 1039.6 ps at tt, 1369.3 ps at ss and
752.2 ps at ff (build/d1/frac_tt, frac_ss, frac_ff).
