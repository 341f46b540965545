#!/usr/bin/env python3
"""Oscillator bench: BORA's ring (bora_vco: stages, bias and trim).

    osc_bench.py [--corner tt] [--temps -40,40,125] [--workdir DIR]   bands, pushing, temp_hold,
                                                                      frac_temp_hold
    osc_bench.py --mismatch [--corner tt] [--workdir DIR]             the mismatch seeds (osc_mc)

Prints '#' lines and 'name = number' figures; the first mode also writes band_table.csv and
hold_table.csv in the run folder. A failed run raises (non-zero exit).
"""

from __future__ import annotations

import argparse
import csv
import dataclasses
import os
import resource
import sys
import time
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bora import frac_plan, mismatch, oscsim, search  # noqa: E402
from bora.oscsim import Band, Step  # noqa: E402
from bora.spice import Setup, SimError, corner_value, corners, emit  # noqa: E402
from bora.window import measure_window  # noqa: E402

FREF = 250e6
NS = range(14, 19)
TEMPS = (-40.0, 40.0, 125.0)
CELLS = ["bora_vco_stage", "bora_vco_bias", "bora_cp"]
WINDOW_CODE = 8       # trim code of the bias that supplies I_BCP in the window run (~4 GHz at tt)
ICP_CODE = 1          # the reset code
PUSH = (0.98, 1.02)   # VDD shares of the pushing steps; the band gives f at the lock point itself
PUSH_WAIT = 2.0       # the 1.02 step waits this many times V_SETTLE: its supply step is 4 %, not
                      # 2 % (ss, -40 C, N 18: 0.2556 %/% after one wait, 0.2616, 0.2603 and 0.2600
                      # after two, three and five; build/h_osc/push2, 2026-12-22)


CODE_SETTLE = 0.8e-9  # s: after a code step the ring is within 0.1 % in about 3 periods
                      # (build/dev/ring/osc_tt/bands_tp40, 2026-12-20)
V_SETTLE = 1.8        # periods at f_floor after a VCTRL or VDD step (within 0.1 % after ~2)
MEAS = 3.0            # periods measured, at f_floor or at a step's own floor (FLOOR_SHARE):
                      # three or more rising edges at any corner


def f_floor(code: int) -> float:
    """A frequency below every corner's at this code (Hz), 0.80 to 0.84 of the lowest measured
    (build/dev/ring/osc_tt, osc_ss, osc_ff, 2026-12-20); it sets each step's length."""
    return 1.35e9 + 0.19e9 * code


FLOOR_SHARE = 0.85    # a step's floor: this share of the frequency expected there; a band point
                      # moved by 5.2 % at most from one temperature to the next (osc runs of
                      # 2026-12-22 at every corner and wscale, build/base)
FIRST_POS = (1.15, 1.05, 1.0)   # the first temperature's floors at a, mid-window and b, as
                      # shares of f_floor: f(a) and f(mid) were at least 1.17 and 1.07 times f(b)
                      # in the same runs


def band_steps(a: float, b: float, vdd: float, floor: dict | None = None,
               codes=range(16), top: bool = True, expect: dict | None = None) -> list[Step]:
    """The band table's steps for `codes` at VCTRL = a, (a + b) / 2, b, then (if top) the ring's
    highest frequency; `floor` gives each code's lowest expected frequency (Hz), else f_floor,
    which sets the settling after a VCTRL step. `expect` gives each code's expected frequencies
    at the three points (Hz): each point then measures MEAS periods of FLOOR_SHARE of its own,
    else of FIRST_POS times the code's floor."""
    steps = []
    for c in codes:
        per = 1.0 / (floor[c] if floor else f_floor(c))
        for k, v in enumerate((a, 0.5 * (a + b), b)):
            settle = CODE_SETTLE if k == 0 else V_SETTLE * per
            mper = per / FIRST_POS[k] if expect is None else min(
                per, 1.0 / (FLOOR_SHARE * expect[c][k]))
            steps.append(Step(c, v, vdd, settle, MEAS * mper))
    if top:   # the ring's highest frequency: top code, VCTRL at VSS
        steps.append(Step(15, 0.0, vdd, CODE_SETTLE, MEAS / f_floor(15)))
    return steps


# bias net hints for the window run (fractions of VDD, code 8, the window deck's operating point
# at tt, 40 C): without them a singular matrix at tt, -40 C (build/dev/ring/osc_tt/window_tm40,
# 2026-12-20); without the unit stacks' middle nodes (c3, pa, pc) the first try at ff, -40 C,
# 0.665 V found no operating point (build/ci/fd76a5b/spec/osc/ff/window_tm40_v665)
BIAS_HINTS = {"vddh": 0.99, "a": 0.455, "b": 0.384, "c": 0.504, "c3": 0.918, "pa": 0.917,
              "pc": 0.918, "wb_vn": 0.511, "wb_vp": 0.478, "wb_vpre": 0.483, "d": 0.238,
              "xd": 0.82, "enb": 0.0, "vn1": 0.071, "m1": 0.070, "p1": 0.918, "rs": 0.813,
              "ib1": 0.071, "s3": 0.01, "s2": 0.455, "s1": 0.455, "s0": 0.455}


def window_fragment(vdd: float) -> str:
    code = WINDOW_CODE
    lines = ["Xosc_b VDD VSS wb_en wb_t3 wb_t2 wb_t1 wb_t0 wb_vpre wb_vp wb_vn IBCP wb_vpre "
             "bora_vco_bias",
             f"Vwb_en wb_en 0 {vdd:.6g}"]
    for bit in (3, 2, 1, 0):
        lines.append(f"Vwb_t{bit} wb_t{bit} 0 {vdd if (code >> bit) & 1 else 0:.6g}")
    hints = " ".join(f"v({n if n.startswith('wb_') else 'xosc_b.' + n})={f * vdd:.4g}"
                     for n, f in BIAS_HINTS.items())
    lines.append(f".nodeset {hints}")
    return "\n".join(lines)


def cpu_s() -> float:
    """CPU seconds of the finished child processes (the ngspice runs) so far."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def _tally(cpu: dict | None, part: str, t0: float) -> None:
    if cpu is not None:
        cpu[part] = cpu.get(part, 0.0) + cpu_s() - t0


def temp_tag(temp: float, vdd: float | None = None) -> str:
    """A run name's tag: t<temp>, and v<mV> for a supply other than the corner's."""
    tag = f"t{int(temp):+d}".replace("+", "p").replace("-", "m")
    return tag if vdd is None else f"{tag}_v{round(vdd * 1000):d}"


def supply_ends() -> tuple[float, float]:
    """The least and greatest supply of the corner table (0.665 and 0.735 V)."""
    v = [float(c["vdd"]) for c in corners().values()]
    return min(v), max(v)


def at_supply(setup: Setup, vdd: float) -> Setup:
    """A Setup whose header sets the supply parameter vdd (the window deck's supplies) to `vdd`:
    the corner's header, then one .param line, which wins as the later one."""
    path = setup.workdir / f"header_vdd{round(vdd * 1000):d}.spice"
    path.write_text(f"* the corner's header at VDD = {vdd:g} V (benches/osc_bench.py)\n"
                    f".include {setup.header}\n.param vdd={vdd:.6g}\n")
    return dataclasses.replace(setup, header=path)


class FixedWindow:
    """A window given on the command line while the pump is not usable (never under signoff)."""
    def __init__(self, a: float, b: float):
        self.a, self.b, self.mid = a, b, 0.5 * (a + b)


def window_at(setup: Setup, vdd: float, temp: float, tag: str, log, fixed=None,
              where: str = ""):
    """The pump's control window at `temp` with `setup`'s supply `vdd` (or the placeholder)."""
    if fixed is not None:
        w = FixedWindow(*fixed)
        log(f"# {temp:+.0f} C{where} window {w.a:.3f} .. {w.b:.3f} V: PLACEHOLDER given by "
            "--window, not measured")
        return w
    w = measure_window(setup, window_fragment(vdd), ICP_CODE, name=f"window_{tag}", temp=temp)
    log(f"# {temp:+.0f} C{where} window {w.a:.3f} .. {w.b:.3f} V (mid {w.mid:.3f}), "
        f"I_up {w.iup[1] * 1e6:.1f} uA, I_dn {w.idn[1] * 1e6:.1f} uA at mid, run {w.run_dir}")
    return w


def one_temperature(setup: Setup, vdd: float, temp: float, log, fixed=None, floor=None,
                    cpu: dict | None = None, expect: dict | None = None) -> dict:
    """One temperature's window, band table and pushing; `floor` and `expect` as in
    band_steps (from the temperature before)."""
    tag = temp_tag(temp)
    t0 = cpu_s()
    w = window_at(setup, vdd, temp, tag, log, fixed)
    _tally(cpu, "windows", t0)
    steps = band_steps(w.a, w.b, vdd, floor, expect=expect)
    c1 = time.time()
    t0 = cpu_s()
    res = oscsim.run_steps(setup, f"bands_{tag}", steps, temp)
    _tally(cpu, "band tables", t0)
    c2 = time.time()
    ns_band = sum(s.length for s in steps) * 1e9
    log(f"# {temp:+.0f} C band table: {len(steps)} steps, {ns_band:.1f} ns of transient, "
        f"{c2 - c1:.1f} s wall")
    top = res[-1]
    res = res[:-1]
    log(f"# {temp:+.0f} C highest ring frequency (code 15, VCTRL = 0 V): {top.freq / 1e9:.3f} GHz")
    bands, vp = [], {}
    for c in range(16):
        rr = [r for r in res if r.step.code == c]
        bands.append(Band(c, np.array([r.step.vctrl for r in rr]), np.array([r.freq for r in rr])))
        vp[c] = oscsim.vpre_fixed_point(rr)
    # lock points
    vpre = {c: vp[c][0] for c in vp}
    locks = []
    for n in NS:
        ft = n * FREF
        c = oscsim.search_code(bands, vpre, ft)
        b = bands[c]
        v = b.vctrl_for(ft)
        locks.append((n, c, v, vdd - v))
    psteps = []
    for n, c, v, dv in locks:
        per = 1.0 / (0.85 * bands[c].f_lo)    # the lock point lies inside the window
        for k, x in enumerate(PUSH):
            psteps.append(Step(c, vdd * x - dv, vdd * x,
                               CODE_SETTLE if k == 0 else PUSH_WAIT * V_SETTLE * per, MEAS * per))
    c3 = time.time()
    t0 = cpu_s()
    pres = oscsim.run_steps(setup, f"push_{tag}", psteps, temp)
    _tally(cpu, "pushing", t0)
    c4 = time.time()
    ns_push = sum(s.length for s in psteps) * 1e9
    log(f"# {temp:+.0f} C pushing: {len(psteps)} steps, {ns_push:.1f} ns of transient, "
        f"{c4 - c3:.1f} s wall; whole-ring transient cost "
        f"{(c2 - c1 + c4 - c3) / (ns_band + ns_push):.3f} s per ns")
    pushing = []
    for i, (n, c, v, dv) in enumerate(locks):
        f0, f2 = (r.freq for r in pres[2 * i:2 * i + 2])
        f1 = bands[c].at(v)                   # at the lock point, VDD as the band's: N x fref
        p = (f2 - f0) / f1 / ((PUSH[1] - PUSH[0]) * 100.0) * 100.0
        pushing.append((n, c, v, f1, p))
    return {"temp": temp, "window": w, "vpre": vp, "bands": bands, "pushing": pushing,
            "top": top.freq,
            "idd": {(r.step.code, round(r.step.vctrl, 6)): r.idd for r in res}}


HOLD_ROUNDS = 4   # runs after the first at a supply end, for codes the search asked and lacked
VPRE_SUPPLY = 0.58   # V/V: VPRE's move with VDD, the first guess of VPRE at a supply end
                     # (tt, 40 C: 0.319 V at 0.665 V and 0.359 V at 0.735 V, build/d/dev_t40)


def predicted_codes(results: list, w: int) -> tuple[set[int], set[int]]:
    """The codes that the search asks for, and those it keeps, at N = 14..18 in the corner's
    band tables: the first guess of what temp_hold needs at the supply ends."""
    asked: set[int] = set()
    kept: set[int] = set()
    for r in results:
        f = {b.code: b.at(r["vpre"][b.code][0]) for b in r["bands"]}

        def f_at(c):
            asked.add(c)
            return f[c]

        for n in NS:
            kept.add(search.search(f_at, n, w, FREF)[0])
    return asked, kept


def hold_steps(plan: dict, vdd: float, floor: dict, expect=None) -> list[Step]:
    """Steps for plan {code: VCTRL points}, each code's points in rising order, lengths as in
    band_steps; expect(code, VCTRL), if given, is the frequency expected at a step (Hz)."""
    steps = []
    for c in sorted(plan):
        per = 1.0 / floor[c]
        for k, v in enumerate(sorted(plan[c])):
            mper = per if expect is None else min(per, 1.0 / (FLOOR_SHARE * expect(c, v)))
            steps.append(Step(c, v, vdd, CODE_SETTLE if k == 0 else V_SETTLE * per, MEAS * mper))
    return steps


def expected_at(bands: list, window, other) -> Callable[[int, float], float]:
    """expect(code, VCTRL) for steps in window `other`: the band at the same place in the band
    table's `window` (its fit, held inside the window's ends)."""
    by = {b.code: b for b in bands}

    def expect(c: int, v: float) -> float:
        u = (v - other.a) / (other.b - other.a)
        return by[c].at(window.a + min(1.0, max(0.0, u)) * (window.b - window.a))
    return expect


def codes_needed(pts: list, w: int) -> tuple[dict, dict]:
    """The codes that temp_hold (N = 14..18) and frac_temp_hold (the fractional targets) need
    and the points lack: (temp, vdd) -> codes, for the searches and for the holds."""
    out = ({}, {})
    for m in (oscsim.codes_needed(pts, NS, FREF, w), frac_plan.frac_codes_needed(pts, w, FREF)):
        for o, got in zip(out, m):
            for k, v in got.items():
                o.setdefault(k, set()).update(v)
    return out


def hold_points(setup: Setup, vdd: float, results: list, w: int, log, fixed=None,
                cpu: dict | None = None) -> list:
    """temp_hold's points at every temperature of `results` and either supply end: the corner's
    band table where its supply is an end, elsewhere a window run and stepped runs of the codes
    the search asks for and keeps at N = 14..18, with up to HOLD_ROUNDS more runs for codes
    still lacking there or at the fractional targets (codes_needed).
    Raises SimError if one is still missing."""
    asked, kept = predicted_codes(results, w)
    lo, hi = supply_ends()
    log(f"# temp_hold: supply ends {lo:.3f} and {hi:.3f} V; first runs at an end other than "
        f"the corner's: codes {sorted(asked | kept)} near VPRE, codes {sorted(kept)} also at "
        "the window's ends")
    pts, meas = {}, {}
    for r in results:
        t = r["temp"]
        for v in (lo, hi):
            if abs(v - vdd) < 1e-9:
                wr = r["window"]
                pts[(t, v)] = oscsim.hold_point(t, v, r["bands"],
                                                {c: x[0] for c, x in r["vpre"].items()},
                                                (wr.a, wr.b))
                continue
            sv = at_supply(setup, v)
            t0 = cpu_s()
            wv = window_at(sv, v, t, temp_tag(t, v), log, fixed, where=f", {v:.3f} V,")
            _tally(cpu, "windows at the supply ends", t0)
            guess = {c: x[0] + VPRE_SUPPLY * (v - vdd) for c, x in r["vpre"].items()}
            plan = {c: {round(guess[c], 4)} for c in asked | kept}
            for c in kept:
                plan[c] |= {wv.a, wv.b}
            meas[(t, v)] = {"setup": sv, "window": wv, "plan": plan, "by_code": {},
                            "floor": {b.code: 0.85 * float(np.min(b.f)) for b in r["bands"]},
                            "expect": expected_at(r["bands"], r["window"], wv)}
    for rnd in range(1 + HOLD_ROUNDS):
        for key, m in meas.items():
            plan = m.pop("plan", None)
            if not plan:
                continue
            t, v = key
            name = f"hold_{temp_tag(t, v)}" + ("" if rnd == 0 else f"_r{rnd}")
            steps = hold_steps(plan, v, m["floor"], m["expect"])
            c1, t0 = time.time(), cpu_s()
            res = oscsim.run_steps(m["setup"], name, steps, t)
            _tally(cpu, "hold tables", t0)
            log(f"# {t:+.0f} C, {v:.3f} V: codes {sorted(plan)}, {len(steps)} steps, "
                f"{sum(x.length for x in steps) * 1e9:.1f} ns of transient, "
                f"{time.time() - c1:.1f} s wall, run {name}")
            for x in res:
                m["by_code"].setdefault(x.step.code, []).append(x)
            wv = m["window"]
            pts[key] = oscsim.hold_point_steps(t, v, (wv.a, wv.b), m["by_code"])
        for_search, for_hold = codes_needed(list(pts.values()), w)
        if not for_search and not for_hold:
            return list(pts.values())
        for key in set(for_search) | set(for_hold):
            if key not in meas:
                raise SimError(f"temp_hold: the corner's band table at {key[0]:+g} C lacks "
                               f"codes {sorted(for_search.get(key, set()) | for_hold.get(key, set()))}")
            m, plan = meas[key], {}
            by = m["by_code"]
            for c in for_search.get(key, set()):
                own = by.get(c) or by[min(by, key=lambda k: (abs(k - c), k))]
                plan.setdefault(c, set()).add(round(float(np.mean([x.vpre for x in own])), 4))
            for c in for_hold.get(key, set()):
                plan.setdefault(c, set()).update({m["window"].a, m["window"].b})
            for c in list(plan):
                have = {round(x.step.vctrl, 4) for x in by.get(c, [])}
                plan[c] = {x for x in plan[c] if round(x, 4) not in have}
                if not plan[c]:
                    raise SimError(f"temp_hold: code {c} at {key[0]:+g} C, {key[1]:.3f} V was "
                                   "measured where asked and is still lacking")
            m["plan"] = plan
        log("# temp_hold: more codes needed: " + "; ".join(
            f"{k[0]:+.0f} C {k[1]:.3f} V: search {sorted(for_search.get(k, []))}, hold "
            f"{sorted(for_hold.get(k, []))}" for k in sorted(set(for_search) | set(for_hold))))
    raise SimError(f"temp_hold: codes still missing after {HOLD_ROUNDS} more runs")


def report_hold(res, pts: list, log) -> None:
    """Prints each point's codes, a short table per N and the worst case."""
    def where(k):
        return f"{k[0]:+.0f} C {k[1]:.3f} V"

    used = {c.code for c in res.cases} | {k for c in res.cases for k, _ in c.trail}

    def ghz(m, c):
        return f"{m[c] / 1e9:.3f}" if c in m else "-"

    for p in pts:
        log(f"# temp_hold point {where(p.key)}: window {p.window[0]:.3f} .. {p.window[1]:.3f} V; "
            "code f(a) f(VPRE) f(b) GHz: " + ", ".join(
                f"{c} {ghz(p.f_a, c)} {ghz(p.f_vpre, c)} {ghz(p.f_b, c)}"
                for c in sorted(used & (set(p.f_a) | set(p.f_vpre)))))
    by = res.by_search()
    for n in NS:
        log(f"# temp_hold N {n} ({n * FREF / 1e9:.3f} GHz): searched at -> code (counts), "
            "least margin, held at")
        for p in pts:
            c = by[(n, p.key)]
            counts = " ".join(f"{k}:{x}" for k, x in c.trail)
            log(f"#   {where(p.key)} -> {c.code:2d} ({counts}), {c.margin:+6.2f} % at "
                f"{where(c.hold)} ({c.end} end, band {c.f_b / 1e9:.3f} .. {c.f_a / 1e9:.3f} GHz)")
    c = res.worst
    log(f"# temp_hold worst: N {c.n}, searched at {where(c.search)}, code {c.code}, held at "
        f"{where(c.hold)}: {c.margin:+.2f} % ({c.end} end: band {c.f_b / 1e9:.4f} .. "
        f"{c.f_a / 1e9:.4f} GHz, target {c.target / 1e9:.3f} GHz; W = {res.w})")


def report_frac_hold(fr, log) -> None:
    """Prints frac_temp_hold's least case at each search point and the worst."""
    def where(k):
        return f"{k[0]:+.0f} C {k[1]:.3f} V"

    log(f"# frac_temp_hold: {fr.targets} (search point, target) pairs, {fr.switches} of them "
        "switch targets, the rest the 62.5 MHz grid; least margin by search point:")
    for k in sorted(fr.by_search):
        c = fr.by_search[k]
        log(f"#   {where(k)}: target {c.target} ({c.freq / 1e9:.5f} GHz, {c.kind}) -> code "
            f"{c.code:2d}, {c.margin:+6.2f} % at {where(c.hold)} ({c.end} end, band "
            f"{c.f_b / 1e9:.4f} .. {c.f_a / 1e9:.4f} GHz)")
    g = fr.grid_worst
    log(f"# frac_temp_hold on the grid alone: {g.margin:+.2f} % at target {g.target}, searched "
        f"at {where(g.search)}, code {g.code}, held at {where(g.hold)}")
    c = fr.worst
    log(f"# frac_temp_hold worst: target {c.target}, {c.freq / 1e9:.5f} GHz ({c.kind}), searched "
        f"at {where(c.search)}, code {c.code}, held at {where(c.hold)}: {c.margin:+.2f} % "
        f"({c.end} end: band {c.f_b / 1e9:.4f} .. {c.f_a / 1e9:.4f} GHz; W = {fr.w})")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="corner outside signoff (tt, ss, ff)")
    ap.add_argument("--temps", default=",".join(f"{t:g}" for t in TEMPS),
                    help="temperatures in C, comma separated (default -40,40,125)")
    ap.add_argument("--window", default=None,
                    help="A,B: a placeholder control window in volts instead of the pump's "
                         "(design work only; refused under signoff)")
    ap.add_argument("--wscale", type=float, default=None,
                    help="wire-load scale for design work (signoff sets it through the row)")
    ap.add_argument("--workdir", default=None,
                    help="run folder outside signoff (default build/dev/ring/osc_<corner>)")
    ap.add_argument("--mismatch", action="store_true",
                    help="mismatch mode (osc_mc): the seeds of bora.mismatch at the corner's "
                         "temperature")
    args = ap.parse_args(argv)
    if args.mismatch and (args.window or args.temps != ap.get_default("temps")):
        raise SimError("--mismatch runs at the corner's temperature with the pump's window")
    under = bool(os.environ.get("SIGNOFF_HEADER"))
    if under and args.wscale is not None:
        raise SimError("--wscale is for design work; under signoff the header sets wscale")
    fixed = None
    if args.window:
        if under:
            raise SimError("--window is for design work; under signoff the pump's window "
                           "is measured")
        fixed = tuple(float(x) for x in args.window.split(","))
        if len(fixed) != 2 or not 0 <= fixed[0] < fixed[1]:
            raise SimError(f"--window {args.window!r}: give A,B with 0 <= A < B")
    params = {} if args.wscale is None else {"wscale": args.wscale}
    sfx = "" if args.wscale is None else f"_w{args.wscale:g}"
    mc = "_mc" if args.mismatch else ""
    wd = None if under else Path(args.workdir) if args.workdir else (
        ROOT / "build" / "dev" / "ring" / f"osc{mc}_{args.corner}{sfx}")
    setup = Setup.from_env(workdir=wd, corner=None if under else args.corner, cells=CELLS,
                           params=params or None)
    vdd = corner_value("vdd")
    temps = [float(x) for x in args.temps.split(",")]
    out = sys.stdout

    def log(s):
        print(s, file=out, flush=True)

    if args.mismatch:
        emit(mismatch.run_bench(setup, log, window_fragment, ICP_CODE, f_floor, BIAS_HINTS))
        return 0

    log(f"# osc bench: corner {setup.corner}, VDD {vdd:.3f} V, temperatures {temps}, "
        f"run folder {setup.workdir}")
    cpu0 = time.time()
    cpu = {}
    w_cycles = search.window_cycles()
    results, floor, expect = [], None, None
    for t in temps:
        r = one_temperature(setup, vdd, t, log, fixed, floor, cpu, expect)
        results.append(r)
        floor = {b.code: 0.85 * float(np.min(b.f)) for b in r["bands"]}
        expect = {b.code: tuple(float(x) for x in b.f) for b in r["bands"]}

    # band table CSV
    path = setup.workdir / "band_table.csv"
    with open(path, "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["temp_c", "code", "vctrl_v", "freq_ghz", "idd_ma", "vpre_v", "ibcp_ua",
                     "window_a_v", "window_b_v"])
        for r in results:
            w = r["window"]
            for b in r["bands"]:
                for v, f in zip(b.v, b.f):
                    wr.writerow([f"{r['temp']:g}", b.code, f"{v:.4f}", f"{f / 1e9:.5f}",
                                 f"{r['idd'][(b.code, round(v, 6))] * 1e3:.4f}",
                                 f"{r['vpre'][b.code][0]:.4f}", f"{r['vpre'][b.code][1] * 1e6:.2f}",
                                 f"{w.a:.4f}", f"{w.b:.4f}"])
    log(f"# band table written to {path}")

    # figures
    los, his, ovs, pus = [], [], [], []
    for r in results:
        t = r["temp"]
        lo, hi = oscsim.continuous_cover(r["bands"], 4.0e9)
        ov, c = oscsim.least_overlap(r["bands"], 3.5e9, 4.5e9)
        los.append(lo)
        his.append(hi)
        ovs.append(ov)
        log(f"# {t:+.0f} C: bands cover {lo / 1e9:.3f} .. {hi / 1e9:.3f} GHz continuously; "
            f"least overlap {ov:.1f} % (codes {c}, {c + 1})")
        log(f"# {t:+.0f} C: code  f(a)  f(mid)  f(b) GHz   VPRE V   f(VPRE) GHz   I_BCP uA")
        for b in r["bands"]:
            vp, ib = r["vpre"][b.code]
            log(f"#   {b.code:2d}  {b.f[0] / 1e9:.3f} {b.f[1] / 1e9:.3f} {b.f[2] / 1e9:.3f}"
                f"   {vp:.3f}   {b.at(vp) / 1e9:.3f}   {ib * 1e6:.1f}")
        for n, c, v, f, p in r["pushing"]:
            b = r["bands"][c]
            ka, kb = b.kvco(b.v[0]) / 1e9, b.kvco(b.v[-1]) / 1e9
            idd = r["idd"][(c, round(float(b.v[1]), 6))]
            log(f"# {t:+.0f} C: N {n}: code {c}, VCTRL {v:.3f} V, f {f / 1e9:.4f} GHz (band), "
                f"pushing {p:+.3f} %/%; Kvco {ka:+.2f} (VCTRL {b.v[0]:.3f}) .. {kb:+.2f} GHz/V "
                f"(VCTRL {b.v[-1]:.3f}); I_BCP at VPRE {r['vpre'][c][1] * 1e6:.1f} uA; "
                f"ring+bias supply {idd * 1e3:.2f} mA at mid-window")
            pus.append(abs(p))
        log(f"# {t:+.0f} C: highest ring frequency (code 15, VCTRL 0 V) {r['top'] / 1e9:.3f} GHz")
    # temp_hold
    pts = hold_points(setup, vdd, results, w_cycles, log, fixed, cpu)
    hold = oscsim.temp_hold(pts, NS, FREF, w_cycles)
    path = setup.workdir / "hold_table.csv"
    with open(path, "w", newline="") as fh:
        wr = csv.writer(fh)
        wr.writerow(["temp_c", "vdd_v", "code", "f_a_ghz", "f_vpre_ghz", "f_b_ghz",
                     "window_a_v", "window_b_v"])
        for p in pts:
            for c in sorted(set(p.f_a) | set(p.f_vpre)):
                wr.writerow([f"{p.temp:g}", f"{p.vdd:.3f}", c] + [
                    f"{m[c] / 1e9:.5f}" if c in m else "" for m in (p.f_a, p.f_vpre, p.f_b)]
                    + [f"{p.window[0]:.4f}", f"{p.window[1]:.4f}"])
    log(f"# temp_hold table written to {path}")
    report_hold(hold, pts, log)
    frac = frac_plan.frac_temp_hold(pts, w_cycles, FREF)
    report_frac_hold(frac, log)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    log("# CPU time of the ngspice runs by part: " + ", ".join(
        f"{k} {v:.1f} s" for k, v in cpu.items()))
    log(f"# osc bench wall time {time.time() - cpu0:.1f} s; CPU time of the ngspice runs "
        f"{(ru.ru_utime + ru.ru_stime) / 60:.2f} minutes")
    emit({"cover_lo_ghz": max(los) / 1e9, "cover_hi_ghz": min(his) / 1e9,
          "overlap_pct": min(ovs), "pushing_pct_per_pct": max(pus),
          "temp_hold_pct": hold.worst.margin, "frac_temp_hold_pct": frac.worst.margin})
    return 0


if __name__ == "__main__":
    sys.exit(main())
