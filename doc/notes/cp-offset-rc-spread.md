# The fractional offset's one-shot: an RC against the ring's period

**Failure.** The logic's fractional lock criterion wants FB ahead of REF by 0 to 2 ns (REF read
low at FB's rise, REF's low half) on every cycle; the loop holds FB ahead by t_off, and the
modulator moves FB by ±2 VCO periods about it (±571 ps at N = 14, 3.5 GHz). With Rofs at
100 kohm the PFD's offset one-shot gave t_off 1037 ps at tt, 1366 ps at ss, 751 ps at ff
(build/d4/frac_*): the lead reached 1937 ps at ss, 63 ps from the window's edge, and came within
180 ps of the other at ff.

**Cause.** An RC one-shot spreads as rscale x cscale, 0.72 to 1.32 (1.8x) over the corners, and
the pump's balance moves it further with the ratio of the offset sink's current to DN's source
over the control window (-13 to +15 % at ss). That spread and the modulator's excursion together
fill the 2 ns window: centring is all that sizing can do.

**Fix.** Rofs 94 kohm: ff's and ss's t_off add to 2 ns, so the lead is centred in the
window at mid-window, 144 ps from each edge (715.7, 979.4, 1284.8 ps: build/fb/ff, tt, ss). At
the control window's ends ss's high end still leaves the window by 44 ps at N = 14 (t_off
1472.6 ps at VCTRL 0.505 V) and ff's low end keeps 79 ps (650.7 ps at 0.0925 V); at the corners'
own lock points the margins are 118 ps or more.

**Tried.** A one-shot whose delay tracks the ring's period: the ring's current tracks its
frequency closely (I_BCP x T_vco is 11.40 to 11.70 fC at tt, 10.35 to 10.80 fC at ss and 13.56
to 13.80 fC at ff over 3.5 to 4.5 GHz and every band: the committed corner files). A timer in
the pump on a one-unit copy of I_BCP into MOS-gate capacitance kept 220 ps or more from the
window's edges over the corners, the control window's ends and 3.5 to 4.5 GHz, but a single
instance's 20 mV threshold offset moved it by -13 to +25 %: note "bora_cp: an offset timer on the
pump's current tracked the ring's period but not its own mismatch". The RC one-shot stays.
