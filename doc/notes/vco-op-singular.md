# Oscillator runs: the operating point met a singular matrix at ff, 125 C

**Failure.** A stepped ring run at ff, 125 C stopped at its operating point: "Warning: singular
matrix: check node n.xosc.nop#di" during dynamic gmin stepping (build/dev/ring/x/pr_ff_125,
run n1f8, 2026-12-20). The project's runner voids any run with that line, rightly: the point
found after it is not to be trusted.

**Cause.** The output inverter's internal drain node had no conductance to ground at one gmin
step (the ring nodes are pinned by .ic only at n1 and n2; the rest of the ring floats until the
devices conduct).

**Fix.** The stepped deck sets `.option rshunt=1e12` (1 Tohm from every node to ground, far below
any current that matters here); the same run then passed (run n1f8b).
