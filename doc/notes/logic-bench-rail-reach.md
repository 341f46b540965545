# Logic bench: a railed-fast case at ff locked again with the ring held 0.5 % over at VDD

**Failure.** The first cut of no_ar_railed_fast_ff, with the ring scaled to run 0.5 % over
N x fref at VCTRL = VDD, failed "ckoen or locked high in WAIT": the loop locked again in WAIT_LOCK
at VCTRL 0.573 V with the fault held (build/h1/logic_dev1; replay of the same cycles with the
twin, build/h1/replay/replay.py).

**Cause.** At ff the band's fit, extended past the last measured point (0.63 V), turns up again
towards VDD (band 4: 2.966 GHz at 0.63 V, 3.006 GHz at 0.735 V), so the ring's slowest point lies
inside the window, not at VDD. Scaled from its VDD frequency, the ring could still reach N x fref.

**Fix.** The fault scales the ring from the slowest (railed fast) or fastest (railed slow)
frequency that the loop's ring reaches over VCTRL 0 to VDD, on a 1 mV grid, floored as the loop
floors it. The case then holds the loop off lock at every corner (build/h1/logic_dev2: at ff the
ring sat 1.9 % over with VCTRL at 0.735 V).
