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

    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for c in CORNERS:
        h = res[c]["h"]
        for name, ls in (("narrowest", "--"), ("widest", "-")):
            ax.semilogx(h["f"], 20 * np.log10(h[name]), ls, color=COLOURS[c], lw=1,
                        label=f"{c} {name}")
    ax.axhline(-3, color="0.5", lw=0.6)
    for x in (3e6, 8e6):
        ax.axvline(x, color="0.7", lw=0.6, ls=":")
    ax.set_ylim(-30, 6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_title("BORA closed-loop response (model), every N, lock point and ICP code", fontsize=9)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(out / "closed_loop.png", dpi=90)
    plt.close(fig)

    worst = max(CORNERS, key=lambda c: res[c]["rj_rms_ps"])
    pn = res[worst]["pn"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for name, v in pn.items():
        if name != "f":
            ax.semilogx(pn["f"], v, lw=1,
                        label=f"{name} {res[worst]['shares'][name]:.2f} ps")
    tot = 10 * np.log10(sum(10 ** (v / 10) for k, v in pn.items() if k != "f"))
    ax.semilogx(pn["f"], tot, "k", lw=1.4,
                label=f"total {res[worst]['rj_rms_ps']:.2f} ps rms")
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"BORA phase noise by source, {worst}, ESTIMATE (model; reference noiseless)",
                 fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / f"phase_noise_{worst}.png", dpi=90)
    plt.close(fig)
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for c in CORNERS:
        h = res[c]["h_frac"]
        for name, ls in (("narrowest", "--"), ("widest", "-")):
            ax.semilogx(h["f"], 20 * np.log10(h[name]), ls, color=COLOURS[c], lw=1,
                        label=f"{c} {name}, {h[name + '_at']}")
    ax.axhline(-3, color="0.5", lw=0.6)
    for x in (3e6, 8e6):
        ax.axvline(x, color="0.7", lw=0.6, ls=":")
    ax.set_ylim(-30, 6)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("|H| (dB)")
    ax.set_title("BORA closed-loop response (model), N = 14 to 18 and the fractional targets",
                 fontsize=9)
    ax.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(out / "closed_loop_frac.png", dpi=90)
    plt.close(fig)

    worst = max(CORNERS, key=lambda c: res[c]["frac_rj_rms_ps"])
    pn = res[worst]["frac_pn"]
    fig, ax = plt.subplots(figsize=(6.4, 4.0))
    for name, v in pn.items():
        if name != "f":
            ax.semilogx(pn["f"], v, lw=1,
                        label=f"{name} {res[worst]['frac_shares'][name]:.2f} ps")
    tot = 10 * np.log10(sum(10 ** (v / 10) for k, v in pn.items() if k != "f"))
    ax.semilogx(pn["f"], tot, "k", lw=1.4,
                label=f"total {res[worst]['frac_rj_rms_ps']:.2f} ps rms")
    ax.set_ylim(-170, -60)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"BORA fractional phase noise by source, {worst}, target "
                 f"{res[worst]['frac_worst'][0].ratio:.6f} (model ESTIMATE, no folding)",
                 fontsize=8)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / f"phase_noise_frac_{worst}.png", dpi=90)
    plt.close(fig)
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
