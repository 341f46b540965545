"""Stepped transient runs of BORA's ring oscillator (bora_vco) and the figures read from them.

One ngspice transient holds the ring at a list of Steps in turn (trim code, VCTRL, VDD) and
reads the frequency of OUT in each; then the band table's reading, the cover, the overlap,
the search's code and temp_hold. A failed run or a step short of edges raises SimError.
"""

from __future__ import annotations

import math
import numbers
from dataclasses import dataclass, replace
from typing import Mapping, Sequence

import numpy as np

from . import search as band_search
from .measure import crossings, MeasureError
from .spice import Setup, SimError, read_raw, run

MIN_EDGES = 3          # rising edges needed inside the measuring part of a step (two periods)
RAMP = 20e-12          # s: VCTRL's and VDD's move from one step's level to the next
RAMP_TRIM = 100e-12    # s: the trim bits' move: two switches changing together in 20 ps
                       # stalled ngspice (timestep too small) at ff, -40 C, code 1 to 2
                       # (build/dev/ring/osc_ff/bands_tm40, 2026-12-20); 100 ps ran through
TMAX = 2e-12           # s: the transient's largest time step (about 125 points a 4 GHz period)


@dataclass(frozen=True)
class Step:
    code: int        # TRIM[3:0] as an integer, 0..15
    vctrl: float     # V, absolute
    vdd: float       # V
    settle: float    # s: wait after the step starts
    meas: float      # s: the measuring part that follows

    @property
    def length(self) -> float:
        return self.settle + self.meas


def starts(steps: Sequence[Step]) -> np.ndarray:
    """The start time of each step, and the end of the last, in one array, on a 1 ps grid
    (whole picoseconds keep the sources' step centres clear of rounding)."""
    t = np.concatenate([[0.0], np.cumsum([s.length for s in steps])])
    return np.round(t / 1e-12) * 1e-12


def tanh_steps(values: Sequence[float], t0: Sequence[float], ramp: float = RAMP) -> str:
    """A behavioural expression that holds values[k] over [t0[k], t0[k+1]) and moves between them
    along tanh steps of time constant ramp/4, centred ramp/2 after each step's start.
    Smooth, so that it sets no breakpoints (doc/notes/vco-pwl-stall.md)."""
    expr = f"{values[0]:.6g}"
    tau = ramp / 4
    for k in range(1, len(values)):
        dv = values[k] - values[k - 1]
        if dv == 0:
            continue
        expr += f" + {dv:.6g}*0.5*(1+tanh((time-{t0[k] + ramp / 2:.6g})/{tau:.3g}))"
    return expr


def _source(name: str, node: str, values: Sequence[float], t0: np.ndarray,
            ramp: float = RAMP) -> str:
    """A behavioural source from node to ground along tanh_steps."""
    return f"B{name} {node} 0 V = {tanh_steps(values, t0, ramp)}"


def stepped_deck(setup: Setup, steps: Sequence[Step], temp: float | None,
                 title: str = "bora_vco stepped run") -> str:
    """The deck of one stepped transient of bora_vco."""
    if not steps:
        raise SimError("no steps to run")
    for s in steps:
        if not (0 <= s.code <= 15) or int(s.code) != s.code:
            raise SimError(f"trim code {s.code!r} is not an integer 0..15")
        if not (0.3 <= s.vdd <= 1.0) or not (-0.1 <= s.vctrl <= s.vdd + 0.1):
            raise SimError(f"step {s} is out of range")
        if s.settle <= 2 * RAMP_TRIM or s.meas <= 0:
            raise SimError(f"step {s}: the settling time must exceed {2 * RAMP_TRIM:g} s and "
                           "the measuring time must be positive")
    t0 = starts(steps)
    t_stop = t0[-1]
    vdd = [s.vdd for s in steps]
    lines = [f"* {title}", setup.preamble(["bora_vco"]).rstrip()]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [
        "Vdd VDD vdd_src 0",
        _source("vdd", "vdd_src", vdd, t0),
        "Ven EN VDD 0",
        _source("ctl", "VCTRL", [s.vctrl for s in steps], t0),
    ]
    for bit in (3, 2, 1, 0):
        lv = [s.vdd if (s.code >> bit) & 1 else 0.0 for s in steps]
        lines.append(_source(f"tr{bit}", f"TRIM{bit}", lv, t0, RAMP_TRIM))
    lines += [
        # IBCP: the pump's diode-connected input sits about 0.3 V below VDD
        "Vib IBCP ibx -0.3",
        "Eib ibx 0 VDD 0 1",
        "Rib_sh ibx 0 1e9",
        "Xosc VDD 0 EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL OUT IBCP VPRE bora_vco",
        "Cout OUT 0 3f",            # divider's first 2/3 cell and the output buffer (2 to 4 fF)
        # 1 Tohm from every node to ground: the operating point at ff, 125 C met a singular
        # matrix during gmin stepping without it (build/dev/ring/x/pr_ff_125, 2026-12-20)
        ".option rshunt=1e12",
        ".ic v(Xosc.n1)=0 v(Xosc.n2)={vdd}",
        ".control",
        "set num_threads=1",
        "save v(out) v(vdd) i(vdd) v(vpre) i(vib)",
        f"tran {TMAX:g} {t_stop:.6g} 0 {TMAX:g}",
        "write steps.raw v(out) v(vdd) i(vdd) v(vpre) i(vib)",
        "echo steps_done = 1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass
class StepResult:
    step: Step
    freq: float        # Hz
    idd: float         # A, mean supply current of bora_vco (bias, stages, output inverter; I_BCP
                       # is drawn from the IBCP source, not from VDD)
    vpre: float        # V, VPRE at the end of the step
    ibcp: float        # A, I_BCP sunk from IBCP (held at VDD - 0.3 V), mean over the measurement
    edges: int


RERUNS = 2             # runs again of the steps short of edges, each measuring LONGER x as long
LONGER = 2.0
RERUN_SETTLE = 0.8e-9  # s: a rerun step may change the code: the code's settling


def rerun_short(out: list, rounds: int, run_again) -> list[int]:
    """Fills the None entries of `out` (steps short of edges) from run_again(k, indices), the
    results of those steps run again in round k = 1 .. rounds (None where still short). Returns
    the indices still short."""
    for k in range(1, rounds + 1):
        short = [i for i, r in enumerate(out) if r is None]
        if not short:
            return []
        for i, r in zip(short, run_again(k, short)):
            out[i] = r
    return [i for i, r in enumerate(out) if r is None]


def run_steps(setup: Setup, name: str, steps: Sequence[Step],
              temp: float | None) -> list[StepResult]:
    """Runs the steps in one transient and returns the frequency of each; steps with fewer than
    MIN_EDGES rising edges (a ring slower than the step allows for) run again, longer, in runs
    `name`_long1, _long2. Raises SimError on a failed run or a step still short after RERUNS."""
    def again(k: int, idx: list[int]) -> list[StepResult | None]:
        longer = [replace(steps[i], settle=max(steps[i].settle, RERUN_SETTLE),
                          meas=steps[i].meas * LONGER ** k) for i in idx]
        res = _run_once(setup, f"{name}_long{k}", longer, temp)
        return [None if r is None else replace(r, step=steps[i]) for i, r in zip(idx, res)]

    out: list[StepResult | None] = _run_once(setup, name, steps, temp)
    short = rerun_short(out, RERUNS, again)
    if short:
        raise SimError(f"{name}: steps {short} have fewer than {MIN_EDGES} rising edges after "
                       f"{RERUNS} longer runs; the ring does not run or is too slow")
    return out


def _run_once(setup: Setup, name: str, steps: Sequence[Step],
              temp: float | None) -> list[StepResult | None]:
    """One stepped transient: each step's result, None where it has fewer than MIN_EDGES."""
    deck = stepped_deck(setup, steps, temp, title=f"bora_vco stepped run {name}")
    run(setup, name, deck, expect=["steps_done"])
    raw = read_raw(setup.workdir / name / "steps.raw")
    for key in ("time", "v(out)", "v(vdd)", "i(vdd)", "v(vpre)", "i(vib)"):
        if key not in raw:
            raise SimError(f"{name}: steps.raw has no vector {key}")
    t, v, idd, vpre, ib = (raw[k] for k in ("time", "v(out)", "i(vdd)", "v(vpre)", "i(vib)"))
    out: list[StepResult | None] = []
    ts = starts(steps)
    for k, s in enumerate(steps):
        t0, t1 = ts[k] + s.settle, ts[k + 1]
        m = (t >= t0 - 5 * TMAX) & (t <= t1)
        try:
            e = crossings(t[m], v[m], 0.5 * s.vdd, "rise")
        except MeasureError as exc:
            raise SimError(f"{name}: step {k} ({s}): the ring does not run: {exc}") from exc
        e = e[(e >= t0) & (e < t1)]
        if len(e) < MIN_EDGES:
            out.append(None)
            continue
        f = (len(e) - 1) / (e[-1] - e[0])
        mm = (t >= e[0]) & (t <= e[-1])
        dt = t[mm][-1] - t[mm][0]
        i_mean = -np.trapezoid(idd[mm], t[mm]) / dt
        i_bcp = -np.trapezoid(ib[mm], t[mm]) / dt   # the bias sinks it: i(vib) < 0
        out.append(StepResult(s, float(f), float(i_mean), float(np.interp(t1, t, vpre)),
                              float(i_bcp), len(e)))
    return out


# ------------------------------------------------------------------------------------------------
# VPRE of each code

def vpre_fixed_point(results: Sequence[StepResult]) -> tuple[float, float]:
    """VPRE as the search applies it (VCTRL = VPRE), from one code's steps at several VCTRL:
    the fixed point of the line through (VCTRL, VPRE), with I_BCP interpolated to it.
    Returns (vpre, ibcp); see doc/notes/bias-vpre-op.md for why there is no separate run."""
    v = np.array([r.step.vctrl for r in results])
    p = np.array([r.vpre for r in results])
    ib = np.array([r.ibcp for r in results])
    if len(v) < 2:
        raise SimError("VPRE: at least two VCTRL points of a code are needed")
    g, p0 = np.polyfit(v, p, 1)
    if not abs(g) < 0.9:
        raise SimError(f"VPRE: its gain from VCTRL is {g:.2f}; no fixed point is found")
    x = p0 / (1.0 - g)
    return float(x), float(np.polyval(np.polyfit(v, ib, 1), x))


# ------------------------------------------------------------------------------------------------
# The band table and what is read from it

@dataclass
class Band:
    code: int
    v: np.ndarray      # VCTRL points (increasing)
    f: np.ndarray      # Hz at each point (decreasing: higher VCTRL, slower ring)

    def at(self, vctrl: float) -> float:
        """Frequency at vctrl: the quadratic through the band's points (exact at each point);
        with two points, the line through them."""
        deg = min(2, len(self.v) - 1)
        return float(np.polyval(np.polyfit(self.v, self.f, deg), vctrl))

    def kvco(self, vctrl: float) -> float:
        """df/dVCTRL at vctrl, in Hz/V: the slope of the fit that `at` uses."""
        deg = min(2, len(self.v) - 1)
        return float(np.polyval(np.polyder(np.polyfit(self.v, self.f, deg)), vctrl))

    def vctrl_for(self, f: float) -> float:
        """The VCTRL at which the band's fit reaches f, searched between the band's ends and
        a little beyond (up to 25 % of the span on each side); raises if it is not there."""
        lo, hi = float(self.v[0]), float(self.v[-1])
        span = hi - lo
        grid = np.linspace(lo - 0.25 * span, hi + 0.25 * span, 601)
        ff = np.array([self.at(x) for x in grid])
        s = np.sign(ff - f)
        idx = np.flatnonzero(s[:-1] * s[1:] <= 0)
        if idx.size == 0:
            raise SimError(f"band {self.code}: {f / 1e9:.4f} GHz is not reached near the window "
                           f"({ff.min() / 1e9:.4f} to {ff.max() / 1e9:.4f} GHz)")
        i = idx[np.argmin(np.abs(grid[idx] - 0.5 * (lo + hi)))]
        x0, x1, y0, y1 = grid[i], grid[i + 1], ff[i], ff[i + 1]
        return float(x0 + (f - y0) * (x1 - x0) / (y1 - y0)) if y1 != y0 else float(x0)

    @property
    def f_lo(self) -> float:          # at the window's high end (slowest)
        return float(self.f[-1])

    @property
    def f_hi(self) -> float:          # at the window's low end (fastest)
        return float(self.f[0])


def continuous_cover(bands: Sequence[Band], f_center: float) -> tuple[float, float]:
    """The continuous range that the bands' intervals [f_lo, f_hi] cover together, the one that
    holds f_center; raises if no band holds it."""
    iv = sorted((b.f_lo, b.f_hi) for b in bands)
    merged: list[list[float]] = []
    for lo, hi in iv:
        if merged and lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    for lo, hi in merged:
        if lo <= f_center <= hi:
            return lo, hi
    raise SimError(f"no band covers {f_center / 1e9:.3f} GHz inside the window")


def least_overlap(bands: Sequence[Band], f_lo: float, f_hi: float) -> tuple[float, int]:
    """The least overlap of adjacent bands (codes c and c+1) as a share (%) of the larger of the
    two bands' ranges, over the pairs in which either band reaches into [f_lo, f_hi]; returns the
    share and the lower code of the worst pair. A gap counts as a negative overlap."""
    by = {b.code: b for b in bands}
    worst = None
    for c in sorted(by):
        if c + 1 not in by:
            continue
        b0, b1 = by[c], by[c + 1]
        if not any(b.f_hi >= f_lo and b.f_lo <= f_hi for b in (b0, b1)):
            continue
        ov = b0.f_hi - b1.f_lo
        rng = max(b0.f_hi - b0.f_lo, b1.f_hi - b1.f_lo)
        share = 100.0 * ov / rng
        if worst is None or share < worst[0]:
            worst = (share, c)
    if worst is None:
        raise SimError(f"no adjacent bands reach into {f_lo / 1e9:.2f}..{f_hi / 1e9:.2f} GHz")
    return worst


def search_code(bands: Sequence[Band], vpre: dict[int, float], f_target: float) -> int:
    """The band the search takes (the oscillator bench's rule): the code whose frequency at its
    own VPRE is nearest the target."""
    return min(bands, key=lambda b: abs(b.at(vpre[b.code]) - f_target)).code


# ------------------------------------------------------------------------------------------------
# temp_hold: the band that the search picks, held at the other temperatures and supplies


class HoldError(SimError):
    """temp_hold was given input it cannot judge."""


class MissingCodes(HoldError):
    """Codes that the search or the hold needs and a point does not hold: `missing` maps each
    point's (temp, vdd) to the set of its missing codes."""

    def __init__(self, missing: dict):
        self.missing = {k: set(v) for k, v in missing.items()}
        txt = "; ".join(f"{t:+g} C {v:.3f} V: codes {sorted(c)}"
                        for (t, v), c in sorted(self.missing.items()))
        super().__init__(f"temp_hold: codes not measured: {txt}")


@dataclass(frozen=True)
class HoldPoint:
    """One temperature and supply: each measured code's frequency at its own VPRE (what the
    search counts) and at the two ends of that point's control window."""
    temp: float                    # C
    vdd: float                     # V
    f_vpre: Mapping[int, float]    # Hz, code -> at VCTRL = VPRE
    f_a: Mapping[int, float]       # Hz, code -> at the window's low end (the band's fastest)
    f_b: Mapping[int, float]       # Hz, code -> at the window's high end (the band's slowest)
    window: tuple[float, float] = (math.nan, math.nan)   # V, for the printout only

    @property
    def key(self) -> tuple[float, float]:
        return (self.temp, self.vdd)


def hold_point(temp: float, vdd: float, bands: Sequence[Band], vpre: Mapping[int, float],
               window: tuple[float, float]) -> HoldPoint:
    """The HoldPoint of measured bands (points at the window's ends and between) and each
    code's VPRE; raises HoldError if a band does not start and end at the window's ends."""
    a, b = window
    for bd in bands:
        if abs(bd.v[0] - a) > 1e-6 or abs(bd.v[-1] - b) > 1e-6:
            raise HoldError(f"band {bd.code} at {temp:+g} C, {vdd:.3f} V spans "
                            f"{bd.v[0]:.4f}..{bd.v[-1]:.4f} V, not the window {a:.4f}..{b:.4f} V")
    return HoldPoint(temp, vdd, {bd.code: bd.at(vpre[bd.code]) for bd in bands},
                     {bd.code: bd.f_hi for bd in bands}, {bd.code: bd.f_lo for bd in bands},
                     (a, b))


VPRE_NEAR = 0.010    # V: a lone step this close to its VPRE gives f at VPRE by a local slope


def hold_point_steps(temp: float, vdd: float, window: tuple[float, float],
                     by_code: Mapping[int, Sequence[StepResult]]) -> HoldPoint:
    """The HoldPoint of stepped runs at one temperature and supply, by code. A code with two
    steps or more: VPRE by vpre_fixed_point, f at VPRE from its band, f_a and f_b from steps at
    the window's ends. A code with one step: VPRE and f at VPRE by the gain and slope of the
    nearest code with three steps; raises HoldError if there is none."""
    a, b = window
    multi = {c: sorted(r, key=lambda x: x.step.vctrl) for c, r in by_code.items() if len(r) >= 2}
    full = [c for c, r in multi.items() if len(r) >= 3]
    f_vpre, f_a, f_b = {}, {}, {}
    for c, rr in multi.items():
        v = np.array([x.step.vctrl for x in rr])
        if np.any(np.diff(v) <= 0):
            raise HoldError(f"code {c} at {temp:+g} C, {vdd:.3f} V: two steps at one VCTRL")
        bd = Band(c, v, np.array([x.freq for x in rr]))
        vp = vpre_fixed_point(rr)[0]
        if np.min(np.abs(v - vp)) <= VPRE_NEAR:
            f_vpre[c] = bd.at(vp)
        ends = {round(float(x), 6): float(f) for x, f in zip(bd.v, bd.f)}
        if round(a, 6) in ends and round(b, 6) in ends:
            f_a[c], f_b[c] = ends[round(a, 6)], ends[round(b, 6)]
    for c, rr in by_code.items():
        if len(rr) != 1:
            continue
        if not full:
            raise HoldError(f"code {c} at {temp:+g} C, {vdd:.3f} V has one step and no code "
                            "has three to lend VPRE's gain and the slope")
        near = min(full, key=lambda k: (abs(k - c), k))
        r = rr[0]
        v1 = r.step.vctrl
        g = float(np.polyfit([x.step.vctrl for x in multi[near]],
                             [x.vpre for x in multi[near]], 1)[0])
        vp = (r.vpre - g * v1) / (1.0 - g)
        if abs(vp - v1) > VPRE_NEAR:
            continue
        bd = Band(near, np.array([x.step.vctrl for x in multi[near]]),
                  np.array([x.freq for x in multi[near]]))
        k = bd.kvco(v1)
        f_vpre[c] = r.freq + k * (vp - v1)
    return HoldPoint(temp, vdd, f_vpre, f_a, f_b, (a, b))


def _check_point(p: HoldPoint) -> None:
    for name, m in (("f_vpre", p.f_vpre), ("f_a", p.f_a), ("f_b", p.f_b)):
        for c, f in m.items():
            if isinstance(c, bool) or int(c) != c or not 0 <= c < band_search.CODES:
                raise HoldError(f"{p.temp:+g} C {p.vdd:.3f} V: {name} has code {c!r}")
            if not (isinstance(f, numbers.Real) and math.isfinite(f) and f > 0):
                raise HoldError(f"{p.temp:+g} C {p.vdd:.3f} V: {name}[{c}] = {f!r} Hz")
    if set(p.f_a) != set(p.f_b):
        raise HoldError(f"{p.temp:+g} C {p.vdd:.3f} V: f_a and f_b hold different codes")
    for c in p.f_a:
        if not p.f_a[c] > p.f_b[c]:
            raise HoldError(f"{p.temp:+g} C {p.vdd:.3f} V: code {c} is not faster at the "
                            f"window's low end ({p.f_a[c]:.6g} Hz) than at its high end "
                            f"({p.f_b[c]:.6g} Hz)")


@dataclass
class HoldCase:
    n: int
    search: tuple[float, float]    # (temp, vdd) where the search ran
    code: int                      # the code it kept
    trail: list                    # (code, count) in the order counted
    hold: tuple[float, float]      # (temp, vdd) where the code is held
    margin: float                  # %: least distance of N x fref inside the band, of N x fref
    f_a: float                     # Hz, the band's fastest in the window there
    f_b: float                     # Hz, its slowest
    target: float                  # Hz, N x fref

    @property
    def end(self) -> str:
        """The band's end nearer N x fref: 'fast' (f_a) or 'slow' (f_b)."""
        return "fast" if self.f_a - self.target < self.target - self.f_b else "slow"


@dataclass
class HoldResult:
    worst: HoldCase
    cases: list[HoldCase]          # every (N, search point, hold point)
    w: int

    def by_search(self) -> dict:
        """(N, search key) -> the least-margin case over the hold points."""
        out: dict = {}
        for c in self.cases:
            k = (c.n, c.search)
            if k not in out or c.margin < out[k].margin:
                out[k] = c
        return out


def _prepare(points: Sequence[HoldPoint], ns: Sequence[int]) -> list[HoldPoint]:
    pts = list(points)
    if not pts:
        raise HoldError("temp_hold: no points")
    if not list(ns):
        raise HoldError("temp_hold: no division ratios")
    keys = [p.key for p in pts]
    if len(set(keys)) != len(keys):
        raise HoldError(f"temp_hold: a (temp, vdd) point is given twice: {keys}")
    for p in pts:
        _check_point(p)
    return pts


def _run_search(p: HoldPoint, n: int, w: int, fref: float, missing: dict):
    """The search at point p, or None (with the code recorded in missing) if it asks for a code
    that p does not hold."""
    class _Miss(Exception):
        pass

    def f_at(c: int) -> float:
        if c not in p.f_vpre:
            missing.setdefault(p.key, set()).add(c)
            raise _Miss
        return p.f_vpre[c]

    try:
        return band_search.search(f_at, n, w, fref)
    except _Miss:
        return None


def codes_needed(points: Sequence[HoldPoint], ns: Sequence[int], fref: float,
                 w: int) -> tuple[dict, dict]:
    """The codes that temp_hold needs and the points lack, as two maps (temp, vdd) -> set of
    codes: those a search asks for (f_vpre) and those a hold needs (f_a, f_b). A search stops
    at the first code it lacks, so a point may need more once these are measured. Raises
    HoldError on bad input."""
    pts = _prepare(points, ns)
    for_search: dict = {}
    for_hold: dict = {}
    for s in pts:
        for n in ns:
            got = _run_search(s, n, w, fref, for_search)
            if got is None:
                continue
            code = got[0]
            for h in pts:
                if code not in h.f_a:
                    for_hold.setdefault(h.key, set()).add(code)
    return for_search, for_hold


def hold_missing(points: Sequence[HoldPoint], ns: Sequence[int], fref: float,
                 w: int) -> dict:
    """codes_needed's two maps in one: (temp, vdd) -> set of codes (empty when none)."""
    out: dict = {}
    for m in codes_needed(points, ns, fref, w):
        for k, v in m.items():
            out.setdefault(k, set()).update(v)
    return out


def temp_hold(points: Sequence[HoldPoint], ns: Sequence[int], fref: float,
              w: int) -> HoldResult:
    """temp_hold over the points, each both a search point and a hold point: for each N, the code
    the logic's search keeps at a search point, and its margin at each hold point,
    100 x min(f_a - N fref, N fref - f_b) / (N fref). Returns every case and the least.
    Raises MissingCodes if a point lacks a needed code, HoldError on bad input."""
    pts = _prepare(points, ns)
    missing = hold_missing(pts, ns, fref, w)
    if missing:
        raise MissingCodes(missing)
    cases = []
    for s in pts:
        for n in ns:
            ft = n * fref
            code, trail = band_search.search(lambda c: s.f_vpre[c], n, w, fref)
            for h in pts:
                fa, fb = h.f_a[code], h.f_b[code]
                up, dn = fa - ft, ft - fb
                cases.append(HoldCase(n, s.key, code, trail, h.key, 100.0 * min(up, dn) / ft,
                                      fa, fb, ft))
    worst = min(cases, key=lambda c: c.margin)
    return HoldResult(worst, cases, w)
