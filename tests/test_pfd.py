"""Tests of the PFD bench's readings.

Synthetic PFD waveforms, and the loop bench's step comparison.
"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from bora import pfd  # noqa: E402
from bora.pfd import PfdError, Pair  # noqa: E402

VDD = 0.7
PS = 1e-12
T = 1.6e-9
RAMP = 10 * PS      # 0-100 % edges of the synthetic waves
DT = 0.5 * PS       # sample step


def wave(t, edges):
    """0/VDD wave from (rise, fall) times (fall may be inf), linear RAMP edges centred on each
    time, so that the 50 % crossing is the time itself."""
    v = np.zeros_like(t)
    for r, f in edges:
        up = np.clip((t - r) / RAMP + 0.5, 0, 1)
        dn = np.clip((t - f) / RAMP + 0.5, 0, 1) if np.isfinite(f) else 0.0
        v += up - dn
    return VDD * v


def pfd_waves(errors, t_reset=85 * PS, t_cq=15 * PS, thr=100 * PS, lkw_mid=None):
    """REF rising at k T, FB at k T + e (None: no FB edge); UP and DN rise t_cq after their
    edges and fall t_reset after the later one rises; LKW, at each REF fall, is high when
    |e| > thr or FB is missing (lkw_mid: a cycle index whose LKW sits at VDD/2)."""
    n = len(errors)
    t = np.arange(0, (n + 0.5) * T, DT)
    ref, fb, up, dn, lk = [], [], [], [], []
    up_open = None
    for k, e in enumerate(errors):
        tr = 0.3 * T + k * T
        ref.append((tr, tr + T / 2))
        if e is None:
            if up_open is None:
                up_open = tr + t_cq
            level = 1.0
        else:
            if up_open is not None:
                up.append((up_open, tr + max(0, e) + t_cq + t_reset))
                up_open = None
            else:
                up.append((tr + t_cq, tr + max(0, e) + t_cq + t_reset))
            fb.append((tr + e, tr + e + 250 * PS))
            dn.append((tr + e + t_cq, tr + max(0, e) + t_cq + t_reset))
            level = 1.0 if abs(e) > thr else 0.0
        if k == lkw_mid:
            level = 0.5
        lk.append((tr + T / 2 - 0.3 * T, level))
    if up_open is not None:
        up.append((up_open, np.inf))
    lkw = np.zeros_like(t)
    for (ts, lv) in lk:
        lkw[t >= ts] = lv * VDD
    return t, wave(t, ref), wave(t, fb), wave(t, up), wave(t, dn), lkw


def pairs_of(errors, **kw):
    t, r, f, u, d, lk = pfd_waves(errors, **kw)
    return pfd.read_pairs(t, r, f, u, d, lk, VDD, T)


def test_pairs_read_error_widths_and_overlap():
    errs = [0.0, 40 * PS, -60 * PS, 150 * PS, -150 * PS]
    p = pairs_of(errs)
    assert len(p) == len(errs)
    for pair, e in zip(p, errs):
        # linear edges sampled at 0.5 ps: the interpolated crossings are exact to rounding
        assert pair.err == pytest.approx(e, abs=1e-15)
        assert pair.up == pytest.approx(85 * PS + max(0.0, e), abs=1e-15)
        assert pair.dn == pytest.approx(85 * PS + max(0.0, -e), abs=1e-15)
        assert pair.overlap == pytest.approx(85 * PS, abs=1e-15)
        assert pair.lkw == (1.0 if abs(e) > 100 * PS else 0.0)


def test_t_reset_is_the_overlap_at_zero_error():
    p = pairs_of([0.0, 0.0, 30 * PS])
    assert pfd.t_reset_of(p) == pytest.approx(85 * PS, abs=1e-15)
    with pytest.raises(PfdError):
        pfd.t_reset_of(pairs_of([30 * PS, -30 * PS]))


def test_window_brackets_the_threshold_of_each_sign():
    thr = 103.4 * PS
    errs = [s * x * PS for x in range(60, 150, 10) for s in (1, -1)]
    p = pairs_of(errs, thr=thr)
    for s in (1, -1):
        lo, hi = pfd.window_of(p, s)
        assert lo == pytest.approx(100 * PS, abs=1e-15)
        assert hi == pytest.approx(110 * PS, abs=1e-15)
    with pytest.raises(PfdError):          # a 10 ps bracket is too wide for the bench's figure
        pfd.window_bracket(p, 1)
    fine = [s * (103 + x) * PS for x in (0.0, 0.9, 1.8) for s in (1, -1)]
    p = pairs_of(fine, thr=thr)
    assert pfd.window_bracket(p, -1) == pytest.approx(103.45 * PS, abs=1e-15)


def test_window_refuses_a_level_between_and_a_detector_that_does_not_turn():
    errs = [60 * PS, 90 * PS, 120 * PS, 150 * PS]
    with pytest.raises(PfdError, match="neither low nor high"):
        pfd.window_of(pairs_of(errs, lkw_mid=2), 1)
    with pytest.raises(PfdError, match="never"):
        pfd.window_of(pairs_of(errs, thr=500 * PS), 1)
    with pytest.raises(PfdError, match="always"):
        pfd.window_of(pairs_of(errs, thr=10 * PS), 1)


def test_window_refuses_low_again_above_the_threshold():
    p = pairs_of([60 * PS, 90 * PS, 120 * PS, 150 * PS])
    bad = [Pair(x.t_ref, x.err, x.up, x.dn, x.overlap, 0.0 if i == 3 else x.lkw)
           for i, x in enumerate(p)]
    with pytest.raises(PfdError, match="low again"):
        pfd.window_of(bad, 1)


def test_missing_fb_reads_up_stuck_and_lkw_high():
    p = pairs_of([0.0, 0.0, None, None, None])
    ab = pfd.absent_high(p)
    assert ab.size == 3 and np.all(ab == 1.0)
    assert np.isinf(p[2].up)


def test_turn_on_of_an_exponential_current():
    t = np.arange(0, 400 * PS, 0.25 * PS)
    tau, t0, i0 = 10 * PS, 50 * PS, 47e-6
    i = np.where(t > t0, -i0 * (1 - np.exp(-(t - t0) / tau)), 0.0)
    a50, a90 = pfd.turn_on(t, i, t0, 350 * PS)
    # exact: tau ln 2 and tau ln 10, less the plateau's shortfall (e^-25, nil); linear
    # interpolation between 0.25 ps samples errs by under 1 fs here
    assert a50 == pytest.approx(tau * np.log(2), abs=2e-15)
    assert a90 == pytest.approx(tau * np.log(10), abs=2e-15)
    with pytest.raises(PfdError):
        pfd.turn_on(t, i, 0.0, 20 * PS)


def test_compare_step_is_the_largest_difference_as_a_share_of_the_step():
    import pll_bench
    t = np.arange(40) * 4e-9
    model = 25e-12 * np.exp(-t / 200e-9)
    tr = model.copy()
    tr[7] += 3e-12
    assert pll_bench.compare_step(t, tr, model) == pytest.approx(12.0, rel=1e-12)
    with pytest.raises(ValueError):
        pll_bench.compare_step(t, tr[:-1], model)
    with pytest.raises(ValueError):
        pll_bench.compare_step(t, np.where(t > 1e-7, np.nan, tr), model)


def test_band_fit_root_and_slope_known_answer():
    from bora.oscsim import Band
    from bora.spice import SimError
    v = [0.30, 0.33, 0.36]
    f = [4.1e9 - 3.0e9 * (x - 0.33) - 10e9 * (x - 0.33) ** 2 for x in v]
    band = Band(7, np.array(v), np.array(f))
    root = band.vctrl_for(4.05e9)
    assert 4.1e9 - 3.0e9 * (root - 0.33) - 10e9 * (root - 0.33) ** 2 == pytest.approx(4.05e9)
    assert band.kvco(0.33) == pytest.approx(-3.0e9)
    assert band.kvco(0.36) == pytest.approx(-3.6e9)
    with pytest.raises(SimError):
        band.vctrl_for(5.0e9)   # beyond the points and a quarter of their span
