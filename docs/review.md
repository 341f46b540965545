# BORA's review table

The design review of the plan (document "Design review of the BORA plan") found ten faults, R1 to
R10, and wrote their fixes into the plan. This table names, for each, the test or run in this
project that shows its fix, with the run that made each figure. A second review of the plan (the
section below the table) added three cases.

| # | Finding | What shows the fix | Status |
|---|---|---|---|
| R1 | band search, preset and overlap do not fit together | comes with the logic: its band search (binary over four bits at VPRE, then one count at c+1, keeping the count nearer W) and the `temp_hold` row that runs that search at each temperature and holds at the others. Until then `bora/search.py` holds the rule with the plan's W = 64, the loop bench picks its band with it, and the oscillator bench prints an estimate of the hold margin as a comment line | open: `temp_hold` in `signoff/pending` |
| R2 | the preset has no source and cannot settle in time | R2_TEXT | R2_STATUS |
| R3 | the lock detector can say locked with no clock or a railed loop | comes with the logic (lock on the running sum of c - W, a count below W/2 an error, the Gray count sampled on the falling REF edge; its cocotb cases) | open: `logic` in `signoff/pending` |
| R4 | the loop run cannot give a clean phase-step response | R4_TEXT | R4_STATUS |
| R5 | the divider is judged against a frequency the loop can exceed | R5_TEXT | R5_STATUS |
| R6 | pump step not wired; loop gain moves with rscale and N | R6_TEXT | R6_STATUS |
| R7 | a lock point can drift out of the pump's working range | R7_TEXT | R7_STATUS |
| R8 | the oscillator's temperature sweep hides the compensation's bow | R8_TEXT | R8_STATUS |
| R9 | CI does not fit in 150 CPU-minutes as split | R9_TEXT | R9_STATUS |
| R10 | the bias's current noise is missing from the jitter budget | R10_TEXT | R10_STATUS |

## Second review of the plan

SECOND_REVIEW
