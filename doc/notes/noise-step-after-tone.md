# Noise bench: the pushing steps read a wandering frequency at ff

**Failure.** The model bench at ff stopped in the ring run: "ring (code 6, VCTRL 0.3916 V): VDD
step 0 has not settled: 4.01901 then 4.02250 GHz", halves 8.7e-4 apart against the 5e-4 allowed
(build/h3/first/model_ff; tt and ss passed, build/h3/first/model_tt, model_ss). Read from 2 ns
after each step instead of 1 ns, it stopped again: "4.02241 then 4.01944 GHz"
(build/h3/second/model_ff).

**Cause.** Not the bias: over the step VN, VP and VDD held within 0.02 mV in 0.25 ns bins, while
the seven nodes' period by period frequency moved together by +-1e-3 over about 3 ns
(`build/h3/dev/stepvp.py`, `stepts2.py` on build/h3/second/model_ff). The steps then ran on the
multi-point run's step of 3.944 ps, chosen to keep the ten points' periods off whole numbers of
steps at nominal VDD; at 0.98 of VDD the ring ran at 4.0225 GHz, 63.03 steps a period, where the
integration's error in each period depends on where the edges fall in their steps and drifts
slowly (note "Noise bench: a point whose period was a whole number of steps read a wrong 20 MHz
tone").

**Fix.** The steps leave the multi-point run for a run of their own at the N = 16 lock point
(`bora.blocks_noise.ring_dc_run`, folder ring_dc), its step chosen by grid_step for the three
frequencies that the point's 20 MHz S foretells (nominal and each step); read from 1 ns after
each step as before, with the same 5e-4 check. Alone at each corner's lock point it read
-0.0847, +0.0685 and -0.1650 %/% at tt, ss and ff (build/h3/dev/dc_tt, dc_ss, dc_ff; 2.3 to 3.5
CPU-s each), against -0.0872, +0.0666 and -0.1636 from the whole-period runs
(build/h_model/ab_final_tt, ab_final_ss, ab_final_ff). The gate offsets' reads (a, b) share
the exposure: each offset moves the frequency by about 1.2 %, and no one step keeps all of them
off whole numbers. At tt's code 9, two runs that differ only in the first point's tone lead (so
in the grid's phase at the second point, VN and VP the same within 0.03 mV) read a 5.12 and
5.56 /V, b -5.32 and -4.91 /V (build/h3/dev/lead_1e-9, lead_3e-9). Left open.
