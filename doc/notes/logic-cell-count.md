# Logic: bora_ctrl maps to more cells than the 500 that the budget allows

**Failure.** Yosys (`synth`, `dfflibmap`, `abc`) onto the ASAP7 RVT TT cells of the OpenROAD flow's
platform gave 975 cells with 134 flip-flops for the first cut of rtl/bora_ctrl.sv (build/b,
map.ys; that log was overwritten) against the architecture's 500 cells for the logic.

**Cause.** Registers that held what others already held: the division ratio beside the divider's
pins, a second count for code 1 when the search ends at code 0, a relock centre beside the unused
binary bit, full-width kept counts and a full-width running sum. Every flip-flop has an
asynchronous clear, and the kit's only such cell, DFFASRHQNx1, has an inverted output, so each
flip-flop brings an inverter.

**Fix.** N is read back from P and EXT; the search counts code 0 before code 1 when no binary step
kept a code, so one kept figure serves; the relock centre sits in the binary bit's register; the
kept figure is |c - W| held at 15 (a figure above TOL fails either way, so no outcome changes); the running sum, which
never holds more than one count while locked, is two bits. Now 780 cells, 105 flip-flops and 99
inverters (build/b/map_780.log). Open: still over 500; the flow's synthesis with its own
settings has not been run on it.
