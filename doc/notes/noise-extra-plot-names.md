# Noise bench: the further points' noise analyses wrote no spectra

**Failure.** The first noise deck with the bias at four more operating points stopped with
"Error: no such plot named noise5" (build/h3/dev/mnb_tt/noise/run.log), after the lock point's
two analyses had written bias.raw and pump.raw.

**Cause.** ngspice numbers its plots with one count across the plot kinds: after the op analyses
that move the bias to each point, the spectra of the third .noise were noise6, not noise5
(`setplot` listed op5, op6, noise6, noise7; build/h3/dev/mnb_tt/noisedbg).

**Fix.** Each further point's spectra are taken with `setplot previous` (the plot before the
integrated noise that .noise leaves current), named nowhere by number; the rerun wrote bias0.raw
to bias3.raw with each point's operating point within 3 % of its running ring's I_BCP
(build/h3/dev/mnb_tt2).
