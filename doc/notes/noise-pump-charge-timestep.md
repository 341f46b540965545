# Noise bench: the pump's net charge per period depended on the time step

**Failure.** The PFD and pump's net charge per reference period at zero phase error, with the
pump's output held at VCTRL against VDD, read -110, -209 and -128 aC at 0.98, 1 and 1.02 of VDD
with a 5 ps step: not monotonic (build/c2/dev/tt/pump, pump2). At VDD alone it read -209 aC with
a 5 ps step, -149 with 2 ps, -148 with 1 ps and -149 with 0.5 ps (build/c2/dev/tt/p3_*); the
slope against VDD from 2 ps steps was 60 % off the 0.5 ps one. Coarser steps between finer
windows stopped on "timestep too small" at the PFD's node xu1: 20 ps at tt (p4_*), 10 ps at ff
as REF fell (build/c2/dev/ff_nofall, ff_fall1, ff_fall5).

**Cause.** The net charge is a difference of about 4 % between two pulses of 3.9 fC each, and
the switching edges, a few picoseconds long, are under-resolved at 2 to 5 ps; the PFD's
precharge node xu1 does not converge under large steps as REF falls.

**Fix.** The PFD and pump deck steps 1 ps from 30 ps before to 170 ps after each REF rising edge
and 2 ps about each falling edge (breakpoints of a dummy PWL source), 5 ps elsewhere, starts from
its operating point with REF held low until its first rising edge: the charges agree with a
0.5 ps run within 0.2 % (build/c2/dev/tt/p5a, p5b), and ff runs (build/c2/dev/ff_tmax5).
