# Flow: the Gray count's bound missed half its registers

**Failure.** The first SDC bound the crossing with `set_max_delay -from [get_cells {gray*}]`.
After synthesis only gray[0] and gray[5] to gray[7] kept their names; the other four Gray
registers came out as `_1787_` to `_1790_`, so their paths into gs1 had no bound of their own
(build/a/w1, 1_synth.sdc lists four of eight).

**Cause.** Yosys renames some registers when it maps them; a name pattern on RTL names is not
a safe way to find a register after synthesis.

**Fix.** The crossing names the FB domain by its clock: `all_registers -clock clk_fb` (the Gray
counter is all of that domain), into `gs1*`, whose names survive.
