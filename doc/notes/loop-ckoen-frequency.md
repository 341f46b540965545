# Loop bench: the loop waited for CKOEN's gate

**Failure.** With the filter held through the start and REF 5 ps after FB at the PFD, the loop
from its lock point still came flat only at cycle 50 at tt and ff and 80 at ss (build/l3/tt,
ff, ss): the PFD error drifted up by about 2.5 ps until CKOEN rose, stepped by +0.9 ps as it
rose, and then fell back in the loop's slow tail. At ss CKOEN rose only at the check of cycle 30.
A start at the lock point moved by the drift's 50 ppm came flat sooner (cycles 30 to 40,
build/l4) but was not settled: the static phase error read -4.5, -2.3 and -4.9 ps against
-1.9, -0.05 and -3.2 ps in the longer runs, and the step response drifted away from the model's
by its end (step_err_pct 5.3, 3.3 and 5.5 % against 2.3, 2.0 and 1.1 %).

**Cause.** The buffer's gate loads the ring: the first FB edges with the filter held at the lock
point came 4000.21 ps apart with CKOEN low and 3999.98 ps with CKOEN high, and FB's edges 0.6 ps
later (the first-FB-edges deck run by hand both ways, build/exp/ckoen). The ring runs that find
the lock point run the buffer enabled, so the loop runs 50 ppm slow at it until CKOEN rises; a
start moved for CKOEN low leaves the filter 0.06 mV off once CKOEN rises, which the slow tail then
takes out. At ss the first REF fall's LKW still held the PFD's state from FB's edges before
REF's first edge (1.0 VDD, build/l3/ss/loop), so the checks of cycles 10 and 20 read LKW high.

**Fix.** The loop starts at the ring runs' lock point (buffer running), and the first check, which
raises CKOEN, comes at REF edge 5 instead of 20, so the loop drifts for five cycles, not twenty;
the checks read LKW from the second REF fall on.
