"""Modulator twin: known answers for bora_sdm's MASH 1-1-1 (no simulator).

Phase: after the FILL rises of ndiv, from the three sums, sum_k<K (y(k) - FRAC/2^16) = (sum d(k)
- s3(K) + 2 s3(K-1) - s3(K-2)) / 2^16, s3 the third sum (zero before the start), so with the dither
off the divider's phase in VCO periods stays strictly inside +-2, and with it on the mean of y over
K rises is (FRAC + sum d / K) / 2^16 within 2/K: within 2^-16 + 2/K of FRAC/2^16, d being 0 or 1.
"""

from functools import lru_cache

import numpy as np
import pytest

from model.bora_sdm import FILL, M, SEED, Y_MAX, Y_MIN, Sdm, decode, lfsr_next, sequence

K = 1 << 16
FRACS = (1, 0x5A3C, 0x7FFF, 0x8001, 0xFFFF, 0x4CCD)   # 1, middle, near 0.5, near 1, 0.3
NDIV = 16


@lru_cache(maxsize=None)
def ys(frac: int, dither: bool) -> np.ndarray:
    """y(k) for K rises after the fill, which must show ndiv."""
    n = sequence(NDIV, frac, FILL + K, dither=dither)
    assert (n[:FILL] == NDIV).all()
    return n[FILL:] - NDIV


def dither_bits(count: int, seed: int = SEED) -> np.ndarray:
    """d(k), the LFSR's bit 0 before rise k's shift."""
    out, r = np.empty(count, dtype=np.int64), seed
    for k in range(count):
        out[k] = r & 1
        r = lfsr_next(r)
    return out


@pytest.mark.parametrize("frac", FRACS, ids=hex)
def test_phase_inside_two_periods_dither_off(frac):
    y = ys(frac, False)
    phase_m = np.cumsum(y) * M - np.arange(1, K + 1) * frac   # phase times 2^16
    assert np.abs(phase_m).max() < 2 * M, np.abs(phase_m).max() / M


@pytest.mark.parametrize("dither", (False, True), ids=("off", "on"))
@pytest.mark.parametrize("frac", FRACS, ids=hex)
def test_output_range(frac, dither):
    y = ys(frac, dither)
    assert y.min() >= Y_MIN and y.max() <= Y_MAX


def test_hand_sequence_one_eighth():
    # FRAC = 0x2000, an eighth; the textbook MASH's sums in eighths of 2^16, * a carry:
    #   s1: 1 2 3  4  5  6  7  0*       c1: 0 0 0 0 0 0 0 1
    #   s2: 1 3 6  2* 7  5* 4* 4        c2: 0 0 0 1 0 1 1 0
    #   s3: 1 4 2* 4  3* 0* 4  0*       c3: 0 0 1 0 1 1 0 1
    #   y = c1 + c2 - c2' + c3 - 2 c3' + c3'':  0 0 1 -1 1 0 -1 2
    want = [15] * FILL + list(np.array([0, 0, 1, -1, 1, 0, -1, 2]) + 15)
    assert list(sequence(15, 0x2000, FILL + 8, dither=False)) == want


@pytest.mark.parametrize("frac", FRACS, ids=hex)
def test_dithered_mean(frac):
    y = ys(frac, True)
    d = dither_bits(K)
    err_m = int(y.sum()) * M - K * frac - int(d.sum())      # (sum y - K FRAC/2^16 - sum d/2^16) 2^16
    assert abs(err_m) < 2 * M
    assert abs(y.mean() - frac / M) < 1 / M + 2 / K


def test_lfsr_maximal():
    r, n = lfsr_next(SEED), 1
    while r != SEED:
        r, n = lfsr_next(r), n + 1
    assert n == M - 1
    assert dither_bits(M - 1).sum() == M // 2


def test_reset_restarts_and_seed():
    s = Sdm(17, 0x4CCD)
    a = [s.step() for _ in range(300)]
    s.reset()
    assert [s.step() for _ in range(300)] == a
    assert list(sequence(17, 0x4CCD, 300, seed=0x1234)) != a


def test_decode():
    assert [decode(n) for n in (11, 15, 16, 22)] == [(3, 1), (7, 1), (0, 0), (6, 0)]


def test_refuses_out_of_range():
    with pytest.raises(ValueError):
        Sdm(13, 1)
    with pytest.raises(ValueError):
        Sdm(16, M)
