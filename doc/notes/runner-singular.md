# Runner: a recovered singular matrix voided runs

**Seen:** `bora/spice.py` voided every run whose log held "Warning: singular matrix". Runs of
the oscillator bench's pushing step at tt, 25 C (build/loop_gain/tt/push_tp25, 2026-12-20), of
the buffer's bench and of the pump's window were voided although ngspice went on, found the
operating point by gmin stepping and finished the analysis.

**Cause:** ngspice prints that warning when one Newton step meets a zero pivot, before it tries
gmin and source stepping; it is not a failure of the run. A run that does not recover says so
("The operating point could not be simulated", "Transient op failed", "simulation(s) aborted"),
and then its raw file or its closing echo is missing.

**Fix:** the runner voids a run on those lines and on every error line, no longer on the warning;
every bench still checks that its raw file, vectors and closing echo are there. The extra
starting values and `rshunt` that earlier runs added against the warning stay, since they also
shorten the operating point.
