"""The model bench's block measurements and figures."""

from __future__ import annotations

import resource
import time

from bora import blocks_loop, divspeed
from bora.blocks_loop import measure_loop_blocks
from bora.blocks_noise import LockPoint, measure_noise_blocks
from bora.pfd import measure_pfd
from bora.search import search
from bora.spice import Setup, SimError, corner_value
from model import bora_model
from model.blocks import Blocks, Divider, SearchPoint, check, check_loop
from model.lock import lock_us
from model.loopsim import BandFit

N_LOCK = 16
FIGURES = ("bw_min_mhz", "bw_max_mhz", "pm_min_deg", "dj_pp_ps", "rj_rms_ps", "lock_us",
           "div_margin_pct")


def cpu_s() -> float:
    """CPU seconds of this process's finished children (the ngspice runs)."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def lock_point(parts: dict, temp: float, vdd: float, fref: float, n: int = N_LOCK) -> LockPoint:
    """The lock point at N that the search picks at the corner's own temperature and supply."""
    own = [s for s in parts["searches"] if abs(s.temp - temp) < 1e-6 and abs(s.vdd - vdd) < 1e-6]
    if not own:
        raise SimError(f"no search point at the corner's own {temp:g} C, {vdd:g} V")
    code, _ = search(lambda c: own[0].f_vpre[c], n)
    bc = parts["bands"][code]
    f = n * fref
    v = BandFit(bc).vctrl_of(f, float(bc.vctrl[0]), float(bc.vctrl[-1]))
    if v is None:
        raise SimError(f"code {code} does not reach {f / 1e9:g} GHz across its measured band")
    return LockPoint(code, float(v), f)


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
    nz = measure_noise_blocks(setup, lp, pfd.t_reset, log)
    c3 = cpu_s()
    log(f"# block measurements: loop {(c1 - c0) / 60:.2f}, PFD {(c2 - c1) / 60:.2f}, noise and "
        f"supply {(c3 - c2) / 60:.2f} CPU-minutes; {time.time() - t0:.0f} s wall")
    runs = dict(parts.get("runs", {}))
    runs.update(nz.get("runs", {}))
    runs = {k: ", ".join(v) if isinstance(v, (list, tuple)) else str(v) for k, v in runs.items()}
    return check(Blocks(setup.corner, temp, vdd, corner_value("rscale"), corner_value("cscale"),
                        corner_value("wscale"), 250e6, parts["filt"], parts["pump"],
                        parts["bands"], parts["searches"], pfd, parts["divider"], nz["supply"],
                        nz["noise"], runs))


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


def model_figures(blocks: Blocks, log) -> dict:
    """The model bench's seven figures (rj_rms_ps an ESTIMATE) and the model's details."""
    res = bora_model.figures(blocks, log=lambda s: log("# " + s))
    res["lock_us"] = lock_us(blocks, log=lambda s: log("# " + s))
    missing = [k for k in FIGURES if k not in res]
    if missing:
        raise SimError(f"the model gave no {', '.join(missing)}")
    return res
