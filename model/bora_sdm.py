"""bora_sdm, cycle by cycle: the MASH 1-1-1 modulator's bit-exact twin. At FB rise k, with the
registers as they stand before it (c[0] the carry one rise earlier, c[1] two, c[2] three):

    y(k) = c1[2] + c2[1] - c2[2] + c3[0] - 2 c3[1] + c3[2],  N(k) = ndiv + y(k)
    s1 <- s1 + frac + d(k), carry c1   (16 bits; d(k) the LFSR's bit 0 when dithered)
    s2 <- s2 + s1,          carry c2   (s1 before the rise)
    s3 <- s3 + s2,          carry c3   (s2 before the rise)

That is the textbook MASH's N(k - FILL): the first FILL rises after the release show ndiv.
"""

from __future__ import annotations

import numpy as np

BITS = 16
M = 1 << BITS                 # FRAC's full scale
MASK = M - 1
SEED = 0xACE1
SYNC_RISES = 2                # FB rises after rst_n's release in the synchroniser, showing ndiv
FILL = 3                      # FB rises after those with ndiv: the carries' registers filling
N_MIN, N_MAX = 14, 18
Y_MIN, Y_MAX = -3, 4


def lfsr_next(r: int) -> int:
    """x^16 + x^14 + x^13 + x^11 + 1, shifted towards bit 0."""
    bit = (r ^ (r >> 2) ^ (r >> 3) ^ (r >> 5)) & 1
    return (r >> 1) | (bit << 15)


def decode(n: int) -> tuple[int, int]:
    """(p, ext) for a count N: N < 16 is 8 + P with EXT, else 16 + P."""
    return (n - 8, 1) if n < 16 else (n - 16, 0)


class Sdm:
    """The modulator at ndiv + frac/2^16; dither: the one-LSB dither on (dither_en)."""

    def __init__(self, ndiv: int, frac: int, dither: bool = True, seed: int = SEED):
        if not N_MIN <= ndiv <= N_MAX:
            raise ValueError(f"ndiv {ndiv} outside {N_MIN}..{N_MAX}")
        if not 0 <= frac <= MASK:
            raise ValueError(f"frac {frac} outside 0..{MASK}")
        self.ndiv, self.frac, self.dither, self.seed = ndiv, frac, bool(dither), seed & MASK
        self.reset()

    def reset(self) -> None:
        """The registers as rst_n leaves them; the next step is the first FB rise after the
        synchroniser's SYNC_RISES."""
        self.s1 = self.s2 = self.s3 = 0
        self.c1 = [0, 0, 0]
        self.c2 = [0, 0, 0]
        self.c3 = [0, 0, 0]
        self.lfsr = self.seed

    def step(self) -> int:
        """One FB rise: the N(k) that p and ext show after it."""
        c1, c2, c3 = self.c1, self.c2, self.c3
        y = c1[2] + c2[1] - c2[2] + c3[0] - 2 * c3[1] + c3[2]
        d = self.lfsr & 1 if self.dither else 0
        t1 = self.s1 + self.frac + d
        t2 = self.s2 + self.s1
        t3 = self.s3 + self.s2
        self.s1, self.s2, self.s3 = t1 & MASK, t2 & MASK, t3 & MASK
        self.c1 = [t1 >> BITS] + c1[:2]
        self.c2 = [t2 >> BITS] + c2[:2]
        self.c3 = [t3 >> BITS] + c3[:2]
        self.lfsr = lfsr_next(self.lfsr)
        return self.ndiv + y


def sequence(ndiv: int, frac: int, count: int, dither: bool = True,
             seed: int = SEED) -> np.ndarray:
    """N(k) for the first count FB rises after the synchroniser's (FILL of ndiv first)."""
    s = Sdm(ndiv, frac, dither, seed)
    return np.fromiter((s.step() for _ in range(count)), dtype=np.int64, count=count)
