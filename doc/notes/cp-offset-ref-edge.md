# bora_cp: a fixed charge from REF's edge through the UP switch gave a larger reference line than a DC bleed

**Failure.** The fractional offset in the form first planned, a one-shot from REF's rising edge
ORed into the pump's UP (REF-leads) switch, leaves the loop balanced by a DN pulse before REF's
edge and the offset's sink after it: two pulses of the same charge about t_off + t_reset apart.
Their line at fref is 2 sin(pi fref (t_off + t_reset)) times the single pulse's, 1.2 to 1.5 times
that of a DC bleed of the same charge: by hand, 4.1 to 6.4 mV on VCTRL and -28.8 to -30.1 dBc at
the widest ICP code's worst lock point, against -31.1 to -35.4 dBc for the bleed and the -32 dBc
row (doc/frac_ripple.py on build/d4/rip: the transistor runs' t_off, the corners' filter and
Kvco). Timed from FB's edge instead, the ORed sink covers DN's own window and the charge stops
changing with the error there: a dead zone.

**Cause.** The sink that the loop must balance was placed where DN's pulse is not: what cancels
the offset's charge in the mean leaves its line at fref in full, and it is the line that makes
the spur.

**Fix.** An offset sink of its own legs (a copy of the UP sink, the same code legs, so that it
scales with the ICP code), switched by a one-shot of FB's rising edge (OFS, from bora_pfd): it
runs while DN's pulse runs, so that at the balance the two cancel within the cycle, and its
charge adds to UP's and DN's at every error (no dead zone). The line left is the modulator's own
(its phase spread about the balance) and the edges' skew: 0.13 to 0.20 mV and -56.1 to -64.1 dBc
by the same hand estimate (build/d4/rip).
