# bora_cp: slow cascode-gate drive left the pump short of its current inside the reset pulse

**What failed.** In the first PFD + pump transient (tt, I_BCP = 50 uA, code 1, zero phase error,
VCTRL at 0.35 V on 100 pF), the source side's current started about 30 ps after the sink's, neither
settled within the 81 ps reset pulse, and the pump moved -1.08 fC per reference cycle into VCTRL,
about 22 ps of static phase error (build/dev/pump/t_tt.png, tran.py, 2026-12-20).

**Cause.** The switches drive the gates of 32- and 40-fin cascodes (about 2 fF) from the bias nets
NC and PC through 2-fin pass devices; NC and PC held only their diodes and wire (under 0.5 fF), so
each edge pulled them far from their bias, and they recovered through a 12 uA diode. The DN pin
also carried three times the UP pin's gate load, so DN's edges were slower.

**Fix.** 4-fin pass and pull devices, 30 fF (x cscale) on NC and on PC, and an UP inverter sized
so that UP and DN each load the PFD with 8 fins. Both currents now pass 90 % of k * I_BCP 12 to 16 ps
after their switch input crosses VDD/2 (tt), and the net charge per cycle at zero phase error is
-0.21 fC at tt with this fix alone and -0.16 fC with the final cell
(build/dev/pump/final/tt/tt_zero, 2026-12-20).
