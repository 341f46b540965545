#!/usr/bin/env python3
"""BORA's divider against the ring's highest frequency.

    divider_check.py [--corner tt] [--workdir DIR]

At -40, 40 and 125 C: the divider at 1.1 times the ring's highest frequency, N = 14..18.
Prints '#' lines and div_failures, the count of (temperature, N) pairs that failed.
"""

from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import osc_bench  # noqa: E402
from bora import divspeed, oscsim  # noqa: E402
from bora.spice import Setup, corner_value  # noqa: E402

TEMPS = (-40.0, 40.0, 125.0)
MARGIN = 1.1


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    setup = Setup.from_env(workdir=a.workdir or ROOT / "build" / "divider_check" / a.corner,
                           corner=a.corner, cells=["bora_vco_stage", "bora_vco_bias", "bora_cp",
                                                   "bora_div23", "bora_div23h", "bora_divlat"])
    vdd = corner_value("vdd")
    fails = 0
    for t in TEMPS:
        step = oscsim.Step(15, 0.0, vdd, osc_bench.CODE_SETTLE,
                           osc_bench.MEAS / osc_bench.f_floor(15))
        tag = f"{int(t):+d}".replace("+", "p").replace("-", "m")
        top = oscsim.run_steps(setup, f"top_{tag}", [step], t)[0].freq
        f = MARGIN * top
        res = divspeed.divides(setup, f=f, temp=t, name=f"divides_{tag}")
        for n, chk in sorted(res.items()):
            fails += 0 if chk.ok else 1
            print(f"# {t:+.0f} C: ring's highest {top / 1e9:.3f} GHz (code 15, VCTRL 0 V); "
                  f"divider at {f / 1e9:.3f} GHz, N {n}: "
                  + ("divides" if chk.ok else f"FAILS ({chk.reason})"))
    print(f"div_failures = {fails}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
