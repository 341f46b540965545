"""BORA's phase-domain model."""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np

from bora import frac_plan
from bora import search as bora_search
from bora.pkg import read_pkg
from model.blocks import NS, Blocks, BlocksError, check, check_loop
from model.loopsim import BandFit, Controls, Loop, lin_ext

F_MOD = 20e6               # Hz, the supply sine of the deterministic-jitter limit
A_MOD = 2e-3               # V, its amplitude
F_LO, F_HI = 10e3, 125e6   # Hz, the random-jitter band
NF_INT = 2000              # points of the jitter integrals (log grid)
K_B = 1.380649e-23         # J/K
DIV_TEMPS = (-40.0, 40.0, 125.0)
SQ2 = 1 / math.sqrt(2)
SETTLE_MAX = 3000          # reference cycles allowed for step_response's settling
FLAT_S = 0.01e-12          # s, settled: the PFD error moves less than this over FLAT_N cycles
FLAT_N = 20


class ModelError(RuntimeError):
    """A figure cannot be made from the block measurements; the message says why."""


# ---------------------------------------------------------------- the loop's equations

def filter_z(f, r1: float, c1: float, c2: float):
    """Ohm: Z(j 2 pi f) of R1 in series with C1, and C2 (C2 may be 0)."""
    s = 2j * np.pi * np.asarray(f, float)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f, icp: float, kvco: float, n: int, r1: float, c1: float, c2: float,
              td: float):
    """L(j 2 pi f) = Icp 2 pi |Kvco| Z / (2 pi N s) exp(-s Td), dimensionless (icp A, kvco Hz/V,
    td s). The model takes Td = Tref/2 + the divider's delay: the PFD and pump's sample-and-hold
    as half a period, and FB's lag behind the ring's edge. H = L / (1 + L) is REF to output (per
    N), 1 - H ring to output."""
    s = 2j * np.pi * np.asarray(f, float)
    return (icp * 2 * np.pi * abs(kvco) * filter_z(f, r1, c1, c2) / (2 * np.pi * n * s)
            * np.exp(-s * td))


def _bisect(fun, a: float, b: float, it: int = 80) -> float:
    fa = fun(a)
    for _ in range(it):
        m = math.sqrt(a * b)
        fm = fun(m)
        if (fm > 0) == (fa > 0):
            a, fa = m, fm
        else:
            b = m
    return math.sqrt(a * b)


def loop_figures(icp: float, kvco: float, n: int, r1: float, c1: float, c2: float,
                 td: float, f_min: float = 1e3, f_max: float = 1e10) -> dict:
    """bw (Hz, the highest f where |H| falls through 1/sqrt(2)), fc (Hz, |L| = 1), pm (deg,
    180 + arg L at fc), peak_db; raises ModelError if either is not found once in the range."""
    f = np.logspace(math.log10(f_min), math.log10(f_max), 4001)
    L = open_loop(f, icp, kvco, n, r1, c1, c2, td)
    aL = np.abs(L)
    cross = np.flatnonzero((aL[:-1] >= 1) & (aL[1:] < 1))
    if cross.size != 1 or np.any((aL[:-1] < 1) & (aL[1:] >= 1)):
        raise ModelError(f"|L| crosses 1 {cross.size} times falling between "
                         f"{f_min:g} and {f_max:g} Hz")
    i = int(cross[0])

    def lm(x):
        return abs(complex(open_loop(x, icp, kvco, n, r1, c1, c2, td))) - 1

    fc = _bisect(lm, f[i], f[i + 1])
    Lc = complex(open_loop(fc, icp, kvco, n, r1, c1, c2, td))
    # arg L, continuous from the lowest frequency, where it is near -180 deg
    ph = np.unwrap(np.angle(L[: i + 2]))
    ph -= 2 * np.pi * np.round((ph[0] + np.pi) / (2 * np.pi))
    near = float(np.interp(math.log(fc), np.log(f[i:i + 2]), ph[i:i + 2]))
    arg = np.angle(Lc) + 2 * np.pi * round((near - np.angle(Lc)) / (2 * np.pi))
    pm = 180.0 + math.degrees(arg)
    Hm = np.abs(L / (1 + L))
    above = np.flatnonzero(Hm >= SQ2)
    if above.size == 0 or above[-1] + 1 >= f.size:
        raise ModelError("no -3 dB point of |H| in the range")
    j = int(above[-1])

    def hm(x):
        lx = complex(open_loop(x, icp, kvco, n, r1, c1, c2, td))
        return abs(lx / (1 + lx)) - SQ2

    bw = _bisect(hm, f[j], f[j + 1])
    return {"bw": bw, "fc": fc, "pm": pm, "peak_db": float(20 * np.log10(Hm.max()))}


def linear_step(icp: float, kvco: float, n: int, r1: float, c1: float, c2: float, td: float,
                fref: float, step: float = 25e-12, cycles: int = 40) -> np.ndarray:
    """s: the PFD error (FB less REF) at each of `cycles` REF edges after REF is delayed by step,
    less the error before, from the continuous-time H: step * (h(k Tref) - 1), h the unit step
    response of H (inverse FFT of H over a 40 us window, 20 ps samples)."""
    dt, tw = 20e-12, 40e-6
    m = int(round(tw / dt))
    fk = np.arange(m // 2 + 1) / tw
    hk = np.empty(fk.size, complex)
    hk[0] = 1.0
    Lk = open_loop(fk[1:], icp, kvco, n, r1, c1, c2, td)
    hk[1:] = Lk / (1 + Lk)
    h = np.fft.irfft(hk, n=m) / dt                 # impulse response, 1/s
    hs = np.concatenate([[0.0], np.cumsum(0.5 * (h[1:] + h[:-1])) * dt])
    t = np.arange(m) * dt
    tk = np.arange(cycles) / fref
    return step * (np.interp(tk, t, hs) - 1.0)


# ---------------------------------------------------------------- lock points

@dataclass
class LockPoint:
    n: int
    code: int
    vctrl: float | None                        # V; None: the band cannot reach N fref in 0..VDD
    where: list = field(default_factory=list)  # (temp, vdd) of the searches that pick it
    beyond: bool = False                       # outside the band's measured points


def _w() -> int:
    return int(read_pkg()["W"])


def lock_points(b: Blocks, w: int | None = None) -> list[LockPoint]:
    """The lock points that the search and a later drift can reach, by N and code: the code the
    search picks at each SearchPoint, at the VCTRL where its BandFit runs at N fref. Raises
    ModelError if fref is not the search's or a band runs at N fref at two VCTRL."""
    w = _w() if w is None else w
    fref_s = getattr(bora_search, "FREF", 250e6)
    if abs(b.fref / fref_s - 1) > 1e-9:
        raise ModelError(f"fref {b.fref:g} Hz differs from the search's {fref_s:g} Hz")
    fits = {c: BandFit(bc) for c, bc in b.bands.items()}
    out: dict[tuple[int, int], LockPoint] = {}
    for n in NS:
        for sp in b.searches:
            code, _ = bora_search.search(lambda c, sp=sp: sp.f_vpre[c], n, w)
            key = (n, code)
            if key not in out:
                fit = fits[code]
                try:
                    v = fit.vctrl_of(n * b.fref, 0.0, b.vdd)
                except ValueError as exc:
                    raise ModelError(f"band {code}: {exc}") from exc
                beyond = v is not None and not (fit.lo <= v <= fit.hi)
                out[key] = LockPoint(n, code, v, [], beyond)
            out[key].where.append((sp.temp, sp.vdd))
    return [out[k] for k in sorted(out)]


@dataclass
class FracPoint:
    """A fractional target's lock point: the code that the search keeps there, at the VCTRL where
    the corner's band runs at the target (n is the ratio N + FRAC/2^16, as a float)."""
    target: frac_plan.Target
    code: int
    vctrl: float | None
    where: list = field(default_factory=list)   # (temp, vdd, 'grid' or 'switch') of its searches
    beyond: bool = False

    @property
    def n(self) -> float:
        return self.target.ratio


def frac_lock_points(b: Blocks, w: int | None = None) -> list[FracPoint]:
    """The fractional targets' lock points: at each SearchPoint, each target of its band plan
    (bora.frac_plan.plan: the switch targets and the 62.5 MHz grid), the code kept there, at the
    VCTRL where its BandFit runs at the target. Raises ModelError as lock_points."""
    w = _w() if w is None else w
    fits = {c: BandFit(bc) for c, bc in b.bands.items()}
    out: dict[tuple[int, int], FracPoint] = {}
    for sp in b.searches:
        judged_t, missing = frac_plan.plan(sp.f_vpre, w, b.fref)
        if missing:
            raise ModelError(f"search point {sp.temp:g} C {sp.vdd:g} V lacks codes "
                             f"{sorted(missing)}")
        for j in judged_t:
            key = (j.target.units, j.code)
            if key not in out:
                fit = fits[j.code]
                try:
                    v = fit.vctrl_of(j.target.freq(b.fref), 0.0, b.vdd)
                except ValueError as exc:
                    raise ModelError(f"band {j.code}: {exc}") from exc
                beyond = v is not None and not (fit.lo <= v <= fit.hi)
                out[key] = FracPoint(j.target, j.code, v, [], beyond)
            out[key].where.append((sp.temp, sp.vdd, j.kind))
    return [out[k] for k in sorted(out)]


def frac_bias_sy(b: Blocks, code: int, vctrl: float, f_ring: float) -> tuple[np.ndarray, str]:
    """The bias noise (b.noise.f grid) at a fractional lock point, which no run measured: the
    point's own if b holds it, else the larger at each frequency of the measured points nearest
    in ring frequency below and above it (one of them beyond the points' span), and where from."""
    if b.points is None:
        return b.noise.bias_sy, "the noise's bias_sy"
    for p in b.points:
        if int(p.code) == int(code) and abs(p.vctrl - vctrl) <= 1e-6:
            return np.asarray(p.bias_sy, float), f"its own, code {p.code} {p.vctrl:.4f} V"
    lo = [p for p in b.points if p.f <= f_ring]
    hi = [p for p in b.points if p.f > f_ring]
    near = ([max(lo, key=lambda p: p.f)] if lo else []) + ([min(hi, key=lambda p: p.f)]
                                                          if hi else [])
    sy = np.max([np.asarray(p.bias_sy, float) for p in near], axis=0)
    return sy, "the larger of " + " and ".join(f"code {p.code} {p.vctrl:.4f} V "
                                               f"({p.f / 1e9:.4f} GHz)" for p in near)


@dataclass
class OpPoint:
    """A lock point judged at one ICP code."""
    n: int
    code: int
    icp_code: int
    vctrl: float               # V, where judged
    kvco: float                # Hz/V
    i_bcp: float               # A
    icp_up: float              # A
    icp_dn: float              # A
    note: str = ""             # why it is judged elsewhere than its lock point


def op_point(b: Blocks, fits: dict, n: int, code: int, k: int, v: float, note: str = "") -> OpPoint:
    """The loop's parameters at VCTRL v of trim code `code`, ICP code k: Kvco the BandFit's slope,
    Icp = pump[k].up (.dn) x I_BCP(code, v) / pump[k].i_bcp. Raises ModelError unless Kvco < 0."""
    bc, p = b.bands[code], b.pump[k]
    kv = float(fits[code].kvco(v))
    if not kv < 0:
        raise ModelError(f"N = {n}, code {code}: Kvco {kv:.4g} Hz/V at {v:.4f} V is not negative")
    ib = float(lin_ext(np.array([v]), np.asarray(bc.vctrl, float),
                       np.asarray(bc.i_bcp, float))[0])
    if not ib > 0:
        raise ModelError(f"code {code}: I_BCP {ib:.4g} A at {v:.4f} V")
    up = float(np.interp(v, p.vctrl, p.up)) * ib / p.i_bcp
    dn = float(np.interp(v, p.vctrl, p.dn)) * ib / p.i_bcp
    return OpPoint(n, code, k, v, kv, ib, up, dn, note)


def judged(b: Blocks, fits: dict, lp: LockPoint, k: int) -> OpPoint:
    """lp at ICP code k: at its VCTRL, or at the window's nearer end if outside (noted).
    Raises ModelError if lp has no VCTRL (its band cannot reach N fref): no figure is judged
    for a loop that does not lock there."""
    a, z = b.pump[k].window
    if lp.vctrl is None:
        raise ModelError(f"N = {lp.n}, code {lp.code}: the band cannot reach "
                         f"{lp.n * b.fref / 1e9:g} GHz in 0..{b.vdd:g} V: no lock point")
    elif lp.vctrl < a or lp.vctrl > z:
        v = min(max(lp.vctrl, a), z)
        note = f"lock point {lp.vctrl:.4f} V outside window {a:.4f}..{z:.4f} V: judged at its end"
    else:
        v, note = lp.vctrl, ""
    return op_point(b, fits, lp.n, lp.code, k, v, note)


# ---------------------------------------------------------------- supply and random jitter

def supply_jitter_pp(s_ring: float, s_div: float, s_pfd: float, s_buf: float, h: complex,
                     vdd: float, a: float = A_MOD, fm: float = F_MOD) -> float:
    """s, peak to peak, for a sine of amplitude a (V) at fm on VDD, worst phase, h = H at fm:
    2 (|s_ring| (a / VDD) / (2 pi fm) |1 - h| + (|s_div| + |s_pfd|) a |h| + |s_buf| a)."""
    return 2 * (abs(s_ring) * (a / vdd) / (2 * np.pi * fm) * abs(1 - h)
                + (abs(s_div) + abs(s_pfd)) * a * abs(h) + abs(s_buf) * a)


def _loglog(f, fp, yp):
    return np.exp(np.interp(np.log(f), np.log(fp), np.log(yp)))


def _tau_mean(tau: np.ndarray, y: np.ndarray) -> float:
    """Mean over one period of a periodic y sampled at tau in 0..1 (trapezoid, wrapped)."""
    t = np.concatenate([tau, [tau[0] + 1.0]])
    yy = np.concatenate([y, [y[0]]])
    return float(np.trapezoid(yy, t))


def noise_spectra(b: Blocks, f: np.ndarray, L: np.ndarray, icp: float, kvco: float,
                  n: int, bias_sy: np.ndarray | None = None) -> dict[str, np.ndarray]:
    """rad^2/Hz: each source's one-sided output phase-noise PSD S_phi(f) at f0 = N fref, given
    L(j 2 pi f) at the same f (ESTIMATES); the reference is taken as noiseless. bias_sy (on
    b.noise.f): the operating point's own bias noise, else b.noise.bias_sy."""
    nz, r = b.noise, b.noise.ring
    sy = nz.bias_sy if bias_sy is None else np.asarray(bias_sy, float)
    fref = b.fref
    f0 = n * fref
    H = L / (1 + L)
    hp2 = np.abs(1 / (1 + L)) ** 2
    h2 = np.abs(H) ** 2
    w = 2 * np.pi * f
    out = {}
    out["bias"] = (f0 / f) ** 2 * _loglog(f, nz.f, sy) * hp2
    white = _tau_mean(r.tau, r.isf ** 2 * r.s_white)
    flick = _tau_mean(r.tau, r.isf * np.sqrt(r.s_flicker)) ** 2
    out["ring"] = r.n_nodes * (white + flick / f) / w ** 2 * hp2
    duty = nz.pump_t_on * fref
    out["pump"] = _loglog(f, nz.f, nz.pump_si) * duty * (2 * np.pi / icp) ** 2 * n ** 2 * h2
    fl = b.filt
    div = np.abs(fl.c1 / (fl.c1 + fl.c2 + 1j * w * fl.r1 * fl.c1 * fl.c2)) ** 2
    out["r1"] = 4 * K_B * (b.temp + 273.15) * fl.r1 * div * (abs(kvco) / f) ** 2 * hp2
    out["divider"] = w0sq(f0) * 2 * nz.divider_jitter ** 2 / fref * h2
    out["pfd"] = w0sq(f0) * 2 * (2 * nz.pfd_jitter ** 2) / fref * h2
    out["buffer"] = w0sq(f0) * 2 * nz.buffer_jitter ** 2 / f0 * np.ones_like(f)
    return out


def w0sq(f0: float) -> float:
    return (2 * np.pi * f0) ** 2


def rms_ps(f: np.ndarray, sphi: np.ndarray, f0: float) -> float:
    """ps rms: sqrt of the integral of S_phi over f (trapezoid), over 2 pi f0."""
    return math.sqrt(float(np.trapezoid(sphi, f))) / (2 * np.pi * f0) * 1e12


# ---------------------------------------------------------------- the modulator's noise

DITHER_VAR = 0.25          # LSB^2: the one-LSB dither, 0 or 1 with equal odds


def sdm_noise(f, fref: float) -> np.ndarray:
    """rad^2/Hz, one-sided: the MASH 1-1-1's quantisation noise in VCO radians, before the loop.
    FB's edge is sum (y - FRAC/2^16) = (1 - z^-1)^2 e VCO periods off (e white, variance 1/12):
    x 2 pi, two-sided (2 pi)^2/(12 fref) (2 sin(pi f/fref))^4 (the architecture's), one-sided
    twice it; at FB N^2 less, and the loop's N H brings it back: the output sees it x |H|^2."""
    x = 2 * np.sin(np.pi * np.asarray(f, float) / fref)
    return 2 * (2 * np.pi) ** 2 / (12 * fref) * x ** 4


def dither_noise(f, fref: float) -> np.ndarray:
    """rad^2/Hz, one-sided, at the VCO output before the loop: the one-LSB dither into the first
    accumulator reaches y unshaped (2^-16 of a VCO period a cycle, variance DITHER_VAR), so FB's
    edge walks by its running sum: 2 (2 pi)^2 DITHER_VAR 2^-32 / fref / (2 sin(pi f / fref))^2."""
    x = 2 * np.sin(np.pi * np.asarray(f, float) / fref)
    return 2 * (2 * np.pi) ** 2 * DITHER_VAR / 2.0 ** 32 / fref / x ** 2


def frac_spectra(b: Blocks, f: np.ndarray, L: np.ndarray, icp: float, kvco: float,
                 ratio: float, bias_sy: np.ndarray | None = None) -> dict[str, np.ndarray]:
    """noise_spectra at the ratio N + FRAC/2^16, with the modulator's terms 'quant' and 'dither'
    through |H|^2 (ESTIMATES; the folding of the quantisation noise through the pump's curve is
    not in them)."""
    out = noise_spectra(b, f, L, icp, kvco, ratio, bias_sy)
    h2 = np.abs(L / (1 + L)) ** 2
    out["quant"] = sdm_noise(f, b.fref) * h2
    out["dither"] = dither_noise(f, b.fref) * h2
    return out


def point_of(b: Blocks, code: int, vctrl: float):
    """The OpSupply that b holds for (code, VCTRL within 1 uV); None where b holds no points
    (a hand-made Blocks). Raises ModelError where b holds points but none there."""
    if b.points is None:
        return None
    for p in b.points:
        if int(p.code) == int(code) and abs(p.vctrl - vctrl) <= 1e-6:
            return p
    raise ModelError(f"no supply and bias-noise measurement at code {code}, VCTRL "
                     f"{vctrl:.6f} V, where the model judges the loop")


# ---------------------------------------------------------------- the divider and the step

def div_margin_pct(b: Blocks) -> float:
    """%: the least over temperatures and N of f_max(T, N) / ring_top(T) - 1."""
    return min(100 * (b.divider.f_max[(t, n)] / b.divider.ring_top[t] - 1)
               for t in b.divider.ring_top for n in NS)


def step_response(blocks: Blocks, n: int, icp: int, code: int, vctrl: float,
                  step: float = 25e-12, cycles: int = 40) -> np.ndarray:
    """s: the PFD error (FB less REF) at each of `cycles` REF edges after REF is delayed by step,
    less the settled error before, from the cycle-level loop (loopsim) started at vctrl. Raises
    ModelError if the loop does not settle within SETTLE_MAX cycles or an FB edge is missing."""
    b = check_loop(blocks)
    loop = Loop(b, vctrl0=vctrl, ref_offset=b.divider.delay)
    ctl = Controls(en=True, trim=code, pre=False, cp_en=True, icp=icp, n=n)
    tref = 1 / b.fref
    fbs: list[float] = []

    def run(k_max: int) -> list:
        cyc = []
        for _ in range(k_max):
            c = loop.cycle(ctl)
            fbs.extend(c.fb)
            cyc.append(c)
        return cyc

    errs: list[float] = []
    for k in range(SETTLE_MAX):
        c = run(1)[0]
        e = _nearest(c.t_ref, fbs[-3:], tref)
        if e is None:
            raise ModelError(f"step_response: no FB edge near REF edge {k} while settling")
        errs.append(e)
        if len(errs) >= FLAT_N and max(errs[-FLAT_N:]) - min(errs[-FLAT_N:]) < FLAT_S:
            break
    else:
        raise ModelError(f"step_response: not settled within {SETTLE_MAX} cycles "
                         f"(N {n}, ICP {icp}, code {code})")
    pre = float(np.mean(errs[-FLAT_N:]))
    loop.delay_ref(step)
    cyc = run(cycles + 1)
    out = []
    for k in range(cycles):
        e = _nearest(cyc[k].t_ref, fbs[-(cycles + 8):], tref)
        if e is None:
            raise ModelError(f"step_response: no FB edge near REF edge {k} after the step")
        out.append(e - pre)
    return np.array(out)


def _nearest(t_ref: float, fbs: list, tref: float) -> float | None:
    best = None
    for t in fbs:
        d = t - t_ref
        if abs(d) < 0.5 * tref and (best is None or abs(d) < abs(best)):
            best = d
    return best


# ---------------------------------------------------------------- the figures

def _ratio(n) -> float:
    """A tag's N (int) or fractional target (frac_plan.Target) as a number."""
    return n.ratio if isinstance(n, frac_plan.Target) else float(n)


def _at(n) -> str:
    return f"target {n}" if isinstance(n, frac_plan.Target) else f"N {n}"



def keep_extremes(ext: dict, which: str, lf: dict, tag: tuple, icp: float, op) -> None:
    """Keeps in ext the least bandwidth of the lesser current ('bw_min'), the greatest of the
    greater ('bw_max') and the least phase margin ('pm_min'), each as (value, tag, icp, op)."""
    if which == "lesser" and (ext["bw_min"] is None or lf["bw"] < ext["bw_min"][0]):
        ext["bw_min"] = (lf["bw"], tag, icp, op)
    if which == "greater" and (ext["bw_max"] is None or lf["bw"] > ext["bw_max"][0]):
        ext["bw_max"] = (lf["bw"], tag, icp, op)
    if ext["pm_min"] is None or lf["pm"] < ext["pm_min"][0]:
        ext["pm_min"] = (lf["pm"], tag, icp, op)

def judge_frac(b: Blocks, fits: dict, fps: list[FracPoint], td: float, f: np.ndarray,
               log=print) -> dict:
    """Bandwidth (least of the lesser current, greatest of the greater), phase margin and the
    random jitter ESTIMATE with the modulator's terms, over the fractional lock points and every
    ICP code, each as (value, tag, ...) with tag (Target, code, ICP code, 'lesser'/'greater').
    Raises ModelError where a target has no lock point."""
    missing = [fp for fp in fps if fp.vctrl is None]
    if missing:
        raise ModelError("no lock point at fractional targets " + "; ".join(
            f"{fp.target}, code {fp.code} (searched at " + ", ".join(
                f"{t:g} C {v:g} V" for t, v, _ in fp.where) + ")" for fp in missing[:4])
            + (f" and {len(missing) - 4} more" if len(missing) > 4 else "")
            + f": the band cannot reach the target in 0..{b.vdd:g} V")
    fl = b.filt
    ext = {"bw_min": None, "bw_max": None, "pm_min": None}
    rj = None
    flags = 0
    for fp in fps:
        f0 = fp.target.freq(b.fref)
        sy_at: dict = {}
        for k in sorted(b.pump):
            op = judged(b, fits, fp, k)
            flags += bool(op.note)
            key = round(op.vctrl, 9)
            if key not in sy_at:
                sy_at[key] = frac_bias_sy(b, fp.code, op.vctrl,
                                          float(fits[fp.code].f(op.vctrl)))
            sy, src = sy_at[key]
            for which, icp in (("lesser", min(op.icp_up, op.icp_dn)),
                               ("greater", max(op.icp_up, op.icp_dn))):
                lf = loop_figures(icp, op.kvco, fp.n, fl.r1, fl.c1, fl.c2, td)
                tag = (fp.target, fp.code, k, which)
                keep_extremes(ext, which, lf, tag, icp, op)
                L = open_loop(f, icp, op.kvco, fp.n, fl.r1, fl.c1, fl.c2, td)
                sp = frac_spectra(b, f, L, icp, op.kvco, fp.n, sy)
                tot = rms_ps(f, sum(sp.values()), f0)
                if rj is None or tot > rj[0]:
                    rj = (tot, tag, sp, f0, icp, op, src, fp)
    if flags:
        log(f"  FLAG {flags} fractional (target, ICP) pairs judged at the window's end: their "
            "lock point lies outside it")
    return {**ext, "rj": rj}


def _require(b: Blocks) -> None:
    for t in DIV_TEMPS:
        if t not in b.divider.ring_top:
            raise BlocksError(f"divider: no figure at {t:g} C")
    if abs(b.supply.f_mod / F_MOD - 1) > 0.01:
        raise BlocksError(f"supply: measured at {b.supply.f_mod:g} Hz, not {F_MOD:g} Hz")
    if b.noise.f[0] > F_LO or b.noise.f[-1] < F_HI:
        raise BlocksError(f"noise.f spans {b.noise.f[0]:g}..{b.noise.f[-1]:g} Hz, not "
                          f"{F_LO:g}..{F_HI:g} Hz")


def figures(blocks: Blocks, log=print) -> dict:
    """bw_min_mhz, bw_max_mhz, pm_min_deg (the worst of N = 14..18 and the fractional targets;
    'integer_rows' holds N = 14..18's alone), dj_pp_ps, rj_rms_ps (ESTIMATE), frac_rj_rms_ps
    (ESTIMATE: the fractional targets with the modulator's terms, 'frac_worst' its tag),
    div_margin_pct, and the details a plot needs ('h', 'h_frac', 'pn', 'frac_pn', 'shares',
    'frac_shares', 'lock_points', 'frac_lock_points', 'ops', 'window_ends').
    Raises BlocksError on bad block measurements, ModelError where a figure cannot be made (a
    lock point that a band cannot reach among them)."""
    b = check(blocks)
    _require(b)
    w = _w()
    fl = b.filt
    td = 0.5 / b.fref + b.divider.delay
    fits = {c: BandFit(bc) for c, bc in b.bands.items()}
    log(f"model at {b.corner}: {b.temp:g} C, VDD {b.vdd:g} V, R1 {fl.r1:.4g} ohm, C1 "
        f"{fl.c1:.4g} F, C2 {fl.c2:.4g} F, Td {td * 1e12:.1f} ps (Tref/2 + divider delay), W {w}")
    for bc in b.bands.values():
        fv = float(fits[bc.code].f(bc.vpre))
        if abs(fv / bc.f_vpre - 1) > 0.01:
            log(f"band {bc.code}: the band at VPRE gives {fv / 1e9:.4f} GHz, f_vpre "
                f"{bc.f_vpre / 1e9:.4f} GHz ({100 * (fv / bc.f_vpre - 1):+.2f} %)")

    lps = lock_points(b, w)
    log("lock points (N, code, VCTRL, Kvco, I_BCP, Icp; the searches that pick it):")
    for lp in lps:
        if lp.vctrl is None:
            log(f"  N {lp.n} code {lp.code}: the band cannot reach {lp.n * b.fref / 1e9:g} GHz "
                f"in 0..{b.vdd:g} V (FLAG: the loop rails)")
            continue
        kv = float(fits[lp.code].kvco(lp.vctrl))
        ib = float(lin_ext(np.array([lp.vctrl]), b.bands[lp.code].vctrl,
                           b.bands[lp.code].i_bcp)[0])
        where = ", ".join(f"{t:g} C {v:g} V" for t, v in lp.where)
        icps = ", ".join(
            f"{k}: {o.icp_up * 1e6:.2f}/{o.icp_dn * 1e6:.2f}"
            for k in sorted(b.pump) for o in [op_point(b, fits, lp.n, lp.code, k, lp.vctrl)])
        log(f"  N {lp.n} code {lp.code:2d}: {lp.vctrl:.4f} V, Kvco {kv / 1e9:.3f} GHz/V, "
            f"I_BCP {ib * 1e6:.2f} uA{' (beyond the measured band)' if lp.beyond else ''}; "
            f"Icp UP/DN uA by ICP code {icps}; searched at {where}")
    for n in NS:
        vs = [lp.vctrl for lp in lps if lp.n == n and lp.vctrl is not None]
        if vs:
            log(f"  reach N {n}: VCTRL {min(vs):.4f} .. {max(vs):.4f} V")
    missing = [lp for lp in lps if lp.vctrl is None]
    if missing:   # the loop rails there: no bandwidth, margin or jitter is judged
        raise ModelError("no lock point at " + "; ".join(
            f"N {lp.n}, code {lp.code} (searched at "
            + ", ".join(f"{t:g} C {v:g} V" for t, v in lp.where) + ")" for lp in missing)
            + f": the band cannot reach N x {b.fref / 1e6:g} MHz in 0..{b.vdd:g} V")

    f = np.logspace(math.log10(F_LO), math.log10(F_HI), NF_INT)
    ops = []
    ext = {"bw_min": None, "bw_max": None, "pm_min": None}
    dj = rj = None
    worst = {}
    if b.points is None:
        log("FLAG: these blocks hold no operating point's own S and bias noise: every point "
            "takes the supply's S and the noise's bias_sy")
    for lp in lps:
        for k in sorted(b.pump):
            op = judged(b, fits, lp, k)
            if op.note:
                log(f"  FLAG N {lp.n} code {lp.code} ICP {k}: {op.note}")
            ops.append(op)
            pt = point_of(b, op.code, op.vctrl)
            s_ring = b.supply.ring if pt is None else pt.ring
            w_pt = worst.setdefault((op.code, round(op.vctrl, 6)),
                                    {"point": pt, "vctrl": op.vctrl, "s": s_ring, "dj": None,
                                     "rj": None})
            for which, icp in (("lesser", min(op.icp_up, op.icp_dn)),
                               ("greater", max(op.icp_up, op.icp_dn))):
                lf = loop_figures(icp, op.kvco, lp.n, fl.r1, fl.c1, fl.c2, td)
                tag = (lp.n, lp.code, k, which)
                keep_extremes(ext, which, lf, tag, icp, op)
                h20 = complex(open_loop(F_MOD, icp, op.kvco, lp.n, fl.r1, fl.c1, fl.c2, td)
                              / (1 + open_loop(F_MOD, icp, op.kvco, lp.n, fl.r1, fl.c1, fl.c2,
                                               td)))
                s = b.supply
                d = supply_jitter_pp(s_ring, s.divider, s.pfd_pump, s.buffer, h20, b.vdd)
                if dj is None or d > dj[0]:
                    dj = (d, tag, abs(1 - h20), abs(h20), op, s_ring)
                if w_pt["dj"] is None or d > w_pt["dj"][0]:
                    w_pt["dj"] = (d, tag)
                L = open_loop(f, icp, op.kvco, lp.n, fl.r1, fl.c1, fl.c2, td)
                sp = noise_spectra(b, f, L, icp, op.kvco, lp.n,
                                   None if pt is None else pt.bias_sy)
                f0 = lp.n * b.fref
                tot = rms_ps(f, sum(sp.values()), f0)
                if rj is None or tot > rj[0]:
                    rj = (tot, tag, sp, f0, icp, op)
                if w_pt["rj"] is None or tot > w_pt["rj"][0]:
                    w_pt["rj"] = (tot, tag, rms_ps(f, sp["bias"], f0))
    if not ops:
        raise ModelError("no lock point")
    bw_min, bw_max, pm_min = ext["bw_min"], ext["bw_max"], ext["pm_min"]

    # the fractional targets: the same loop at every switch target and grid target
    fps = frac_lock_points(b, w)
    sw = sum(any(k != "grid" for _, _, k in fp.where) for fp in fps)
    log(f"fractional targets: {len(fps)} lock points (target, code) from the band plan at "
        f"{len(b.searches)} search points ({sw} at switch targets, the rest on the 62.5 MHz "
        f"grid); VCTRL {min(fp.vctrl for fp in fps if fp.vctrl is not None):.4f} .. "
        f"{max(fp.vctrl for fp in fps if fp.vctrl is not None):.4f} V"
        if any(fp.vctrl is not None for fp in fps) else
        f"fractional targets: {len(fps)} lock points, none reachable")
    fr = judge_frac(b, fits, fps, td, f, log)
    for name, got, cmp in (("bandwidth, least", fr["bw_min"], bw_min),
                           ("bandwidth, greatest", fr["bw_max"], bw_max),
                           ("phase margin, least", fr["pm_min"], pm_min)):
        v, tag, icp, op = got[:4]
        unit = "deg" if "phase" in name else "MHz"
        x = v if unit == "deg" else v / 1e6
        y = cmp[0] if unit == "deg" else cmp[0] / 1e6
        log(f"fractional {name}: {x:.3f} {unit} at target {tag[0]}, code {tag[1]}, ICP "
            f"{tag[2]} ({tag[3]} current, Icp {icp * 1e6:.2f} uA, Kvco {op.kvco / 1e9:.3f} "
            f"GHz/V, {op.vctrl:.4f} V); N = 14..18: {y:.3f} {unit}")
    int_rows = (bw_min, bw_max, pm_min)
    if fr["bw_min"][0] < bw_min[0]:
        bw_min = fr["bw_min"]
    if fr["bw_max"][0] > bw_max[0]:
        bw_max = fr["bw_max"]
    if fr["pm_min"][0] < pm_min[0]:
        pm_min = fr["pm_min"]

    log(f"bandwidth, least (lesser of UP, DN), integer and fractional: {bw_min[0] / 1e6:.3f} "
        f"MHz at {_at(bw_min[1][0])}, "
        f"code {bw_min[1][1]}, ICP {bw_min[1][2]} (Icp {bw_min[2] * 1e6:.2f} uA, Kvco "
        f"{bw_min[3].kvco / 1e9:.3f} GHz/V, {bw_min[3].vctrl:.4f} V)")
    log(f"bandwidth, greatest (greater of UP, DN), integer and fractional: "
        f"{bw_max[0] / 1e6:.3f} MHz at {_at(bw_max[1][0])}, code {bw_max[1][1]}, ICP {bw_max[1][2]} (Icp {bw_max[2] * 1e6:.2f} uA, "
        f"Kvco {bw_max[3].kvco / 1e9:.3f} GHz/V, {bw_max[3].vctrl:.4f} V)")
    log(f"phase margin, least, integer and fractional: {pm_min[0]:.2f} deg at "
        f"{_at(pm_min[1][0])}, code {pm_min[1][1]}, "
        f"ICP {pm_min[1][2]} ({pm_min[1][3]} current)")
    s = b.supply
    log(f"supply jitter, 2 mV at 20 MHz on VDD, peak to peak: {dj[0] * 1e12:.3f} ps at N "
        f"{dj[1][0]}, code {dj[1][1]}, VCTRL {dj[4].vctrl:.4f} V, ICP {dj[1][2]} ({dj[1][3]} "
        f"current): S {dj[5]:.4g} (that point's), |1-H| {dj[2]:.3f}, |H| {dj[3]:.3f}; divider "
        f"{abs(s.divider):.3g} s/V, PFD and pump {abs(s.pfd_pump):.3g} s/V, buffer "
        f"{abs(s.buffer):.3g} s/V (the N = 16 lock point's)")
    tot, tag, sp, f0, icp_rj, op_rj = rj
    log(f"random jitter ESTIMATE, {F_LO / 1e3:g} kHz to {F_HI / 1e6:g} MHz, reference "
        f"noiseless: {tot:.3f} ps rms at N {tag[0]}, code {tag[1]}, VCTRL {op_rj.vctrl:.4f} V, "
        f"ICP {tag[2]} ({tag[3]} current, Icp {icp_rj * 1e6:.2f} uA, Kvco "
        f"{op_rj.kvco / 1e9:.3f} GHz/V; that point's bias noise)")
    shares = {}
    var = sum(rms_ps(f, v, f0) ** 2 for v in sp.values())
    for name, v in sp.items():
        r = rms_ps(f, v, f0)
        shares[name] = r
        log(f"  ESTIMATE {name:8s} {r:.3f} ps rms, {100 * r * r / var:5.1f} % of the variance")
    log("supply and bias noise by operating point (code, VCTRL: the ring there, S at 20 MHz, "
        "the gates' a and b; its worst supply jitter, and its worst random jitter ESTIMATE with "
        "the bias's share):")
    by_point = []
    for (code, _), wp in sorted(worst.items()):
        pt, (d, dt), (r, rt, rb) = wp["point"], wp["dj"], wp["rj"]
        ring = "" if pt is None else (f"{pt.f / 1e9:.4f} GHz, ")
        gates = "" if pt is None else f", a {pt.a:.3f}, b {pt.b:.3f} /V"
        log(f"  code {code:2d}, {wp['vctrl']:.4f} V: {ring}S {wp['s']:.4f}{gates}; dj "
            f"{d * 1e12:.3f} ps (N {dt[0]}, ICP {dt[2]}, {dt[3]}), rj {r:.3f} ps (N {rt[0]}, "
            f"ICP {rt[2]}, {rt[3]}), bias {rb:.3f} ps, {100 * rb * rb / (r * r):.1f} % of the "
            "variance")
        by_point.append({"code": code, "vctrl": wp["vctrl"], "s": wp["s"], "dj_pp_ps": d * 1e12,
                         "rj_rms_ps": r, "bias_ps": rb})

    ftot, ftag, fsp, ff0, ficp, fop, fsrc, ffp = fr["rj"]
    log(f"fractional random jitter ESTIMATE, {F_LO / 1e3:g} kHz to {F_HI / 1e6:g} MHz, with the "
        f"modulator's quantisation (MASH 1-1-1, at the VCO output through |H|^2) and its dither, "
        f"the reference noiseless, the folding left out: {ftot:.3f} ps rms at target {ftag[0]} "
        f"({ff0 / 1e9:.5f} GHz), code {ftag[1]}, VCTRL {fop.vctrl:.4f} V, ICP {ftag[2]} "
        f"({ftag[3]} current, Icp {ficp * 1e6:.2f} uA, Kvco {fop.kvco / 1e9:.3f} GHz/V); "
        f"searched at " + ", ".join(f"{t:g} C {v:g} V ({k})" for t, v, k in ffp.where)
        + f"; bias noise: {fsrc}")
    fvar = sum(rms_ps(f, v, ff0) ** 2 for v in fsp.values())
    frac_shares = {}
    for name, v in fsp.items():
        r = rms_ps(f, v, ff0)
        frac_shares[name] = r
        log(f"  ESTIMATE {name:8s} {r:.3f} ps rms, {100 * r * r / fvar:5.1f} % of the variance")

    # the window's ends: printed, not judged
    ends = []
    log("window ends (printed, not judged): N, code, ICP, VCTRL, Kvco, bw lesser/greater, PM")
    for n in (NS[0], NS[-1]):
        for code in sorted({lp.code for lp in lps if lp.n == n}):
            for k in sorted(b.pump):
                for v in b.pump[k].window:
                    try:
                        op = op_point(b, fits, n, code, k, float(v))
                        lo = loop_figures(min(op.icp_up, op.icp_dn), op.kvco, n, fl.r1, fl.c1,
                                          fl.c2, td)
                        hi = loop_figures(max(op.icp_up, op.icp_dn), op.kvco, n, fl.r1, fl.c1,
                                          fl.c2, td)
                    except ModelError as exc:
                        log(f"  N {n} code {code:2d} ICP {k} {float(v):.4f} V: no loop there "
                            f"({exc})")
                        continue
                    ends.append({"n": n, "code": code, "icp": k, "vctrl": float(v),
                                 "kvco": op.kvco, "bw_lo": lo["bw"], "bw_hi": hi["bw"],
                                 "pm": min(lo["pm"], hi["pm"])})
                    log(f"  N {n} code {code:2d} ICP {k} {float(v):.4f} V: Kvco "
                        f"{op.kvco / 1e9:.3f} GHz/V, {lo['bw'] / 1e6:.3f}/{hi['bw'] / 1e6:.3f} "
                        f"MHz, PM {min(lo['pm'], hi['pm']):.1f} deg")
    dm = div_margin_pct(b)
    log(f"divider margin: {dm:.2f} % (least over {sorted(b.divider.ring_top)} C and N)")

    fh = np.logspace(4, 9, 501)

    def hplot_of(lo, hi) -> dict:
        out = {"f": fh}
        for name, (bw, tag, icp, op) in (("narrowest", lo), ("widest", hi)):
            Lh = open_loop(fh, icp, op.kvco, _ratio(tag[0]), fl.r1, fl.c1, fl.c2, td)
            out[name] = np.abs(Lh / (1 + Lh))
            out[name + "_at"] = _at(tag[0])
        return out
    # 'h': N = 14..18 alone; 'h_frac': the worst of those and the fractional targets
    hplot = hplot_of(int_rows[0], int_rows[1])
    return {"bw_min_mhz": bw_min[0] / 1e6, "bw_max_mhz": bw_max[0] / 1e6,
            "pm_min_deg": pm_min[0], "dj_pp_ps": dj[0] * 1e12, "rj_rms_ps": tot,
            "div_margin_pct": dm, "h": hplot, "h_frac": hplot_of(bw_min, bw_max),
            "pn": {"f": f, **{k: 10 * np.log10(v / 2) for k, v in sp.items()}},
            "shares": shares,
            "lock_points": lps, "ops": ops, "window_ends": ends, "by_point": by_point,
            "frac_rj_rms_ps": ftot, "frac_lock_points": fps,
            "frac_pn": {"f": f, **{k: 10 * np.log10(v / 2) for k, v in fsp.items()}},
            "frac_shares": frac_shares, "frac_worst": ftag,
            "integer_rows": {"bw_min_mhz": int_rows[0][0] / 1e6,
                             "bw_max_mhz": int_rows[1][0] / 1e6, "pm_min_deg": int_rows[2][0]}}
