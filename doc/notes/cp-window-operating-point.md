# bora/window.py: the window run's operating point and "singular matrix"

**What failed.** The first window deck swept one pump four times (UP on, DN on, both off, EN low),
each `dc` after an `alter` of its inputs. Every `dc` solves a fresh operating point; with BSIM-CMG
through OSDI, Newton iteration from zero did not converge for this self-biased pump (nor for a
single PMOS diode fed by an ideal current source), ngspice fell back to gmin stepping, and on the
way it printed "Warning: singular matrix: check node ..." (an internal drain or thermal node, or a
logic net). bora.spice.run voids such a run. 6 of 36 cases failed (tt/ss/ff x I_BCP 20/50/150 uA
x codes 0..3; build/dev/pump/conv, 2026-12-20). A later four-copy deck that kept an EN-low copy
failed 8 of 144 (the same x -40/40/125 C), nearly all at -40 C: in the EN-low copy several nets
(NG, the reference cascode's source) are held by leakage alone; the oscillator bench met it too
(note "Oscillator bench: the pump's window run met a singular matrix with the real bias").

**Cause.** No voltage limiting in the OSDI models: the first Newton step from zero throws the
high-impedance self-biased nets far off, and gmin stepping then passes through near-singular
matrices; nets defined only by leakage (EN low, -40 C) make it worse.

**Fix.** The deck places three copies of the pump (UP on, DN on, both off), each with its own copy
of the IBCP supply, so that one operating point serves the whole run; gives every net of each copy
a .nodeset value (bora.window._cp_hints, set mid-way in the spread of the operating points seen
over corners, currents and temperatures); starts the sweep at VDD/2, walks down, then sweeps up;
and stops two steps short of each rail; a voided run is run once more from a second set of hints
(the values seen near 150 uA). The EN-low leakage is measured in the pump's own transient bench
instead. Result with the final cell: 1 of 144 cases failed on both tries (tt, 40 C, 150 uA, code
2: singular matrix at an internal node of a code switch) and 46 of 144 passed through gmin stepping
without a singular matrix (build/dev/pump/rob2, rob2.py, 2026-12-20), so a warning can still void
a window run, most likely near 150 uA. Tried and dropped: .option rshunt (singular matrix on a simple diode at 1e9), clamp
resistors released after the first op (17 of 144 failed), pivtol/pivrel (1 of 144 failed), a
supply-ramp homotopy in one dc and transients from .ic (both failed at -40 C).
**Open.** Whether a gmin-stepping warning followed by "stepping completed" should void a run is the
runner's rule, not this deck's; the lead decides.
