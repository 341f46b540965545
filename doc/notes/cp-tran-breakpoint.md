# PFD + pump transient: "timestep too small" with REF and FB edges 5 ps apart

**What failed.** The PFD + pump bench (I_BCP 50 uA, code 1, 100 pF on VCTRL, tmax 2 ps, trapezoidal,
.option rshunt=1e12 minbreak=1e-14) stops with "Timestep too small ... trouble with node
vi0#branch" (or vi1#branch, the ICP inputs' sources) when FB is 5 ps ahead of or behind REF: at
tt, 6.995 ns and 17.0 ns, the start of a falling edge of FB or REF
(build/dev/pump/final/tt/ph-5_2ps and ph+5_2ps, 2026-12-20). With the edges 0, 10, 20, 40 and
500 ps apart the same bench runs through, and with tmax = 1 ps the 5 ps cases run through too
(final/tt/tt_ph-5, tt_ph+5).

**What the runs showed** (first cell, 40/32-fin cascodes, build/dev/pump/final/tt/tt_ph-5/p*.sp):
the pump alone, driven by ideal UP and DN pulses, stops at the same instant while an unconnected
pulse source merely places a breakpoint there, and runs without that source. Removing either
output side makes it pass; removing the decoupling capacitors, the code legs, the code inverters or
the enable devices does not. Gear integration, xmu, reltol, abstol, vntol, gmin, itl4 and minbreak
up to 10 ps do not help; chgtol=1e-16 moves the stop to a later cycle.

**Cause.** Not found: Newton fails at a breakpoint while the pump idles, in ngspice's time-step
control with this netlist; gate-current multipliers set to 0 in either cell did not change it.
**Fix for the pump's own benches:** the phase-error sweep runs at tmax = 1 ps.
**Open.** The loop settles near zero phase error, where REF and FB edges fall within a few ps of
each other: the lead's loop deck at tmax = 2 ps may stop the same way.
