# Bias: the Vgs/R core latched at full current

**Failure.** To make N1's current follow the core rather than I_ring, its load was moved from a
copy of VP (Npb) to a copy of the core's own mirror (gate C, 36 fins). At ss the ring then ran
at 7.8 to 9.5 GHz at every code and VCTRL (build/dev/ring/x/pr_ss_*, run "npbc", 2026-12-20):
the core had latched at the current its devices allow.

**Cause.** Two loops meet at node B. Through Ra (B, N2, C, Npa, node a, N1, B) the feedback is
negative; through the new load (B, N2, C, Npb, B) it is positive. The estimate that the negative
loop wins held at small currents, but once Npa ran short of drain headroom its gain fell and the
positive loop won.

**Fix.** N1's load is again a small copy of VP (6 fins, about 5 % of I_ring). That loop passes
through the whole bias (VN, the VP mirror), and its gain stays below one at every code. The same
path is the start-up: the share always feeds VN, so VP and N1's load are never at zero.
