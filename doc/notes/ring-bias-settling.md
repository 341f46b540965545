# Ring: the bias settles slowly at ss, 125 C, and rings at low codes

**Failure.** Stepped ring runs with the oscillator bench's settling times (0.8 ns after a code
step, 1.8 periods at f_floor after a VCTRL step, both measured at tt) read the ring wrong at ss,
125 C. With VCTRL tied to VPRE and 0.8 ns after each code step, f read 0.09 to 0.36 % high at codes
6 to 15 and up to 0.34 % off at codes 0 to 2, against the same steps after 2.5 ns
(build/c1/dev/acc_ss). Over the band points, with 0.6 ns after a code step and 0.3 ns after a
VCTRL step (and the last two of at least three periods read), the first point after a code step
read up to 0.82 % low and the others up to 0.39 % off (build/c1/dev/acc2_ss, bands_plan_2 against
bands_long_2); Kvco between mid-window points came out 1.4 % (code 8) to 4.9 % (code 14) off.

**Cause.** A slow mode of the bias. At ss, 125 C, codes 13 to 15, a code step or a VCTRL step
settles with a single time constant of about 0.4 ns after a fast part: about the whole step for a
code step and 30 % of it for a VCTRL step. At codes 0 and 1 the response is lightly damped: after
a code step f undershoots and swings by about 0.5 % with a period near 3 ns, still moving 3.5 ns
later (build/c1/dev/acc2_ss, search_long_2, periods read by build/c1/dev/vpre_look.py). At tt,
25 C (code 7) the same steps settle within 0.01 % in 0.8 ns, and at ff, -40 C code 15 in about
0.6 ns; ff, -40 C code 0 rings by about 0.2 % (build/c1/dev/ringx/x_osc2, settle_ff).

**Fix.** In the model bench's ring runs (bora/blocks_loop.py): 1.0 ns after a code step, 0.6 ns
after a VCTRL step, 0.8 ns after a code step and 0.6 ns after a supply step with VCTRL tied to
VPRE, and only the last two of at least three periods read. At ss, 125 C the band points then
read within 0.24 % of the same steps after 2.5 ns, but 0.71 % at code 1 (build/c1/dev/acc2_ss,
bands_plan_4 against bands_long_4), and the points at VPRE within 0.26 % at codes 4 to 15 and
0.89 % at codes 0 to 3, where the 2.5 ns reference has not settled either (search_plan_4 against
search_long_4). The slow mode itself sits far above the loop's bandwidth (hundreds of MHz
against 5 MHz) and inside the search's 16-cycle wait, so it does not move the loop; it costs
bench time.

**Open.** The oscillator bench's own settling times were set at tt and are not changed here (not
this worker's file). The bias's damping at low codes, hot, is not changed here either.
