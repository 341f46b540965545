# bora_cp: series pulse switches cost the window its headroom

**What failed.** The first cut of the pump put a pulse switch in series with each output (between
mirror and cascode, full-swing gate), with an always-on replica switch in each reference branch.
At tt, I_BCP = 50 uA, code 1, its control window was 0.175 to 0.505 V
(build/dev/pump/tune.py runs, 2026-12-20). At ss with I_BCP = 150 uA the input branch could not
carry its current at all: the replica switch dropped 0.126 V, the input mirror went into triode and
the ideal sink pulled IBCP to -1.8 V (dbg2.py op, ss, 150 uA); I_up fell to 104 uA against 150.

**Cause.** At 0.665 to 0.735 V every series device takes its drop out of the stack of mirror and
cascode; at high current a switch's triode drop grows with the current, and a replica switch
in the reference branch adds the same drop to the diode's stack.

**Fix.** The cascodes are the switches: UP and DN move each cascode's gate between its bias
(NC, PC) and the off rail through a pass device and a pull device (spice/bora_cp.sp). Nothing is in
series with the output but mirror and cascode. With the same densities of the first gate-switched
cut, the tt window at 50 uA became 0.14 to 0.54 V (sweep.py, 2026-12-20). The price is a gate to
charge at each edge (see note "bora_cp: slow cascode-gate drive left the pump short of its current inside the reset pulse") and a collapsed mirror drain to recharge from VCTRL at
turn-on, which the two sides largely cancel.
