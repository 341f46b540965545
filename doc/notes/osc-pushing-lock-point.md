# Oscillator bench: the pushing runs measured the lock point that the band gives

**Failure.** The pushing runs took 77 ns of the oscillator bench's 534 ns of ring transient at
tt (45 CPU-s of 5.31 CPU-minutes; signoff sim run of 2026-12-22, build/base/bora.sim.osc), and 77
and 80 ns at ss and ff (build/base/osc_ss, osc_ff), when the bench as a whole was over the 3.5
CPU-minutes that CI's time leaves it.

**Cause.** Each lock point was stepped at 0.98, 1 and 1.02 of VDD, VDD - VCTRL held, and the
middle step served only as the denominator f(1). It measures the ring where the band table has
measured it already: the lock point is where the band's fit reaches N x 250 MHz. The middle steps
read up to 1.2 % off N x 250 MHz at ss and ff, -40 C (ss, N 17: 4.3003 GHz; ff, N 14: 3.4608
GHz), the band fit's error between its points, which moves the pushing by that share of itself.

**Fix.** Two steps, VDD x 0.98 and then 1.02; f(1) is the band's at the lock point, N x 250 MHz
(benches/osc_bench.py, one_temperature). The 1.02 step now follows a supply step of 4 %, twice
the old one, and waits twice as long (PUSH_WAIT): after one wait, the worst lock point at ss
(-40 C, N 18) read 0.2556 %/% against 0.2605, and 0.2616, 0.2603 and 0.2600 after two, three and
five (build/h_osc/push2, the pushing steps of build/h_osc/osc_ss_v2 run again). The runs:
signoff sim of 2026-12-22 on this tree, build/h_osc/osc_tt_v3, osc_ss_v3 and osc_ff_v3.

| corner | pushing, build/base | pushing, build/h_osc/osc_*_v3 | moved, share of 10 % of the margin | pushing runs, ns |
|---|---|---|---|---|
| tt | 0.136480 | 0.136936 | +0.01 | 77.2 -> 61.6 |
| tt w2 | 0.137527 | 0.137423 | -0.00 | 77.3 -> 61.8 |
| ss | 0.260508 | 0.261560 | +0.04 | 76.5 -> 61.1 |
| ss w2 | 0.260032 | 0.260202 | +0.01 | 76.2 -> 60.9 |
| ff | 0.241343 | 0.243821 | +0.10 | 80.4 -> 64.1 |
| ff w2 | 0.242752 | 0.244097 | +0.05 | 80.1 -> 63.9 |

At ss, 125 C single lock points move by up to 0.04 %/% with the wait (N 16: 0.157 in the
baseline; 0.118, 0.132, 0.134 and 0.139 after one, two, three and five waits): the bias's slow
mode there (note "Ring: the bias settles slowly at ss, 125 C, and rings at low codes") is still
moving. None of them is the worst lock point.
