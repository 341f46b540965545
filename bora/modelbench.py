"""The model bench's block measurements and figures."""

from __future__ import annotations

import resource
import time

from bora import blocks_loop, divspeed
from bora.blocks_loop import measure_loop_blocks
from bora.blocks_noise import LockPoint, measure_noise_blocks, same_point
from bora.pfd import measure_pfd
from bora.search import search
from bora.spice import Setup, SimError, corner_value
from model import bora_model
from model.blocks import Blocks, Divider, SearchPoint, check, check_loop
from model.bora_model import ModelError
from model.lock import MAX_CYCLES, lock_us
from model.loopsim import BandFit

N_LOCK = 16
FIGURES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "dj_pp_ps", "rj_rms_ps", "lock_us",
           "div_margin_pct", "frac_rj_rms_ps", "frac_lock_us")
FOLDING_NOTE = ("note: frac_rj_rms_ps holds the modulator's quantisation noise through the "
                "loop's linear transfer; its folding through the pump's charge curve and the "
                "fractional spurs (frac_spur) come from the cycle-level loop, not built yet "
                "(signoff/pending, frac_folding)")


def cpu_s() -> float:
    """CPU seconds of this process's finished children (the ngspice runs)."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def own_lock(searches, bands, temp: float, vdd: float, fref: float, n: int = N_LOCK
             ) -> tuple[int, float | None, str]:
    """(code, VCTRL, why) of the lock point at N that the search picks at the corner's own
    temperature and supply, inside its band's measured points; VCTRL None, with the reason,
    where the band does not reach N fref there or reaches it twice (a flat band)."""
    own = [s for s in searches if abs(s.temp - temp) < 1e-6 and abs(s.vdd - vdd) < 1e-6]
    if not own:
        raise SimError(f"no search point at the corner's own {temp:g} C, {vdd:g} V")
    code, _ = search(lambda c: own[0].f_vpre[c], n)
    bc = bands[code]
    f = n * fref
    try:
        v = BandFit(bc).vctrl_of(f, float(bc.vctrl[0]), float(bc.vctrl[-1]))
    except ValueError as exc:
        return code, None, f"code {code}: {exc} across its measured band (a flat band)"
    if v is None:
        return code, None, (f"code {code} does not reach {f / 1e9:g} GHz across its measured "
                            f"band ({min(bc.freq) / 1e9:.3f} .. {max(bc.freq) / 1e9:.3f} GHz)")
    return code, float(v), ""


def lock_point(parts: dict, temp: float, vdd: float, fref: float, n: int = N_LOCK,
               log=None) -> LockPoint:
    """The lock point at N that the search picks at the corner's own temperature and supply.
    Where there is none (own_lock), a stand-in for the supply and noise runs: the band's
    measured point nearest N fref, with a '#' line; model_figures then prints the figures
    that lean on those runs as failing."""
    code, v, why = own_lock(parts["searches"], parts["bands"], temp, vdd, fref, n)
    if v is not None:
        return LockPoint(code, v, n * fref)
    bc = parts["bands"][code]
    i = min(range(len(bc.freq)), key=lambda j: abs(bc.freq[j] - n * fref))
    lp = LockPoint(code, float(bc.vctrl[i]), float(bc.freq[i]))
    msg = (f"# no N = {n} lock point: {why}; the supply and noise runs stand at its measured "
           f"point nearest {n * fref / 1e9:g} GHz, VCTRL {lp.vctrl:.4f} V "
           f"({lp.freq / 1e9:.4f} GHz): dj_pp_ps and rj_rms_ps are printed failing")
    (log or (lambda m: print(m, flush=True)))(msg)
    return lp


def judged_points(b: Blocks, log) -> list[LockPoint]:
    """Each operating point that the model judges (bora_model.lock_points, at every ICP code
    as bora_model.judged places it), distinct (code, VCTRL) only, with the ring's frequency
    there from its band."""
    fits = {c: BandFit(bc) for c, bc in b.bands.items()}
    out: list[LockPoint] = []
    for lp in bora_model.lock_points(b):
        for k in sorted(b.pump):
            try:
                op = bora_model.judged(b, fits, lp, k)
            except bora_model.ModelError as exc:
                log(f"# N {lp.n}, code {lp.code}, ICP {k}: no operating point to measure ({exc})")
                continue
            pt = LockPoint(lp.code, float(op.vctrl), float(fits[lp.code].f(op.vctrl)))
            if not any(same_point(pt, q) for q in out):
                out.append(pt)
    return out


def measure_blocks(setup: Setup, log) -> Blocks:
    """Every block of the loop measured at the setup's corner, as a checked Blocks."""
    temp, vdd = corner_value("temp"), corner_value("vdd")
    t0, c0 = time.time(), cpu_s()
    parts = measure_loop_blocks(setup, log)
    c1 = cpu_s()
    pfd = measure_pfd(setup, log)
    c2 = cpu_s()
    lp = lock_point(parts, temp, vdd, 250e6)
    log(f"# N = {N_LOCK} lock point: code {lp.code}, VCTRL {lp.vctrl:.4f} V")
    pre = Blocks(setup.corner, temp, vdd, corner_value("rscale"), corner_value("cscale"),
                 corner_value("wscale"), 250e6, parts["filt"], parts["pump"], parts["bands"],
                 parts["searches"], pfd, parts["divider"], None, None)
    pts = judged_points(pre, log)
    log(f"# operating points that the model judges: {len(pts)} (code, VCTRL): "
        + ", ".join(f"{p.code} {p.vctrl:.4f} V" for p in pts))
    nz = measure_noise_blocks(setup, lp, pfd.t_reset, log, points=pts)
    c3 = cpu_s()
    log(f"# block measurements: loop {(c1 - c0) / 60:.2f}, PFD {(c2 - c1) / 60:.2f}, noise and "
        f"supply {(c3 - c2) / 60:.2f} CPU-minutes; {time.time() - t0:.0f} s wall")
    runs = dict(parts.get("runs", {}))
    runs.update(nz.get("runs", {}))
    runs = {k: ", ".join(v) if isinstance(v, (list, tuple)) else str(v) for k, v in runs.items()}
    return check(Blocks(setup.corner, temp, vdd, corner_value("rscale"), corner_value("cscale"),
                        corner_value("wscale"), 250e6, parts["filt"], parts["pump"],
                        parts["bands"], parts["searches"], pfd, parts["divider"], nz["supply"],
                        nz["noise"], runs, nz["points"]))


def measure_loop_parts(setup: Setup, log) -> Blocks:
    """What the cycle-level loop runs on, measured at the setup's corner: filter, pump at every
    ICP code, bands, the corner's own search point, PFD and the divider's delay (supply and
    noise None, f_max empty)."""
    temp, vdd = corner_value("temp"), corner_value("vdd")
    c0 = cpu_s()
    corner = blocks_loop.corner_of(setup)
    filt = blocks_loop.measure_filter(setup, corner)
    log(f"# filter: R1 {filt.r1:.1f} ohm, C1 {filt.c1 * 1e12:.2f} pF, C2 {filt.c2 * 1e12:.3f} pF")
    pump, r_pump = blocks_loop.measure_pump(setup, corner, log)
    a = min(p.window[0] for p in pump.values())
    b = max(p.window[1] for p in pump.values())
    bands, r_bands = blocks_loop.measure_bands(setup, corner, a, b, log)
    own = SearchPoint(temp, vdd, {c: bands[c].f_vpre for c in range(16)})
    delay = divspeed.delay(setup, 16, blocks_loop.DELAY_F, temp, name="div_delay", cycles=1,
                           settle=1, tmax=blocks_loop.DIV_TMAX)
    log(f"# divider delay at {blocks_loop.DELAY_F / 1e9:g} GHz, N 16: {delay * 1e12:.2f} ps")
    pfd = measure_pfd(setup, log)
    log(f"# the loop's block measurements: {(cpu_s() - c0) / 60:.2f} CPU-minutes")
    runs = {"pump": r_pump, "bands": r_bands, "divider.delay": str(setup.workdir / "div_delay")}
    return check_loop(Blocks(setup.corner, temp, vdd, corner_value("rscale"),
                             corner_value("cscale"), corner_value("wscale"), 250e6, filt, pump,
                             bands, [own], pfd, Divider(delay, {}, {}), None, None, runs))


def frac_lock(blocks: Blocks, log) -> tuple[float, str]:
    """(us, where) from model.lock.frac_lock_us: lock from reset in fractional mode, band search
    included, worst target. Raises ModelError where model.lock has no such run."""
    from model import lock
    run = getattr(lock, "frac_lock_us", None)
    if run is None:
        raise ModelError("model.lock has no frac_lock_us: the fractional lock run is not built")
    us, where = run(blocks, log=log)
    return float(us), str(where)


# A figure that the model cannot make is printed past its row's limit, on the side that fails,
# with a '#' line saying why: a least figure as 0 (the divider's margin as -100 %, a divider
# that does not divide), a greatest as 1000 (MHz, ps: over a hundred times the 8 MHz, 35 ps and
# 5 ps limits), the lock time as the lock run's bound (model.lock.MAX_CYCLES)
NO_FIGURE = {"bw_min_mhz": 0.0, "bw_max_mhz": 1000.0, "pm_min_deg": 0.0, "dj_pp_ps": 1000.0,
             "rj_rms_ps": 1000.0, "lock_us": MAX_CYCLES / 250e6 * 1e6, "div_margin_pct": -100.0,
             "frac_rj_rms_ps": 1000.0, "frac_lock_us": MAX_CYCLES / 250e6 * 1e6}
LOCK_POINT_FIGURES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "dj_pp_ps", "rj_rms_ps",
                      "frac_rj_rms_ps")


def model_figures(blocks: Blocks | None, log, why: str = "", out=None) -> dict:
    """The model bench's figures (FIGURES; rj_rms_ps and frac_rj_rms_ps ESTIMATES) and the
    model's details; bw_min_mhz, bw_max_mhz and pm_min_deg are the worst of N = 14..18 and the
    fractional targets. A figure that cannot be made is printed as its NO_FIGURE value, a fail,
    with a '#' line: all where blocks is None (why: the block measurement that gave no band the
    model can take); those of LOCK_POINT_FIGURES where the model raises ModelError (no lock point
    among them); dj_pp_ps, rj_rms_ps and frac_rj_rms_ps where the supply and noise runs stood at
    a stand-in lock point; frac_lock_us where model.lock has no fractional lock run. lock_us and
    frac_lock_us are the lock run's bound where the loop does not lock. FOLDING_NOTE goes to
    out. Raises BlocksError on garbled blocks."""
    fails: dict[str, str] = {}
    if blocks is None:
        if not why:
            raise SimError("model_figures: neither blocks nor the reason there are none")
        res: dict = {}
        fails = {k: f"no model: {why}" for k in FIGURES}
    else:
        try:
            res = bora_model.figures(blocks, log=lambda s: log("# " + s))
        except ModelError as exc:
            res = {"div_margin_pct": bora_model.div_margin_pct(check(blocks))}
            fails = {k: f"the model makes no figure: {exc}" for k in LOCK_POINT_FIGURES}
        _, v, w = own_lock(blocks.searches, blocks.bands, blocks.temp, blocks.vdd, blocks.fref)
        if v is None:
            for k in ("dj_pp_ps", "rj_rms_ps", "frac_rj_rms_ps"):
                fails.setdefault(k, f"the supply and noise runs stood at a stand-in for the "
                                    f"N = {N_LOCK} lock point: {w}")
        res["lock_us"] = lock_us(blocks, log=lambda s: log("# " + s))
        try:
            res["frac_lock_us"], where = frac_lock(blocks, lambda s: log("# " + s))
            log(f"# frac_lock_us = {res['frac_lock_us']:.4g} us, worst target {where}")
        except ModelError as exc:
            fails["frac_lock_us"] = str(exc)
    (out or (lambda m: print(m, flush=True)))(FOLDING_NOTE)
    for k, reason in fails.items():
        res[k] = NO_FIGURE[k]
        log(f"# {k} printed as {NO_FIGURE[k]:g}, a failing value and no measurement: {reason}")
    missing = [k for k in FIGURES if k not in res]
    if missing:
        raise SimError(f"the model gave no {', '.join(missing)}")
    return res
