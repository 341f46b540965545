# bora_cp: one output cascode for all codes, and high current

**What failed.** With output cascodes sized for code 1 (NPc 40, NNc 32 fins), the pump at ss with
I_BCP = 150 uA and code 3 gave k_up = 1.39 and k_dn = 1.27 against 1.5, a mismatch of -9 to -11 %
at mid-window (-21 to -23 % at the window's end); at tt, 150 uA, code 3, -6 %
(build/dev/pump/rob2 and var, variant.py, 2026-12-20).

**Cause.** One cascode per side carries 3 to 6 units as the code changes, so its current density,
its Vgs and with them its mirrors' Vds move with the code. At code 3 and high current the PMOS
mirrors leave saturation first (0.665 V at ss); at code 0 the reverse: the mirrors sit deeper in
saturation than their diode and give a little more current.

**Fix.** Code switches at twice the legs' fins and the cascodes sized for the middle code, 5 units
(NPc 50, NNc 40). The mismatch at mid-window then stays within -4.2 % (ss, 150 uA, code 3) and
+4.3 % (ss, 150 uA, code 1) for codes 1 to 3 and I_BCP 20 to 150 uA; code 0 reaches +9.4 % at ss,
150 uA and stays within 3.7 % up to 100 uA (build/dev/pump/final/win_*_w1, 2026-12-20). The three
sizes at ss, 150 uA (variant.py, build/dev/pump/var):

| cascodes (fins, PMOS/NMOS) | ss 150 uA code 1 | ss 150 uA code 3 | leakage at ss |
|---|---|---|---|
| 40/32, code 1 density | +0.5 % | -9.3 % | 30 nA |
| 50/40, code 2 density (kept) | +4.3 % | -4.2 % | 38 nA |
| 60/48, code 3 density | +7.0 % | -0.5 % | 47 nA |

**Open.** A cascode per leg would hold every code at the diode's density, at four to eight more
devices; not done (device count).

**Later.** The pump was rebuilt with each output cascode as its pulse switch (`bora_cp`: NPc and
NNc, 43 fins each, 21.5 units at 2 fins a unit); the sizes above are those of the earlier pump.
