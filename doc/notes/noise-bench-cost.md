# Noise bench: the first noise and supply measurements were over their CPU budget

**Failure.** The first whole run of bora.blocks_noise at tt took 116 CPU-s against the 90 that
the model bench allows this part a corner: 62 s of .noise (39 analyses, one per frozen point,
each with its own operating point), 27 s for the ring, 13 s for the ISF (build/c2/dev/all_tt, its
first run, since overwritten). The divider at N = 16 from rest had taken 25 CPU-s for 17.5 ns
and the PFD and pump with the bias 9 s (build/c2/dev/tt, first runs, since overwritten).

**Cause.** Every device is evaluated at every time point and every analysis: the 110-device
divider chain and the 40-device bias sat in decks that needed neither, each frozen point paid
for a whole operating point and noise sweep of the deck, and the kicks were six cycles apart.

**Fix.** One noise analysis for all frozen points, each device's share read from its summary
(the shares of two instances equal their own analyses: build/c2/x/t2); the divider's first cell
alone with MODIN high (FB rises every second clock on its path in the chain); the PFD and pump
with I_BCP from a source carrying the bias's measured slope against VDD; the ring's IBCP held by
a source as in bora.oscsim (0.79 to 0.57 CPU-s a ns, build/c2/dev/tt/step, ring_np); kicks one
cycle apart, read from half a cycle after each (ISF rms within 0.1 % of two cycles apart,
build/c2/dev/tt/isf_d, isf_f); the frozen points in a deck of their own, without the bias (its
operating point had needed gmin stepping six times). Runs of the final code, one at a time with
other work on the machine (load 2 to 3 on 8 cores), took 57, 43 and 46 CPU-s at tt, ss and ff
(build/c2/prod_tt, prod_ss, prod_ff), of which the ring run 30, 25 and 22 s: its one period of
the 20 MHz tone stays (shorter windows read wrong: note "Noise bench: the ring's 20 MHz supply
reading moved with what ran before the tone"). CPU time here moves by a third with the load.
