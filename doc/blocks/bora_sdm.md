# bora_sdm: the fractional-N modulator

Turns NDIV + FRAC/2^16 into a count N(k) for every FB period, so that the divider's mean ratio is
the fractional target. Synthesisable SystemVerilog, `rtl/bora_sdm.sv`, clocked by FB alone;
bora_ctrl instantiates it and selects its P and EXT in fractional mode.

## How it works

- MASH 1-1-1: three 16-bit accumulators, the first adding FRAC (plus the dither bit), the second
  the first's sum, the third the second's. Their carries make y(k) = c1 + (1 - z^-1) c2 +
  (1 - z^-1)^2 c3 in -3..+4, and N(k) = NDIV + y(k) in 11..22.
- To close at FB's 1250 ps, the second and third stages add the sum that the stage before
  registered at the rise before, and the carries are registered and aligned, so N(k) is the
  textbook MASH's three rises later (note "Logic: the modulator's chained accumulators missed
  clk_fb's 1250 ps by 548 ps").
- Dither: bit 0 of a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1, period 65535) into
  the first accumulator's LSB when `dither_en` is high, against limit cycles at simple fractions.
  It adds half an LSB to FRAC on average: fref/2^17, 1.9 kHz at the output, about 0.5 ppm.
- Reset: asserted at once by `rst_n`, released through two flip-flops on FB. From the release,
  P and EXT show NDIV for the synchroniser's two rises and three more while the carries' registers
  fill, then N(k).
- P and EXT are decoded from N ahead of their flip-flops (N < 16: EXT high, P = N - 8; else
  P = N - 16), so they leave the FB domain registered. They have no reset: in reset they take
  NDIV's decode at each FB rise.

## Twin and tests

`model/bora_sdm.py` is the bit-exact twin: `Sdm(ndiv, frac, dither, seed)` with `reset()` and
`step()` (the N that P and EXT show after the next FB rise from the synchroniser's release on;
`SYNC_RISES` = 2 before that, `FILL` = 3 of NDIV first), and `sequence()`.

`tests/test_sdm.py` (pytest, about 2 CPU-seconds) checks against worked answers: with the dither
off, the running sum of y - FRAC/2^16, the divider's phase in VCO periods, stays strictly inside
+-2 over 2^16 rises for FRAC = 1, 0x5A3C, 0x7FFF, 0x8001, 0xFFFF and 0x4CCD (from the sums: it is
-(s3(K) - 2 s3(K-1) + s3(K-2))/2^16); y stays in -3..+4 with the dither off and on; a hand-worked
sequence at FRAC = 0x2000; with the dither on, the mean of y over 2^16 rises is within
2^-16 + 2^-15 of FRAC/2^16 (the bound from the same sums, d being 0 or 1).

The logic bench runs `tb/test_bora_sdm.py` beside bora_ctrl's cases: the RTL against the twin
rise by rise over eight seeded random (NDIV, FRAC), the dither off and on, 2000 rises each, and an
asynchronous reset in the middle of a run. Both pass (build/logic_final, 2026-12-23; the whole bench
72 cases, 51.2 CPU-seconds, of which the modulator's build and cases about 2). The planted fault
`tests/faults/sdm_c2_undelayed.patch` (the second stage's carry taken undelayed) fails both, and
22 of bora_ctrl's fractional cases with them: 24 failures of 72 (the whole bench on a patched
copy, build/logicfault/run, 2026-12-23).
