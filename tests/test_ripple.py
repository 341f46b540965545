"""Ripple run: edge subtraction, peak to peak and tone on known edge trains."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ripple_run as rr  # noqa: E402
from bora.spice import SimError  # noqa: E402
from blocks_example import example  # noqa: E402
from model import bora_model as bm  # noqa: E402
F0 = 4.25e9
T0 = 1 / F0
FM = 20e6


def train(t_end: float, amp: float = 0.0, t_on: float = 0.0, phase: float = 0.0,
          start: float = 0.3e-12) -> tuple[np.ndarray, np.ndarray]:
    """A clean 4.25 GHz train and the same moved by amp sin(2 pi FM (t - t_on) + phase) after
    t_on."""
    b = start + np.arange(int(t_end / T0)) * T0
    move = np.where(b >= t_on, amp * np.sin(2 * np.pi * FM * (b - t_on) + phase), 0.0)
    return b + move, b


def test_pairs_give_the_move_edge_by_edge():
    a, b = train(400e-9, 2e-12, 100e-9)
    t, d = rr.pair_edges(a, b, 90e-9, 390e-9, T0)
    want = a[(a >= 90e-9) & (a < 390e-9)] - b[(a >= 90e-9) & (a < 390e-9)]
    assert t.size == want.size and np.allclose(d, want, rtol=0, atol=1e-18)
    assert np.max(np.abs(d[t < 100e-9])) == 0.0


def test_pairs_start_at_the_nearest_edge_not_the_one_before():
    # the first edge of a just after t0, its pair just before t0
    b = 0.2e-9 - 1e-13 + np.arange(2000) * T0
    a = b + 2e-13
    t, d = rr.pair_edges(a, b, 0.2e-9, 300e-9, T0)
    assert np.allclose(d, 2e-13, rtol=0, atol=1e-20)


def test_a_missing_edge_fails():
    a, b = train(200e-9, 1e-12, 50e-9)
    a = np.delete(a, 500)
    with pytest.raises(ValueError, match="missing or doubled"):
        rr.pair_edges(a, b, 40e-9, 190e-9, T0)


def test_a_short_second_train_fails():
    a, b = train(200e-9)
    with pytest.raises(ValueError, match="holds"):
        rr.pair_edges(a, b[:400], 40e-9, 190e-9, T0)


def test_pp_over_whole_periods_of_a_known_sine():
    amp = 2.25e-12
    a, b = train(600e-9, amp, 100e-9, phase=0.7)
    t, d = rr.pair_edges(a, b, 95e-9, 560e-9, T0)
    pp, each = rr.pp_periods(t, d, 250e-9, 1 / FM, 3)
    # sampled at the edges: at most 1 - cos(pi FM / F0) short of 2 amp
    assert pp == pytest.approx(2 * amp, rel=1e-4)
    assert len(each) == 3 and all(x == pytest.approx(2 * amp, rel=1e-4) for x in each)


def test_pp_keeps_a_transient_and_each_period_shows_it():
    t = np.arange(0, 300e-9, T0)
    d = 1e-12 * np.sin(2 * np.pi * FM * t) + 3e-12 * np.exp(-t / 20e-9)
    pp, each = rr.pp_periods(t, d, 0.0, 1 / FM, 3)
    assert each[0] > each[1] > each[2]
    assert pp == pytest.approx(np.ptp(d[t < 150e-9]), rel=1e-12)


def test_pp_fails_when_the_edges_end_early():
    t = np.arange(0, 120e-9, T0)
    with pytest.raises(ValueError, match="end before"):
        rr.pp_periods(t, np.zeros_like(t), 0.0, 1 / FM, 3)


def test_tone_recovers_amplitude_beside_offset_drift_and_harmonics():
    t = np.arange(100e-9, 250e-9, T0)
    a1 = 1.3e-12 * np.exp(0.4j)
    d = (0.5e-12 + 1e-3 * (t - t.mean()) + np.real(a1 * np.exp(2j * np.pi * FM * t))
         + 0.2e-12 * np.cos(4 * np.pi * FM * t + 1.0))
    a, rms = rr.tone(t, d, FM)
    assert abs(a - a1) < 1e-17 and rms < 1e-18


def test_tone_needs_a_whole_period():
    t = np.arange(0, 40e-9, T0)
    with pytest.raises(ValueError):
        rr.tone(t, np.zeros_like(t), FM)


BASE = "\n".join([
    "BORA loop bench: the loop at N = 17 (x)",
    "Vdd vdd 0 0.7", "Vddb vddb 0 0.7",
    "Ven en_d 0 0.7", "Vt2 t2_d 0 0",
    "Vcpen cpen_d 0 PWL(0 0 7.2e-09 0 7.22e-09 0.7)",
    "Bcki ckoen_d 0 V = v(ckon)*0.35*(1+tanh(max(-20,min(20,(time*1e7-v(tck))*4000))))",
    ".end"])


def test_ripple_deck_puts_the_sine_in_series_and_logic_on_vdd():
    d = rr.ripple_deck(BASE, 2e-3, 0.7).splitlines()
    assert d[0].startswith("BORA ripple run")
    assert "Vdd vdd vrp 0.7" in d and "Vddb vddb 0 0.7" in d
    assert any(x.startswith("Brip vrp 0 V = v(arip)*0.002*") for x in d)
    assert "Een en_d 0 vdd 0 1" in d and "Vt2 t2_d 0 0" in d
    assert "Vcpen cpen_u 0 PWL(0 0 7.2e-09 0 7.22e-09 1)" in d
    assert any("v(ckon)*0.5*v(vdd)*(1+tanh" in x for x in d)


def test_ripple_deck_fails_on_a_deck_it_does_not_know():
    with pytest.raises(SimError):
        rr.ripple_deck(BASE.replace("Vdd vdd 0 0.7", "Vdd vdd 0 0.735"), 2e-3, 0.7)


def test_ripple_control_reads_the_amplitude_switch():
    c0 = rr.ripple_control(5e-9, 400e-9, 0.35, 0)
    c1 = rr.ripple_control(5e-9, 400e-9, 0.35, 1)
    diff = [(x, y) for x, y in zip(c0.splitlines(), c1.splitlines()) if x != y]
    assert diff == [("alter varip dc = 0", "alter varip dc = 1")]
    assert c1.index("alter varip") < c1.index("write loop.raw")


def test_model_point_gives_the_models_worst_figure():
    b = example()        # a made-up Blocks: the model takes Supply.ring at every point
    fig = bm.figures(b, log=lambda s: None)
    best = max(rr.model_point(b, lp.n, lp.code, k, b.supply.ring, b.supply)["by"][w]["total"]
               for lp in bm.lock_points(b) for k in sorted(b.pump)
               for w in ("lesser", "greater"))
    assert best * 1e12 == pytest.approx(fig["dj_pp_ps"], rel=1e-9)


def test_the_read_periods_are_past_the_models_onset_transient():
    b = example()
    mp = rr.model_point(b, 17, 8, 3, b.supply.ring, b.supply)
    w = mp["by"][mp["worst"]]
    tr = rr.onset(b, 17, mp["kvco"], w["icp"], rr.RAMP + rr.WAIT + rr.MEAS + 10)
    assert abs(tr[-1]) < 1e-3                      # the steady pp, from |1 - H|
    assert max(abs(x) for x in tr[rr.RAMP + rr.WAIT:rr.RAMP + rr.WAIT + rr.MEAS]) < 5e-3
