#!/usr/bin/env python3
"""Ripple run: the transistor loop with 2 mV at 20 MHz on VDD beside the model.

A design run outside CI: .venv/bin/python benches/ripple_run.py --corner tt --n 17 --code 8
--icp 3 --workdir build/<folder>. Two loop runs from one start, with and without the sine.
"""

from __future__ import annotations

import argparse
import json
import math
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import pll_bench as pb  # noqa: E402
from bora import blocks_noise, measure  # noqa: E402
from bora.modelbench import measure_loop_parts  # noqa: E402
from bora.spice import FIGURE, Setup, SimError, corner_value, read_raw, run  # noqa: E402
from model import bora_model as bm  # noqa: E402
from model.blocks import Supply  # noqa: E402
from model.loopsim import BandFit  # noqa: E402

F_RIP = bm.F_MOD        # Hz: the supply sine of the deterministic-jitter row
A_RIP = bm.A_MOD        # V: its amplitude
RAMP = 2                # ripple periods of the raised-cosine onset: the model's onset transient
# is 0.14 % of the steady pp in the 4th period, 0.06 % in the 5th (N 17, ICP 3 at tt, printed by
# build/h5/tt_n17_c8_i3_b), so that the loop's slow tail is not read
WAIT = 1                # whole periods after the ramp before the reading (model: 1.2 % in it)
MEAS = 2                # whole periods read: 2 cost 13.8 and 14.1 CPU-minutes a run at tt
# (build/h5/tt_n17_c8_i3_b), a third about 1.6 more at 2.0 CPU-s a ns (build/h5/cost_loop), over
# the 15 that a run may take
CHECK_LAST = 35         # the ripple starts at the first settled check, or at this one
PAIR_MAX = 0.25         # an edge pair's difference, as a share of the output period, at most
SAVE = " v(vdd)"


def log(msg: str) -> None:
    print("# " + msg, flush=True)


# ---------------------------------------------------------------- edge trains (pure)

def pair_edges(a, b, t0: float, t1: float, period: float) -> tuple[np.ndarray, np.ndarray]:
    """Edge by edge, a less b, for the edges of `a` in [t0, t1), each paired in order with b's
    from the one nearest a's first. Returns (a's times, a - b). Raises ValueError if either
    train runs short or a pair is more than PAIR_MAX periods apart."""
    a = np.asarray(a, float)
    b = np.asarray(b, float)
    wa = a[(a >= t0) & (a < t1)]
    if wa.size < 2:
        raise ValueError(f"{wa.size} edge(s) of the first train in the window")
    if b.size == 0:
        raise ValueError("the second train is empty")
    j = int(np.argmin(np.abs(b - wa[0])))
    wb = b[j:j + wa.size]
    if wb.size < wa.size:
        raise ValueError(f"the second train holds {wb.size} edges for the first's {wa.size}")
    d = wa - wb
    bad = np.flatnonzero(np.abs(d) > PAIR_MAX * period)
    if bad.size:
        k = int(bad[0])
        raise ValueError(f"edge {k} at {wa[k]:.12g} s is {d[k] * 1e12:.2f} ps from its pair "
                         f"({bad.size} such pair(s)): an edge is missing or doubled")
    return wa, d


def pp_periods(t, d, t_start: float, period: float, count: int) -> tuple[float, list[float]]:
    """Peak to peak of d over `count` whole periods from t_start, and of each period alone.
    Raises ValueError if a period holds fewer than 4 samples or the samples end early."""
    t = np.asarray(t, float)
    d = np.asarray(d, float)
    if t.size == 0 or t[-1] < t_start + count * period - 0.02 * period:
        raise ValueError("the edges end before the last whole period")
    each = []
    for k in range(count):
        m = (t >= t_start + k * period) & (t < t_start + (k + 1) * period)
        if np.count_nonzero(m) < 4:
            raise ValueError(f"period {k} holds {np.count_nonzero(m)} samples")
        each.append(float(np.ptp(d[m])))
    m = (t >= t_start) & (t < t_start + count * period)
    return float(np.ptp(d[m])), each


def tone(t, d, f: float) -> tuple[complex, float]:
    """Least squares of d = c0 + c1 (t - t_mid) + Re(A exp(j 2 pi f t)) + its 2nd and 3rd
    harmonics: (A, the rms residual). Raises ValueError on under one period or 8 samples."""
    t = np.asarray(t, float)
    d = np.asarray(d, float)
    if t.size < 8 or (t[-1] - t[0]) * f < 1 - 1e-9:
        raise ValueError("the samples span less than one period")
    w = 2 * np.pi * f
    cols = [np.ones_like(t), t - 0.5 * (t[0] + t[-1])]
    for h in (1, 2, 3):
        cols += [np.cos(h * w * t), np.sin(h * w * t)]
    m = np.column_stack(cols)
    c, *_ = np.linalg.lstsq(m, d, rcond=None)
    return complex(c[2], -c[3]), float(np.sqrt(np.mean((d - m @ c) ** 2)))


# ---------------------------------------------------------------- the model at the point

def model_point(b, n: int, code: int, icp: int, s_ring: float, s: Supply) -> dict:
    """The model's dj_pp_ps terms at N n, trim code `code`, ICP code icp (the loop's parts
    from b), with the ring's S s_ring and the divider, PFD/pump and buffer terms of s, at the
    lesser and the greater pump current: 2 x (S (A/VDD) / (2 pi fm) |1 - H|, (divider + PFD and
    pump) A |H|, buffer A), as bora_model.supply_jitter_pp."""
    fits = {c: BandFit(bc) for c, bc in b.bands.items()}
    fit = fits[code]
    v = fit.vctrl_of(n * b.fref, 0.0, b.vdd)
    lp = bm.LockPoint(n, code, v, [], v is not None and not (fit.lo <= v <= fit.hi))
    op = bm.judged(b, fits, lp, icp)
    fl = b.filt
    td = 0.5 / b.fref + b.divider.delay
    out = {"vctrl": op.vctrl, "kvco": op.kvco, "note": op.note, "td": td, "by": {}}
    for which, i_cp in (("lesser", min(op.icp_up, op.icp_dn)),
                        ("greater", max(op.icp_up, op.icp_dn))):
        L = complex(bm.open_loop(F_RIP, i_cp, op.kvco, n, fl.r1, fl.c1, fl.c2, td))
        h = L / (1 + L)
        ring = 2 * abs(s_ring) * (A_RIP / b.vdd) / (2 * np.pi * F_RIP) * abs(1 - h)
        divpfd = 2 * (abs(s.divider) + abs(s.pfd_pump)) * A_RIP * abs(h)
        buf = 2 * abs(s.buffer) * A_RIP
        tot = bm.supply_jitter_pp(s_ring, s.divider, s.pfd_pump, s.buffer, h, b.vdd)
        out["by"][which] = {"icp": i_cp, "1-h": abs(1 - h), "h": abs(h), "ring": ring,
                            "divpfd": divpfd, "buffer": buf, "total": tot}
    out["worst"] = max(out["by"], key=lambda k: out["by"][k]["total"])
    return out


def onset(b, n: int, kvco: float, i_cp: float, periods: int) -> list[float]:
    """The model's ring term after the run's onset (RAMP periods of raised cosine, then the
    sine): each whole ripple period's pp from the onset on, as a share of the steady pp less
    one (continuous-time 1 - H, 0.5 ns samples over 20 us)."""
    dt, tw, t0 = 0.5e-9, 20e-6, 1e-6
    m = int(round(tw / dt))
    t = np.arange(m) * dt - t0
    te = RAMP / F_RIP
    env = np.clip(t / te, 0.0, 1.0)
    env = np.where(t < 0, 0.0, 0.5 * (1 - np.cos(np.pi * env)))
    y = np.cumsum(env * np.sin(2 * np.pi * F_RIP * t)) * dt
    f = np.fft.rfftfreq(m, dt)
    g = np.zeros(f.size, complex)
    fl = b.filt
    td = 0.5 / b.fref + b.divider.delay
    L = bm.open_loop(f[1:], i_cp, kvco, n, fl.r1, fl.c1, fl.c2, td)
    g[1:] = 1 / (1 + L)
    x = np.fft.irfft(np.fft.rfft(y) * g, n=m)
    Ls = complex(bm.open_loop(F_RIP, i_cp, kvco, n, fl.r1, fl.c1, fl.c2, td))
    steady = 2 * abs(1 / (1 + Ls)) / (2 * np.pi * F_RIP)
    per = int(round(1 / F_RIP / dt))
    i0 = int(round(t0 / dt))
    return [float(np.ptp(x[i0 + k * per:i0 + (k + 1) * per]) / steady - 1)
            for k in range(periods)]


# ---------------------------------------------------------------- the runs

def ripple_deck(base: str, amp: float, vdd: float) -> str:
    """The loop deck `base` (pll_bench.loop_deck) with VDD = the DC source in series with
    Brip: amp x a raised-cosine onset of RAMP periods x the sine at F_RIP from the time that
    v(trip) holds (100 ns units), once the run raises v(arip) to 1; and the logic's high outputs
    (EN, trim, ICP, CPEN, CKOEN) riding on VDD, as the logic on that supply would. REF's driver
    stays on its own clean supply. Raises SimError if a line to change is not found."""
    lines = base.splitlines()
    lines[0] = lines[0].replace("BORA loop bench:", "BORA ripple run (benches/ripple_run.py on "
                                "the loop bench's deck):")
    out = []
    hits = {"vdd": 0, "cpen": 0, "cki": 0}
    lvl = f"{vdd:g}"
    te = RAMP / F_RIP
    for ln in lines:
        w = ln.split()
        if ln == f"Vdd vdd 0 {vdd}":
            hits["vdd"] += 1
            ts = "v(trip)*1e-7"
            env = (f"((time < {ts}) ? 0 : ((time < {ts}+{te:.6g}) ? "
                   f"0.5*(1-cos({math.pi / te:.9g}*(time-{ts}))) : 1))")
            out += [f"Vdd vdd vrp {vdd}",
                    "Varip arip 0 0",
                    "Vtrip trip 0 0",
                    f"Brip vrp 0 V = v(arip)*{amp:.6g}*{env}*sin({2 * np.pi * F_RIP:.9g}*"
                    f"(time-{ts}))"]
        elif len(w) == 4 and w[0].startswith("V") and w[1].endswith("_d") and w[2] == "0" \
                and w[3] == lvl and w[0] != "Vcpen":
            out.append(f"E{w[0][1:]} {w[1]} 0 vdd 0 1")
        elif w and w[0] == "Vcpen" and "PWL(" in ln:
            hits["cpen"] += 1
            pwl = ln.split("PWL(", 1)[1].rstrip(")").split()
            unit = " ".join(f"{float(x) / vdd:g}" if k % 2 else x for k, x in enumerate(pwl))
            out += [f"Vcpen cpen_u 0 PWL({unit})", "Bcpen cpen_d 0 V = v(cpen_u)*v(vdd)"]
        elif w and w[0] == "Bcki":
            hits["cki"] += 1
            old = f"V = v(ckon)*{vdd / 2:.6g}*(1+tanh"
            if old not in ln:
                raise SimError("ripple deck: the CKOEN source is not the loop bench's")
            out.append(ln.replace(old, "V = v(ckon)*0.5*v(vdd)*(1+tanh"))
        else:
            out.append(ln)
    if any(v != 1 for v in hits.values()):
        raise SimError(f"ripple deck: the loop deck's lines were not found as expected: {hits}")
    return "\n".join(out) + "\n"


def ripple_control(t_first: float, t_end: float, vth: float, amp_on: int) -> str:
    """pll_bench.settle_control without the step, and before its write: the ripple from a tenth
    of a period after the settled check (v(trip), v(arip) = amp_on), then RAMP + WAIT + MEAS
    ripple periods, each echoed as it ends."""
    base = pb.settle_control(t_first, t_end, vth, CHECK_LAST, step=False, save=SAVE)
    lines = base.splitlines()
    k = [i for i, ln in enumerate(lines) if ln.startswith("write loop.raw")]
    if len(k) != 1:
        raise SimError("the settling control has no single write line")
    rip = ["let trip = tstop + 0.1*tref",
           "let triph = trip*1e7",
           "alter vtrip dc = $&triph",
           f"alter varip dc = {amp_on}",
           "let tripns = trip*1e9",
           "echo ripple_start_ns = $&tripns",
           "let kp = 1",
           f"while kp <= {RAMP + WAIT + MEAS}",
           f"  let tstop = trip + kp*{1 / F_RIP:.9g}",
           "  delete all",
           "  stop when time > $&tstop",
           "  resume",
           "  echo ripple_period = $&kp",
           "  let kp = kp + 1",
           "end"]
    return "\n".join(lines[:k[0]] + rip + lines[k[0]:])


class RippleLog(pb.CheckLog):
    """The loop bench's check log and the ripple's start and periods."""

    def __call__(self, line: str) -> None:
        m = FIGURE.match(line)
        if not m:
            return
        key, val = m.group(1).lower(), float(m.group(2))
        if key == "step_edge":
            log(f"{self.name}: the last check came at REF edge {val - 1:.0f}; no REF step")
        elif key != "ripple_start_ns" and key != "ripple_period":
            super().__call__(line)
        elif key == "ripple_start_ns":
            log(f"{self.name}: ripple onset at {val:.3f} ns")
        elif key == "ripple_period":
            log(f"{self.name}: ripple period {val:.0f} of {RAMP + WAIT + MEAS} done")


def _cpu() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def run_job(job: tuple) -> tuple:
    """One ngspice run in a worker process: (kind, setup, name, payload). Returns (kind,
    result, CPU-minutes of its ngspice)."""
    kind, setup, name, payload = job
    os.environ["SIGNOFF_CORNER"] = setup.corner
    c0 = _cpu()
    if kind == "loop":
        res = run(setup, name, payload, expect=["loop_done", "settled", "kon", "step_edge",
                                                 "ripple_start_ns"],
                  on_line=RippleLog(name))
    else:
        res = blocks_noise.ring_supply(setup, payload, corner_value("vdd"), name=name)
    return kind, res, (_cpu() - c0) / 60


def edges_of(d: dict, key: str) -> np.ndarray:
    """Rising crossings of key through half of v(vdd)."""
    return measure.crossings(d["time"], d[key] - 0.5 * d["v(vdd)"], 0.0, "rise")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--n", type=int, default=17)
    ap.add_argument("--code", type=int, default=8)
    ap.add_argument("--icp", type=int, default=3)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--supply", default=None, help="JSON whose 'supply' holds the model's "
                    "divider, pfd_pump and buffer terms (default model/corners/<corner>.json)")
    ap.add_argument("--plot", default=None, help="draw the edge differences to this PNG")
    a = ap.parse_args()
    if os.environ.get("SIGNOFF_HEADER"):
        raise SimError("the ripple run is a design run outside signoff")
    if a.n not in pb.P_BITS or not 0 <= a.code <= 15 or not 0 <= a.icp <= 3:
        raise SimError(f"N {a.n}, code {a.code}, ICP {a.icp}: out of range")
    wd = a.workdir or str(ROOT / "build" / "ripple" / f"{a.corner}_n{a.n}_c{a.code}_i{a.icp}")
    setup = Setup.from_env(workdir=wd, corner=a.corner)
    pb.TSTEP = pb.TSTEP_CORNER.get(setup.corner, pb.TSTEP)
    vdd = corner_value("vdd")
    spath = Path(a.supply or ROOT / "model" / "corners" / f"{setup.corner}.json")
    try:
        sd = json.loads(spath.read_text())["supply"]
        sup = Supply(**{k: float(sd[k]) for k in ("f_mod", "amp", "ring", "ring_dc", "divider",
                                                   "pfd_pump", "buffer")})
    except (OSError, ValueError, KeyError, TypeError) as exc:
        raise SimError(f"{spath}: no model supply terms: {exc!r}") from exc
    log(f"corner {setup.corner}, vdd {vdd} V, temp {corner_value('temp')} C; N {a.n}, code "
        f"{a.code}, ICP {a.icp}; largest loop step {pb.TSTEP}; work folder {setup.workdir}; "
        f"the model's divider, PFD/pump and buffer terms and N 16's S from {spath}")
    cpu = {}

    # the loop's parts, as the loop bench measures them (the model's |1 - H| at the point)
    c0 = _cpu()
    b = measure_loop_parts(setup, pb.note)
    cpu["the loop's block measurements"] = (_cpu() - c0) / 60
    fit = BandFit(b.bands[a.code])
    v_m = fit.vctrl_of(a.n * b.fref, float(b.bands[a.code].vctrl[0]),
                       float(b.bands[a.code].vctrl[-1]))
    if v_m is None:
        raise SimError(f"code {a.code} does not reach N x fref across its measured band")
    # S at the model's lock point (its own worker) beside the lock point's ring runs
    with ProcessPoolExecutor(max_workers=1) as ex:
        fs = ex.submit(run_job, ("ring", setup, "ring_supply",
                                 blocks_noise.LockPoint(a.code, float(v_m), a.n * b.fref)))
        c0 = _cpu()
        lp = pb.bands_for_lock(setup, b, n=a.n, at_code=a.code)
        t_fb = pb.first_fb(setup, lp.code, lp.vc_lock, a.icp, hold=True, n=a.n)
        # the REF driver's delay: REF running, the pump off, the filter held throughout
        t_d = t_fb + pb.START_ERROR
        t_dstop = t_d + 3 * pb.TREF
        drv = pb.loop_deck(setup, "REF driver delay", lp.code, lp.vc_lock,
                           pb.ref_source(vdd, t_d), t_dstop, a.icp, "drv.raw v(ref) v(refd)",
                           None, hold_until=t_dstop + 1e-9, n=a.n)
        run(setup, "ref_driver", drv)
        dd = read_raw(setup.workdir / "ref_driver" / "drv.raw")
        src = measure.crossings(dd["time"], dd["v(ref)"], vdd / 2, "rise")
        rfd = measure.crossings(dd["time"], dd["v(refd)"], vdd / 2, "rise")
        delay = pb.driver_delay(src, rfd, t_d - 0.1 * pb.TREF, t_dstop)
        cpu["lock point, first FB edge, REF driver"] = (_cpu() - c0) / 60
        _, rs, cpu["S at the point (ring_supply)"] = fs.result()
    log(f"S at the point (ring_supply at code {a.code}, VCTRL {v_m:.4f} V, the model's lock "
        f"point; run {setup.workdir / 'ring_supply'}): {rs.ring:.5f} %/% at {F_RIP / 1e6:g} MHz "
        f"(probe ring at {rs.f / 1e9:.4f} GHz); the model's S at N 16's point {sup.ring:.5f}")
    t_first = t_fb + pb.START_ERROR - delay
    log(f"first FB edge from rest at {t_fb * 1e9:.4f} ns with the filter held at "
        f"{lp.vc_lock:.5f} V; REF driver delay {delay * 1e12:.2f} ps; REF's first edge "
        f"{pb.START_ERROR * 1e12:.0f} ps after FB's at the PFD")

    # the model at the point, and its onset transient
    mp = model_point(b, a.n, a.code, a.icp, rs.ring, sup)
    m0 = model_point(b, a.n, a.code, a.icp, sup.ring, sup)
    w = mp["by"][mp["worst"]]
    tr = onset(b, a.n, mp["kvco"], w["icp"], RAMP + WAIT + MEAS + 2)
    log("the model's ring term after the onset, each ripple period's pp against the steady pp: "
        + ", ".join(f"{100 * x:+.2f} %" for x in tr) + f"; periods {RAMP + WAIT + 1} to "
        f"{RAMP + WAIT + MEAS} are read")

    # the two loop runs, side by side
    t_end = t_first + (CHECK_LAST + 0.5) * pb.TREF + (RAMP + WAIT + MEAS + 0.5) / F_RIP
    t_close = t_first + 0.5 * pb.TREF
    decks = {}
    for name, on in (("ripple_on", 1), ("ripple_off", 0)):
        base = pb.loop_deck(setup, f"{name}: 2 mV {F_RIP / 1e6:g} MHz on VDD from the settled "
                            f"check (amplitude switch {on})", lp.code, lp.vc_lock,
                            pb.ref_source(vdd, t_first), t_end, a.icp, None, t_close,
                            control=ripple_control(t_first, t_end, vdd / 2, on),
                            hold_until=t_first + 0.25 * pb.TREF, n=a.n)
        decks[name] = ripple_deck(base, A_RIP, vdd)
    res = {}
    with ProcessPoolExecutor(max_workers=2) as ex:
        futs = {n_: ex.submit(run_job, ("loop", setup, n_, dk)) for n_, dk in decks.items()}
        for n_, fu in futs.items():
            _, res[n_], cpu[f"loop run {n_}"] = fu.result()
    for n_, r in res.items():
        log(f"{n_}: ripple onset at {r['ripple_start_ns']:.3f} ns; "
            f"{'settled' if r['settled'] else 'NOT settled'} at the check of REF edge "
            f"{r['step_edge'] - 1:.0f}; CKOEN at the check of edge {r['kon']:.0f}")
    on, off = res["ripple_on"], res["ripple_off"]
    if on["ripple_start_ns"] != off["ripple_start_ns"]:
        raise SimError("the two runs started the ripple at different times")
    t_rip = on["ripple_start_ns"] * 1e-9
    d_on = read_raw(setup.workdir / "ripple_on" / "loop.raw")
    d_off = read_raw(setup.workdir / "ripple_off" / "loop.raw")
    t_r0 = t_rip + (RAMP + WAIT) / F_RIP
    t_r1 = t_r0 + MEAS / F_RIP
    per = 1 / (a.n * pb.FREF)
    figs, series = {}, {}
    for key, tag in (("v(cko)", "cko"), ("v(xpll.out)", "out")):
        e_on, e_off = edges_of(d_on, key), edges_of(d_off, key)
        tb, db = pair_edges(e_on, e_off, pb.T_START + 20e-9, t_rip, per)
        t, dd_ = pair_edges(e_on, e_off, t_rip - 5e-9, t_r1 + 0.5 * per, per)
        pp, each = pp_periods(t, dd_, t_r0, 1 / F_RIP, MEAS)
        m = (t >= t_r0) & (t < t_r1)
        amp, rms = tone(t[m], dd_[m], F_RIP)
        series[tag] = (t, dd_)
        figs[tag] = pp
        log(f"{tag.upper()}: {m.sum()} edge pairs over {MEAS} whole ripple periods from "
            f"{t_r0 * 1e9:.2f} ns (ripple on less off): pp {pp * 1e12:.3f} ps; each period "
            + ", ".join(f"{x * 1e12:.3f}" for x in each) + f" ps; 20 MHz tone "
            f"{2 * abs(amp) * 1e12:.3f} ps pp, residual {rms * 1e15:.1f} fs rms; before the "
            f"ripple the runs' edges agree within {np.max(np.abs(db)) * 1e15:.2f} fs")
    for tag, mm in (("the point's S", mp), ("the model's S (N 16's point)", m0)):
        for which, x in mm["by"].items():
            log(f"model with {tag}, {which} current (Icp {x['icp'] * 1e6:.2f} uA): |1-H| "
                f"{x['1-h']:.4f}, |H| {x['h']:.4f}; ring {x['ring'] * 1e12:.3f}, divider and "
                f"PFD/pump {x['divpfd'] * 1e12:.4f}, buffer {x['buffer'] * 1e12:.4f}: "
                f"{x['total'] * 1e12:.3f} ps pp")
    log(f"the model's lock point VCTRL {mp['vctrl']:.4f} V, Kvco {mp['kvco'] / 1e9:.3f} GHz/V, "
        f"Td {mp['td'] * 1e12:.1f} ps{'; ' + mp['note'] if mp['note'] else ''}; the "
        f"transistor loop's lock point {lp.vc_lock:.5f} V")
    model_cko = w["total"]
    model_out = w["ring"] + w["divpfd"]
    log(f"like with like: CKO against the model's whole figure (ring, divider, PFD/pump and "
        f"buffer; {mp['worst']} current): {figs['cko'] * 1e12:.3f} against "
        f"{model_cko * 1e12:.3f} ps, {100 * (figs['cko'] / model_cko - 1):+.1f} %; OUT against "
        f"the model without the buffer term (which holds the output inverter's share too): "
        f"{figs['out'] * 1e12:.3f} against {model_out * 1e12:.3f} ps, "
        f"{100 * (figs['out'] / model_out - 1):+.1f} %")
    for k, v in cpu.items():
        log(f"CPU of {k}: {v:.2f} minutes")
    for k, v in (("dj_pp_ps", figs["cko"] * 1e12), ("dj_out_pp_ps", figs["out"] * 1e12),
                 ("model_dj_pp_ps", model_cko * 1e12),
                 ("model_dj_pp_ps_s16", m0["by"][m0["worst"]]["total"] * 1e12),
                 ("s_point", rs.ring), ("ratio_pct", 100 * (figs["cko"] / model_cko - 1))):
        print(f"{k} = {v:.6g}", flush=True)
    if a.plot:
        plot(series, t_rip, t_r0, t_r1, a.plot, setup, a)
    return 0


def plot(series: dict, t_rip: float, t_r0: float, t_r1: float, path: str, setup: Setup,
         a) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 2.6))
    for tag, (t, d) in series.items():
        ax.plot(t * 1e9, d * 1e12, lw=0.8, label=tag.upper())
    ax.axvline(t_rip * 1e9, color="0.5", lw=0.8, ls="--")
    ax.axvspan(t_r0 * 1e9, t_r1 * 1e9, color="0.9")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("edge, ripple on less off (ps)")
    ax.legend(fontsize=8)
    ax.set_title(f"BORA, 2 mV 20 MHz on VDD, {setup.corner}, N {a.n}, code {a.code}, ICP "
                 f"{a.icp}: onset dashed, read periods shaded", fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
