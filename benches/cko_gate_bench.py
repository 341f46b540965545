#!/usr/bin/env python3
"""CKO gate bench: CKO pulses before CKOEN rises, bora_pll from power-up with EN low.

    cko_gate_bench.py [--corner tt] [--workdir DIR]    (under signoff: one run per corner)

Prints early_cko_pulses and '#' lines on the phases, CKO while EN is low and CKO after CKOEN.
"""

from __future__ import annotations

import argparse
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pll_bench  # noqa: E402
from bora import measure  # noqa: E402
from bora.pfd import clock_driver  # noqa: E402
from bora.spice import FIGURE, Setup, SimError, corner_value, read_raw, run  # noqa: E402

# The sequence is the logic's (OFF, BIAS, SEARCH, CLOSE, lock, CKOEN), compressed: BIAS lasts
# 80 REF cycles (320 ns) and the search several windows, here 2.5 ns and none (the trim held at
# 8, the search's first code). The gate's state follows EN, CKOEN and IN's edges only, not how
# far bias and filter have settled, and the run holds every state that the gate meets in the
# full sequence: the ring stopped with EN low, its start from rest, the ring running with
# CKOEN low, pump off and then on, and CKOEN's rise; a longer phase repeats the same state.
# (IN high and mid-rail while EN is low: the buffer alone, build/h2/enchk2_tt, ss, ff.)
T_EN = 1e-9        # s: EN (and PRE) rise; before it, from power-up, the logic's OFF state (IN
# and CKO flat from 20 ps on at tt: build/h2/dev3_tt)
T_REF = T_EN + 0.5e-9  # s: REF's first edge
T_CLOSE = T_REF + 0.5 * pll_bench.TREF  # s: PRE falls and CPEN rises (half a period after REF's
# first edge, once the PFD has reset from its state at rest, as in the loop bench)
T_CKOEN = T_CLOSE + 2e-9  # s: CKOEN starts to rise
T_END = T_CKOEN + 2e-9    # s: 2 ns of CKO after CKOEN, the sign that the gate opens (7.5 ns in
# all: the run's cost is its 3 ps steps, about 0.04 CPU-minutes a ns at tt, build/h2/dev_tt)
EDGE = 20e-12      # s: EN, PRE and CPEN edges (the loop bench's)
CKOEN_EDGE = 100e-12  # s: CKOEN's edge, a slow one (note "Loop bench: the run stopped at ff at
# the first REF edge after CKOEN rose")
CODE = 8           # the search's first code
ICP = 1
TSTEP = "3p"       # largest step, as the loop bench's
OPEN_MIN = 2       # CKO pulses after CKOEN below this, or below IN's less two (the retiming
# takes one), and the gate did not open: the run fails
LOW = 0.1          # share of VDD: CKO above this is no longer low
HYST = 0.1         # share of VDD either side of VDD/2: a pulse's rise through VDD/2
# the latch's worst power-up state: its nodes as they stand with CKOEN high taken, gate open
OPEN_IC = {"m": 1, "mb": 0, "s": 0, "gt": 1}
# the stopped ring's output (IN) held low: its last node n7 high. With IN low the slave follows
# the master, so the gate's state as EN rises is the master's (with IN high it is the slave's)
# the output stage at rest: from uic, mid at 0 V drove CKO to 0.12 VDD for 10 ps through the
# output PMOS before any gate could act (build/h2/dev_tt/gate/dbg.sp)
RING_FROM = 1e-9   # s after EN: the ring's frequency is read from here to CKOEN
VECTORS = ("v(cko)", "v(ckoen)", "v(en)", "v(xpll.out)", "v(fb)", "v(xpll.vctrl)")


def log(msg: str) -> None:
    print("# " + msg, flush=True)


def cpu_minutes() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (ru.ru_utime + ru.ru_stime) / 60


def count_pulses(t, v, vdd: float, t0: float, t1: float) -> int:
    """CKO's pulses from t0 to t1: each rise through VDD/2 (from below VDD/2 - HYST x VDD to
    VDD/2 + HYST x VDD or above; CKO already there at t0 counts), and each excursion above
    LOW x VDD that holds no such rise (a runt or a mid-rail level counts as one pulse).
    Raises measure.MeasureError on waveforms it cannot read or an empty window."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise measure.MeasureError(f"t and v: shapes {t.shape} and {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasureError("t or v holds NaN or inf")
    m = (t >= t0) & (t < t1)
    if np.count_nonzero(m) < 2:
        raise measure.MeasureError(f"no samples from {t0:.6g} to {t1:.6g} s")
    lo, hi, low = (0.5 - HYST) * vdd, (0.5 + HYST) * vdd, LOW * vdd
    count, state, rises = 0, "low", 0
    for x in v[m]:
        if state == "low":
            if x >= hi:
                count, state, rises = count + 1, "high", 1
            elif x > low:
                state, rises = "mid", 0
        elif state == "mid":
            if x >= hi:
                count, state, rises = count + 1, "high", rises + 1
            elif x <= low:
                count += rises == 0
                state = "low"
        elif x <= low:
            state = "low"
        elif x < lo:
            state = "mid"
    return count + (state == "mid" and rises == 0)


def deck(setup: Setup, vdd: float) -> str:
    """The run: bora_pll from rest (uic) with the logic's outputs stepped as its sequence
    steps them, the buffer's latch preset open, and a progress line at each phase's start."""
    p3, p2, p1, p0, ext = pll_bench.P_BITS[pll_bench.N_LOCK]
    i1, i0 = pll_bench.bits(ICP, 2)
    t3, t2, t1, t0 = pll_bench.bits(CODE, 4)
    lines = [f"BORA CKO gate bench: bora_pll from power-up with EN low ({setup.corner})",
             setup.preamble(["bora_vco", "bora_div", "bora_pll"]).rstrip(),
             f"Vdd vdd 0 {vdd}",
             f"Vddb vddb 0 {vdd}",
             pll_bench.ref_source(vdd, T_REF),
             clock_driver("dr", "ref", "refd", vdd="vddb"),
             "* the logic's outputs, each through a 100 ohm driver"]
    for nm, b in (("t3", t3), ("t2", t2), ("t1", t1), ("t0", t0), ("i1", i1), ("i0", i0),
                  ("p3", p3), ("p2", p2), ("p1", p1), ("p0", p0), ("ext", ext)):
        lines.append(f"V{nm} {nm}_d 0 {pll_bench.level(b, vdd)}")
    up = lambda t, e=EDGE: f"PWL(0 0 {t:.6g} 0 {t + e:.6g} {vdd})"
    lines += [f"Ven en_d 0 {up(T_EN)}",
              f"Vpre pre_d 0 PWL(0 0 {T_EN:.6g} 0 {T_EN + EDGE:.6g} {vdd} {T_CLOSE:.6g} {vdd} "
              f"{T_CLOSE + EDGE:.6g} 0)",
              f"Vcpen cpen_d 0 {up(T_CLOSE)}",
              f"Vckoen ckoen_d 0 {up(T_CKOEN, CKOEN_EDGE)}"]
    for nm in ("t3", "t2", "t1", "t0", "i1", "i0", "p3", "p2", "p1", "p0", "ext", "en", "pre",
               "cpen", "ckoen"):
        lines.append(f"R{nm} {nm}_d {nm} 100")
    lines += ["Xpll vdd 0 refd en t3 t2 t1 t0 pre cpen i1 i0 0 p3 p2 p1 p0 ext ckoen fb cko lkw "
              "bora_pll",
              "Ccl cko 0 {20f*cscale}",    # the clock tree's input
              "Clkw lkw 0 {0.5f*cscale}",  # the logic's sampling flip-flop
              # the filter is referred to VDD: a supply ramp leaves VDD - VCTRL at 0
              f".ic v(vdd)={vdd} v(vddb)={vdd} v(xpll.vctrl)={vdd} v(xpll.xlf.nz)={vdd}",
              "* the buffer's latch in its worst power-up state: the gate open (CKOEN high taken)",
              ".ic " + " ".join(f"v(xpll.xbuf.{n})={vdd * x:g}" for n, x in OPEN_IC.items()),
              "* the output stage at rest (mid high, CKO low); the stopped ring's output low",
              f".ic v(xpll.xbuf.mid)={vdd:g} v(cko)=0 v(xpll.xvco.n7)={vdd:g}",
              ".option rshunt=1e12 minbreak=1e-14",
              ".control"]
    marks = [T_EN, T_CLOSE, T_CKOEN]  # the phases of PHASES, each echoed as the run reaches it
    lines += [f"stop when time > {marks[0]:.6g}",
              f"tran {TSTEP} {T_END:.6g} uic"]
    for k in range(len(marks)):
        lines.append(f"echo gate_phase = {k + 1}")
        if k + 1 < len(marks):
            lines += ["delete all", f"stop when time > {marks[k + 1]:.6g}", "resume"]
    lines += ["delete all", "resume",
              "write gate.raw " + " ".join(VECTORS),
              "echo gate_done = 1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


PHASES = {1: "EN risen (BIAS: PRE high, pump off)", 2: "PRE low, CPEN high (loop closed)",
          3: "CKOEN rising"}


def progress(line: str) -> None:
    m = FIGURE.match(line)
    if m and m.group(1).lower() == "gate_phase":
        log(f"run at phase {int(float(m.group(2)))}: {PHASES.get(int(float(m.group(2))), '?')}")


def analyse(d: dict, vdd: float) -> dict:
    """The figures of a run's vectors. Raises SimError on a missing vector, CKOEN that never
    rose, or a gate that passed fewer than OPEN_MIN pulses after it."""
    miss = [k for k in ("time",) + VECTORS if k not in d]
    if miss:
        raise SimError(f"the run holds no vector {', '.join(miss)}")
    t, cko = d["time"], d["v(cko)"]
    try:
        t_on = float(measure.crossings(t, d["v(ckoen)"], vdd / 2, "rise")[0])
    except measure.MeasureError as exc:
        raise SimError(f"CKOEN never rose: {exc}") from exc
    try:
        t_en = float(measure.crossings(t, d["v(en)"], vdd / 2, "rise")[0])
    except measure.MeasureError as exc:
        raise SimError(f"EN never rose: {exc}") from exc
    off = t < t_en
    out = {"t_on": t_on, "t_en": t_en,
           "early": count_pulses(t, cko, vdd, 0.0, t_on),
           "off_max": float(cko[off].max()), "off_end": float(cko[off][-1]),
           "in_off": (float(d["v(xpll.out)"][off].min()), float(d["v(xpll.out)"][off].max())),
           "before_max": float(cko[t < t_on].max()),
           "after": count_pulses(t, cko, vdd, t_on, t[-1] + 1e-15),
           "in_after": count_pulses(t, d["v(xpll.out)"], vdd, t_on, t[-1] + 1e-15)}
    try:
        fb = measure.crossings(t, d["v(fb)"], vdd / 2, "rise")
        out["fb"] = fb[fb > t_en]
    except measure.MeasureError:
        out["fb"] = np.array([])
    run_in = (t > t_en + RING_FROM) & (t < t_on)
    try:
        e = measure.crossings(t[run_in], d["v(xpll.out)"][run_in], vdd / 2, "rise")
        out["f_ring"] = measure.frequency(e)
    except measure.MeasureError as exc:
        raise SimError(f"the ring gave no edges from {RING_FROM * 1e9:g} ns after EN to CKOEN: "
                       f"{exc}") from exc
    out["vctrl"] = float(np.interp(t_on, t, d["v(xpll.vctrl)"]))
    if out["after"] < max(OPEN_MIN, out["in_after"] - 2):
        raise SimError(f"CKO gave {out['after']} pulse(s) in {(t[-1] - t_on) * 1e9:.2f} ns after "
                       f"CKOEN rose (IN {out['in_after']}): the gate did not open")
    return out


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default=None, help="outside signoff: tt, ss or ff")
    ap.add_argument("--workdir", default=None)
    a = ap.parse_args()
    setup = Setup.from_env(workdir=a.workdir, corner=a.corner)
    vdd = corner_value("vdd")
    log(f"corner {setup.corner}, vdd {vdd} V, temp {corner_value('temp')} C, rscale "
        f"{corner_value('rscale')}, cscale {corner_value('cscale')}; largest step {TSTEP}")
    log(f"timeline (compressed; the logic's BIAS is 320 ns): EN low from power-up to "
        f"{T_EN * 1e9:g} ns; EN and PRE high, pump off (BIAS, trim code {CODE}, N "
        f"{pll_bench.N_LOCK}) to {T_CLOSE * 1e9:g} ns, REF's first edge at {T_REF * 1e9:g} ns; "
        f"PRE low and CPEN high (loop closed, ICP code {ICP}) from {T_CLOSE * 1e9:g} ns; CKOEN "
        f"rises from {T_CKOEN * 1e9:g} ns; end at {T_END * 1e9:g} ns")
    log("the buffer's latch starts open (.ic " + ", ".join(
        f"{n} {'VDD' if x else 'VSS'}" for n, x in OPEN_IC.items()) + "): only EN can hold "
        "CKO low until CKOEN")
    c0 = cpu_minutes()
    try:
        run(setup, "gate", deck(setup, vdd), expect=["gate_done"], on_line=progress)
        bad = [ln for ln in (setup.workdir / "gate" / "run.log").read_text().splitlines()
               if "IC on non-existent node" in ln]
        if bad:  # a preset that did not take would leave the latch's start to luck
            raise SimError("the preset names a node that the netlist lacks: " + bad[0].strip())
        d = read_raw(setup.workdir / "gate" / "gate.raw")
        r = analyse(d, vdd)
    except (SimError, measure.MeasureError) as exc:
        log(f"FAILED: {exc}")
        log(f"CPU time of the ngspice runs: {cpu_minutes() - c0:.2f} minutes")
        return 1
    lo, hi = r["in_off"]
    log(f"run {setup.workdir / 'gate'}: EN rose at {r['t_en'] * 1e9:.3f} ns, CKOEN at "
        f"{r['t_on'] * 1e9:.3f} ns (VDD/2)")
    log(f"while EN was low: CKO {r['off_max'] / vdd:.4f} VDD at most, {r['off_end'] / vdd:.4f} "
        f"VDD as EN rose; IN (the ring's output) from {lo / vdd:.3f} to {hi / vdd:.3f} VDD")
    log(f"before CKOEN rose: CKO {r['before_max'] / vdd:.4f} VDD at most; the ring at "
        f"{r['f_ring'] / 1e9:.3f} GHz from {RING_FROM * 1e9:g} ns after EN; {len(r['fb'])} FB "
        f"edge(s) after EN; VCTRL {r['vctrl']:.4f} V as CKOEN rose")
    log(f"after CKOEN rose: {r['after']} CKO pulses in {(d['time'][-1] - r['t_on']) * 1e9:.2f} "
        f"ns against {r['in_after']} of IN: the gate opens")
    log(f"CPU time of the ngspice runs: {cpu_minutes() - c0:.2f} minutes")
    print(f"early_cko_pulses = {r['early']}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
