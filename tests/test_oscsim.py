"""Tests of temp_hold's arithmetic and of the oscillator bench's step lengths."""

# Synthetic points whose answer is known by construction: at every point code c runs at
# (12 + c) x 250 MHz at VPRE, so the search keeps code N - 12 for every N (the counts are worked
# through in tests/test_search.py), and each band spans 0.8 to 1.2 times that frequency over the
# window (a 20 % margin) unless a case moves one end.

import math

import numpy as np
import pytest

from bora import oscsim
from bora.oscsim import Band, HoldError, HoldPoint, MissingCodes, hold_missing, temp_hold

FREF = 250e6
W = 64
NS = range(14, 19)


def point(temp, vdd, f_scale=1.0, edits=None, drop=()):
    """A HoldPoint with f_vpre = f_scale x (12 + c) x 250 MHz, f_a = 1.2 and f_b = 0.8 of
    (12 + c) x 250 MHz; edits {code: (f_a, f_b)} replace a band's ends; `drop` leaves codes out."""
    f0 = {c: (12 + c) * FREF for c in range(16) if c not in drop}
    fa = {c: 1.2 * f for c, f in f0.items()}
    fb = {c: 0.8 * f for c, f in f0.items()}
    for c, (a, b) in (edits or {}).items():
        fa[c], fb[c] = a, b
    return HoldPoint(temp, vdd, {c: f_scale * f for c, f in f0.items()}, fa, fb, (0.1, 0.6))


def test_uniform_bands_hold_by_20_percent():
    pts = [point(-40, 0.665), point(125, 0.735)]
    res = temp_hold(pts, NS, FREF, W)
    assert res.worst.margin == pytest.approx(20.0, abs=1e-9)
    assert len(res.cases) == 5 * 2 * 2                 # N x search points x hold points
    assert all(c.code == c.n - 12 for c in res.cases)
    assert res.w == W


def test_band_that_just_holds_and_one_that_misses_by_2_percent():
    # at (125 C, 0.735 V): code 4 (N = 16, 4.0 GHz) slows to exactly 4.0 GHz at the window's high
    # end (margin 0: it just holds); code 5 (N = 17, 4.25 GHz) tops out at 0.98 x 4.25 GHz at
    # the window's low end (margin -2 %: N x fref lies 2 % above the band)
    edits = {4: (4.8e9, 4.0e9), 5: (0.98 * 4.25e9, 3.4e9)}
    pts = [point(-40, 0.665), point(125, 0.735, edits=edits)]
    res = temp_hold(pts, NS, FREF, W)
    w = res.worst
    assert w.margin == pytest.approx(-2.0, abs=1e-9)
    assert (w.n, w.code, w.hold, w.end) == (17, 5, (125, 0.735), "fast")
    by = res.by_search()
    for s in ((-40, 0.665), (125, 0.735)):
        assert by[(16, s)].margin == pytest.approx(0.0, abs=1e-9)
        assert by[(16, s)].hold == (125, 0.735) and by[(16, s)].end == "slow"
        assert by[(17, s)].margin == pytest.approx(-2.0, abs=1e-9)
        assert by[(18, s)].margin == pytest.approx(20.0, abs=1e-9)


def test_code_searched_at_one_point_is_held_at_the_other():
    # at (-40 C, 0.665 V) every code runs 6 % slow at VPRE: for N = 16 the search keeps code 5
    # there (8: 75, 4: 60, 6: 67, 5: 63 kept; c+1 = 6 counts 67: keep 5), not 4.
    # At (125 C, 0.735 V) code 5's band reaches down only to 1.03 x 4.0 GHz: -3 %.
    slow = point(-40, 0.665, f_scale=0.94)
    fast = point(125, 0.735, edits={5: (5.1e9, 1.03 * 4.0e9)})
    res = temp_hold([slow, fast], [16], FREF, W)
    by = res.by_search()
    assert by[(16, slow.key)].code == 5
    assert by[(16, fast.key)].code == 4
    assert res.worst.margin == pytest.approx(-3.0, abs=1e-9)
    assert (res.worst.search, res.worst.hold, res.worst.end) == (slow.key, fast.key, "slow")
    # the case searched and held at the same point is there too: code 5 at -40 C holds 4.0 GHz
    # inside 3.4 .. 5.1 GHz, min(1.1, 0.6) / 4.0 = 15 %
    same = [c for c in res.cases if c.search == slow.key and c.hold == slow.key]
    assert same[0].margin == pytest.approx(15.0, abs=1e-9)


def test_hold_point_from_bands():
    # a band measured at a, mid, b: its ends are f_a, f_b and f at VPRE comes from its fit
    b = Band(7, np.array([0.1, 0.35, 0.6]), np.array([5.0e9, 4.0e9, 3.2e9]))
    p = oscsim.hold_point(40, 0.7, [b], {7: 0.35}, (0.1, 0.6))
    assert p.f_a[7] == 5.0e9 and p.f_b[7] == 3.2e9
    assert p.f_vpre[7] == pytest.approx(4.0e9, rel=1e-12)
    with pytest.raises(HoldError):
        oscsim.hold_point(40, 0.7, [b], {7: 0.35}, (0.12, 0.6))   # not the window's ends


def test_missing_codes_are_named():
    # the search at (40 C) asks first for code 8, which is not there; code 4 (picked elsewhere
    # for N = 16) is not there either
    pts = [point(-40, 0.665), point(40, 0.735, drop=(8, 4))]
    miss = hold_missing(pts, [16], FREF, W)
    assert miss == {(40, 0.735): {8, 4}}
    with pytest.raises(MissingCodes) as e:
        temp_hold(pts, [16], FREF, W)
    assert e.value.missing == {(40, 0.735): {8, 4}}


@pytest.mark.parametrize("bad", [
    dict(edits={5: (3.0e9, 3.4e9)}),          # band's fast end below its slow end
    dict(edits={5: (math.nan, 3.4e9)}),       # not a number
    dict(edits={5: (4.0e9, -1.0)}),           # negative
])
def test_bad_band_raises(bad):
    with pytest.raises(HoldError):
        temp_hold([point(-40, 0.665), point(40, 0.735, **bad)], NS, FREF, W)


def test_bad_points_raise():
    with pytest.raises(HoldError):
        temp_hold([], NS, FREF, W)
    with pytest.raises(HoldError):
        temp_hold([point(-40, 0.665)], [], FREF, W)
    with pytest.raises(HoldError):
        temp_hold([point(-40, 0.665), point(-40, 0.665)], NS, FREF, W)   # a point twice
    p = point(-40, 0.665)
    odd = HoldPoint(40, 0.735, dict(p.f_vpre), dict(p.f_a), {c: p.f_b[c] for c in range(15)})
    with pytest.raises(HoldError):
        temp_hold([p, odd], NS, FREF, W)                                  # f_a, f_b disagree
    wrong = HoldPoint(40, 0.735, {**p.f_vpre, 16: 1e9}, dict(p.f_a), dict(p.f_b))
    with pytest.raises(HoldError):
        temp_hold([p, wrong], NS, FREF, W)                                # no code 16


# ------------------------------------------------------------------------------------------------
# A point from stepped runs: f(v) = f0(c) - 3 GHz/V x v + 1 GHz/V^2 x v^2 and
# VPRE(v) = 0.35 V + 0.002 x (v - 0.35 V) in every code, so VPRE's fixed point is 0.35 V


def fq(c, v):
    return 3.0e9 + 0.25e9 * c - 3.0e9 * v + 1.0e9 * v * v


def sr(c, v):
    step = oscsim.Step(c, v, 0.7, 1e-9, 1e-9)
    return oscsim.StepResult(step, fq(c, v), 3e-3, 0.35 + 0.002 * (v - 0.35), 50e-6, 4)


def test_point_from_steps():
    a, b = 0.1, 0.6
    by = {7: [sr(7, a), sr(7, 0.352), sr(7, b)],      # a, near VPRE, b
          8: [sr(8, 0.345)],                          # one step 5 mV below VPRE
          9: [sr(9, 0.33)],                           # one step 20 mV off: left out
          6: [sr(6, b), sr(6, a)]}                    # the ends only (order does not matter)
    p = oscsim.hold_point_steps(40, 0.735, (a, b), by)
    assert p.f_a[7] == fq(7, a) and p.f_b[7] == fq(7, b)
    assert p.f_a[6] == fq(6, a) and p.f_b[6] == fq(6, b)
    assert set(p.f_a) == {6, 7}
    # three points on a quadratic: exact at VPRE
    assert p.f_vpre[7] == pytest.approx(fq(7, 0.35), rel=1e-12)
    # one step: the slope at 0.345 V borrowed from code 7 (same curve) leaves only the
    # curvature term, 1 GHz/V^2 x (5 mV)^2 = 25 kHz
    assert p.f_vpre[8] == pytest.approx(fq(8, 0.35), abs=30e3)
    assert 9 not in p.f_vpre
    # code 6 has no step near VPRE: the line through its ends would miss the curve there by
    # 1 GHz/V^2 x (0.35 - 0.1) x (0.6 - 0.35) = 62.5 MHz, so it gives no f at VPRE
    assert 6 not in p.f_vpre


def test_point_from_lone_steps_raises():
    with pytest.raises(HoldError):
        oscsim.hold_point_steps(40, 0.735, (0.1, 0.6), {8: [sr(8, 0.35)]})
    with pytest.raises(HoldError):      # two steps at one VCTRL
        oscsim.hold_point_steps(40, 0.735, (0.1, 0.6), {8: [sr(8, 0.35), sr(8, 0.35)]})


# ---- run_steps: steps short of edges run again, longer ----

def _fake_runs(monkeypatch, short_until: dict):
    """_run_once stand-in: step i is short (None) in the first short_until[i] runs."""
    calls = []

    def fake(setup, name, steps, temp):
        calls.append((name, list(steps)))
        n = len(calls)
        out = []
        for s in steps:
            i = int(round(s.vctrl * 1000))
            if n <= short_until.get(i, 0):
                out.append(None)
            else:
                out.append(oscsim.StepResult(s, 4e9 + i, 1e-3, 0.35, 5e-5, 4))
        return out

    monkeypatch.setattr(oscsim, "_run_once", fake)
    return calls


def _steps():
    return [oscsim.Step(c, c / 1000, 0.7, 0.2e-9, 0.75e-9) for c in range(4)]


def test_short_steps_run_again_longer(monkeypatch):
    calls = _fake_runs(monkeypatch, {1: 1, 3: 2})
    res = oscsim.run_steps(None, "bands", _steps(), 25.0)
    assert [c[0] for c in calls] == ["bands", "bands_long1", "bands_long2"]
    assert [s.code for s in calls[1][1]] == [1, 3]
    assert calls[1][1][0].meas == pytest.approx(0.75e-9 * oscsim.LONGER)
    assert calls[2][1][0].meas == pytest.approx(0.75e-9 * oscsim.LONGER ** 2)
    assert calls[1][1][0].settle == pytest.approx(oscsim.RERUN_SETTLE)
    # results in the order of the steps, each with its own step
    assert [r.step.code for r in res] == [0, 1, 2, 3]
    assert [r.freq for r in res] == [4e9, 4e9 + 1, 4e9 + 2, 4e9 + 3]


def test_steps_still_short_raise(monkeypatch):
    _fake_runs(monkeypatch, {2: 99})
    with pytest.raises(oscsim.SimError, match=r"steps \[2\]"):
        oscsim.run_steps(None, "bands", _steps(), 25.0)


# ------------------------------------------------------------------------------------------------
# The oscillator bench's step lengths

def _osc_bench():
    import sys
    from pathlib import Path
    path = str(Path(__file__).resolve().parent.parent / "benches")
    if path not in sys.path:
        sys.path.insert(0, path)
    import osc_bench
    return osc_bench


def test_band_steps_measure_each_points_own_periods():
    ob = _osc_bench()
    floor = {c: 2e9 for c in range(16)}
    expect = {c: (4e9, 3e9, 2.2e9) for c in range(16)}
    st = ob.band_steps(0.1, 0.6, 0.7, floor, codes=[5], top=False, expect=expect)
    per = 1 / 2e9
    assert [s.vctrl for s in st] == pytest.approx([0.1, 0.35, 0.6])
    # settling as before: a code's wait, then V_SETTLE periods of the code's floor
    assert [s.settle for s in st] == pytest.approx([ob.CODE_SETTLE, ob.V_SETTLE * per,
                                                    ob.V_SETTLE * per])
    # MEAS periods of FLOOR_SHARE of each point's own, never longer than of the floor
    assert [s.meas for s in st] == pytest.approx(
        [ob.MEAS / (ob.FLOOR_SHARE * 4e9), ob.MEAS / (ob.FLOOR_SHARE * 3e9), ob.MEAS * per])
    # the first temperature: FIRST_POS times f_floor
    st = ob.band_steps(0.1, 0.6, 0.7, codes=[5], top=False)
    assert [s.meas for s in st] == pytest.approx(
        [ob.MEAS / (k * ob.f_floor(5)) for k in ob.FIRST_POS])


def test_hold_steps_take_the_band_at_the_same_place_in_the_window():
    ob = _osc_bench()

    class W:
        def __init__(self, a, b):
            self.a, self.b = a, b

    bands = [Band(7, np.array([0.1, 0.35, 0.6]), np.array([5e9, 4e9, 3e9]))]
    expect = ob.expected_at(bands, W(0.1, 0.6), W(0.2, 0.5))
    assert expect(7, 0.2) == pytest.approx(5e9)
    assert expect(7, 0.35) == pytest.approx(4e9)
    assert expect(7, 0.5) == pytest.approx(3e9)
    assert expect(7, 0.7) == pytest.approx(3e9)          # held inside the window's ends
    st = ob.hold_steps({7: {0.5, 0.2}}, 0.665, {7: 2.6e9}, expect)
    assert [s.vctrl for s in st] == [0.2, 0.5]
    assert [s.meas for s in st] == pytest.approx(
        [ob.MEAS / (ob.FLOOR_SHARE * 5e9), ob.MEAS / 2.6e9])    # never longer than the floor
    assert st[1].settle == pytest.approx(ob.V_SETTLE / 2.6e9)
