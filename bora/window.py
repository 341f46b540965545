"""The charge pump's control window.

The window is the VCTRL range over which the pump's UP (sink) and DN (source) currents each
stay within +/- tol of their mid-window values. One ngspice run holds three pump copies (up,
dn, off) on one swept VCTRL source; a failed run or an empty window raises SimError.
"""

from __future__ import annotations

import re
from dataclasses import dataclass
from typing import Sequence

import numpy as np

from .spice import Setup, SimError, corner_value, corners, read_raw, run

STATES = ("up", "dn", "off")
IMIN = 1e-6   # A: a mid-window current below this is not a pump current (I_BCP >= ~20 uA)

# Inputs of bora_cp in each state: (EN, UP, DN), 1 = VDD, 0 = VSS.
_INPUTS = {"up": (1, 1, 0), "dn": (1, 0, 1), "off": (1, 0, 0)}


def _cp_hints(state: str, code: int, level: str = "mid") -> dict[str, float]:
    """Starting values (fractions of VDD) for bora_cp's nets and its IBCP pin in one state and
    ICP code. "mid": mid-way in the operating points seen over corners, currents and
    temperatures (build/dev/pump/hint); "high": those near 150 uA (the retry's start)."""
    _, up, dn = _INPUTS[state]
    i1, i0 = (code >> 1) & 1, code & 1
    hi = level == "high"
    h = {"IBCP": 0.47 if hi else 0.57, "ng": 0.49 if hi else 0.43,
         "nc": 0.88 if hi else 0.75, "pc": 0.19 if hi else 0.28,
         "ia": 0.79, "ra": 0.79 if hi else 0.78, "rb": 0.29 if hi else 0.21}
    vn, vp = (0.32, 0.76) if hi else (0.24, 0.76)
    h.update({"snm": vn if up else 0.0, "spm": vp if dn else 1.0,
              "tin": 0.95, "tr": 0.95, "tbn": 0.95, "tnr": 0.04,
              "tn3": 0.04 if up else 0.0, "tp3": 0.95 if dn else 1.0,
              "tn1": 0.04 if (up and i0) else 0.0, "tn2": 0.04 if (up and i1) else 0.0,
              "tp1": 0.95 if (dn and i0) else 1.0, "tp2": 0.95 if (dn and i1) else 1.0,
              "gn1": h["ng"] if i0 else 0.0, "gn2": h["ng"] if i1 else 0.0,
              "gp1": h["IBCP"] if i0 else 1.0, "gp2": h["IBCP"] if i1 else 1.0,
              "ncg": h["nc"] if up else 0.0, "pcg": h["pc"] if dn else 1.0,
              "upb": 0.0 if up else 1.0, "enb": 0.0,
              "icp0b": 0.0 if i0 else 1.0, "icp1b": 0.0 if i1 else 1.0,
              # the offset sink, idle (OFS low)
              "to3": 0.0, "to1": 0.0, "to2": 0.0, "som": 0.0, "ocg": 0.0, "ofsb": 1.0})
    return h


def _vdd(setup: Setup) -> float:
    """The corner's supply, for the node hints only (the deck itself uses the header's vdd)."""
    if setup.under_signoff:
        return corner_value("vdd")
    return float(corners()[setup.corner]["vdd"])


def window_deck(setup: Setup, ibcp: str, code: int, step: float = 0.005,
                levels: Sequence[str] = (), temp: float | None = None,
                hints: str = "mid") -> str:
    """The deck of one window run (three pump copies, one operating point, two DC sweeps)."""
    if code not in (0, 1, 2, 3):
        raise SimError(f"ICP code must be 0..3, not {code!r}")
    return _copies_deck(setup, ibcp, [(s, code, s) for s in STATES], step, levels, temp, hints,
                        f"* bora_cp control window, ICP code {code}, {hints} hints "
                        "(bora/window.py)")


def codes_deck(setup: Setup, ibcp: str, codes: Sequence[int] = (0, 1, 2, 3),
               states: Sequence[str] = ("up", "dn"), step: float = 0.005,
               levels: Sequence[str] = (), temp: float | None = None,
               hints: str = "mid") -> str:
    """The deck of one run of several ICP codes: a pump copy for each code and state, each
    with its own IBCP supply; copy tags are <state><code>."""
    if not codes or any(c not in (0, 1, 2, 3) for c in codes) or len(set(codes)) != len(codes):
        raise SimError(f"ICP codes must be distinct, 0..3: {codes!r}")
    if not states or any(x not in STATES for x in states):
        raise SimError(f"states must be among {STATES}: {states!r}")
    return _copies_deck(setup, ibcp, [(f"{x}{c}", c, x) for c in codes for x in states], step,
                        levels, temp, hints,
                        f"* bora_cp, ICP codes {', '.join(map(str, codes))}, {hints} hints "
                        "(bora/window.py)")


def _copies_deck(setup: Setup, ibcp: str, copies: Sequence[tuple[str, int, str]], step: float,
                 levels: Sequence[str], temp: float | None, hints: str, title: str) -> str:
    """Pump copies (tag, ICP code, state) on one swept VCTRL source, one operating point."""
    if not ibcp or not re.search(r"\bibcp\b", ibcp, re.I):
        raise SimError("the IBCP fragment must name the node IBCP")
    bad = [ln for ln in ibcp.splitlines()
           if re.match(r"\s*\.(param|include|inc|lib|temp|model|subckt|ends|control|end)\b",
                       ln, re.I)]
    if bad:
        raise SimError(f"the IBCP fragment may hold element and .nodeset lines only: {bad[0]!r}")
    if not 0.0005 <= step <= 0.05:
        raise SimError(f"sweep step {step} V is outside 0.5 mV .. 50 mV")
    cells = setup.netlist.read_text().lower() if setup.netlist.is_file() else ""
    if not re.search(r"^\s*\.subckt\s+bora_cp\s", cells, re.M):
        raise SimError(f"the setup's netlist {setup.netlist} has no subcircuit bora_cp")
    vdd = _vdd(setup)
    lines = [title, setup.preamble(levels).rstrip()]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += [".csparam w_vdd={vdd}",
              ".subckt w_ibcp_supply VDD VSS IBCP",
              ibcp.strip(),
              ".ends w_ibcp_supply",
              "Vw_vss VSS 0 0",
              "Vw_sweep w_sweep 0 {0.5*vdd}"]
    nodes = []
    for s, code, state in copies:
        en, up, dn = _INPUTS[state]
        icp1, icp0 = (code >> 1) & 1, code & 1
        rail = lambda b: f"w_vdd_{s}" if b else "VSS"
        lines += [f"* ---- {s}: ICP {code}, EN={en} UP={up} DN={dn} ----",
                  f"Vw_vdd_{s} w_vdd_{s} 0 {{vdd}}",
                  f"Xw_sup_{s} w_vdd_{s} VSS w_ibcp_{s} w_ibcp_supply",
                  f"Vw_ib_{s} w_ibcp_{s} w_pin_{s} 0",
                  f"Vw_ctl_{s} w_vctrl_{s} w_sweep 0",
                  f"Xw_cp_{s} w_vdd_{s} VSS {rail(up)} {rail(dn)} VSS {rail(en)} {rail(icp1)} "
                  f"{rail(icp0)} w_pin_{s} w_vctrl_{s} bora_cp"]
        for n, f in _cp_hints(state, code, hints).items():
            nodes.append((f"w_pin_{s}" if n == "IBCP" else f"xw_cp_{s}.{n}", f * vdd))
    for k in range(0, len(nodes), 6):
        lines.append(".nodeset " + " ".join(f"v({n})={v:.4g}" for n, v in nodes[k:k + 6]))
    vecs = " ".join(f"i(Vw_ctl_{s}) i(Vw_ib_{s}) i(Vw_vdd_{s})" for s, _, _ in copies)
    # sweeps: each from mid-supply outwards, where the nodesets hold (a sweep that starts at a
    # rail end solves a fresh operating point there, away from them); ends two steps short of
    # the rails. The lets come first, in the constants' plot, to be seen from every analysis.
    lines += [".control",
              f"let w_lo = {2 * step:g}",
              f"let w_hi = w_vdd - {2 * step:g}",
              "let w_mid = w_vdd / 2",
              f"dc Vw_sweep $&w_mid $&w_lo {-step:g}",
              f"write window_lo.raw v(w_sweep) {vecs}",
              f"dc Vw_sweep $&w_mid $&w_hi {step:g}",
              f"write window_hi.raw v(w_sweep) {vecs}",
              "echo window_done = 1",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def pump_curves(setup: Setup, ibcp: str, code: int, *, name: str = "window",
                step: float = 0.005, levels: Sequence[str] = (),
                temp: float | None = None, retries: int = 1) -> dict:
    """Runs the window deck; returns the grid 'v', the arrays 'iup' (sunk), 'idn' (sourced),
    'ioff' (into VCTRL), 'ibcp_<state>' and 'ivdd_<state>', and 'run_dir' and 'attempts'.
    A voided run is run again (<name>_r1, ...) from the other node hints, at most `retries`
    times; a deck that fails every time raises the last SimError."""
    levels_of_hints = ["mid", "high"]
    err = None
    for k in range(1 + max(0, int(retries))):
        tag = name if k == 0 else f"{name}_r{k}"
        deck = window_deck(setup, ibcp, code, step=step, levels=levels, temp=temp,
                           hints=levels_of_hints[k % 2])
        try:
            run(setup, tag, deck, expect=["window_done"])
        except SimError as exc:
            err = exc
            continue
        return _read_curves(setup.workdir / tag, tag) | {"attempts": k + 1}
    raise err


def read_window_raw(d) -> dict[str, np.ndarray]:
    """The two half sweeps of a window run (window_lo.raw, mid down; window_hi.raw, mid up)
    joined into one rising grid, the shared mid point once."""
    lo, hi = read_raw(d / "window_lo.raw"), read_raw(d / "window_hi.raw")
    if set(lo) != set(hi):
        raise SimError(f"{d}: the two half sweeps hold different vectors")
    return {k: np.concatenate([lo[k][::-1], hi[k][1:]]) for k in lo}


def _read_curves(d, name: str) -> dict:
    r = read_window_raw(d)
    need = ["v(w_sweep)"] + [f"i(vw_{k}_{s})" for s in STATES for k in ("ctl", "ib", "vdd")]
    missing = [k for k in need if k not in r]
    if missing:
        raise SimError(f"{name}: window.raw lacks {', '.join(missing)}")
    v = r["v(w_sweep)"]
    if len(v) < 3 or np.any(np.diff(v) <= 0):
        raise SimError(f"{name}: the sweep grid is malformed")
    # i(Vw_ctl_s) flows from the pump's pin through the ammeter into the swept source: it is the
    # current that the pump pushes into VCTRL.
    out = {"v": v, "iup": -r["i(vw_ctl_up)"], "idn": r["i(vw_ctl_dn)"],
           "ioff": r["i(vw_ctl_off)"], "run_dir": str(d)}
    for s in STATES:
        out["ibcp_" + s] = -r[f"i(vw_ib_{s})"]    # I_BCP: from the pump's IBCP pin into the supply
        out["ivdd_" + s] = -r[f"i(vw_vdd_{s})"]   # drawn from that copy's VDD
    return out


def pump_codes(setup: Setup, ibcp: str, codes: Sequence[int] = (0, 1, 2, 3), *,
               name: str = "pump", step: float = 0.005, levels: Sequence[str] = (),
               temp: float | None = None, retries: int = 1) -> dict:
    """Runs codes_deck (UP on and DN on for every code, one run) and returns {code: {'v',
    'iup', 'idn', 'ibcp_up', 'ibcp_dn'}} with 'run_dir' and 'attempts' in each; a voided
    run is retried as in pump_curves. Raises SimError on a run that fails every time."""
    err = None
    for k in range(1 + max(0, int(retries))):
        tag = name if k == 0 else f"{name}_r{k}"
        deck = codes_deck(setup, ibcp, codes, step=step, levels=levels, temp=temp,
                          hints=("mid", "high")[k % 2])
        try:
            run(setup, tag, deck, expect=["window_done"])
        except SimError as exc:
            err = exc
            continue
        d = setup.workdir / tag
        r = read_window_raw(d)
        out = {}
        v = r.get("v(w_sweep)")
        if v is None or len(v) < 3 or np.any(np.diff(v) <= 0):
            raise SimError(f"{tag}: the sweep grid is missing or malformed")
        for c in codes:
            need = [f"i(vw_{q}_{x}{c})" for x in ("up", "dn") for q in ("ctl", "ib")]
            missing = [q for q in need if q not in r]
            if missing:
                raise SimError(f"{tag}: window.raw lacks {', '.join(missing)}")
            out[c] = {"v": v, "iup": -r[f"i(vw_ctl_up{c})"], "idn": r[f"i(vw_ctl_dn{c})"],
                      "ibcp_up": -r[f"i(vw_ib_up{c})"], "ibcp_dn": -r[f"i(vw_ib_dn{c})"],
                      "run_dir": str(d), "attempts": k + 1}
        return out
    raise err


def find_window(v: np.ndarray, iup: np.ndarray, idn: np.ndarray, tol: float = 0.10,
                imin: float = IMIN) -> tuple[int, int, float]:
    """The widest interval [v_i, v_j] of the grid over which I_up and I_dn stay within tol of
    their values at its middle (each at least imin there); ties go to the least worst deviation,
    then the lowest v_i. Returns (i, j, worst deviation); raises SimError if there is none."""
    v, iup, idn = (np.asarray(x, dtype=float) for x in (v, iup, idn))
    n = len(v)
    if n < 3 or not (len(iup) == len(idn) == n) or np.any(np.diff(v) <= 0):
        raise SimError("window: the swept grid is malformed")
    for width in range(n - 1, 0, -1):          # widest first: the first width with a hit wins
        best = None
        for i in range(0, n - width):
            j = i + width
            m = 0.5 * (v[i] + v[j])
            um, dm = np.interp(m, v, iup), np.interp(m, v, idn)
            if um < imin or dm < imin:
                continue
            dev = max(np.max(np.abs(iup[i:j + 1] / um - 1)),
                      np.max(np.abs(idn[i:j + 1] / dm - 1)))
            if dev <= tol and (best is None or dev < best[2]):
                best = (i, j, dev)
        if best is not None:
            return best
    raise SimError(f"window: no interval of the grid keeps I_up and I_dn within +/-{tol:.0%} "
                   "of their mid-window values (empty window)")


@dataclass(frozen=True)
class Window:
    """The control window of one run. Voltages in V, currents in A (I_up and I_dn as positive
    magnitudes), mismatches as fractions."""
    a: float                          # low end of the window
    b: float                          # high end of the window
    mid: float                        # (a + b) / 2
    iup: tuple[float, float, float]   # I_up at a, mid, b
    idn: tuple[float, float, float]   # I_dn at a, mid, b
    ibcp: float                       # I_BCP drawn in the up state at mid-window
    mismatch_mid: float               # (I_dn - I_up) / mean at mid-window
    mismatch_worst: float             # the mismatch of largest magnitude on the grid in [a, b]
    ioff_worst: float                 # largest |leakage into VCTRL| in [a, b], EN high, UP=DN=0
    ivdd_off: float                   # supply current, pump and fragment, both off, mid-window
    code: int                         # ICP1 ICP0 as an integer
    tol: float
    vctrl: np.ndarray                 # the swept grid
    iup_v: np.ndarray                 # I_up on the grid
    idn_v: np.ndarray                 # I_dn on the grid
    ioff_v: np.ndarray                # leakage into VCTRL, both off, EN high
    run_dir: str                      # the folder of the ngspice run that gave the figures
    attempts: int                     # runs it took (1 unless ngspice voided a run)

    @property
    def width(self) -> float:
        return self.b - self.a


def measure_window(setup: Setup, ibcp: str, code: int, *, name: str = "window",
                   step: float = 0.005, tol: float = 0.10, levels: Sequence[str] = (),
                   temp: float | None = None, retries: int = 1) -> Window:
    """Measures the pump's control window in one ngspice run.

    ibcp is a deck fragment that sinks I_BCP from node IBCP to VSS, powered from VDD, and drives
    its own inputs; it is placed once a copy and holds no .param, .include, .temp or .model cards
    and no nets named w_*. code is ICP1 ICP0 as an integer 0..3; step the VCTRL sweep step (V);
    levels the levels to include (e.g. ["bora_vco"]); temp (C) overrides the corner's; retries
    as in pump_curves."""
    c = pump_curves(setup, ibcp, code, name=name, step=step, levels=levels, temp=temp,
                    retries=retries)
    v, iup, idn, ioff = c["v"], c["iup"], c["idn"], c["ioff"]
    i, j, _ = find_window(v, iup, idn, tol)
    a, b = float(v[i]), float(v[j])
    m = 0.5 * (a + b)
    um, dm = float(np.interp(m, v, iup)), float(np.interp(m, v, idn))
    sl = slice(i, j + 1)
    mis = (idn[sl] - iup[sl]) / (0.5 * (idn[sl] + iup[sl]))
    return Window(
        a=a, b=b, mid=m,
        iup=(float(iup[i]), um, float(iup[j])),
        idn=(float(idn[i]), dm, float(idn[j])),
        ibcp=float(np.interp(m, v, c["ibcp_up"])),
        mismatch_mid=(dm - um) / (0.5 * (dm + um)),
        mismatch_worst=float(mis[np.argmax(np.abs(mis))]),
        ioff_worst=float(np.max(np.abs(ioff[sl]))),
        ivdd_off=float(np.interp(m, v, c["ivdd_off"])),
        code=code, tol=tol,
        vctrl=v, iup_v=iup, idn_v=idn, ioff_v=ioff,
        run_dir=c["run_dir"], attempts=c["attempts"])
