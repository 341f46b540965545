# Flow: a bound on an asynchronous input left its synchroniser untimed

**Failure.** `check_setup` on the routed design reported lkw and rst_n without an input delay
and `lk1/D` as an unconstrained endpoint, although the SDC held `set_max_delay 1000 -from
{rst_n lkw}` (build/a/t/sta_slow.log, read from build/a/w1).

**Cause.** OpenSTA starts no path at an input port that has no input delay, so a max delay from
such a port binds nothing.

**Fix.** The two asynchronous inputs get an input delay of 0 on clk_ref, which only gives the
bound a start; the bound itself is `set_max_delay -ignore_clock_latency` and the hold check is
false, as for the other crossings.
