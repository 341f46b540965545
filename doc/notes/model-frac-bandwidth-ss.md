# Model: fractional targets at ss narrow the loop under the bandwidth row

**Failure.** With bandwidth and phase margin judged over the fractional targets as well as
N = 14 to 18 (the architecture, "Fractional-N mode", "Search"), the model on the committed block
measurements of ss (model/corners/ss.json; build/frac_model/model_ss.log, run_model.py beside
it) gives a least bandwidth of 2.525 MHz against the 3 MHz row: target 17.555466 (N 17, FRAC
0x8E33, 4.3889 GHz), a switch target of the search at -40 C and 0.735 V, code 9, held at ss's
125 C and 0.665 V at VCTRL 0.173 V, ICP 0. N = 14 to 18 alone give 3.162 MHz. Three of the 86
fractional lock points fall under 3 MHz at the lesser ICP codes (build/frac_model/ss_narrow.log):
17.413940 (searched at 40 C, 0.735 V; 2.89 MHz at ICP 0), the grid target 17.5 (-40 C, 0.735 V;
2.68 to 2.92 MHz at ICP 0 to 2) and 17.555466 (2.53 to 2.87 MHz at ICP 0 to 3). Phase margin
stays at 59.8 deg or more; tt and ff hold (4.92 and 5.13 MHz least).

**Cause.** A search on a cold, high supply picks code 9 for a target up to half a band step above
that band's VPRE frequency there (4.283 GHz at VPRE, the target 4.389 GHz). Held at 125 C and
0.665 V the band runs 4 % slower, so it reaches the target only at the window's low end, where
its measured points flatten (4.451 GHz at 0.1225 V, 4.408 GHz at 0.159 V: Kvco about -1.2 to
-1.5 GHz/V, against -2.8 GHz/V mid-window). The loop's gain falls with Kvco. The integer targets
sit within a few MHz of a band's VPRE frequency at every search point, so they never reach that
end of a band; the fractional targets between two bands' VPRE frequencies do.

**Fix.** None applied: the band plan, the search and the pump's current are other parts'. The
bandwidth_low row stands in signoff/pending with this figure. The ways out, none run: an ICP code
raised with the lock point's distance below VPRE (the logic knows the band it kept and can read
VCTRL's side at lock), a search that compares the bands' counts at VCTRL nearer the window's
middle of the hot end, or bands spaced closer than fref so that a target sits nearer a band's
VPRE frequency.

Three attempts at a fix are recorded in note "Model: fractional bandwidth at ss, attempts": the
third (the fractional search counting over 2W and keeping the faster band unless the slower one
counts the window exactly) meets the row in the model; the logic and its twin run that search
(the same note, "The logic takes attempt 3").
