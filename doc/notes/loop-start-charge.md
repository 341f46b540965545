# Loop run: the pump's start dumped charge

**Seen:** with the transistor divider (build/dev/lead/swap/2_div, 2026-12-20) VCTRL jumped by
35 mV in the first 4 ns, the ring slowed, and the PFD error swung to +130 ps before it came back;
the loop settled in its slow tail (a closed-loop pole near the filter's zero, about 160 ns) and
was still 2.1 ps from flat after 100 cycles.

**Cause:** from rest, the divider's output gives an edge at about 1 ps, before the ring runs. The
PFD took it as an FB edge and held DN until REF's first edge, 3.6 ns later, with the pump
already on: about 150 fC into the 4.3 pF of C2.

**Fix (the bench):** the pump is enabled half a reference period after REF's first edge, once the
PFD has reset from whatever state it started in, as the sequencer enables it when it closes the
loop; FB edges in the first nanosecond are not counted as divided edges. The start then moves
VCTRL by under 1 mV (build/dev/lead/tr/t4).
