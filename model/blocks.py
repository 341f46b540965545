"""Block measurements at one corner: what the model is built from.

SI units throughout (V, A, Hz, s, F, ohm, C), temperatures in degrees C. Every array is a
1-D float array; check() raises BlocksError on anything missing, garbled or out of range.
"""

from __future__ import annotations

import json
import math
from dataclasses import dataclass, field, fields, is_dataclass
from pathlib import Path

import numpy as np

ICP_CODES = (0, 1, 2, 3)
TRIM_CODES = tuple(range(16))
NS = (14, 15, 16, 17, 18)


class BlocksError(ValueError):
    """A block measurement is missing, garbled or out of range."""


@dataclass
class Filter:
    r1: float                 # ohm, x rscale
    c1: float                 # F, x cscale
    c2: float                 # F, x cscale


@dataclass
class PumpCode:
    """One ICP code, measured with the real bias supplying i_bcp."""
    code: int
    vctrl: np.ndarray         # V, ascending
    up: np.ndarray            # A, sunk with UP on (magnitude)
    dn: np.ndarray            # A, sourced with DN on (magnitude)
    i_bcp: float              # A, I_BCP during the measurement
    window: tuple[float, float]   # V, this code's control window


@dataclass
class BandCurve:
    """One trim code at the corner's temperature and supply."""
    code: int
    vctrl: np.ndarray         # V, ascending, across the control window
    freq: np.ndarray          # Hz
    i_bcp: np.ndarray         # A, at each VCTRL point
    vpre: float               # V, the preset at this code
    f_vpre: float             # Hz, the ring at VCTRL = VPRE


@dataclass
class SearchPoint:
    """Where a search may run: the ring at VPRE for every code."""
    temp: float
    vdd: float
    f_vpre: dict[int, float]  # Hz by trim code


@dataclass
class Pfd:
    t_reset: float            # s, UP and DN both high at zero phase error
    t_window: float           # s, lock-window threshold: a wider pump pulse reads as out of lock
    t_off: float = 0.0


@dataclass
class FracPump:
    """PFD and pump with FRACEN high (fractional mode): the net charge a reference cycle
    against the time error, at one ICP code with i_bcp into IBCP and VCTRL held."""
    code: int                 # ICP code
    i_bcp: float              # A
    vctrl: float              # V
    err: np.ndarray           # s, FB's rise less REF's at the PFD (positive: REF leads), ascending
    q: np.ndarray             # C, net charge sunk from VCTRL a cycle (positive: as REF leads)


@dataclass
class Divider:
    delay: float              # s, ring edge to FB edge at the corner
    f_max: dict[tuple[float, int], float]   # Hz, highest correct input, by (temp, N)
    ring_top: dict[float, float]            # Hz, ring at code 15, VCTRL = VSS, by temp


@dataclass
class Supply:
    """Sensitivities to a sine on VDD at f_mod (magnitudes)."""
    f_mod: float              # Hz
    amp: float                # V, the sine's amplitude in the runs
    ring: float               # (df/f)/(dV/V) of ring and bias, VCTRL held against VDD
    ring_dc: float            # the same at DC (the pushing), for comparison
    divider: float            # s/V, FB edge delay
    pfd_pump: float           # s/V, equivalent REF-referred offset of PFD and pump
    buffer: float             # s/V, CKO edge delay


@dataclass
class RingNoise:
    """One ring node; the ring has n_nodes alike."""
    n_nodes: int
    f0: float                 # Hz, where measured
    tau: np.ndarray           # cycle phase, 0..1, ascending
    isf: np.ndarray           # rad/C, output phase shift per charge kicked into the node
    s_white: np.ndarray       # A^2/Hz, noise current into the node at each tau
    s_flicker: np.ndarray     # A^2, coefficient K of K/f at each tau


@dataclass
class Noise:
    """Noise terms; ESTIMATES (small-signal noise at frozen operating points)."""
    f: np.ndarray             # Hz, ascending grid of the spectra
    bias_sy: np.ndarray       # 1/Hz, one-sided PSD of the ring's df/f from the bias
    ring: RingNoise
    pump_si: np.ndarray       # A^2/Hz, pump output current, both sides on
    pump_t_on: float          # s, both sides on each reference cycle
    divider_jitter: float     # s rms, each FB edge
    pfd_jitter: float         # s rms, each pump pulse edge
    buffer_jitter: float      # s rms, each CKO edge


@dataclass
class OpSupply:
    """The ring's supply sensitivity and the bias's noise at one operating point."""
    code: int                 # trim code
    vctrl: float              # V, where the model judges the point
    f: float                  # Hz, the ring there
    i_bcp: float              # A
    ring: float               # (df/f)/(dV/V) at Supply.f_mod, VCTRL held against VDD
    a: float                  # 1/V, d ln f / dV of the stages' VN gates
    b: float                  # 1/V, the same of their VP gates
    bias_sy: np.ndarray       # 1/Hz on Noise.f, one-sided PSD of the ring's df/f from the bias


@dataclass
class Blocks:
    corner: str
    temp: float
    vdd: float
    rscale: float
    cscale: float
    wscale: float
    fref: float
    filt: Filter
    pump: dict[int, PumpCode]         # by ICP code, 0..3
    bands: dict[int, BandCurve]       # by trim code, 0..15
    searches: list[SearchPoint]       # the corner's own point among them
    pfd: Pfd
    divider: Divider
    supply: Supply | None             # None where only the loop's parts are measured
    noise: Noise | None
    runs: dict[str, str] = field(default_factory=dict)   # figure -> run folder that made it
    # each operating point's S and bias noise; None: a hand-made Blocks without them, whose
    # figures take Supply.ring and Noise.bias_sy everywhere and say so (never written to JSON)
    points: list[OpSupply] | None = None
    frac: FracPump | None = None      # None: not measured (integer mode only)


# ---------------------------------------------------------------- checks

def _finite(x: float, name: str, positive: bool = False) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float, np.floating, np.integer)):
        raise BlocksError(f"{name}: not a number ({x!r})")
    x = float(x)
    if not math.isfinite(x):
        raise BlocksError(f"{name}: not finite ({x})")
    if positive and x <= 0:
        raise BlocksError(f"{name}: must be positive ({x})")
    return x


def _arr(a, name: str, n: int | None = None, positive: bool = False,
         ascending: bool = False) -> np.ndarray:
    try:
        a = np.asarray(a, dtype=float)
    except (TypeError, ValueError) as exc:
        raise BlocksError(f"{name}: not an array of numbers") from exc
    if a.ndim != 1 or a.size < 2:
        raise BlocksError(f"{name}: need a 1-D array of two or more points")
    if n is not None and a.size != n:
        raise BlocksError(f"{name}: {a.size} points, {n} expected")
    if not np.all(np.isfinite(a)):
        raise BlocksError(f"{name}: holds NaN or inf")
    if positive and np.any(a <= 0):
        raise BlocksError(f"{name}: must be positive")
    if ascending and np.any(np.diff(a) <= 0):
        raise BlocksError(f"{name}: must be strictly ascending")
    return a


def _keys(d, want, name: str) -> None:
    if not isinstance(d, dict):
        raise BlocksError(f"{name}: not a table")
    missing = [k for k in want if k not in d]
    if missing:
        raise BlocksError(f"{name}: missing {missing}")


def check(b: Blocks) -> Blocks:
    """Raises BlocksError unless every measurement is there and sane; returns b."""
    check_loop(b)
    if not b.searches:
        raise BlocksError("searches: none")
    for i, s in enumerate(b.searches):
        _finite(s.temp, f"searches[{i}].temp")
        _finite(s.vdd, f"searches[{i}].vdd", positive=True)
        _keys(s.f_vpre, TRIM_CODES, f"searches[{i}].f_vpre")
        for c in TRIM_CODES:
            _finite(s.f_vpre[c], f"searches[{i}].f_vpre[{c}]", positive=True)
    if not b.divider.f_max or not b.divider.ring_top:
        raise BlocksError("divider: f_max and ring_top are needed")
    temps = set(b.divider.ring_top)
    for t in temps:
        _finite(b.divider.ring_top[t], f"divider.ring_top[{t}]", positive=True)
        for n in NS:
            if (t, n) not in b.divider.f_max:
                raise BlocksError(f"divider.f_max: no figure at {t} C, N = {n}")
            _finite(b.divider.f_max[(t, n)], f"divider.f_max[{t}, {n}]", positive=True)
    s = b.supply
    if not isinstance(s, Supply):
        raise BlocksError("supply: missing")
    for k in ("f_mod", "amp", "ring", "ring_dc", "divider", "pfd_pump", "buffer"):
        _finite(getattr(s, k), f"supply.{k}", positive=(k in ("f_mod", "amp")))
    nz = b.noise
    if not isinstance(nz, Noise):
        raise BlocksError("noise: missing")
    f = _arr(nz.f, "noise.f", positive=True, ascending=True)
    _arr(nz.bias_sy, "noise.bias_sy", f.size, positive=True)
    _arr(nz.pump_si, "noise.pump_si", f.size, positive=True)
    _finite(nz.pump_t_on, "noise.pump_t_on", positive=True)
    for k in ("divider_jitter", "pfd_jitter", "buffer_jitter"):
        if _finite(getattr(nz, k), f"noise.{k}") < 0:
            raise BlocksError(f"noise.{k}: negative")
    r = nz.ring
    if not isinstance(r.n_nodes, int) or r.n_nodes < 1:
        raise BlocksError("noise.ring.n_nodes: a positive integer is needed")
    _finite(r.f0, "noise.ring.f0", positive=True)
    tau = _arr(r.tau, "noise.ring.tau", ascending=True)
    if tau[0] < 0 or tau[-1] > 1:
        raise BlocksError("noise.ring.tau: must lie in 0..1")
    _arr(r.isf, "noise.ring.isf", tau.size)
    for k in ("s_white", "s_flicker"):
        a = _arr(getattr(r, k), f"noise.ring.{k}", tau.size)
        if np.any(a < 0):
            raise BlocksError(f"noise.ring.{k}: negative")
    if b.points is not None:
        check_points(b.points, f.size)
    return b


def check_points(points, n_f: int) -> list:
    """Raises BlocksError unless each OpSupply is sane, its bias_sy n_f long, and no (code,
    VCTRL) comes twice; returns points."""
    if not isinstance(points, list) or not points:
        raise BlocksError("points: a list of one or more operating points is needed")
    seen = set()
    for i, p in enumerate(points):
        if not isinstance(p, OpSupply):
            raise BlocksError(f"points[{i}]: not an OpSupply")
        if isinstance(p.code, bool) or not isinstance(p.code, (int, np.integer)) or \
                p.code not in TRIM_CODES:
            raise BlocksError(f"points[{i}].code: {p.code!r} is not a trim code")
        v = _finite(p.vctrl, f"points[{i}].vctrl")
        for k in ("f", "i_bcp"):
            _finite(getattr(p, k), f"points[{i}].{k}", positive=True)
        if _finite(p.ring, f"points[{i}].ring") < 0:
            raise BlocksError(f"points[{i}].ring: negative")
        for k in ("a", "b"):
            _finite(getattr(p, k), f"points[{i}].{k}")
        _arr(p.bias_sy, f"points[{i}].bias_sy", n_f, positive=True)
        key = (int(p.code), round(v, 9))
        if key in seen:
            raise BlocksError(f"points[{i}]: code {p.code}, VCTRL {v} V comes twice")
        seen.add(key)
    return points


def check_loop(b: Blocks) -> Blocks:
    """Raises BlocksError unless what the cycle-level loop runs on is there and sane: filter,
    pump, bands, PFD and the divider's delay (the loop bench measures only these); returns b."""
    if not isinstance(b, Blocks):
        raise BlocksError("not a Blocks")
    for k in ("temp", "vdd", "rscale", "cscale", "wscale", "fref"):
        _finite(getattr(b, k), k, positive=(k != "temp"))
    for k in ("r1", "c1", "c2"):
        _finite(getattr(b.filt, k), f"filt.{k}", positive=True)
    _keys(b.pump, ICP_CODES, "pump")
    for c in ICP_CODES:
        p = b.pump[c]
        v = _arr(p.vctrl, f"pump[{c}].vctrl", ascending=True)
        _arr(p.up, f"pump[{c}].up", v.size, positive=True)
        _arr(p.dn, f"pump[{c}].dn", v.size, positive=True)
        _finite(p.i_bcp, f"pump[{c}].i_bcp", positive=True)
        a, w = (_finite(x, f"pump[{c}].window") for x in p.window)
        if not (v[0] <= a < w <= v[-1]):
            raise BlocksError(f"pump[{c}].window {a}..{w} V outside its sweep")
    _keys(b.bands, TRIM_CODES, "bands")
    for c in TRIM_CODES:
        bc = b.bands[c]
        v = _arr(bc.vctrl, f"bands[{c}].vctrl", ascending=True)
        _arr(bc.freq, f"bands[{c}].freq", v.size, positive=True)
        _arr(bc.i_bcp, f"bands[{c}].i_bcp", v.size, positive=True)
        _finite(bc.vpre, f"bands[{c}].vpre", positive=True)
        _finite(bc.f_vpre, f"bands[{c}].f_vpre", positive=True)
    _finite(b.pfd.t_reset, "pfd.t_reset", positive=True)
    _finite(b.pfd.t_window, "pfd.t_window", positive=True)
    _finite(b.divider.delay, "divider.delay", positive=True)
    check_frac(b)
    return b


def check_frac(b: Blocks) -> Blocks:
    """Raises BlocksError unless the fractional offset's t_off and charge table (if any) are
    sane: t_off finite and not negative; the table at an ICP code, three or more points, err
    strictly ascending, q as long and finite; returns b."""
    if _finite(b.pfd.t_off, "pfd.t_off") < 0:
        raise BlocksError(f"pfd.t_off: negative ({b.pfd.t_off})")
    f = b.frac
    if f is None:
        return b
    if not isinstance(f, FracPump):
        raise BlocksError("frac: not a FracPump")
    if isinstance(f.code, bool) or not isinstance(f.code, (int, np.integer)) or \
            f.code not in ICP_CODES:
        raise BlocksError(f"frac.code: {f.code!r} is not an ICP code")
    _finite(f.i_bcp, "frac.i_bcp", positive=True)
    _finite(f.vctrl, "frac.vctrl", positive=True)
    e = _arr(f.err, "frac.err", ascending=True)
    if e.size < 3:
        raise BlocksError("frac.err: three or more points are needed")
    _arr(f.q, "frac.q", e.size)
    return b


# ---------------------------------------------------------------- JSON

def _enc(x):
    if is_dataclass(x):
        return {f.name: _enc(getattr(x, f.name)) for f in fields(x)}
    if isinstance(x, np.ndarray):
        return [float(v) for v in x]
    if isinstance(x, dict):
        return {(",".join(f"{k_:g}" for k_ in k) if isinstance(k, tuple) else f"{k:g}"
                 if isinstance(k, (int, float)) else str(k)): _enc(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_enc(v) for v in x]
    if isinstance(x, (np.floating, np.integer)):
        return float(x)
    return x


def to_json(b: Blocks, path: str | Path | None = None, generated_by: str | None = None) -> str:
    """The checked measurements as JSON, led by a generated_by key when one is given (from_dict
    reads past it)."""
    d = _enc(check(b))
    if b.points is None:
        raise BlocksError("points: the operating points' supply and bias noise are missing")
    if generated_by:
        d = {"generated_by": generated_by, **d}
    text = json.dumps(d, indent=1)
    if path is not None:
        Path(path).write_text(text + "\n")
    return text


def _num_keys(d: dict, name: str, cast=float) -> dict:
    try:
        return {cast(float(k)): v for k, v in d.items()}
    except (TypeError, ValueError, AttributeError) as exc:
        raise BlocksError(f"{name}: keys must be numbers") from exc


def from_dict(d: dict) -> Blocks:
    """Blocks from the form to_json writes; raises BlocksError on a missing or garbled part."""
    try:
        pump = {c: PumpCode(int(p["code"]), np.asarray(p["vctrl"], float),
                            np.asarray(p["up"], float), np.asarray(p["dn"], float),
                            p["i_bcp"], tuple(p["window"]))
                for c, p in _num_keys(d["pump"], "pump", int).items()}
        bands = {c: BandCurve(int(x["code"]), np.asarray(x["vctrl"], float),
                              np.asarray(x["freq"], float), np.asarray(x["i_bcp"], float),
                              x["vpre"], x["f_vpre"])
                 for c, x in _num_keys(d["bands"], "bands", int).items()}
        searches = [SearchPoint(s["temp"], s["vdd"], _num_keys(s["f_vpre"], "f_vpre", int))
                    for s in d["searches"]]
        dv = d["divider"]
        f_max = {}
        for k, v in dv["f_max"].items():
            t, n = k.split(",")
            f_max[(float(t), int(float(n)))] = v
        divider = Divider(dv["delay"], f_max, _num_keys(dv["ring_top"], "ring_top"))
        nz = d["noise"]
        r = nz["ring"]
        ring = RingNoise(r["n_nodes"], r["f0"], np.asarray(r["tau"], float),
                         np.asarray(r["isf"], float), np.asarray(r["s_white"], float),
                         np.asarray(r["s_flicker"], float))
        noise = Noise(np.asarray(nz["f"], float), np.asarray(nz["bias_sy"], float), ring,
                      np.asarray(nz["pump_si"], float), nz["pump_t_on"], nz["divider_jitter"],
                      nz["pfd_jitter"], nz["buffer_jitter"])
        points = [OpSupply(int(p["code"]), p["vctrl"], p["f"], p["i_bcp"], p["ring"], p["a"],
                           p["b"], np.asarray(p["bias_sy"], float)) for p in d["points"]]
        fr = d.get("frac")
        frac = None if fr is None else FracPump(int(fr["code"]), fr["i_bcp"], fr["vctrl"],
                                                np.asarray(fr["err"], float),
                                                np.asarray(fr["q"], float))
        b = Blocks(d["corner"], d["temp"], d["vdd"], d["rscale"], d["cscale"], d["wscale"],
                   d["fref"], Filter(**d["filt"]), pump, bands, searches, Pfd(**d["pfd"]),
                   divider, Supply(**d["supply"]), noise, dict(d.get("runs", {})), points,
                   frac)
    except (KeyError, TypeError, ValueError, AttributeError) as exc:
        raise BlocksError(f"block measurements garbled or incomplete: {exc!r}") from exc
    return check(b)


def from_json(path: str | Path) -> Blocks:
    try:
        d = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as exc:
        raise BlocksError(f"{path}: not readable JSON: {exc}") from exc
    return from_dict(d)
