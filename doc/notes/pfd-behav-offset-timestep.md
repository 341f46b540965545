# bora_pfd behavioural view: the offset's end on the PFD's reset stopped the run

**Failure.** The charge-curve run with the behavioural PFD and pump stopped on "timestep too
small" at 25.04 ns (node bfbi) with the offset pulse at 1 ns, at 25.08 ns (node brefi) with
1.04 ns, tt's measurement (build/d1/behav_tt).

**Cause.** At the bench's -1 ns point the offset pulse ended within a few ps of REF's edge (1 ns)
or of the PFD's reset (1.04 ns): two digital events at once in the mixed run.

**Fix.** The view's pulse is 1.1 ns, off the bench's 0.25 ns grid of errors; the run went through
and read t_off 1111.5 ps (build/d1/behav_tt). The view is for the loop bench's behavioural runs;
the model takes the transistor cell's measured t_off.
