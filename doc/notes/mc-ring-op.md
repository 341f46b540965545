# Mismatch bench: a seed's ring run found no operating point at ff

**Failure.** At ff, -40 C the band run of seed 11 stopped before its first time point: dynamic
gmin, true gmin and source stepping all failed, every bias net read NaN, "Transient op failed,
timestep too small" (build/k/sim_ff/spec/osc_mc/ff/seed11/bands). Seeds 1 to 10 had run.

**Cause.** The ring deck starts its operating point from zero with only the ring's first two
nodes set (.ic); the OSDI models limit no step, and with seed 11's offsets Newton's first steps
left the bias's self-biased nets for NaN. More iterations and more gmin and source steps
(itl1 = 500, 100 of each) failed the same way (build/k/opfix/a).

**Fix.** A ring run that ngspice fails is run once more with the oscillator bench's node hints
for the bias (its window run's .nodeset values, as fractions of VDD) on the ring's bias
instance; with them seed 11's deck found its operating point through dynamic gmin stepping and
ran to the end (build/k/opfix/b). A second failure still fails the bench (bora/mismatch.py,
ring_points).
