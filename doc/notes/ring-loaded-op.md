# Model bench: the ring run with the loop's loads found no operating point

**Failure.** The ring run with the loads it has in the loop (bora_div at N = 16, bora_buf into
20 fF, bora_cp with its switches open) stopped before its first step: "Transient op failed,
timestep too small ... trouble with node vpt" (build/c1/dev/ringx/x_loop2, first try).

**Cause.** The divider's TSPC cells have dynamic nodes with no operating point; the node named
was only the first that the failed solve reported.

**Fix.** With the divider in the deck the run starts from rest (`uic`, VDD and the ring's first
nodes set), as the loop bench's own ring runs do, and its first step waits 6 ns for the bias to
start. The run then passed (same folder). It was used once, to compare the two loads at tt
near 4 GHz: f 0.03 % and Kvco 0.24 % apart, I_BCP 0.4 % apart, at 2.5 times the CPU time
(build/c1/dev/ringx/x_osc2 against x_loop2), so the model bench measures the ring with the
oscillator bench's loads.
