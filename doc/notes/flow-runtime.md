# Flow: the routed run costs 12 to 15 CPU-minutes

**Failure.** The flow bench took 9.7 minutes and 14.3 CPU-minutes on two threads under `signoff
sim` (build/a/sim_final, 2026-12-21), 8.5 minutes and 12.6 CPU-minutes in build/a/sim_clean
(load about 4 on 8 cores) and 10 minutes and 14.8
CPU-minutes in build/a/w2 (load about 6), against 12 CPU-minutes that the plan's CI split gives
the logic and its flow together. The fault run of tests/faults/flow_fb_period_ns.patch took 11.8
minutes and 18.6 CPU-minutes (build/a/copy/build/flow).

**Cause.** Detailed routing is most of it: 65 to 85 s for each of its four passes on two threads,
whatever the count of violations, and pin access (about 35 s) runs twice, in global and in
detailed routing. Every step also reads the ten slow and fast Liberty files again.

**Fix.** Not found: neither 30 % utilisation (build/a/w2) nor 55 % with density 0.7
(build/a/w3, 9.0 minutes, 12.7 CPU-minutes) made the passes shorter. Open: the CI split needs
the flow's measured cost, or the router's cost cut down.
