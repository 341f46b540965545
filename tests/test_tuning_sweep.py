"""Tuning sweep: its steps and Kvco from a known curve."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import tuning_sweep  # noqa: E402
from bora.oscsim import Step, StepResult  # noqa: E402


def test_kvco_of_a_quadratic_is_exact():
    v = np.linspace(0.1, 0.6, 11)
    f = 4e9 - 3e9 * (v - 0.1) + 2e9 * (v - 0.1) ** 2
    k = tuning_sweep.kvco(v, f)
    assert np.allclose(k, -3e9 + 4e9 * (v - 0.1), rtol=0, atol=1e-3)
    with pytest.raises(ValueError):
        tuning_sweep.kvco(v[::-1], f)


def test_steps_cover_the_window_at_every_code():
    st = tuning_sweep.sweep_steps(0.105, 0.57, 0.7, range(0, 16, 2), 11)
    assert len(st) == 8 * 11
    v = [s.vctrl for s in st[:11]]
    assert v[0] == pytest.approx(0.105) and v[-1] == pytest.approx(0.57)
    assert st[0].settle == tuning_sweep.osc_bench.CODE_SETTLE   # a code's first step: the code's wait
    assert st[1].settle == pytest.approx(tuning_sweep.osc_bench.V_SETTLE / tuning_sweep.osc_bench.f_floor(0))
    with pytest.raises(ValueError):
        tuning_sweep.sweep_steps(0.5, 0.1, 0.7, [0], 11)


def test_rows_give_one_row_a_point():
    res = [StepResult(Step(c, v, 0.7, 1e-9, 1e-9), 4e9 - 3e9 * v + 1e8 * c, 9e-3, 0.34, 4e-4, 5)
           for c in (0, 1) for v in (0.1, 0.3, 0.5)]
    rows = tuning_sweep.rows_of(res)
    assert len(rows) == 6
    assert all(float(r["kvco_ghz_per_v"]) == pytest.approx(-3.0) for r in rows)
