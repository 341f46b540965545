#!/usr/bin/env python3
"""Settling bench: the sequencer's waits B and S0 from a transistor transient.

    settle_bench.py --corner ss|ff [--workdir DIR] [--power-ns 500] [--event-ns 300]

Prints '#' lines and settle_b_ns, settle_s0_ns; writes settle_<corner>.csv in the run folder.
A failed run or a measure that cannot be made raises (non-zero exit). Its deck, events and bands
are described in doc/measurements.md, "Settling bench".
"""

from __future__ import annotations

import argparse
import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bora.measure import MeasureError, crossings  # noqa: E402
from bora.spice import Setup, SimError, corner_value, read_raw, run  # noqa: E402

CELLS = ["bora_vco_stage", "bora_vco_bias", "bora_cp", "bora_lf"]
TMAX = 2e-12          # s: largest time step (about 125 points a 4 GHz period)
T_EN = 2e-9           # s: EN and PRE rise here (centre of their step)
RAMP = 100e-12        # s: each input's move from one level to the next (tanh)
EVENT = 300e-9        # s: length of each trim-step event (default; --event-ns)
POWER = 500e-9        # s: length of each power-up event (default; --power-ns): at ss the
                      # power-up with the filter at VSS was still 0.5 mV from its end after 300 ns
                      # (build/dev/settle/ss/pwr0, first run, 2026-12-20)
AVG = 2e-9            # s: centred averaging window for the voltages and the frequency
FINAL_NS = 20.0       # ns: the final value is the mean over the event's last 20 ns
BAND_V = 1e-3         # V: band of VPRE, VCTRL and the R1-C1 node about their final values
BAND_F = 1e-3         # relative: band of the ring's frequency about its final value
GRID = 0.1e-9         # s: the grid on which the averages are read
BUDGET = {"B": 200.0, "S0": 500.0}   # ns: the lock-time budget
CODES = (7, 8, 0)     # TRIM during (a), (b), (c)
NODES = {"vpre": "v(vpre)", "vctrl": "v(vctrl)", "nz": "v(xlf.nz)"}


def tanh_source(name: str, node: str, levels: list[float], times: list[float]) -> str:
    """A behavioural source at levels[0], moving to levels[k] along a tanh step centred at
    times[k-1] (time constant RAMP/4: from one level to the next in about RAMP)."""
    expr = f"{levels[0]:.6g}"
    for k in range(1, len(levels)):
        dv = levels[k] - levels[k - 1]
        if dv:
            expr += f" + {dv:.6g}*0.5*(1+tanh((time-{times[k - 1]:.6g})/{RAMP / 4:.3g}))"
    return f"B{name} {node} 0 V = {expr}"


def deck(setup: Setup, vdd: float, codes: tuple[int, ...], power: float, event: float,
         filter_at_vdd: bool, title: str) -> tuple[str, list[float], float]:
    """The deck of one run: EN and PRE rise at T_EN with TRIM = codes[0]; the trim code moves to
    codes[k] at T_EN + power + (k - 1) * event. Returns the deck, the events' start times and
    the stop time."""
    starts = [T_EN] + [T_EN + power + k * event for k in range(len(codes) - 1)]
    t_stop = starts[-1] + (power if len(codes) == 1 else event)
    lines = [f"* BORA settling bench: {title}", setup.preamble(["bora_vco"]).rstrip(),
             f"Vdd VDD 0 {vdd}",
             tanh_source("en", "EN", [0.0, vdd], [T_EN]),
             tanh_source("pre", "PRE", [0.0, vdd], [T_EN])]
    ics = [f"v(VDD)={vdd}"]
    for bit in (3, 2, 1, 0):
        lv = [vdd if (c >> bit) & 1 else 0.0 for c in codes]
        lines.append(tanh_source(f"tr{bit}", f"TRIM{bit}", lv, starts[1:]))
        ics.append(f"v(TRIM{bit})={lv[0]:.6g}")
    lines += [
        "Xosc VDD 0 EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL OUT IBCP VPRE bora_vco",
        # the pump enabled, both pulses off, ICP1 ICP0 = 0 1 (the reset code): the real load on IBCP
        "Xcp VDD 0 0 0 0 VDD 0 VDD IBCP VCTRL bora_cp",
        "Xlf VDD 0 VCTRL PRE VPRE bora_lf",
        "Cout OUT 0 3f",          # the divider's first 2/3 cell and the output buffer
        "Cw_VCTRL VCTRL 0 {cwire*cscale}",
        "Cw_IBCP IBCP 0 {cwire*cscale}",
        "Cw_VPRE VPRE 0 {cwire*cscale}",
        # 1 Tohm from every node to ground (note "Oscillator runs: the operating point met a singular matrix at ff, 125 C", note "Loop run stopped on "timestep too small"")
        ".option rshunt=1e12",
    ]
    # a ring at rest with every node equal would start only through numerical noise: one node
    # of the ring starts high (the oscillator bench does the same)
    ics.append(f"v(Xosc.n2)={vdd}")
    v_f = vdd if filter_at_vdd else 0.0
    ics += [f"v(VCTRL)={v_f}", f"v(Xlf.nz)={v_f}"]
    lines.append(".ic " + " ".join(ics))
    vecs = "v(out) v(vctrl) v(vpre) v(xlf.nz) v(en) i(vdd)"
    lines += [".control", "set num_threads=1", f"save {vecs}",
              f"tran {TMAX:g} {t_stop:.6g} 0 {TMAX:g} uic",
              f"write settle.raw {vecs}", "echo settle_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", starts, t_stop


def centred_mean(t: np.ndarray, v: np.ndarray, grid: np.ndarray, win: float) -> np.ndarray:
    """The mean of v over [g - win/2, g + win/2] for each g of the grid (trapezoidal integral on
    ngspice's uneven time points); the grid must keep half a window inside the waveform."""
    if grid[0] - win / 2 < t[0] or grid[-1] + win / 2 > t[-1]:
        raise SimError("averaging window reaches outside the waveform")
    cum = np.concatenate([[0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))])
    return (np.interp(grid + win / 2, t, cum) - np.interp(grid - win / 2, t, cum)) / win


def centred_freq(edges: np.ndarray, grid: np.ndarray, win: float) -> np.ndarray:
    """The ring's mean frequency over [g - win/2, g + win/2]: the phase (in cycles) runs through
    k at the k-th rising edge, linearly between edges; NaN where the window leaves the edges."""
    k = np.arange(edges.size, dtype=float)
    lo, hi = grid - win / 2, grid + win / 2
    f = (np.interp(hi, edges, k) - np.interp(lo, edges, k)) / win
    f[(lo < edges[0]) | (hi > edges[-1])] = np.nan
    return f


def settle_time(grid: np.ndarray, y: np.ndarray, t0: float, t1: float, band: float,
                rel: bool, label: str) -> tuple[float, float, float]:
    """(settling time after t0 in ns, final value, last-window drift) of y over [t0, t1): the
    last time y lies outside final +- band (band x final if rel). NaN samples (no ring yet)
    count as outside. Raises if the event has not settled by its end."""
    # only averages whose window ends inside the event (the next event's step stays out)
    m = (grid >= t0) & (grid + AVG / 2 <= t1)
    g, v = grid[m], y[m]
    fin_m = g >= t1 - FINAL_NS * 1e-9
    pre_m = (g >= t1 - 2 * FINAL_NS * 1e-9) & ~fin_m
    if np.isnan(v[fin_m | pre_m]).any():
        raise SimError(f"{label}: no value over the event's last {2 * FINAL_NS:g} ns "
                       "(the ring does not run)")
    final = float(np.mean(v[fin_m]))
    drift = float(np.mean(v[pre_m])) - final
    b = band * abs(final) if rel else band
    if abs(drift) > b / 2:
        raise SimError(f"{label}: not settled within the event: the mean of the last "
                       f"{FINAL_NS:g} ns ({final:.6g}) differs by {drift:.3g} from the "
                       f"{FINAL_NS:g} ns before (more than half the band {b:.3g}); "
                       "lengthen the event")
    out = np.isnan(v) | (np.abs(v - final) > b)
    idx = np.flatnonzero(out)
    t_s = 0.0 if idx.size == 0 else float(g[min(idx[-1] + 1, g.size - 1)] - t0)
    return t_s * 1e9, final, drift


def measure_run(setup: Setup, name: str, vdd: float, starts: list[float], t_stop: float,
                labels: list[str]) -> list[dict]:
    """The settling times of each event of one run."""
    raw = read_raw(setup.workdir / name / "settle.raw")
    for key in ("time", "v(out)", *NODES.values()):
        if key not in raw:
            raise SimError(f"{name}: settle.raw has no vector {key}")
    t = raw["time"]
    if t[-1] < t_stop * (1 - 1e-6):
        raise SimError(f"{name}: the transient ended at {t[-1]:.4g} s, before {t_stop:.4g} s")
    grid = np.arange(AVG, min(t[-1], t_stop) - AVG / 2 - GRID / 2, GRID)
    avg = {k: centred_mean(t, raw[v], grid, AVG) for k, v in NODES.items()}
    try:
        edges = crossings(t, raw["v(out)"], 0.5 * vdd, "rise")
    except MeasureError as exc:
        raise SimError(f"{name}: the ring does not run: {exc}") from exc
    if edges.size < 10:
        raise SimError(f"{name}: only {edges.size} rising edges of OUT; the ring does not run")
    freq = centred_freq(edges, grid, AVG)
    rows = []
    for k, (t0, lab) in enumerate(zip(starts, labels)):
        t1 = starts[k + 1] if k + 1 < len(starts) else t_stop
        t1 = min(t1, grid[-1] + GRID / 2)
        row = {"run": name, "event": lab, "t_start_ns": t0 * 1e9}
        for q, y in avg.items():
            ts, fin, dr = settle_time(grid, y, t0, t1, BAND_V, False, f"{name} {lab} {q}")
            row[f"{q}_ns"], row[f"{q}_final_v"], row[f"{q}_drift_v"] = ts, fin, dr
        # the frequency's last average ends at the event's last edge: the phase between that
        # edge and the next one would carry the next event's step into this one
        before = edges[edges < t1]
        t1_f = min(t1, before[-1]) if before.size else t1
        ts, fin, dr = settle_time(grid, freq, t0, t1_f, BAND_F, True, f"{name} {lab} freq")
        row["freq_ns"], row["freq_final_ghz"], row["freq_drift_pct"] = ts, fin / 1e9, 100 * dr / fin
        first = edges[edges >= t0]
        row["first_edge_ns"] = (first[0] - t0) * 1e9 if first.size else float("nan")
        rows.append(row)
    return rows


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="ss", help="corner outside signoff (ss, ff; tt for work)")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--event-ns", type=float, default=EVENT * 1e9,
                    help="length of each trim-step event in ns (fixed; default 300)")
    ap.add_argument("--power-ns", type=float, default=POWER * 1e9,
                    help="length of each power-up event in ns (fixed; default 500)")
    args = ap.parse_args(argv)
    under = bool(os.environ.get("SIGNOFF_HEADER"))
    wd = args.workdir or (None if under else ROOT / "build" / "dev" / "settle" / args.corner)
    setup = Setup.from_env(workdir=wd, corner=None if under else args.corner, cells=CELLS)
    vdd = corner_value("vdd")
    event, power = args.event_ns * 1e-9, args.power_ns * 1e-9
    for v, opt in ((event, "--event-ns"), (power, "--power-ns")):
        if not 4 * FINAL_NS * 1e-9 < v <= 2e-6:
            raise SimError(f"{opt} {v * 1e9:g}: give {4 * FINAL_NS:g} to 2000 ns")
    print(f"# settle bench, corner {setup.corner}, VDD {vdd:g} V, power-up events "
          f"{power * 1e9:g} ns, trim-step events {event * 1e9:g} ns, "
          f"step {TMAX * 1e12:g} ps (trap, uic); run folder {setup.workdir}", flush=True)

    rows = []
    for name, codes, at_vdd, labels in (
            ("main", CODES, True, ["power-up (filter at VDD)", "trim 7->8", "trim 8->0"]),
            ("pwr0", CODES[:1], False, ["power-up (filter at VSS)"])):
        text, starts, t_stop = deck(setup, vdd, codes, power, event, at_vdd,
                                    f"{name}, {setup.corner}")
        run(setup, name, text, expect=["settle_done"])
        rows += measure_run(setup, name, vdd, starts, t_stop, labels)

    print(f"# bands: VPRE, VCTRL, R1-C1 node within {BAND_V * 1e3:g} mV of final; frequency "
          f"within {BAND_F * 100:g} % of final (final = mean of the last {FINAL_NS:g} ns; "
          f"{AVG * 1e9:g} ns centred averages); times in ns from the event's input step")
    print("# event                      VPRE   VCTRL   R1-C1    freq   final f GHz  VPRE V  "
          "first edge")
    for r in rows:
        print(f"# {r['event']:<25} {r['vpre_ns']:7.1f} {r['vctrl_ns']:7.1f} {r['nz_ns']:7.1f} "
              f"{r['freq_ns']:7.1f}   {r['freq_final_ghz']:8.4f}   {r['vpre_final_v']:.4f}  "
              f"{r['first_edge_ns']:6.2f}")
    pwr = [r for r in rows if r["event"].startswith("power-up")]
    trims = [r for r in rows if r["event"].startswith("trim")]
    b = max(max(r["vpre_ns"], r["vctrl_ns"], r["freq_ns"]) for r in pwr)
    s0 = max(max(r["vctrl_ns"], r["nz_ns"], r["freq_ns"]) for r in trims)
    nz_pwr = max(r["nz_ns"] for r in pwr)
    if nz_pwr > b + s0:
        print(f"# the R1-C1 node settles {nz_pwr:.1f} ns after EN, later than B + S0 = "
              f"{b + s0:.1f} ns: C1 still moves during the first count")
    for key, val in (("B", b), ("S0", s0)):
        verdict = "inside" if val <= BUDGET[key] else "OUTSIDE"
        print(f"# {key} = {val:.1f} ns against the budget of {BUDGET[key]:g} ns: {verdict} "
              "the lock-time budget")
    path = setup.workdir / f"settle_{setup.corner}.csv"
    with open(path, "w", newline="") as fh:
        w = csv.DictWriter(fh, fieldnames=["corner", *rows[0].keys()])
        w.writeheader()
        for r in rows:
            w.writerow({"corner": setup.corner, **{k: (f"{v:.6g}" if isinstance(v, float) else v)
                                                   for k, v in r.items()}})
    print(f"# table: {path}")
    print(f"settle_b_ns = {b:.1f}")
    print(f"settle_s0_ns = {s0:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
