#!/usr/bin/env python3
"""The divider's count under a changing modulus, as built and retimed: draws doc/plots/div_counts.png.

    doc/div_count_plot.py [--asbuilt build/f1] [--retimed build/n2]

Reads each run's checks.txt (written by bora.divfrac.run_seq) and plots, for each FB period, its
count in CLK cycles less the N it should have. Generated figure; the runs are named on it.
"""

from __future__ import annotations

import argparse
import re
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read(path: Path) -> tuple[list[int], list[int]]:
    text = (path / "checks.txt").read_text()
    exp = [int(x) for x in re.search(r"expected \[(.*)\]", text).group(1).split(",")]
    cnt = [int(x) for x in re.search(r"counts +\[(.*)\]", text).group(1).split(",")]
    return exp, cnt


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--asbuilt", default="build/f1")
    ap.add_argument("--retimed", default="build/n2")
    a = ap.parse_args()
    runs = [(f"{a.asbuilt}/half", "as built, change 0.5 VCO periods after FB"),
            (f"{a.asbuilt}/t250", "as built, 1 period"),
            (f"{a.asbuilt}/t500", "as built, 2 periods"),
            (f"{a.asbuilt}/t1000", "as built, 4 periods"),
            (f"{a.retimed}/early", "retimed, 15 ps (latency one FB period)"),
            (f"{a.retimed}/late", "retimed, 7.6 periods (latency one FB period)")]
    fig, axes = plt.subplots(len(runs), 1, figsize=(7.5, 9), sharex=True)
    for ax, (run, label) in zip(axes, runs):
        exp, cnt = read(ROOT / run)
        err = [c - e for c, e in zip(cnt, exp)]
        ax.bar(range(len(err)), err, color="tab:red")
        ax.plot([k for k, x in enumerate(err) if not x], [0] * err.count(0), "o",
                color="tab:green", ms=3)
        ax.axhline(0, color="k", lw=0.6)
        ax.set_ylim(-16, 11)
        ax.set_ylabel("count - N")
        ax.set_title(f"{label} ({run})", fontsize=8)
        for k, e in enumerate(exp):
            ax.text(k, 7.5, str(e), ha="center", fontsize=6,
                    color="tab:blue" if e < 16 else "k")
    axes[-1].set_xlabel("FB period (N above it; blue: EXT high; green dot: counted right)")
    fig.suptitle("bora_div at tt, 25 C, 4 GHz: FB periods under a changing N "
                 "(doc/div_count_plot.py)", fontsize=9)
    fig.tight_layout()
    out = ROOT / "doc" / "plots" / "div_counts.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
