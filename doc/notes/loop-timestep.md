# Loop run stopped on "timestep too small"

**Seen:** the loop bench with the transistor filter and every other block behavioural
(build/dev/lead/swap/1_lf, 2026-12-20) stopped at 477 ns: `Timestep too small ... trouble with
node "vpre#branch"`, the source that holds PRE low, whose branch carries the gate current of the
filter's transmission gates.

**Cause:** a node with no DC path but through gate tunnelling and behavioural sources left Newton
without a solution at one step; the same deck with `.option method=gear`, or with
`.option rshunt=1e12`, ran to the end (build/dev/lead/swap/1_lf/t_gear, t_rshunt).

**Fix:** the loop decks carry `.option rshunt=1e12` (1 Tohm from every node to ground, at most
0.7 pA), which keeps the trapezoidal integration that the tool notes ask for.

**Then:** with the run started 30 ps from the first FB edge, the same stop came back at 477 ns even
with rshunt (build/dev/lead/swap/1_lf/loop0); a 1 Mohm resistor on PRE, or gear integration, ran
through (t2_noic, t2_gear), and the run that passed shows steps of 4e-22 s at that time: the mixed
behavioural deck (XSPICE flip-flops and bridges beside transistors) is numerically fragile.
Behavioural and mixed runs outside signoff therefore take `--method gear`; the all-transistor loop
keeps trapezoidal integration, and any stop of it is a failed run, never a pass.
With `.option minbreak=1e-14` (breakpoints closer than 10 fs merged) the stop went away
(build/dev/lead/swap/1_lf/t3_mb); the loop decks carry it beside rshunt.
