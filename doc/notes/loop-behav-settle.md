# Loop bench: the behavioural settling run from VPRE stopped, and cost more than transistors

**Failure.** The settling run closed from VPRE with the ring and divider behavioural (the views
of spice/behav/ with the bias, the stage's node capacitance and the divider's delay fitted to the
corner's own ring runs: frequency within 0.12 %, Kvco 2 % high, divider delay within 0.5 ps at tt,
build/e/loop4_tt/behav/behav_ring1), the other blocks transistors, stopped on "timestep too small"
at 610 ns with trapezoidal integration (build/e/loop_tt/behav/behav_loop) and at 274 ns with gear
(build/e/loop3_tt/behav/behav_loop); with every block behavioural it stopped at 14 ns
(build/e/loop2_tt/behav/behav_loop). With the divider view's input threshold given 10 % of VDD of
hysteresis it ran on, but was stopped unfinished after 22.7 CPU-minutes (build/e/loop4_tt).
The same 105 ns of the loop deck from rest took 286 CPU-seconds with the fitted behavioural ring
and divider (gear) and 216 with transistors, run one after the other on the same machine
(build/e/cost_tt/b/cost_behav, build/e/cost_tt/cost_trans).

**Cause.** The behavioural ring's sharp steering keeps the step short (its period scatters by
about 1 ps on the 4 ps step: build/e/loop2_tt/behav/behav_ring1), so it saves no time; the stops
came from the mixed event-driven and analog deck (the divider view's input bridge has no
hysteresis), as in note 'Loop run stopped on "timestep too small"'.

**Fix.** None in the bench: the way out saves no CPU here. The bench runs ten transistor cycles
from VPRE and the transistor loop from the lock point at every corner; the settling from VPRE is
the transistor run of note "Loop bench: the transistor loop closed from VPRE does not fit the
bench's budget" (build/e/exp/vpre_tt, tt only); `--behav-settle` keeps the behavioural run for
design work outside signoff.
