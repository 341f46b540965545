BORA review table
=================

One row for each finding of the document "Design review of the BORA plan": R1 to R10 (the plan),
S1 to S3 ("Second review of the plan"), F1 to F8 ("Review of the first loop"), V1 to V5
("Review of the revised plan"), T1 to T7 ("Review of the as-built loop"), FN1 to FN6 ("Review of the fractional-N plan") and M1
and M2 ("Review of the CI-budget and repair landings"). Severity is what the failing case would cost: high, the product
fails a row or its function; medium, a figure is wrong or unshown; low, a document or CI only.
Each figure names the run folder that printed it. The logic bench's 32 cases ran on the corners'
block measurements (``model/corners``), none failed (build/lead/logic).

.. list-table::
   :header-rows: 1
   :widths: 13 25 7 30 25

   * - Finding
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run that covers it
   * - R1. Band search, preset and overlap
     - At tt, N = 16, the rule "highest code at or below N x fref" keeps a band whose top is
       3.98 GHz, and the loop rails 0.5 % low.
     - high
     - After the binary steps one more count at c + 1, keeping the count nearer W; preset at
       mid-window; overlap at least 2/W + 2D.
     - Oscillator bench, row ``temp_hold`` (``temp_hold_pct``, line ``# temp_hold worst``): the
       logic's search, W from ``rtl/bora_pkg.sv``, at every temperature and supply end, held at
       the others; +2.99 % at ss (build/f/osc_ss). Logic bench ``lock_tt_n14`` to
       ``lock_ff_n18``: the RTL's search closed round the loop.
   * - R2. Preset source and settling
     - VPRE had no source and PRE tied VCTRL only; C1 charged through R1 (about 0.2 us), so the
       first count saw the ring 3.6 % slow and decided the top bit wrongly.
     - high
     - VPRE from a buffered replica of the control PMOS; PRE switches VCTRL and the R1-C1 node,
       high from BIAS on; B = 80 and S0 = 16 cycles from the settling runs; a relock waits B
       before its first count (note "Logic: a relock search cannot start its first count after
       S0"). B at ss is over the plan's 0.2 us line, inside the lock-time row (note "Settling:
       the power-up wait B at ss is over the architecture's 0.2 us line").
     - ``benches/settle_bench.py --corner ss`` and ``--corner ff`` (design runs outside CI);
       loop bench line ``from VPRE on transistors``; model bench ``lock_us`` (row
       ``lock_time``), whose sequence waits B and S0 from the logic's package.
   * - R3. Lock detector
     - At ss the ring has not started when BIAS ends: counts of 0, 0, 0 "differ by at most
       one" and read locked with no clock; a loop railed 0.5 % off stays locked.
     - high
     - Each count judged against W, with the running sum of c - W; a count below W/2 in SEARCH
       is an error and a restart (BIAS only waits, and counts nothing); the Gray count sampled on the falling REF edge.
       Open: the routed logic has 1294 cells against the plan's 500 (flow bench,
       build/a/sim_final; note "Logic: bora_ctrl maps to more cells than the 500 that the budget
       allows").
     - Logic bench ``fb_absent`` (ring-not-running error, restart, never locked),
       ``railed_slow`` and ``railed_fast`` (0.5 % short or over with VCTRL at a rail: never
       locked, lol, relock in another band), ``drift_locked``, ``slip_once``,
       ``far_off_slow`` and ``far_off_fast`` (FB held at 0.95 and 1.05 of target: lol, never
       locked, the search restarts), ``near_w_lkw_low_slow`` and ``_fast`` (FB 1.5 counts a
       window off W with LKW low: never locked), ``relock_lol_stays_clear``; the planted faults
       ``lock_sum_not_cleared`` and ``lock_count_near_w`` (``tests/faults/``), each caught by
       these cases (build/d2, 2026-12-21).
   * - R4. Phase-step comparison
     - Started from a VCTRL near lock, a 1e-3 frequency error leaves a 28 to 75 ps phase
       transient, larger than the 25 ps step.
     - medium
     - The loop runs until the PFD error is flat within 0.5 ps over 20 cycles, takes its figures
       there, then delays REF by 25 ps; the error less its pre-step mean is set beside the
       model's step response.
     - Loop bench ``step_err_pct`` (row ``model_agreement``; not printed when the loop did not
       settle) and its line ``largest difference``: 2.35 % at tt, 2.02 % at ss and 1.06 % at ff
       (release run of 2026-12-21 on commit 0ffae82, build/lead/rel). ff ran through once REF's
       ideal source gave the driver an 80 ps edge (note "Loop bench: the loop run stopped at a
       REF edge").
   * - R5. Divider speed
     - The divider's ceiling was 1.1 x the ring's top at the preset; with VCTRL pulled to VSS the
       ring reaches about 1.4 x, the first cell drops pulses and the loop sticks.
     - high
     - The ring's top is code 15 with VCTRL at VSS at -40, 40 and 125 C; Rd bounds the control
       current.
     - Model bench ``div_margin_pct`` (row ``divider_speed``; line ``divider margin``): least
       190.5 % at ss (build/lead/mb_ss).
   * - R6. Pump step and loop gain
     - ``bora_cp`` had no ICP port; Icp x R1 moved 20 % with rscale and N 12 %, spreading a
       5 MHz aim over 3.6 to 6.8 MHz.
     - high
     - ICP1 and ICP0 on ``bora_cp``, k = (20 + code)/24 of the ring's current through I_BCP; the
       control PMOS degenerated by Rd, so the loop gain is k x fref x R1/Rd.
     - Model bench ``bw_min_mhz`` and ``bw_max_mhz`` over N, ICP code and lock point: 5.28 to
       6.15 MHz at tt (build/lead/mb_tt);
       ``tests/test_cp.py::test_k_steps_are_20_plus_code_over_24``.
   * - R7. Lock point out of the pump's range
     - At ss a band searched at 125 C and cooled to -40 C walks VCTRL toward VSS, where the UP
       sink leaves saturation, while the coverage rows still count that span.
     - medium
     - The control window (UP and DN within ±10 % of mid-window) measured at each temperature;
       bands counted only inside it; the model judges a lock point outside it at the window's
       end, flagged.
     - Oscillator bench, rows ``cover_low``, ``cover_high``, ``band_overlap``; model bench lines
       ``FLAG``; ``tests/test_model.py::test_lock_point_outside_window_is_judged_at_its_end``.
   * - R8. Temperature sweep
     - "-40 C, the corner's own and 125 C" is -40, 125 and 125 C at ss, which hides the
       compensation's bow near 40 C, enough to miss cover_high.
     - medium
     - -40, 40 and 125 C at every corner, in the same run.
     - Oscillator bench, rows ``cover_low``, ``cover_high``, ``band_overlap``, ``pushing``: the
       worst of the three temperatures.
   * - R9. CI time
     - osc_mc as planned costs about 58 CPU-minutes a corner and the transistor loop 14 to 28;
       the doubled-wire rows and the flow were missing from the split.
     - medium
     - Cost measured first; VCTRL stepped inside one run and frequency read from interpolated
       crossings; osc_mc at the corner's temperature only; a split of about 144 CPU-minutes.
       Open with F8.
     - ``benches/cost_bench.py`` (design run); every bench prints the CPU time of its ngspice
       runs.
   * - R10. Bias noise
     - In a starved ring the bias's relative current noise is the ring's frequency noise, and
       the loop removes it only below about 2 MHz; the budget had no line for it.
     - high
     - The bias is a term of the model's noise sum, with a 3 ps line at ss: 2.81 ps at ss, N 18,
       ICP 0, 3.11 MHz, with the quieter bias of F1 (build/j/s1_model_ss).
     - Model bench ``rj_rms_ps`` (row ``random_jitter``, an estimate) and its line
       ``ESTIMATE bias``.
   * - S1. Supply range in the band plan
     - Searched at 0.665 V, the supply then rises to 0.735 V: at 0.5 %/% the band moves 5.3 %
       while D held 2.5 %, and the loop leaves the control window.
     - high
     - D takes the whole supply range; temp_hold searches at either supply end and holds at the
       other, judged against the window at the final supply.
     - Oscillator bench, row ``temp_hold`` (line ``# temp_hold worst``): worst at ss, searched at
       -40 C and 0.735 V, held at 125 C and 0.665 V, +2.99 % (build/f/osc_ss).
   * - S2. A single cycle slip
     - Locked with the sum of c - W at 0, one slip leaves it at -1, inside ±2, so lol never
       rises; slips of either sign cancel.
     - medium
     - The sum is cleared when locked rises; lol rises when it is nonzero at two successive
       window ends.
     - Logic bench ``slip_once`` (one FB edge dropped: lol within two windows, no search, lol
       clears when written).
   * - S3. Bandwidth at every ICP code
     - At tt the first loop's equations gave 4.96, 6.60, 8.21 and 9.74 MHz at codes 0 to 3:
       codes 2 and 3 break the 8 MHz row.
     - high
     - k steps narrowed to (20 + code)/24, 0.83 to 0.96; the bandwidth, phase-margin and jitter
       rows take the worst of all four codes at every corner.
     - Model bench ``bw_max_mhz`` (row ``bandwidth_high``, line ``bandwidth, greatest``) with
       ``bw_min_mhz``, ``pm_min_deg``, ``dj_pp_ps``, ``rj_rms_ps``, each over ICP 0 to 3:
       greatest 7.03 MHz at ff, N 18, ICP 3 (build/lead/mb_ff).
   * - F1. Bias noise fills the jitter row
     - The bias alone was estimated at 3.86 ps at tt and 5.03 ps at ss, leaving nothing of the
       5 ps row for ring, pump and R1.
     - high
     - The bias at three times the current: every device x3 at the same current density and
       every resistor / 3, the VN and VP stacks 3:1 with each stage, the VP branch at full
       current, N1 and its load twelve times their first size (doc/blocks/bora_vco_bias.md,
       "Noise"). The PRE-bypassed filter was not built: the row is met without it. Ring and bias
       draw 6.3 mW at tt, against the 3.5 mW of the plan's budget (pending ``bias_power``).
     - Model bench ``rj_rms_ps`` (row ``random_jitter``, an estimate): 3.50 ps at ss (the bias
       2.81 ps, 64 %), 2.82 at tt, 2.44 at ff, 3.55 at ss with twice the wire load (build/j/
       s1_model_tt, ss, ff); 7.09 ps at ss before (build/lead/mb_ss).
   * - F2. Bandwidth at the window's ends
     - At tt and -40 C Kvco is -3.97 GHz/V at the window's low end and -1.59 at its high end: a
       bandwidth judged there spreads 2 x from Kvco alone.
     - medium
     - The rows judge the lock points that the search and a later drift can reach (every search
       point, N and ICP code, each code's own window); window-end figures are printed, not
       judged. Open: at ff the printed window top reads "no loop there", the band fit's slope
       turning positive where the measured points still fall (build/lead/mb_ff).
     - Model bench ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg`` and lines ``reach N`` and
       ``window ends``; ``tests/test_model.py::test_spread_reach_and_the_lesser_current``.
   * - F3. REF from an ideal source
     - The loop bench drove the PFD's REF from a behavioural source with no source impedance.
     - low
     - REF reaches the PFD through two inverters sized like the kit's BUFx4f
       (``bora.pfd.clock_driver``), from an ideal source with an 80 ps edge (20 ps stopped the
       ff loop run); the PFD error is read at their output, as the source's edge plus the
       driver's mean delay (note "Loop bench: the settled window read 0.76 ps at ff").
     - Loop bench, every figure (REF at node ``refd``).
   * - F4. The loop starts at the lock point
     - VCTRL and the R1-C1 node started at the lock point, which no sequence of the logic
       produces; the close from VPRE was never run on transistors.
     - medium
     - At every corner the bench closes the transistor loop from VPRE at the search's code for
       ten cycles and fails on a wrong FB count or, unless VPRE is within 2 mV of it, a pump moving
       away from the lock point; the
       whole settling from VPRE is over the bench's budget (V2).
     - Loop bench line ``from VPRE on transistors``; settled from VPRE at tt only, at cycle 250
       (build/e/exp/vpre_tt; note "Loop bench: the transistor loop closed from VPRE does not fit
       the bench's budget").
   * - F5. House style
     - Netlists opened with port summaries, design essays and measured tables, and comments
       cited the plan and the review.
     - low
     - Every netlist, the logic and the Python code open with a short title; the essays,
       measured tables and band-plan arithmetic moved into the datasheet (``doc/datasheet.md``),
       the block pages (``doc/blocks/``) and ``doc/measurements.md``; the reasons for sizes stay
       beside the devices. The device lines were compared before and after: unchanged.
     - ``tests/test_style.py``: a short title alone at the head of every netlist, RTL and Python
       file, no comment in a netlist or the RTL that names the plan, the review or the
       specification; ``tests/test_cp.py::test_opens_with_a_short_title``.
   * - F6. Review table in the wrong place
     - The review table stood outside the path and format that the specification names.
     - low
     - This table, one row a finding with its case, severity, fix and covering test or run; the
       old table goes.
     - None: a document.
   * - F7. CI names a path outside the project
     - A comment in the CI script named the shared folder beside the clone.
     - low
     - The CI script names no path outside the project but the kit's (``PDK_ROOT``); signoff
       compares the locked limits itself.
     - The CI script's text; no test.
   * - F8. CI time measured under load
     - A clean-clone CI run on a loaded 8-core machine took 113 CPU-minutes against 64 measured
       idle, with the model, the loop comparison, the mismatch bench, the logic and its flow
       still to come.
     - medium
     - Each bench prints the CPU time of its own tools, and CI is measured on an idle machine:
       the clean-clone ``.ci/run`` of 2026-12-22 on commit fddc9c5 took 133.2 CPU-minutes and
       31.5 minutes on eight cores (build/ci/fddc9c5; README, "CI time"; finding T6); with the
       unit-stack bias, commit 9097620 took 136.3 and 21.9 (build/ci/9097620). The machine's
       speed moves between runs: the same benches cost up to a fifth more in one run than in
       another (README, "CI time").
       ``make corners``, ``plots`` and ``logic`` are make targets.
     - Every bench's printed CPU time of its ngspice runs; the final ``signoff run``.
   * - V1. ICP span and filter centre
     - With the filter set for 4.5 MHz at k = 1 at tt and k from 0.85 to 1.3, ss at code 0 reads
       2.99 MHz at its nominal lock point, under the 3 MHz row.
     - high
     - k span narrowed to 0.83 to 0.96; filter unchanged (R1 2.7 kohm, C1 68 pF, C2 4.3 pF at
       tt), so B and S0 stand. Over the corners 3.12 to 7.03 MHz: 4 % to the lower limit
       (ss, N 18, ICP 0), 12 % to the upper (build/lead/mb_ss, mb_ff).
     - Model bench ``bw_min_mhz`` (row ``bandwidth_low``, line ``bandwidth, least``) and
       ``bw_max_mhz`` (row ``bandwidth_high``).
   * - V2. The loop bench from the preset
     - From VPRE the loop closes 0.9 to 1.9 % off at tt and settles in about 260 cycles, past
       the bench's 200-cycle cap, so the step is taken unsettled.
     - medium
     - The specification's way out, a behavioural ring and divider, stopped and cost more than
       transistors (note "Loop bench: the behavioural settling run from VPRE stopped, and cost
       more than transistors"): the bench runs ten transistor cycles from VPRE and the settled
       loop from the lock point; the whole settling from VPRE is a tt run outside CI
       (``--vpre-full``).
     - Loop bench line ``from VPRE on transistors``; ``spur_dbc``, ``spe_ps`` and
       ``step_err_pct`` are printed only when settled (line ``NOT SETTLED`` otherwise).
   * - V3. Relock with the output live
     - At ff, N = 14, a lone slip raised lol and the search tried code 8, about 4.7 GHz: the
       clock tree saw 35 % over its frequency for a 256 ns count.
     - high
     - CKO gated glitch-free by CKOEN, retimed on the ring's clock in ``bora_buf``, low until
       locked and through any search; a lone slip clears with no search; a persistent count
       error restarts the search at c - 1, c and c + 1, after a wait of B.
     - Logic bench ``ckoen_gating`` (FB stopped three windows: ckoen low through the relock
       search, high once locked), ``slip_once``, ``railed_slow``, ``railed_fast``; the harness
       fails any cycle with ckoen high and no lock since the last search. Loop bench line
       ``CKOEN rose at`` (no runt or cut pulse); ``relock_tries_neighbours`` (FB held 2 % off
       after lock: the search tries c - 1, c and c + 1 first, in that order).
   * - V4. Jitter at a lower bandwidth
     - The bias's white noise grows as the loop narrows: 5.03 ps at ss becomes about 6.5 ps at
       3 MHz, and a perfect band-current filter still leaves 3.6 ps against the 3 ps line.
     - high
     - The loop is as wide as V1 allows; the VN stack and the VP branch are quieter by current
       (F1), judged at ss, ICP 0, at the least bandwidth (3.11 MHz). The band-current filter, and
       with it its resistor's term and its capacitor on vddh, was not built.
     - Model bench ``rj_rms_ps`` and its ``ESTIMATE`` lines by source (``ESTIMATE r1``).
   * - V5. Lock during pull-in
     - From the preset every window reads W and locked rises while the output is 500 to
       1300 ppm off; a loop railed 0.5 % off reads 64, 63, 64, 64 and shows locked.
     - medium
     - A window counts toward lock only with c = W and LKW low at each REF fall in it
       (``bora_pfd``'s lock window, about 100 ps of pump pulse over the reset overlap); the
       model's lock time runs the logic's twin with the same flag.
     - Logic bench ``railed_slow`` and ``railed_fast`` (never locked while railed) and
       ``lock_tt_n14`` to ``lock_ff_n18`` (locked at the twin's cycle); model bench
       ``lock_us`` (row ``lock_time``); loop bench line ``LKW at the`` (settled window, fails
       if not low); ``lock_after_pullin`` (ring 1.5 % slow at the close: windows at W with LKW
       high do not lock; locked rises at the first window end after L windows with LKW low).
   * - T1. CKOEN after a persistent error with auto-relock clear
     - ff, -40 C, N = 14, AR clear: FB stopped or the loop railed; the persist branch cleared
       ``locked`` and went to WAIT_LOCK with CKOEN high, so band 4 ran into the clock tree
       (4.72 GHz in the model with FB stopped, build/h1/logic_dev2).
     - high
     - CKOEN falls with ``locked`` in the persist branch, AR set or clear, in the RTL and its
       twin. A lone slip that the loop wins back inside one window (at ff) raised no ``lol``;
       a locked window that saw LKW now raises it (note "Logic: a lone slip at ff raised no
       lol").
     - Logic bench: twelve cases with AR clear (``no_ar_fb_stopped``, ``no_ar_railed_slow``,
       ``no_ar_railed_fast``, ``no_ar_slip`` at tt, ss and ff), and a monitor over all 47 cases
       that fails any REF edge with ``ckoen`` high and ``locked`` low; the nine persist cases
       failed on the committed RTL (build/h1/old_rtl) and all 47 pass (build/i14/logic). Twin
       tests in ``tests/test_seq.py``.
   * - T2. CKO with EN low
     - From power-up with EN low the buffer's gate latch, clocked only by the stopped ring,
       kept its power-up state: with it preset open, CKO gave a pulse about 4 ns before CKOEN
       at every corner (build/h2/old_gate_tt, ss, ff).
     - medium
     - ``bora_buf`` has an EN input (carried up through ``bora_pll``): the slave latch's output
       inverter is a NOR with EN's complement, and EN low loads CKOEN-low into the master; IN's
       load and the path IN to CKO are unchanged (note "bora_buf: CKO with EN low").
     - Gate bench (``benches/cko_gate_bench.py``), the project's row ``early_cko``
       (``gate.early_cko_pulses``, at most 0): 0 at tt, ss and ff (build/h2/gate_tt, ss, ff),
       from power-up with EN low and the latch preset open, through BIAS and the close, to
       CKOEN; ``tests/test_cko_gate.py`` for its count.
   * - T3. Supply sensitivity and bias noise at one operating point
     - S and the bias noise were measured at N = 16's lock point only; at ss S runs from 0.019
       to 0.213 %/% over the points that the model judges, against 0.069 there
       (build/h3/model_ss).
     - medium
     - The model bench measures S at 20 MHz, the gate sensitivities and the bias noise at every
       distinct (code, VCTRL) that the model judges, in one ring transient, and each row takes
       the worst (note "Model bench: the ring's supply sensitivity and the bias's noise came from one lock point").
     - Model bench ``dj_pp_ps`` and ``rj_rms_ps``, with ``#`` lines naming the worst point and
       every point's S; ``tests/test_model_ops.py``. A transistor loop with 2 mV at 20 MHz on VDD
       beside the model at its worst point (``benches/ripple_run.py``, note "Ripple run: the
       transistor loop with 2 mV at 20 MHz on VDD beside the model").
   * - T4. No circuit fault moves a model row
     - Both planted circuit faults were caught by the bias check; none by a row of the model.
     - medium
     - A planted slip in the filter, C2 written 43p for 4.3p (``tests/faults/lf_c2_decimal.patch``):
       the phase margin falls to about 23 deg at every corner.
     - Fault on row ``phase_margin``: 23.24, 22.89, 23.76 deg at tt, ss, ff on a patched copy
       (build/h4/copy1_tt, ss, ff). Since commit fd76a5b the fault is caught by the filter check
       (``benches/filter_check.py``, ``make filter-check``, an own test with no simulation: the
       netlist's filter in the model at each corner's committed block measurements), 23.8, 23.4
       and 24.5 deg, instead of three model bench runs (about 11 CPU-minutes); run by ``signoff
       run`` in CI.
   * - T5. A fault that breaks lock crashes the model bench
     - Rd left at 750 ohm (ss) and Rs at 2655 ohm (ff) raised in the model bench with no figure;
       a divider that counts wrong stepped down to the bench's time-out.
     - medium
     - Failing figures with a ``#`` line saying why: ``lock_us`` as the lock run's bound (20 us)
       where a pair does not lock, the figures of a missing lock point past their limits, the
       divider's search with a floor (half the ring's top) and its failing margin; a garbled or
       missing input still fails the bench (note "Model bench: a fault that breaks lock crashed
       the bench instead of failing a row").
     - ``tests/test_model_fail.py`` (each path, no ngspice). Rd 750 ohm at ss: every model row
       but ``divider_speed`` missed, ``lock_us`` 20 (build/h4/rd750_after); Rs 2655 ohm at ff:
       all seven failing (build/h4/rs2655_after); both outside CI.
   * - T6. CI cannot land on a small machine
     - A clean clone of commit 19dcb0d took 80.5 minutes and 329 CPU-minutes on eight cores; on
       two cores that is over 160 minutes, past CI's 120.
     - high
     - The loop from its lock point settles at cycle 25 to 45 instead of 100 to 120 (filter held
       through the start from rest, REF 5 ps after FB at the PFD, CKOEN at the check of edge 5,
       LKW from the second REF fall; notes "Loop bench: the loop from its lock point waited 100
       cycles to settle", "... the start from rest kicked VCTRL", "... the loop waited for
       CKOEN's gate"); the circuit faults are caught by the bias check, an own test; shorter
       oscillator, mismatch and model runs, each figure within a tenth of its margin (their
       notes). No row, corner, wire-load scale or catch is given up.
     - The clean-clone ``.ci/run`` of 2026-12-22 on commit 8be8dfd: 139.4 CPU-minutes, 28.5
       minutes on eight cores (build/ci/8be8dfd); with this issue's repairs, the clean-clone run
       on commit fddc9c5: 133.2 CPU-minutes, 31.5 minutes, the loop bench at ss 15.2
       CPU-minutes in all (build/ci/fddc9c5; README, "CI time"). The loop bench's lines ``# loop: check at REF edge`` as each check is
       made.
   * - T7. A configuration in signoff/ that CI does not run
     - ``signoff/crossings.toml``, the crossing cases run outside CI, stood in the folder whose
       every configuration the specification has CI run.
     - low
     - Moved to ``benches/crossings.toml``; the README's and ``doc/crossings.md``'s commands
       follow.
     - ``signoff/`` holds ``bora.toml``, ``bora.limits.toml`` and ``pending`` only; CI runs
       ``signoff run signoff/bora.toml``.
   * - FN1. The fourth divider cell re-enters out of phase
     - The divider as built, alone at tt, 25 C, 4 GHz, P and EXT changed half a VCO period after
       each FB rise: every four-cell period after an odd run of EXT cycles counted 8 (N = 16,
       16, 20, 22; build/f1/half).
     - high
     - The fourth cell (``bora_div23h``) is held with OUT low and MODOUT high while the retimed
       EXT is high, the state in which a four-cell cycle leaves it across FB's rise, and let go
       before its next edge (note "Divider: the fourth cell re-entered the chain out of phase
       after an odd run of EXT cycles").
     - Row ``frac_divider`` (bench ``frac_div``, ``frac_miscounted``): EXT runs of one, two and
       three at both window edges, -40 and 125 C, 0 at tt, ss and ff (build/fd_tt3, fd_ss3,
       fd_ff3); planted fault ``div_ext_latch_enable.patch``, 6 miscounted (build/fault3).
   * - FN2. Three fractional transistor loops do not fit CI
     - Three corners of a fractional transistor loop come to about 30 CPU-minutes before the
       co-simulation, the divider runs and the model's fractions.
     - high
     - The next issue's: frac_lock on transistors at tt in CI from the lock point with the offset
       preset, ss and ff as recorded design runs (the architecture, "Fractional-N mode").
     - Not built; ``signoff/pending`` row ``fractional_n``.
   * - FN3. A DC bleed raises the reference spur to the limit
     - A hand estimate of the pump's line at fref (N = 18, ICP 3): a DC bleed -33.0, -35.8 and
       -31.5 dBc at tt, ss and ff; a fixed charge from REF's edge -29.6, -30.7 and -30.3 dBc,
       worse, as it lands about 1 ns after the FB-leads pulse (note "bora_cp: a fixed charge from
       REF's edge through the UP switch gave a larger reference line than a DC bleed").
     - medium
     - A one-shot in ``bora_pfd`` set by FB's rise with FRACEN high drives an offset sink in
       ``bora_cp`` (a copy of the REF-leads sink, so it scales with the ICP code) beside the
       FB-leads pulse: the loop settles with FB ahead of REF by t_off, 716, 979 and 1285 ps at ff,
       tt and ss, and the line is 0.194 mV, -56.2 dBc at worst (``doc/frac_ripple.py``, hand
       estimate; block page ``bora_cp``, "Ripple budget"). The lead stays inside REF's low half
       with 118 ps or more at the lock points; at ss with VCTRL at the window's top it is 44 ps
       past (pending row ``frac_lead_window``).
     - The model bench's charge curve with FRACEN high (``bora.pfd --frac``, ``t_off`` and
       ``FracPump`` in each corner's blocks), ``tests/test_frac_pump.py``; the spur itself,
       ``frac_reference_spur``, from the next issue's transistor loop.
   * - FN4. A fixed target grid misses the band plan's worst targets
     - At ss a switch target of the search at -40 C and 0.735 V (17.555466, code 9), held at
       125 C and 0.665 V, locks at VCTRL 0.173 V on the band's flat end: bandwidth 2.525 MHz under
       the 3 MHz row (notes "Model: fractional targets at ss narrow the loop under the bandwidth
       row", "Model: fractional bandwidth at ss, attempts").
     - medium
     - Each band judged at its switch targets at every search temperature and supply end and a
       62.5 MHz grid (``bora/frac_plan.py``), at every code that either count reading can keep;
       in fractional mode the search counts over 2W and keeps c only on an exact count (attempt 3,
       in the RTL and its twin): 3.162 MHz least at ss.
     - Rows ``frac_temp_hold`` (oscillator bench) and ``bandwidth_low``, ``bandwidth_high``,
       ``phase_margin`` over the fractional targets (model bench); ``tests/test_frac_plan.py``,
       ``tests/test_search.py``; the logic bench's ``frac_last_step_choice``.
   * - FN5. The quantisation term's reference point
     - The term added at the divider's output reads N times too much.
     - medium
     - The MASH 1-1-1 term referred to the VCO output and shaped by the loop's low-pass
       (``model/bora_model.py``, ``sdm_noise``), with the dither's own term; the budget at the
       widest corner and ICP code.
     - Row ``frac_random_jitter`` (model bench); known-answer tests in
       ``tests/test_frac_model.py`` (a closed-form value at 1 MHz, N and Icp doubled together,
       the integral at N = 14, 16, 18), which fail with the term multiplied by N squared.
   * - FN6. clk_fb timed too loosely
     - N(k) down to 11 with a trial band 35 % fast gives FB periods of 1.6 to 1.8 ns.
     - low
     - clk_fb at 1250 ps in ``flow/bora_ctrl.sdc``, P and EXT's output delay from the divider's
       update window (settled within 890 ps of FB's rise), written exceptions for the modulator's
       inputs from the REF domain (held in reset while they change).
     - Rows ``logic_setup`` and ``logic_hold`` at the slow and fast corners (flow bench); the SDC
       check (``flow/sdc_check.py``) and its planted fault ``flow_fb_period_ns.patch`` at 1250 ps.
   * - M1. The supply row reads S from the all-points run, 29 % high at ff
     - The shared ring run read S 0.2435 and 0.2166 at ff's two 4.5 GHz points against 0.2012 and
       0.1782 from single-point runs (+21 %): with the period near a multiple of seven time steps
       the ring locked to the step grid (note "Model bench: the ring locked to the step grid at
       ff's 4.5 GHz points").
     - medium
     - One ring run per judged point, its step 80 to 92 a cycle, the period and twice it off whole
       numbers of steps and at least 1.25 steps from a multiple of 7; a point whose gate steps
       curve by more than 10 % fails the bench.
     - Model bench ``dj_pp_ps``: S within 3.0 % of finer single-point runs at every judged point
       of every corner (build/sens of the supply sensitivity's work); the transistor loop with
       2 mV at 20 MHz on VDD at ff's worst point (N 17, code 6, ICP 3) gave 10.18 ps at CKO
       against the row's 10.37 ps, -1.8 % (``benches/ripple_run.py``, build/sens/ripple_ff_n17);
       ``tests/test_model_ops.py``.
   * - M2. The divider's EXT update window is under one VCO period
     - As built, changes one VCO period after FB's rise: the first EXT cycle counted 12; at two
       and four periods, 8 (build/f1/t250, t500, t1000).
     - high
     - P2..P0 through latches open while cell 2's MODOUT is low, EXT through a flip-flop on its
       rise: P and EXT registered at FB rise k set the period from rise k + 1 to k + 2 and may
       change from FB's rise to 7.5 VCO periods after it (note "Divider: P and EXT had to change
       within one VCO period of FB's rise"; page "bora_div: update window and latency of P and
       EXT").
     - Row ``frac_divider`` at the window's edges (20 ps and 7.5 VCO periods); the window's late
       edge measured at each corner and temperature, 8.13 to 8.25 VCO periods in an N = 11
       period (build/win, design runs outside CI).
