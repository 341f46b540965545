# Oscillator bench: ngspice stalled on PWL breakpoints

**Failure.** The stepped band-table transient (trim code and VCTRL stepped by PWL sources inside
one run) aborted with "Timestep too small; time = 2.0381e-08, timestep = 2.5e-24: trouble with
node vtr1#branch" (build/dev/ring/osc_tt/bands_tp40, 2026-12-20). The abort followed the
breakpoint exactly: shifting that one PWL corner by 0.07 ps let the run pass, by +4 ps it failed
at the new time; gear integration, a 1 ps print step, no maximum step, and DC instead of PWL for the
constant sources all failed the same way.

**Cause.** Not found in full; the stall comes from how ngspice handles the PWL breakpoint at
that point of the ring's cycle. The circuit itself was sane there (all nodes inside the rails).

**Fix.** bora/oscsim.py drives TRIM, VCTRL and VDD with behavioural sources made of tanh steps
(time constant 5 ps, 20 ps from one level to the next), which set no breakpoints, with step
boundaries on a whole-picosecond grid. The same deck then ran through (all band runs since).

**Second stall, same bench.** With the smooth sources, the band run at ff, -40 C still stopped
("timestep too small ... node xosc.xb.enb", time 21.307 ns: build/dev/ring/osc_ff/bands_tm40,
2026-12-20) at the middle of the code step 1 to 2, where TRIM1 turns a 100-fin switch on and
TRIM0 one off within 20 ps and node s1 fell 0.33 V in about 4 ps. A stronger enable inverter
(enb is only where ngspice reported it) and itl4 = 100 did not help; gear integration and a
100 ps move of the trim bits each ran through. Fix: the trim bits move in 100 ps (RAMP_TRIM in
bora/oscsim.py); VCTRL and VDD keep 20 ps. A code step is followed by 0.8 ns of settling anyway.
