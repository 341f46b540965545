#!/usr/bin/env python3
"""Model and loop benches: the blocks measured at the corner and the phase-domain model (no
--loop); with --loop, the loop's blocks, the transistor loop at N = 16 and the model's step
response beside it."""

from __future__ import annotations

import argparse
import csv
import dataclasses
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc_bench  # noqa: E402
from bora import measure, oscsim, search  # noqa: E402
from bora.blocks_loop import BandError  # noqa: E402
from bora.pfd import clock_driver, measure_frac  # noqa: E402
from bora.spice import (FIGURE, LEAF_CELLS, Setup, SimError, corner_value, read_raw,  # noqa: E402
                        run)
from bora.modelbench import FIGURES, measure_blocks, measure_loop_parts, model_figures  # noqa: E402
from model.blocks import Blocks, check, to_json  # noqa: E402
from model.bora_model import ModelError, step_response  # noqa: E402
from model.loopsim import BandFit  # noqa: E402

FREF = 250e6
TREF = 1.0 / FREF
N_LOCK = 16
P_BITS = {14: (0, 1, 1, 0, 1), 15: (0, 1, 1, 1, 1), 16: (0, 0, 0, 0, 0),
          17: (0, 0, 0, 1, 0), 18: (0, 0, 1, 0, 0)}  # P3 P2 P1 P0 EXT
STEP_PS = 25.0
FLAT_PS = 0.5
FLAT_CYCLES = 20
CHECK_FIRST = 5    # the first check, at this REF edge: LKW over the edges so far (CKOEN); the
# ring runs' lock point has the buffer running, and the ring ran 50 ppm slow at it with CKOEN low
# (build/exp/ckoen), so the sooner the gate opens the less the loop drifts before it
CHECK_EVERY = 10   # then every this many reference cycles
CHECK_LAST = 100   # the last check: the step comes after it whether settled or not (141
# cycles at most, about 17 CPU-minutes at tt, under the 20 minutes that one ngspice run may take)
AFTER_CYCLES = 40  # the step response recorded
TSTEP = "4p"  # largest transient step: 62 points a 4 GHz period, above the tool notes' 50 for
# frequency; a 2 ps step cost twice the CPU (build/dev/lead/cost2p, cost4p), and with either step
# the loop at tt came flat within 0.5 ps (ngspice's own checks, build/dev/lead/tr/t2 at 2 ps,
# cycle 100; t3 at 4 ps, cycle 130)
STEP_LADDER = ("4p", "3p")  # a transistor run that stops on "timestep too small" sends the
# whole loop part (lock point, first edges, from VPRE, loop) to 3 ps: the ring at a 4 ps step runs
# 0.26 % slower than at 3 ps at ff (build/lead/rs), so a lock point read at one step is off at
# another. No further: at ff 2.5 ps stopped too, and 2 ps would pass the bench's time-out
# (note "Loop bench: the loop run stopped at a REF edge")
# first step by corner: a stopped ngspice run voids the bench under signoff; tt's loop at 4 ps
# stops at 39.39 ns and ff's at 4.86 ns, its first REF edge (build/lead/ci2/spec/loop/tt, ff);
# driver decks with the 80 ps REF edge stopped in 7 of 16 start phases at 4 ps and none at 3 ps
# (note "Loop bench: a small deck that stops as the loop does at ff"), so ss starts at 3 ps too
TSTEP_CORNER = {"tt": "3p", "ss": "3p", "ff": "3p"}
T_START = 1e-9  # from rest, the first nanosecond is the supply's and the bias's start
METHOD = "trap"  # integration; outside signoff --method gear serves mixed behavioural runs
INITIAL_ERROR = 10e-12  # REF's first source edge after FB's regular edge: the run from VPRE
START_ERROR = 5e-12  # REF's first edge after FB's at the PFD (the REF driver's delay in the run
# from VPRE taken out): the phase error that the loop from its lock point starts with
REF_EDGE = 80e-12  # ideal REF source's 10-90 % edge into the REF driver (bench fixture): at
# ff the loop stopped at a REF edge with 20 and 40 ps (note "Loop bench: the loop run stopped at a
# REF edge")


def log(msg: str) -> None:
    print("# " + msg, flush=True)


def note(msg: str) -> None:
    """A comment line from the block measurements and the model, '#' once."""
    print(msg if msg.startswith("#") else "# " + msg, flush=True)


def bits(code: int, width: int) -> list[int]:
    return [(code >> b) & 1 for b in reversed(range(width))]


def level(x: int, vdd: float) -> str:
    return f"{vdd if x else 0.0:g}"


def cpu_minutes() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru.ru_utime + ru.ru_stime) / 60


class StepStop(SimError):
    """A transient stopped on "timestep too small"."""


SUFFIX = ""  # run folders' suffix: the largest step of a rerun


def run_loopdeck(setup: Setup, name: str, build, expect=None,
                 on_line=None) -> tuple[str, dict]:
    """run() of the deck that build() makes, in folder name + SUFFIX. Returns (folder, its
    printed values); raises StepStop on a stop on "timestep too small", SimError otherwise."""
    folder = name + SUFFIX
    try:
        return folder, run(setup, folder, build(), expect=expect or (), on_line=on_line)
    except SimError as exc:
        if "Timestep too small" in str(exc):
            raise StepStop(str(exc)) from exc
        raise


def _ps(step: str) -> float:
    return float(step.rstrip("p"))


# ---------------------------------------------------------------- ring runs (bands, lock point)

def pwl_steps(values: list[float], hold: float, t0: float = 0.0, t_edge: float = 20e-12) -> str:
    """A PWL staircase: values[k] from t0 + k*hold on (values[0] from 0), each change taking
    t_edge."""
    pts = [(0.0, values[0])]
    for k in range(1, len(values)):
        tk = t0 + k * hold
        pts += [(tk, values[k - 1]), (tk + t_edge, values[k])]
    pts.append((t0 + len(values) * hold, values[-1]))
    return " ".join(f"{a:.9g} {b:.6g}" for a, b in pts)


@dataclass
class RingSteps:
    freq: list[float]     # Hz, OUT in each step
    delay: float          # s, OUT's rise to FB's rise (the divider), median after `start`


def ring_steps(setup: Setup, name: str, code: int, vctrl: list[float],
               hold: float = 3.5e-9, settle: float = 0.8e-9, start: float = 6.0e-9,
               tol: float = 2e-3, n_div: int = N_LOCK) -> RingSteps:
    """One transient of the ring at one trim code with the loads it has in the loop (divider at
    N = n_div, output buffer enabled into 20 fF, pump enabled with both switches open), from
    rest; VCTRL steps every `hold` after `start`. Frequency of OUT from interpolated crossings after
    `settle`, and the divider's delay. Raises SimError if a step has not settled (its halves
    differ by more than tol)."""
    vdd = corner_value("vdd")
    n = len(vctrl)
    p3, p2, p1, p0, ext = P_BITS[n_div]
    deck = [f"BORA loop bench: ring steps ({name})", setup.preamble(["bora_vco", "bora_div"])]
    deck.append(f"Vdd vdd 0 {vdd}")
    deck.append(f"Ven en 0 {vdd}")
    for k, b in enumerate(bits(code, 4)):
        deck.append(f"Vt{3 - k} t{3 - k} 0 {level(b, vdd)}")
    deck.append(f"Vvc vctrl 0 PWL({pwl_steps(vctrl, hold, start)})")
    deck.append("Xvco vdd 0 en t3 t2 t1 t0 vctrl out ibcp vpre bora_vco")
    pins = " ".join("vdd" if b else "0" for b in (p3, p2, p1, p0, ext))
    deck.append(f"Xdiv vdd 0 out {pins} fb bora_div")
    deck.append("Xbuf vdd 0 out vdd en cko bora_buf")
    deck.append("Ccl cko 0 {20f*cscale}")
    deck.append("Xcp vdd 0 0 0 0 vdd 0 vdd ibcp vctrl bora_cp")  # ICP = 1, UP = DN = OFS = 0
    for net in ("out", "ibcp", "vpre", "fb"):
        deck.append(f"Cw_{net} {net} 0 {{cwire*cscale}}")
    deck.append(f".ic v(vdd)={vdd}")  # started from rest (uic): the supply's nodes at VDD
    deck.append(".control")
    deck.append(f"tran {TSTEP} {start + n * hold:.6g} uic")
    deck.append("write ring.raw v(out) v(fb)")
    deck.append(".endc")
    deck.append(".end")
    folder, _ = run_loopdeck(setup, name, lambda: "\n".join(deck) + "\n")
    d = read_raw(setup.workdir / folder / "ring.raw")
    edges = measure.crossings(d["time"], d["v(out)"], vdd / 2, "rise")
    fbe = measure.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
    fw = fbe[fbe > start]
    dl = [x - edges[edges < x][-1] for x in fw if np.any(edges < x)]
    if not dl:
        raise SimError(f"{name}: no FB edge to time the divider by")
    out = RingSteps([], float(np.median(dl)))
    for k in range(n):
        t0, t1 = start + k * hold + settle, start + (k + 1) * hold
        e = measure.window(edges, t0, t1, need=5)
        f = measure.frequency(e)
        h = len(e) // 2
        f_a, f_b = measure.frequency(e[:h + 1]), measure.frequency(e[h:])
        if abs(f_a / f_b - 1) > tol:
            raise SimError(f"{name}: step {k} has not settled: {f_a / 1e9:.4f} then "
                           f"{f_b / 1e9:.4f} GHz")
        out.freq.append(f)
    return out


@dataclass
class LockPoint:
    code: int                 # the search's code
    vpre: float               # V, that code's VPRE
    vc_lock: float            # V, VCTRL of lock with the loop's loads
    bands: list               # oscsim.StepResult of the band run, every code
    vc_ring: list[float]      # V, the first loaded ring run's VCTRL points (30 mV apart)
    f_ring: list[float]       # Hz, the ring there
    div_delay: float          # s, OUT's rise to FB's rise at the lock point


def bands_for_lock(setup: Setup, blocks: Blocks | None = None, n: int = N_LOCK,
                   at_code: int | None = None, fine: bool = True) -> LockPoint:
    """The code that the search takes for N = n (the frequencies at each code's VPRE), or
    at_code if given, its VPRE, and the VCTRL of lock at that code with the loop's loads. The
    search and VPRE are the block measurements' when `blocks` is given (the bands and search
    point at the corner's own temperature and supply), else a ring run of every code here.
    The VCTRL of lock comes from ring runs at +-30 mV, then (if `fine`) at +-6 mV about the
    first's read; without `fine`, from the parabola through the first's three points (the
    loop bench's run with the filter held reads it in the loop's context next). Raises
    SimError if the code does not reach N x FREF."""
    vdd = corner_value("vdd")
    target = n * FREF
    res: list = []
    if blocks is not None:
        own = [s for s in blocks.searches
               if abs(s.temp - blocks.temp) < 1e-6 and abs(s.vdd - blocks.vdd) < 1e-6]
        if not own:
            raise SimError("the block measurements hold no search point at the corner's own "
                           "temperature and supply")
        found, trail = search.search(lambda c: own[0].f_vpre[c], n)
        code = found if at_code is None else at_code
        vpre = {code: blocks.bands[code].vpre}
        bc = blocks.bands[code]
        vc0 = BandFit(bc).vctrl_of(target, float(bc.vctrl[0]), float(bc.vctrl[-1]))
        if vc0 is None:
            raise SimError(f"code {code} does not reach {target / 1e9:g} GHz across its band")
    else:
        pts = [x * vdd / 0.7 for x in (0.25, 0.35, 0.45)]
        steps = []
        for c in range(16):
            per = 1.0 / osc_bench.f_floor(c)
            for k, v in enumerate(pts):
                settle = osc_bench.CODE_SETTLE if k == 0 else osc_bench.V_SETTLE * per
                steps.append(oscsim.Step(c, v, vdd, settle, osc_bench.MEAS * per))
        res = oscsim.run_steps(setup, "ring_codes", steps, None)
        bands, vpre = {}, {}
        for c in range(16):
            rc = [r for r in res if r.step.code == c]
            bands[c] = oscsim.Band(c, np.array([r.step.vctrl for r in rc]),
                                   np.array([r.freq for r in rc]))
            vpre[c] = oscsim.vpre_fixed_point(rc)[0]
            log(f"code {c:2d}: VPRE {vpre[c]:.4f} V, {bands[c].at(vpre[c]) / 1e9:.4f} GHz there")
        found, trail = search.search(lambda c: bands[c].at(vpre[c]), n)
        code = found if at_code is None else at_code
        vc0 = bands[code].vctrl_for(target)
    log("search (code, count): " + ", ".join(f"({c}, {k})" for c, k in trail)
        + f" -> code {found}" + ("" if at_code is None else f"; code {code} taken"))
    vcs = [round(vc0 + d, 5) for d in (-0.03, 0.0, 0.03)]
    ring = None
    for name in ("ring_vctrl", "ring_vctrl_fine") if fine else ("ring_vctrl",):
        rs = ring_steps(setup, name, code, vcs, n_div=n)
        ring = ring or (list(vcs), list(rs.freq))
        for v, f in zip(vcs, rs.freq):
            log(f"{name}: code {code} VCTRL {v:.5f} V: {f / 1e9:.5f} GHz")
        f_arr = np.array(rs.freq)
        if not (f_arr.min() <= target <= f_arr.max()):
            raise SimError(f"code {code} does not reach {target / 1e9:.3f} GHz over VCTRL "
                           f"{vcs[0]}..{vcs[-1]} V with the loop's loads")
        if fine:
            order = np.argsort(f_arr)
            vc_lock = float(np.interp(target, f_arr[order], np.array(vcs)[order]))
        else:
            vc_lock = oscsim.Band(code, np.array(vcs), f_arr).vctrl_for(target)
        delay = rs.delay
        vcs = [round(vc_lock + d, 5) for d in (-0.006, 0.0, 0.006)]
    log(f"lock point: code {code}, VCTRL {vc_lock:.5f} V; VPRE {vpre[code]:.5f} V; divider "
        f"delay {delay * 1e12:.1f} ps")
    return LockPoint(code, vpre[code], vc_lock, res, ring[0], ring[1], delay)


# ---------------------------------------------------------------- the loop

def ref_source(vdd: float, t_first: float) -> str:
    """REF's ideal source at node ref: 50 % duty, rising edges at t_first + k*TREF (k >= 0), low
    before; every edge after the node stp is raised comes STEP_PS later. A smooth source (a tanh
    of a sine, 10-90 % in about REF_EDGE) sets no breakpoints, and stp is a DC source that the run
    alters mid-period. (Two PULSE sources stopped the loop more often: note "Loop bench: the loop
    run stopped at a REF edge".)"""
    k = TREF / (2 * np.pi * REF_EDGE) * 2.2  # sharpness for a REF_EDGE edge
    ph = f"(time-{t_first:.9g}-{STEP_PS * 1e-12:.3g}*v(stp))"
    return "\n".join([
        "Vstp stp 0 0",
        f"Bref ref 0 V = time < {t_first - TREF / 4:.9g} ? 0 : "
        f"{vdd / 2:.6g}*(1+tanh({k:.4g}*sin({2 * np.pi / TREF:.9g}*{ph})))"])


def loop_deck(setup: Setup, title: str, code: int, vc0: float, ref_src: str, t_stop: float,
              icp: int, save: str | None, t_cpen: float | None = None,
              control: str | None = None, pre_until: float | None = None,
              hold_until: float | None = None, n: int = N_LOCK) -> str:
    """The loop deck. REF's ideal source (ref_src, node ref) reaches the PFD through a clock
    driver (node refd); the pump is enabled at t_cpen (never, if None); PRE is high until
    pre_until (never, if None) and falls then, as the sequencer closes the loop; CKOEN rises
    once the run raises the DC source vckon, at the time (in 100 ns) that vtck holds. The
    filter's capacitors start at vc0, and a bench hold keeps VCTRL and the R1-C1 node there
    until hold_until (none, if None). The REF driver takes its supply from vddb, so that
    i(vdd) is the loop's own."""
    vdd = corner_value("vdd")
    p3, p2, p1, p0, ext = P_BITS[n]
    deck = [f"BORA loop bench: the loop at N = {n} ({title})",
            setup.preamble(["bora_vco", "bora_div", "bora_pll"])]
    deck.append(f"Vdd vdd 0 {vdd}")
    deck.append(f"Vddb vddb 0 {vdd}")
    deck.append(ref_src)
    deck.append(clock_driver("dr", "ref", "refd", vdd="vddb"))
    # the logic's static outputs, each through a 100 ohm driver
    i1, i0 = bits(icp, 2)
    t3, t2, t1, t0 = bits(code, 4)
    for nm, b in (("en", 1), ("t3", t3), ("t2", t2), ("t1", t1),
                  ("t0", t0), ("i1", i1), ("i0", i0), ("p3", p3), ("p2", p2), ("p1", p1),
                  ("p0", p0), ("ext", ext)):
        deck.append(f"V{nm} {nm}_d 0 {level(b, vdd)}")
        deck.append(f"R{nm} {nm}_d {nm} 100")
    if t_cpen is None:
        deck.append("Vcpen cpen_d 0 0")
    else:
        deck.append(f"Vcpen cpen_d 0 PWL(0 0 {t_cpen:.6g} 0 {t_cpen + 20e-12:.6g} {vdd})")
    deck.append("Rcpen cpen_d cpen 100")
    if pre_until is None:
        deck.append("Vpre pre_d 0 0")
    else:
        deck.append(f"Vpre pre_d 0 PWL(0 {vdd} {pre_until:.6g} {vdd} "
                    f"{pre_until + 20e-12:.6g} 0)")
    deck.append("Rpre pre_d pre 100")
    # CKOEN: a 100 ps step, through 100 ohm as the logic's other outputs; the run sets its time
    # in v(tck) (100 ns units) and then raises v(ckon). (A node held at 1e6 V, the time in ns of
    # a step that never comes, failed the first time point: note "Loop bench: the first time
    # point failed"; after a 20 ps step the next REF edge stopped the run at ff, note "Loop
    # bench: the run stopped at ff at the first REF edge after CKOEN rose".)
    deck.append("Vtck tck 0 0")
    deck.append("Vckon ckon 0 0")
    deck.append(f"Bcki ckoen_d 0 V = v(ckon)*{vdd / 2:.6g}*(1+tanh(max(-20,min(20,"
                "(time*1e7-v(tck))*4000))))")
    deck.append("Rckoen ckoen_d ckoen 100")
    deck.append("Xpll vdd 0 refd en t3 t2 t1 t0 pre cpen i1 i0 0 p3 p2 p1 p0 ext ckoen fb cko lkw "
                "bora_pll")
    deck.append("Ccl cko 0 {20f*cscale}")   # the clock tree's input
    deck.append("Clkw lkw 0 {0.5f*cscale}")  # the logic's sampling flip-flop
    deck.append(f".ic v(vdd)={vdd} v(vddb)={vdd} v(xpll.vctrl)={vc0:.5f} "
                f"v(xpll.xlf.nz)={vc0:.5f}")
    if hold_until is not None:
        # bench hold: 10 ohm to vc0 on each filter node, let go along a tanh; the bias's start
        # from rest kicked VCTRL 0.6 mV up through the pump (note "Loop bench: the start from
        # rest kicked VCTRL")
        for net in ("xpll.vctrl", "xpll.xlf.nz"):
            deck.append(f"Bhold_{net.split('.')[-1]} {net} 0 I = {HOLD_G:g}*(v({net})-{vc0:.5f})"
                        f"*0.5*(1-tanh((time-{hold_until:.9g})/{HOLD_EDGE:.3g}))")
    # 1 Tohm from every node to ground (0.7 pA at most), and breakpoints closer than 10 fs merged:
    # mixed behavioural runs stopped on 'timestep too small' without them
    # (note 'Loop run stopped on "timestep too small"')
    deck.append(".option rshunt=1e12 minbreak=1e-14")
    if METHOD != "trap":
        deck.append(f".option method={METHOD}")
    if control is None:
        deck.append(".control")
        deck.append(f"tran {TSTEP} {t_stop:.6g} uic")
        deck.append(f"write {save}")
        deck.append(".endc")
    else:
        deck.append(control)
    deck.append(".end")
    return "\n".join(deck) + "\n"


FB_FIRST_PERIODS = 4    # first FB edges: the first run's length in reference periods (the
# third regular edge came at 13.2 ns at tt and 15.7 ns at ss: build/l3/tt, ss/first_fb_long)
FB_LAST_PERIODS = 6     # the run that follows when the first holds no regular edge
HOLD_G = 0.1       # S: the bench hold's conductance (43 ps with C2, 0.7 ns with C1)
HELD_CYCLES = 10   # the lock point's held-loop run: reference cycles from REF's first edge (about
# 13 ns from rest), so that it ends near 53 ns
HELD_MEAS = 5      # its last FB periods, read for the frequency: a copy of the loop deck held at
# tt read 4.000082, 4.000064 and 4.000043 GHz over 20-40, 40-60 and 30-60 ns, within 10 ppm
# (11 uV of VCTRL) of each other (run by hand, 2026-12-23)
HOLD_EDGE = 25e-12  # s: the hold's tanh time constant as it lets go
FB_REGULAR = 0.05  # an FB period this near the reference's is regular (the search's band is within
# 2 % of N x FREF); 20 % took an edge of the ring's start at ss, 4.73 ns before the next
# (build/lead/sim/loop_ss/from_vpre)


def first_fb(setup: Setup, code: int, vc0: float, icp: int, pre: bool = False,
             name: str = "first_fb", hold: bool = False, n: int = N_LOCK) -> float:
    """The first regular FB edge from rest, with REF held low and the pump off (PRE high
    throughout if `pre`, the filter held at vc0 throughout if `hold`): the loop run's start is
    the same up to there. The edge taken is the first that begins two periods each within
    FB_REGULAR of the reference's. The first run stops after FB_FIRST_PERIODS reference
    periods, and a run to FB_LAST_PERIODS follows only if it holds no such edge. Raises
    SimError if there is none then."""
    vdd = corner_value("vdd")
    for periods, sfx in ((FB_FIRST_PERIODS, ""), (FB_LAST_PERIODS, "_long")):
        t_stop = T_START + periods * TREF
        build = lambda: loop_deck(setup, "first FB edges", code, vc0, "Vref ref 0 0", t_stop,
                                  icp, "fb.raw v(fb)", None,
                                  pre_until=t_stop + 1e-9 if pre else None,
                                  hold_until=t_stop + 1e-9 if hold else None, n=n)
        folder, _ = run_loopdeck(setup, name + sfx, build)
        d = read_raw(setup.workdir / folder / "fb.raw")
        fb = measure.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
        fb = fb[fb > T_START]  # an edge while the supply and bias come up is no divided edge
        for k in range(len(fb) - 2):
            if all(abs(fb[j + 1] - fb[j] - TREF) < FB_REGULAR * TREF for j in (k, k + 1)):
                if k:
                    log(f"FB from rest: {k} short cycle(s) first, periods "
                        + ", ".join(f"{x * 1e9:.3f}" for x in np.diff(fb[:k + 2])) + " ns")
                return float(fb[k])
    raise SimError(f"FB gave no period near the reference's 4 ns in {t_stop * 1e9:.1f} ns from "
                   f"rest (edges at {', '.join(f'{x * 1e9:.3f}' for x in fb)} ns): the lock "
                   "point is wrong or the divider does not run")


def lock_in_loop(setup: Setup, lp: LockPoint, t_first: float, n: int = N_LOCK) -> dict:
    """The lock point in the loop's own context: the whole loop deck with REF running from
    t_first, the pump enabled and CKOEN high, the filter held at lp.vc_lock throughout; the
    ring's frequency from FB's last HELD_MEAS periods, and VCTRL moved by the frequency's
    error over the slope of the parabola through the ring runs. The ring runs read the loop's
    lock point 40 to 80 uV low once settled, and 30 to 100 uV off as the bench reads them
    (note "Loop bench: at tt the loop from its lock point took 85 cycles to settle"). Returns
    {'f', 'vc_lock', 'slope', 'name'}; raises SimError if FB has too few edges."""
    vdd = corner_value("vdd")
    t_stop = t_first + HELD_CYCLES * TREF
    control = "\n".join([".control", "alter vckon dc = 1", f"tran {TSTEP} {t_stop:.6g} uic",
                         "write held.raw v(fb)", "echo held_done = 1", ".endc"])
    build = lambda: loop_deck(setup, "lock point, the filter held", lp.code, lp.vc_lock,
                              ref_source(vdd, t_first), t_stop, 1, None, t_first + 0.5 * TREF,
                              control=control, hold_until=t_stop + 1e-9, n=n)
    folder, _ = run_loopdeck(setup, "lock_held", build, ["held_done"])
    d = read_raw(setup.workdir / folder / "held.raw")
    fb = measure.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > t_stop - (HELD_MEAS + 0.5) * TREF]
    if len(fb) < HELD_MEAS:
        raise SimError(f"{folder}: {len(fb)} FB edges in the last {HELD_MEAS} reference periods")
    f = n * (len(fb) - 1) / (fb[-1] - fb[0])
    slope = oscsim.Band(lp.code, np.array(lp.vc_ring),
                        np.array(lp.f_ring)).kvco(lp.vc_lock)   # Hz/V, negative
    if slope >= 0:
        raise SimError(f"the ring runs' slope {slope:g} Hz/V is not negative")
    vc = lp.vc_lock + (n * FREF - f) / slope
    return {"f": f, "vc_lock": vc, "slope": slope, "name": folder}


def settle_control(t_first: float, t_end: float, vth: float, check_last: int = CHECK_LAST,
                   step: bool = True, save: str = "") -> str:
    """The .control block of a loop run. From CHECK_FIRST on, every CHECK_EVERY reference
    cycles, a quarter period after a REF edge, it reads the PFD error over the last FLAT_CYCLES
    edges, or all edges so far if fewer (first FB rise after each REF edge less half a period,
    less that edge), and LKW at the REF falls of those cycles but the first (whose LKW holds the
    PFD's state from FB's edges before REF's first: 1.0 VDD at ss, build/l3/ss/loop). CKOEN
    rises at the first check with LKW low at all of them (the logic raises it at lock). The
    loop is settled at a check where the error's spread is within FLAT_PS and CKOEN rose
    FLAT_CYCLES or more cycles before, or at check_last. If `step`, REF is then delayed by
    STEP_PS from the next edge on and the run goes on for AFTER_CYCLES."""
    vdd = 2 * vth
    return "\n".join([
        ".control",
        f"let tfirst = {t_first:.9g}",
        f"let tref = {TREF:.6g}",
        f"let kchk = {CHECK_FIRST}",
        "let settled = 0",
        "let kon = -1",
        "let tstop = tfirst + (kchk + 0.25)*tref",
        "stop when time > $&tstop",
        f"tran {TSTEP} {t_end:.9g} uic",
        f"while kchk <= {check_last}",
        f"  let nw = {FLAT_CYCLES}",
        f"  if kchk < {FLAT_CYCLES}",
        "    let nw = kchk",
        "  end",
        "  let e = vector(nw)",
        "  let lkmax = 0",
        "  let j = 0",
        "  while j < nw",
        "    let tk = tfirst + (kchk - nw + 1 + j)*tref",
        "    let tdk = tk - 0.5*tref",
        f"    meas tran fbt when v(fb)={vth:.6g} rise=1 td=$&tdk",
        "    let e[j] = fbt - tk",
        "    let tlk = tfirst + (kchk - nw + j + 0.5)*tref",
        "    if kchk - nw + j > 0",
        "      meas tran lkv find v(lkw) at=$&tlk",
        "      if lkv > lkmax",
        "        let lkmax = lkv",
        "      end",
        "    end",
        "    let j = j + 1",
        "  end",
        "  let spread = vecmax(e) - vecmin(e)",
        "  let spreadps = spread*1e12",
        "  let lkshare = lkmax/" + f"{vdd:.6g}",
        "  echo check_edge = $&kchk",
        "  echo check_spread_ps = $&spreadps",
        "  echo check_lkw_vdd = $&lkshare",
        "  if kon < 0",
        f"    if lkmax < {0.2 * vdd:.4g}",
        "      let kon = kchk",
        "      let ton = (tstop + 0.1*tref)*1e7",
        "      alter vtck dc = $&ton",
        "      alter vckon dc = 1",
        "      echo ckoen_edge = $&kchk",
        "    end",
        "  end",
        f"  if spread < {FLAT_PS * 1e-12:.3g}",
        "    if kon >= 0",
        f"      if kchk - kon >= {FLAT_CYCLES}",
        "        let settled = 1",
        "        break",
        "      end",
        "    end",
        "  end",
        f"  if kchk >= {check_last}",
        "    break",
        "  end",
        f"  let kchk = kchk + {CHECK_EVERY}",
        "  let tstop = tfirst + (kchk + 0.25)*tref",
        "  delete all",
        "  stop when time > $&tstop",
        "  resume",
        "end",
        "echo settled = $&settled",
        "echo kon = $&kon",
        *(["alter vstp dc=1",
           "let kstep = kchk + 1",
           "echo step_edge = $&kstep",
           f"let tstop = tfirst + (kstep + {AFTER_CYCLES})*tref",
           "delete all",
           "stop when time > $&tstop",
           "resume"] if step else
          ["let kstep = kchk + 1",
           "echo step_edge = $&kstep"]),
        "write loop.raw v(ref) v(refd) v(fb) v(cko) v(xpll.out) v(ckoen) v(lkw) v(xpll.vctrl) "
        f"v(xpll.xlf.nz) i(vdd) v(stp){save}",
        "echo loop_done = 1",
        ".endc",
    ])


class CheckLog:
    """Prints a loop run's settling checks as ngspice makes them: the run's progress."""

    def __init__(self, name: str):
        self.name, self.seen = name, {}

    KEYS = ("check_edge", "check_spread_ps", "check_lkw_vdd", "ckoen_edge", "step_edge")

    def __call__(self, line: str) -> None:
        m = FIGURE.match(line)
        if not m or m.group(1).lower() not in self.KEYS:
            return
        key, val = m.group(1).lower(), float(m.group(2))
        self.seen[key] = val
        if key == "check_lkw_vdd":
            k, sp = self.seen.get("check_edge", -1), self.seen.get("check_spread_ps", -1)
            log(f"{self.name}: check at REF edge {k:.0f}: PFD error spread over the last "
                f"{min(k, FLAT_CYCLES):.0f} cycles {sp:.3f} ps (flat within {FLAT_PS}), LKW "
                f"{val:.3f} VDD at most")
        elif key == "ckoen_edge":
            log(f"{self.name}: CKOEN raised at REF edge {val:.0f}")
        elif key == "step_edge":
            log(f"{self.name}: REF step at edge {val:.0f}, then {AFTER_CYCLES} cycles")


def loop_run(setup: Setup, name: str, code: int, vc0: float, t_first: float, icp: int = 1,
             pre_until: float | None = None, check_last: int = CHECK_LAST,
             step: bool = True, hold: bool = False) -> dict:
    """The loop from rest, REF's first edge at t_first, settled (and stepped) by the run
    itself; the pump is enabled half a period after REF's first edge (PRE falls then too when
    pre_until is given), once the PFD has reset from its state at rest. With `hold` the filter
    is held at vc0 until a quarter period after REF's first edge."""
    vdd = corner_value("vdd")
    t_end = t_first + (check_last + AFTER_CYCLES + 2) * TREF
    t_close = t_first + 0.5 * TREF
    build = lambda: loop_deck(setup, name, code, vc0, ref_source(vdd, t_first), t_end, icp,
                              None, t_close, control=settle_control(t_first, t_end, vdd / 2,
                                                                    check_last, step),
                              pre_until=t_close if pre_until is not None else None,
                              hold_until=t_first + 0.25 * TREF if hold else None)
    folder, out = run_loopdeck(setup, name, build, ["loop_done", "step_edge", "settled", "kon"],
                               on_line=CheckLog(name))
    d = read_raw(setup.workdir / folder / "loop.raw")
    d["t_first"] = t_first
    d["k_step"] = int(out["step_edge"])
    d["k_on"] = int(out["kon"])
    d["settled_in_run"] = bool(out["settled"])
    d["vdd"] = vdd
    d["name"] = folder
    return d


def mean_power(d: dict, t0: float, t1: float) -> float:
    """Supply power in W averaged from t0 to t1 (the trapezoid of the supply current)."""
    t = d["time"]
    m = (t >= t0) & (t <= t1)
    return -float(np.trapezoid(d["i(vdd)"][m], t[m])) / (t[m][-1] - t[m][0]) * d["vdd"]


def loose_error(ref: np.ndarray, fb: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """For the plot only: each REF edge less the nearest FB edge, slips and all."""
    if len(fb) == 0:
        return ref[:0], ref[:0]
    k = np.clip(np.searchsorted(fb, ref), 1, len(fb) - 1)
    near = np.where(np.abs(fb[k] - ref) < np.abs(fb[k - 1] - ref), fb[k], fb[k - 1])
    return ref, near - ref


def pulses(t: np.ndarray, v: np.ndarray, lv: float) -> np.ndarray:
    """(rise, fall) at lv of each whole pulse."""
    r = measure.crossings(t, v, lv, "rise")
    f = measure.crossings(t, v, lv, "fall")
    out = [(x, f[f > x][0]) for x in r if np.any(f > x)]
    return np.array(out).reshape(-1, 2)


GATE_SPAN = 2 * TREF   # CKO is checked this far either side of CKOEN's rise
GATE_MIN = 0.9         # least CKO pulse width, as a share of its IN pulse


def gate_check(d: dict) -> dict:
    """CKO about CKOEN's rise: low before it, and every pulse within GATE_SPAN after it at least
    GATE_MIN of the ring's pulse it copies, with no excursion above 0.1 VDD that does not reach
    0.9 VDD. Raises SimError on a runt, a cut pulse or CKO high while CKOEN is low."""
    t, vdd = d["time"], d["vdd"]
    try:
        t_on = float(measure.crossings(t, d["v(ckoen)"], vdd / 2, "rise")[0])
    except measure.MeasureError as exc:
        raise SimError(f"CKOEN never rose: {exc}") from exc
    before = (t > T_START + 2e-9) & (t < t_on)
    if d["v(cko)"][before].max() > 0.1 * vdd:
        i = np.flatnonzero(before & (d["v(cko)"] > 0.1 * vdd))[0]
        raise SimError(f"CKO at {d['v(cko)'][i] / vdd:.2f} VDD at {t[i] * 1e9:.3f} ns, while "
                       "CKOEN is low")
    m = (t > t_on - GATE_SPAN) & (t < t_on + GATE_SPAN)
    tw, vc, vo = t[m], d["v(cko)"][m], d["v(xpll.out)"][m]
    pc, po = pulses(tw, vc, vdd / 2), pulses(tw, vo, vdd / 2)
    if len(pc) < 2:
        raise SimError(f"CKO gave {len(pc)} pulse(s) within {GATE_SPAN * 1e9:.0f} ns of CKOEN")
    ratios = []
    for r, f in pc:
        ov = po[(po[:, 0] < f) & (po[:, 1] > r)]
        if len(ov) != 1:
            raise SimError(f"the CKO pulse at {r * 1e9:.4f} ns spans {len(ov)} ring pulses")
        ratios.append((f - r) / (ov[0, 1] - ov[0, 0]))
    hi = vc > 0.1 * vdd
    edges = np.flatnonzero(np.diff(hi.astype(int)))
    for a, b in zip(edges[::2], edges[1::2]):
        if vc[a:b + 2].max() < 0.9 * vdd:
            raise SimError(f"a runt on CKO at {tw[a] * 1e9:.4f} ns: "
                           f"{vc[a:b + 2].max() / vdd:.2f} VDD")
    k = int(np.argmin(ratios))
    if ratios[k] < GATE_MIN:
        raise SimError(f"a cut CKO pulse at {pc[k, 0] * 1e9:.4f} ns: {ratios[k]:.3f} of its ring "
                       "pulse")
    return {"t_on": t_on, "first": float(pc[0, 0]), "shortest": float((pc[:, 1] - pc[:, 0]).min()),
            "ratio": float(min(ratios)), "pulses": len(pc)}


def lkw_over(d: dict, t0: float, t1: float) -> np.ndarray:
    """LKW (share of VDD) at the REF falls (at the PFD) from t0 to t1."""
    t = d["time"]
    falls = measure.crossings(t, d["v(refd)"], d["vdd"] / 2, "fall")
    falls = falls[(falls > t0) & (falls < t1)]
    return np.interp(falls, t, d["v(lkw)"]) / d["vdd"]


def driver_delay(src: np.ndarray, refd: np.ndarray, t0: float, t1: float) -> float:
    """The REF driver's mean delay (s) over the refd edges from t0 to t1, each less the source
    edge before it. Raises SimError if the window holds none."""
    w = refd[(refd > t0) & (refd < t1)]
    j = np.searchsorted(src, w) - 1
    ok = j >= 0
    dl = w[ok] - src[j[ok]]
    dl = dl[dl < 0.5 * TREF]
    if dl.size == 0:
        raise SimError("no REF driver edge to time the driver by")
    return float(np.mean(dl))


def analyse(d: dict) -> dict:
    """The settled window is the last FLAT_CYCLES reference cycles before the step. The PFD
    error is read at the PFD's inputs: REF as the source's edges plus the driver's mean delay
    over the window (the driver's own fast edge, read at the largest step, scattered by 0.6 ps
    from the linear interpolation alone at ff: note "Loop bench: the settled window read 0.76 ps
    at ff")."""
    vdd = d["vdd"]
    t = d["time"]
    refd = measure.crossings(t, d["v(refd)"], vdd / 2, "rise")
    src = measure.crossings(t, d["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, d["v(fb)"], vdd / 2, "rise")
    cko = measure.crossings(t, d["v(cko)"], vdd / 2, "rise")
    t_step = d["t_first"] + d["k_step"] * TREF
    res = {"t_step": t_step}
    res["loose_t"], res["loose_err"] = loose_error(refd, fb)
    t_a = t_step - (FLAT_CYCLES + 0.5) * TREF
    res["driver_delay"] = driver_delay(src, refd, t_a, t_step - 0.1 * TREF)
    ref = src + res["driver_delay"]
    w_ref = ref[(ref > t_a) & (ref < t_step - 0.1 * TREF)]
    w_fb = fb[(fb > t_a - 0.5 * TREF) & (fb < t_step - 0.1 * TREF + 0.5 * TREF)]
    try:
        tr, err = measure.phase_error(w_ref, w_fb)
    except measure.MeasureError as exc:
        log(f"the PFD error over the window does not pair edge for edge: {exc}")
        res.update(flat_ps=float("inf"))
        tr, err = None, None
    if err is not None:
        if len(err) < FLAT_CYCLES:
            raise SimError(f"only {len(err)} paired edges in the settled window; "
                           f"{FLAT_CYCLES} are needed")
        res["flat_ps"] = float(err.max() - err.min()) * 1e12
        res["spe_ps"] = float(np.mean(err)) * 1e12
        res["err_t"], res["err"] = tr, err
    t0, t1 = t_a + 0.5 * TREF, t_step - 0.5 * TREF  # whole reference periods inside the window
    res["window"] = (t0, t1)
    e = measure.window(cko, t0, t1, need=10)
    res["f_out"] = measure.frequency(e)
    res["freq_err_ppm"] = (res["f_out"] / (N_LOCK * FREF) - 1) * 1e6
    res["spur_dbc"] = measure.spur_dbc(e, FREF)
    res["power_mw"] = mean_power(d, t0, t1) * 1e3
    res["lkw"] = lkw_over(d, t_a, t_step)
    if err is not None:
        post_ref = ref[ref >= t_step - 0.1 * TREF]
        post_fb = fb[fb > t_step - 0.6 * TREF]
        try:
            ts, es = measure.phase_error(post_ref, post_fb)
            res["step_t"], res["step_err"] = ts - t_step, es - np.mean(err)
        except measure.MeasureError as exc:
            log(f"the step response does not pair edge for edge: {exc}")
    return res


def compare_step(t_tr, err_tr, err_model) -> float:
    """The largest |err_tr - err_model| as a % of the STEP_PS step: err_tr is the transistor
    loop's PFD error at each REF edge t_tr after the step, less the pre-step mean, err_model the
    model's at the same edges (seconds). Raises ValueError on arrays that differ in length, are
    empty or hold NaN or inf."""
    t = np.asarray(t_tr, float)
    a = np.asarray(err_tr, float)
    b = np.asarray(err_model, float)
    if not (t.ndim == a.ndim == b.ndim == 1) or not (t.size == a.size == b.size) or t.size == 0:
        raise ValueError(f"step responses of {t.size}, {a.size} and {b.size} points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ValueError("a step response holds NaN or inf")
    return float(np.max(np.abs(a - b)) / (STEP_PS * 1e-12) * 100)


# ---------------------------------------------------------------- from VPRE

VPRE_CYCLES = 10     # the transistor loop from VPRE: reference cycles after the close
VPRE_NEAR = 2e-3     # a VPRE this near the lock point gives no direction to judge


def vpre_cycles(setup: Setup, lp: LockPoint) -> dict:
    """The transistor loop closed from VPRE (VCTRL and the R1-C1 node at the code's VPRE, CPEN
    high half a period after REF's first edge, INITIAL_ERROR after FB's first regular edge)
    for VPRE_CYCLES cycles: the FB edges counted and the move of VCTRL and the R1-C1 node.
    Raises SimError if the count is wrong or the move is away from the lock point."""
    # PRE low from the start: held high through the bias's start from rest it pulled VCTRL
    # 4 mV off VPRE at ss before the close (build/e/bench_ss/from_vpre). FB's own first edge
    # from VPRE: REF placed by the lock point's came 231 ps after FB at ss, and the phase, not
    # the frequency, then set the pump's first corrections (build/e/final_ss/from_vpre)
    vdd = corner_value("vdd")
    t_fb = first_fb(setup, lp.code, lp.vpre, 1, name="first_fb_vpre")
    t_first = t_fb + INITIAL_ERROR
    t_close = t_first + 0.5 * TREF
    t_end = t_close + VPRE_CYCLES * TREF
    build = lambda: loop_deck(setup, "from VPRE", lp.code, lp.vpre, ref_source(vdd, t_first),
                              t_end, 1, "vpre.raw v(ref) v(refd) v(fb) v(xpll.vctrl) "
                              "v(xpll.xlf.nz) v(xpll.vpre)", t_close)
    folder, _ = run_loopdeck(setup, "from_vpre", build)
    d = read_raw(setup.workdir / folder / "vpre.raw")
    t = d["time"]
    fb = measure.crossings(t, d["v(fb)"], vdd / 2, "rise")
    n_fb = int(np.sum((fb > t_close) & (fb <= t_end)))
    ref = measure.crossings(t, d["v(refd)"], vdd / 2, "rise")
    e0 = float(fb[np.argmin(np.abs(fb - ref[0]))] - ref[0])
    # VCTRL averaged over the cycle before the close and over the last cycle
    def avg(a, b, key):
        m = (t >= a) & (t <= b)
        return float(np.trapezoid(d[key][m], t[m]) / (t[m][-1] - t[m][0]))
    v0 = avg(t_close - TREF, t_close, "v(xpll.vctrl)")
    v1 = avg(t_end - TREF, t_end, "v(xpll.vctrl)")
    z0 = avg(t_close - TREF, t_close, "v(xpll.xlf.nz)")
    z1 = avg(t_end - TREF, t_end, "v(xpll.xlf.nz)")
    want = np.sign(lp.vc_lock - lp.vpre)
    src = measure.crossings(t, d["v(ref)"], vdd / 2, "rise")
    out = {"fb_count": n_fb, "vctrl0": v0, "vctrl1": v1, "nz0": z0, "nz1": z1,
           "toward": bool(np.sign(v1 - v0) == want and np.sign(z1 - z0) == want),
           "driver_delay": driver_delay(src, ref, t_first - 0.1 * TREF, t_end)}
    log(f"from VPRE on transistors (run {setup.workdir / folder}; FB - REF "
        f"{e0 * 1e12:.0f} ps at REF's first edge): {n_fb} FB edges in "
        f"{VPRE_CYCLES} reference cycles after the close; VCTRL {v0:.5f} -> {v1:.5f} V, the "
        f"R1-C1 node {z0:.5f} -> {z1:.5f} V, the lock point at {lp.vc_lock:.5f} V: "
        f"{'toward' if out['toward'] else 'NOT toward'} it")
    if n_fb != VPRE_CYCLES:
        raise SimError(f"from VPRE: {n_fb} FB edges in {VPRE_CYCLES} reference cycles")
    if not out["toward"]:
        if abs(lp.vc_lock - lp.vpre) < VPRE_NEAR:
            log(f"from VPRE: the direction is not judged: VPRE is within {VPRE_NEAR * 1e3:.0f} mV "
                "of the lock point")
        else:
            raise SimError("from VPRE: the pump moves VCTRL away from the lock point")
    return out


# ---------------------------------------------------------------- the behavioural settling run

BEHAV_CELLS = ("bora_vco_stage", "bora_vco_bias", "bora_div23")
BEHAV_LAST = 600     # the behavioural run's last check, in reference cycles
M_BCP = 20           # I_ring / I_BCP, as the transistor bias


def _cut_subckts(text: str, names) -> str:
    """The netlist text without the subcircuits `names`."""
    out, skip = [], None
    for ln in text.splitlines():
        w = ln.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() in names:
            skip = w[1].lower()
            continue
        if skip and w and w[0].lower() == ".ends":
            skip = None
            continue
        if not skip:
            out.append(ln)
    return "\n".join(out) + "\n"


def _set_params(text: str, values: dict[str, float]) -> str:
    """Each `name=value` of a .param or .model line set to values[name]; raises SimError if a
    name is not found."""
    for k, v in values.items():
        pat = re.compile(rf"(\b{k}=)[^\s)]+")
        if not pat.search(text):
            raise SimError(f"the behavioural views have no parameter {k}")
        text = pat.sub(lambda m: f"{m.group(1)}{v:.6g}", text)
    return text


def behav_setup(setup: Setup, params: dict[str, float]) -> Setup:
    """A Setup in setup.workdir/behav whose ring stage, bias and divider cell are the
    behavioural views of spice/behav/ with `params`, and whose other cells are setup's."""
    wd = setup.workdir / "behav"
    wd.mkdir(parents=True, exist_ok=True)
    views = "\n".join((ROOT / "spice" / "behav" / f"{c}.sp").read_text() for c in BEHAV_CELLS)
    text = _cut_subckts(Path(setup.netlist).read_text(), BEHAV_CELLS)
    netlist = wd / "cells.spice"
    netlist.write_text(text + "\n" + _set_params(views, params))
    return Setup(wd, setup.header, netlist, setup.corner, setup.under_signoff, setup.level_dir)


def fit_bias(lp: LockPoint, vdd: float, rscale: float) -> dict[str, float]:
    """The behavioural bias's i0, s, vsg, rd and imid from the band run at the search's code
    and its neighbours: I_ring = M_BCP x I_BCP fitted as a + b code - g VCTRL (vsg = 0: no
    clipping in the window); VPRE that of the search's code."""
    near = [r for r in lp.bands if abs(r.step.code - lp.code) <= 1]
    if not near:
        raise SimError("the behavioural bias fit needs the bench's own ring run of every code")
    code = np.array([r.step.code for r in near], float)
    vc = np.array([r.step.vctrl for r in near])
    ir = M_BCP * np.array([r.ibcp for r in near])
    m = np.column_stack([np.ones_like(vc), code, -vc])
    a, b, g = np.linalg.lstsq(m, ir, rcond=None)[0]
    if not g > 0:
        raise SimError("the band run's I_BCP does not fall with VCTRL")
    log(f"behavioural bias fit, codes {lp.code - 1} to {lp.code + 1}: I_ring = {a * 1e3:.4f} mA "
        f"+ {b * 1e6:.2f} uA x code - VCTRL x {g * 1e3:.4f} mA/V, worst error "
        f"{np.max(np.abs(m @ np.array([a, b, g]) / ir - 1)) * 100:.2f} %")
    return bias_params(a, b, g, lp.vpre, vdd, rscale)


def bias_params(a: float, b: float, g: float, vpre: float, vdd: float,
                rscale: float) -> dict[str, float]:
    """The view's parameters for I_ring = a + b code - g VCTRL and VPRE."""
    i0 = (a - vdd * g) * rscale
    if not i0 > 0:
        raise SimError(f"the bias fit gives i0 = {i0:.3g} A")
    return {"i0": i0, "s": b * rscale / i0, "vsg": 0.0, "rd": 1.0 / (g * rscale),
            "imid": (vdd - vpre) * g, "_a": a, "_b": b, "_g": g}


FIT_RUNS = 4          # behavioural ring runs at most to fit frequency, Kvco and divider delay
BEHAV_TOL = 5e-3      # a behavioural ring's period scatters by 1 ps on the 4 ps step (the halves
                      # of a step differed by 0.2 %: build/e/loop2_tt/behav/behav_ring1)


def fit_behav(setup: Setup, lp: LockPoint) -> tuple[Setup, dict]:
    """The Setup and parameters of the behavioural ring and divider fitted to this corner's
    transistor runs: frequency within 0.3 % and Kvco within 3 % over the first loaded ring
    run's points (Kvco over 12 mV scattered by 5 %). Raises SimError if FIT_RUNS runs of
    ring_steps do not get there."""
    vdd, rscale = corner_value("vdd"), corner_value("rscale")
    p = fit_bias(lp, vdd, rscale)
    p.update({"cst": 47.4e-15, "clk_delay": 19e-12, "in_low": 0.45 * vdd, "in_high": 0.55 * vdd})
    view = lambda q: {k: v for k, v in q.items() if not k.startswith("_")}
    kv_t = np.polyfit(lp.vc_ring, lp.f_ring, 1)[0]
    for k in range(FIT_RUNS):
        sb = behav_setup(setup, view(p))
        rb = ring_steps(sb, f"behav_ring{k}", lp.code, lp.vc_ring, tol=BEHAV_TOL)
        err = np.array(rb.freq) / np.array(lp.f_ring) - 1
        kv_b = np.polyfit(lp.vc_ring, rb.freq, 1)[0]
        log(f"behavioural ring at code {lp.code} (run {sb.workdir / f'behav_ring{k}'}): cst "
            f"{p['cst'] * 1e15:.2f} fF, rd {p['rd']:.1f} ohm, divider clock delay "
            f"{p['clk_delay'] * 1e12:.1f} ps: frequency off the transistor ring's by "
            f"{np.abs(err).max() * 100:.3f} % at most, Kvco {kv_b / 1e9:.3f} against "
            f"{kv_t / 1e9:.3f} GHz/V, divider delay {rb.delay * 1e12:.1f} against "
            f"{lp.div_delay * 1e12:.1f} ps")
        if np.abs(err).max() <= 3e-3 and abs(kv_b / kv_t - 1) <= 0.03:
            return sb, view(p)
        g = p["_g"] * kv_t / kv_b
        p.update(bias_params(p["_a"] + (g - p["_g"]) * lp.vc_lock, p["_b"], g, lp.vpre, vdd,
                             rscale))
        p["cst"] *= float(np.mean(1 + err))
        p["clk_delay"] += lp.div_delay - rb.delay
    raise SimError(f"the behavioural ring is not fitted to the transistor ring in {FIT_RUNS} runs")


def behav_settle(setup: Setup, lp: LockPoint) -> dict:
    """The cycle and time at which the loop with the fitted behavioural ring and divider,
    closed from VPRE, came flat (the loop run's check, up to BEHAV_LAST cycles). Raises
    SimError if it did not."""
    sb, _ = fit_behav(setup, lp)
    t_fb = first_fb(sb, lp.code, lp.vpre, 1)
    t_first = t_fb + INITIAL_ERROR
    global METHOD
    method, METHOD = METHOD, "gear"   # a mixed run (note 'Loop run stopped on "timestep too small"')
    try:
        d = loop_run(sb, "behav_loop", lp.code, lp.vpre, t_first, check_last=BEHAV_LAST,
                     step=False)
    finally:
        METHOD = method
    k = d["k_step"] - 1
    out = {"settled": d["settled_in_run"], "cycles": k, "t_settle": k * TREF, "k_on": d["k_on"],
           "d": d}
    t, vdd = d["time"], d["vdd"]
    ref = measure.crossings(t, d["v(refd)"], vdd / 2, "rise")
    fb = measure.crossings(t, d["v(fb)"], vdd / 2, "rise")
    out["loose_t"], out["loose_err"] = loose_error(ref, fb)
    log(f"behavioural ring and divider, closed from VPRE (run {sb.workdir / 'behav_loop'}): "
        + (f"PFD error flat within {FLAT_PS} ps over {FLAT_CYCLES} cycles at cycle {k} "
           f"({k * TREF * 1e6:.2f} us after the close)" if out["settled"] else
           f"NOT flat by cycle {k}")
        + f"; LKW low over {FLAT_CYCLES} cycles by cycle {d['k_on']}")
    if not out["settled"]:
        raise SimError(f"the behavioural loop from VPRE was not flat by cycle {BEHAV_LAST}")
    return out


# ---------------------------------------------------------------- the bench

def run_loop(setup: Setup, blocks: Blocks, vpre_full: bool = False, behav: bool = False) -> dict:
    """The loop part of the bench at the setup's corner (the lock point; ten transistor cycles
    from VPRE; the behavioural settling run if `behav`; the transistor loop from the lock point,
    settled and stepped; or, if vpre_full, the transistor loop from VPRE instead): its figures,
    step response and runs' data. Raises SimError on any failed run or check."""
    out = {"cpu": {}}
    c0 = cpu_minutes()
    lp = bands_for_lock(setup, None if behav else blocks, fine=vpre_full)
    out["lock_point"] = lp
    out["cpu"]["ring runs"] = cpu_minutes() - c0
    if vpre_full:
        c0 = cpu_minutes()
        t_fb = first_fb(setup, lp.code, lp.vpre, 1)
        t_first = t_fb + INITIAL_ERROR
        d = loop_run(setup, "loop_vpre", lp.code, lp.vpre, t_first, check_last=BEHAV_LAST)
        out["cpu"]["transistor loop from VPRE"] = cpu_minutes() - c0
    else:
        if behav:
            c0 = cpu_minutes()
            out["behav"] = behav_settle(setup, lp)
            out["cpu"]["behavioural settling from VPRE"] = cpu_minutes() - c0
        c0 = cpu_minutes()
        t_fb = first_fb(setup, lp.code, lp.vc_lock, 1, hold=True)
        c1 = cpu_minutes()
        out["vpre"] = vpre_cycles(setup, lp)
        c2 = cpu_minutes()
        t_first = t_fb + START_ERROR - out["vpre"]["driver_delay"]
        log(f"first FB edge from rest at {t_fb * 1e9:.4f} ns with the filter held at "
            f"{lp.vc_lock:.5f} V; REF's first edge {START_ERROR * 1e12:.0f} ps after FB's at the "
            f"PFD (the REF driver's delay {out['vpre']['driver_delay'] * 1e12:.2f} ps in the run "
            "from VPRE)")
        held = lock_in_loop(setup, lp, t_first)
        out["held"] = held
        c3 = cpu_minutes()
        log(f"lock point in the loop (run {setup.workdir / held['name']}; filter held at "
            f"{lp.vc_lock:.5f} V, REF running, pump on, CKOEN high): the ring at "
            f"{held['f'] / 1e9:.6f} GHz, {1e6 * (held['f'] / (N_LOCK * FREF) - 1):+.1f} ppm; "
            f"VCTRL {held['vc_lock']:.5f} V by the ring runs' slope "
            f"{held['slope'] / 1e9:.3f} GHz/V")
        lp = dataclasses.replace(lp, vc_lock=round(held["vc_lock"], 5))
        out["lock_point"] = lp
        d = loop_run(setup, "loop", lp.code, lp.vc_lock, t_first, hold=True)
        out["cpu"]["transistor cycles from VPRE"] = c2 - c1
        out["cpu"]["lock point in the loop, the filter held"] = c3 - c2
        out["cpu"]["transistor loop from the lock point"] = (c1 - c0) + (cpu_minutes() - c3)
    res = analyse(d)
    out["d"], out["res"] = d, res
    log(f"run {setup.workdir / d['name']}: REF step at edge {d['k_step']} "
        f"({res['t_step'] * 1e9:.1f} ns); the run "
        f"{'found' if d['settled_in_run'] else 'did not find'} the PFD error flat; spread over "
        f"the {FLAT_CYCLES} cycles before the step {res['flat_ps']:.3f} ps (limit {FLAT_PS})")
    g = gate_check(d)
    out["gate"] = g
    log(f"CKOEN rose at {g['t_on'] * 1e9:.3f} ns (check at cycle {d['k_on']}); CKO's first pulse "
        f"at {g['first'] * 1e9:.4f} ns; shortest CKO pulse within {GATE_SPAN * 1e9:.0f} ns "
        f"{g['shortest'] * 1e12:.2f} ps, {g['ratio']:.3f} of its ring pulse; no runt")
    lk = res["lkw"]
    log(f"LKW at the {lk.size} REF falls of the settled window: {lk.max():.3f} VDD at most "
        f"({'low' if lk.max() < 0.2 else 'NOT LOW'})")
    if lk.size < FLAT_CYCLES or lk.max() >= 0.2:
        raise SimError("LKW is not low over the settled window")
    w0, w1 = res["window"]
    log(f"window {w0 * 1e9:.1f} to {w1 * 1e9:.1f} ns; f_out {res['f_out'] / 1e9:.6f} GHz")
    settled = res["flat_ps"] <= FLAT_PS
    fig = {"freq_err_ppm": res["freq_err_ppm"], "power_mw": res["power_mw"]}
    if settled:
        fig["spur_dbc"] = res["spur_dbc"]
        fig["spe_ps"] = res["spe_ps"]
    else:
        log("NOT SETTLED: the PFD error was not flat within "
            f"{FLAT_PS} ps; spur_dbc and spe_ps are not printed (last window: spur "
            f"{res['spur_dbc']:.1f} dBc, spe {res.get('spe_ps', float('nan')):.2f} ps)")
    out["figures"] = fig
    out["step_t"] = res.get("step_t", np.array([]))
    out["step_err"] = res.get("step_err", np.array([]))
    for k, v in out["cpu"].items():
        log(f"CPU of the {k}: {v:.2f} minutes")
    return out


def loop_at_steps(setup: Setup, blocks: Blocks, vpre_full: bool, behav: bool) -> dict:
    """run_loop at TSTEP and, after a stop on "timestep too small", again from the lock point at
    each smaller step of STEP_LADDER (run folders with the step as suffix). Raises the last
    stop's StepStop if every step stops."""
    global TSTEP, SUFFIX
    first = TSTEP
    ladder = [first] + [x for x in STEP_LADDER if _ps(x) < _ps(first)]
    for k, st in enumerate(ladder):
        TSTEP, SUFFIX = st, ("" if k == 0 else f"_{st}")
        try:
            out = run_loop(setup, blocks, vpre_full, behav)
            out["tstep"] = st
            return out
        except StepStop as exc:
            if k == len(ladder) - 1:
                raise
            log(f"a run stopped on \"timestep too small\" at a {st} largest step ({exc}); the "
                f"loop part again at {ladder[k + 1]}")
    raise SimError("no step left")


STEP_MIN = 30   # REF edges after the step that the comparison needs at least


def model_step(blocks: Blocks, out: dict) -> np.ndarray:
    """The model's response to the REF step at the transistor loop's code, ICP code and lock
    point, beside the transistor loop's; adds step_err_pct to out["figures"] when the loop
    settled. Returns the model's errors (s) at the transistor run's REF edges after the step."""
    t_tr, e_tr = out["step_t"], out["step_err"]
    lp, fig = out["lock_point"], out["figures"]
    if "spe_ps" not in fig:
        log("the transistor loop did not settle before the step: step_err_pct is not printed")
        return np.full(len(t_tr), np.nan)
    if len(t_tr) < STEP_MIN:
        raise SimError(f"the step response holds {len(t_tr)} REF edges; {STEP_MIN} are needed")
    try:
        e_m = step_response(blocks, N_LOCK, 1, lp.code, lp.vc_lock, STEP_PS * 1e-12, len(t_tr))
    except ModelError as exc:
        raise SimError(f"the model's step response: {exc}") from exc
    fig["step_err_pct"] = compare_step(t_tr, e_tr, e_m)
    k = int(np.argmax(np.abs(e_tr - e_m)))
    log(f"step response (FB - REF less the settled error, ps) at REF edges 0 to 9 after the "
        f"{STEP_PS:g} ps step: transistors " + " ".join(f"{x * 1e12:.2f}" for x in e_tr[:10]))
    log("  model (loopsim at this corner's block measurements, ICP code 1, code "
        f"{lp.code}, VCTRL {lp.vc_lock:.4f} V) " + " ".join(f"{x * 1e12:.2f}" for x in e_m[:10]))
    log(f"largest difference {abs(e_tr[k] - e_m[k]) * 1e12:.2f} ps at edge {k} of {len(t_tr)}")
    return e_m


def with_frac_offset(setup: Setup, blocks: Blocks) -> Blocks:
    """blocks with the fractional offset measured at the corner (bora.pfd.measure_frac, one
    run of PFD and pump with FRACEN high): Pfd.t_off and the FracPump table."""
    c0 = cpu_minutes()
    t_off, frac = measure_frac(setup, note)
    log(f"fractional offset's charge curve: {(cpu_minutes() - c0) * 60:.0f} CPU-s")
    return check(dataclasses.replace(blocks, pfd=dataclasses.replace(blocks.pfd, t_off=t_off),
                                     frac=frac))


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--loop", action="store_true", help="the whole transistor loop")
    ap.add_argument("--corner", default=None, help="outside signoff: tt, ss or ff")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--behav", default="", help="outside signoff: cells to take as behavioural, "
                    "comma-separated, or 'all'")
    ap.add_argument("--levels", default=None, help="outside signoff: a folder of level netlists "
                    "that replace spice/'s")
    ap.add_argument("--method", default="trap", choices=("trap", "gear"),
                    help="outside signoff: integration method of the loop run")
    ap.add_argument("--tstep", default=None, help="outside signoff: the transients' largest step")
    ap.add_argument("--vpre-full", action="store_true", help="outside signoff: the transistor "
                    "loop closed from VPRE and settled (the cost measurement)")
    ap.add_argument("--behav-settle", action="store_true", help="outside signoff: add the "
                    "settling run from VPRE with the ring and divider behavioural")
    ap.add_argument("--plot", default=None, help="draw the lock transient to this PNG")
    ap.add_argument("--csv", default=None, help="write the phase error and step response")
    ap.add_argument("--export", default=None, help="outside signoff: write the block "
                    "measurements to this JSON file (model/corners/<corner>.json)")
    a = ap.parse_args()
    behav = set(LEAF_CELLS) if a.behav == "all" else {c for c in a.behav.split(",") if c}
    global METHOD, TSTEP
    METHOD = a.method
    if (METHOD != "trap" or a.tstep or a.vpre_full or a.behav_settle or a.export) and \
            os.environ.get("SIGNOFF_HEADER"):
        raise SimError("--method, --tstep, --vpre-full, --behav-settle and --export are for work "
                       "outside signoff")
    setup = Setup.from_env(workdir=a.workdir, corner=a.corner, behav=behav, level_dir=a.levels)
    TSTEP = a.tstep or TSTEP_CORNER.get(setup.corner, TSTEP)
    log(f"corner {setup.corner}, vdd {corner_value('vdd')} V, temp {corner_value('temp')} C, "
        f"rscale {corner_value('rscale')}, cscale {corner_value('cscale')}, wscale "
        f"{corner_value('wscale')}; largest loop step {TSTEP}")
    # each bench measures its blocks itself (benches share no results)
    c0 = cpu_minutes()
    if not a.loop:
        why = ""
        try:
            blocks = measure_blocks(setup, note)
        except (BandError, ModelError) as exc:   # measured, but no band or point to model
            blocks, why = None, str(exc)
            log(f"FAIL: no band or operating point that the model can take ({why}); every "
                "figure is printed failing")
        if blocks is not None:
            blocks = with_frac_offset(setup, blocks)
        if a.export:
            if blocks is None:
                raise SimError(f"--export: no block measurements to write ({why})")
            to_json(blocks, a.export, generated_by=f"benches/pll_bench.py --corner "
                    f"{setup.corner} --export (block measurements; work folder {setup.workdir})")
            log(f"block measurements written to {a.export}")
        model = model_figures(blocks, note, why)
        log(f"CPU of the block measurements and the model: {cpu_minutes() - c0:.2f} minutes")
        log("rj_rms_ps is an ESTIMATE (the model's phase noise by source; the reference taken as "
            "noiseless)")
        for k in FIGURES:
            print(f"{k} = {model[k]:.6g}", flush=True)
        log(f"CPU time of the ngspice runs: {cpu_minutes():.1f} minutes")
        return 0
    if a.export:
        raise SimError("--export is the model bench's (no --loop)")
    blocks = measure_loop_parts(setup, note)
    out = loop_at_steps(setup, blocks, a.vpre_full, a.behav_settle)
    log(f"the loop part ran at a {out['tstep']} largest step")
    res = out["res"]
    out["model_step"] = model_step(blocks, out)
    for k, v in out["figures"].items():
        print(f"{k} = {v:.6g}", flush=True)
    csv_path = Path(a.csv) if a.csv else setup.workdir / "step_response.csv"
    with open(csv_path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["kind", "t_s", "err_s"])
        for tt, ee in zip(res["loose_t"], res["loose_err"]):
            w.writerow(["run", f"{tt:.6e}", f"{ee:.6e}"])
        for tt, ee in zip(out["step_t"], out["step_err"]):
            w.writerow(["step", f"{tt:.6e}", f"{ee:.6e}"])
        for tt, ee in zip(out["step_t"], out["model_step"]):
            w.writerow(["model_step", f"{tt:.6e}", f"{ee:.6e}"])
        if "behav" in out:
            for tt, ee in zip(out["behav"]["loose_t"], out["behav"]["loose_err"]):
                w.writerow(["behav", f"{tt:.6e}", f"{ee:.6e}"])
    log(f"phase error and step response written to {csv_path}")
    if a.plot:
        plot(out, a.plot, setup.corner)
    log(f"CPU time of the ngspice runs: {cpu_minutes():.1f} minutes")
    return 0


def plot(out: dict, path: str, corner: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    d, res = out["d"], out["res"]
    rows = 4 if "behav" in out else 3
    fig, ax = plt.subplots(rows, 1, figsize=(6.4, 2.0 * rows))
    t = d["time"] * 1e9
    ax[0].plot(t, d["v(xpll.vctrl)"], lw=0.8)
    ax[0].set_ylabel("VCTRL (V)")
    ax[1].plot(res["loose_t"] * 1e9, res["loose_err"] * 1e12, ".", ms=2)
    ax[1].set_ylabel("FB - REF (ps)")
    ax[1].axvline(res["t_step"] * 1e9, color="0.5", lw=0.8, ls="--")
    w0, w1 = res["window"]
    for a_ in ax[:2]:
        a_.axvspan(w0 * 1e9, w1 * 1e9, color="0.9")
    edges = np.arange(d["t_first"], d["time"][-1], TREF)
    pm = [mean_power(d, a, b) * 1e3 for a, b in zip(edges[:-1], edges[1:])]
    ax[2].plot(edges[1:] * 1e9, pm, lw=0.8)
    ax[2].set_ylim(0, 1.5 * float(np.median(pm)))
    ax[2].set_ylabel("supply (mW)")
    ax[2].set_xlabel("time (ns)")
    ax[0].set_title(f"BORA lock at N = 16, {corner}: settled window shaded, 25 ps REF step dashed",
                    fontsize=9)
    if "behav" in out:
        b = out["behav"]
        ax[3].plot(b["loose_t"] * 1e9, b["loose_err"] * 1e12, ".", ms=2)
        ax[3].set_ylabel("FB - REF (ps)")
        ax[3].set_xlabel("time (ns): behavioural ring and divider, closed from VPRE")
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
