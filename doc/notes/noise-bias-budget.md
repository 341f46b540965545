# Noise: the bias alone is over its jitter line (ESTIMATE)

**Failure.** benches/bias_noise.py (2026-12-20; .noise of bora_vco_bias with the stages' gates,
the pump and the wire loads as its loads, converted with the ring's measured sensitivities and
passed through the loop's |1 - H|^2) estimates the bias's share of the random jitter, 10 kHz to
125 MHz at 4 GHz, as 3.86 ps rms at tt (build/dev/settle/noise_tt), 5.03 ps at ss
(build/dev/settle/noise_ss) and 2.79 ps at ff (build/dev/settle/noise_ff). The architecture's line
for the bias is 3 ps at ss; at ss the bias alone fills the 5 ps row, with nothing left for the
ring, the pump, R1, the divider and the buffer.

**Cause.** The noise is mostly white: the fractional-frequency floor is 3.0e-8 /sqrt(Hz) at tt
and 3.4e-8 at ss (100 MHz), which alone gives 3.59 ps (tt) and 4.55 ps (ss); flicker adds the
rest. The loop removes it only below a few MHz: the integral of |1 - H|^2 / f^2 over the band is
1/(1.79 MHz) at tt and 1/(1.42 MHz) at ss. By device, as shares of the jitter variance (tt / ss):
the core's Vgs device N1 21 / 29 % and its load Npb 15 / 18 % (N1 runs at Npb's small current,
about 5 % of I_ring by the comment in spice/bora_vco_bias.sp, so its gm is small and its noise
voltage, which Ra turns into core current, is large); the VP half-current branch Nmn1, Nmn2,
Ndp1, Ndp2 25 / 22 %; the VN diode stack Ndn1, Ndn2 16 / 12 %; the core's mirror Npa, Npc
18 / 13 %; the resistors under 3 % each.

**Fix.** None applied: the bias is another task's cell, and it must change. What the same runs
say about the ways out (computed from the runs' spectra with the bench's loop equations, not run
as circuits): the pump code does not help enough within the bandwidth row: k = 1.25 gives 4.56 ps
at ss but 8.15 MHz at tt and 9.1 MHz at ff (row: 3 to 8 MHz). N1's current (Npb) and the VP
branch's current are the levers on about 70 % of the variance at ss: thermal noise relative to
the current falls as the current rises, so raising Npb's share and running the VP branch at full
current (not half) are the candidates, to be weighed against the core's supply and temperature
behaviour (note "Bias: a denser core device made the core follow VDD") and the 3.5 mW ring-and-bias budget.
