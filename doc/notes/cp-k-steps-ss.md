# bora_cp: the rescaled pump's k ran 3 to 5 % high at ss

**Failure.** The first cut for the steps k = (20 + code)/24 (a unit of I_BCP/24, single 20 nm
mirrors at 2 fins a unit, the cell otherwise as before) gave k within +0.2 to +1.4 % of its
target at tt and within -0.03 to +1.0 % at ff, but +3.1 to +5.4 % at ss (UP +4.8 to +5.4 %, DN
+3.1 to +4.1 %), against +-1.5 % (build/f/v0_tt, v0_ss, v0_ff: bora.window.pump_codes with the
real bias at code 8). The cell before it read +1.3 to +6.5 % at ss (build/f/base_ss).

**Cause.** The input diode's cascode (NPinc) has its drain at the mirror gate, so its Vsd is the
mirror's Vsg less the mirror's Vsd: 105 mV at tt, 53 mV at ss (125 C lowers the lvt mirror's Vsg
to 0.22 V), where it is in triode and needs more Vsg than the saturated output cascodes. The input
mirror then sat 34 mV nearer VDD than the output mirrors at ss and 6 mV at tt (operating points
build/f/v0_ss/op, v0_tt/op), and a 20 nm mirror's current moves about 1.1 % per 10 mV of Vsd.
Moving PC and NC for less mirror Vds (build/f/v1_*) or widening the input cascodes (v2_*, v4_*)
shifted every corner together; the spread between tt and ss stayed 2.2 to 4.4 %.

**Fix.** Every mirror is two 20 nm devices in series (40 nm), and the two wide-swing diodes'
cascodes (NPinc, NNrc) carry 7/6 of the output cascodes' fins a unit; the code legs switch at the
upper device's gate, so each leg is the fixed leg's stack. k is then within -0.55 to +0.62 % at
tt, ss and ff with the real bias and the UP/DN mismatch within 0.17 % (build/f/final_tt, final_ss,
final_ff). With ideal sinks over the bias's I_BCP (tt 20 to 100 uA at 25 C and 50 to 80 uA at
-40 and 125 C; ss 20 to 60 uA; ff 20 to 150 uA at -40 C and 60 to 120 uA at 125 C) k is within
-1.13 to +1.26 % and the mismatch within 0.75 %; at ss it falls to -3.4 % at 100 uA and -9.8 %
at 150 uA, beyond the 60 uA that the bias gives there (build/f/rm5_*, the cell without the
capacitor Cspm, which sets no DC figure).
