# bora_cp: EN low did not turn the source side off at high current

**What failed.** In the first cut EN low only pulled IBCP (the PMOS mirror gates) to VDD through a
2-fin PMOS, and NG to VSS. With both UP and DN toggling high, the pump still pushed 3.8 uA into
VCTRL at tt, 50 uA (build/dev/pump/tune.py, 2026-12-20); with a 12-fin pull-up it still pushed
9.7 uA at ss, I_BCP = 150 uA (sweep3.py).

**Cause.** The pull-up carries all of I_BCP (the bias keeps sinking it) and drops tens of mV; with
40 to 60 fins of PMOS mirror behind it, a few tens of mV of Vsg is microamps.

**Fix.** EN low also pulls PC to VDD and NC to VSS (NPcof, NNcof), so both output cascodes are off
whatever UP and DN do, and the pull-up has 16 fins. EN-low leakage became 0.1 to 0.3 uA in the
next window runs (ss, 150 uA) and, with the final cell, a net 0.11 fC per cycle at ss with the
PFD toggling at 0.5 ns of phase error (28 nA; build/dev/pump/final/ss/ss_en0, 2026-12-20); under
1 aC at tt and ff. NG is no longer pulled: with NC
at VSS the sink cannot conduct.
