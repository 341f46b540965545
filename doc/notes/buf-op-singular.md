# Buffer bench: the operating point logged a singular matrix

**Failure.** The first run of the buffer's bench (bora.divspeed.buffer_at_freq, bora_buf into
20 fF, tt) was voided by bora.spice.run: ngspice's first try at the transient's operating point
failed, dynamic gmin stepping then found it, but on the way the log said "Warning: singular
matrix: check nodes xbuf.mid and vin#branch", which the runner treats as fatal
(build/dev/div/tt_buf/buf, 2026-12-20). The node voltages it then printed were sane (IN 0 V,
mid at VDD, OUT at 0 V).

**Cause.** Not found in full: the direct Newton solve at t = 0 of a deck whose only input is an
ideal source at 0 V did not converge, and gmin stepping passed through a singular matrix before
it did. The runner is right to refuse a log with that line: it cannot tell a passing warning
from a real fault.

**Fix.** The buffer's transient starts with `uic` (every node at 0 V, VDD applied), as the
divider's runs do (a TSPC cell's floating nodes give no operating point either); the figures
are read from the third input period on, after the buffer has settled. The bench has run clean
since (build/dev/div/final/buf_*).
