"""Phase-domain model."""

from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model import bora_model as bm
from model.blocks import BlocksError
from tests.blocks_example import example

ICP, KVCO, N, R1, C1, C2 = 47e-6, -3e9, 16, 2.7e3, 68e-12, 4.3e-12


def ideal(icp=ICP, kvco=KVCO, n=N, r1=R1, c1=C1):
    """wn (rad/s) and zeta of the type-II loop with C2 = 0 and Td = 0."""
    k = icp * abs(kvco) / (n * c1)
    wn = math.sqrt(k)
    return wn, k * r1 * c1 / (2 * wn)


# ---------------------------------------------------------------- bandwidth and phase margin

def test_ideal_type2_crossover_pm_bandwidth():
    k = ICP * abs(KVCO) / (N * C1)
    tz = R1 * C1
    wc = math.sqrt((k * k * tz * tz + math.sqrt(k ** 4 * tz ** 4 + 4 * k * k)) / 2)
    wn, z = ideal()
    w3 = wn * math.sqrt(1 + 2 * z * z + math.sqrt((1 + 2 * z * z) ** 2 + 1))
    lf = bm.loop_figures(ICP, KVCO, N, R1, C1, 0.0, 0.0)
    assert lf["fc"] == pytest.approx(wc / (2 * math.pi), rel=1e-6, abs=0)
    assert lf["pm"] == pytest.approx(math.degrees(math.atan(wc * tz)), abs=1e-4)
    assert lf["bw"] == pytest.approx(w3 / (2 * math.pi), rel=1e-6, abs=0)


def test_loop_with_c2_and_delay_against_an_independent_form():
    td = 2e-9 + 26e-12

    def L(f):
        w = 2 * math.pi * f
        z = 1 / (1j * w * C2 + 1 / (R1 + 1 / (1j * w * C1)))
        return ICP * abs(KVCO) * z / (N * 1j * w) * np.exp(-1j * w * td)

    fc = brentq(lambda f: abs(L(f)) - 1, 1e5, 1e8, xtol=1e-6)
    w = 2 * math.pi * fc
    cs = C1 * C2 / (C1 + C2)
    pm = math.degrees(math.atan(w * R1 * C1) - math.atan(w * R1 * cs) - w * td)
    fs = np.logspace(5, 9, 200001)
    hm = np.abs([L(x) / (1 + L(x)) for x in fs[::100]])
    i = int(np.flatnonzero(hm >= 1 / math.sqrt(2))[-1])
    bw = brentq(lambda f: abs(L(f) / (1 + L(f))) - 1 / math.sqrt(2), fs[::100][i],
                fs[::100][i + 1], xtol=1e-6)
    lf = bm.loop_figures(ICP, KVCO, N, R1, C1, C2, td)
    assert lf["fc"] == pytest.approx(fc, rel=1e-6, abs=0)
    assert lf["pm"] == pytest.approx(pm, abs=1e-3)
    assert lf["bw"] == pytest.approx(bw, rel=1e-6, abs=0)
    # a longer delay takes phase; twice the current widens the loop
    assert bm.loop_figures(ICP, KVCO, N, R1, C1, C2, 2 * td)["pm"] < lf["pm"] - 1
    assert bm.loop_figures(2 * ICP, KVCO, N, R1, C1, C2, td)["bw"] > 1.5 * lf["bw"]


def test_open_loop_sign_and_magnitude():
    f = 1e3
    L = bm.open_loop(f, ICP, KVCO, N, R1, C1, C2, 0.0)
    s = 2j * math.pi * f
    assert abs(L) == pytest.approx(abs(ICP * 3e9 / (N * s * s * (C1 + C2))), rel=1e-2, abs=0)
    assert abs(np.angle(L, deg=True)) > 179          # two integrators: -180 deg


# ---------------------------------------------------------------- random jitter

def flat_blocks(sy=1e-16):
    b = example()
    b.noise.bias_sy = np.full(b.noise.f.size, sy)
    return b


def test_white_frequency_noise_through_one_minus_h():
    """(f0/f)^2 S_y |1-H|^2 integrates to f0^2 S_y pi^2 / (2 zeta wn) over 0..inf."""
    sy = 1e-16
    b = flat_blocks(sy)
    wn, z = ideal()
    f = np.logspace(0, 12, 200001)
    L = bm.open_loop(f, ICP, KVCO, N, R1, C1, 0.0, 0.0)
    s = bm.noise_spectra(b, f, L, ICP, KVCO, N)["bias"]
    f0 = N * 250e6
    want = math.sqrt(f0 ** 2 * sy * math.pi ** 2 / (2 * z * wn)) / (2 * math.pi * f0) * 1e12
    assert bm.rms_ps(f, s, f0) == pytest.approx(want, rel=2e-3, abs=0)


def test_white_time_jitter_through_h():
    """2 sigma^2/fref |H|^2 integrates to 2 sigma^2/fref * wn (1 + 4 zeta^2) / (8 zeta)."""
    b = example()
    sig = 300e-15
    b.noise.divider_jitter = sig
    wn, z = ideal()
    f = np.logspace(0, 12, 200001)
    L = bm.open_loop(f, ICP, KVCO, N, R1, C1, 0.0, 0.0)
    sp = bm.noise_spectra(b, f, L, ICP, KVCO, N)
    bl = wn * (1 + 4 * z * z) / (8 * z)
    want = math.sqrt(2 * sig ** 2 / 250e6 * bl) * 1e12
    assert bm.rms_ps(f, sp["divider"], N * 250e6) == pytest.approx(want, rel=2e-3, abs=0)
    # the PFD's two edges: twice the variance of one
    b.noise.pfd_jitter = sig
    sp = bm.noise_spectra(b, f, L, ICP, KVCO, N)
    assert bm.rms_ps(f, sp["pfd"], N * 250e6) == pytest.approx(want * math.sqrt(2), rel=2e-3, abs=0)


def test_flat_buffer_and_point_values():
    b = example()
    f0 = N * 250e6
    f = np.logspace(math.log10(bm.F_LO), math.log10(bm.F_HI), 2000)
    L = bm.open_loop(f, ICP, KVCO, N, R1, C1, C2, 2e-9)
    sp = bm.noise_spectra(b, f, L, ICP, KVCO, N)
    sig = b.noise.buffer_jitter
    want = sig * math.sqrt(2 * (bm.F_HI - bm.F_LO) / f0) * 1e12
    assert bm.rms_ps(f, sp["buffer"], f0) == pytest.approx(want, rel=1e-9, abs=0)
    # far above the loop: R1 as the free ring sees it, the ring's white ISF term
    fx = np.array([1e9])
    L0 = np.zeros(1, complex)
    sp = bm.noise_spectra(b, fx, L0, ICP, KVCO, N)
    w = 2 * math.pi * 1e9
    div = abs(C1 / (C1 + C2 + 1j * w * R1 * C1 * C2)) ** 2
    r1 = 4 * 1.380649e-23 * 298.15 * R1 * div * (3e9 / 1e9) ** 2
    assert sp["r1"][0] == pytest.approx(r1, rel=1e-9, abs=0)
    r = b.noise.ring
    white = np.mean(r.isf ** 2 * r.s_white)
    flick = np.mean(r.isf * np.sqrt(r.s_flicker)) ** 2
    assert sp["ring"][0] == pytest.approx(7 * (white + flick / 1e9) / w ** 2, rel=1e-9, abs=0)
    assert sp["pump"][0] == 0.0                                  # |H| = 0 with L = 0
    # the pump at low offset, |H| = 1: pump_si * duty * (2 pi N / Icp)^2
    L1 = np.full(1, 1e12 + 0j)
    sp = bm.noise_spectra(b, np.array([1e4]), L1, ICP, KVCO, N)
    want = 1e-24 * 80e-12 * 250e6 * (2 * math.pi * N / ICP) ** 2
    assert sp["pump"][0] == pytest.approx(want, rel=1e-6, abs=0)


def test_flicker_upconverts_through_the_isf_mean():
    b = example()
    r = b.noise.ring
    r.isf = np.full(r.tau.size, 2e14)
    r.s_white = np.zeros(r.tau.size)
    r.s_flicker = np.full(r.tau.size, 4e-18)
    sp = bm.noise_spectra(b, np.array([1e6]), np.zeros(1, complex), ICP, KVCO, N)
    assert sp["ring"][0] == pytest.approx(7 * (2e14 * 2e-9) ** 2 / 1e6 / (2 * math.pi * 1e6) ** 2,
                                          rel=1e-9, abs=0)
    r.isf = 2e14 * np.sin(2 * np.pi * r.tau)                     # no DC: no flicker
    sp = bm.noise_spectra(b, np.array([1e6]), np.zeros(1, complex), ICP, KVCO, N)
    assert sp["ring"][0] < 1e-12 * 7 * (2e14 * 2e-9) ** 2 / 1e6 / (2 * math.pi * 1e6) ** 2


# ---------------------------------------------------------------- supply jitter

def test_supply_jitter_closed_form():
    assert bm.supply_jitter_pp(0.5, 0, 0, 0, 0j, 0.7) * 1e12 == pytest.approx(22.74, abs=0.01)
    h = 0.3 + 0.4j
    dj = bm.supply_jitter_pp(0.25, 1e-11, -2e-11, 5e-12, h, 0.7)
    want = 2 * (0.25 * 2e-3 / 0.7 / (2 * math.pi * 20e6) * abs(1 - h) + 3e-11 * 2e-3 * 0.5
                + 5e-12 * 2e-3)
    assert dj == pytest.approx(want, rel=1e-12, abs=0)


def test_supply_jitter_in_figures_is_s_only_times_one_minus_h():
    b = example()
    s = b.supply
    s.ring, s.divider, s.pfd_pump, s.buffer = 0.3, 0.0, 0.0, 0.0
    r = bm.figures(b, log=lambda m: None)
    td = 2e-9 + b.divider.delay
    worst = 0.0
    for op in r["ops"]:
        for icp in (op.icp_up, op.icp_dn):
            L = bm.open_loop(20e6, icp, op.kvco, op.n, R1, C1, C2, td)
            worst = max(worst, 45.47e-12 * 0.3 * abs(1 / (1 + L)))
    assert r["dj_pp_ps"] * 1e-12 == pytest.approx(worst, rel=1e-3, abs=0)


# ---------------------------------------------------------------- lock points, figures

def test_lock_points_of_the_example():
    b = example()
    lps = bm.lock_points(b, 64)
    got = {(lp.n, lp.code): lp.vctrl for lp in lps}
    for n, code in ((14, 5), (15, 6), (16, 7), (17, 8), (18, 9)):
        f_code = 4e9 + (code - 7) * 0.24e9
        assert got[(n, code)] == pytest.approx(0.34 + (f_code - n * 250e6) / 3e9, abs=1e-9)


def test_lock_point_outside_window_is_judged_at_its_end():
    b = example()
    b.pump[2].window = (0.12, 0.30)
    r = bm.figures(b, log=lambda m: None)
    ops = [o for o in r["ops"] if o.icp_code == 2]
    assert all(o.vctrl == 0.30 and "outside window" in o.note for o in ops)
    assert all(o.note == "" for o in r["ops"] if o.icp_code != 2)


def test_figures_of_the_example():
    lines = []
    r = bm.figures(example(), log=lines.append)
    for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "dj_pp_ps", "rj_rms_ps",
              "div_margin_pct"):
        assert math.isfinite(r[k])
    assert r["div_margin_pct"] == pytest.approx(100 * (9e9 / 6.9e9 - 1), abs=0)
    assert r["bw_min_mhz"] < r["bw_max_mhz"]
    # least bandwidth: ICP 0 (k = 0.75), where |H| falls through 1/sqrt 2
    assert np.interp(r["bw_min_mhz"] * 1e6, r["h"]["f"], r["h"]["narrowest"]) == \
        pytest.approx(1 / math.sqrt(2), abs=1e-3)
    rj = [ln for ln in lines if "jitter" in ln.lower() and "random" in ln.lower()]
    assert rj and all("ESTIMATE" in ln for ln in rj)
    assert all("ESTIMATE" in ln for ln in lines if " ps rms" in ln)
    total = math.sqrt(sum(v ** 2 for v in r["shares"].values()))
    assert total == pytest.approx(r["rj_rms_ps"], rel=1e-9, abs=0)
    assert set(r["pn"]) == {"f", "bias", "ring", "pump", "r1", "divider", "pfd", "buffer"}


def test_kvco_positive_raises():
    b = example()
    for bc in b.bands.values():
        bc.freq = bc.freq[::-1].copy()
    with pytest.raises(bm.ModelError):
        bm.figures(b, log=lambda m: None)


# ---------------------------------------------------------------- bad block measurements

def _bad(edit):
    b = example()
    edit(b)
    with pytest.raises(BlocksError):
        bm.figures(b, log=lambda m: None)


def test_missing_pump_code_raises():
    _bad(lambda b: b.pump.pop(2))


def test_nan_in_a_band_raises():
    def f(b):
        b.bands[9].freq = b.bands[9].freq.copy()
        b.bands[9].freq[4] = np.nan
    _bad(f)


def test_descending_vctrl_raises():
    def f(b):
        b.bands[3].vctrl = b.bands[3].vctrl[::-1].copy()
    _bad(f)


def test_missing_divider_temperature_raises():
    def f(b):
        del b.divider.ring_top[125.0]
        for n in range(14, 19):
            del b.divider.f_max[(125.0, n)]
    _bad(f)

    def g(b):
        del b.divider.f_max[(40.0, 16)]
    _bad(g)


def test_negative_jitter_raises():
    def f(b):
        b.noise.pfd_jitter = -1e-13
    _bad(f)


def test_supply_at_another_frequency_raises():
    def f(b):
        b.supply.f_mod = 10e6
    _bad(f)


def test_noise_grid_short_of_the_band_raises():
    def f(b):
        b.noise.f = np.logspace(5, 9, 61)
    _bad(f)


def test_step_response_raises_on_bad_blocks():
    b = example()
    b.filt.c2 = float("nan")
    with pytest.raises(BlocksError):
        bm.step_response(b, 16, 1, 7, 0.34)


def test_step_response_against_linear():
    b = example()
    st = bm.step_response(b, 16, 1, 7, 0.34)
    lin = bm.linear_step(ICP, KVCO, 16, R1, C1, C2, 2e-9 + 26e-12, 250e6)
    assert st.shape == (40,)
    assert np.max(np.abs(st - lin)) < 0.1 * 25e-12
    # a REF delay makes FB early: the error starts at -step and returns through zero
    assert st[0] == pytest.approx(-25e-12, abs=1e-16) and abs(st[-1]) < 5e-12


def test_loop_parts_alone_run_the_step_but_not_the_figures():
    from dataclasses import replace
    from model.blocks import BlocksError, Divider
    b = example()
    part = replace(b, supply=None, noise=None, divider=Divider(b.divider.delay, {}, {}),
                   searches=b.searches[:1])
    assert np.array_equal(bm.step_response(part, 16, 1, 7, 0.34), bm.step_response(b, 16, 1, 7, 0.34))
    with pytest.raises(BlocksError):
        bm.figures(part, log=lambda m: None)



def test_spread_reach_and_the_lesser_current():
    from tests.blocks_example import example_spread
    b = example_spread()
    r = bm.figures(b, log=lambda m: None)
    codes17 = sorted(lp.code for lp in r["lock_points"] if lp.n == 17)
    assert codes17 == [8, 9]                       # the hot, low-supply search picks one up
    td = 2e-9 + b.divider.delay
    lo = min(bm.loop_figures(min(o.icp_up, o.icp_dn), o.kvco, o.n, R1, C1, C2, td)["bw"]
             for o in r["ops"])
    hi = max(bm.loop_figures(max(o.icp_up, o.icp_dn), o.kvco, o.n, R1, C1, C2, td)["bw"]
             for o in r["ops"])
    # N = 14..18 alone; the rows take the worst of these and the fractional targets
    assert r["integer_rows"]["bw_min_mhz"] * 1e6 == pytest.approx(lo, rel=1e-9, abs=0)
    assert r["integer_rows"]["bw_max_mhz"] * 1e6 == pytest.approx(hi, rel=1e-9, abs=0)
    assert r["bw_min_mhz"] * 1e6 <= lo and r["bw_max_mhz"] * 1e6 >= hi
    o = min(r["ops"], key=lambda o: bm.loop_figures(
        min(o.icp_up, o.icp_dn), o.kvco, o.n, R1, C1, C2, td)["bw"])
    assert o.icp_dn < o.icp_up                     # DN is the lesser here (3 % under)
