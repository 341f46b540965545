# bora_buf: the gate never closed

**Failure.** The first cut of the gated buffer let CKO through with CKOEN low: 541 CKO pulses
for 544 of IN with CKOEN high half the time (build/e/buf/g_tt, 4.5 GHz, tt).

**Cause.** The retiming's master latch drove the slave's input through the slave's transmission
gate with a 1-fin inverter, against the slave's 1-fin feedback: the slave's node sat at 0.25 V and
pulled the master's output down with it (build/e/buf/g_tt_dbg).

**Fix.** The master's inverter has 3 fins. The gate then passes whole pulses only, at every
phase of CKOEN that was tried (0.5 % steps of a period, and 0.05 % steps across the latch's
critical instant) at tt, ss and ff, 4.5 GHz, and at ss, 3.5 GHz (build/e/buf/sw45_*, fine45_*,
sw35_ss).
