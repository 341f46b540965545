# Behavioural ring did not reach an operating point

**Seen:** the first loop bench run on behavioural blocks (build/dev/lead/bl, 2026-12-20) spent
12 CPU-minutes in the ring run's operating point (gmin and source stepping failed, then the
transient operating point stalled) and stopped with "singular matrix: check node xvco.n1".

**Cause:** the behavioural stage's output node had only behavioural current sources on it, so in DC
it had no path at all; and its input steering used exp(), which overflows when Newton tries
large steps.

**Fix:** the stage's steering is a tanh, and a 1 Mohm resistor gives its output a DC path
(0.35 uA at mid-supply, under 0.3 % of a stage's current). The benches start every ring and loop
run from rest (`uic`, the supply's nodes and the filter's capacitors given initial values), as a
real enable does, so no run depends on the ring's metastable operating point.
