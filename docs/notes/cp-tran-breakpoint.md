# PFD + pump transient: "timestep too small" with REF and FB edges 5 ps apart

**What failed.** The PFD + pump bench (tt, I_BCP 50 uA, code 1, FB 5 ps ahead of REF, 100 pF on
VCTRL, tmax 2 ps, .option rshunt=1e12 minbreak=1e-14) stopped at 6.995 ns, the start of FB's
falling edge: "Timestep too small ... trouble with node vi0#branch"
(build/dev/pump/final/tt/tt_ph-5, 2026-12-20). Runs with the edges 0, 10, 20, 40 and 500 ps apart
passed.

**What the runs showed.** The pump alone, driven by ideal UP and DN pulses, stops at the same
instant while an unconnected pulse source merely places a breakpoint there; without that source it
runs. Removing either output side of the pump makes it pass; removing the decoupling capacitors,
code legs, code inverters or enable devices does not. Gear integration, xmu, reltol, abstol,
vntol, gmin, itl4 and minbreak up to 10 ps do not help; chgtol=1e-16 moves the stop to the next
cycle; tmax = 1 ps runs through.
**Cause.** Not found: a breakpoint while the pump idles, in ngspice's time-step control with this
netlist. **Fix (for the pump's own benches):** the phase-error sweep runs at tmax = 1 ps.
**Open.** The loop runs near zero phase error, where REF and FB edges fall within a few ps; the
lead's loop deck may meet this stop at tmax = 2 ps.
