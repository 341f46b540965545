#!/usr/bin/env python3
"""Filter check: the netlist's loop filter in the model at each corner's block measurements.

    filter_check.py [--corners tt,ss,ff] [--cells spice/bora_lf.sp]

R1, C1 and C2 are read from the filter's netlist, times each corner's rscale and cscale, and put
in place of the filter of model/corners/<corner>.json (the block measurements that `make corners`
wrote); the model then judges bandwidth and phase margin over every lock point and ICP code,
against the limits of signoff/bora.limits.toml. No simulation: a few CPU-seconds. Exits 0 when
all hold, 1 with "filter check failed" when a figure misses its limit, 2 when it cannot run.
"""

from __future__ import annotations

import argparse
import dataclasses
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bora.blocks_loop import LoopMeasError, filter_values  # noqa: E402
from bora.spice import LIMITS  # noqa: E402
from model import bora_model  # noqa: E402
from model.blocks import BlocksError, Filter, from_json  # noqa: E402

CORNERS = ("tt", "ss", "ff")
FAILED = "filter check failed"
# model figure: the specification's row that bounds it
ROWS = {"bw_min_mhz": "bandwidth_low", "bw_max_mhz": "bandwidth_high",
        "pm_min_deg": "phase_margin"}


def limits() -> dict[str, tuple[float | None, float | None]]:
    """(min, max) of each judged figure, from the locked limits."""
    with open(LIMITS, "rb") as fh:
        rows = {r["name"]: r for r in tomllib.load(fh).get("spec", [])}
    out = {}
    for fig, row in ROWS.items():
        if row not in rows:
            raise KeyError(f"row {row} is not in {LIMITS.name}")
        out[fig] = (rows[row].get("min"), rows[row].get("max"))
    return out


def judge(figs: dict, lim: dict) -> list[tuple[str, float, bool]]:
    """(figure, value, holds) for each judged figure."""
    out = []
    for fig, (lo, hi) in lim.items():
        v = float(figs[fig])
        ok = (lo is None or v >= lo) and (hi is None or v <= hi)
        out.append((fig, v, ok))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--cells", default=str(ROOT / "spice" / "bora_lf.sp"))
    a = ap.parse_args(argv)
    try:
        lim = limits()
        v = filter_values(Path(a.cells).read_text())
        print(f"# filter ({a.cells}): R1 {v['r1']:g} ohm, C1 {v['c1']:g} F, C2 {v['c2']:g} F "
              "before rscale and cscale", flush=True)
        results = []
        for c in a.corners.split(","):
            path = ROOT / "model" / "corners" / f"{c}.json"
            b = from_json(path)
            if b.corner != c:
                raise BlocksError(f"{path} holds corner {b.corner!r}")
            filt = Filter(v["r1"] * b.rscale, v["c1"] * b.cscale, v["c2"] * b.cscale)
            figs = bora_model.figures(dataclasses.replace(b, filt=filt), log=lambda *_: None)
            for fig, val, ok in judge(figs, lim):
                lo, hi = lim[fig]
                band = f"at least {lo:g}" if hi is None else (
                    f"at most {hi:g}" if lo is None else f"{lo:g} .. {hi:g}")
                print(f"{c} {fig} = {val:.4g}  {band}  {'holds' if ok else 'MISSES'}",
                      flush=True)
                results.append((c, fig, ok))
    except (OSError, KeyError, LoopMeasError, BlocksError, bora_model.ModelError) as exc:
        print(f"filter check could not run: {exc}", flush=True)
        return 2
    if not results:
        print("filter check: no checks were made")
        return 2
    bad = [f"{c} {fig}" for c, fig, ok in results if not ok]
    if bad:
        print(f"{FAILED}: {len(bad)} of {len(results)} figures miss ({', '.join(bad)})")
        return 1
    print(f"filter check: all {len(results)} figures hold at {a.corners}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
