# Bias: VPRE from separate DC or transient runs did not converge reliably

**Failure.** VPRE at each code was first taken from 16 operating points of the bias alone with
VCTRL tied to VPRE (alter the trim sources, `op`). Every point needed gmin stepping and one met
"singular matrix: check node n.xb.ndp1#di" (build/dev/ring/osc_tt/vpre_tp40, 2026-12-20), which
voids the run. A transient of the bias alone with the same tie, stepping the codes, stalled
("timestep too small ... node vctrl", build/dev/ring/x/vp/v1) unless its step was 1 ps, and then
cost 12 s for 48 ns.

**Cause.** The tie VCTRL = VPRE closes a second, weak, positive loop (more VCTRL, less control
current, less replica drop) around the replica and its shunt loop; the operating point is
poorly conditioned from a cold start.

**Fix.** No separate run: the band-table transient already holds each code at three VCTRL
points and records VPRE (unloaded, as in the search before the preset switch closes) and I_BCP.
VPRE at VCTRL = VPRE is the fixed point of the line through those three points
(bora.oscsim.vpre_fixed_point; the slope is small, and a slope of 0.9 or more is refused).
