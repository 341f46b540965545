"""Tests of bora/measure.py on synthetic edge trains and waveforms.

Random draws use fixed seeds; each tolerance says beside it why it is that wide.
"""

import numpy as np
import pytest

from bora.measure import (MeasureError, crossings, frequency, jitter_pp, jitter_rms, periods,
                          phase_error, spur_dbc, static_phase_error, tie, tie_tone, window)

F0 = 4e9          # carrier (the ring at N = 16)
FREF = 250e6      # reference, the offset of the reference spur
PS = 1e-12


def pm_train(n, f0, tones, t0=0.0, sigma=0.0, seed=0):
    """Edges of a clock whose phase is 2 pi f0 t + sum beta sin(2 pi fm t + th), plus white TIE
    of rms sigma, by fixed-point iteration (20 steps reach float rounding here)."""
    k = np.arange(n)
    t = t0 + k / f0
    for _ in range(20):
        phi = sum(b * np.sin(2 * np.pi * fm * t + th) for b, fm, th in tones)
        t = t0 + k / f0 - phi / (2 * np.pi * f0)
    rng = np.random.default_rng(seed)
    return t + sigma * rng.standard_normal(n)


def beta_for(dbc):
    """Phase deviation whose narrow-band sideband is `dbc`: 20 log10(beta / 2) = dbc."""
    return 2 * 10 ** (dbc / 20)


# ------------------------------------------------------------------------------------------------
# Frequency and periods


def test_frequency_and_periods_of_a_clean_train():
    t = 1.3e-9 + np.arange(101) / F0
    assert frequency(t) == pytest.approx(F0, rel=1e-12)      # float rounding only
    assert np.allclose(periods(t), 1 / F0, rtol=1e-9, atol=0)
    w = window(t, 5e-9, 10e-9)
    assert w[0] >= 5e-9 and w[-1] < 10e-9 and w.size == 20  # 5 ns holds 20 periods of 250 ps


# ------------------------------------------------------------------------------------------------
# Jitter


def test_gaussian_jitter_rms_and_pp():
    n, sigma = 4000, 1 * PS
    rng = np.random.default_rng(20261220)
    j = sigma * rng.standard_normal(n)
    k = np.arange(n)
    f = 4.0003e9                                    # a frequency error that the line must remove
    t = 0.7e-9 + k / f + j
    # The TIE is the injected jitter less its own least-squares line: equal to float rounding
    # (edge times near 1e-6 s carry about 2e-22 s of rounding; 1e-19 s leaves room for the fit).
    line = np.polyval(np.polyfit(k, j, 1), k)
    assert np.max(np.abs(tie(t) - (j - line))) < 1e-19
    # The rms of n Gaussian samples has a standard error of sigma / sqrt(2 n) = 1.1 % here:
    # 5 % is over four standard errors.
    assert jitter_rms(t) == pytest.approx(sigma, rel=0.05)
    # The range of 4000 Gaussian samples falls outside [6, 9.5] sigma with probability below 2 %
    # (union bounds); the seed is fixed.
    assert 6 * sigma < jitter_pp(t) < 9.5 * sigma
    assert jitter_pp(t) == pytest.approx(np.ptp(j - line), rel=1e-9)


def test_tie_with_a_given_period():
    n, sigma = 2000, 0.5 * PS
    rng = np.random.default_rng(7)
    j = sigma * rng.standard_normal(n)
    t = 2e-9 + np.arange(n) / F0 + j
    # With the true period only the mean is removed (float rounding as above).
    assert np.max(np.abs(tie(t, period=1 / F0) - (j - j.mean()))) < 1e-19
    # A period 1e-4 short leaves a ramp of 25 fs a period (50 ps over the train), less its mean.
    k = np.arange(n)
    ramp = k * 1e-4 / F0
    assert np.max(np.abs(tie(t, period=0.9999 / F0) - (j + ramp - np.mean(j + ramp)))) < 1e-19


# ------------------------------------------------------------------------------------------------
# Spur


def test_spur_of_a_known_phase_modulation():
    beta = beta_for(-40.0)                                      # 0.02 rad: TIE amplitude 0.8 ps
    t = pm_train(4000, F0, [(beta, FREF, 0.3)], t0=0.2e-9, sigma=0.2 * PS, seed=11)
    tone = tie_tone(t, FREF)
    # Noise on the fitted amplitude: sigma sqrt(2 / n) = 0.0045 ps against 0.8 ps, a standard
    # error of 0.05 dB; 0.15 dB is three.
    assert tone.dbc == pytest.approx(-40.0, abs=0.15)
    assert tone.beta == pytest.approx(beta, rel=0.02)
    assert tone.f0 == pytest.approx(F0, rel=1e-6)
    assert tone.n_periods == 249                  # 3999 carrier periods hold 249.94 offset periods
    assert spur_dbc(t, FREF) == tone.dbc


def test_spur_over_a_window_of_no_whole_period_with_a_harmonic_and_a_frequency_error():
    # 3333 edges (208.3 offset periods) from an odd start, a second tone at 2 x FREF 10 dB above
    # the first, and a carrier 1e-4 off 4 GHz: each tone reads its own level.
    f0 = F0 * (1 + 1e-4)
    t = pm_train(3333, f0, [(beta_for(-45.0), FREF, 1.1), (beta_for(-35.0), 2 * FREF, -0.4)],
                 t0=0.1234e-9, sigma=0.1 * PS, seed=12)
    # Noise as above: 0.0024 ps against 0.45 and 1.4 ps amplitudes, a standard error of 0.05 dB
    # at most; 0.2 dB is four.
    assert spur_dbc(t, FREF) == pytest.approx(-45.0, abs=0.2)
    assert spur_dbc(t, 2 * FREF) == pytest.approx(-35.0, abs=0.2)
    # Given the carrier, the same: 1e-4 in f0 is 1e-3 dB.
    assert spur_dbc(t, FREF, f0=F0) == pytest.approx(-45.0, abs=0.2)


def test_spur_over_a_short_window_uses_whole_offset_periods():
    # 41 edges over 2.5 offset periods, a second harmonic 20 dB up: the fit takes two whole periods
    # (32 edges) with the harmonics, exact to 0.01 dB (the fundamental alone read -49 dBc).
    t = pm_train(41, F0, [(beta_for(-40.0), FREF, 0.5), (beta_for(-20.0), 2 * FREF, 1.0)])
    tone = tie_tone(t, FREF)
    assert (tone.n_periods, tone.n_edges) == (2, 32)
    assert tone.dbc == pytest.approx(-40.0, abs=0.01)
    # One offset period is enough: 16 edges, the line and 6 harmonics (14 unknowns).
    assert spur_dbc(pm_train(17, F0, [(beta_for(-40.0), FREF, 0.5)]), FREF) == pytest.approx(
        -40.0, abs=0.01)


def test_an_ideal_train_reads_no_spur():
    # Only float rounding of the edge times (about 1e-22 s on 1 us) is left: far below -200 dBc.
    assert spur_dbc(1e-6 + np.arange(4000) / F0, FREF) < -200.0


def test_random_jitter_alone_reads_no_spur():
    t = pm_train(4000, F0, [], sigma=0.2 * PS, seed=13)
    # The fitted cosine and sine each carry noise of sigma sqrt(2 / n) = 4.5e-15 s; their
    # amplitude exceeds 3.5 times that (beta 3.9e-4, -74 dBc) with probability e^-6.1 = 0.2 %.
    assert spur_dbc(t, FREF) < -70.0


@pytest.mark.parametrize("n, tol_db", [(63997, 0.02), (64000, 0.3)])
def test_spur_from_a_sampled_waveform_agrees_with_its_spectrum(n, tol_db):
    # 1 us holds whole periods of both tones: the FFT's bins at f0 and f0 + fm hold J0(beta) and
    # J1(beta) without leakage.
    beta, fs = beta_for(-40.0), n / 1e-6
    ts = np.arange(n) / fs
    v = np.cos(2 * np.pi * F0 * ts + beta * np.sin(2 * np.pi * FREF * ts))
    spec = np.abs(np.fft.rfft(v))
    df = fs / n
    fft_dbc = 20 * np.log10(spec[round((F0 + FREF) / df)] / spec[round(F0 / df)])
    assert fft_dbc == pytest.approx(-40.0, abs=0.01)   # J1/J0 against beta/2: 4e-4 dB
    edges = crossings(ts, v, 0.0, "rise")
    # cos starts at its peak, so it rises through 0 where the phase is 2 pi (k + 3/4).
    true = pm_train(4000, F0, [(beta, FREF, 0.0)], t0=0.75 / F0)
    assert edges.size == true.size
    # worst linear-interpolation error on a pure sine at this sampling (39 fs here); 15 % over it
    # covers the modulation's 0.1 % frequency swing
    h = 2 * np.pi * F0 / fs
    p = np.linspace(0, 1, 10001)[1:-1]
    a, b = -p * h, (1 - p) * h
    worst = np.max(np.abs(a - np.sin(a) * (b - a) / (np.sin(b) - np.sin(a)))) / (2 * np.pi * F0)
    assert np.max(np.abs(edges - true)) < 1.15 * worst
    # 63997 samples slide through the carrier's phase and the error averages out; 64000 lock the
    # grid to the carrier, the worst case (the 0.8 ps tone reads 0.2 dB high)
    assert spur_dbc(edges, FREF) == pytest.approx(fft_dbc, abs=tol_db)


# ------------------------------------------------------------------------------------------------
# Phase error


def test_phase_error_of_a_known_offset():
    rng = np.random.default_rng(5)
    n, T = 200, 1 / FREF
    ref = 1e-9 + np.arange(n) * T + 0.3 * PS * rng.standard_normal(n)
    fb_all = ref + 12 * PS + 0.3 * PS * rng.standard_normal(n)
    fb = fb_all[3:-2]                          # FB starts three edges late, ends two early
    t_ref, e = phase_error(ref, fb)
    assert np.array_equal(t_ref, ref[3:-2])    # only REF edges with a partner, in order
    assert np.allclose(e, fb - ref[3:-2], rtol=0, atol=1e-21)
    # Mean of 195 differences of two 0.3 ps jitters: standard error 0.03 ps; 0.2 ps is over six.
    assert static_phase_error(ref, fb) == pytest.approx(12 * PS, abs=0.2 * PS)


@pytest.mark.parametrize("offset_ps", [-100.0, 0.0, 1900.0, -1900.0])
def test_phase_error_sign_and_range(offset_ps):
    # FB leading (negative) or lagging, up to 1.9 ns of the 2 ns half period.
    n, T = 50, 1 / FREF
    ref = np.arange(n) * T + 5e-9
    t_ref, e = phase_error(ref, ref + offset_ps * PS)
    assert t_ref.size == n
    assert np.allclose(e, offset_ps * PS, rtol=0, atol=1e-20)   # float rounding on 2e-7 s


# ------------------------------------------------------------------------------------------------
# Crossings of sampled waveforms


def square(t, f, theta, vdd=0.7, w=0.3):
    """A tanh square wave between 0 and vdd; w sets its edge (20 to 80 % in about 7 % of T)."""
    return vdd / 2 * (1 + np.tanh(np.sin(2 * np.pi * f * t + theta) / w))


def uneven_times(t_stop, seed):
    """Sample times with steps drawn evenly from 1 to 3 ps (mean 2 ps, as the benches' tmax)."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1 * PS, 3 * PS, int(t_stop / (2 * PS)) + 200)
    t = np.concatenate([[0.0], np.cumsum(steps)])
    return t[t <= t_stop]


def test_crossings_of_a_square_wave_at_mid_level():
    f, theta = F0, 0.9
    t = uneven_times(10e-9, seed=3)
    v = square(t, f, theta)
    m = np.arange(0, 45)
    rise_true = (m - theta / (2 * np.pi)) / f                 # sin(phase) = 0, rising
    fall_true = (m + 0.5 - theta / (2 * np.pi)) / f
    rise_true = rise_true[(rise_true > t[0]) & (rise_true < t[-1])]
    fall_true = fall_true[(fall_true > t[0]) & (fall_true < t[-1])]
    rise, fall = crossings(t, v, 0.35, "rise"), crossings(t, v, 0.35, "fall")
    both = crossings(t, v, 0.35, "both")
    assert rise.size == rise_true.size and fall.size == fall_true.size
    # At mid level the edge is odd about its crossing, so linear interpolation errs only in the
    # third order: under 1 % of the 2 ps mean step is far more than that error.
    assert np.max(np.abs(rise - rise_true)) < 0.02 * PS
    assert np.max(np.abs(fall - fall_true)) < 0.02 * PS
    assert np.array_equal(both, np.sort(np.concatenate([rise, fall])))
    assert frequency(rise) == pytest.approx(f, rel=1e-6)


def test_crossings_off_mid_level():
    # At 0.2 V the edge is curved; the crossing is known in closed form:
    # tanh(s / w) = 0.2 / 0.35 - 1, s = sin(phase).
    f, theta, w, level = F0, -0.4, 0.3, 0.2
    t = uneven_times(5e-9, seed=4)
    v = square(t, f, theta, w=w)
    s = w * np.arctanh(level / 0.35 - 1)
    m = np.arange(-1, 25)
    rise_true = (np.arcsin(s) - theta + 2 * np.pi * m) / (2 * np.pi * f)
    fall_true = (np.pi - np.arcsin(s) - theta + 2 * np.pi * m) / (2 * np.pi * f)
    rise_true = rise_true[(rise_true > t[0]) & (rise_true < t[-1])]
    fall_true = fall_true[(fall_true > t[0]) & (fall_true < t[-1])]
    rise, fall = crossings(t, v, level, "rise"), crossings(t, v, level, "fall")
    assert rise.size == rise_true.size and fall.size == fall_true.size
    # second-order error, at most dt^2 |v''| / (8 v') = 0.08 ps with dt <= 3 ps; 0.1 ps bounds it
    assert np.max(np.abs(rise - rise_true)) < 0.1 * PS
    assert np.max(np.abs(fall - fall_true)) < 0.1 * PS


def test_hysteresis_ignores_a_glitch_at_the_level():
    # A 0.7 V/ns ramp less a 20 mV ripple at 20 GHz (ripple slope 2.5 V/ns at 0.5 ns): it crosses
    # 0.35 V up, down at 0.5 ns, and up again.
    t = np.linspace(0, 1e-9, 4001)
    v = 0.7 * t / 1e-9 - 0.02 * np.sin(2 * np.pi * 20e9 * t)
    plain = crossings(t, v, 0.35, "rise")
    assert plain.size == 2
    assert crossings(t, v, 0.35, "fall").size == plain.size - 1
    one = crossings(t, v, 0.35, "both", hysteresis=0.1)
    assert one.size == 1 and one[0] == plain[-1]      # the last upward crossing of 0.35 V
    with pytest.raises(MeasureError, match="never crosses"):
        crossings(t, v, 0.35, "fall", hysteresis=0.1)


# ------------------------------------------------------------------------------------------------
# Bad input: a clear MeasureError, never a number


def test_measure_error_is_a_value_error():
    assert issubclass(MeasureError, ValueError)


def test_no_crossing():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError, match="never crosses level 0.35"):
        crossings(t, np.full_like(t, 0.1), 0.35)
    with pytest.raises(MeasureError, match="rising"):
        crossings(t, np.where(t < 0.5e-9, 0.7, 0.0), 0.35, "rise")   # only a falling edge
    assert crossings(t, np.where(t < 0.5e-9, 0.7, 0.0), 0.35, "fall").size == 1


@pytest.mark.parametrize("t, v, match", [
    (np.arange(10.0), np.arange(9.0), "differ in length"),
    (np.arange(10.0), np.r_[np.arange(5.0), np.nan, np.arange(4.0)], "NaN"),
    (np.r_[0.0, 2.0, 1.0, 3.0], np.r_[0.0, 1.0, 0.0, 1.0], "decrease"),
    (np.zeros((2, 5)), np.zeros((2, 5)), "1-D"),
    (np.array([0.0]), np.array([1.0]), "at least 2"),
])
def test_crossings_bad_samples(t, v, match):
    with pytest.raises(MeasureError, match=match):
        crossings(t, v, 0.5)


def test_crossings_bad_arguments():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="not one of"):
        crossings(t, t, 0.5, edge="up")
    with pytest.raises(MeasureError, match="not be negative"):
        crossings(t, t, 0.5, hysteresis=-0.1)
    with pytest.raises(MeasureError, match="not finite"):
        crossings(t, t, np.nan)


@pytest.mark.parametrize("func, n, need", [
    (frequency, 1, 2), (periods, 1, 2), (tie, 2, 3), (jitter_rms, 2, 3), (jitter_pp, 2, 3),
    (lambda e: spur_dbc(e, FREF), 4, 5),
])
def test_too_few_edges(func, n, need):
    with pytest.raises(MeasureError, match=f"{n} edge\\(s\\) given; at least {need} are needed"):
        func(np.arange(n) / F0)


@pytest.mark.parametrize("func", [frequency, periods, tie, jitter_rms, jitter_pp,
                                  lambda e: spur_dbc(e, FREF)])
@pytest.mark.parametrize("edges, match", [
    (np.r_[0.0, 1.0, 1.0, 2.0, 3.0, 4.0] / F0, "not strictly increasing"),
    (np.r_[0.0, 1.0, 2.0, 1.5, 3.0, 4.0] / F0, "not strictly increasing"),
    (np.r_[0.0, 1.0, np.nan, 3.0, 4.0, 5.0] / F0, "NaN"),
    (np.r_[0.0, 1.0, np.inf, 3.0, 4.0, 5.0] / F0, "NaN or infinite"),
])
def test_bad_edge_trains(func, edges, match):
    with pytest.raises(MeasureError, match=match):
        func(edges)


def test_missing_or_doubled_edge():
    t = np.arange(400) / F0
    with pytest.raises(MeasureError, match="missing or doubled"):
        tie(np.delete(t, 200))
    with pytest.raises(MeasureError, match="missing or doubled"):
        spur_dbc(np.sort(np.r_[t, t[100] + 0.3 / F0]), FREF)


def test_spur_bad_windows_and_offsets():
    with pytest.raises(MeasureError, match="shorter than one offset period"):
        spur_dbc(np.arange(13) / F0, FREF)              # 3 ns against a 4 ns offset period
    t = np.arange(4000) / F0
    with pytest.raises(MeasureError, match="aliases"):
        spur_dbc(t, F0 / 2)
    with pytest.raises(MeasureError, match="aliases"):
        spur_dbc(t, FREF, f0=2 * FREF)
    with pytest.raises(MeasureError, match="above zero"):
        spur_dbc(t, 0.0)
    with pytest.raises(MeasureError, match="above zero"):
        spur_dbc(t, FREF, f0=-F0)


def test_phase_error_bad_trains():
    T = 1 / FREF
    ref = np.arange(100) * T
    with pytest.raises(MeasureError, match="has no FB edge within half a reference period"):
        phase_error(ref, np.delete(ref + 10 * PS, 50))              # FB slipped one edge
    with pytest.raises(MeasureError, match="more edges than REF"):
        phase_error(ref, np.arange(200) * T / 2 + 10 * PS)          # FB at twice REF
    with pytest.raises(MeasureError, match="paired with two REF edges"):
        phase_error(np.r_[0.0, 4.0, 4.5, 12.0] * 1e-9, np.r_[0.01, 4.25, 12.01] * 1e-9)
    with pytest.raises(MeasureError, match="do not overlap"):
        phase_error(ref, ref + 1e-6)                                # FB after REF has ended
    with pytest.raises(MeasureError, match="ref_edges: 1 edge\\(s\\) given; at least 2"):
        phase_error(ref[:1], ref)
    with pytest.raises(MeasureError, match="fb_edges: 0 edge\\(s\\) given; at least 1"):
        phase_error(ref, [])
    with pytest.raises(MeasureError, match="not strictly increasing"):
        phase_error(ref, ref[::-1])


def test_window_too_few_edges():
    t = np.arange(100) / F0
    with pytest.raises(MeasureError, match="holds 0 edge"):
        window(t, 1e-6, 2e-6)
    with pytest.raises(MeasureError, match="not after"):
        window(t, 2e-9, 1e-9)
