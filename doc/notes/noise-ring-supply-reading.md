# Noise bench: the ring's 20 MHz supply reading moved with what ran before the tone

**Failure.** The ring's fractional frequency sensitivity to a 5 mV, 20 MHz sine on VDD (VCTRL
held against VDD) read 0.109 %/% when the tone followed a VDD step back from 1.02 of nominal, with
gate tones of 2 mV at 100 and 180 MHz in the same run (build/c2/dev/tt/ring_np); a run that read
the tone 0.5 ns after such a step gave 0.045 %/% (build/c2/dev/all_tt, its first run, since
overwritten). Fits of ring_np's waveform over 25 and 30 ns instead of one period read 0.05 to
0.20 %/% (build/c2/dev/half.py).

**Cause.** Three things. A VDD step leaves a tail of several nanoseconds in VN that the fit's
linear drift does not take up; the gate tones modulate the frequency by 1.2 % each, and their
products left residuals of hundreds of ppm in 2.5 ns bins (lines at 40 and 60 MHz); and over less
than one period the tone is not separable from the offset and the drift.

**Fix.** The ring run holds the tone alone: the gate sensitivities a and b come from +-2 mV
steps first, then the VDD tone starts at its zero phase and is read over one whole period from
0.3 ns after its start, and the +-2 % VDD steps come last; the seven ring nodes' readings are
averaged. At tt, 5 and 10 mV then read 0.083 and 0.082 %/% with steps of 50 and 50.4 per cycle
(build/c2/dev/tt/ring5, ring10, ring5b), in phase with the DC pushing; the final figures are in
build/c2/tt (ring, ring_x2).
