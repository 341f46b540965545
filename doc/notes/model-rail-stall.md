# Model: the cycle-level loop stalled at the VSS rail

**Failure.** model/loopsim.py with the pump driving VCTRL into VSS (tests/blocks_example.py's
example, trim code 0 at N = 18, which cannot reach 4.5 GHz; build/a/try4.py) stopped advancing at
cycle 382: the same segment was started again and again at one time (build/a/try5.py printed
VCTRL 1.3e-18 V, UP high, the time not moving).

**Cause.** A segment that crossed the rail ended at the crossing with VCTRL rounded to a hair
above 0 V. The next segment did not take VCTRL as held at the rail (that needed VCTRL <= 0), so it
crossed the rail again at once and ended after a step too small to move the time.

**Fix.** VCTRL within 1 nV of a rail counts as at it, and a segment that ends on a rail sets
VCTRL to the rail exactly. tests/test_loopsim.py (test_pull_in_from_vpre_and_rail) runs that case
for 1000 cycles.
