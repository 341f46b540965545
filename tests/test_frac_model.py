"""The model's quantisation noise and its fractional figures."""

from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.signal import welch

from bora import frac_plan
from bora import modelbench
from model import bora_model as bm
from model import bora_sdm
from model.blocks import OpSupply
from tests.blocks_example import example

FREF = 250e6
ICP, KVCO, R1, C1 = 47e-6, -3e9, 2.7e3, 68e-12


# ---------------------------------------------------------------- the term's known answers

def test_closed_form_at_a_quarter_of_fref():
    # f = fref/4: (2 sin(pi/4))^4 = 4; one-sided 2 (2 pi)^2 / (12 fref) x 4
    want = 2 * (2 * math.pi) ** 2 / (12 * FREF) * 4
    assert bm.sdm_noise(FREF / 4, FREF) == pytest.approx(want, rel=1e-12)
    assert want == pytest.approx(1.0528e-7, rel=1e-4)


@pytest.mark.parametrize("n", [14, 16, 18])
def test_integral_is_half_a_vco_period_squared(n):
    # sum_j (y - FRAC) = (1 - z^-1)^2 e: variance (1 + 4 + 1)/12 = 1/2 VCO period^2, so with
    # H = 1 the term integrates over 0..fref/2 to T_vco / sqrt(2): 1e12 / (sqrt(2) N fref) ps.
    # Referred to FB it would read N times less; taken there as output phase, N times more.
    f = np.linspace(0, FREF / 2, 200001)
    got = bm.rms_ps(f, bm.sdm_noise(f, FREF), n * FREF)
    assert got == pytest.approx(1e12 / (math.sqrt(2) * n * FREF), rel=1e-6)


@pytest.mark.parametrize("frac", [0x4E3B, 0x0100, 0x8001])
def test_the_twin_sequence_has_the_term_as_its_one_sided_psd(frac):
    # the modulator's twin, dither on: FB's edge walks by sum (y - mean) VCO periods
    n = bora_sdm.sequence(16, frac, (1 << 16) + bora_sdm.FILL)[bora_sdm.FILL:]
    y = n - 16
    assert y.min() >= -3 and y.max() <= 4
    assert y.mean() == pytest.approx((frac + 0.5) / 65536, abs=2e-4)
    x = np.cumsum(y - y.mean())
    x -= x.mean()
    assert np.var(x) == pytest.approx(0.5, rel=0.05)   # (1 + 4 + 1) / 12 VCO periods^2
    fk, pk = welch(2 * np.pi * x, fs=FREF, nperseg=4096)   # one-sided, rad^2/Hz
    band = (fk > 0.15 * FREF) & (fk < 0.45 * FREF)
    ratio = pk[band] / (bm.sdm_noise(fk[band], FREF) + bm.dither_noise(fk[band], FREF))
    assert float(np.median(ratio)) == pytest.approx(1.0, rel=0.05)


def test_the_output_term_is_h_squared_times_the_vco_term_at_any_n():
    # type II, C2 = 0, Td = 0: H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)
    b = example()
    f = np.array([1e6])
    out = []
    for n, icp in ((16, ICP), (32, 2 * ICP)):          # the same L: N and Icp doubled
        k = icp * abs(KVCO) / (n * C1)
        wn = math.sqrt(k)
        z = k * R1 * C1 / (2 * wn)
        s = 2j * math.pi * f
        h = (2 * z * wn * s + wn * wn) / (s * s + 2 * z * wn * s + wn * wn)
        L = bm.open_loop(f, icp, KVCO, n, R1, C1, 0.0, 0.0)
        q = bm.frac_spectra(b, f, L, icp, KVCO, n)["quant"]
        want = 2 * (2 * math.pi) ** 2 / (12 * FREF) * (2 * math.sin(math.pi * 1e6 / FREF)) ** 4
        assert q[0] == pytest.approx(want * abs(h[0]) ** 2, rel=1e-9)
        out.append(q[0])
    assert out[0] == pytest.approx(out[1], rel=1e-9)   # no factor of N or N^2


def test_dither_term_walks_as_one_over_f_squared():
    f = np.array([1e4, 1e5])
    d = bm.dither_noise(f, FREF)
    assert d[0] / d[1] == pytest.approx(100, rel=1e-3)
    want = 2 * (2 * math.pi) ** 2 * 0.25 / 2 ** 32 / FREF / (2 * math.sin(math.pi * 1e4 / FREF)) ** 2
    assert d[0] == pytest.approx(want, rel=1e-12)


# ---------------------------------------------------------------- the fractional figures

def test_fractional_rows_are_the_worst_of_both():
    b = example()
    r = bm.figures(b, log=lambda m: None)
    i = r["integer_rows"]
    assert r["bw_min_mhz"] <= i["bw_min_mhz"]
    assert r["bw_max_mhz"] >= i["bw_max_mhz"]
    assert r["pm_min_deg"] <= i["pm_min_deg"]
    assert r["frac_rj_rms_ps"] > r["rj_rms_ps"]
    # targets from the plan of every search point, switch targets among them
    fps = r["frac_lock_points"]
    assert any("switch" in k for fp in fps for _, _, k in fp.where)
    assert {fp.target for fp in fps} >= set(frac_plan.frac_grid())
    assert all(fp.target.frac for fp in fps)          # FRAC = 0 is integer mode


def test_fractional_quant_share_against_an_independent_sum():
    b = example()
    r = bm.figures(b, log=lambda m: None)
    target, code, k, which = r["frac_worst"]
    fp = next(p for p in r["frac_lock_points"] if p.target == target and p.code == code)
    fits = {c: bm.BandFit(bc) for c, bc in b.bands.items()}
    op = bm.judged(b, fits, fp, k)
    icp = (min if which == "lesser" else max)(op.icp_up, op.icp_dn)
    f = np.logspace(4, math.log10(125e6), 2000)
    L = bm.open_loop(f, icp, op.kvco, target.ratio, b.filt.r1, b.filt.c1, b.filt.c2,
                     0.5 / FREF + b.divider.delay)
    q = 2 * (2 * np.pi) ** 2 / (12 * FREF) * (2 * np.sin(np.pi * f / FREF)) ** 4 \
        * np.abs(L / (1 + L)) ** 2
    want = math.sqrt(np.trapezoid(q, f)) / (2 * math.pi * target.freq()) * 1e12
    assert r["frac_shares"]["quant"] == pytest.approx(want, rel=1e-9)


def test_bias_noise_at_a_fractional_point():
    b = example()
    base = b.noise.bias_sy
    b.points = [OpSupply(5, 0.34, 3.5e9, 47e-6, 0.1, 6.0, -5.6, base * 1.0),
                OpSupply(6, 0.34, 3.75e9, 47e-6, 0.1, 6.0, -5.6, base * 2.0),
                OpSupply(7, 0.34, 4.0e9, 47e-6, 0.1, 6.0, -5.6, base * 3.0)]
    sy, src = bm.frac_bias_sy(b, 6, 0.34, 3.75e9)         # its own
    assert np.allclose(sy, 2 * base) and "its own" in src
    sy, src = bm.frac_bias_sy(b, 5, 0.30, 3.6e9)          # between 5 and 6: the larger
    assert np.allclose(sy, 2 * base) and "code 5" in src and "code 6" in src
    sy, _ = bm.frac_bias_sy(b, 7, 0.30, 4.2e9)            # beyond the span: the nearest
    assert np.allclose(sy, 3 * base)


def test_a_target_that_no_band_reaches_raises():
    b = example()
    for c in b.bands:                                      # every band 30 % slow
        b.bands[c].freq = b.bands[c].freq * 0.7
    fps = bm.frac_lock_points(b, 64)
    assert any(fp.vctrl is None for fp in fps)
    with pytest.raises(bm.ModelError, match="fractional targets"):
        bm.judge_frac(b, {c: bm.BandFit(bc) for c, bc in b.bands.items()}, fps,
                      2e-9, np.logspace(4, 8, 50), log=lambda m: None)


# ---------------------------------------------------------------- the bench's figures

def test_model_figures_take_frac_lock_us_from_the_lock_run(monkeypatch):
    # a stub in place of model.lock.frac_lock_us (the fractional lock run's interface)
    from model import lock
    monkeypatch.setattr(lock, "frac_lock_us", lambda blocks, log=print:
                        (3.25, "target 17.5 (N 17, FRAC 0x8000), ICP 3"), raising=False)
    lines, out = [], []
    res = modelbench.model_figures(example(), lines.append, out=out.append)
    assert res["frac_lock_us"] == 3.25
    assert any("worst target target 17.5" in m for m in lines)
    assert out == [modelbench.FOLDING_NOTE] and out[0].startswith("note: ")
    assert "=" not in out[0]                                # never read as a figure
    assert res["frac_rj_rms_ps"] < 1000


def test_model_figures_without_the_lock_run_print_it_failing(monkeypatch):
    from model import lock
    monkeypatch.delattr(lock, "frac_lock_us", raising=False)
    lines = []
    res = modelbench.model_figures(example(), lines.append, out=lambda m: None)
    assert res["frac_lock_us"] == modelbench.NO_FIGURE["frac_lock_us"]
    assert any("frac_lock_us printed as" in m and "not built" in m for m in lines)


def test_frac_no_figure_values_fail_their_rows():
    nf = modelbench.NO_FIGURE
    assert nf["frac_rj_rms_ps"] > 5 and nf["frac_lock_us"] > 5


def test_a_fractional_target_out_of_reach_fails_the_loop_rows():
    # narrow bands centred on N x 250 MHz at VPRE (0.35 GHz/V over 0..0.7 V, 250 MHz apart):
    # N = 14..18 lock, the targets half-way between two bands do not
    b = example(kvco=-0.35e9, step=0.25e9)
    assert all(lp.vctrl is not None for lp in bm.lock_points(b, 64))
    assert any(fp.vctrl is None for fp in bm.frac_lock_points(b, 64))
    lines = []
    r = modelbench.model_figures(b, lines.append, out=lambda m: None)
    for k in ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "frac_rj_rms_ps"):
        assert r[k] == modelbench.NO_FIGURE[k]
    assert any("frac_rj_rms_ps printed as" in m and "fractional targets" in m for m in lines)
