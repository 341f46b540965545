# bora_buf: the new port EN was the gate's own net

**Failure.** Once EN was added to bora_buf's ports, with no device on it yet, the transistor
buffer passed IN to OUT with CKOEN low and EN high (OUT to 0.716 V at tt), and held OUT low with
EN low (build/h2/clash/en_high, en_low). Every bench that ties EN to VDD ran with the gate open
whatever CKOEN did.

**Cause.** SPICE names ignore case: the port EN and the internal net en, the slave latch's output
into the NAND, were one node, so the bench's EN source drove the gate.

**Fix.** The internal net is gt. With it, CKOEN's gate passes whole pulses only, 6 for 6 periods
of CKOEN high at each of 20 phases, at tt, ss and ff, 4.5 GHz, as HEAD's buffer does
(build/h2/sw_new_tt, ss, ff against sw_old_tt, ss, ff).
