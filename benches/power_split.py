#!/usr/bin/env python3
"""Power by block: each block's supply current in the transistor loop at its lock point.

    power_split.py [--corner tt] [--workdir DIR] [--code C --vctrl V] [--doc doc/power.md]
"""

from __future__ import annotations

import argparse
import datetime
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import pll_bench  # noqa: E402
from bora import blocks_loop, measure  # noqa: E402
from bora.spice import SPICE, Setup, SimError, corner_value, read_raw  # noqa: E402

CYCLES = 20          # reference cycles of the run after REF's first edge
K0 = 10              # the first cycle averaged
CKOEN_CYCLE = 2      # CKOEN rises this many cycles after REF's first edge
LOOP_MW = 6.33       # the loop bench's power at tt (clean-clone run of 2026-12-21, commit fc53519)
LOOP_RUN = "the loop bench at tt, clean-clone run of 2026-12-21 on commit fc53519"

# instance of bora_pll -> (what it is, the architecture's budget at tt in mW, or None)
BLOCKS = {
    "xvco": ("ring with its bias and output inverter (bora_vco)", 3.5),
    "xdiv": ("divider at 4 GHz (bora_div)", 0.6),
    "xcp": ("pump, locked, with its IBCP input (bora_cp)", 0.1),
    "xpfd": ("PFD at 250 MHz (bora_pfd)", 0.03),
    "xlf": ("filter and its preset switches (bora_lf)", None),
    "xbuf": ("output buffer into 20 fF (bora_buf)", 0.3),
}


def log(msg: str) -> None:
    print("# " + msg, flush=True)


def split_pll(text: str) -> tuple[str, list[str]]:
    """bora_pll's netlist with each instance's VDD pin (its first) on a 0 V source Vs_<name>
    from VDD. Returns the text and the instance names (lower case). Raises SimError if the
    subcircuit is missing, an instance's first pin is not VDD, or another element touches VDD."""
    out, names, inside, seen = [], [], False, False
    for ln in text.splitlines():
        w = ln.split()
        key = w[0].lower() if w else ""
        if key == ".subckt" and len(w) > 1 and w[1].lower() == "bora_pll":
            inside = seen = True
        elif key == ".ends":
            inside = False
        elif inside and key.startswith("x"):
            if len(w) < 3 or w[1].upper() != "VDD":
                raise SimError(f"bora_pll: instance {w[0]} does not take VDD as its first pin")
            name = key
            names.append(name)
            out.append(f"Vs_{name[1:]} VDD VDD_{name[1:]} 0")
            ln = " ".join([w[0], f"VDD_{name[1:]}"] + w[2:])
        elif inside and key and not key.startswith(("*", "+")) and \
                any(t.upper() == "VDD" for t in w[1:]):
            raise SimError(f"bora_pll: element {w[0]} on VDD is no instance; its current would "
                           "be no block's")
        out.append(ln)
    if not seen or not names:
        raise SimError("no subcircuit bora_pll with instances in the netlist")
    return "\n".join(out) + "\n", names


def set_ckoen(deck: str, t_on: float) -> str:
    """The loop deck with CKOEN rising at t_on (its DC sources vtck and vckon set)."""
    for old, new in ((r"^Vtck tck 0 0$", f"Vtck tck 0 {t_on * 1e7:.9g}"),
                     (r"^Vckon ckon 0 0$", "Vckon ckon 0 1")):
        deck, n = re.subn(old, new, deck, flags=re.M)
        if n != 1:
            raise SimError(f"the loop deck has no line '{old[1:-1]}' to set CKOEN by")
    return deck


def with_supply_ic(deck: str, names: list[str], vdd: float) -> str:
    """The deck with each block's supply node started at VDD: the runs start from rest with
    uic, and a node without .ic starts at 0 V, which puts VDD across every capacitor to it."""
    m = re.search(r"^\.ic v\(vdd\)=.*$", deck, flags=re.M)
    if m is None:
        raise SimError("the loop deck has no '.ic v(vdd)=' line to add the supply nodes to")
    ic = ".ic " + " ".join(f"v(xpll.vdd_{n[1:]})={vdd:g}" for n in names)
    return deck[:m.end()] + "\n" + ic + deck[m.end():]


def mean_current(t: np.ndarray, i: np.ndarray, t0: float, t1: float) -> float:
    """The mean of i from t0 to t1 (trapezoids)."""
    m = (t >= t0) & (t <= t1)
    if np.count_nonzero(m) < 2:
        raise SimError(f"no samples from {t0:.4g} to {t1:.4g} s")
    return float(np.trapezoid(i[m], t[m]) / (t[m][-1] - t[m][0]))


def split_rows(d: dict, names: list[str], t0: float, t1: float, vdd: float) -> dict:
    """Each block's mean current (A) and power (W), the whole supply's, and their difference."""
    rows = {}
    for n in names:
        key = f"i(v.xpll.vs_{n[1:]})"
        if key not in d:
            raise SimError(f"the run holds no vector {key}")
        i = mean_current(d["time"], d[key], t0, t1)
        rows[n] = {"ma": i * 1e3, "mw": i * vdd * 1e3}
    total = -mean_current(d["time"], d["i(vdd)"], t0, t1) * vdd * 1e3
    s = sum(r["mw"] for r in rows.values())
    return {"rows": rows, "sum_mw": s, "total_mw": total}


def _fix(x: float, digits: int) -> str:
    """x to `digits` decimals, with no minus sign on a figure that rounds to zero."""
    t = f"{x:.{digits}f}"
    return f"{0.0:.{digits}f}" if float(t) == 0 else t


def write_doc(path: Path, res: dict, meta: dict) -> None:
    """doc/power.md from split_rows' result and the run's facts."""
    s = res["sum_mw"]
    lines = [
        "# Power by block",
        "",
        f"Generated by benches/power_split.py (`make power`) from the run {meta['run']} of "
        f"{meta['date']}; not to be edited by hand.",
        "",
        f"The transistor loop at {meta['corner']} ({meta['vdd']:g} V, {meta['temp']:g} C), "
        f"N = 16, 4 GHz: code {meta['code']}, ICP code 1, started at the lock point (VCTRL "
        f"{meta['vctrl']:.4f} V) with REF {pll_bench.INITIAL_ERROR * 1e12:.0f} ps after FB, "
        f"CKOEN high from reference cycle {CKOEN_CYCLE}. Each block's mean supply current over "
        f"reference cycles {K0} to {CYCLES} ({meta['t0'] * 1e9:.1f} to {meta['t1'] * 1e9:.1f} ns), "
        "read from a copy of bora_pll with each instance's VDD on a 0 V source of its own. Over "
        f"that window the output read {meta['f_out'] / 1e9:.6f} GHz ({meta['ppm']:+.0f} ppm) and "
        f"FB - REF at the PFD {meta['err_ps']:+.2f} ps on average.",
        "",
        "| block | current (mA) | power (mW) | share | budget in the architecture (mW) |",
        "|---|---|---|---|---|",
    ]
    for n, (what, budget) in BLOCKS.items():
        if n not in res["rows"]:
            continue
        r = res["rows"][n]
        b = "none" if budget is None else f"{budget:g}"
        lines.append(f"| {what} | {_fix(r['ma'], 4)} | {_fix(r['mw'], 4)} | "
                     f"{_fix(100 * r['mw'] / s, 1)} % | {b} |")
    lines += [
        f"| **sum** | {s / meta['vdd']:.4f} | **{s:.3f}** | 100 % | 4.53 (4.8 with the logic) |",
        "",
        f"The same run's whole supply: {res['total_mw']:.3f} mW. The loop bench's figure: "
        f"{LOOP_MW} mW ({LOOP_RUN}); the sum here is {s - LOOP_MW:+.3f} mW "
        f"({100 * (s / LOOP_MW - 1):+.1f} %) from it.",
        "",
        "- The pump's current includes I_BCP, the reference current that its input diode draws "
        "from VDD and the bias sinks to VSS (about I_ring / 20).",
        "- The REF driver (two inverters from an ideal source) and the logic are not in the "
        "figures; the architecture's budget gives the logic 0.2 mW.",
        "- The specification's power row is the loop bench's figure (at most 12 mW at tt).",
        "",
    ]
    path.write_text("\n".join(lines))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--workdir", default=str(ROOT / "build" / "b2" / "power"))
    ap.add_argument("--code", type=int, default=None, help="the lock point's code (with --vctrl: "
                    "no search run)")
    ap.add_argument("--vctrl", type=float, default=None, help="the lock point's VCTRL (V)")
    ap.add_argument("--doc", default=None, help="write the table here (doc/power.md)")
    a = ap.parse_args()
    wd = Path(a.workdir).resolve()
    lv = wd / "levels"
    lv.mkdir(parents=True, exist_ok=True)
    text, names = split_pll((SPICE / "bora_pll.sp").read_text())
    (lv / "bora_pll.sp").write_text("* bora_pll, each instance on its own supply source "
                                    "(written by benches/power_split.py)\n" + text)
    setup = Setup.from_env(workdir=wd, corner=a.corner, level_dir=lv)
    loop_deck = pll_bench.loop_deck  # every loop deck of this run: the split supplies at VDD
    pll_bench.loop_deck = lambda *x, **k: with_supply_ic(loop_deck(*x, **k), names,
                                                         corner_value("vdd"))
    pll_bench.TSTEP = pll_bench.TSTEP_CORNER.get(setup.corner, pll_bench.TSTEP)
    vdd, temp = corner_value("vdd"), corner_value("temp")
    log(f"corner {setup.corner}, vdd {vdd} V, {temp} C; largest step {pll_bench.TSTEP}; "
        f"work folder {wd}")
    if (a.code is None) != (a.vctrl is None):
        raise SimError("--code and --vctrl go together")
    if a.code is None:
        lp = pll_bench.bands_for_lock(setup)
        code, vc = lp.code, lp.vc_lock
    else:
        code, vc = a.code, a.vctrl
        log(f"lock point given: code {code}, VCTRL {vc:.5f} V")
    t_fb = pll_bench.first_fb(setup, code, vc, 1)
    t_first = t_fb + pll_bench.INITIAL_ERROR
    tref = pll_bench.TREF
    t_end = t_first + (CYCLES + 0.25) * tref
    t_on = t_first + CKOEN_CYCLE * tref
    names_i = " ".join(f"i(v.xpll.vs_{n[1:]})" for n in names)
    ctrl = "\n".join([".control", f"tran {pll_bench.TSTEP} {t_end:.9g} uic",
                      f"write power.raw v(refd) v(fb) v(cko) v(xpll.vctrl) i(vdd) {names_i}",
                      "echo power_done = 1", ".endc"])
    build = lambda: set_ckoen(pll_bench.loop_deck(
        setup, "power by block", code, vc, pll_bench.ref_source(vdd, t_first), t_end, 1, None,
        t_first + 0.5 * tref, control=ctrl), t_on)
    folder, _ = pll_bench.run_loopdeck(setup, "power", build, ["power_done"])
    d = read_raw(setup.workdir / folder / "power.raw")
    t0, t1 = t_first + K0 * tref, t_first + CYCLES * tref
    res = split_rows(d, names, t0, t1, vdd)
    if abs(res["sum_mw"] - res["total_mw"]) > 1e-3 * res["total_mw"]:
        raise SimError(f"the blocks' sum {res['sum_mw']:.4f} mW is not the whole supply's "
                       f"{res['total_mw']:.4f} mW")
    t = d["time"]
    cko = measure.window(measure.crossings(t, d["v(cko)"], vdd / 2, "rise"), t0, t1, need=10)
    f_out = measure.frequency(cko)
    ref = measure.crossings(t, d["v(refd)"], vdd / 2, "rise")
    fb = measure.crossings(t, d["v(fb)"], vdd / 2, "rise")
    w_ref = ref[(ref > t0) & (ref < t1)]
    w_fb = fb[(fb > t0 - 0.5 * tref) & (fb < t1 + 0.5 * tref)]
    try:
        _, err = measure.phase_error(w_ref, w_fb)
    except measure.MeasureError as exc:
        raise SimError(f"FB and REF do not pair over the window: the loop is not locked: {exc}")
    meta = {"run": str(wd.relative_to(ROOT)) if wd.is_relative_to(ROOT) else str(wd),
            "date": datetime.date.today().isoformat(), "corner": setup.corner, "vdd": vdd,
            "temp": temp, "code": code, "vctrl": vc, "t0": t0, "t1": t1, "f_out": f_out,
            "ppm": (f_out / (pll_bench.N_LOCK * pll_bench.FREF) - 1) * 1e6,
            "err_ps": float(np.mean(err)) * 1e12}
    for n, (what, _) in BLOCKS.items():
        if n in res["rows"]:
            r = res["rows"][n]
            log(f"{what}: {r['ma']:.4f} mA, {r['mw']:.4f} mW")
    log(f"output {f_out / 1e9:.6f} GHz ({meta['ppm']:+.0f} ppm); FB - REF {meta['err_ps']:+.2f} ps")
    print(f"power_sum_mw = {res['sum_mw']:.6g}")
    print(f"power_total_mw = {res['total_mw']:.6g}")
    log(f"sum {res['sum_mw']:.3f} mW against the loop bench's {LOOP_MW} mW ({LOOP_RUN}): "
        f"{res['sum_mw'] - LOOP_MW:+.3f} mW")
    if a.doc:
        write_doc(Path(a.doc), res, meta)
        log(f"table written to {a.doc}")
    log(f"CPU time of the ngspice runs: {blocks_loop.cpu_seconds() / 60:.2f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
