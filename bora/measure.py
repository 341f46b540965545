"""Measurements on BORA's waveforms and edge trains: edges, frequency, phase error, jitter, spur.

A bench reads a waveform from ngspice (bora.spice.read_raw), turns it into an edge train with
`crossings`, and takes its figures from the train:

  crossings(t, v, level)          edge times t_k by linear interpolation (rising, falling or both)
  frequency(edges), periods()     f = (n - 1) / (t_{n-1} - t_0);  T_k = t_{k+1} - t_k
  window(edges, t_start, t_stop)  the edges in [t_start, t_stop)
  phase_error(ref, fb)            e_k = t_FB,k - t_REF,k for each REF edge and its paired FB edge
  static_phase_error(ref, fb)     mean of e_k
  tie(edges, period=None)         TIE_k = t_k - (a + k * T), the line (a, T) fitted or T given
  jitter_rms(edges), jitter_pp()  sqrt(mean(TIE_k^2)) and max(TIE_k) - min(TIE_k)
  tie_tone(edges, f_m), spur_dbc  the TIE's sine component at f_m, its phase deviation beta and
                                  the spur 20 * log10(beta / 2) dBc

An edge train is a 1-D array of times in seconds, strictly increasing, one edge per period of the
signal (for `frequency`, `tie` and the spur: pass rising edges only, or falling edges only).
Every function raises MeasureError (a ValueError) on input it cannot measure: too few edges,
times that do not increase, NaN or infinite values, a waveform that never crosses its level,
arrays of different lengths, a missing or doubled edge, a window shorter than one offset period.
It never returns a placeholder number in place of a measurement.
"""

from __future__ import annotations

from typing import NamedTuple

import numpy as np

EDGE_KINDS = ("rise", "fall", "both")
MAX_HARMONICS = 16    # harmonics of f_offset fitted beside it in tie_tone (N = 16: 7 below f0/2)


class MeasureError(ValueError):
    """The input cannot be measured; the message says why."""


# ------------------------------------------------------------------------------------------------
# Input checks


def _array(x, name: str) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not an array of numbers ({exc})") from exc
    if a.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D array, got shape {a.shape}")
    bad = np.flatnonzero(~np.isfinite(a))
    if bad.size:
        raise MeasureError(f"{name}: {bad.size} value(s) are NaN or infinite "
                           f"(first at index {bad[0]}: {a[bad[0]]})")
    return a


def _train(edges, name: str = "edges", need: int = 2) -> np.ndarray:
    """A checked edge train: 1-D, finite, at least `need` edges, strictly increasing."""
    a = _array(edges, name)
    if a.size < need:
        raise MeasureError(f"{name}: {a.size} edge(s) given; at least {need} are needed")
    d = np.diff(a)
    bad = np.flatnonzero(d <= 0)
    if bad.size:
        i = bad[0]
        raise MeasureError(f"{name}: edge times are not strictly increasing "
                           f"(edge {i + 1} at {a[i + 1]:.12g} s follows edge {i} at {a[i]:.12g} s; "
                           f"{bad.size} such step(s))")
    return a


def _scalar(x, name: str, positive: bool = False) -> float:
    try:
        f = float(x)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: not a number ({x!r})") from exc
    if not np.isfinite(f):
        raise MeasureError(f"{name}: {f} is not finite")
    if positive and f <= 0:
        raise MeasureError(f"{name}: {f} must be above zero")
    return f


def _check_periods(t: np.ndarray, period: float, name: str = "edges") -> None:
    """Every period within 0.5 to 1.5 of `period`, else an edge is missing or doubled (a TIE
    that counts edges by index would be off by a whole period from there on)."""
    p = np.diff(t)
    bad = np.flatnonzero((p < 0.5 * period) | (p > 1.5 * period))
    if bad.size:
        i = bad[0]
        raise MeasureError(f"{name}: period {i} ({p[i]:.6g} s, from {t[i]:.12g} s) is not "
                           f"within 0.5 to 1.5 of the train's period {period:.6g} s: an edge is "
                           f"missing or doubled ({bad.size} such period(s))")


# ------------------------------------------------------------------------------------------------
# Edges from a sampled waveform


def crossings(t, v, level: float, edge: str = "rise", hysteresis: float = 0.0) -> np.ndarray:
    """Times at which the sampled waveform v(t) crosses `level`.

    A sample is high when v >= level. Between samples i and i+1 that differ in state, the edge
    time is the linear interpolation
        t_x = t_i + (level - v_i) * (t_{i+1} - t_i) / (v_{i+1} - v_i),
    a rising edge when sample i+1 is high, a falling one when it is low. `edge` selects "rise",
    "fall" or "both" (the latter in time order).

    With hysteresis h > 0, an edge counts only when v moves from below level - h/2 to at or
    above level + h/2 (or back); its time is the last crossing of `level` itself, in that
    direction, before v reaches the far threshold. This ignores glitches smaller than h around
    the level.

    The interpolation errs in the third order of the step where the edge is odd about its
    crossing (mid level of a symmetric edge), in the second order elsewhere. The error is
    periodic in the crossing's place between two samples: on a uniform grid locked to the carrier
    it acts as a small gain on the TIE, while uneven or sliding steps average it out. For a 4 GHz
    sine at 16 samples a period the error is at most 39 fs, and on a grid locked to the carrier
    a 0.8 ps tone read through `spur_dbc` comes out 0.2 dB high (tests/test_measure.py,
    test_spur_from_a_sampled_waveform_agrees_with_its_spectrum).

    t must not decrease (equal times are allowed: ngspice may repeat a breakpoint). Raises
    MeasureError if there is no crossing of the requested kind.
    """
    t = _array(t, "t")
    v = _array(v, "v")
    if t.size != v.size:
        raise MeasureError(f"t and v differ in length ({t.size} and {v.size} samples)")
    if t.size < 2:
        raise MeasureError(f"the waveform has {t.size} sample(s); at least 2 are needed")
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        raise MeasureError(f"t: sample times decrease at index {back[0] + 1} "
                           f"({t[back[0] + 1]:.12g} s after {t[back[0]]:.12g} s)")
    level = _scalar(level, "level")
    h = _scalar(hysteresis, "hysteresis")
    if h < 0:
        raise MeasureError(f"hysteresis: {h} must not be negative")
    if edge not in EDGE_KINDS:
        raise MeasureError(f"edge: {edge!r} is not one of {EDGE_KINDS}")

    high = v >= level
    i = np.flatnonzero(high[1:] != high[:-1])         # a crossing between samples i and i+1
    rising = high[i + 1]
    tx = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

    if h > 0:
        # +1 at or above level + h/2 (high), -1 below level - h/2 (low), 0 in between.
        state = np.where(v >= level + h / 2, 1, np.where(v < level - h / 2, -1, 0))
        s_idx = np.flatnonzero(state)
        s = state[s_idx]
        sw = np.flatnonzero(s[1:] != s[:-1]) + 1       # v reaches the other band at s_idx[sw]
        i1, up = s_idx[sw], s[sw] > 0
        keep = np.empty(sw.size, dtype=int)
        for direction in (True, False):
            same = np.flatnonzero(rising == direction)  # crossings of this direction, in order
            sel = up == direction
            # v left one band and reached the other, so a crossing of `level` in this direction
            # lies between; take the last one before sample i1.
            keep[sel] = same[np.searchsorted(i[same], i1[sel], side="left") - 1]
        tx, rising = tx[keep], rising[keep]

    if edge == "rise":
        out = tx[rising]
    elif edge == "fall":
        out = tx[~rising]
    else:
        out = tx
    if out.size == 0:
        what = {"rise": "rising", "fall": "falling", "both": ""}[edge]
        extra = f" with hysteresis {h:g}" if h > 0 else ""
        raise MeasureError(
            f"the waveform never crosses level {level:g}{extra} ({what + ' ' if what else ''}"
            f"edges: 0; it spans {v.min():g} to {v.max():g} over {t[0]:.6g} to {t[-1]:.6g} s; "
            f"{tx.size} crossing(s) of any direction)")
    return out


# ------------------------------------------------------------------------------------------------
# Frequency and windows


def periods(edges) -> np.ndarray:
    """The periods T_k = t_{k+1} - t_k of an edge train (at least 2 edges)."""
    return np.diff(_train(edges, need=2))


def frequency(edges) -> float:
    """Mean frequency f = (n - 1) / (t_{n-1} - t_0): the edge count over the time from the first
    edge to the last (at least 2 edges). Pass one edge a period."""
    t = _train(edges, need=2)
    return float((t.size - 1) / (t[-1] - t[0]))


def window(edges, t_start: float, t_stop: float, need: int = 2) -> np.ndarray:
    """The edges with t_start <= t < t_stop; at least `need` of them, else MeasureError."""
    t = _train(edges, need=1)
    a, b = _scalar(t_start, "t_start"), _scalar(t_stop, "t_stop")
    if b <= a:
        raise MeasureError(f"window: t_stop {b:.6g} s is not after t_start {a:.6g} s")
    w = t[(t >= a) & (t < b)]
    if w.size < need:
        raise MeasureError(f"window {a:.6g} to {b:.6g} s holds {w.size} edge(s); "
                           f"at least {need} are needed")
    return w


# ------------------------------------------------------------------------------------------------
# Phase error between REF and FB


def phase_error(ref_edges, fb_edges) -> tuple[np.ndarray, np.ndarray]:
    """The phase error of each REF edge: e_k = t_FB - t_REF,k, in seconds (positive: FB lags).

    Pairing: each REF edge is paired with the nearest FB edge if that lies within half a mean
    reference period, -T/2 <= e_k < T/2 with T = 1 / frequency(ref_edges). REF edges outside the
    time spanned by the FB train (more than T/2 before its first edge or after its last) have no
    partner and are left out. Inside that span every REF edge must be paired and every FB edge
    used exactly once, else MeasureError (FB missed or added an edge, slipped a cycle, or runs at
    another frequency). A phase error of half a period or more therefore cannot be read here.

    Returns (t_ref, e): the times of the paired REF edges and their errors. mean(e) is the static
    phase error.
    """
    ref = _train(ref_edges, "ref_edges", need=2)
    fb = _train(fb_edges, "fb_edges", need=1)
    T = 1.0 / frequency(ref)

    j = np.searchsorted(fb, ref)                      # fb[j-1] < ref <= fb[j]
    before = np.where(j > 0, ref - fb[np.maximum(j - 1, 0)], np.inf)
    after = np.where(j < fb.size, fb[np.minimum(j, fb.size - 1)] - ref, np.inf)
    pick = np.where(after <= before, j, j - 1)
    e = np.where(after <= before, after, -before)
    paired = (e >= -T / 2) & (e < T / 2)

    inside = (ref > fb[0] - T / 2) & (ref <= fb[-1] + T / 2)
    lost = np.flatnonzero(inside & ~paired)
    if lost.size:
        k = lost[0]
        raise MeasureError(f"REF edge {k} at {ref[k]:.12g} s has no FB edge within half a "
                           f"reference period ({T / 2:.6g} s): FB missed an edge, slipped or runs "
                           f"at another frequency ({lost.size} such REF edge(s))")
    used = pick[paired]
    if np.unique(used).size != used.size:
        raise MeasureError("an FB edge is paired with two REF edges: REF is irregular")
    fb_inside = np.flatnonzero((fb >= ref[0] - T / 2) & (fb < ref[-1] + T / 2))
    extra = np.setdiff1d(fb_inside, used)
    if extra.size:
        k = extra[0]
        raise MeasureError(f"FB edge {k} at {fb[k]:.12g} s pairs with no REF edge: FB has more "
                           f"edges than REF ({extra.size} extra)")
    if not paired.any():
        raise MeasureError("no REF edge has an FB edge within half a reference period: "
                           "the trains do not overlap")
    return ref[paired], e[paired]


def static_phase_error(ref_edges, fb_edges) -> float:
    """Mean of phase_error(ref_edges, fb_edges)'s errors, in seconds (positive: FB lags REF)."""
    return float(np.mean(phase_error(ref_edges, fb_edges)[1]))


# ------------------------------------------------------------------------------------------------
# Time-interval error and jitter


def tie(edges, period: float | None = None) -> np.ndarray:
    """Time-interval error TIE_k = t_k - (a + k * T), k = 0 .. n-1, in seconds.

    Without `period`, (a, T) is the least-squares line through (k, t_k):
        T = sum((k - kbar)(t_k - tbar)) / sum((k - kbar)^2),  a = tbar - T * kbar,
    so the TIE holds no offset and no frequency error. With `period` = T given, a is
    mean(t_k - k * T) (the TIE has zero mean; a frequency error shows as a ramp). Each edge is
    counted as one period, so every period must lie within 0.5 to 1.5 of T (else an edge is
    missing or doubled: MeasureError). At least 3 edges (a line through 2 leaves nothing).
    """
    t = _train(edges, need=3)
    u = t - t[0]                                      # keep the digits of the fit
    k = np.arange(t.size, dtype=float)
    if period is None:
        kc = k - k.mean()
        T = float(np.dot(kc, u - u.mean()) / np.dot(kc, kc))
        a = u.mean() - T * k.mean()
    else:
        T = _scalar(period, "period", positive=True)
        a = float(np.mean(u - k * T))
    _check_periods(t, T)
    return u - (a + k * T)


def jitter_rms(edges, period: float | None = None) -> float:
    """RMS of the TIE, sqrt(mean(TIE_k^2)), in seconds (the TIE has zero mean)."""
    x = tie(edges, period)
    return float(np.sqrt(np.mean(x * x)))


def jitter_pp(edges, period: float | None = None) -> float:
    """Peak-to-peak TIE, max(TIE_k) - min(TIE_k), in seconds."""
    return float(np.ptp(tie(edges, period)))


# ------------------------------------------------------------------------------------------------
# Spur from the edge times


class Tone(NamedTuple):
    """One sine component of the TIE at f_offset."""
    amplitude: float   # TIE amplitude A, s
    beta: float        # phase deviation beta = 2 pi f0 A, rad
    dbc: float         # 20 log10(beta / 2), dBc: each sideband against the carrier
    f0: float          # carrier frequency used, Hz
    n_periods: int     # whole offset periods in the fit
    n_edges: int       # edges in the fit


def tie_tone(edges, f_offset: float, f0: float | None = None) -> Tone:
    """The TIE's component at f_offset, and the spur it makes.

    The output's phase deviation is sampled at its edges: phi_k = -2 pi f0 TIE_k (a late edge is
    a phase lag). A sine of amplitude beta in phi,
        phi(t) = beta * sin(2 pi f_m t + theta),
    is narrow-band phase modulation: cos(2 pi f0 t + phi(t)) has a carrier of J0(beta) and two
    sidebands at f0 +/- f_m of J1(beta) each, so one sideband against the carrier is
        J1(beta) / J0(beta) ~ beta / 2,   spur = 20 * log10(beta / 2) dBc,
    within 0.05 dB of the Bessel ratio for beta <= 0.2 rad, spurs below -20 dBc (scipy's jv
    gives 0.044 dB at 0.2 rad, 0.003 dB at 0.05 rad, the -32 dBc limit). Amplitude
    modulation of the edges' waveform is not seen here (a rail-to-rail clock carries little).

    The fit: the train is cut to the largest whole number M >= 1 of offset periods from its first
    edge (the edges in [t_0, t_0 + M / f_offset)), then one least-squares fit over those edges of
    a line and a periodic TIE of period 1 / f_offset,
        t_k = a + k * T + sum_h [c_h cos(h w (t_k - t_0)) + s_h sin(h w (t_k - t_0))],
        w = 2 pi f_offset,  h = 1 .. H,
    gives A = hypot(c_1, s_1) and f0 = 1 / T (unless f0 is given). Over whole periods the
    harmonics are orthogonal to the fundamental, but a sine is not orthogonal to the line k * T,
    so a harmonic left out of the fit leaks through the line into c_1, s_1 (a -20 dBc second
    harmonic over two periods read a -40 dBc fundamental as -49 dBc: the test
    test_spur_over_a_short_window_uses_whole_offset_periods in tests/test_measure.py, run on a
    fit of the fundamental alone). Fitting the harmonics too removes that: H is every harmonic
    below f0 / 2, at most MAX_HARMONICS, and at most (edges - 3) / 2 so that the fit stays
    overdetermined.

    Raises MeasureError on fewer than 5 edges in the cut train, a window shorter than one offset
    period, f_offset at or above f0 / 2 (the phase is sampled once a carrier period, so it would
    alias), a missing or doubled edge, or a deviation of exactly zero.
    """
    t = _train(edges, need=5)
    fm = _scalar(f_offset, "f_offset", positive=True)
    span = t[-1] - t[0]
    if span * fm < 1.0:
        raise MeasureError(f"the window ({span:.6g} s over {t.size} edges) is shorter than one "
                           f"offset period (1/f_offset = {1 / fm:.6g} s)")
    m = int(np.floor(span * fm * (1 + 1e-12)))
    u = t - t[0]
    # Edges in [0, m / f_offset): half a carrier period short of the end, so that an edge near
    # m / f_offset (the start of period m + 1) is left out and each offset phase is sampled once.
    cut = u < m / fm - 0.5 * span / (t.size - 1)
    u = u[cut]
    if u.size < 5:
        raise MeasureError(f"{m} whole offset period(s) hold {u.size} edge(s); at least 5 are "
                           f"needed")
    f_carrier = frequency(t[cut]) if f0 is None else _scalar(f0, "f0", positive=True)
    if fm >= f_carrier / 2 * (1 - 1e-9):
        raise MeasureError(f"f_offset {fm:.6g} Hz is not below half the carrier "
                           f"({f_carrier / 2:.6g} Hz): the phase, sampled once a period, aliases")
    n_h = int(min(MAX_HARMONICS, (u.size - 3) // 2,
                  np.ceil(f_carrier / 2 * (1 - 1e-9) / fm) - 1))   # h fm < f0 / 2
    k = np.arange(u.size, dtype=float)
    ph = 2 * np.pi * fm * u
    cols = [np.ones_like(k), k - k.mean()]
    for h in range(1, n_h + 1):
        cols += [np.cos(h * ph), np.sin(h * ph)]
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), u, rcond=None)
    T = float(coef[1])
    _check_periods(t[cut], T)
    if f0 is None:
        f_carrier = 1.0 / T
    amp = float(np.hypot(coef[2], coef[3]))
    beta = 2 * np.pi * f_carrier * amp
    if not beta > 0:
        raise MeasureError("the TIE has no component at f_offset at all (exactly zero): "
                           "no spur level can be given")
    return Tone(amp, float(beta), float(20 * np.log10(beta / 2)), float(f_carrier), m, int(u.size))


def spur_dbc(edges, f_offset: float, f0: float | None = None) -> float:
    """The spur at f0 +/- f_offset in dBc, 20 * log10(beta / 2): see tie_tone."""
    return tie_tone(edges, f_offset, f0).dbc
