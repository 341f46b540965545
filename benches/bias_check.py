#!/usr/bin/env python3
"""Bias check: the ring bias's 1:3 copies and supply compensation, DC, at tt, ss and ff.

    bias_check.py [--corners tt,ss,ff] [--wscale 1] [--workdir DIR]

One operating point a supply step at each corner's N = 16 lock point. Prints one line a corner
and check, then a summary; exits 0 when all hold, 1 with "bias check failed" when one does not,
and 2 (without that text) when a run cannot be made.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bora.mismatch import logical_lines, split  # noqa: E402
from bora.mismatch import units as mm_units  # noqa: E402
from bora.spice import Setup, SimError, corners, run  # noqa: E402

CORNERS = ("tt", "ss", "ff")
CELLS = ["bora_vco_stage", "bora_vco_bias"]
FAILED = "bias check failed"

# N = 16 lock point at the corner's own temperature and supply: (code, VCTRL in V), from the
# release run's model bench (build/lead/rel, 2026-12-21); VCTRL is held this far below VDD
LOCK = {"tt": (7, 0.3486), "ss": (9, 0.3421), "ff": (6, 0.3916)}

PUSH = (0.98, 1.0, 1.02)   # VDD steps: the slope over the outer two, as the pushing runs take it;
                           # the copies at the middle one
OUT_MID = 0.5              # a stage's output at VDD/2, its switching point, where its current
                           # sets the delay
OUT_NEAR = (0.375, 0.625)  # OUT at VDD/2 -+ VDD/8: the copy's drain dependence (printed only)

# ---- check 1: the copies, stage / stack ----
COPY = 1.0 / 3.0           # each stage's starving stack: a third of the bias's diode stack
# +-10 %: twice the mirrors' own drain dependence near the switching point: OUT moved VDD/8 from
# VDD/2 moves a stage's copy by up to 5.1 % (PMOS at ss; build/bias_check/ss, 2026-12-22)
COPY_TOL = 0.10

# ---- check 2: the starving current's supply slope S = (dI/I)/(dVDD/VDD), VCTRL held to VDD ----
# The share cancels the ring's ~1/VDD slope: pushing = S - a, a being the ring's own slope at a
# fixed starving current. a = S - pushing at each lock point: this check's S (build/bias_check,
# 2026-12-22: 1.038, 1.029, 1.107) less the DC pushing of the release run's model bench
# (build/lead/rel: -0.087, +0.067, -0.164 %/%)
A_RING = {"tt": 1.125, "ss": 0.962, "ff": 1.270}
PUSH_LIMIT = 0.5           # %/%: the pushing row's limit
# one share for all corners (S moves by under 0.08 between them): from the steepest ring's a
# less the limit to the flattest's plus it, every corner's pushing stays within the limit
SLOPE_BAND = (max(A_RING.values()) - PUSH_LIMIT, min(A_RING.values()) + PUSH_LIMIT)



def units(device: str) -> int:
    """The unit count (m) of a device of the bias netlist; ngspice's ids is one unit's."""
    for line in logical_lines((ROOT / "spice" / "bora_vco_bias.sp").read_text()):
        if line.split()[0].lower() == device:
            return mm_units(line, split(line)[1])[0]
    raise SystemExit(f"bias check: no device {device} in spice/bora_vco_bias.sp")


# device currents (A) read at each step; the stage copies are Xsn (IN high) and Xsp (IN low)
PROBES = {"ivn": f"{units('ndn1')}*@n.xb.ndn1[ids]",   # bias: VN diode stack, all its units
          "ivp": f"{units('ndp1')}*@n.xb.ndp1[ids]",   # bias: VP diode stack, all its units
          "irs": "@r.xb.rs[i]",       # bias: the VDD share Rs
          "isn": "@n.xsn.nsn1[ids]",  # stage: starving NMOS stack, OUT at VDD/2
          "isp": "@n.xsp.nsp1[ids]"}  # stage: starving PMOS stack, OUT at VDD/2
NEAR = {f"isn{k}": f"@n.xsn{k}.nsn1[ids]" for k in range(2)} | \
       {f"isp{k}": f"@n.xsp{k}.nsp1[ids]" for k in range(2)}


@dataclass(frozen=True)
class Check:
    corner: str
    name: str
    value: float
    lo: float
    hi: float
    what: str

    @property
    def ok(self) -> bool:
        return math.isfinite(self.value) and self.lo <= self.value <= self.hi

    def line(self) -> str:
        return (f"{self.corner} {self.name} = {self.value:.4f}  band {self.lo:.4f} .. "
                f"{self.hi:.4f}  {'holds' if self.ok else 'OUTSIDE'}  ({self.what})")


def deck(setup: Setup, vdd: float, code: int, vctrl: float) -> str:
    """The bias at `code`, VCTRL held vdd - vctrl below VDD, IBCP 0.3 V under VDD, and stage
    copies on its VN and VP with OUT held at fractions of VDD; one op at each VDD of PUSH."""
    bits = " ".join("VDD" if (code >> b) & 1 else "0" for b in (3, 2, 1, 0))
    lines = ["* BORA ring bias check", setup.preamble().rstrip(),
             f"Vsup VDD 0 {vdd:.6g}",
             f"Vct VDD VCTRL {vdd - vctrl:.6g}",
             # IBCP: the pump's diode-connected input sits about 0.3 V below VDD
             "Vib IBCP ibx -0.3", "Eib ibx 0 VDD 0 1",
             f"Xb VDD 0 VDD {bits} VCTRL VP VN IBCP VPRE bora_vco_bias"]
    for tag, frac in [("", OUT_MID)] + [(str(k), f) for k, f in enumerate(OUT_NEAR)]:
        lines += [f"Xsn{tag} VDD 0 VDD on{tag} VP VN bora_vco_stage",
                  f"Eon{tag} on{tag} 0 VDD 0 {frac:g}",
                  f"Xsp{tag} VDD 0 0 op{tag} VP VN bora_vco_stage",
                  f"Eop{tag} op{tag} 0 VDD 0 {frac:g}"]
    lines += [".control", "set num_threads=1"]
    for k, x in enumerate(PUSH):
        lines += [f"alter Vsup dc = {vdd * x:.6g}", "op"]
        for name, vec in (PROBES | NEAR).items():
            lines += [f"let {name}_{k} = {vec}", f"print {name}_{k}"]
    lines += ["echo bias_check_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def expected_names() -> list[str]:
    return [f"{n}_{k}" for k in range(len(PUSH)) for n in (PROBES | NEAR)] + ["bias_check_done"]


def parse(out: dict) -> list[dict]:
    """The run's figures as one dict of magnitudes (A) a VDD step; SimError if one is missing,
    not finite or zero."""
    steps = []
    for k in range(len(PUSH)):
        step = {}
        for name in PROBES | NEAR:
            key = f"{name}_{k}"
            if key not in out:
                raise SimError(f"the run printed no {key}")
            v = abs(float(out[key]))
            if not math.isfinite(v) or v == 0.0:
                raise SimError(f"{key} = {out[key]}: no current")
            step[name] = v
        steps.append(step)
    return steps


def slope(lo: float, mid: float, hi: float) -> float:
    """(dI/I)/(dVDD/VDD), centred, over the steps of PUSH."""
    return (hi - lo) / mid / (PUSH[-1] - PUSH[0])


def judge(corner: str, steps: list[dict]) -> list[Check]:
    m = steps[PUSH.index(1.0)]
    lo_c, hi_c = COPY * (1 - COPY_TOL), COPY * (1 + COPY_TOL)
    near_n = max(abs(m[f"isn{k}"] / m["isn"] - 1) for k in range(2)) * 100
    near_p = max(abs(m[f"isp{k}"] / m["isp"] - 1) for k in range(2)) * 100
    s = slope(*(st["ivn"] for st in steps))
    return [
        Check(corner, "nmos_copy", m["isn"] / m["ivn"], lo_c, hi_c,
              f"stage {m['isn'] * 1e3:.4f} mA / VN stack {m['ivn'] * 1e3:.4f} mA; "
              f"{near_n:.1f} % at VDD/2 -+ VDD/8"),
        Check(corner, "pmos_copy", m["isp"] / m["ivp"], lo_c, hi_c,
              f"stage {m['isp'] * 1e3:.4f} mA / VP stack {m['ivp'] * 1e3:.4f} mA; "
              f"{near_p:.1f} % at VDD/2 -+ VDD/8"),
        Check(corner, "supply_slope", s, *SLOPE_BAND,
              f"VN stack at VDD x {PUSH[0]:g} .. {PUSH[-1]:g}; Rs {m['irs'] * 1e3:.4f} mA of "
              f"{m['ivn'] * 1e3:.4f} mA"),
    ]


def summary(checks: list[Check]) -> tuple[list[str], int]:
    """The closing line and the exit code: 0 when every check holds, 1 when one does not, 2
    when there is nothing to judge."""
    if not checks:
        return ["bias check: no checks were made"], 2
    bad = [c for c in checks if not c.ok]
    if bad:
        return [f"{FAILED}: {len(bad)} of {len(checks)} checks outside their bands ("
                + ", ".join(f"{c.corner} {c.name}" for c in bad) + ")"], 1
    where = ", ".join(dict.fromkeys(c.corner for c in checks))
    return [f"bias check: all {len(checks)} checks hold at {where}"], 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--wscale", type=float, default=1.0)
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args(argv)
    # a plain command: each corner's header is its own, never a signoff run's
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        os.environ.pop(key, None)
    base = Path(a.workdir) if a.workdir else ROOT / "build" / "bias_check"
    table = corners()
    checks = []
    try:
        for corner in a.corners.split(","):
            if corner not in LOCK or corner not in table:
                raise SimError(f"corner {corner}: no lock point or no corner entry")
            tag = corner if a.wscale == 1 else f"{corner}_wscale_{a.wscale:g}"
            setup = Setup.from_env(workdir=base / tag, corner=corner, cells=CELLS,
                                   params=None if a.wscale == 1 else {"wscale": a.wscale})
            code, vctrl = LOCK[corner]
            vdd = float(table[corner]["vdd"])
            print(f"# {corner}: {table[corner]['temp']} C, VDD {vdd:g} V, code {code}, "
                  f"VCTRL {vctrl:.4f} V, wscale {a.wscale:g}, run {setup.workdir / 'op'}",
                  flush=True)
            out = run(setup, "op", deck(setup, vdd, code, vctrl), expect=expected_names())
            for c in judge(corner, parse(out)):
                print(c.line(), flush=True)
                checks.append(c)
    except (SimError, OSError) as exc:
        print(f"bias check could not run: {exc}", flush=True)
        return 2
    lines, rc = summary(checks)
    for ln in lines:
        print(ln)
    return rc


if __name__ == "__main__":
    sys.exit(main())
