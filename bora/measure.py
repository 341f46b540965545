"""Measurements on BORA's waveforms and edge trains: edges, frequency, phase error, jitter, spur.

An edge train is a 1-D array of times in seconds, strictly increasing, one edge a period.
Every function raises MeasureError on input it cannot measure; none returns a placeholder.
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
    """Times at which the sampled waveform v(t) crosses `level`, by linear interpolation.

    `edge` is "rise", "fall" or "both" (in time order). With hysteresis h > 0 an edge counts
    only when v goes from below level - h/2 to at or above level + h/2 (or back); its time is
    the last crossing of `level` before that. t must not decrease (equal times are allowed).
    Raises MeasureError if there is no crossing of the requested kind."""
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

    Each REF edge pairs with the nearest FB edge within half a reference period; REF edges
    outside the FB train's span are left out. Inside it every REF edge must pair and every FB
    edge be used once, else MeasureError. Returns (t_ref, e) of the paired REF edges."""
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
    """Time-interval error TIE_k = t_k - (a + k * T), in seconds.

    Without `period`, (a, T) is the least-squares line through (k, t_k); with it, a makes the
    TIE's mean zero. Needs at least 3 edges; a missing or doubled edge raises MeasureError."""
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
    """The TIE's component at f_offset, and the spur it makes: dBc = 20 * log10(beta / 2).

    One least-squares fit over whole offset periods of a line and the harmonics of f_offset
    below f0 / 2 (at most MAX_HARMONICS). f0 is 1 / T of the fit unless given. Raises
    MeasureError on fewer than 5 edges, less than one offset period, f_offset at or above
    f0 / 2, a missing or doubled edge, or a deviation of exactly zero."""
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
