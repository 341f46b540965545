#!/usr/bin/env python3
"""BORA's cost run: CPU seconds of one ring run and of a slice of the loop.

    cost_bench.py [--corner tt] [--workdir DIR] [--ns 10]

Prints '#' lines and the two costs in CPU seconds per simulated nanosecond (the child
processes' user and system time).
"""

from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc_bench  # noqa: E402
import pll_bench  # noqa: E402
from bora import oscsim  # noqa: E402
from bora.spice import Setup, corner_value, run  # noqa: E402


def cpu_of(fn) -> float:
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    fn()
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--ns", type=float, default=10.0)
    ap.add_argument("--code", type=int, default=7)
    ap.add_argument("--tstep", default=None, help="the loop slice's largest step (default: the loop bench's)")
    a = ap.parse_args()
    setup = Setup.from_env(workdir=a.workdir or f"build/cost/{a.corner}", corner=a.corner)
    if a.tstep:
        pll_bench.TSTEP = a.tstep
    vdd = corner_value("vdd")
    # the ring: one stepped run as the oscillator bench makes them (bora.oscsim), VCTRL at 0.35 V
    step = oscsim.Step(a.code, 0.35 * vdd / 0.7, vdd, osc_bench.CODE_SETTLE,
                       a.ns * 1e-9 - osc_bench.CODE_SETTLE)
    ring = cpu_of(lambda: oscsim.run_steps(setup, "ring", [step], None))
    ref = f"Vref ref 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)"
    deck = pll_bench.loop_deck(setup, "cost slice", a.code, 0.35 * vdd / 0.7, ref, a.ns * 1e-9,
                               1, "loop.raw v(fb)", 0.5e-9)
    loop = cpu_of(lambda: run(setup, "loop", deck))
    print(f"# {a.ns:g} ns at {setup.corner}: ring {ring:.1f} CPU-s, loop {loop:.1f} CPU-s")
    print(f"ring_cpu_s_per_ns = {ring / a.ns:.4g}")
    print(f"loop_cpu_s_per_ns = {loop / a.ns:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
