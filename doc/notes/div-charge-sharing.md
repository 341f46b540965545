# Divider: charge sharing in the F flip-flop's input stage

**Failure.** The first transistor run of bora_div at 4 GHz, N = 16 (tt), gave FB periods of 16 and
2 input cycles in turn: cell 1 held MODOUT high for two of its clock cycles instead of one, so
cell 0 swallowed twice (build/dev/div/quick_tt/q, 2026-12-20, first version of the cell).

**Cause.** The swallow branch of the F flip-flop's input stage ran xf - (gate M) - nf1 - (gate P)
- VSS. With P low the internal node nf1 floated; it charged while xf was high and M was high, and
when M rose again with xf low and CLK high (xf holding, no pull-up), nf1's charge lifted xf to
about 0.24 V. That half-opened the precharged stage's pull-down, yf fell slowly, and OUT rose in
the middle of a clock phase.

**Fix.** The static input P sits next to xf and M next to VSS (xf - P - nf1 - M - VSS): with P
low xf never meets nf1, with P high nf1 follows xf. The same run then gave N = 14 to 18 exactly
(build/dev/div/quick_tt/q, the runs after the change).
