# Model bench: a fault that breaks lock crashed the bench instead of failing a row

**Failure.** Two slips of the ring's bias, recreated as patches on copies of commit f4ce1ee
(build/h4/rd750.patch, rs2655.patch; outside CI, one run each, `signoff sim signoff/bora.toml
model --at wscale=1`), ended the model bench with a traceback and no figure, which signoff counts
as no catch:
- Rd left at 750 ohm, at ss (build/h4/rd750/build/h4/rd750_ss_before, 3.6 CPU-minutes): the
  model judged the five lock points that no band reaches at the window's ends (FLAG lines only),
  then `model.lock` raised LockError: N = 18, ICP 0, no lock within 5000 cycles (state 4,
  band 12).
- Rs left at 2655 ohm, at ff (build/h4/rs2655/build/h4/rs2655_ff_before, 1.0 CPU-minutes): the
  band run raised "the ring does not run" at code 0, VCTRL 0.645 V, the window's top.

**Cause.** Every way in which the design fails the model (no lock within the lock run's bound,
a band that does not reach N x 250 MHz, a band flat at the window's top, a ring that stops) was a
raised error, the same as a failed run. The divider's f_max search had no floor either: a ratio
that counts wrong fails at every frequency, and the search stepped down until its test limit or
the bench's time-out.

**Fix.** The bench prints every figure once, a failing one with a '#' line that says why:
lock_us is the lock run's bound, 20 us, where a pair of N and ICP does not lock (each such pair
printed with its state, band and VCTRL); bw_min_mhz, bw_max_mhz, pm_min_deg, dj_pp_ps and
rj_rms_ps are 0, 1000, 0, 1000 and 1000 where the model finds no lock point (dj and rj also where
the supply and noise runs stood at a stand-in for the N = 16 lock point); every figure fails
(div_margin_pct -100) where the ring stops in the band or search runs, or the block measurement
itself finds no point to model (a ModelError there). A band flat within 1 % at the window's top
is kept and flagged. The divider search stops at half the ring's top; a ratio that fails there
is recorded at that floor, a margin of -50 %. A failed ngspice run, a missing
or non-finite vector and an unreadable log still raise (tests/test_model_fail.py). The same
patches on copies of the working tree after the fix:
- Rd 750 ohm, ss (build/h4/rd750_after/build/h4/rd750_ss, 3.4 CPU-minutes): bw_min_mhz 0,
  bw_max_mhz 1000, pm_min_deg 0, dj_pp_ps 1000, rj_rms_ps 1000 (no lock point at N 14 to 18:
  codes 7 to 11 fall short of N x 250 MHz), lock_us 20 (N = 18 does not lock at any ICP: state
  Q_WAIT, band 12, VCTRL 0.046 V), div_margin_pct 218.25; every model row missed but
  divider_speed.
- Rs 2655 ohm, ff (build/h4/rs2655_after/build/h4/rs2655_ff, 1.9 CPU-minutes): the ring does
  not run at code 0 at 0.591 and 0.645 V nor at code 1 at 0.645 V after two longer runs; every
  figure printed failing, every model row missed.
