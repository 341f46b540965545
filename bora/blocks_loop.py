"""Loop block measurements."""

from __future__ import annotations

import math
import re
import resource
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from model.blocks import BandCurve, Divider, Filter, PumpCode, SearchPoint

from . import divspeed, oscsim, window
from .measure import MeasureError, crossings
from .spice import SPICE, Setup, SimError, corner_value, read_raw, run


class LoopMeasError(SimError):
    """A loop block measurement cannot be made or read."""


class BandError(LoopMeasError):
    """The ring ran and was read, but gives no band that the model can take: it does not run
    at a step, or its frequency does not fall with VCTRL. A failure of the design, not of the
    run: the model bench prints its figures as failing, with this reason."""


# ---------------------------------------------------------------- the corner's parameters

_UNITS = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?$", re.I)


def spice_number(text: str) -> float:
    """A SPICE number with an optional scale suffix; raises LoopMeasError otherwise."""
    m = _NUM.match(text.strip().strip("{}").strip())
    if not m:
        raise LoopMeasError(f"{text!r} is not a number")
    return float(m.group(1)) * _UNITS[(m.group(2) or "").lower()]


def parse_params(text: str) -> dict[str, str]:
    """The .param and .temp values of a deck fragment, the last of each name winning."""
    out: dict[str, str] = {}
    for ln in text.splitlines():
        ln = ln.split("$", 1)[0].strip()
        low = ln.lower()
        if low.startswith(".temp"):
            parts = ln.split()
            if len(parts) != 2:
                raise LoopMeasError(f"unreadable .temp line: {ln!r}")
            out["temp"] = parts[1]
        elif low.startswith(".param"):
            body = re.sub(r"\s*=\s*", "=", ln[len(".param"):].strip())
            for item in body.split():
                if "=" not in item:
                    raise LoopMeasError(f"unreadable .param line: {ln!r}")
                k, v = item.split("=", 1)
                out[k.lower()] = v
    return out


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wscale: float


def corner_of(setup: Setup) -> Corner:
    """The corner that the setup's runs see: bora_params.sp, then its header (last wins); the
    corner's table (or signoff's environment) for vdd and temp where the header is silent.
    Raises LoopMeasError if wscale is missing or a value disagrees with the corner's."""
    p = parse_params((SPICE / "bora_params.sp").read_text())
    p.update(parse_params(Path(setup.header).read_text()))
    if "wscale" not in p:
        raise LoopMeasError(f"neither bora_params.sp nor {setup.header} sets wscale")
    vals = {"wscale": spice_number(p["wscale"])}
    for k in ("vdd", "temp", "rscale", "cscale"):
        ref = corner_value(k)
        vals[k] = spice_number(p[k]) if k in p else ref
        if not math.isclose(vals[k], ref, rel_tol=1e-9, abs_tol=1e-12):
            raise LoopMeasError(f"{k}: the header gives {vals[k]:g}, the corner {ref:g}")
    return Corner(setup.corner, **vals)


# ---------------------------------------------------------------- the filter

_LF_PORTS = ["vdd", "vss", "vctrl", "pre", "vpre"]
_LF = {"r1": ("vctrl", "nz", "rscale"), "c1": ("nz", "vdd", "cscale"),
       "c2": ("vctrl", "vdd", "cscale")}


def filter_values(text: str) -> dict[str, float]:
    """R1, C1 and C2 of bora_lf before rscale and cscale, from the netlist's text. Raises
    LoopMeasError unless the cell has exactly the expected ports, these three elements between
    their nodes with values {VALUE*rscale} or {VALUE*cscale}, and no other R or C but wire loads
    to VSS."""
    m = re.search(r"^\s*\.subckt\s+bora_lf\s+([^\n]*)\n(.*?)^\s*\.ends\b", text,
                  re.I | re.M | re.S)
    if not m or len(re.findall(r"^\s*\.subckt\s+bora_lf\s", text, re.I | re.M)) != 1:
        raise LoopMeasError("no single .subckt bora_lf ... .ends")
    ports = m.group(1).split("$", 1)[0].lower().split()
    if ports != _LF_PORTS:
        raise LoopMeasError(f"bora_lf ports {ports}, {_LF_PORTS} expected")
    found: dict[str, float] = {}
    for ln in m.group(2).splitlines():
        ln = ln.split("$", 1)[0].strip()
        if not ln or ln.startswith("*") or ln[0].lower() not in "rc":
            continue
        parts = ln.split()
        name = parts[0].lower()
        if len(parts) != 4:
            raise LoopMeasError(f"bora_lf: unreadable element line {ln!r}")
        nodes = [x.lower() for x in parts[1:3]]
        if name in _LF:
            a, b, scale = _LF[name]
            if name in found:
                raise LoopMeasError(f"bora_lf: {name.upper()} twice")
            if sorted(nodes) != sorted([a, b]):
                raise LoopMeasError(f"bora_lf: {name.upper()} joins {nodes}, not {a} and {b}")
            v = re.fullmatch(r"\{\s*([^*\s]+)\s*\*\s*(\w+)\s*\}", parts[3])
            if not v or v.group(2).lower() != scale:
                raise LoopMeasError(f"bora_lf: {name.upper()} value {parts[3]!r} is not "
                                    f"{{VALUE*{scale}}}")
            found[name] = spice_number(v.group(1))
            if found[name] <= 0:
                raise LoopMeasError(f"bora_lf: {name.upper()} is not positive")
        elif name.startswith("cw_") and "vss" in nodes and "cwire" in parts[3].lower():
            continue
        else:
            raise LoopMeasError(f"bora_lf: unexpected element {ln!r}")
    missing = [k.upper() for k in _LF if k not in found]
    if missing:
        raise LoopMeasError(f"bora_lf: no {', '.join(missing)}")
    return found


def measure_filter(setup: Setup, corner: Corner) -> Filter:
    """R1, C1, C2 of spice/bora_lf.sp times rscale and cscale. Raises LoopMeasError if the
    setup's own bora_lf differs from it."""
    v = filter_values((SPICE / "bora_lf.sp").read_text())
    cells = Path(setup.netlist).read_text()
    if re.search(r"^\s*\.subckt\s+bora_lf\s", cells, re.I | re.M):
        if filter_values(cells) != v:
            raise LoopMeasError("the setup's bora_lf differs from spice/bora_lf.sp")
    return Filter(v["r1"] * corner.rscale, v["c1"] * corner.cscale, v["c2"] * corner.cscale)


# ---------------------------------------------------------------- ring runs

RING_TMAX = 4e-12   # s: the loop bench's; half the CPU of 2 ps, f 0.05 to 0.6 % lower
                    # (build/c1/dev/tcmp_ss, ringx)
TIE_TAU = 100e-12   # s: VCTRL follows VPRE through this RC when tied


@dataclass(frozen=True)
class RingStep:
    code: int
    vctrl: float | None    # V; None: VCTRL tied to VPRE
    vdd: float
    settle: float          # s
    meas: float            # s

    @property
    def length(self) -> float:
        return self.settle + self.meas


@dataclass
class RingPoint:
    step: RingStep
    freq: float            # Hz
    vctrl: float           # V, mean over the measurement
    vpre: float            # V, at the step's end
    ibcp: float            # A, mean over the measurement
    edges: int


def _buf_line(setup: Setup, inp: str, out: str) -> str:
    """bora_buf's instance by its port names, enabled if it has an enable."""
    text = Path(setup.netlist).read_text()
    m = re.search(r"^\s*\.subckt\s+bora_buf\s+([^\n$]*)", text, re.I | re.M)
    if not m:
        raise LoopMeasError("the setup's netlist has no bora_buf")
    conn = {"vdd": "VDD", "vss": "0", "in": inp, "out": out, "ckoen": "VDD", "en": "VDD"}
    ports = m.group(1).lower().split()
    if any(p not in conn for p in ports):
        raise LoopMeasError(f"bora_buf ports {ports}: not known here")
    return "Xbuf " + " ".join(conn[p] for p in ports) + " bora_buf"


def ring_deck(setup: Setup, steps: Sequence[RingStep], temp: float | None, *,
              loads: str = "osc", tmax: float = RING_TMAX, title: str = "ring") -> str:
    """One stepped transient of bora_vco. loads "osc": OUT 3 fF, IBCP held at VDD - 0.3 V;
    "loop": the divider at N = 16, the buffer into 20 fF and the pump (ICP 1, switches open)."""
    if not steps:
        raise LoopMeasError("no steps")
    if loads not in ("osc", "loop"):
        raise LoopMeasError(f"loads {loads!r}")
    for s in steps:
        if int(s.code) != s.code or not 0 <= s.code <= 15:
            raise LoopMeasError(f"trim code {s.code!r}")
        if not 0.3 <= s.vdd <= 1.0 or (s.vctrl is not None and not -0.1 <= s.vctrl <= s.vdd + 0.1):
            raise LoopMeasError(f"step {s} out of range")
        if s.settle <= 2 * oscsim.RAMP_TRIM or s.meas <= 0:
            raise LoopMeasError(f"step {s}: settle must exceed {2 * oscsim.RAMP_TRIM:g} s")
    t0 = oscsim.starts(steps)
    vset, last = [], None
    for s in steps:
        last = s.vctrl if s.vctrl is not None else (last if last is not None else 0.5 * s.vdd)
        vset.append(last)
    tie = [0.0 if s.vctrl is not None else 1.0 for s in steps]
    levels = ["bora_vco"] + (["bora_div"] if loads == "loop" else [])
    lines = [f"* {title}", setup.preamble(levels).rstrip()]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += ["Vdd VDD vdd_src 0",
              f"Bvdd vdd_src 0 V = {oscsim.tanh_steps([s.vdd for s in steps], t0)}",
              "Ven EN VDD 0",
              f"Bset vset 0 V = {oscsim.tanh_steps(vset, t0)}"]
    if any(tie):
        lines += [f"Bsel sel 0 V = {oscsim.tanh_steps(tie, t0)}",
                  "Etie vpt 0 VPRE 0 1",
                  "Rtie vpt vpf 1k",
                  f"Ctie vpf 0 {TIE_TAU / 1e3:g}",
                  "Bctl VCTRL 0 V = v(sel)*v(vpf) + (1-v(sel))*v(vset)"]
    else:
        lines.append("Bctl VCTRL 0 V = v(vset)")
    for bit in (3, 2, 1, 0):
        lv = [s.vdd if (s.code >> bit) & 1 else 0.0 for s in steps]
        lines.append(f"Btr{bit} TRIM{bit} 0 V = {oscsim.tanh_steps(lv, t0, oscsim.RAMP_TRIM)}")
    lines.append("Xosc VDD 0 EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL OUT IBCP VPRE bora_vco")
    if loads == "osc":
        lines += ["Vib IBCP ibx -0.3",        # the pump's input sits about 0.3 V below VDD
                  "Eib ibx 0 VDD 0 1",
                  "Rib_sh ibx 0 1e9",
                  "Cout OUT 0 3f"]            # the divider's first cell and the buffer
    else:
        lines += ["Vib IBCP ibp 0",
                  "Xcp VDD 0 0 0 0 VDD 0 VDD ibp VCTRL bora_cp",
                  "Xdiv VDD 0 OUT 0 0 0 0 0 fb bora_div",
                  _buf_line(setup, "OUT", "cko"),
                  "Ccl cko 0 {20f*cscale}",
                  "Cw_out OUT 0 {cwire*cscale}",
                  "Cw_ibcp ibp 0 {cwire*cscale}",
                  "Cw_vpre VPRE 0 {cwire*cscale}"]
    vecs = "v(out) v(vctrl) v(vpre) i(vib)"
    # the divider's dynamic nodes give no operating point: with it, the run starts from rest
    uic = " uic" if loads == "loop" else ""
    lines += [".option rshunt=1e12",
              ".ic v(Xosc.n1)=0 v(Xosc.n2)={vdd}" + (" v(VDD)={vdd}" if uic else ""),
              ".control",
              "set num_threads=1",
              f"save {vecs}",
              f"tran {tmax:g} {t0[-1]:.6g} 0 {tmax:g}{uic}",
              f"write ring.raw {vecs}",
              "echo ring_done = 1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


RING_RERUNS = 2   # runs again of the steps short of edges, each measuring RING_LONGER x as long
RING_LONGER = 2.0


def ring_run(setup: Setup, name: str, steps: Sequence[RingStep], temp: float | None, *,
             loads: str = "osc", tmax: float = RING_TMAX, last: int = 2) -> list[RingPoint]:
    """Runs the steps in one transient; returns each step's frequency over its last `last`
    periods, and readings over the same time. Steps with fewer than last + 1 rising edges after
    their settling time (a ring slower than the step allows for) run again, longer, in runs
    `name`_long1, _long2. Raises SimError on a failed run, LoopMeasError on a step still short."""
    def again(k: int, idx: list[int]) -> list[RingPoint | None]:
        first = lambda s: TIE_FIRST if s.vctrl is None else CODE_SETTLE
        longer = [replace(steps[i], settle=max(steps[i].settle, first(steps[i])),
                          meas=steps[i].meas * RING_LONGER ** k) for i in idx]
        res = _ring_once(setup, f"{name}_long{k}", longer, temp, loads, tmax, last)
        return [None if r is None else replace(r, step=steps[i]) for i, r in zip(idx, res)]

    out = _ring_once(setup, name, steps, temp, loads, tmax, last)
    short = oscsim.rerun_short(out, RING_RERUNS, again)
    if short:
        where = ", ".join(f"code {steps[i].code} at "
                          + ("VPRE" if steps[i].vctrl is None else f"{steps[i].vctrl:.4f} V")
                          + f" and {steps[i].vdd:g} V" for i in short)
        raise BandError(f"{name}: steps {short} have fewer than {last + 1} rising edges "
                        f"after {RING_RERUNS} longer runs: the ring does not run, or runs "
                        f"under a quarter of the frequency the plan allows for, at {where}")
    return out


def _ring_once(setup: Setup, name: str, steps: Sequence[RingStep], temp: float | None,
               loads: str, tmax: float, last: int) -> list[RingPoint | None]:
    """One ring transient: each step's RingPoint, None where it has fewer than last + 1 edges
    (none at all included: a ring that has stopped). Raises LoopMeasError on a missing or
    non-finite vector."""
    run(setup, name, ring_deck(setup, steps, temp, loads=loads, tmax=tmax, title=name),
        expect=["ring_done"])
    raw = read_raw(setup.workdir / name / "ring.raw")
    for k in ("time", "v(out)", "v(vctrl)", "v(vpre)", "i(vib)"):
        if k not in raw:
            raise LoopMeasError(f"{name}: ring.raw has no {k}")
        if not np.all(np.isfinite(raw[k])):
            raise LoopMeasError(f"{name}: ring.raw's {k} is not finite")
    t = raw["time"]
    if np.any(np.diff(t) < 0):
        raise LoopMeasError(f"{name}: ring.raw's time goes back")
    ts = oscsim.starts(steps)
    out: list[RingPoint | None] = []
    for k, s in enumerate(steps):
        a, b = ts[k] + s.settle, ts[k + 1]
        m = (t >= a - 5 * tmax) & (t <= b)
        if np.count_nonzero(m) < 2:
            raise LoopMeasError(f"{name}: step {k} ({s}) has no time points")
        try:
            e = crossings(t[m], raw["v(out)"][m], 0.5 * s.vdd, "rise")
        except MeasureError:
            e = np.array([])        # no rising edge: the ring does not run here (run again)
        e = e[(e >= a) & (e < b)]
        if len(e) < last + 1:
            out.append(None)
            continue
        e = e[-(last + 1):]         # the last periods: the most settled
        mm = (t >= e[0]) & (t <= e[-1])
        span = t[mm][-1] - t[mm][0]
        mean = lambda x: float(np.trapezoid(x[mm], t[mm]) / span)
        out.append(RingPoint(s, float(last / (e[-1] - e[0])), mean(raw["v(vctrl)"]),
                             float(np.interp(b, t, raw["v(vpre)"])), -mean(raw["i(vib)"]),
                             len(e)))
    return out


def cpu_seconds() -> float:
    """CPU time of this process's finished children (the ngspice runs), in seconds."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------- the pump

def _osc_bench():
    import sys
    path = str(Path(__file__).resolve().parent.parent / "benches")
    if path not in sys.path:
        sys.path.insert(0, path)
    import osc_bench
    return osc_bench


IBCP_AGREE = 0.01     # I_BCP with UP on and with DN on may differ by this share at most


def pump_code(code: int, v, iup, idn, ibcp_up, ibcp_dn) -> PumpCode:
    """One ICP code's PumpCode from its sweep: the window by window.find_window, I_BCP at
    mid-window (UP and DN runs agreeing within IBCP_AGREE). Raises SimError otherwise."""
    v, iup, idn, ibu, ibd = (np.asarray(x, dtype=float) for x in (v, iup, idn, ibcp_up, ibcp_dn))
    i, j, _ = window.find_window(v, iup, idn)
    m = 0.5 * (v[i] + v[j])
    bu, bd = float(np.interp(m, v, ibu)), float(np.interp(m, v, ibd))
    if not (bu > 0 and bd > 0) or abs(bu / bd - 1) > IBCP_AGREE:
        raise LoopMeasError(f"ICP {code}: I_BCP {bu * 1e6:.3f} uA with UP on, {bd * 1e6:.3f} uA "
                            "with DN on")
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise LoopMeasError(f"ICP {code}: a pump current is not positive over the sweep")
    return PumpCode(code, v.copy(), iup.copy(), idn.copy(), 0.5 * (bu + bd),
                    (float(v[i]), float(v[j])))


def measure_pump(setup: Setup, corner: Corner, log) -> tuple[dict[int, PumpCode], str]:
    """UP and DN over a VCTRL sweep at every ICP code, the real bias at code 8 supplying I_BCP
    (the oscillator bench's fragment), in one run at the corner. Returns ({code: PumpCode},
    run folder)."""
    frag = _osc_bench().window_fragment(corner.vdd)
    r = window.pump_codes(setup, frag, (0, 1, 2, 3), name="pump", temp=corner.temp)
    out = {c: pump_code(c, r[c]["v"], r[c]["iup"], r[c]["idn"], r[c]["ibcp_up"],
                        r[c]["ibcp_dn"]) for c in range(4)}
    for c, p in out.items():
        m = 0.5 * sum(p.window)
        log(f"ICP {c}: window {p.window[0]:.3f} .. {p.window[1]:.3f} V, at mid-window UP "
            f"{np.interp(m, p.vctrl, p.up) * 1e6:.2f} uA, DN {np.interp(m, p.vctrl, p.dn) * 1e6:.2f}"
            f" uA, I_BCP {p.i_bcp * 1e6:.2f} uA")
    return out, r[0]["run_dir"]


# ---------------------------------------------------------------- the bands

# Kvco of the cubic spline through the six points at the lock points N = 14..18: within 0.5 %
# (tt), 1.3 % (ss), 3.3 % (ff) of +/-30 mV differences (build/c1/dev/kref_tt, kref_ss, kref_ff)
BAND_POINTS = 6         # VCTRL points a code: Chebyshev-Lobatto nodes over the windows' union
# the bias's slow mode at ss, 125 C: points within 0.24 % of 2.5 ns settling, but 0.71 % at code 1
# (build/c1/dev/acc2_ss, bands_plan_4 against bands_long_4)
CODE_SETTLE = 1.0e-9    # s, after a trim-code step, before the measuring part
V_SETTLE = 0.6e-9       # s, after a VCTRL step
MEAS = 3.0              # periods of the slowest expected frequency: three rising edges or more,
                        # of which the last two periods are read


def cheb_nodes(a: float, b: float, n: int) -> np.ndarray:
    """n Chebyshev-Lobatto points from a to b, ascending (ends included)."""
    if not (n >= 2 and b > a):
        raise LoopMeasError(f"nodes: {n} points over {a}..{b}")
    return a + (b - a) * 0.5 * (1 - np.cos(np.pi * np.arange(n) / (n - 1)))


def band_plan(a: float, b: float, vdd: float, f_floor: Callable[[int], float],
              n: int = BAND_POINTS) -> list[RingStep]:
    """The band run's steps: every code at n VCTRL points over [a, b], snaking so that a code
    step leaves VCTRL where it was."""
    v = np.round(cheb_nodes(a, b, n), 5)
    steps = []
    for c in range(16):
        per = 1.0 / f_floor(c)
        for k, x in enumerate(v if c % 2 == 0 else v[::-1]):
            steps.append(RingStep(c, float(x), vdd, CODE_SETTLE if k == 0 else V_SETTLE,
                                  MEAS * per))
    return steps


FLAT_TOP = 0.01     # a band is flat at the window's top where every point from its first
                    # that does not fall on lies within this share of that point's frequency:
                    # a reading moves by 0.05 to 0.6 % with the time step (RING_TMAX)


def flat_top(v: np.ndarray, f: np.ndarray) -> int | None:
    """Index of the first point of a band's flat top (VCTRL ascending), None if the band falls
    throughout. Raises BandError if it stops falling and then moves by more than FLAT_TOP."""
    up = np.flatnonzero(np.diff(f) >= 0)
    if up.size == 0:
        return None
    i = int(up[0])
    if np.any(np.abs(f[i:] / f[i] - 1) > FLAT_TOP):
        raise BandError(f"the frequency does not fall as VCTRL rises: at {v[i + 1]:.4f} V it "
                        f"is {f[i + 1] / 1e9:.4f} GHz after {f[i] / 1e9:.4f} GHz at "
                        f"{v[i]:.4f} V, and the points above move by more than "
                        f"{FLAT_TOP * 100:g} %")
    return i


def band_curve(code: int, pts: Sequence[RingPoint]) -> BandCurve:
    """A code's BandCurve from its points: VPRE as the search applies it (the fixed point of
    VPRE against VCTRL, oscsim.vpre_fixed_point) and f there by a cubic spline. A band flat at
    the window's top (flat_top) is kept as measured. Raises LoopMeasError on too few or
    repeated points, BandError if VPRE lies outside the points or the band does not fall with
    VCTRL below such a top."""
    from scipy.interpolate import CubicSpline
    pts = sorted(pts, key=lambda p: p.step.vctrl)
    v = np.array([p.step.vctrl for p in pts])
    f = np.array([p.freq for p in pts])
    if len(v) < 4 or np.any(np.diff(v) <= 0):
        raise LoopMeasError(f"code {code}: {len(v)} points, or VCTRL repeats")
    try:
        flat_top(v, f)
    except BandError as exc:
        raise BandError(f"code {code}: {exc}") from exc
    vpre, _ = oscsim.vpre_fixed_point(pts)
    if not v[0] <= vpre <= v[-1]:
        raise BandError(f"code {code}: VPRE {vpre:.4f} V outside {v[0]:.3f}..{v[-1]:.3f} V")
    return BandCurve(code, v, f, np.array([p.ibcp for p in pts]), float(vpre),
                     float(CubicSpline(v, f)(vpre)))


def measure_bands(setup: Setup, corner: Corner, a: float, b: float, log
                  ) -> tuple[dict[int, BandCurve], str]:
    """Every code at BAND_POINTS VCTRL points over [a, b], one ring run at the corner.
    Returns ({code: BandCurve}, run folder)."""
    steps = band_plan(a, b, corner.vdd, _osc_bench().f_floor)
    res = ring_run(setup, "bands", steps, corner.temp)
    out = {c: band_curve(c, [r for r in res if r.step.code == c]) for c in range(16)}
    for c, bc in out.items():
        log(f"code {c:2d}: {bc.freq[0] / 1e9:.3f} .. {bc.freq[-1] / 1e9:.3f} GHz over "
            f"{bc.vctrl[0]:.3f} .. {bc.vctrl[-1]:.3f} V; VPRE {bc.vpre:.4f} V, "
            f"{bc.f_vpre / 1e9:.4f} GHz there, I_BCP {np.interp(bc.vpre, bc.vctrl, bc.i_bcp) * 1e6:.2f} uA")
        i = flat_top(bc.vctrl, bc.freq)
        if i is not None:
            log(f"FLAG code {c:2d}: flat at the window's top from {bc.vctrl[i]:.4f} V "
                f"({bc.freq[i] / 1e9:.4f} GHz): no Kvco there")
    return out, str(setup.workdir / "bands")


def kvco(bc: BandCurve, vctrl: float) -> float:
    """Kvco (Hz/V) of a band at vctrl: the slope of the cubic spline through its points."""
    from scipy.interpolate import CubicSpline
    return float(CubicSpline(bc.vctrl, bc.freq)(vctrl, 1))


# ---------------------------------------------------------------- search points, ring top

SEARCH_TEMPS = (-40.0, 40.0, 125.0)
SEARCH_VDDS = (0.665, 0.735)
TOP_SETTLE = 0.8e-9     # s, the run's first step (the ring at the top code, VCTRL at VSS)
TIE_FIRST = 1.2e-9      # s, from VCTRL at VSS to VPRE
TIE_CODE = 0.8e-9       # s, after a code step with VCTRL tied to VPRE
TIE_VDD = 0.6e-9        # s, after a supply step with VCTRL tied to VPRE
F_BOUND = 0.8           # the ring at VPRE elsewhere runs above this share of the corner's own


def search_plan(temp: float, corner: Corner, f_low: Callable[[int], float]
                ) -> tuple[list[RingStep], list[float]]:
    """One temperature's run: the ring's top (code 15, VCTRL at VSS, the corner's supply), then
    every code with VCTRL tied to VPRE at each supply of SEARCH_VDDS that is not the corner's own
    point, the supplies taken in turn at each code. f_low(code) bounds the ring's frequency from
    below. Returns the steps and the supplies they cover."""
    vdds = [v for v in SEARCH_VDDS
            if not (math.isclose(v, corner.vdd, abs_tol=1e-9) and temp == corner.temp)]
    steps = [RingStep(15, 0.0, corner.vdd, TOP_SETTLE, MEAS / f_low(15))]
    for i, c in enumerate(range(15, -1, -1)):
        for k, vdd in enumerate(vdds if i % 2 == 0 else vdds[::-1]):
            settle = TIE_FIRST if len(steps) == 1 else TIE_CODE if k == 0 else TIE_VDD
            steps.append(RingStep(c, None, vdd, settle, MEAS / f_low(c)))
    return steps, vdds


def measure_searches(setup: Setup, corner: Corner, bands: dict[int, BandCurve], log
                     ) -> tuple[list[SearchPoint], dict[float, float], dict[str, str]]:
    """f at VPRE for every code at each search point, one ring run a temperature, and the
    ring's top at each temperature. Returns (search points, {temp: ring top}, runs)."""
    points, top, runs = [], {}, {}
    own = SearchPoint(corner.temp, corner.vdd, {c: bands[c].f_vpre for c in range(16)})
    f_low = lambda c: F_BOUND * own.f_vpre[c]
    for t in SEARCH_TEMPS:
        steps, vdds = search_plan(t, corner, f_low)
        name = f"search_{'m' if t < 0 else 'p'}{abs(int(t))}"
        res = ring_run(setup, name, steps, t)
        top[t] = res[0].freq
        runs[f"divider.ring_top[{t:g}]"] = str(setup.workdir / name)
        for vdd in vdds:
            f = {r.step.code: r.freq for r in res[1:] if r.step.vdd == vdd}
            if sorted(f) != list(range(16)):
                raise LoopMeasError(f"{name}: codes missing at {vdd} V")
            points.append(SearchPoint(t, vdd, f))
            runs[f"searches[{t:g} C, {vdd:g} V]"] = str(setup.workdir / name)
            vp = [r.vctrl for r in res[1:] if r.step.vdd == vdd]
            log(f"search point {t:+.0f} C, {vdd:.3f} V: f at VPRE {f[0] / 1e9:.3f} (code 0) .. "
                f"{f[15] / 1e9:.3f} GHz (code 15), VPRE {min(vp):.4f} .. {max(vp):.4f} V")
        for vdd in SEARCH_VDDS:
            if vdd not in vdds:
                points.append(SearchPoint(t, vdd, dict(own.f_vpre)))
                runs[f"searches[{t:g} C, {vdd:g} V]"] = str(setup.workdir / "bands")
                log(f"search point {t:+.0f} C, {vdd:.3f} V: the corner's own, from the bands")
        log(f"ring's top (code 15, VCTRL 0 V) at {t:+.0f} C: {top[t] / 1e9:.3f} GHz")
    if not any(p.temp == corner.temp and p.vdd == corner.vdd for p in points):
        points.append(own)
        runs[f"searches[{corner.temp:g} C, {corner.vdd:g} V]"] = str(setup.workdir / "bands")
    return points, top, runs


# ---------------------------------------------------------------- the divider

DIV_TOL = 0.02          # f_fail / f_pass at most 1 + this
# one FB period after one from rest, 4 ps: the same verdicts as three after three at 2 ps at tt,
# ss and ff near the limit; none after rest passed N = 14 at ss, 125 C where both failed
# (build/c1/dev/divcfg_tt, divcfg_ss, divff, div0_ss)
DIV_TMAX = 4e-12        # s
DIV_SETTLE, DIV_CYCLES = 1, 1
DELAY_F = 4e9
DIV_FLOOR = 0.5         # no f_max test below this share of the ring's top: a ratio that fails
# there has a margin under -50 %, a fail of the 10 % row whatever lies below, and a wrong count
# fails at every frequency (pending item divider_count: the search stepped down to the time-out)
# f_max times the delay at DELAY_F, at the corner's temperature: 0.610 at tt, 0.599 at ss, 0.611
# at ff; f_max against its value at 40 C: 1.077, 1.066, 1.066 at -40 C and 0.953, 0.963, 0.963 at
# 125 C (N = 16, each bracket the overlap of two runs' brackets: build/h_model/base_tt, new1_tt,
# base_ss, new2_ss, base_ff, new3_ff). They only place a search's first test, which needs them
# within the tolerance: two tests then bracket the limit.
FMAX_DELAY = 0.607
FMAX_TEMP = ((-40.0, 1.070), (40.0, 1.0), (125.0, 0.958))


def fmax_temp(temp: float) -> float:
    """f_max at temp over f_max at 40 C, on the line through FMAX_TEMP (held beyond it)."""
    t, g = zip(*FMAX_TEMP)
    return float(np.interp(temp, t, g))


def divider_guess(temp: float, n: int, found: dict[tuple[float, int], tuple[float, float]],
                  first: tuple[float, float]) -> float:
    """Ratio n's first test at temp (Hz), from the brackets found so far ({(temp, N): (f_pass,
    f_fail)}): N = 16's f_pass here, for another N (the other ratios' limits lie at it or up to
    a tolerance below it: build/h_model/base_ss, new2_ss); else this N's bracket middle at the
    latest temperature, moved along fmax_temp; else first = (temp, Hz) moved likewise. A limit
    within a tolerance of the first test either way takes two tests."""
    if n != 16 and (temp, 16) in found:
        return found[(temp, 16)][0]
    earlier = [t for t, m in found if m == n]
    if earlier:
        t = earlier[-1]
        return math.sqrt(found[(t, n)][0] * found[(t, n)][1]) * fmax_temp(temp) / fmax_temp(t)
    return first[1] * fmax_temp(temp) / fmax_temp(first[0])


def measure_divider(setup: Setup, corner: Corner, top: dict[float, float], log
                    ) -> tuple[Divider, dict[str, str]]:
    """The divider's delay at DELAY_F and the corner's temperature, and its highest correct
    input frequency at every N and temperature of `top` (divspeed.highest_freq, its first test
    placed by divider_guess, each run stopped once its verdict is known). Returns (Divider,
    runs)."""
    runs = {}
    d = divspeed.delay(setup, 16, DELAY_F, corner.temp, name="div_delay", cycles=1, settle=1,
                       tmax=DIV_TMAX)
    runs["divider.delay"] = str(setup.workdir / "div_delay")
    log(f"divider delay at {DELAY_F / 1e9:g} GHz, N 16, {corner.temp:+g} C: {d * 1e12:.2f} ps")
    f_max, found = {}, {}
    for t in sorted(top, key=lambda x: (abs(x - corner.temp), x)):
        for n in (16, 17, 18, 15, 14):
            g = divider_guess(t, n, found, (corner.temp, FMAX_DELAY / d))
            name = f"fmax_{'m' if t < 0 else 'p'}{abs(int(t))}_n{n}"
            floor = DIV_FLOOR * top[t]
            fp, ff, tr = divspeed.highest_freq(setup, n, g, t, tol=DIV_TOL, cycles=DIV_CYCLES,
                                               settle=DIV_SETTLE, tmax=DIV_TMAX, name=name,
                                               floor=floor)
            runs[f"divider.f_max[{t:g}, {n}]"] = str(setup.workdir / f"{name}_*")
            if fp == 0.0:
                # f_max lies below the floor: the floor stands for it, an upper bound, so the
                # margin that the model prints is at most (DIV_FLOOR - 1) x 100 %, a fail
                f_max[(t, n)] = floor
                log(f"FLAG divider N {n} at {t:+.0f} C: fails at the floor {floor / 1e9:.3f} GHz "
                    f"({DIV_FLOOR:g} x the ring's top; {len(tr)} runs: {divspeed._fmt(tr)}); "
                    f"f_max below it, recorded as the floor: margin under "
                    f"{(DIV_FLOOR - 1) * 100:.0f} %")
                continue
            f_max[(t, n)] = fp
            found[(t, n)] = (fp, ff)
            log(f"divider N {n} at {t:+.0f} C: divides at {fp / 1e9:.3f} GHz, fails at "
                f"{ff / 1e9:.3f} GHz ({len(tr)} runs); over the ring's top "
                f"{(fp / top[t] - 1) * 100:.0f} %")
    return Divider(d, f_max, dict(top)), runs


# ---------------------------------------------------------------- all of it

def lock_point(bands: dict[int, BandCurve], n: int = 16, fref: float = 250e6
               ) -> tuple[int, float, float]:
    """The code that the logic's search takes at the bands' f at VPRE (W from the logic's
    package), the VCTRL where that band reaches n x fref and Kvco there (Hz/V). Raises
    LoopMeasError if the band does not reach it over its points."""
    from scipy.interpolate import CubicSpline
    from scipy.optimize import brentq

    from .search import search
    code, _ = search(lambda c: bands[c].f_vpre, n)
    bc = bands[code]
    cs = CubicSpline(bc.vctrl, bc.freq)
    g = lambda v: float(cs(v)) - n * fref
    if g(bc.vctrl[0]) * g(bc.vctrl[-1]) > 0:
        raise LoopMeasError(f"code {code} does not reach {n * fref / 1e9:g} GHz over "
                            f"{bc.vctrl[0]:.3f}..{bc.vctrl[-1]:.3f} V")
    v = brentq(g, bc.vctrl[0], bc.vctrl[-1], xtol=1e-7)
    return code, float(v), float(cs(v, 1))


def log_figures(parts: dict, log) -> None:
    """Logs the figures the model leans on: the N = 16 lock point and its Kvco and Icp, the
    Kvco at the union window's ends, and the divider's margin over the ring's top."""
    bands, pump, div = parts["bands"], parts["pump"], parts["divider"]
    try:
        code, v, k = lock_point(bands)
    except LoopMeasError as exc:
        log(f"N 16 lock point: none ({exc})")
        code = None
    m = min((f / div.ring_top[t] - 1, t, n) for (t, n), f in div.f_max.items())
    log(f"divider: least margin of f_max over the ring's top {m[0] * 100:.0f} % ({m[1]:+.0f} C, "
        f"N {m[2]}); delay {div.delay * 1e12:.2f} ps")
    if code is None:
        return
    bc = bands[code]
    ib = float(np.interp(v, bc.vctrl, bc.i_bcp))
    p1 = pump[1]
    icp = float(np.interp(v, p1.vctrl, p1.up)) * ib / p1.i_bcp
    log(f"N 16 lock point: code {code}, VCTRL {v:.4f} V (VPRE {bc.vpre:.4f} V), Kvco "
        f"{k / 1e9:.3f} GHz/V, I_BCP {ib * 1e6:.2f} uA, Icp (ICP 1, UP) {icp * 1e6:.2f} uA; "
        f"Kvco at {bc.vctrl[0]:.3f} V {kvco(bc, bc.vctrl[0]) / 1e9:.3f}, at {bc.vctrl[-1]:.3f} V "
        f"{kvco(bc, bc.vctrl[-1]) / 1e9:.3f} GHz/V")


def measure_loop_blocks(setup: Setup, log) -> dict:
    """The loop's parts of a Blocks at the setup's corner: filt, pump, bands, searches,
    divider, and runs (figure -> run folder). Raises SimError (LoopMeasError among them) on a
    failed run or a reading that cannot be made."""
    corner = corner_of(setup)
    log(f"loop blocks at {corner.name}: {corner.vdd:g} V, {corner.temp:g} C, rscale "
        f"{corner.rscale:g}, cscale {corner.cscale:g}, wscale {corner.wscale:g}")
    runs: dict[str, str] = {}
    cpu: dict[str, float] = {}
    c0 = cpu_seconds()
    filt = measure_filter(setup, corner)
    log(f"filter (spice/bora_lf.sp x rscale, cscale): R1 {filt.r1:.1f} ohm, C1 "
        f"{filt.c1 * 1e12:.2f} pF, C2 {filt.c2 * 1e12:.3f} pF")
    pump, runs["pump"] = measure_pump(setup, corner, log)
    c1 = cpu_seconds()
    cpu["pump"] = c1 - c0
    a = min(p.window[0] for p in pump.values())
    b = max(p.window[1] for p in pump.values())
    bands, runs["bands"] = measure_bands(setup, corner, a, b, log)
    c2 = cpu_seconds()
    cpu["bands"] = c2 - c1
    searches, top, r = measure_searches(setup, corner, bands, log)
    runs.update(r)
    c3 = cpu_seconds()
    cpu["search points and ring top"] = c3 - c2
    divider, r = measure_divider(setup, corner, top, log)
    runs.update(r)
    cpu["divider"] = cpu_seconds() - c3
    parts = {"filt": filt, "pump": pump, "bands": bands, "searches": searches,
             "divider": divider, "runs": runs}
    log_figures(parts, log)
    log("CPU time of the ngspice runs: " + ", ".join(f"{k} {v:.1f} s" for k, v in cpu.items())
        + f"; in all {sum(cpu.values()):.1f} s")
    return parts


def main(argv=None) -> int:
    """Design runs outside signoff: the loop's block measurements at one corner."""
    import argparse
    ap = argparse.ArgumentParser(description="Loop block measurements at one corner")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--wscale", type=float, default=None)
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args(argv)
    params = None if a.wscale is None else {"wscale": a.wscale}
    sfx = "" if a.wscale is None else f"_w{a.wscale:g}"
    wd = a.workdir or Path(__file__).resolve().parent.parent / "build" / "c1" / f"{a.corner}{sfx}"
    setup = Setup.from_env(workdir=wd, corner=a.corner, params=params)
    measure_loop_blocks(setup, lambda m: print("# " + m, flush=True))
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
