#!/usr/bin/env python3
"""Tuning sweep: the ring's frequency and Kvco against VCTRL, every code, one temperature.

    tuning_sweep.py [--corner tt] [--temp 40] [--every 1] [--workdir DIR] [--plot PNG]
    tuning_sweep.py --replot CSV --plot PNG --window A B
"""

from __future__ import annotations

import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import osc_bench  # noqa: E402
from bora import blocks_loop, oscsim  # noqa: E402
from bora.oscsim import Step  # noqa: E402
from bora.spice import Setup, SimError, corner_value  # noqa: E402

POINTS = 11          # VCTRL points across the window, ends included
CELLS = ["bora_vco_stage", "bora_vco_bias", "bora_cp"]


def log(msg: str) -> None:
    print("# " + msg, flush=True)


def sweep_steps(a: float, b: float, vdd: float, codes, points: int = POINTS) -> list[Step]:
    """Steps through `codes`, each at `points` VCTRL from a to b; step lengths as the
    oscillator bench's band table (a code's first step waits for the code, the others for VCTRL)."""
    if not (points >= 3 and b > a):
        raise ValueError(f"need at least 3 points over a window a < b (got {points}, {a}, {b})")
    steps = []
    for c in codes:
        per = 1.0 / osc_bench.f_floor(c)
        for k, v in enumerate(np.linspace(a, b, points)):
            settle = osc_bench.CODE_SETTLE if k == 0 else osc_bench.V_SETTLE * per
            steps.append(Step(c, round(float(v), 6), vdd, settle, osc_bench.MEAS * per))
    return steps


def kvco(v: np.ndarray, f: np.ndarray) -> np.ndarray:
    """df/dVCTRL at each point (Hz/V): second-order differences inside, one sided at the ends."""
    v, f = np.asarray(v, float), np.asarray(f, float)
    if v.ndim != 1 or v.size != f.size or v.size < 3 or np.any(np.diff(v) <= 0):
        raise ValueError("kvco needs three or more points at increasing VCTRL")
    return np.gradient(f, v, edge_order=2)


def rows_of(results) -> list[dict]:
    """The CSV rows (code, VCTRL, frequency, Kvco, supply current) of a sweep's results."""
    out = []
    for c in sorted({r.step.code for r in results}):
        rr = sorted((r for r in results if r.step.code == c), key=lambda r: r.step.vctrl)
        v = np.array([r.step.vctrl for r in rr])
        f = np.array([r.freq for r in rr])
        for r, k in zip(rr, kvco(v, f)):
            out.append({"code": c, "vctrl_v": f"{r.step.vctrl:.4f}",
                        "freq_ghz": f"{r.freq / 1e9:.5f}", "kvco_ghz_per_v": f"{k / 1e9:.4f}",
                        "idd_ma": f"{r.idd * 1e3:.4f}"})
    return out


def read_rows(path: str | Path) -> list[dict]:
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    need = {"code", "vctrl_v", "freq_ghz", "kvco_ghz_per_v"}
    if not rows or not need <= set(rows[0]):
        raise ValueError(f"{path}: not a tuning sweep table (needs {sorted(need)})")
    return rows


def plot(rows: list[dict], out: str | Path, title: str, window: tuple[float, float]) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(1, 2, figsize=(8.0, 3.4))
    for c in sorted({int(r["code"]) for r in rows}):
        rr = [r for r in rows if int(r["code"]) == c]
        v = [float(r["vctrl_v"]) for r in rr]
        col = plt.cm.viridis(c / 15)
        ax[0].plot(v, [float(r["freq_ghz"]) for r in rr], "-o", ms=2, lw=0.8, color=col)
        ax[1].plot(v, [float(r["kvco_ghz_per_v"]) for r in rr], "-o", ms=2, lw=0.8, color=col)
    ax[0].axhspan(3.5, 4.5, color="0.9", zorder=0)
    ax[0].set_ylabel("f (GHz), codes 0 (low) to 15", fontsize=8)
    ax[1].set_ylabel("Kvco (GHz/V)", fontsize=8)
    for a_ in ax:
        a_.set_xlabel(f"VCTRL (V), control window {window[0]:.3f} to {window[1]:.3f} V",
                      fontsize=8)
        a_.tick_params(labelsize=7)
        a_.grid(lw=0.3)
    fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=72)
    plt.close(fig)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=40.0)
    ap.add_argument("--workdir", default=str(ROOT / "build" / "b2" / "tuning"))
    ap.add_argument("--every", type=int, default=1, help="every this many codes (1 or 2)")
    ap.add_argument("--points", type=int, default=POINTS)
    ap.add_argument("--plot", default=None, help="draw the PNG here")
    ap.add_argument("--replot", default=None, help="draw from this CSV only, no runs "
                    "(needs --window A B)")
    ap.add_argument("--window", type=float, nargs=2, default=None,
                    help="with --replot: the control window the CSV was swept over")
    a = ap.parse_args()
    title = (f"BORA ring at {a.corner}, {a.temp:+.0f} C: frequency and Kvco across the control "
             "window")
    if a.replot:
        if not (a.plot and a.window):
            raise SystemExit("--replot needs --plot and --window")
        plot(read_rows(a.replot), a.plot, title, tuple(a.window))
        return 0
    setup = Setup.from_env(workdir=a.workdir, corner=a.corner, cells=CELLS)
    vdd = corner_value("vdd")
    log(f"corner {setup.corner}, vdd {vdd} V, {a.temp:+.0f} C; work folder {setup.workdir}")
    w = osc_bench.window_at(setup, vdd, a.temp, osc_bench.temp_tag(a.temp),
                            lambda m: print(m, flush=True))
    codes = range(0, 16, a.every)
    steps = sweep_steps(w.a, w.b, vdd, codes, a.points)
    log(f"{len(steps)} steps, {sum(s.length for s in steps) * 1e9:.1f} ns of transient")
    res = oscsim.run_steps(setup, f"sweep_{osc_bench.temp_tag(a.temp)}", steps, a.temp)
    rows = rows_of(res)
    path = setup.workdir / f"tuning_{setup.corner}.csv"
    with open(path, "w", newline="") as fh:
        wr = csv.DictWriter(fh, fieldnames=list(rows[0]))
        wr.writeheader()
        wr.writerows(rows)
    log(f"table written to {path}")
    for c in codes:
        k = [float(r["kvco_ghz_per_v"]) for r in rows if r["code"] == c]
        f = [float(r["freq_ghz"]) for r in rows if r["code"] == c]
        log(f"code {c:2d}: {f[0]:.3f} .. {f[-1]:.3f} GHz; Kvco {k[0]:.2f} at the window's low "
            f"end, {k[len(k) // 2]:.2f} mid, {k[-1]:.2f} GHz/V at its high end")
    if a.plot:
        plot(rows, a.plot, title, (w.a, w.b))
        log(f"plot written to {a.plot}")
    log(f"CPU time of the ngspice runs: {blocks_loop.cpu_seconds() / 60:.2f} minutes")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
