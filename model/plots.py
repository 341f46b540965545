"""Closed-loop response and phase noise by source, from the model.

    python -m model.plots [--corners model/corners] [--out doc/plots]

Writes closed_loop.png and phase_noise_<corner>.png (N = 14 to 18), closed_loop_frac.png (the
fractional targets too) and phase_noise_frac_<corner>.png (the fractional worst, the modulator's
quantisation included) from model/corners/<corner>.json.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bora_model  # noqa: E402
from model.blocks import from_json  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "C0", "ss": "C3", "ff": "C2"}



def closed_loop(plt, res: dict, key: str, label, legend: int, title: str, size: int, path: Path,
                ncol: int = 1) -> None:
    """Each corner's narrowest and widest |H| from res[corner][key], 3 and 8 MHz dotted."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for c in CORNERS:
        h = res[c][key]
        for name, ls in (("narrowest", "--"), ("widest", "-")):
            ax.semilogx(h["f"], 20 * np.log10(h[name]), ls, color=COLOURS[c], lw=1,
                        label=label(c, name))
    ax.axhline(-3, color="0.5", lw=0.6)
    for x in (3e6, 8e6):
        ax.axvline(x, color="0.7", lw=0.6, ls=":")
    ax.set_ylim(-30, 6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_title(title, fontsize=size)
    ax.legend(fontsize=legend, ncol=ncol)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def phase_noise(plt, pn: dict, shares: dict, total_ps: float, title: str, size: int,
                path: Path) -> None:
    """L(f) of each source in pn and their sum, each labelled with its rms share."""
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for name, v in pn.items():
        if name != "f":
            ax.semilogx(pn["f"], v, lw=1, label=f"{name} {shares[name]:.2f} ps")
    tot = 10 * np.log10(sum(10 ** (v / 10) for k, v in pn.items() if k != "f"))
    ax.semilogx(pn["f"], tot, "k", lw=1.4, label=f"total {total_ps:.2f} ps rms")
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(title, fontsize=size)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)

def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=str(ROOT / "model" / "corners"))
    ap.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    res, runs = {}, {}
    for c in CORNERS:
        path = Path(a.corners) / f"{c}.json"
        b = from_json(path)
        res[c] = bora_model.figures(b, log=lambda s: None)
        runs[c] = path.name
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)

    closed_loop(plt, res, "h", lambda c, name: f"{c} {name}", 7,
                "BORA closed-loop response (model), every N, lock point and ICP code", 9,
                out / "closed_loop.png", ncol=3)
    worst = max(CORNERS, key=lambda c: res[c]["rj_rms_ps"])
    phase_noise(plt, res[worst]["pn"], res[worst]["shares"], res[worst]["rj_rms_ps"],
                f"BORA phase noise by source, {worst}, ESTIMATE (model; reference noiseless)", 9,
                out / f"phase_noise_{worst}.png")
    closed_loop(plt, res, "h_frac", lambda c, name: f"{c} {name}, {res[c]['h_frac'][name + '_at']}",
                6, "BORA closed-loop response (model), N = 14 to 18 and the fractional targets", 9,
                out / "closed_loop_frac.png")
    worst = max(CORNERS, key=lambda c: res[c]["frac_rj_rms_ps"])
    phase_noise(plt, res[worst]["frac_pn"], res[worst]["frac_shares"],
                res[worst]["frac_rj_rms_ps"],
                f"BORA fractional phase noise by source, {worst}, target "
                f"{res[worst]['frac_worst'][0].ratio:.6f} (model ESTIMATE, no folding)", 8,
                out / f"phase_noise_frac_{worst}.png")
    for c in CORNERS:
        i = res[c]["integer_rows"]
        print(f"# {c}: bw {i['bw_min_mhz']:.2f} to {i['bw_max_mhz']:.2f} MHz at N = 14..18, "
              f"{res[c]['bw_min_mhz']:.2f} to {res[c]['bw_max_mhz']:.2f} MHz with the "
              f"fractional targets; rj {res[c]['rj_rms_ps']:.2f} ps ESTIMATE, fractional "
              f"{res[c]['frac_rj_rms_ps']:.2f} ps at target {res[c]['frac_worst'][0]} "
              f"({runs[c]})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
