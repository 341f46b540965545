# bora_cp: the stacked pump's new nets have no starting values in the window deck

**Failure.** With stacked mirrors, the four-code run of bora.window.pump_codes (eight pump copies)
found its operating point only through gmin stepping at tt: 15 to 19 CPU-seconds a run against
2.5 to 3 for the cell before it (build/f/final_tt/pump, m0_tt/pump, base_tt/pump); at ff one of
two variants did too (m0_ff/pump; not final_ff/pump). The first stacked cut, with
a drain switch in series with each stacked code leg, also printed "singular matrix" at an internal
node of a code leg before gmin stepping recovered (build/f/v5_tt/pump). ss converged directly.

**Cause.** bora.window gives .nodeset values for the cell's nets by name; the stacks' inner nets
(tin, tr, tnr, tbn, tn1..tn3, tp1..tp3) and the code legs' gate nets (gn1, gn2, gp1, gp2) are not
among them, and the old names sn1, sn2, sp1 and sp2 are gone (ngspice prints "Nodeset on
non-existent node ... ignored"). With starting values for the new nets the same deck took 3.4
CPU-seconds without gmin stepping (build/f/h0_tt/hint; 4.3 s with the output legs' inner nets
only, h2_tt).

**Fix.** In the cell: the code legs switch at the upper device's gate instead of through a drain
switch (no singular matrix since, build/f/m0_*, final_*). Open: the starting values for the new
nets belong in bora.window's table of hints, which this cell's designer may not edit; until then
the four-code runs pass through gmin stepping at tt. The oscillator bench's single-code
window runs converged directly in 12 of 15 (three at ss went through gmin stepping), none needed
a retry, and its window parts took 8.8 and 7.2 CPU-seconds at tt and ss against 8.3 and 8.3
with the cell before it (build/f/osc_tt, osc_ss against build/d/tt, ss).
