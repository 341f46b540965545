#!/usr/bin/env python3
"""BORA's loop gain over N and ICP: Icp*R1*|Kvco|/N at N = 14..18, and the ICP ratios.

    loop_gain.py [--corner tt] [--temp T] [--workdir DIR]

Prints '#' lines and the figures gain_spread_pct (largest less smallest over their mean),
icp<code>_ratio and bw_icp<code>_mhz (the last an ESTIMATE from the loop's equations).
"""

from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import bias_noise  # noqa: E402
import osc_bench  # noqa: E402
from bora import oscsim  # noqa: E402
from bora.spice import Setup, corner_value  # noqa: E402
from bora.window import measure_window  # noqa: E402


DV = 0.010  # V: the VCTRL step either side of a lock point for its Kvco


filter_value = bias_noise.filter_value   # R1, C1 or C2 of spice/bora_lf.sp


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    setup = Setup.from_env(workdir=a.workdir or ROOT / "build" / "loop_gain" / a.corner,
                           corner=a.corner, cells=osc_bench.CELLS)
    vdd = corner_value("vdd")
    temp = corner_value("temp") if a.temp is None else a.temp
    r1 = filter_value("R1", "rscale") * corner_value("rscale")
    c1 = filter_value("C1", "cscale") * corner_value("cscale")
    c2 = filter_value("C2", "cscale") * corner_value("cscale")
    print(f"# corner {setup.corner}, {temp:g} C, VDD {vdd} V, R1 {r1:.0f} ohm")
    frag = osc_bench.window_fragment(vdd)
    icp = {}
    for code in range(4):
        w = measure_window(setup, frag, code, name=f"window_icp{code}", temp=temp)
        icp[code] = (w.iup[1], w.idn[1], w)
        print(f"# ICP {code}: window {w.a:.3f} .. {w.b:.3f} V; at mid-window I_up "
              f"{w.iup[1] * 1e6:.2f} uA, I_dn {w.idn[1] * 1e6:.2f} uA")
    for code in range(4):
        ku = icp[code][0] / icp[1][0]
        kd = icp[code][1] / icp[1][1]
        print(f"# ICP {code}: k = {ku:.3f} (UP), {kd:.3f} (DN); the design's {(20 + code) / 24:.3f}")
        print(f"icp{code}_ratio = {0.5 * (ku + kd):.4f}")
    r = osc_bench.one_temperature(setup, vdd, temp, print)
    # Kvco at each lock point from its own steps, 10 mV either side: the band's three-point fit
    # over the whole window misses its curvature there
    steps = []
    for n, c, v, f, p in r["pushing"]:
        per = 1.0 / (0.85 * f)
        for k, dv in enumerate((-DV, DV)):
            steps.append(oscsim.Step(c, v + dv, vdd, osc_bench.CODE_SETTLE if k == 0
                                     else osc_bench.V_SETTLE * per, osc_bench.MEAS * 2 * per))
    tag = f"{int(temp):+d}".replace("+", "p").replace("-", "m")
    kres = oscsim.run_steps(setup, f"kvco_{tag}", steps, temp)
    gains = []
    for i, (n, c, v, f, p) in enumerate(r["pushing"]):
        kvco = (kres[2 * i + 1].freq - kres[2 * i].freq) / (2 * DV)  # Hz/V
        i_bcp = r["vpre"][c][1]
        wc = i_bcp * r1 * abs(kvco) / n   # rad/s, at k = 1
        gains.append((n, wc))
        print(f"# N {n}: code {c}, VCTRL {v:.3f} V, Kvco {kvco / 1e9:+.3f} GHz/V, I_BCP "
              f"{i_bcp * 1e6:.1f} uA: Icp*R1*|Kvco|/N = {wc:.4g} rad/s, "
              f"fc = {wc / (2 * math.pi) / 1e6:.2f} MHz")
    # the closed loop at N = 16 at each ICP code, from the loop's equations (bias_noise.loop_L:
    # the filter's impedance, the PFD's sampling delay), with this lock point's Kvco and I_BCP
    i = [x[0] for x in r["pushing"]].index(16)
    c16 = r["pushing"][i][1]
    kvco16 = (kres[2 * i + 1].freq - kres[2 * i].freq) / (2 * DV)
    for code in range(4):
        k = 0.5 * (icp[code][0] / icp[1][0] + icp[code][1] / icp[1][1])
        lf = bias_noise.loop_figures(k * r["vpre"][c16][1], kvco16, r1, c1, c2)
        print(f"# N 16, ICP {code} (k {k:.3f}): -3 dB bandwidth {lf['bw'] / 1e6:.2f} MHz, "
              f"phase margin {lf['pm']:.1f} deg (ESTIMATE from the loop's equations)")
        print(f"bw_icp{code}_mhz = {lf['bw'] / 1e6:.3f}")
    g = np.array([x for _, x in gains])
    spread = (g.max() - g.min()) / g.mean() * 100
    print(f"# crossover over N = 14..18: {g.min() / 2 / math.pi / 1e6:.2f} to "
          f"{g.max() / 2 / math.pi / 1e6:.2f} MHz")
    print(f"gain_spread_pct = {spread:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
