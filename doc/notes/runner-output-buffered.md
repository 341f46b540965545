# Runner: ngspice's lines reached the bench only when the run ended

**Failure.** The loop bench is meant to print each settling check as ngspice makes it, through
the runner's line callback. A ripple run (build/h5/tt_n17_c8_i3_b) printed nothing after the
check at REF edge 25 until its end, so a run in good health looked stalled and one was stopped
by hand (build/h5/tt_n17_c8_i3). The same loop deck (build/run/tt/loop/deck.sp) run twice side by
side with each output line timed (build/i14/buftest, both stopped after about 170 s): under
`stdbuf -oL` the check at edge 5 came at 46.8 s and the one at edge 15 at 120.7 s; ngspice alone
on a pipe gave the check at edge 5 only at 123.1 s, as the lines of edge 15 filled its buffer.

**Cause.** ngspice's standard output is fully buffered when it is a pipe, so its `echo` lines
waited in a 4 kB buffer; short decks end before that matters.

**Fix.** bora/spice.py runs ngspice under `stdbuf -oL -eL` (coreutils) wherever stdbuf is on
PATH, and plainly where it is not, where only the timing of the lines differs.
