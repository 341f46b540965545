"""Known answers for the CKO gate bench's pulse count and its reading of a run."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import cko_gate_bench as gb  # noqa: E402
from bora.measure import MeasureError  # noqa: E402
from bora.spice import SimError  # noqa: E402

VDD = 0.7
T = np.arange(0, 10e-9, 1e-12)  # 1 ps samples


def wave(levels):
    """A waveform of (t_start, t_stop, level in VDD) plateaus on 0 V, 10 ps linear edges."""
    v = np.zeros_like(T)
    for a, b, lv in levels:
        up = np.clip((T - a) / 10e-12, 0, 1)
        down = np.clip((T - b) / 10e-12, 0, 1)
        v += lv * VDD * (up - down)
    return v


def clock(t0, t1, period=250e-12):
    """Whole pulses of a `period` clock from t0 to t1."""
    return [(a, a + period / 2, 1.0) for a in np.arange(t0, t1 - period / 2, period)]


def count(levels, t0=0.0, t1=6e-9):
    return gb.count_pulses(T, wave(levels), VDD, t0, t1)


def test_three_early_pulses():
    assert count([(1e-9, 1.1e-9, 1), (2e-9, 2.1e-9, 1), (3e-9, 3.1e-9, 1)]) == 3


def test_none():
    assert count([]) == 0


def test_leakage_below_a_tenth_is_low():
    assert count([(0.5e-9, 5e-9, 0.05)]) == 0


def test_mid_rail_below_half_counts_one():
    assert count([(0.5e-9, 5e-9, 0.45)]) == 1


def test_mid_rail_above_half_counts_one():
    assert count([(0.5e-9, 5e-9, 0.55)]) == 1


def test_high_from_the_start_counts_one():
    v = np.full_like(T, VDD)
    assert gb.count_pulses(T, v, VDD, 0.0, 6e-9) == 1


def test_runt_counts_one():
    assert count([(2e-9, 2.05e-9, 0.3)]) == 1


def test_ringing_about_half_counts_each_rise():
    # 0.3 VDD floor with three rises to 0.7 VDD, never back below 0.1 VDD
    lv = [(1e-9, 5e-9, 0.3)] + [(a, a + 0.2e-9, 0.4) for a in (1.5e-9, 2.5e-9, 3.5e-9)]
    assert count(lv) == 3


def test_pulses_after_the_window_are_not_counted():
    assert count(clock(6.2e-9, 9e-9)) == 0
    assert gb.count_pulses(T, wave(clock(6.2e-9, 9e-9)), VDD, 6e-9, T[-1] + 1e-15) == 11


def test_a_pulse_cut_by_the_window_counts():
    assert count([(5.9e-9, 6.5e-9, 1)]) == 1


def test_nan_and_empty_window_raise():
    v = wave([])
    v[10] = np.nan
    with pytest.raises(MeasureError):
        gb.count_pulses(T, v, VDD, 0.0, 6e-9)
    with pytest.raises(MeasureError):
        gb.count_pulses(T, wave([]), VDD, 20e-9, 30e-9)


# ---- a whole run's vectors

T_EN, T_ON = 1e-9, 5.5e-9


def run_vectors(early=(), gate_opens=True, ckoen=True):
    """Vectors as a run writes them: IN a 4 GHz clock from 1.5 ns, CKO gated from CKOEN's rise
    (less one pulse, the retiming), plus `early` plateaus on CKO."""
    ring = clock(1.5e-9, T[-1])
    after = [p for p in ring if p[0] > T_ON + 250e-12] if gate_opens else []
    return {"time": T, "v(xpll.out)": wave(ring), "v(cko)": wave(list(early) + after),
            "v(ckoen)": wave([(T_ON - 50e-12, 20e-9, 1)] if ckoen else []),
            "v(en)": wave([(T_EN - 5e-12, 20e-9, 1)]),
            "v(fb)": wave([(3e-9, 5e-9, 1)]), "v(xpll.vctrl)": np.full_like(T, 0.3)}


def test_analyse_counts_none_when_low():
    r = gb.analyse(run_vectors(), VDD)
    assert r["early"] == 0
    assert r["after"] >= r["in_after"] - 2
    assert r["off_max"] == pytest.approx(0.0, abs=1e-12)


def test_analyse_counts_high_while_en_low():
    r = gb.analyse(run_vectors(early=[(0.0, 1.3e-9, 1)]), VDD)
    assert r["early"] == 1
    assert r["off_max"] == pytest.approx(VDD)


def test_analyse_counts_mid_rail_and_pulses_before_ckoen():
    lv = [(0.2e-9, 0.9e-9, 0.45), (2e-9, 2.1e-9, 1), (3e-9, 3.1e-9, 1)]
    assert gb.analyse(run_vectors(early=lv), VDD)["early"] == 3


def test_analyse_fails_without_ckoen():
    with pytest.raises(SimError, match="CKOEN never rose"):
        gb.analyse(run_vectors(ckoen=False), VDD)


def test_analyse_fails_on_a_missing_vector():
    d = run_vectors()
    del d["v(cko)"]
    with pytest.raises(SimError, match="no vector"):
        gb.analyse(d, VDD)


def test_analyse_fails_when_the_gate_stays_shut():
    with pytest.raises(SimError, match="did not open"):
        gb.analyse(run_vectors(gate_opens=False), VDD)
