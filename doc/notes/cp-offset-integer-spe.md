# bora_cp: the idle offset sink moved the integer loop's static phase error by about 0.9 ps

**Failure.** With FRACEN low (integer mode) the loop bench read a static phase error of -1.39 ps
at tt against -2.26 ps for the design before the offset (build/l_tt2 against build/l_tt_base,
the same bench on that commit's tree), and -1.89 ps at ss against the release table's -0.99 ps
(build/l_ss). The same runs at tt: frequency error -4.26 against -1.88 ppm, reference spur -83.1
against -84.4 dBc, power 6.328 mW both, model against transistors 1.25 against 1.56 %.

**Cause.** Two, both in the pump, not in the PFD's inputs.
- At tt the net charge a cycle at zero error moved from -0.060 to -0.013 fC (PFD and pump alone,
  ideal I_BCP 47 uA: build/base/int_tt against build/d4/int_tt), 1.1 ps of the pump's 41 uA: the
  offset legs double the gate load on NG (and their idle switch sits on NC), which changes how
  far UP's turn-on kicks the sink's gate. At ss it moved by 0.003 fC, at ff by +0.069 fC.
- At 125 C the offset's cascode NNo (rvt, 43 fins, off) adds drain leakage on VCTRL, as NNc has:
  the pump's net leakage with both sides off at 0.35 V went from +23.7 to +12.4 nA (build/leak/
  l2_old against l2_ungated), which the loop makes up with about 1 ps more of DN (11.3 nA x 4 ns
  over about 36 uA).
The PFD's FB input is not the cause: a first form of the offset flip-flop with FB also on its
precharge PMOS read -1.53 ps at tt (build/l_tt), the form kept (FB on one idle NMOS) -1.39 ps.

**Fix.** None taken, and the rows hold: the static phase error row is 10 ps at ss. Holding the
offset legs' upper gates at VSS in integer mode (a FRACEN input to the pump and eight static
switches) took back only 1.6 of the 11.3 nA (build/leak/l2_gated): the rest is NNo's drain
leakage, not its channel; it was not kept. The pump's net leakage is about half what it was, so
the filter drifts less while the pump is off. Evening the zero-error charge again (the 3 fF on
spm of note "bora_cp: the stacked cut drew twice the charge per cycle at zero phase error") was
not tried: the three corners moved by -0.003 to +0.069 fC, not by one amount. Feeding the offset
legs' NG gates through 100 kohm (x rscale), so that NG keeps its own load at UP's edges, took the
zero-error charge back to -0.042, -0.029 and -0.022 fC at tt, ss and ff (build/d5/int_*), but the
offset legs' gates then rode their own turn-on kick and t_off went from 1037 to 1333 ps at tt
(build/d5/frac_tt); it was not kept, and is the lead for a next try (a capacitor on those gates to
VSS against the kick, then t_off resized).
