"""Tuning curves of BORA's ring from the oscillator bench's band table (band_table.csv).

    python bora/oscplot.py build/dev/ring/osc_tt/band_table.csv doc/plots/vco_tuning_tt.png

Draws one panel per temperature; raises on a missing or malformed table.
"""

from __future__ import annotations

import csv
import sys
from pathlib import Path


def read_table(path: str | Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no band table at {path}")
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    need = {"temp_c", "code", "vctrl_v", "freq_ghz"}
    if not rows or not need <= set(rows[0]):
        raise ValueError(f"{path}: not a band table (needs columns {sorted(need)})")
    return rows


def plot(table: str | Path, out: str | Path, title: str = "") -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = read_table(table)
    temps = sorted({float(r["temp_c"]) for r in rows})
    fig, axes = plt.subplots(1, len(temps), figsize=(3.2 * len(temps), 3.4), sharey=True,
                             squeeze=False)
    for ax, t in zip(axes[0], temps):
        rr = [r for r in rows if float(r["temp_c"]) == t]
        for code in sorted({int(r["code"]) for r in rr}):
            pts = sorted((float(r["vctrl_v"]), float(r["freq_ghz"]))
                         for r in rr if int(r["code"]) == code)
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "-o", ms=2, lw=0.8,
                    color=plt.cm.viridis(code / 15))
        ax.axhspan(3.5, 4.5, color="0.9", zorder=0)
        ax.set_title(f"{t:+.0f} C", fontsize=9)
        ax.set_xlabel("VCTRL (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(lw=0.3)
    axes[0][0].set_ylabel("f (GHz), codes 0 (low) to 15", fontsize=8)
    if title:
        fig.suptitle(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=72)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: oscplot.py BAND_TABLE.csv OUT.png [TITLE]")
    plot(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "")
