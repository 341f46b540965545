"""Tests of the model bench's failing figures: no lock, divider floor, flat band, garbled input.

Known answers on the made-up Blocks of tests/blocks_example.py, with no ngspice.
"""

import math
import re

import numpy as np
import pytest

from blocks_example import example
from bora import blocks_loop as bl
from bora import divspeed, modelbench
from bora.spice import SimError
from model import bora_model as bm
from model.blocks import BlocksError, NS
from model.lock import MAX_CYCLES, LockError, lock_from_reset, lock_us

BOUND_US = MAX_CYCLES / 250e6 * 1e6


def halved(b):
    """Every band at half its frequency: no band reaches N x 250 MHz, the loop cannot lock."""
    for c in b.bands.values():
        c.freq = c.freq * 0.5
        c.f_vpre *= 0.5
    for sp in b.searches:
        sp.f_vpre = {c: f * 0.5 for c, f in sp.f_vpre.items()}
    return b


def flat_band(b, code: int = 7, v0: float = 0.3):
    """Code's band held flat from v0 up, at its frequency there (a control PMOS that is off)."""
    bc = b.bands[code]
    f0 = float(np.interp(v0, bc.vctrl, bc.freq))
    bc.freq = np.where(bc.vctrl >= v0, f0, bc.freq)
    return b


# ---------------------------------------------------------------- no lock within the bound

def test_lock_us_is_the_bound_where_the_loop_does_not_lock():
    lines = []
    got = lock_us(halved(example()), log=lines.append, max_cycles=600)
    assert got == pytest.approx(600 / 250e6 * 1e6)                  # 2.4 us, the bound
    stuck = [ln for ln in lines if ln.startswith("NO LOCK")]
    assert len(stuck) == len(NS) * 4                                 # every N and ICP code run
    assert all(re.search(r"N = \d+, ICP \d: no lock within 600 cycles \(2\.4 us\): state Q_\w+, "
                         r"band \d+, VCTRL [0-9.]+ V", ln) for ln in stuck)
    assert any("lock_us is that bound" in ln for ln in lines)


def test_lock_error_says_where_it_stuck():
    with pytest.raises(LockError) as e:
        lock_from_reset(halved(example()), 16, 1, max_cycles=600)
    assert (e.value.n, e.value.icp, e.value.cycles) == (16, 1, 600)
    assert e.value.state.startswith("Q_") and 0 <= e.value.band <= 15
    assert 0.0 <= e.value.vctrl <= 0.7


def test_lock_us_of_a_loop_that_locks_is_unchanged():
    b = example()
    worst = max(lock_from_reset(b, n, k, log=None)[1] for n in NS for k in range(4)) * 1e6
    assert lock_us(b, log=None) == pytest.approx(worst, rel=0, abs=1e-12)
    assert worst < 5


def test_model_figures_of_a_loop_that_cannot_lock():
    lines = []
    r = modelbench.model_figures(halved(example()), lines.append)
    assert r["lock_us"] == pytest.approx(BOUND_US)                   # 20 us: fails the 5 us row
    for k in modelbench.LOCK_POINT_FIGURES:                          # no lock point: failing
        assert r[k] == modelbench.NO_FIGURE[k]
        assert any(ln.startswith(f"# {k} printed as") and "no lock point" in ln for ln in lines)
    assert r["div_margin_pct"] == pytest.approx(100 * (9e9 / 6.9e9 - 1))   # still measured
    assert all(ln.startswith("#") for ln in lines)


# ---------------------------------------------------------------- the divider's floor

def test_edge_search_stops_at_the_floor():
    fp, ff, trail = divspeed.edge_search(lambda f: f <= 3e9, 10e9, tol=0.02, floor=5e9)
    assert (fp, ff) == (0.0, pytest.approx(5e9))
    assert all(f >= 5e9 * (1 - 1e-12) for f, _ in trail) and not any(ok for _, ok in trail)
    assert trail[-1][0] == pytest.approx(5e9) and len(trail) <= 12


def test_edge_search_above_the_floor_is_as_without_it():
    a = divspeed.edge_search(lambda f: f <= 7.3e9, 10e9, tol=0.02)
    b = divspeed.edge_search(lambda f: f <= 7.3e9, 10e9, tol=0.02, floor=5e9)
    assert a == b and a[0] <= 7.3e9 < a[1]


def test_edge_search_starts_at_a_floor_above_the_guess():
    fp, ff, trail = divspeed.edge_search(lambda f: f <= 6e9, 2e9, tol=0.02, floor=5e9)
    assert trail[0] == (pytest.approx(5e9), True)
    assert fp <= 6e9 < ff <= fp * 1.02 * (1 + 1e-9)


def test_edge_search_refuses_a_bad_floor():
    with pytest.raises(SimError):
        divspeed.edge_search(lambda f: True, 1e9, floor=-1.0)


def test_divider_below_the_floor_is_recorded_at_it(monkeypatch):
    top = {-40.0: 6.9e9, 40.0: 6.6e9, 125.0: 6.3e9}
    monkeypatch.setattr(divspeed, "delay", lambda *a, **k: 26e-12)

    def highest(setup, n, guess, temp, floor=None, **k):
        if n == 17:                                   # counts wrong: fails at every frequency
            return 0.0, floor, [(guess, False), (floor, False)]
        return 2.0 * top[temp], 2.04 * top[temp], [(guess, True)]

    monkeypatch.setattr(divspeed, "highest_freq", highest)

    class S:
        workdir = __import__("pathlib").Path("/nonexistent")

    lines = []
    div, _ = bl.measure_divider(S(), bl.Corner("tt", 0.7, 25.0, 1, 1, 1), top, lines.append)
    for t in top:
        assert div.f_max[(t, 17)] == pytest.approx(bl.DIV_FLOOR * top[t])
        assert div.f_max[(t, 16)] == pytest.approx(2.0 * top[t])
    assert sum("FLAG divider N 17" in ln and "fails at the floor" in ln for ln in lines) == 3
    b = example()
    b.divider = div
    assert bm.div_margin_pct(b) == pytest.approx((bl.DIV_FLOOR - 1) * 100)   # -50 %: a fail


# ---------------------------------------------------------------- a flat band

def _pts(code, v, f):
    return [bl.RingPoint(bl.RingStep(code, float(x), 0.7, 1e-9, 1e-9), float(y), float(x),
                         0.3 + 0.1 * float(x), 40e-6, 4) for x, y in zip(v, f)]


def test_flat_top_is_kept_and_found():
    v = bl.cheb_nodes(0.1, 0.55, 6)
    f = 4.0e9 - 3.0e9 * (v - 0.33)
    f[4:] = f[3] * np.array([1.002, 0.997])           # flat within FLAT_TOP from point 3 on
    bc = bl.band_curve(5, _pts(5, v, f))
    assert bl.flat_top(bc.vctrl, bc.freq) == 3
    assert bl.flat_top(v, 4.0e9 - 3.0e9 * v) is None


def test_a_rise_below_the_top_is_a_band_error():
    v = bl.cheb_nodes(0.1, 0.55, 6)
    f = 4.0e9 - 3.0e9 * (v - 0.33)
    f[3] = f[2] * 1.02
    with pytest.raises(bl.BandError, match="does not fall"):
        bl.band_curve(0, _pts(0, v, f))


def test_model_raises_model_error_on_a_flat_band():
    with pytest.raises(bm.ModelError):
        bm.figures(flat_band(example()), log=lambda m: None)


def test_model_figures_of_a_flat_band():
    b = flat_band(example())
    lines = []
    r = modelbench.model_figures(b, lines.append)
    for k in modelbench.LOCK_POINT_FIGURES:
        assert r[k] == modelbench.NO_FIGURE[k]
    assert r["bw_min_mhz"] < 3 and r["bw_max_mhz"] > 8 and r["pm_min_deg"] < 50
    assert r["dj_pp_ps"] > 35 and r["rj_rms_ps"] > 5
    assert r["div_margin_pct"] == pytest.approx(100 * (9e9 / 6.9e9 - 1))
    assert math.isfinite(r["lock_us"])
    assert sum(ln.startswith("# bw_min_mhz printed as 0,") for ln in lines) == 1


def test_a_band_short_of_n_fref_has_no_lock_point():
    b = example()
    bc = b.bands[9]                                   # N = 18's band, 4.48 GHz at VPRE
    bc.freq = np.minimum(bc.freq, 4.4e9)              # never reaches 4.5 GHz
    with pytest.raises(bm.ModelError, match="no lock point at N 18, code 9"):
        bm.figures(b, log=lambda m: None)


def test_lock_point_stands_in_where_the_band_misses():
    b = example()
    b.bands[7].freq = b.bands[7].freq + 1.0e9         # code 7, the search's pick, misses 4 GHz
    parts = {"searches": b.searches, "bands": b.bands}
    lines = []
    lp = modelbench.lock_point(parts, 25.0, 0.7, 250e6, log=lines.append)
    bc = b.bands[7]
    i = int(np.argmin(np.abs(bc.freq - 4e9)))
    assert (lp.code, lp.vctrl, lp.freq) == (7, pytest.approx(bc.vctrl[i]), pytest.approx(bc.freq[i]))
    assert len(lines) == 1 and lines[0].startswith("# no N = 16 lock point: code 7")
    r = modelbench.model_figures(b, lambda m: None)
    assert r["dj_pp_ps"] == modelbench.NO_FIGURE["dj_pp_ps"]
    assert r["rj_rms_ps"] == modelbench.NO_FIGURE["rj_rms_ps"]


def test_no_model_prints_every_figure_failing_once():
    lines = []
    r = modelbench.model_figures(None, lines.append, "bands: the ring does not run")
    assert set(r) == set(modelbench.FIGURES)
    assert r == {k: modelbench.NO_FIGURE[k] for k in modelbench.FIGURES}
    for k in modelbench.FIGURES:
        assert sum(ln.startswith(f"# {k} printed as") for ln in lines) == 1
    assert all("the ring does not run" in ln for ln in lines)
    with pytest.raises(SimError):
        modelbench.model_figures(None, lines.append)


def test_no_figure_values_fail_their_rows():
    nf = modelbench.NO_FIGURE
    assert nf["bw_min_mhz"] < 3 and nf["bw_max_mhz"] > 8 and nf["pm_min_deg"] < 50
    assert nf["dj_pp_ps"] > 35 and nf["rj_rms_ps"] > 5 and nf["lock_us"] > 5
    assert nf["div_margin_pct"] < 10 and nf["lock_us"] == pytest.approx(BOUND_US)


# ---------------------------------------------------------------- garbled input still raises

def test_garbled_blocks_raise():
    b = example()
    b.bands[3].freq[2] = float("nan")
    with pytest.raises(BlocksError):
        modelbench.model_figures(b, lambda m: None)


def _ring_raw(monkeypatch, raw):
    monkeypatch.setattr(bl, "run", lambda *a, **k: {})
    monkeypatch.setattr(bl, "read_raw", lambda path: raw)
    monkeypatch.setattr(bl, "ring_deck", lambda *a, **k: "")


class _Setup:
    workdir = __import__("pathlib").Path("/nonexistent")


def _raw(out):
    t = np.linspace(0, 4e-9, 4001)
    return {"time": t, "v(out)": out(t), "v(vctrl)": np.full(t.size, 0.3),
            "v(vpre)": np.full(t.size, 0.33), "i(vib)": np.full(t.size, -4e-5)}


STEP = [bl.RingStep(0, 0.3, 0.7, 1.5e-9, 2.0e-9)]


def test_a_stopped_ring_is_short_not_garbled(monkeypatch):
    _ring_raw(monkeypatch, _raw(lambda t: np.where(t < 1e-9, 0.7, 0.0)))   # fell, stayed low
    assert bl._ring_once(_Setup(), "bands", STEP, 25.0, "osc", 4e-12, 2) == [None]
    with pytest.raises(bl.BandError, match="does not run"):
        bl.ring_run(_Setup(), "bands", STEP, 25.0)


def test_a_running_ring_is_read(monkeypatch):
    _ring_raw(monkeypatch, _raw(lambda t: 0.35 + 0.35 * np.sin(2 * np.pi * 3e9 * t)))
    (p,) = bl._ring_once(_Setup(), "bands", STEP, 25.0, "osc", 4e-12, 2)
    assert p.freq == pytest.approx(3e9, rel=1e-3)


@pytest.mark.parametrize("edit", ["missing", "nan"])
def test_a_missing_or_garbled_vector_raises(monkeypatch, edit):
    raw = _raw(lambda t: 0.35 + 0.35 * np.sin(2 * np.pi * 3e9 * t))
    if edit == "missing":
        del raw["v(out)"]
    else:
        raw["v(vpre)"][100] = float("nan")
    _ring_raw(monkeypatch, raw)
    with pytest.raises(bl.LoopMeasError) as e:
        bl.ring_run(_Setup(), "bands", STEP, 25.0)
    assert not isinstance(e.value, bl.BandError)


def test_a_failed_ngspice_run_raises_through_the_floor():
    def passes(f):
        raise SimError("ngspice exited with 1")
    with pytest.raises(SimError, match="exited"):
        divspeed.edge_search(passes, 10e9, floor=5e9)


def test_an_unreadable_divider_log_raises(monkeypatch, tmp_path):
    class S:
        workdir = tmp_path

        def preamble(self, cells):
            return "* cells\n"

    def fake_run(setup, name, deck, **k):
        (tmp_path / name).mkdir()
        (tmp_path / name / "run.log").write_text("garbled \x00 log\n")

    monkeypatch.setattr(divspeed, "run", fake_run)
    with pytest.raises(SimError, match="TEMP"):
        divspeed.divides(S(), (16,), 4e9, temp=25.0, name="div_garbled")

