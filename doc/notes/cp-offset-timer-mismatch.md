# bora_cp: an offset timer on the pump's current tracked the ring's period but not its own mismatch

**Failure.** To widen the fractional lead's margins in the logic's lock window (FB ahead of REF
by 0 to 2 ns), a timer in the pump ended the offset sink's pulse: from OFS's rise a one-unit leg
on NG (I_BCP / 24, two 2-fin devices in series, as the sink's legs) drained Cot, the gates of 45
NMOS and 60 PMOS fins (about 7 fF), and the sink stopped at a minimum inverter's threshold; the
PFD's RC (Rofs 180 kohm, 1.3 to 2.3 ns) only started it. Over the corners it tracked the ring
well: t_off / T_vco 3.46 to 3.78 at 3.5 and 4.5 GHz, and the lead kept 220 ps or more from each
edge over the corners, the control window's ends and 3.5 to 4.5 GHz (build/tk/m_tt, m_ss,
m_ff; I_BCP from the corner files' bands). But one threshold offset of 20 mV, the one sigma of
an instance in the oscillator bench's mismatch mode, on the leg's lower device moved t_off at tt
from 906.8 ps to 1135.8 ps (+25 %) or 786.6 ps (-13 %) (build/tk/mm_b_p20, mm_b_m20), and on
both of its devices to 1414.9 or 621.6 ps (build/tk/mm_p20, mm_m20). The RC one-shot, under the
same offset on the NMOS of the inverter that reads its capacitor, moved from 979.4 ps to 945.7
or 1015.2 ps, -3.4 or +3.7 % (build/tk/rc_p20, rc_m20).

**Cause.** The leg runs at the pump's density, about 1 uA a fin, near threshold, where a copy of
a current moves by some 1 to 1.5 % a millivolt of threshold; a one-unit leg is a single instance,
so nothing averages its offset. One sigma of the timer is then about as wide as the margins it
was to widen (220 to 325 ps on about 0.9 ns).

**Fix.** The RC one-shot is kept (Rofs 94 kohm: note "The fractional offset's one-shot: an RC
against the ring's period"). A timer that tracks the ring's period needs a current copy that
one instance's offset moves by a few per cent at most: many unit instances in parallel, source
degeneration on the leg and its own reference, or a replica of the ring's stage biased from VP
and VN (ports on bora_vco, bora_pfd and bora_pll); not built.
