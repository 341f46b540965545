"""Tests of bora.blocks_noise's pure helpers on synthetic input."""

import numpy as np
import pytest

from bora import blocks_noise as bn
from bora.spice import Setup, SimError


def fm_edges(f0, eps, fm, theta, drift, t_end):
    """Rising edges of a carrier whose frequency is f0 (1 + drift t + eps cos(2 pi fm t + theta)):
    the phase integrated in closed form and inverted by Newton's method."""
    def phase(t):
        w = 2 * np.pi * fm
        return f0 * (t + 0.5 * drift * t ** 2 + eps * (np.sin(w * t + theta) - np.sin(theta)) / w)

    def freq(t):
        return f0 * (1 + drift * t + eps * np.cos(2 * np.pi * fm * t + theta))

    k = np.arange(1, int(f0 * t_end))
    t = k / f0
    for _ in range(30):
        t = t - (phase(t) - k) / freq(t)
    return t


# ---------------------------------------------------------------- period_tones

def test_period_tones_reads_a_known_tone():
    f0, eps, fm, th = 4e9, 1e-3, 20e6, 0.7
    e = fm_edges(f0, eps, fm, th, 0.0, 52e-9)
    c0, a = bn.period_tones(e, [fm])
    assert c0 == pytest.approx(f0, rel=1e-7)
    # f = Re(A exp(j w t)) with A = f0 eps exp(j theta)
    assert abs(a[0]) / c0 == pytest.approx(eps, rel=1e-4)
    assert np.angle(a[0]) == pytest.approx(th, abs=1e-3)


def test_period_tones_separates_two_tones_and_a_drift():
    f0 = 4e9
    e1 = fm_edges(f0, 2e-3, 20e6, 0.3, 1e3, 52e-9)
    c0, a = bn.period_tones(e1, [20e6, 100e6])
    assert abs(a[0]) / c0 == pytest.approx(2e-3, rel=2e-3)
    assert abs(a[1]) / c0 < 1e-6


@pytest.mark.parametrize("edges, freqs", [
    (np.linspace(0, 1e-9, 5), [20e6]),                    # too few edges
    (np.arange(0, 40e-9, 0.25e-9), [20e6]),              # under one period of the tone
    (np.arange(0, 60e-9, 0.25e-9), [3e9]),               # above half the edge rate
    (np.arange(0, 60e-9, 0.25e-9)[::-1], [20e6]),        # not increasing
    (np.r_[np.arange(0, 60e-9, 0.25e-9), np.nan], [20e6]),
    (np.arange(0, 60e-9, 0.25e-9), [-20e6]),
])
def test_period_tones_raises_on_bad_input(edges, freqs):
    with pytest.raises(bn.NoiseError):
        bn.period_tones(edges, freqs)


# ---------------------------------------------------------------- tone_at

def test_tone_at_reads_amplitude_and_phase():
    t = np.linspace(0, 52e-9, 105)
    y = 3.0 + 1e7 * (t - 26e-9) + 0.2 * np.cos(2 * np.pi * 20e6 * t + 1.1)
    c0, a = bn.tone_at(t, y, 20e6)
    assert c0 == pytest.approx(3.0, rel=1e-9)
    assert abs(a) == pytest.approx(0.2, rel=1e-9)
    assert np.angle(a) == pytest.approx(1.1, abs=1e-7)


def test_tone_at_raises_on_a_short_span_or_bad_input():
    t = np.linspace(0, 20e-9, 50)
    with pytest.raises(bn.NoiseError):
        bn.tone_at(t, np.ones_like(t), 20e6)
    with pytest.raises(bn.NoiseError):
        bn.tone_at(np.linspace(0, 60e-9, 50), np.ones(49), 20e6)
    with pytest.raises(bn.NoiseError):
        bn.tone_at(np.linspace(0, 60e-9, 4), np.ones(4), 20e6)


def test_phase_to_the_applied_sine():
    # a response in phase with sin(w (t - ts)) reads 0 deg, its negative 180
    ts, w = 3e-9, 2 * np.pi * bn.F_MOD
    t = np.linspace(ts, ts + 52e-9, 200)
    _, a = bn.tone_at(t, 0.5 * np.sin(w * (t - ts)), bn.F_MOD)
    assert bn._phase_to(a, ts) == pytest.approx(0.0, abs=1e-6)
    _, a = bn.tone_at(t, -0.5 * np.sin(w * (t - ts)), bn.F_MOD)
    assert abs(bn._phase_to(a, ts)) == pytest.approx(180.0, abs=1e-6)


# ---------------------------------------------------------------- kick_phases

def kicked_trains(T, offsets, t_kick, delays, t_end):
    out = []
    for a in offsets:
        t = a + T * np.arange(int((t_end - a) / T))
        for tk, d in zip(t_kick, delays):
            t = np.where(t > tk, t + d, t)
        out.append(t)
    return out


def test_kick_phases_reads_each_step_and_tau():
    T = 250e-12
    t_kick = 1e-9 + np.arange(12) * (1 + 1 / 12) * T + 0.1 * T
    delays = 1e-13 * np.sin(np.arange(12))           # s, each kick's delay of the edges
    trains = kicked_trains(T, [k * T / 7 for k in range(7)], t_kick, delays, 6e-9)
    dphi, tau, rms = bn.kick_phases(trains, t_kick, T, 0.5 * T, 4e-12)
    assert dphi == pytest.approx(-2 * np.pi * delays / T, abs=1e-9)
    before = np.concatenate([[0.0], np.cumsum(delays)[:-1]])
    assert tau == pytest.approx(np.mod((t_kick - before) / T, 1.0), abs=1e-9)
    assert rms < 1e-18


def test_kick_phases_raises_on_a_missing_edge_or_no_edges_after_a_kick():
    T = 250e-12
    t_kick = 1e-9 + np.arange(4) * 1.25 * T
    trains = kicked_trains(T, [0.0], t_kick, np.zeros(4), 4e-9)
    bad = [np.delete(trains[0], 10)]
    with pytest.raises(bn.NoiseError):
        bn.kick_phases(bad, t_kick, T, 0.5 * T, 4e-12)
    with pytest.raises(bn.NoiseError):
        bn.kick_phases(trains, t_kick, T, 2 * T, 4e-12)     # skip longer than the gaps
    with pytest.raises(bn.NoiseError):
        bn.kick_phases(trains, t_kick, -T, 0.5 * T, 4e-12)


# ---------------------------------------------------------------- white_flicker, edge_jitter

def test_white_flicker_recovers_both_parts():
    f = np.logspace(3, 9, 31)
    w, k, mis = bn.white_flicker(f, 2e-22 + 3e-17 / f)
    assert w == pytest.approx(2e-22, rel=1e-9)
    assert k == pytest.approx(3e-17, rel=1e-9)
    assert mis < 1e-9
    w, k, _ = bn.white_flicker(f, np.full_like(f, 5e-23))
    assert w == pytest.approx(5e-23, rel=1e-9) and k == pytest.approx(0.0, abs=1e-30)


@pytest.mark.parametrize("f, s", [
    (np.logspace(3, 9, 31), -np.ones(31)),
    (np.logspace(3, 9, 31), np.ones(30)),
    (np.array([1e3, 1e4]), np.ones(2)),
    (np.logspace(10, 11, 5), np.ones(5)),                 # no point in the band
])
def test_white_flicker_raises_on_bad_input(f, s):
    with pytest.raises(bn.NoiseError):
        bn.white_flicker(f, s)


def test_edge_jitter_known_case():
    # S = 4e-24 A^2/Hz, I = 10 uA, slew 35 V/ns, VDD 0.7 V: t_w = 10 ps,
    # sigma = sqrt(4e-24 * 10e-12 / 2) / 10e-6 = 447 fs
    assert bn.edge_jitter(4e-24, -10e-6, -35e9, 0.7) == pytest.approx(4.4721e-13, rel=1e-4)
    with pytest.raises(bn.NoiseError):
        bn.edge_jitter(4e-24, 0.0, 35e9, 0.7)
    with pytest.raises(bn.NoiseError):
        bn.edge_jitter(-1.0, 1e-6, 35e9, 0.7)
    with pytest.raises(bn.NoiseError):
        bn.edge_jitter(np.nan, 1e-6, 35e9, 0.7)


# ---------------------------------------------------------------- netlist helpers

CELL = """.subckt bora_x VDD VSS IN OUT
N1 mid IN VSS VSS nmos_lvt l=20n nfin=2 $ comment
N2 mid IN VDD VDD pmos_lvt l=20n nfin=2
N3 OUT mid s1 VSS nmos_lvt l=20n nfin=2
N4 s1 mid VSS VSS nmos_lvt l=20n nfin=2
N5 OUT mid VDD VDD pmos_lvt l=20n nfin=2
Cw mid VSS 0.1f
.ends bora_x
"""


def test_open_cell_brings_out_gate_nodes_only():
    text, ports = bn.open_cell(CELL, "bora_x_open")
    assert ports == ["VDD", "VSS", "IN", "OUT", "mid"]            # s1 stays inside
    assert text.splitlines()[0] == ".subckt bora_x_open VDD VSS IN OUT mid"
    assert text.rstrip().endswith(".ends bora_x_open")


def test_instance_by_port_name(tmp_path, monkeypatch):
    net = tmp_path / "cells.spice"
    net.write_text(CELL.replace("VDD VSS IN OUT", "VDD VSS IN EN OUT", 1))
    setup = Setup(tmp_path, tmp_path / "h.spice", net, "tt", False)
    nets = {"VDD": "vdd", "VSS": "0", "IN": "a", "OUT": "b"}
    with pytest.raises(SimError):
        bn.instance(setup, "bora_x", "X1", nets)                  # EN is not tied
    monkeypatch.setitem(bn.EXTRA_PORTS, "bora_x", {"EN": "vdd"})
    assert bn.instance(setup, "bora_x", "X1", nets) == "X1 vdd 0 a vdd b bora_x"
    with pytest.raises(SimError):
        bn.cell_source(setup, "bora_y")


def test_device_totals_leaves_parts_out():
    raw = {"frequency": np.ones(2), "onoise_spectrum": np.ones(2),
           "onoise_n.xf0.nin": np.ones(2), "onoise_n.xf0.nin_id": np.ones(2),
           "onoise_n.xf0.nin_1overf": np.ones(2), "onoise_n.xf1.nip": np.ones(2)}
    assert sorted(bn.device_totals(raw)) == ["n.xf0.nin", "n.xf1.nip"]


def test_as_lock():
    lp = bn.as_lock((7, 0.353, 4e9))
    assert lp == bn.LockPoint(7, 0.353, 4e9)
    assert bn.as_lock(lp) is lp
    for bad in ((7, 0.353), (16, 0.3, 4e9), (7, 1.2, 4e9), (7, 0.3, 4e6), "x"):
        with pytest.raises(bn.NoiseError):
            bn.as_lock(bad)
