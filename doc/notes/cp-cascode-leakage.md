# bora_cp: lvt cascodes leaked into VCTRL at 125 C

**What failed.** With lvt cascodes, the pump with EN high and both UP and DN low leaked 155 to
167 nA into VCTRL at ss (125 C), against 0.3 to 4 nA at ff and tt (window runs of
build/dev/pump/sweep3.py, 2026-12-20). Over a 4 ns reference period that is 0.6 fC, about 13 ps of
static phase error at Icp = 50 uA, more than the 10 ps stretch row allows on its own.

**Cause.** An off side is a cascode with its gate at the rail and its source pulled to the same
rail by its (still biased) mirror, so the full VCTRL (or VDD - VCTRL) sits across one 32- or 40-fin
device at Vgs = 0. The kit's lvt devices leak 1.9 nA per fin there at ss, rvt devices 0.27 nA
(build/dev/pump/ss/leak, 2026-12-20).

**Fix.** All five cascodes are rvt (the reference and input cascodes too, so that every mirror's
Vds still matches its diode's). A cascode's threshold costs no headroom, only its Vdsat does; the
rvt bias diodes (NC, PC) track the rvt cascodes. The leakage at ss became 29 to 33 nA
with 40/32-fin cascodes and is 37 to 41 nA with the final 50/40 (note "bora_cp: one output cascode for all codes, and high current"), about 3 ps of
static phase error at 50 uA (build/dev/pump/final/win_ss_w1, 2026-12-20); the control window at
tt widened from 0.125-0.55 V to 0.115-0.565 V.

**Later.** The pump that stands has 43-fin output cascodes that are also its pulse switches
(note "bora_cp: one output cascode for all codes, and high current", its last paragraph).
