# bora_cp: a net named "pc" was the bias net "PC"

**What failed.** In the first gate-switched cut the DN side delivered no current at any VCTRL
(tt, 50 uA; build/dev/pump/tune.py, 2026-12-20), while the UP side worked.

**Cause.** SPICE net names are case-insensitive: the source side's cascode-source net "pc" and
the PMOS cascode bias "PC" were one net, so the DN cascode's gate, source and the bias diode
were tied together.

**Fix.** The internal nets carry names that differ in letters, not case (spm, pcg, PC; snm, ncg,
NC in spice/bora_cp.sp). Every net of the cell is listed once in its wire-load block, which makes a
second spelling of a name easy to see.
