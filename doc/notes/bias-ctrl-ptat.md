# Bias: a stronger control PMOS doubled the temperature drift

**Failure.** To widen the bands (more overlap at ss), the control PMOS went from 80 to 110 fins
and Rd from 750 to 560 ohm: |Kvco| rose from about 3 to 4.5 GHz/V at tt. The frequency drift at
the lock points over -40 to 125 C (fixed code and VCTRL) rose from 1.7 to 4.4 % at tt and from
2.3 to 5.9 % at ff (osc bench runs build/dev/ring/osc_tt, osc_ff with a 1.9 kohm sink from VN
added to re-centre the codes, 2026-12-20; the folders were reused since). Making the core's Vgs
device less dense (N1 8 fins instead of 4, so that the core falls with temperature) to cancel it
made ss worse: 6.4 % (osc_ss, same day).

**Cause.** With VCTRL near the middle of the pump's window (0.3 to 0.4 V) the control PMOS has
only 0.3 to 0.4 V for its Vsg and the Rd drop: it works in weak or moderate inversion, where its
Vsg at a given current falls by about 70 mV from -40 to 125 C (pmos_slvt at ~2 uA per fin,
diode-connected: build/dev/ring/char/z*.txt). At fixed VCTRL its current then rises by about
70 mV x gm_eff, a shift that is the same number of hertz (about Kvco x 70 mV) in every band,
while the ring itself slows in proportion to its frequency (about -8 % from -40 to 125 C at
fixed current: build/dev/ring/x/rt_*.txt). A bigger Kvco makes the shift bigger; a core that
falls with temperature cancels it only at one code.

**Fix.** Back to 80 fins and Rd = 750 ohm (|Kvco| 2.65 to 3.05 GHz/V over the window at tt,
40 C), N1 4 fins; a smaller sink (3.8 kohm, ~0.1 mA) re-centres the codes. The drift left, 1.4 %
(tt), 2.3 % (ss) and 2.8 % (ff) at the lock points, is in the band plan's D (header of
spice/bora_vco_bias.sp). Not fixed: the drift is above the plan's 1.5 % aim at ss and ff.
