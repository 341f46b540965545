#!/usr/bin/env python3
"""BORA's loop bench: the whole transistor loop at N = 16 (signoff bench `loop`).

    pll_bench.py --loop [--corner tt] [--workdir DIR] [--plot PNG] [--csv CSV]

Under signoff it runs once per corner with every leaf block in its cells ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST); outside signoff it writes the corner's header itself (bora.spice).

Steps (design review R4):
  1. The bands at the corner: one ring run steps the sixteen codes through three VCTRL points
     about mid-window (bora.oscsim, as the oscillator bench), which give each code's band and its
     VPRE; the band search of the logic (bora.search) takes the code for N = 16 from the
     frequencies at VPRE. Two more ring runs at that code, with the loads the ring has in the
     loop (divider, buffer, pump), step VCTRL about the band's estimate and then finely about
     the lock point, and give the VCTRL of lock.
  2. The loop, started from rest near lock (VCTRL and the R1-C1 node at that VCTRL) with a phase
     error: a short run with REF held low gives the first regular FB edge from rest, and REF's
     first edge comes 30 ps after it in the loop run, which is the same run up to there; the pump
     is enabled half a reference period after that first REF edge, once the PFD has reset from
     whatever state it started in, as the sequencer enables it when it closes the loop.
  3. Settling: the PFD error (FB edge less REF edge) must be flat within 0.5 ps over 20 reference
     cycles; the settled window is the last 20 cycles before the step. The frequency error, the
     reference spur, the static phase error and the power are read there.
  4. At the next REF edge, REF is delayed by 25 ps, and the run goes on for 40 cycles; the phase
     error after the step, less its pre-step mean, is written as the step response (the model's
     comparison comes with the model).
The run checks the error itself (ngspice stops every 10 cycles from the 60th and reads the last
20); it steps REF once the error is flat, or after the 200th cycle if it never is. If it is not
flat, the figures of the last window are printed with a line saying so, and the figures that need
a settled loop (spur, static phase error) are not printed.

It prints: freq_err_ppm, spur_dbc, power_mw, spe_ps (as 'name = number'); other lines start '#'.
"""

from __future__ import annotations

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import osc_bench  # noqa: E402
from bora import measure, oscsim, search  # noqa: E402
from bora.spice import LEAF_CELLS, Setup, SimError, corner_value, read_raw, run  # noqa: E402

FREF = 250e6
TREF = 1.0 / FREF
N_LOCK = 16
P_BITS = {14: (0, 1, 1, 0, 1), 15: (0, 1, 1, 1, 1), 16: (0, 0, 0, 0, 0),
          17: (0, 0, 0, 1, 0), 18: (0, 0, 1, 0, 0)}  # P3 P2 P1 P0 EXT
STEP_PS = 25.0
FLAT_PS = 0.5
FLAT_CYCLES = 20
CHECK_FIRST = 60   # the first flatness check, at this REF edge
CHECK_EVERY = 10   # then every this many reference cycles
CHECK_LAST = 200   # the last check: the step comes after it whether settled or not
AFTER_CYCLES = 40  # the step response recorded
TSTEP = "4p"  # largest transient step: 62 points a 4 GHz period, above the tool notes' 50 for
# frequency; a 2 ps step cost twice the CPU (build/dev/lead/cost2p, cost4p), and with either step
# the loop at tt came flat within 0.5 ps (ngspice's own checks, build/dev/lead/tr/t2 at 2 ps,
# cycle 100; t3 at 4 ps, cycle 130)
T_START = 1e-9  # from rest, the first nanosecond is the supply's and the bias's start
METHOD = "trap"  # integration; outside signoff --method gear serves mixed behavioural runs
INITIAL_ERROR = 30e-12  # REF's first edge after FB's: the phase error the loop starts with


def log(msg: str) -> None:
    print("# " + msg, flush=True)


def bits(code: int, width: int) -> list[int]:
    return [(code >> b) & 1 for b in reversed(range(width))]


def level(x: int, vdd: float) -> str:
    return f"{vdd if x else 0.0:g}"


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


def ring_steps(setup: Setup, name: str, code: int, vctrl: list[float],
               hold: float = 3.5e-9, settle: float = 0.8e-9, start: float = 6.0e-9) -> list[float]:
    """One transient of the ring at one trim code with the loads it has in the loop, as bora_pll
    joins them (the divider at N = 16, the output buffer into the clock tree's 20 fF, and the
    pump enabled with both switches open), started from rest; it holds the first step for
    `start` more and then steps VCTRL every `hold`. Returns the frequency of OUT in each step, from
    interpolated crossings after `settle`; a step whose two halves differ by more than 0.2 % has
    not settled and raises."""
    vdd = corner_value("vdd")
    n = len(vctrl)
    p3, p2, p1, p0, ext = P_BITS[N_LOCK]
    deck = [f"BORA loop bench: ring steps ({name})", setup.preamble(["bora_vco", "bora_div"])]
    deck.append(f"Vdd vdd 0 {vdd}")
    deck.append(f"Ven en 0 {vdd}")
    for k, b in enumerate(bits(code, 4)):
        deck.append(f"Vt{3 - k} t{3 - k} 0 {level(b, vdd)}")
    deck.append(f"Vvc vctrl 0 PWL({pwl_steps(vctrl, hold, start)})")
    deck.append("Xvco vdd 0 en t3 t2 t1 t0 vctrl out ibcp vpre bora_vco")
    pins = " ".join("vdd" if b else "0" for b in (p3, p2, p1, p0, ext))
    deck.append(f"Xdiv vdd 0 out {pins} fb bora_div")
    deck.append("Xbuf vdd 0 out cko bora_buf")
    deck.append("Ccl cko 0 {20f*cscale}")
    deck.append("Xcp vdd 0 0 0 vdd 0 vdd ibcp vctrl bora_cp")  # ICP = 1, UP = DN = 0
    for net in ("out", "ibcp", "vpre"):
        deck.append(f"Cw_{net} {net} 0 {{cwire*cscale}}")
    deck.append(f".ic v(vdd)={vdd}")  # started from rest (uic): the supply's nodes at VDD
    deck.append(".control")
    deck.append(f"tran {TSTEP} {start + n * hold:.6g} uic")
    deck.append("write ring.raw v(out)")
    deck.append(".endc")
    deck.append(".end")
    run(setup, name, "\n".join(deck) + "\n")
    d = read_raw(setup.workdir / name / "ring.raw")
    edges = measure.crossings(d["time"], d["v(out)"], vdd / 2, "rise")
    out = []
    for k in range(n):
        t0, t1 = start + k * hold + settle, start + (k + 1) * hold
        e = measure.window(edges, t0, t1, need=5)
        f = measure.frequency(e)
        h = len(e) // 2
        f_a, f_b = measure.frequency(e[:h + 1]), measure.frequency(e[h:])
        if abs(f_a / f_b - 1) > 2e-3:
            raise SimError(f"{name}: step {k} has not settled: {f_a / 1e9:.4f} then "
                           f"{f_b / 1e9:.4f} GHz")
        out.append(f)
    return out


# ---------------------------------------------------------------- the loop

def ref_source(vdd: float, t_first: float) -> str:
    """REF: 50 % duty, rising edges at t_first + k*TREF (k >= 0), low before; every edge after
    the node stp is raised comes STEP_PS later. A smooth source (a tanh of a sine, 10-90 % in
    about 20 ps) sets no breakpoints, and stp is a DC source that the run alters mid-period."""
    k = TREF / (2 * np.pi * 20e-12) * 2.2  # sharpness for a 20 ps edge
    ph = f"(time-{t_first:.9g}-{STEP_PS * 1e-12:.3g}*v(stp))"
    return "\n".join([
        "Vstp stp 0 0",
        f"Bref ref 0 V = time < {t_first - TREF / 4:.9g} ? 0 : "
        f"{vdd / 2:.6g}*(1+tanh({k:.4g}*sin({2 * np.pi / TREF:.9g}*{ph})))"])


def loop_deck(setup: Setup, title: str, code: int, vc0: float, ref_src: str, t_stop: float,
              icp: int, save: str | None, t_cpen: float | None = None,
              control: str | None = None) -> str:
    """The loop deck; the pump is enabled at t_cpen (never, if None), as the sequencer enables
    it when it closes the loop, so that the PFD's state from rest does not reach the filter."""
    vdd = corner_value("vdd")
    p3, p2, p1, p0, ext = P_BITS[N_LOCK]
    deck = [f"BORA loop bench: the loop at N = {N_LOCK} ({title})",
            setup.preamble(["bora_vco", "bora_div", "bora_pll"])]
    deck.append(f"Vdd vdd 0 {vdd}")
    deck.append(ref_src)
    # the logic's outputs: static levels, each through a 100 ohm driver
    i1, i0 = bits(icp, 2)
    t3, t2, t1, t0 = bits(code, 4)
    for nm, b in (("en", 1), ("pre", 0), ("t3", t3), ("t2", t2), ("t1", t1),
                  ("t0", t0), ("i1", i1), ("i0", i0), ("p3", p3), ("p2", p2), ("p1", p1),
                  ("p0", p0), ("ext", ext)):
        deck.append(f"V{nm} {nm}_d 0 {level(b, vdd)}")
        deck.append(f"R{nm} {nm}_d {nm} 100")
    if t_cpen is None:
        deck.append("Vcpen cpen_d 0 0")
    else:
        deck.append(f"Vcpen cpen_d 0 PWL(0 0 {t_cpen:.6g} 0 {t_cpen + 20e-12:.6g} {vdd})")
    deck.append("Rcpen cpen_d cpen 100")
    deck.append("Xpll vdd 0 ref en t3 t2 t1 t0 pre cpen i1 i0 p3 p2 p1 p0 ext fb cko bora_pll")
    deck.append("Ccl cko 0 {20f*cscale}")  # the clock tree's input
    # started from rest (uic), with the filter's capacitors charged to the lock point
    deck.append(f".ic v(vdd)={vdd} v(xpll.vctrl)={vc0:.5f} v(xpll.xlf.nz)={vc0:.5f}")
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


def first_fb(setup: Setup, code: int, vc0: float, icp: int) -> float:
    """The first regular FB edge from rest, with REF held low and the pump off: the loop run's
    start is the same up to there, so that REF can be placed a known phase error after it. From
    rest the divider may first give a short cycle; the edge taken is the first that begins a
    period within 20 % of the reference's (the pump, enabled only after REF's first edge, does
    not see the ones before)."""
    vdd = corner_value("vdd")
    t_stop = T_START + 6 * TREF
    deck = loop_deck(setup, "first FB edges", code, vc0, "Vref ref 0 0", t_stop, icp,
                     "fb.raw v(fb)", None)
    run(setup, "first_fb", deck)
    d = read_raw(setup.workdir / "first_fb" / "fb.raw")
    fb = measure.crossings(d["time"], d["v(fb)"], vdd / 2, "rise")
    fb = fb[fb > T_START]  # an edge while the supply and bias come up is no divided edge
    for k in range(len(fb) - 1):
        if 0.8 * TREF < fb[k + 1] - fb[k] < 1.2 * TREF:
            if k:
                log(f"FB from rest: {k} short cycle(s) first, periods "
                    + ", ".join(f"{x * 1e9:.3f}" for x in np.diff(fb[:k + 2])) + " ns")
            return float(fb[k])
    raise SimError(f"FB gave no period near the reference's 4 ns in {t_stop * 1e9:.1f} ns from "
                   f"rest (edges at {', '.join(f'{x * 1e9:.3f}' for x in fb)} ns): the lock "
                   "point is wrong or the divider does not run")


def settle_control(t_first: float, t_end: float, vth: float) -> str:
    """The .control block of the loop run: it stops the transient every CHECK_EVERY reference
    cycles from CHECK_FIRST on, a quarter period after a REF rising edge (REF high and flat, so
    that altering stp there moves no edge), reads the PFD error (the first FB rise after each of
    the last FLAT_CYCLES REF edges less half a period, less that REF edge) and, once its spread
    is within FLAT_PS, or at CHECK_LAST, raises stp: REF is delayed by STEP_PS from the next edge
    on. The run then goes on for AFTER_CYCLES and stops."""
    return "\n".join([
        ".control",
        f"let tfirst = {t_first:.9g}",
        f"let tref = {TREF:.6g}",
        f"let kchk = {CHECK_FIRST}",
        "let settled = 0",
        f"let tstop = tfirst + (kchk + 0.25)*tref",
        "stop when time > $&tstop",
        f"tran {TSTEP} {t_end:.9g} uic",
        f"while kchk <= {CHECK_LAST}",
        f"  let e = vector({FLAT_CYCLES})",
        "  let j = 0",
        f"  while j < {FLAT_CYCLES}",
        f"    let tk = tfirst + (kchk - {FLAT_CYCLES - 1} + j)*tref",
        "    let tdk = tk - 0.5*tref",
        f"    meas tran fbt when v(fb)={vth:.6g} rise=1 td=$&tdk",
        "    let e[j] = fbt - tk",
        "    let j = j + 1",
        "  end",
        "  let spread = vecmax(e) - vecmin(e)",
        "  echo check_edge = $&kchk",
        "  echo check_spread_ps = $&spread",
        f"  if spread < {FLAT_PS * 1e-12:.3g}",
        "    let settled = 1",
        "    break",
        "  end",
        f"  if kchk >= {CHECK_LAST}",
        "    break",
        "  end",
        f"  let kchk = kchk + {CHECK_EVERY}",
        "  let tstop = tfirst + (kchk + 0.25)*tref",
        "  delete all",
        "  stop when time > $&tstop",
        "  resume",
        "end",
        "alter vstp dc=1",
        "let kstep = kchk + 1",
        "echo step_edge = $&kstep",
        "echo settled = $&settled",
        f"let tstop = tfirst + (kstep + {AFTER_CYCLES})*tref",
        "delete all",
        "stop when time > $&tstop",
        "resume",
        "write loop.raw v(ref) v(fb) v(cko) v(xpll.vctrl) i(vdd) v(stp)",
        "echo loop_done = 1",
        ".endc",
    ])


def loop_run(setup: Setup, name: str, code: int, vc0: float, t_first: float,
             icp: int = 1) -> dict:
    """The loop from rest, REF's first edge at t_first, settled and stepped by the run itself."""
    vdd = corner_value("vdd")
    t_end = t_first + (CHECK_LAST + AFTER_CYCLES + 2) * TREF
    deck = loop_deck(setup, name, code, vc0, ref_source(vdd, t_first), t_end, icp,
                     None, t_first + 0.5 * TREF,
                     control=settle_control(t_first, t_end, vdd / 2))
    out = run(setup, name, deck, expect=["loop_done", "step_edge", "settled"])
    d = read_raw(setup.workdir / name / "loop.raw")
    d["t_first"] = t_first
    d["k_step"] = int(out["step_edge"])
    d["settled_in_run"] = bool(out["settled"])
    d["vdd"] = vdd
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


def analyse(d: dict) -> dict:
    """The settled window is the last FLAT_CYCLES reference cycles before the step."""
    vdd = d["vdd"]
    t = d["time"]
    ref = measure.crossings(t, d["v(ref)"], vdd / 2, "rise")
    fb = measure.crossings(t, d["v(fb)"], vdd / 2, "rise")
    cko = measure.crossings(t, d["v(cko)"], vdd / 2, "rise")
    t_step = d["t_first"] + d["k_step"] * TREF
    res = {"t_step": t_step}
    res["loose_t"], res["loose_err"] = loose_error(ref, fb)
    # the PFD error over the settled window, edge by edge (a slip there raises: not settled)
    t_a = t_step - (FLAT_CYCLES + 0.5) * TREF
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
    # the step response, less the pre-step mean
    if err is not None:
        post_ref = ref[ref >= t_step - 0.1 * TREF]
        post_fb = fb[fb > t_step - 0.6 * TREF]
        try:
            ts, es = measure.phase_error(post_ref, post_fb)
            res["step_t"], res["step_err"] = ts - t_step, es - np.mean(err)
        except measure.MeasureError as exc:
            log(f"the step response does not pair edge for edge: {exc}")
    return res


def bands_for_lock(setup: Setup) -> tuple[int, float]:
    """The code that the search takes for N = 16, and the VCTRL of lock at that code."""
    vdd = corner_value("vdd")
    target = N_LOCK * FREF
    # the bands at three VCTRL points about mid-window, and each code's VPRE, as the oscillator
    # bench reads them (bora.oscsim), at the corner's temperature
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
    code, trail = search.search(lambda c: bands[c].at(vpre[c]), N_LOCK)
    log("search (code, count): " + ", ".join(f"({c}, {n})" for c, n in trail)
        + f" -> code {code}")
    # the lock point, with the loads the ring has in the loop: about the band's estimate, then
    # finely about the first reading
    vc0 = bands[code].vctrl_for(target)
    vcs = [round(vc0 + d, 5) for d in (-0.03, 0.0, 0.03)]
    for name in ("ring_vctrl", "ring_vctrl_fine"):
        f_vc = ring_steps(setup, name, code, vcs)
        for v, f in zip(vcs, f_vc):
            log(f"{name}: code {code} VCTRL {v:.5f} V: {f / 1e9:.5f} GHz")
        f_arr = np.array(f_vc)
        if not (f_arr.min() <= target <= f_arr.max()):
            raise SimError(f"code {code} does not reach {target / 1e9:.3f} GHz over VCTRL "
                           f"{vcs[0]}..{vcs[-1]} V with the loop's loads")
        order = np.argsort(f_arr)
        vc0 = float(np.interp(target, f_arr[order], np.array(vcs)[order]))
        vcs = [round(vc0 + d, 5) for d in (-0.006, 0.0, 0.006)]
    log(f"lock point: code {code}, VCTRL {vc0:.5f} V")
    return code, vc0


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
    ap.add_argument("--plot", default=None, help="draw the lock transient to this PNG")
    ap.add_argument("--csv", default=None, help="write the phase error and step response")
    a = ap.parse_args()
    if not a.loop:
        print("pll_bench.py: the model bench is not built yet; only --loop runs", file=sys.stderr)
        return 2
    behav = set(LEAF_CELLS) if a.behav == "all" else {c for c in a.behav.split(",") if c}
    global METHOD, TSTEP
    METHOD = a.method
    if (METHOD != "trap" or a.tstep) and os.environ.get("SIGNOFF_HEADER"):
        raise SimError("--method and --tstep are for work outside signoff")
    TSTEP = a.tstep or TSTEP
    setup = Setup.from_env(workdir=a.workdir, corner=a.corner, behav=behav, level_dir=a.levels)
    log(f"corner {setup.corner}, vdd {corner_value('vdd')} V, temp {corner_value('temp')} C, "
        f"rscale {corner_value('rscale')}, cscale {corner_value('cscale')}")
    code, vc0 = bands_for_lock(setup)
    t_fb = first_fb(setup, code, vc0, 1)
    t_first = t_fb + INITIAL_ERROR
    log(f"first FB edge from rest at {t_fb * 1e9:.4f} ns; REF's first edge "
        f"{INITIAL_ERROR * 1e12:.0f} ps after it")
    d = loop_run(setup, "loop", code, vc0, t_first)
    res = analyse(d)
    log(f"REF step at edge {d['k_step']} ({res['t_step'] * 1e9:.1f} ns); the run "
        f"{'found' if d['settled_in_run'] else 'did not find'} the PFD error flat; spread over "
        f"the {FLAT_CYCLES} cycles before the step {res['flat_ps']:.3f} ps (limit {FLAT_PS})")
    settled = res["flat_ps"] <= FLAT_PS
    w0, w1 = res["window"]
    log(f"window {w0 * 1e9:.1f} to {w1 * 1e9:.1f} ns; f_out {res['f_out'] / 1e9:.6f} GHz")
    out = {"freq_err_ppm": res["freq_err_ppm"], "power_mw": res["power_mw"]}
    if settled:
        out["spur_dbc"] = res["spur_dbc"]
        out["spe_ps"] = res["spe_ps"]
    else:
        log("NOT SETTLED: the PFD error was not flat within "
            f"{FLAT_PS} ps; spur_dbc and spe_ps are not printed "
            f"(last window: spur {res['spur_dbc']:.1f} dBc, spe {res.get('spe_ps', float('nan')):.2f} ps)")
    for k, v in out.items():
        print(f"{k} = {v:.6g}", flush=True)
    csv_path = Path(a.csv) if a.csv else setup.workdir / "step_response.csv"
    with open(csv_path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["kind", "t_s", "err_s"])
        for tt, ee in zip(res["loose_t"], res["loose_err"]):
            w.writerow(["run", f"{tt:.6e}", f"{ee:.6e}"])
        for tt, ee in zip(res.get("step_t", []), res.get("step_err", [])):
            w.writerow(["step", f"{tt:.6e}", f"{ee:.6e}"])
    log(f"phase error and step response written to {csv_path}")
    if a.plot:
        plot(d, res, a.plot, setup.corner)
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"CPU time of the ngspice runs: {(ru.ru_utime + ru.ru_stime) / 60:.1f} minutes")
    return 0


def plot(d: dict, res: dict, path: str, corner: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(3, 1, figsize=(6.4, 6.0), sharex=True)
    t = d["time"] * 1e9
    ax[0].plot(t, d["v(xpll.vctrl)"], lw=0.8)
    ax[0].set_ylabel("VCTRL (V)")
    ax[1].plot(res["loose_t"] * 1e9, res["loose_err"] * 1e12, ".", ms=2)
    ax[1].set_ylabel("FB - REF (ps)")
    ax[1].axvline(res["t_step"] * 1e9, color="0.5", lw=0.8, ls="--")
    w0, w1 = res["window"]
    for a_ in ax[:2]:
        a_.axvspan(w0 * 1e9, w1 * 1e9, color="0.9")
    # supply power averaged over each reference period (the start from rest is off the scale)
    edges = np.arange(d["t_first"], d["time"][-1], TREF)
    pm = [mean_power(d, a, b) * 1e3 for a, b in zip(edges[:-1], edges[1:])]
    ax[2].plot(edges[1:] * 1e9, pm, lw=0.8)
    ax[2].set_ylim(0, 1.5 * float(np.median(pm)))
    ax[2].set_ylabel("supply (mW)")
    ax[2].set_xlabel("time (ns)")
    ax[0].set_title(f"BORA lock at N = 16, {corner}: settled window shaded, 25 ps REF step dashed",
                    fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


if __name__ == "__main__":
    sys.exit(main())
