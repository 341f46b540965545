# Bias: VPRE moved with the trim code

**Failure.** With the replica's current taken from the bias (first a copy of the core through
N2's gate, then a copy of I_ring through VN), VPRE fell from 0.47 V at code 0 to 0.29 V at
code 15 (tt, 40 C). At ff the search picks low codes, where VPRE was high, and the lock points
sat at VCTRL = 0.48 V, next to the top of a 0.2 to 0.5 V window (runs build/dev/ring/osc_ff and
build/dev/ring/x/dc_tt_None, 2026-12-20, since overwritten by later variants). That is design
review R7's failure: a lock point drifting out of the pump's window.

**Cause.** The replica's drop (I_rep x 10 Rd plus its Vsg) scales with a current that the code
changes 2.7x (I_ring) or 10x (the core).

**Fix.** The replica's current is set by a resistor (Rrp, x rscale, like Rd): about 17 uA at every
code, so VPRE is 0.331 to 0.343 V over all 16 codes and -40 to 125 C at tt, and the control
current at VCTRL = VPRE is about the same 0.17 mA in every band (build/dev/ring/osc_tt,
2026-12-20). The price:
VDD - VPRE is not held exactly (the replica current follows VPRE), which matters only while the
search counts, not after lock, since the filter then holds VCTRL against VDD.
