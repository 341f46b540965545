"""Stepped transient runs of BORA's ring oscillator (bora_vco) and the figures read from them.

One ngspice transient holds the ring at a list of operating points in turn: each step sets the
trim code TRIM[3:0], VCTRL and VDD with smooth behavioural sources (tanh steps: 20 ps for VCTRL
and VDD, 100 ps for the trim bits), waits `settle` for the bias and the ring to settle, then
reads the frequency of OUT over the rest of the step from linearly interpolated rising crossings
of VDD/2 (bora.measure.crossings):
    f = (n - 1) / (t_n - t_1)      over the n rising edges inside the measuring part of the step.
A step with fewer than MIN_EDGES edges, a missing vector or a failed run raises SimError.

The ring is bora_vco (the level: seven stages, bias, output inverter) with EN high, OUT loaded
with 3 fF (the divider's first cell and the output buffer); IBCP is held at VDD - 0.3 V by an
ideal source (the pump's diode-connected input sits about there), and VPRE is left open, as in
the search before the filter's preset switch closes. Each step also records the mean supply
current, I_BCP and VPRE. The step list is what the oscillator bench and the design runs share:
    Step(code, vctrl, vdd, settle, meas)   VCTRL and VDD absolute, in volts; times in seconds.
Further down: VPRE as the search applies it, the band table's reading (Band), the continuous
cover, the least overlap, the search's code and an estimate of the hold margin.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Sequence

import numpy as np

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
    A PWL source did not serve: ngspice stalled ("timestep too small") on some of its
    breakpoints (run build/dev/ring/osc_tt/bands_tp40, 2026-12-20); a smooth source sets none."""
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


def run_steps(setup: Setup, name: str, steps: Sequence[Step],
              temp: float | None) -> list[StepResult]:
    """Runs the steps in one transient and returns the frequency of each."""
    deck = stepped_deck(setup, steps, temp, title=f"bora_vco stepped run {name}")
    run(setup, name, deck, expect=["steps_done"])
    raw = read_raw(setup.workdir / name / "steps.raw")
    for key in ("time", "v(out)", "v(vdd)", "i(vdd)", "v(vpre)", "i(vib)"):
        if key not in raw:
            raise SimError(f"{name}: steps.raw has no vector {key}")
    t, v, idd, vpre, ib = (raw[k] for k in ("time", "v(out)", "i(vdd)", "v(vpre)", "i(vib)"))
    out = []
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
            raise SimError(f"{name}: step {k} ({s}): only {len(e)} rising edges in "
                           f"{(t1 - t0) * 1e9:.2f} ns; the ring does not run or is too slow")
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
    VPRE may move a little with VCTRL (through the bias's shared nodes), so the fixed point of
    the line through (VCTRL, VPRE) is taken;
    I_BCP is interpolated to it. Returns (vpre, ibcp). A separate DC or transient run with
    VCTRL tied to VPRE was tried and dropped: operating points needed gmin stepping and met a
    singular matrix, and a transient stalled unless its step was 1 ps (runs under
    build/dev/ring/osc_tt/vpre_tp40 and build/dev/ring/x/vp, 2026-12-20)."""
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


def hold_margin(bands_by_t: dict, vpre_by_t: dict, pushing_by_t: dict, ns: Sequence[int],
                fref: float, search, supply_step: float = 0.05) -> tuple[float, tuple]:
    """An estimate of the margin that the band picked by the search keeps (temp_hold's idea):
    for each search temperature T0 and each N, `search(freq_at_code, n)` (the logic's search,
    e.g. bora.search.search) picks a code from the bands at T0 at their VPRE; then at every
    temperature T and with the supply moved by +/- supply_step (through the worst |pushing| at
    T, in %/%), the target N x fref must lie inside that code's band over the window. The margin
    is the least distance from the target to the band's nearer end, as a % of the target.
    Returns (margin %, (T0, N, code, T, supply sign) of the worst case)."""
    worst = None
    for t0, bands in bands_by_t.items():
        by = {b.code: b for b in bands}
        for n in ns:
            ft = n * fref
            code, _ = search(lambda c: by[c].at(vpre_by_t[t0][c]), n)
            for t, bt in bands_by_t.items():
                b = {x.code: x for x in bt}[code]
                p = max(abs(x) for x in pushing_by_t[t])   # %/%: df/f = p x dVDD/VDD
                for sgn in (-1, 1):
                    k = 1 + sgn * p * supply_step
                    lo, hi = b.f_lo * k, b.f_hi * k
                    m = 100.0 * min(hi - ft, ft - lo) / ft
                    if worst is None or m < worst[0]:
                        worst = (m, (t0, n, code, t, sgn))
    if worst is None:
        raise SimError("hold margin: no bands")
    return worst
