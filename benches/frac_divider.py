#!/usr/bin/env python3
"""BORA's divider under a changing modulus: every FB period counts N(k).

    frac_divider.py [--corner tt] [--workdir DIR] [--temps -40] [--check]

At -40 and 125 C: bora_div alone on transistors, clocked at 1.1 times the ring's top through a
clock tree's last stages, FB into the PFD's input and a wire, P and EXT from a source that FB
clocks (20 ps edges) stepping through a seeded sequence of N(k) in 11..22 (coverage checked), its
changes at the update window's earliest and latest edge in turn. Prints '#' lines (the window,
the latency, each run's periods) and frac_miscounted: the FB periods, over both runs, whose
length in CLK cycles is not the N that the source registered one FB rise before the period's
start, or whose FB pulse does not swing fully.
"""

from __future__ import annotations

import argparse
import os
import sys
import resource
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bora import divfrac  # noqa: E402
from bora.spice import Setup, SimError, corner_name  # noqa: E402

TEMPS = (-40.0, 125.0)
MARGIN = 1.1
# The ring's top (code 15, VCTRL at VSS) at -40 and 125 C: the oscillator bench in the
# clean-clone CI run of commit 9097620 (build/ci/9097620/spec/osc; the bias page's table)
RING_TOP = {"tt": (6.89e9, 6.34e9), "ss": (6.15e9, 5.60e9), "ff": (7.63e9, 7.09e9)}
# The update window (page "bora_div: update window and latency of P and EXT"): P and EXT registered at FB rise k may change from
# EARLY after FB's rise to LATE_PERIODS VCO periods after it, and set the period from FB rise
# k + 1 to k + 2
EARLY = 20e-12
LATE_PERIODS = 7.5
LATENCY = 1
SEED = 7
TMAX = 5e-12            # largest step: 8 ps and more stopped on "timestep too small" (runs
                        # build/cost/tc8, tb10e-12), 6 ps and 2 ps gave the same counts
SETTLE = 2              # FB rises from rest before the first checked period
SETTLE_N = 11           # N while the divider settles
FAILED = "frac divider check failed"


def plan() -> tuple[list[int], list[bool]]:
    """The sequence (SETTLE + 1 periods at SETTLE_N, then divfrac.sequence of seed SEED) and the
    edge of each change after FB rise r: early and late in turn, the first checked change early."""
    seq = [SETTLE_N] * (SETTLE + 1) + divfrac.sequence(SEED)
    late = [(r - SETTLE) % 2 == 1 for r in range(len(seq))]
    return seq, late


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--temps", default=None, help="a comma list of temperatures (C), for a short "
                    "run; default -40,125")
    ap.add_argument("--check", action="store_true", help=f"exit 1 with '{FAILED}' when a period "
                    "is miscounted (an own test)")
    a = ap.parse_args()
    temps = TEMPS if a.temps is None else tuple(float(x) for x in a.temps.split(","))
    corner = a.corner or corner_name()
    if corner not in RING_TOP:
        raise SimError(f"no ring's top for corner {corner}")
    # under signoff its run folder (SIGNOFF_DIR), else build/frac_divider/<corner>
    wd = a.workdir or (None if os.environ.get("SIGNOFF_DIR") else
                       ROOT / "build" / "frac_divider" / corner)
    setup = Setup.from_env(workdir=wd, corner=corner, cells=divfrac.CELLS)
    seq, late = plan()
    checked = seq[SETTLE + 1:]
    cov = divfrac.coverage(checked, late[SETTLE:])
    print(f"# sequence (seed {SEED}, after {SETTLE + 1} periods at N = {SETTLE_N}): {checked}")
    print("# edges: " + "".join("L" if x else "E" for x in late[SETTLE:SETTLE + len(checked)]))
    if cov.missing:
        print("# the sequence lacks: " + "; ".join(cov.missing))
        print("the frac divider bench cannot run: the sequence does not cover every case")
        return 1
    print(f"# latency: P and EXT registered at FB rise k set the FB period from rise k + {LATENCY}"
          f" to k + {LATENCY + 1}")
    bad = 0
    for t in temps:
        if t not in TEMPS:
            raise SimError(f"no ring's top at {t:g} C (only at {TEMPS})")
        top = RING_TOP[corner][TEMPS.index(t)]
        f = MARGIN * top
        late_t = LATE_PERIODS / f
        tag = f"{int(t):+d}".replace("+", "p").replace("-", "m")
        print(f"# {t:+.0f} C: clock {f / 1e9:.3f} GHz (1.1 x the ring's top, {top / 1e9:.2f} GHz);"
              f" window {EARLY * 1e12:.0f} to {late_t * 1e12:.0f} ps after FB's rise "
              f"({EARLY * f:.2f} to {LATE_PERIODS:.1f} VCO periods)", flush=True)
        c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
        r = divfrac.run_seq(setup, f"seq_{tag}", seq, f, t, (EARLY, late_t), late, LATENCY,
                            settle=SETTLE, tmax=TMAX)
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (c1.ru_utime + c1.ru_stime) - (c0.ru_utime + c0.ru_stime)
        bad += len(r.bad)
        print(f"# {t:+.0f} C: {len(r.counts)} periods checked, {len(r.bad)} miscounted "
              f"({cpu:.0f} CPU-s); counts {r.counts}", flush=True)
        for x in r.reasons:
            print(f"#   {x}")
    print(f"frac_miscounted = {bad}")
    if a.check and bad:
        print(f"{FAILED}: {bad} periods miscounted")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
