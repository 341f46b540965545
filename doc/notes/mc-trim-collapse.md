# Mismatch: one offset in the core's mirror collapses the trim

**Failure.** With a 20 mV sigma threshold offset on every transistor, four of the 16 seeds'
bands barely step with the code, and cover_high_mismatch misses at every corner. At tt, 25 C,
seeds 3, 4, 13 and 15 top out at 3.74, 4.29, 4.29 and 3.71 GHz (code 15 of seed 3 runs 2.33 to
3.74 GHz); at ss, 125 C the same seeds reach 3.50, 4.00, 3.94 and 3.63 GHz, and no band of seed
3 reaches 3.5 GHz; at ff, -40 C seeds 3 and 15 reach 4.02 and 3.78 GHz (signoff sim runs
build/k/final_tt, final_ss, final_ff, 2026-12-21, on the bias as edited at 10:32).

**Cause.** The core's current reaches VN through the mirror Npa to Npc, which runs in weak to
moderate inversion, where 20 mV moves a mirror's ratio by some 30 %; the code moves only the
core, so a low copy leaves the ring's current, and its frequency, nearly fixed. Run on the bias
alone at VCTRL 0.59 V, the ratio of I_BCP (a copy of the ring current) at code 15 to code 0 is
3.20 with no offsets; seed 3 (Npc +66.5 mV, a 3.3 sigma draw) gives 1.32, and 2.64 with Npc's
offset alone set to zero; seed 15 (Npc +41.9 mV) 1.61 and 2.49; seed 4 (Npa -32.2 mV) 1.96 and
2.77 with Npa's set to zero. Seed 13 keeps its ratio (3.34) but runs at a third of the nominal
current at code 0 (build/k/sens_tt, build/k/sens.py).

**Fix.** None in the bench: the bias is another worker's (the ring's bias redesign), and no
limit is eased. The mirrors that carry the band current need a ratio that a 20 mV offset moves
by a few percent at most (source degeneration, or a larger overdrive): the specification gives
every instance 20 mV whatever its size, so more fins do not help. The bench prints every
seed's cover and overlap and the worst seed of each figure; where no band of a seed reaches 3.5
to 4.5 GHz, its overlap has no pair to judge and is listed so, and its cover (the range nearest
4 GHz) misses a row.
