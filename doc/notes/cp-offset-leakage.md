# bora_cp: the offset sink's idle cascode moved the static phase error at ss by 0.9 ps

**Failure.** With FRACEN low (integer mode), the loop bench at ss read a static phase error of
-1.889 ps against -0.992 ps before the offset (build/l_ss, against the release table of the
design before it); reference spur -80.8 dBc against -79.5 dBc. The PFD and pump alone moved by
far less: the net charge a cycle at zero error by 0.003 fC at ss (build/base/int_ss against
build/d1/int_ss), 0.08 fs of the pump's current.

**Cause.** Leakage at 125 C: the offset sink's cascode NNo (rvt, 43 fins, off) sits on VCTRL as
NNc does. With both sides off the pump's net leakage into VCTRL at 0.35 V went from +23.7 to
+12.4 nA (code 1, I_BCP 47 uA; build/leak/l2_old against l2_ungated), 11.3 nA less, which the
loop makes up with about 1 ps more of DN (11.3 nA x 4 ns over about 36 uA). Holding the offset
legs' upper gates at VSS in integer mode (a FRACEN input to the pump and eight static switches)
took back only 1.6 nA of it (build/leak/l2_gated): the rest is NNo's drain leakage, not its
channel.

**Fix.** None taken: the gating was not kept (a port and eight devices for 0.15 ps). The row's
limit is 10 ps; the pump's net leakage is about half what it was, so the filter drifts less
while the pump is off. The same run's other figures at ss: frequency error -4.41 ppm, power
5.65 mW, model against transistors 1.21 % (no figures of the design before it at ss were at
hand to set them against).
