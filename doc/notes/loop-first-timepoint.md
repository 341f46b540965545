# Loop bench: the first time point failed

**Failure.** With CKOEN driven from a behavioural step whose time sat in a DC source at 1e6
(the step's time in ns, never reached), the loop deck's first run (first_fb) stopped at once:
"Timestep too small; initial timepoint: trouble with node dr_m", with the argument of the step's
tanh bounded or not, through a BUFx2-like driver or through 100 ohm (build/e/loop_tt/first_fb,
decks deck.sp, f2, f3, h1, h2). The same deck with the step replaced by a plain DC source ran
(k3).

**Cause.** A node held at 1e6 V (also at 1e3 V: h2); the node that the log names is not the
cause.

**Fix.** The step's time is held in 100 ns units in a DC source at 0 V until the run sets it, and
the step is multiplied by a second DC source that the run raises from 0 to 1 at the same time.
