# bora_cp: the stacked cut drew twice the charge per cycle at zero phase error

**Failure.** In the PFD and pump transient (bora.pfd.pfd_deck: I_BCP 47 uA ideal, code 1, VCTRL
held at 0.34 V, zero phase error), the stacked cell moved -0.436 fC per reference cycle at tt,
-0.475 fC at ss and -0.294 fC at ff, against -0.199, -0.177 and -0.127 fC for the cell before it
(build/f/tm3_tt, tm3_ss, tm3_ff against build/f/ttoday_*).

**Cause.** Each side's mirror output (snm, spm) collapses to its rail while the side is off and is
recharged from VCTRL when it turns on. The stacked legs and the gate-switched code legs leave less
capacitance on snm and spm than the single mirrors and drain switches did, so the cascode's gate
edge at turn-off kicks snm 31 mV below VSS and spm 16 mV above VDD (tt); the sink's recharge from
VCTRL then outweighs the source's (build/f/q4_tt). Resizing the output cascodes (NNc 36, NPc 50
fins) moved it by under 0.01 fC (build/f/q1_tt, q2_tt).

**Fix.** 3 fF (x cscale) from spm to VDD, which evens the two sides' charge: -0.059 fC at tt,
+0.012 fC at ss, -0.035 fC at ff (build/f/tfin_tt, tfin_ss, tfin_ff); -0.024, +0.046 and -0.028 fC with twice
the wire load (build/f/qfin_w2_*). Each side passes 90 % of its current 26 to 41 ps after its input crosses
VDD/2, inside the PFD's reset overlap of 60 to 125 ps (tfin_*).
