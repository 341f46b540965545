"""bora_sdm, cycle by cycle: the MASH 1-1-1 modulator's bit-exact twin. Each FB rise k:

    s1 = s1 + frac + d(k)   carry c1       (16 bits each, d(k) the LFSR's bit 0 when dithered)
    s2 = s2 + s1            carry c2
    s3 = s3 + s2            carry c3
    y(k) = c1 + c2 - c2' + c3 - 2 c3' + c3''  (' one FB period earlier), N(k) = ndiv + y(k)

The RTL makes the same N(k) three rises later (its second and third stages add the sums of the
rise before, its carries are registered) and shows ndiv for those three and the synchroniser's two.
"""

from __future__ import annotations

import numpy as np

BITS = 16
M = 1 << BITS                 # FRAC's full scale
MASK = M - 1
SEED = 0xACE1
SYNC_RISES = 5                # FB rises after rst_n's release that still show ndiv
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
        """The registers as rst_n leaves them; the next step is the first FB rise with the
        synchroniser released."""
        self.s1 = self.s2 = self.s3 = 0
        self.c2d = self.c3d = self.c3dd = 0
        self.lfsr = self.seed

    def step(self) -> int:
        """One FB rise: the N(k) that p and ext show after it."""
        d = self.lfsr & 1 if self.dither else 0
        t1 = self.s1 + self.frac + d
        c1, self.s1 = t1 >> BITS, t1 & MASK
        t2 = self.s2 + self.s1
        c2, self.s2 = t2 >> BITS, t2 & MASK
        t3 = self.s3 + self.s2
        c3, self.s3 = t3 >> BITS, t3 & MASK
        y = c1 + c2 - self.c2d + c3 - 2 * self.c3d + self.c3dd
        self.c2d, self.c3dd, self.c3d = c2, self.c3d, c3
        self.lfsr = lfsr_next(self.lfsr)
        return self.ndiv + y


def sequence(ndiv: int, frac: int, count: int, dither: bool = True,
             seed: int = SEED) -> np.ndarray:
    """N(k) for the first count FB rises after reset."""
    s = Sdm(ndiv, frac, dither, seed)
    return np.fromiter((s.step() for _ in range(count)), dtype=np.int64, count=count)
