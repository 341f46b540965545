"""Noise and supply sensitivity of BORA's blocks."""

from __future__ import annotations

import re
import resource
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

from model.blocks import Noise, OpSupply, RingNoise, Supply
from .measure import MeasureError, crossings
from .oscsim import tanh_steps
from .spice import SPICE, Setup, SimError, corner_value, read_raw, run

CELLS = ["bora_vco_stage", "bora_vco_bias", "bora_cp", "bora_div23", "bora_buf", "bora_pfd"]
FREF = 250e6
F_MOD = 20e6            # Hz: the supply tone
A_VDD = 5e-3            # V: its amplitude
D_GATE = 2e-3           # V: the gate offsets for a and b
PUSH = 0.02             # VDD steps of +-2 % (the oscillator bench's pushing)
N_KICK = 30
KICK_CYCLES = 1         # ring cycles between kicks
KICK_SKIP = 0.5         # cycles after a kick before its phase is read
Q_KICK = 0.5e-15        # C
KICK_WIDTH = 4e-12      # s, base of the triangle
NOISE_DEC = 10          # points a decade of the spectra the model takes
FREEZE_DEC = 5          # points a decade of the frozen points' spectra
FIT_BAND = (1e3, 1e9)   # Hz: white and flicker fitted over this
FIT_WORST = 0.25        # largest misfit of a spectrum to white plus 1/f
OP_GMIN_STEPS = 0       # the .noise decks' operating points go straight to source stepping:
# gmin stepping failed at ff and crept at tt and ss (both runs 6.5, 5.0, 2.9 CPU-s; 2.1, 1.6,
# 1.3 without), every spectrum within 2e-5 of itself (build/h_model/dev/op_steps)
NOISE_OP_GMIN_STEPS = 10 # the bias deck's, ngspice's own (gmin stepping, then source stepping):
# with 0 its fourth operating point found no solution at ff and twice the wire load (source
# stepping and the transient op failed, build/i14/pf_ff2); with 1 that deck ran in 27 against 40
# CPU-s, at tt 7.9 against 2.1 and at ss 5.1 against 2.5 (build/i14/pumpfix/nz_*); with the
# unit-stack bias its first point failed again with 1 and ran with 10, in 7.2 CPU-s
# (build/i15/model_ff/spec/model/ff_wscale_2/noise; the deck with 10, build/i15/nz_gm10)
F_GRID = np.logspace(3, 9, 6 * NOISE_DEC + 1)

# ports beyond VDD VSS IN OUT (bora_buf) and VDD VSS REF FB UP DN (bora_pfd): their nets
# (FRACEN low: the integer mode)
EXTRA_PORTS: dict[str, dict[str, str]] = {"bora_pfd": {"LKW": "lkw", "FRACEN": "0",
                                                       "OFS": "ofs"},
                                          "bora_buf": {"CKOEN": "vdd", "EN": "vdd"}}


class NoiseError(ValueError):
    """The input cannot be measured; the message says why."""


@dataclass(frozen=True)
class LockPoint:
    code: int          # trim code
    vctrl: float       # V
    freq: float        # Hz, the ring there


def as_lock(lock) -> LockPoint:
    """A LockPoint from a LockPoint or a (code, vctrl, freq) tuple; raises NoiseError."""
    if isinstance(lock, LockPoint):
        return lock
    try:
        code, v, f = lock
        lp = LockPoint(int(code), float(v), float(f))
    except (TypeError, ValueError) as exc:
        raise NoiseError(f"lock: expected (code, vctrl, freq), got {lock!r}") from exc
    if not (0 <= lp.code <= 15 and 0 < lp.vctrl < 1 and 1e9 < lp.freq < 1e10):
        raise NoiseError(f"lock: {lp} is out of range")
    return lp


# ------------------------------------------------------------------------------------------------
# Pure helpers

def _vec(x, name: str, need: int = 2) -> np.ndarray:
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as exc:
        raise NoiseError(f"{name}: not an array of numbers") from exc
    if a.ndim != 1 or a.size < need:
        raise NoiseError(f"{name}: need a 1-D array of at least {need} values")
    if not np.all(np.isfinite(a)):
        raise NoiseError(f"{name}: holds NaN or inf")
    return a


def _rising(edges, name: str, need: int) -> np.ndarray:
    t = _vec(edges, name, need)
    if np.any(np.diff(t) <= 0):
        raise NoiseError(f"{name}: edge times must increase")
    return t


def period_tones(edges, freqs) -> tuple[float, np.ndarray]:
    """Fits each period's mean frequency 1/(t[k+1] - t[k]) with the period's mean of
    f(t) = c0 + c1 (t - t_mid) + sum_m Re(A_m exp(j 2 pi freqs[m] t)); returns (c0, A) with A
    complex, in Hz. Raises NoiseError on too few edges, a span under one period of the lowest
    tone, or a tone at or above half the edge rate."""
    t = _rising(edges, "edges", 8)
    fm = _vec(freqs, "freqs", 1)
    if np.any(fm <= 0):
        raise NoiseError("freqs: must be positive")
    span = t[-1] - t[0]
    if span * fm.min() < 1 - 1e-9:
        raise NoiseError(f"the edges span {span:.4g} s, under one period of {fm.min():.4g} Hz")
    per = np.diff(t)
    if fm.max() >= 0.5 / per.max():
        raise NoiseError("a tone at or above half the edge rate aliases")
    if t.size < 2 * fm.size + 4:
        raise NoiseError(f"{t.size} edges are too few for {fm.size} tones")
    a, b = t[:-1], t[1:]
    tc = 0.5 * (t[0] + t[-1])
    cols = [np.ones_like(per), 0.5 * (a + b) - tc]
    for f in fm:
        w = 2 * np.pi * f
        cols.append((np.sin(w * b) - np.sin(w * a)) / (w * per))    # mean of cos
        cols.append((np.cos(w * a) - np.cos(w * b)) / (w * per))    # mean of sin
    coef, *_ = np.linalg.lstsq(np.column_stack(cols), 1.0 / per, rcond=None)
    amps = coef[2::2] - 1j * coef[3::2]
    return float(coef[0]), amps


def kick_phases(trains, t_kick, period: float, skip: float, guard: float
                ) -> tuple[np.ndarray, np.ndarray, float]:
    """Phase step of each kick from edge trains (one per ring node), fitted at once; edges within
    `skip` after a kick or `guard` before one are left out. Returns (dphi, tau, rms): dphi_j in
    rad (positive: earlier edges), tau_j the kick's place in the first train's cycle (0..1), rms
    the residual (s). Raises NoiseError on a missing or doubled edge or a kick with no later edge."""
    T0 = float(period)
    if not np.isfinite(T0) or T0 <= 0:
        raise NoiseError("period: must be positive")
    tk = _rising(t_kick, "t_kick", 1)
    trs = [_rising(x, f"train {i}", 4) for i, x in enumerate(trains)]
    if not trs:
        raise NoiseError("no edge trains")
    rows, cols_n, seg, tr_i = [], [], [], []
    nk = tk.size
    for i, t in enumerate(trs):
        n = np.rint((t - t[0]) / T0)
        if np.any(np.diff(n) != 1):
            raise NoiseError(f"train {i}: an edge is missing or doubled")
        s = np.searchsorted(tk, t)              # kicks before each edge
        prev = np.where(s > 0, t - tk[np.maximum(s - 1, 0)], np.inf)
        nxt = np.where(s < nk, tk[np.minimum(s, nk - 1)] - t, np.inf)
        keep = (prev > skip) & (nxt > guard)
        rows.append(t[keep])
        cols_n.append(n[keep])
        seg.append(s[keep])
        tr_i.append(np.full(int(keep.sum()), i))
    t = np.concatenate(rows)
    n = np.concatenate(cols_n)
    s = np.concatenate(seg)
    ti = np.concatenate(tr_i)
    for j in range(nk + 1):
        if not np.any(s == j):
            where = "before the first kick" if j == 0 else f"after kick {j - 1}"
            raise NoiseError(f"no edges are left {where}")
    t_ref = t.min()
    m = np.zeros((t.size, len(trs) + 1 + nk))
    m[np.arange(t.size), ti] = 1.0
    m[:, len(trs)] = n
    for j in range(nk):
        m[:, len(trs) + 1 + j] = s > j
    coef, *_ = np.linalg.lstsq(m, t - t_ref, rcond=None)
    T = coef[len(trs)]
    d = coef[len(trs) + 1:]
    rms = float(np.sqrt(np.mean((m @ coef - (t - t_ref)) ** 2)))
    # the first train's edge before each kick, as the fit has it then
    a0 = coef[0] + t_ref
    before = np.concatenate([[0.0], np.cumsum(d)[:-1]])
    tau = np.mod((tk - a0 - before) / T, 1.0)
    return -2 * np.pi * d / T, tau, rms


def white_flicker(f, s, band=FIT_BAND) -> tuple[float, float, float]:
    """Fits s(f) = W + K / f over band (least squares on the relative error, W, K >= 0);
    returns (W, K, worst relative misfit). Raises NoiseError on bad input or fewer than three
    points in the band."""
    f = _vec(f, "f", 3)
    s = _vec(s, "s", 3)
    if f.size != s.size:
        raise NoiseError("f and s differ in length")
    if np.any(f <= 0) or np.any(s <= 0):
        raise NoiseError("f and s must be positive")
    m = (f >= band[0] * (1 - 1e-9)) & (f <= band[1] * (1 + 1e-9))
    if m.sum() < 3:
        raise NoiseError("fewer than three points in the fitting band")
    f, s = f[m], s[m]
    a = np.column_stack([1.0 / s, 1.0 / (f * s)])
    (w, k), _ = nnls(a, np.ones_like(s))
    fit = w + k / f
    return float(w), float(k), float(np.max(np.abs(fit / s - 1)))


def edge_jitter(s_white: float, current: float, slew: float, vdd: float) -> float:
    """sigma_t = sqrt(S t_w / 2) / |I| with t_w = (vdd / 2) / |slew|: the charge that a white
    noise current (one-sided S, A^2/Hz) puts on the node while it ramps from the rail to its
    threshold, over the node's current. Returns seconds; raises NoiseError on bad input."""
    for name, x in (("s_white", s_white), ("current", current), ("slew", slew), ("vdd", vdd)):
        if not np.isfinite(x):
            raise NoiseError(f"{name}: not finite")
    if s_white < 0 or current == 0 or slew == 0 or vdd <= 0:
        raise NoiseError("edge_jitter: need s_white >= 0, a current, a slew and vdd > 0")
    t_w = 0.5 * vdd / abs(slew)
    return float(np.sqrt(s_white * t_w / 2) / abs(current))


def tone_at(t, y, f_mod: float) -> tuple[float, complex]:
    """Least squares of y(t) = c0 + c1 (t - t_mid) + Re(A exp(j 2 pi f_mod t)); returns (c0, A).
    Raises NoiseError on fewer than five samples or a span under one period."""
    t = _rising(t, "t", 5)
    y = _vec(y, "y", 5)
    if y.size != t.size:
        raise NoiseError("t and y differ in length")
    if f_mod <= 0 or (t[-1] - t[0]) * f_mod < 1 - 1e-9:
        raise NoiseError("the samples span less than one period of f_mod")
    w = 2 * np.pi * f_mod
    m = np.column_stack([np.ones_like(t), t - 0.5 * (t[0] + t[-1]), np.cos(w * t),
                         np.sin(w * t)])
    c, *_ = np.linalg.lstsq(m, y, rcond=None)
    return float(c[0]), complex(c[2], -c[3])


# ------------------------------------------------------------------------------------------------
# The ring: bora_vco with its stages' gates cut from the bias and its nodes brought out

def _level(setup: Setup | None, name: str) -> str:
    """A level's netlist as the Setup includes it (its level_dir first, else spice/)."""
    if setup is not None and setup.level_dir and (setup.level_dir / f"{name}.sp").is_file():
        return (setup.level_dir / f"{name}.sp").read_text()
    return (SPICE / f"{name}.sp").read_text()


def probe_level(setup: Setup | None = None) -> str:
    """bora_vco as subckt bora_vco_probe, with the stages' gate nets VPG, VNG, the bias's VP, VN
    and the ring nodes n1..n7 brought out as ports. Raises SimError if the netlist's form is not
    the one this reads (seven stage lines ending 'VP VN bora_vco_stage')."""
    text = _level(setup, "bora_vco")
    head = re.compile(r"^\.subckt\s+bora_vco\s+(.*)$", re.I | re.M)
    if not head.search(text):
        raise SimError("spice/bora_vco.sp: no '.subckt bora_vco' line")
    nodes = " ".join(f"n{k}" for k in range(1, 8))
    text = head.sub(lambda mm: f".subckt bora_vco_probe {mm.group(1).strip()} VN VNG VP VPG "
                    f"{nodes}", text, count=1)
    stage = re.compile(r"^(X\S+\s+.*)\bVP\s+VN\s+bora_vco_stage\s*$", re.I | re.M)
    text, n = stage.subn(r"\1VPG VNG bora_vco_stage", text)
    if n != 7:
        raise SimError(f"spice/bora_vco.sp: {n} stage lines of the form '... VP VN "
                       "bora_vco_stage' found, 7 expected")
    for k in range(1, 8):
        if not re.search(rf"^X\S+\s+.*\bn{k}\b", text, re.I | re.M):
            raise SimError(f"spice/bora_vco.sp: no stage on node n{k}")
    return text


def _bits(code: int) -> str:
    return " ".join("VDD" if (code >> b) & 1 else "0" for b in (3, 2, 1, 0))


def ring_deck(setup: Setup, title: str, lock: LockPoint, vdd0: float, vdd_expr: str,
              vng: str, vpg: str, t_stop: float, tmax: float, save: list[str]) -> str:
    """A transient of the probe ring at the lock code with VCTRL = v(VDD) - (vdd0 - vctrl),
    IBCP held 0.3 V under VDD (read by Vib), OUT with 3 fF; writes ring.raw."""
    ctl = f"{vdd0 - lock.vctrl:.6f}"
    lines = [f"* {title}", setup.preamble([]).rstrip(), probe_level(setup),
             f"Bvdd VDD 0 V = {vdd_expr}",
             f"Bctl VCTRL 0 V = v(VDD) - {ctl}",
             f"Bvn VNG VN V = {vng}",
             f"Bvp VPG VP V = {vpg}"]
    bits = _bits(lock.code)
    lines += [f"Xosc VDD 0 VDD {bits} VCTRL OUT IBCPb VPRE VN VNG VP VPG "
              + " ".join(f"n{k}" for k in range(1, 8)) + " bora_vco_probe",
              # IBCP 0.3 V under VDD, where the pump's input diode holds it (as bora.oscsim)
              "Vib IBCPb ibx -0.3", "Eib ibx 0 VDD 0 1",
              "Cout OUT 0 3f",
              "Cw_IBCP IBCP 0 {cwire*cscale}", "Cw_VPRE VPRE 0 {cwire*cscale}",
              ".option rshunt=1e12",
              f".ic v(n1)=0 v(n2)={vdd0:g}",
              ".control", "set num_threads=1",
              "save " + " ".join(save),
              f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
              "write ring.raw " + " ".join(save),
              "echo ring_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read(setup: Setup, name: str, file: str, keys) -> dict:
    raw = read_raw(setup.workdir / name / file)
    for k in keys:
        if k not in raw:
            raise SimError(f"{name}: {file} has no vector {k}")
    return raw


def _edges(t, v, ref, name: str, kind: str = "rise") -> np.ndarray:
    try:
        return crossings(t, v - ref, 0.0, kind)
    except MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc


def _freq(e: np.ndarray, a: float, b: float, name: str, need: int = 5) -> float:
    ek = e[(e >= a) & (e < b)]
    if ek.size < need:
        raise SimError(f"{name}: {ek.size} rising edges in {a * 1e9:.2f}..{b * 1e9:.2f} ns")
    return (ek.size - 1) / (ek[-1] - ek[0])


def _mean(t, x, a: float, b: float) -> float:
    m = (t >= a) & (t <= b)
    return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))


# timeline of a point's ring run (s): its gate offsets, then its tone; and of the pushing run
# (the VDD steps), at the N = 16 lock point alone
R_SETTLE = 1.5e-9                        # from the .ic to the gate offsets or the steps
R_GATE_SETTLE, R_GATE_MEAS = 0.3e-9, 1.2e-9   # each gate offset, read over 3.3 cycles or more
GATE_CYCLES = 3.3
R_TONE_LEAD = 1.0e-9                     # from the tone's start to its read: 3 ns moved S by 0.2
# and 2.7 % at tt's codes 7 and 9 (build/h3/dev/lead_1e-9, lead_3e-9)
R_TONE_HALF = 4.0e-9                     # the tone read over 8 ns about its rising zero crossing:
# the ring's quadratic pushing cancels there; within 0.7 % of a whole period's read at 8 and
# 10 ns, nodes within 1.5 % (build/h3/dev/phasefit.py on build/h_model/ab_final_tt's ring run).
# The point's frequency, I_BCP, VN and VP are read over the same window: VDD's mean is nominal
R_TONE_TAIL = 0.1e-9
TONE_GRID = 2                            # harmonics of the step grid's pattern in the edge times:
# a period of x steps with 2 x near a whole number moves each edge's place by half a step a
# period and the second harmonic only slowly, like the tone: at ff, code 5, 4.0 GHz, 52.505
# steps a period read S 0.81 to 0.93 %/% against 0.21 (build/sens/ripple_ff_n16/ring_supply)
R_STEP_SETTLE, R_STEP_MEAS = 1.0e-9, 1.5e-9   # each VDD step: within 1e-4 after 1 ns
                                         # (build/c2/dev/tt/step)
R_TMAX_CYCLE = 80                        # steps a cycle (frequency), of the fastest, at least:
# at 50 to 58 the ring locked to the step grid at some points where the rule below allowed
# (tt, wscale = 2, code 7 at 52.47 steps a period: S 0.130 against 0.098, build/sens/after_tt_v1;
# ss's code 6 at 52.55: nodes 34 % apart, build/sens/after_ss_v1); at 80 to 200 ff's N 16 point
# read 0.180 to 0.183 %/% (build/sens/sw_ff_c6), and each judged point at 100 to 116 and at 140
# to 160 within 4 % of itself but ss's code 6 (build/sens/ref_*, refB_*)
GRID_SPAN = (float(R_TMAX_CYCLE), 92.0)  # the fastest's steps a cycle are chosen in this span
# so that no period is near a whole number of steps: at 53.007 the step grid's pattern
# followed the tone and the nodes' readings spread by 290 % (build/h3/dev/ring_tt, code 8)
STAGES = 7                               # the ring's stages: its edges come every period / 14
GRID_LOCK = 1.25                         # steps: a period nearer than this to a multiple of
# STAGES steps is shunned. There the stages' edges fall at a few places of their steps and the ring
# locks to the grid: at ff, N 18, code 7 (4.5 GHz) S read 0.000 at 56 steps a period, 0.243 at
# 56.3 and 0.201 to 0.204 at 51.25 to 54.25, 57.25 to 58.75 and 100.5 (build/sens/sw_ff_c7); at
# ff, wscale = 2, N 16, the VDD steps at 50.3 and 50.7 steps a period did not settle, from 51 on
# they did (build/sens/dc_ff2). Two steps at 50 steps a period; the error at each edge, and with
# it the lock's width in steps, falls with the step
GATE_SHIFT = 0.016                       # the gate offsets' frequency steps, about: a D_GATE is
# 0.9 to 1.7 % at ss to ff (build/sens/r0_ff)
CURV_MAX = 0.10                          # largest curvature of a point's gate steps, as a share of
# the step: 0.1 to 2.9 % off the grid's lock, 14 to 28 % on it (build/sens/sw_ff_c7)
TONE_SPREAD = 0.2                        # largest spread of a point's reading over the nodes, as a
S_FLOOR = 0.05                           # share of S or of this, the larger: at ss's code 6, S
# 0.021 with the nodes 13 % apart (build/h3/dev1_ss)
STEP_SETTLED = 5e-4                      # a step's two halves agree within this share


@dataclass
class RingSupply:
    f: float               # Hz, at the point
    i_bcp: float           # A
    vn: float              # V, mean
    vp: float              # V, mean
    ring: float            # (df/f)/(dV/V) at F_MOD
    ring_phase: float      # deg, the frequency tone against the VDD tone
    ring_dc: float | None  # the same from the two VDD steps (signed; ring_dc_run)
    a: float               # d ln f / dV(VN gates), 1/V
    b: float               # d ln f / dV(VP gates), 1/V
    curv: float            # larger curvature of the gate steps, as a share of the step
    i_bcp_steps: tuple | None   # A, at the two VDD steps (ring_dc_run)
    spread: float          # the 20 MHz reading's spread over the seven nodes, as a share
    code: int = -1
    vctrl: float = float("nan")


@dataclass
class PointPlan:
    start: float           # s: the run's start (the .ic)
    gates: list            # five instants: +VN, -VN, +VP, -VP offsets, then none
    tone: tuple            # (on, zero, off): the tone's start, its rising zero crossing, its end
    end: float


def _node_freq(trains, a: float, b: float, name: str) -> float:
    """Mean frequency over the ring's seven nodes in [a, b)."""
    return float(np.mean([_freq(e, a, b, name, 3) for e in trains]))


def _halves(trains, a: float, b: float, name: str) -> tuple[float, float]:
    """Mean frequency over the seven nodes in the first and the second half of the edges in
    [a, b) (the middle edge shared)."""
    fa, fb = [], []
    for e in trains:
        ek = e[(e >= a) & (e < b)]
        if ek.size < 3:
            raise SimError(f"{name}: {ek.size} rising edges in {a * 1e9:.2f}..{b * 1e9:.2f} ns")
        h = ek.size // 2
        fa.append(h / (ek[h] - ek[0]))
        fb.append((ek.size - 1 - h) / (ek[-1] - ek[h]))
    return float(np.mean(fa)), float(np.mean(fb))


def ring_plan(f: float) -> PointPlan:
    """The timeline of a point's ring run, f (Hz) the point's frequency (pure)."""
    if not f > 0:
        raise NoiseError("ring_plan: no frequency")
    gate = R_GATE_SETTLE + max(R_GATE_MEAS, GATE_CYCLES / f)
    tg = [R_SETTLE + k * gate for k in range(5)]
    on = tg[-1]
    tz = on + R_TONE_LEAD + R_TONE_HALF
    off = tz + R_TONE_HALF + R_TONE_TAIL
    return PointPlan(0.0, tg, (on, tz, off), off)


def grid_step(freqs, span=GRID_SPAN, n_try: int = 3201) -> float:
    """s: the largest transient step, 1 / (n f_top) with n in span, that keeps each frequency's
    period x steps, and m x for m up to TONE_GRID, furthest from a whole number, and x at least
    GRID_LOCK steps from a multiple of STAGES (where none can, nearest that) (pure)."""
    f = _vec(freqs, "freqs", 1)
    if np.any(f <= 0):
        raise NoiseError("grid_step: frequencies must be positive")
    per = 1.0 / f
    best = None
    for n in np.linspace(span[0], span[1], n_try):
        x = per * n / per.min()
        d1 = np.min([np.abs(m * x - np.rint(m * x)) for m in range(1, TONE_GRID + 1)], axis=0)
        d7 = np.abs(x - STAGES * np.rint(x / STAGES))
        d = float(np.min(np.where(d7 >= GRID_LOCK, d1, d7 - GRID_LOCK)))
        if best is None or d > best[0] + 1e-12:
            best = (d, n)
    return float(per.min() / best[1])


def step_place(t, edges) -> np.ndarray:
    """Each edge's place (0..1) within the simulator step that holds it; t the run's time points."""
    t = _vec(t, "t", 2)
    e = _vec(edges, "edges", 1)
    i = np.clip(np.searchsorted(t, e, side="right"), 1, t.size - 1)
    return np.clip((e - t[i - 1]) / (t[i] - t[i - 1]), 0.0, 1.0)


def tone_fit(edges, place, f_mod: float, t_zero: float, n_grid: int = TONE_GRID
             ) -> tuple[float, complex, float, np.ndarray]:
    """Least squares of rising edge times t_k = o + k T + c_s sin(w (t_k - t_zero)) +
    c_c cos(w (t_k - t_zero)) + sum over m = 1..n_grid of the step grid's pattern cos and sin
    (2 pi m u_k), u_k each edge's place within its simulator step (place None: no pattern),
    w = 2 pi f_mod. The frequency is then (1 + Re(G exp(j w (t - t_zero)))) / T with
    G = -w (c_s + j c_c). Returns (1/T, G, rms residual in s, the pattern's coefficients).
    Raises NoiseError on bad input, an edge missing or doubled, too few edges for the fit or a
    span under a tenth of the tone's period."""
    t = _rising(edges, "edges", 4)
    if f_mod <= 0 or not np.isfinite(f_mod) or not np.isfinite(t_zero):
        raise NoiseError("tone_fit: f_mod must be positive and t_zero finite")
    if n_grid < 0 or (n_grid and place is None):
        raise NoiseError("tone_fit: the grid's pattern needs each edge's place")
    d = np.diff(t)
    med = float(np.median(d))
    if np.any(d > 1.5 * med) or np.any(d < 0.5 * med):
        raise NoiseError("tone_fit: an edge is missing or doubled")
    if (t[-1] - t[0]) * f_mod < 0.1 - 1e-9:
        raise NoiseError(f"tone_fit: the edges span {t[-1] - t[0]:.4g} s, under a tenth of "
                         f"the tone's period")
    w = 2 * np.pi * f_mod
    k = np.arange(t.size, dtype=float)
    x = t - t_zero
    cols = [np.ones_like(t), k, np.sin(w * x), np.cos(w * x)]
    if n_grid:
        u = _vec(place, "place", 1)
        if u.size != t.size:
            raise NoiseError("tone_fit: place and edges differ in length")
        for m in range(1, n_grid + 1):
            cols += [np.cos(2 * np.pi * m * u), np.sin(2 * np.pi * m * u)]
    if t.size < 2 * len(cols):
        raise NoiseError(f"tone_fit: {t.size} edges are too few for {len(cols)} terms")
    m_ = np.column_stack(cols)
    c, *_ = np.linalg.lstsq(m_, t - t[0], rcond=None)
    rms = float(np.sqrt(np.mean((m_ @ c - (t - t[0])) ** 2)))
    return float(1.0 / c[1]), complex(-w * c[2], -w * c[3]), rms, np.array(c[4:])


def ring_points(setup: Setup, points, vdd0: float, name: str = "ring", amp: float = A_VDD,
                log=None) -> list[RingSupply]:
    """A transient of the probe ring (ring_deck) at each operating point, one run a point (run
    `name`, or `name`/p<k> for the k-th of several), each with its own step (grid_step over the
    point's frequency and its gate offsets'): at the point's code, and VCTRL = v(VDD) - (vdd0 -
    vctrl), the gate offsets +-D_GATE on VN and VP (a, b), then a sine of amp on VDD at F_MOD
    read over 2 R_TONE_HALF about its rising zero crossing by tone_fit (ring). Returns a
    RingSupply a point (ring_dc and i_bcp_steps None: ring_dc_run's); raises SimError on a
    failed run, a fit it cannot make, nodes that disagree or gate steps that curve."""
    pts = [as_lock(p) for p in points]
    if not pts:
        raise NoiseError("ring_points: no operating point")
    names = [name] if len(pts) == 1 else [f"{name}/p{k}" for k in range(len(pts))]
    return [ring_point(setup, p, vdd0, n_, amp, log) for p, n_ in zip(pts, names)]


def ring_point(setup: Setup, p: LockPoint, vdd0: float, name: str, amp: float = A_VDD,
               log=None) -> RingSupply:
    """ring_points at the one point p, in run `name`."""
    pl = ring_plan(p.freq)
    on, tz, off = pl.tone
    w = 2 * np.pi * F_MOD
    vdd_expr = (f"{vdd0:.6g} + {amp:.6g}*sin({w:.9g}*(time-{tz:.6g}))*0.5*(tanh((time-{on:.6g})"
                f"/5e-11)-tanh((time-{off:.6g})/5e-11))")
    gv = [0.0] + pl.gates
    vng = tanh_steps([0.0, D_GATE, -D_GATE, 0.0, 0.0, 0.0], gv)
    vpg = tanh_steps([0.0, 0.0, 0.0, D_GATE, -D_GATE, 0.0], gv)
    save = ["v(vdd)", "i(vib)", "v(vn)", "v(vp)"] + [f"v(n{k})" for k in range(1, 8)]
    tmax = grid_step([p.freq * (1 - GATE_SHIFT), p.freq, p.freq * (1 + GATE_SHIFT)])
    deck = ring_deck(setup, f"BORA ring supply run {name}, code {p.code}, VCTRL "
                     f"{p.vctrl:.4f} V", p, vdd0, vdd_expr, vng, vpg, pl.end, tmax, save)
    run(setup, name, deck, expect=["ring_done"])
    raw = _read(setup, name, "ring.raw", ["time"] + save)
    t = raw["time"]
    trains = [_edges(t, raw[f"v(n{k})"], 0.5 * raw["v(vdd)"], name) for k in range(1, 8)]
    places = [step_place(t, e) for e in trains]
    tg = pl.gates
    a0, t1 = tz - R_TONE_HALF, tz + R_TONE_HALF
    where = f"{name} (code {p.code}, VCTRL {p.vctrl:.4f} V)"
    fits = []
    for e, u in zip(trains, places):
        m = (e >= a0) & (e <= t1)
        try:
            fits.append(tone_fit(e[m], u[m], F_MOD, tz))
        except NoiseError as exc:
            raise SimError(f"{where}: {exc}") from exc
    f0 = float(np.mean([x[0] for x in fits]))
    gs = [x[1] for x in fits]
    g = complex(np.mean(gs)) * vdd0 / amp
    spread = float(np.ptp(np.abs(gs)) / abs(np.mean(gs)))
    if spread * abs(g) > TONE_SPREAD * max(abs(g), S_FLOOR):
        raise SimError(f"{where}: the nodes' {F_MOD / 1e6:g} MHz readings spread by "
                       f"{100 * spread:.0f} % of S {abs(g):.4f}")
    fg = [_node_freq(trains, tg[k] + R_GATE_SETTLE, tg[k + 1], where) for k in range(4)]
    a = (fg[0] - fg[1]) / (2 * D_GATE * f0)
    b = (fg[2] - fg[3]) / (2 * D_GATE * f0)
    # curvature of the gate steps, as a share of the step
    curv = max(abs(fg[0] + fg[1] - 2 * f0) / abs(fg[0] - fg[1]),
               abs(fg[2] + fg[3] - 2 * f0) / abs(fg[2] - fg[3]))
    rs = RingSupply(f0, -_mean(t, raw["i(vib)"], a0, t1), _mean(t, raw["v(vn)"], a0, t1),
                    _mean(t, raw["v(vp)"], a0, t1), float(abs(g)),
                    float(np.degrees(np.angle(g / -1j))), None, float(a), float(b),
                    float(curv), None, spread, p.code, p.vctrl)
    if log is not None:
        log(f"  ring at code {p.code:2d}, VCTRL {p.vctrl:.4f} V: {f0 / 1e9:.4f} GHz, I_BCP "
            f"{rs.i_bcp * 1e6:.2f} uA, VN {rs.vn:.4f} V, VP {rs.vp:.4f} V; S at "
            f"{F_MOD / 1e6:g} MHz {rs.ring:.4f} %/% (phase {rs.ring_phase:.0f} deg, nodes "
            f"within {100 * spread:.1f} %); a {a:.4f} /V, b {b:.4f} /V (curvature "
            f"{100 * curv:.1f} % of the step; {1 / (f0 * tmax):.2f} steps a period)")
    if curv > CURV_MAX:
        raise SimError(f"{where}: the gate steps curve by {100 * curv:.0f} % of the step, over "
                       f"{100 * CURV_MAX:.0f} %: the ring is locked to the step grid")
    return rs


def ring_dc_run(setup: Setup, lock: LockPoint, vdd0: float, rs: RingSupply,
                name: str = "ring_dc") -> tuple[float, tuple]:
    """A transient of the probe ring at `lock` with VDD at 0.98, then 1.02 of vdd0, its step
    chosen (grid_step) for the three frequencies that rs's S foretells: (ring_dc, the signed
    pushing; I_BCP at the two steps, A). Raises SimError on a failed run or an unsettled
    step."""
    t2 = R_SETTLE
    t3 = t2 + R_STEP_SETTLE + R_STEP_MEAS
    t_stop = t3 + R_STEP_SETTLE + R_STEP_MEAS
    s_dc = rs.ring * float(np.sign(np.cos(np.radians(rs.ring_phase))) or 1.0)
    tmax = grid_step([rs.f, rs.f * (1 - PUSH * s_dc), rs.f * (1 + PUSH * s_dc)])
    vdd_expr = tanh_steps([vdd0, vdd0 * (1 - PUSH), vdd0 * (1 + PUSH)], [0, t2, t3])
    save = ["v(vdd)", "i(vib)"] + [f"v(n{k})" for k in range(1, 8)]
    deck = ring_deck(setup, f"BORA ring pushing run {name}", lock, vdd0, vdd_expr, "0", "0",
                     t_stop, tmax, save)
    run(setup, name, deck, expect=["ring_done"])
    raw = _read(setup, name, "ring.raw", ["time"] + save)
    t = raw["time"]
    trains = [_edges(t, raw[f"v(n{k})"], 0.5 * raw["v(vdd)"], name) for k in range(1, 8)]
    fs, ibs = [], []
    for k, (x, y) in enumerate(((t2 + R_STEP_SETTLE, t3), (t3 + R_STEP_SETTLE, t_stop))):
        fa, fb = _halves(trains, x, y, name)
        if abs(fa / fb - 1) > STEP_SETTLED:
            raise SimError(f"{name}: VDD step {k} has not settled: {fa / 1e9:.5f} then "
                           f"{fb / 1e9:.5f} GHz")
        fs.append(_node_freq(trains, x, y, name))
        ibs.append(-_mean(t, raw["i(vib)"], x, y))
    return float((fs[1] - fs[0]) / rs.f / (2 * PUSH)), (ibs[0], ibs[1])


def ring_supply(setup: Setup, lock: LockPoint, vdd0: float, name: str = "ring",
                amp: float = A_VDD) -> RingSupply:
    """ring_points at the one point `lock`, with ring_dc_run's pushing and I_BCP steps."""
    rs = ring_points(setup, [lock], vdd0, name, amp)[0]
    rs.ring_dc, rs.i_bcp_steps = ring_dc_run(setup, lock, vdd0, rs, name + "_dc")
    return rs


# ------------------------------------------------------------------------------------------------
# ISF: charge kicks into n1 of the ring with its gates held at the bias's mean VN, VP

I_SETTLE, I_PRE = 1.0e-9, 0.75e-9         # from the .ic; then the unkicked cycles
I_TMAX_CYCLE = 200                        # steps a cycle (jitter)


def core_level(setup: Setup | None = None) -> str:
    """The probe ring without its bias (subckt bora_ring_core, same ports): the stages' gates
    on VNG and VPG only. Raises SimError if the bias's line or the stage from n7 to n1 is not
    found."""
    text = probe_level(setup).replace("bora_vco_probe", "bora_ring_core")
    text, n = re.subn(r"^X\S+\s+.*\bbora_vco_bias\s*$", "", text, flags=re.M | re.I)
    if n != 1:
        raise SimError(f"spice/bora_vco.sp: {n} bias lines found, 1 expected")
    if not re.search(r"^X\S+\s+VDD\s+VSS\s+n7\s+n1\s+VPG\s+VNG\s+bora_vco_stage", text,
                     re.M | re.I):
        raise SimError("spice/bora_vco.sp: no stage from n7 to n1")
    return text


def core_deck(setup: Setup, title: str, vdd0: float, vn: float, vp: float, t_stop: float,
              tmax: float, kicks: str | None) -> str:
    save = [f"v(n{k})" for k in range(1, 8)]
    lines = [f"* {title}", setup.preamble([]).rstrip(), core_level(setup),
             f"Vdd VDD 0 {vdd0:.6g}", f"Vvn VN 0 {vn:.6f}", f"Vvp VP 0 {vp:.6f}",
             "Xr VDD 0 VDD 0 0 0 0 0 OUT 0 0 VN VN VP VP "
             + " ".join(f"n{k}" for k in range(1, 8)) + " bora_ring_core",
             "Cout OUT 0 3f"]
    if kicks:
        lines.append(f"Ikick 0 n1 PWL({kicks})")
    lines += [".option rshunt=1e12", f".ic v(n1)=0 v(n2)={vdd0:g}",
              ".control", "set num_threads=1", "save " + " ".join(save),
              f"tran {tmax:.4g} {t_stop:.6g} 0 {tmax:.4g}",
              "write ring.raw " + " ".join(save), "echo ring_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _node_edges(raw, vdd0: float, name: str) -> list[np.ndarray]:
    return [_edges(raw["time"], raw[f"v(n{k})"], 0.5 * vdd0, name) for k in range(1, 8)]


@dataclass
class IsfResult:
    f0: float
    tau: np.ndarray          # sorted
    isf: np.ndarray          # rad/C
    q: float                 # C, each kick
    rms: float               # s, the phase fit's residual
    settle: float            # rad, largest difference between a kick's early and late reading
    v_in: np.ndarray         # V, n7 at each tau (unkicked)
    v_out: np.ndarray        # V, n1 at each tau (unkicked)


def ring_isf(setup: Setup, vdd0: float, vn: float, vp: float, f_est: float,
             name: str = "isf", q: float = Q_KICK, n_kick: int = N_KICK) -> IsfResult:
    """The ISF at n1 of the ring without its bias (VN, VP held at the running ring's means), from
    n_kick kicks of +-q into n1 that walk once through the cycle (isf = dphi/q, rad/C; tau 0 at
    n1's rising crossing). Returns IsfResult; raises SimError on a failed run or reading."""
    tmax = 1.0 / (I_TMAX_CYCLE * f_est)
    t_k0 = I_SETTLE + I_PRE
    run(setup, name + "_pre", core_deck(setup, f"BORA ring period ({name})", vdd0, vn, vp,
                                         t_k0, tmax, None), expect=["ring_done"])
    raw = _read(setup, name + "_pre", "ring.raw", ["time"] + [f"v(n{k})" for k in range(1, 8)])
    per = np.mean([1.0 / _freq(e, I_SETTLE, t_k0, name + "_pre", 3) for e in
                   _node_edges(raw, vdd0, name + "_pre")])
    step = (KICK_CYCLES + 1.0 / n_kick) * per
    tk = t_k0 + per * 0.3 + step * np.arange(n_kick)
    # alternate signs: the second-order part of each phase step cancels between neighbours
    qs = q * (-1.0) ** np.arange(n_kick)
    pts = ["0 0"]
    for tc, qj in zip(tk, qs):
        pts += [f"{tc - KICK_WIDTH / 2:.6e} 0", f"{tc:.6e} {2 * qj / KICK_WIDTH:.6g}",
                f"{tc + KICK_WIDTH / 2:.6e} 0"]
    t_stop = tk[-1] + KICK_CYCLES * per
    run(setup, name, core_deck(setup, f"BORA ring ISF ({name})", vdd0, vn, vp, t_stop, tmax,
                               " ".join(pts)), expect=["ring_done"])
    raw = _read(setup, name, "ring.raw", ["time"] + [f"v(n{k})" for k in range(1, 8)])
    trains = [e[e >= I_SETTLE] for e in _node_edges(raw, vdd0, name)]
    try:
        dphi, tau, rms = kick_phases(trains, tk, per, KICK_SKIP * per, KICK_WIDTH)
        # settling: the same reading from the first and the second half of each gap
        late = kick_phases(trains, tk, per, (KICK_SKIP + 0.5 * (KICK_CYCLES - KICK_SKIP)) * per,
                           KICK_WIDTH)[0]
    except NoiseError as exc:
        raise SimError(f"{name}: {exc}") from exc
    settle = float(np.max(np.abs(late - dphi)))
    order = np.argsort(tau)
    tau, isf = tau[order], (dphi / qs)[order]
    # the unkicked waveform: the last whole cycle of n1 before the first kick
    e1 = trains[0]
    e1 = e1[e1 < tk[0] - per - KICK_WIDTH]
    if e1.size < 2:
        raise SimError(f"{name}: no unkicked cycle of n1 before the first kick")
    ts = e1[-1] + tau * per
    t = raw["time"]
    return IsfResult(1.0 / per, tau, isf, q, rms, settle, np.interp(ts, t, raw["v(n7)"]),
                     np.interp(ts, t, raw["v(n1)"]))


# ------------------------------------------------------------------------------------------------
# Cells by port name, and cells with their gate nodes brought out (frozen points)

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*?)\s*$", re.I | re.M)


def subckt_text(source: str, cell: str) -> str:
    """The lines from '.subckt cell' to its '.ends' in source; raises SimError if absent."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", source,
                  re.I | re.M | re.S)
    if not m:
        raise SimError(f"no subcircuit {cell} in the netlist")
    return m.group(0)


def subckt_ports(text: str) -> list[str]:
    m = _SUBCKT.search(text)
    if not m:
        raise SimError("no .subckt line")
    return [p for p in m.group(2).split() if "=" not in p]


def cell_source(setup: Setup, cell: str) -> str:
    """The subcircuit of a leaf cell as this run includes it (the Setup's netlist)."""
    return subckt_text(setup.netlist.read_text(), cell)


def instance(setup: Setup, cell: str, inst: str, nets: dict[str, str]) -> str:
    """An instance line of a leaf cell with its ports named: nets maps port names (any case)
    to nets, EXTRA_PORTS[cell] ties ports added later; raises SimError on a port neither
    names."""
    extra = {k.lower(): v for k, v in EXTRA_PORTS.get(cell, {}).items()}
    want = {k.lower(): v for k, v in nets.items()}
    out = []
    for p in subckt_ports(cell_source(setup, cell)):
        v = want.get(p.lower(), extra.get(p.lower()))
        if v is None:
            raise SimError(f"{cell} has a port {p} that this bench does not tie "
                           "(bora.blocks_noise.EXTRA_PORTS)")
        out.append(v)
    return f"{inst} {' '.join(out)} {cell}"


def _device_nodes(text: str):
    """(kind, nodes) of each element line of a subcircuit body."""
    for ln in text.splitlines()[1:]:
        ln = ln.split("$")[0].strip()
        if not ln or ln[0] in "*." or ln.startswith("+"):
            continue
        tok = ln.split()
        k = tok[0][0].upper()
        if k == "N":
            yield "N", tok[1:5]
        elif k == "X":
            yield "X", [t for t in tok[1:-1] if "=" not in t]
        elif k in "RCLVIEGHFBD":
            yield k, tok[1:3]


def open_cell(text: str, name: str) -> tuple[str, list[str]]:
    """The subcircuit renamed `name`, with every node that drives a gate (or meets a
    subcircuit instance) brought out as a port after its own; returns (text, ports)."""
    ports = subckt_ports(text)
    low = {p.lower() for p in ports}
    held = []
    for kind, nodes in _device_nodes(text):
        cand = [nodes[1]] if kind == "N" else nodes if kind == "X" else []
        for nd in cand:
            if nd.lower() not in low and nd.lower() not in {"0", "vdd", "vss"}:
                low.add(nd.lower())
                held.append(nd)
    new = ports + held
    body = _SUBCKT.sub(f".subckt {name} {' '.join(new)}", text, count=1)
    body = re.sub(r"^\.ends\b.*$", f".ends {name}", body, flags=re.M | re.I)
    return body, new


def outinv_level(setup: Setup | None = None) -> str:
    """The ring's output inverter (the devices of bora_vco from n7 to OUT) as subckt
    bora_outinv VDD VSS n7 OUT; raises SimError unless two are found."""
    text = subckt_text(_level(setup, "bora_vco"), "bora_vco")
    lines = [ln for ln in text.splitlines() if re.match(r"^N\S+\s+OUT\s+n7\s", ln, re.I)]
    if len(lines) != 2:
        raise SimError(f"spice/bora_vco.sp: {len(lines)} output inverter devices found, 2 expected")
    return "\n".join([".subckt bora_outinv VDD VSS n7 OUT", *lines, ".ends bora_outinv"])



# ------------------------------------------------------------------------------------------------
# Divider, buffer, PFD and pump: delays and charge against VDD, and their switching points

D_TMAX = 1.25e-12           # s: 200 steps a 4 GHz cycle
D_START = 1.0e-9            # s: start-up at VDD (uic: TSPC nodes give no operating point)
D_LEVEL = 1.3e-9            # s: each VDD level, read after D_SETTLE
D_SETTLE = 0.3e-9
N7_EDGE = 30e-12            # s: 10-90 % of the ideal ring node
P_TMAX = 5e-12              # s: 10 ps stopped ff at the PFD's xu1 as REF fell
                            # (doc/notes/noise-pump-charge-timestep.md)
P_T0 = 3.0e-9               # s: REF's first rising edge, from rest (uic: no operating point at ff,
                            # build/lead/pumpx); the pump is within 1 % by 2.5 ns
P_FINE = (30e-12, 170e-12, 1e-12)   # s: before and after each REF edge read, and the step there
                            # (within 0.2 % of 0.5 ps: build/c2/dev/tt/p5a, p5b)
P_FALL = (30e-12, 50e-12, 2e-12)      # and about each falling edge (REF held low before its first)
P_START = (0.5e-9, 1e-12)   # s: the start from rest, and the step there (5 ps stopped the PFD's xu1
                            # at 113 ps at ff, twice the wire load: build/i14/pumpfix)
REF_EDGE = 20e-12           # s: 10-90 % of REF and FB
PUMP_RUN = "pump_supply"    # the model bench's run of pump_supply


@dataclass
class Freeze:
    """A switching point: a cell's held nodes at one instant, and the node whose noise counts."""
    label: str
    cell: str              # subcircuit of the frozen instance (its held nodes are its ports)
    values: dict           # port -> V
    target: str            # the port whose short-circuit noise current is read
    slew: float            # V/s of the target at its crossing (0 for the ring's tau points)


def _tanh_clock(node: str, f: float, t0: float, edge: float, fall: bool = False,
                low_before: bool = False) -> str:
    """An ideal clock from 0 to v(vdd), its rising (or falling) mid crossings at t0 + k / f;
    low_before: held low until a quarter period before t0."""
    k = 2.2 / (2 * np.pi * f * edge)
    sgn = "-" if fall else "+"
    expr = (f"v(vdd)*0.5*(1{sgn}tanh({k:.5g}*sin({2 * np.pi * f:.9g}*(time-{t0:.6g}))))")
    if low_before:
        expr = f"time < {t0 - 0.25 / f:.6g} ? 0 : {expr}"
    return f"B{node} {node} 0 V = {expr}"


def _vdd_expr(vdd0: float, levels: list[float], t0: list[float], amp: float = 0.0,
              t_sine: float = 0.0) -> str:
    e = tanh_steps([vdd0 * x for x in levels], t0)
    if amp:
        e += (f" + {amp:.6g}*sin({2 * np.pi * F_MOD:.8g}*(time-{t_sine:.6g}))*0.5*"
              f"(1+tanh((time-{t_sine:.6g})/2e-10))")
    return e


def _held(setup: Setup, cell: str) -> list[str]:
    return open_cell(cell_source(setup, cell), cell + "_open")[1]


def _save_of(inst: str, nets: dict, held: list[str]) -> dict[str, str]:
    """For each held port of an instance: its vector (None for ground)."""
    out = {}
    low = {k.lower(): v for k, v in nets.items()}
    for p in held:
        net = low.get(p.lower())
        out[p] = None if net == "0" else f"v({net.lower()})" if net else f"v({inst}.{p.lower()})"
    return out


def _values_at(raw: dict, t: float, vec: dict[str, str]) -> dict[str, float]:
    return {p: 0.0 if v is None else float(np.interp(t, raw["time"], raw[v]))
            for p, v in vec.items()}


def _freeze(label: str, cell: str, raw: dict, t: float, vec: dict, target: str,
            slew: float) -> Freeze:
    return Freeze(label, cell, _values_at(raw, t, vec), target, float(slew))


def _cross(raw, vec: str, kind: str, a: float, b: float, name: str, need: int = 1):
    """Crossings of v(vdd)/2 in [a, b) and the slew at each (V/s)."""
    t, v = raw["time"], raw[vec] - 0.5 * raw["v(vdd)"]
    e = _edges(t, raw[vec], 0.5 * raw["v(vdd)"], name, kind)
    e = e[(e >= a) & (e < b)]
    if e.size < need:
        raise SimError(f"{name}: {e.size} {kind} crossings of {vec} in {a * 1e9:.3f}.."
                       f"{b * 1e9:.3f} ns, {need} needed")
    i = np.clip(np.searchsorted(t, e), 2, t.size - 3)
    slew = (v[i + 1] - v[i - 2]) / (t[i + 1] - t[i - 2])
    return e, slew


def _path(raw, vecs: dict, ports: set, t_a: float, t_b: float) -> list[tuple[str, float, float]]:
    """The held inner nodes (not `ports`) of an instance that cross v(vdd)/2 in (t_a, t_b]:
    [(port, time, slew)], in time order: the switching path between two port edges."""
    out = []
    for p, vec in vecs.items():
        if vec is None or p in ports:
            continue
        t, v = raw["time"], raw[vec] - 0.5 * raw["v(vdd)"]
        try:
            e = crossings(t, v, 0.0, "both")
        except MeasureError:
            continue
        e = e[(e > t_a) & (e <= t_b)]
        if e.size:
            i = int(np.clip(np.searchsorted(t, e[-1]), 2, t.size - 3))
            out.append((p, float(e[-1]), float((v[i + 1] - v[i - 2]) / (t[i + 1] - t[i - 2]))))
    return sorted(out, key=lambda x: x[1])


def _before(e: np.ndarray, t: float, within: float, name: str) -> float:
    k = e[(e <= t) & (e > t - within)]
    if k.size == 0:
        raise SimError(f"{name}: no edge within {within * 1e12:.0f} ps before {t * 1e9:.4f} ns")
    return float(k[-1])


def nets_of_buf(setup: Setup) -> dict[str, str]:
    """bora_buf's ports and their nets in these decks."""
    nets = {"VDD": "vdd", "VSS": "0", "IN": "out", "OUT": "cko"}
    nets.update(EXTRA_PORTS.get("bora_buf", {}))
    return nets


def divbuf_deck(setup: Setup, name: str, f: float, vdd0: float, sine: float = 0.0,
                span: float = 0.0) -> tuple[str, list[float], dict]:
    """The divider's first cell (which retimes FB; MODIN high, P low, so that its MODOUT, FB,
    rises every second CLK edge along the path it takes in the chain; the second cell as its
    load) and the buffer, behind a copy of the ring's output inverter driven by an ideal ring
    node n7 at f. VDD at 1, 0.98 and 1.02 of nominal (or, sine > 0: a 20 MHz sine for `span`).
    Returns (deck, the read windows of the levels, vectors of the held nodes by instance)."""
    if sine:
        t_stop = D_START + span
        windows = [(D_START, t_stop)]
        vdd_e = _vdd_expr(vdd0, [1.0], [0.0], sine, D_START)
    else:
        starts = [0.0, D_START + D_LEVEL, D_START + 2 * D_LEVEL]
        t_stop = D_START + 3 * D_LEVEL
        windows = [(D_START, starts[1]), (starts[1] + D_SETTLE, starts[2]),
                   (starts[2] + D_SETTLE, t_stop)]
        vdd_e = _vdd_expr(vdd0, [1.0, 1 - PUSH, 1 + PUSH], starts)
    nets_c0 = {"VDD": "vdd", "VSS": "0", "CLK": "out", "MODIN": "vdd", "P": "0", "OUT": "c1",
               "MODOUT": "fb"}
    nets_c1 = {"VDD": "vdd", "VSS": "0", "CLK": "c1", "MODIN": "vdd", "P": "0", "OUT": "c2",
               "MODOUT": "mo1"}
    nets_buf = nets_of_buf(setup)
    vecs = {"xc0": _save_of("xc0", nets_c0, _held(setup, "bora_div23")),
            "xinv": _save_of("xinv", {"VDD": "vdd", "VSS": "0", "n7": "n7", "OUT": "out"},
                             ["VDD", "VSS", "n7", "OUT"]),
            "xbuf": _save_of("xbuf", nets_buf, _held(setup, "bora_buf"))}
    save = sorted({v for d in vecs.values() for v in d.values() if v} | {"v(vdd)", "v(n7)"})
    lines = [f"* BORA divider cell and buffer against VDD ({name})",
             setup.preamble([]).rstrip(), outinv_level(setup),
             f"Bvdd vdd 0 V = {vdd_e}",
             _tanh_clock("n7", f, 0.25 / f, N7_EDGE, fall=True),
             "Xinv vdd 0 n7 out bora_outinv",
             "Cw_out out 0 {cwire*cscale}",
             instance(setup, "bora_div23", "Xc0", nets_c0),
             instance(setup, "bora_div23", "Xc1", nets_c1),
             "Cw_c1 c1 0 {cwire*cscale}",
             "Cfb fb 0 1f",                                  # the PFD's input and its wire
             instance(setup, "bora_buf", "Xbuf", nets_buf),
             "Ccl cko 0 {20f*cscale}",
             ".option rshunt=1e12",
             f".ic v(vdd)={vdd0:g}",
             ".control", "set num_threads=1", "save " + " ".join(save),
             f"tran {D_TMAX:g} {t_stop:.6g} 0 {D_TMAX:g} uic",
             "write divbuf.raw " + " ".join(save), "echo divbuf_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows, vecs


@dataclass
class DivBuf:
    divider: float           # s/V, FB delay
    buffer: float            # s/V, CKO delay from the ring node (output inverter and buffer)
    delay_fb: float          # s, CLK (OUT) to FB at VDD
    delay_cko: float         # s, n7 to CKO at VDD
    freezes: list


def divbuf(setup: Setup, f: float, vdd0: float, name: str = "divbuf") -> DivBuf:
    """DivBuf: FB's delay from the OUT rise that clocks it and CKO's from the ideal n7's fall
    at VDD, 0.98 and 1.02 of it (s/V from the two steps), and the switching points at VDD: the
    divider cell's mb and FB, the output inverter's OUT, the buffer's inner nodes that switch
    between OUT and CKO, and CKO. Raises SimError on a failed run or a missing edge."""
    deck, windows, vecs = divbuf_deck(setup, name, f, vdd0)
    run(setup, name, deck, expect=["divbuf_done"])
    need = ["time"] + sorted({v for d in vecs.values() for v in d.values() if v})
    raw = _read(setup, name, "divbuf.raw", need)
    t_end = windows[-1][1]
    n7f, _ = _cross(raw, "v(n7)", "fall", 0, t_end, name, 4)
    out, s_out = _cross(raw, "v(out)", "rise", 0, t_end, name, 4)
    dfb, dck, at = [], [], {}
    for k, (a, b) in enumerate(windows):
        fb, s_fb = _cross(raw, "v(fb)", "rise", a, b, name, 2)
        ck, s_ck = _cross(raw, "v(cko)", "rise", a, b, name, 3)
        dfb.append(np.mean([x - _before(out, x, 0.5 / f, name) for x in fb]))
        dck.append(np.mean([x - _before(n7f, x, 0.75 / f, name) for x in ck]))
        if k == 0:
            at = {"fb": (fb[-1], s_fb[-1]), "cko": (ck[-1], s_ck[-1])}
    dv = 2 * PUSH * vdd0
    fr = []
    # divider: mb falls, then MODOUT (FB) rises
    c0, bf = vecs["xc0"], vecs["xbuf"]
    t_fb, sl_fb = at["fb"]
    mb, s_mb = _cross(raw, "v(xc0.mb)", "fall", t_fb - 0.5 / f, t_fb, name)
    fr.append(_freeze("divider mb", "bora_div23_open", raw, mb[-1], c0, "mb", s_mb[-1]))
    fr.append(_freeze("divider FB", "bora_div23_open", raw, t_fb, c0, "MODOUT", sl_fb))
    # the output inverter's OUT rises, then the buffer's inner nodes switch, then CKO rises
    t_ck, sl_ck = at["cko"]
    t_out = _before(out, t_ck, 0.75 / f, name)
    s_o = float(s_out[np.argmin(np.abs(out - t_out))])
    fr.append(_freeze("buffer OUT", "bora_outinv", raw, t_out, vecs["xinv"], "OUT", s_o))
    base = set(nets_of_buf(setup))
    for p, tp, sp in _path(raw, bf, base, t_out, t_ck):
        fr.append(_freeze(f"buffer {p}", "bora_buf_open", raw, tp, bf, p, sp))
    fr.append(_freeze("buffer CKO", "bora_buf_open", raw, t_ck, bf, "OUT", sl_ck))
    return DivBuf(float((dfb[2] - dfb[1]) / dv), float((dck[2] - dck[1]) / dv), float(dfb[0]),
                  float(dck[0]), fr)


def _fine_steps(windows) -> str:
    """A dummy PWL source with corners every `step` over each (start, stop, step): the transient
    lands that often there (ngspice keeps every breakpoint)."""
    pts = []
    for a, b, step in windows:
        for k, t in enumerate(np.arange(a, b, step)):
            pts.append(f"{t:.7e} {1e-6 * (k % 2):g}")
    return f"Vbk bk 0 PWL({' '.join(pts)})\nRbk bk 0 1k"


def pump_deck(setup: Setup, name: str, lock: LockPoint, vdd0: float, i_bcp: float,
              di_bcp: float, edges: list[float], vdd_e: str) -> tuple[str, dict]:
    """PFD and pump, REF = FB rising at `edges`, I_BCP = i_bcp + di_bcp (VDD - vdd0) sunk from
    IBCP (the bias's I_BCP and its slope from the ring run), the pump's output held at VCTRL
    against VDD by Vhold, VDD = vdd_e. Returns (deck, vectors of the PFD's held nodes)."""
    tref = 1.0 / FREF
    t_stop = edges[-1] + 0.5 * tref
    nets = {"VDD": "vdd", "VSS": "0", "REF": "ref", "FB": "fbi", "UP": "up", "DN": "dn"}
    nets.update(EXTRA_PORTS.get("bora_pfd", {}))
    vecs = _save_of("xpfd", nets, _held(setup, "bora_pfd"))
    save = sorted({v for v in vecs.values() if v} | {"v(vdd)", "i(vhold)"})
    lines = [f"* BORA PFD and pump against VDD ({name})", setup.preamble([]).rstrip(),
             f"Bvdd vdd 0 V = {vdd_e}",
             _tanh_clock("ref", FREF, P_T0, REF_EDGE, low_before=True),
             _tanh_clock("fbi", FREF, P_T0, REF_EDGE, low_before=True),
             instance(setup, "bora_pfd", "Xpfd", nets),
             "Xcp vdd 0 up dn ofs vdd 0 vdd ibcp vcp bora_cp",  # EN high, ICP = 01, the reset code
             f"Bib ibcp 0 I = {i_bcp:.6g} + {di_bcp:.6g}*(v(vdd)-{vdd0:g})",
             f"Vhold vdd vcp {vdd0 - lock.vctrl:.6f}",             # VCTRL held against VDD
             "Cw_ibcp ibcp 0 {cwire*cscale}",
             _fine_steps([(0.0, P_START[0], P_START[1])]
                         + [(e - P_FINE[0], e + P_FINE[1], P_FINE[2]) for e in edges]
                         + [(e + 0.5 * tref - P_FALL[0], e + 0.5 * tref + P_FALL[1], P_FALL[2])
                            for e in edges]),
             ".option rshunt=1e12",
             f".ic v(vdd)={vdd0:g}",
             ".control", "set num_threads=1", "save " + " ".join(save),
             f"tran {P_TMAX:g} {t_stop:.6g} 0 {P_TMAX:g} uic",   # from rest
             "write pump.raw " + " ".join(save), "echo pump_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n", vecs


def _charges(raw: dict, edges, pulse_only: bool = False) -> list[float]:
    """Net charge into VCTRL (DN's less UP's, C) of each reference period: the pulse from 0.3 ns
    before its REF edge to 1.5 ns after, and the current of the last 0.5 ns (leakage) for the
    rest; or (pulse_only) the pulse less that current over its own window."""
    t, i = raw["time"], -raw["i(vhold)"]
    q = []
    for e in edges:
        m = (t >= e - 0.3e-9) & (t <= e + 1.5e-9)
        base = _mean(t, i, e + 1.0e-9, e + 1.5e-9)
        w = t[m][-1] - t[m][0]
        q.append(float(np.trapezoid(i[m], t[m]) + base * (-w if pulse_only else 1.0 / FREF - w)))
    return q


@dataclass
class PumpSupply:
    dq_dv: float             # C/V: the net charge (DN's less UP's) per reference period
    q: tuple                 # C, at VDD, 0.98 and 1.02 of it
    t_up: float              # s, UP's width at VDD
    t_dn: float
    freezes: list


def pump_supply(setup: Setup, lock: LockPoint, vdd0: float, i_bcp: float, di_bcp: float,
                name: str = "pump") -> PumpSupply:
    """PumpSupply: the net charge per reference period at VDD, 0.98 and 1.02 of it (C/V from
    the two steps), UP's and DN's widths, and the PFD's switching points at VDD (the inner
    nodes that switch between REF and UP, DN, then UP and DN). Raises SimError on a failed run
    or a missing edge."""
    tref = 1.0 / FREF
    edges = [P_T0 + k * tref for k in range(3)]      # at VDD, 0.98 and 1.02 of it
    vdd_e = _vdd_expr(vdd0, [1.0, 1 - PUSH, 1 + PUSH], [0.0, edges[1] - 0.5 * tref,
                                                         edges[2] - 0.5 * tref])
    deck, vecs = pump_deck(setup, name, lock, vdd0, i_bcp, di_bcp, edges, vdd_e)
    run(setup, name, deck, expect=["pump_done"])
    raw = _read(setup, name, "pump.raw", ["time", "v(vdd)", "i(vhold)"]
                + sorted({v for v in vecs.values() if v}))
    q = _charges(raw, edges)
    e1 = edges[0]
    ups, s_up = _cross(raw, "v(up)", "rise", e1 - 0.1e-9, e1 + 0.2e-9, name)
    dns, s_dn = _cross(raw, "v(dn)", "rise", e1 - 0.1e-9, e1 + 0.2e-9, name)
    upf, _ = _cross(raw, "v(up)", "fall", ups[0], e1 + 1e-9, name)
    dnf, _ = _cross(raw, "v(dn)", "fall", dns[0], e1 + 1e-9, name)
    # REF and FB rise together at e1: the inner nodes that switch before UP and DN rise
    ports = set(subckt_ports(cell_source(setup, "bora_pfd")))
    fr = [_freeze(f"PFD {p}", "bora_pfd_open", raw, tp, vecs, p, sp)
          for p, tp, sp in _path(raw, vecs, ports, e1 - 0.5 * REF_EDGE, max(ups[0], dns[0]))]
    if not fr:
        raise SimError(f"{name}: no inner node of the PFD switches between REF and UP, DN")
    fr += [_freeze("PFD UP", "bora_pfd_open", raw, ups[0], vecs, "UP", s_up[0]),
           _freeze("PFD DN", "bora_pfd_open", raw, dns[0], vecs, "DN", s_dn[0])]
    return PumpSupply(float((q[2] - q[1]) / (2 * PUSH * vdd0)), tuple(q),
                      float(upf[0] - ups[0]), float(dnf[0] - dns[0]), fr)


def _phase_to(resp: complex, t_sine: float) -> float:
    """deg of a response tone against the applied sin(2 pi F_MOD (t - t_sine))."""
    return float(np.degrees(np.angle(resp / (-1j * np.exp(-2j * np.pi * F_MOD * t_sine)))))


def divbuf_sine(setup: Setup, f: float, vdd0: float, amp: float = A_VDD,
                name: str = "divbuf_sine") -> dict:
    """The divider's and the buffer's delay tones under a sine of amp on VDD at F_MOD (s/V and
    deg against the sine), fitted over one period from 0.3 ns after its start."""
    span = 1.0 / F_MOD + 1.5e-9
    deck, windows, vecs = divbuf_deck(setup, name, f, vdd0, sine=amp, span=span)
    run(setup, name, deck, expect=["divbuf_done"])
    raw = _read(setup, name, "divbuf.raw", ["time", "v(vdd)", "v(n7)", "v(out)", "v(fb)",
                                              "v(cko)"])
    a = D_START + 0.3e-9
    b = a + 1.0 / F_MOD + 0.8e-9
    n7f, _ = _cross(raw, "v(n7)", "fall", 0, b, name, 4)
    out, _ = _cross(raw, "v(out)", "rise", 0, b, name, 4)
    fb, _ = _cross(raw, "v(fb)", "rise", a, b, name, 50)
    ck, _ = _cross(raw, "v(cko)", "rise", a, b, name, 100)
    d_fb = np.array([x - _before(out, x, 0.5 / f, name) for x in fb])
    d_ck = np.array([x - _before(n7f, x, 0.75 / f, name) for x in ck])
    _, g_fb = tone_at(fb, d_fb, F_MOD)
    _, g_ck = tone_at(ck, d_ck, F_MOD)
    return {"divider": abs(g_fb) / amp, "divider_phase": _phase_to(g_fb, D_START),
            "buffer": abs(g_ck) / amp, "buffer_phase": _phase_to(g_ck, D_START)}


def pump_sine(setup: Setup, lock: LockPoint, vdd0: float, i_bcp: float, di_bcp: float,
              amp: float = 2 * A_VDD, name: str = "pump_sine") -> dict:
    """The pump's pulse charge (DN's less UP's, the current between pulses left out: under the
    sine that is the VCTRL node's capacitance following VDD) per period under a sine of amp on
    VDD at F_MOD: C/V and deg against the sine, over fourteen reference periods."""
    tref = 1.0 / FREF
    edges = [P_T0 + k * tref for k in range(16)]
    t_s = P_T0 + 0.5 * tref
    vdd_e = _vdd_expr(vdd0, [1.0], [0.0], amp, t_s)
    deck, _ = pump_deck(setup, name, lock, vdd0, i_bcp, di_bcp, edges, vdd_e)
    run(setup, name, deck, expect=["pump_done"])
    raw = _read(setup, name, "pump.raw", ["time", "v(vdd)", "i(vhold)"])
    te = np.array(edges[1:15])
    q = np.array(_charges(raw, te, pulse_only=True))
    _, g = tone_at(te, q, F_MOD)
    return {"dq_dv": abs(g) / amp, "phase": _phase_to(g, t_s), "q": q}


# ------------------------------------------------------------------------------------------------
# .noise: the bias's y, the pump's current, and the frozen switching points

def _spec(text: str) -> str:
    return text.rstrip() + "\n"


def _ports_of(setup: Setup, cell: str) -> list[str]:
    if cell.endswith("_open"):
        return open_cell(cell_source(setup, cell[:-5]), cell)[1]
    if cell == "bora_outinv":
        return subckt_ports(outinv_level(setup))
    return subckt_ports(cell_source(setup, cell))


def _bit_levels(code: int, vdd0: float) -> list[float]:
    return [vdd0 if (code >> b) & 1 else 0.0 for b in (3, 2, 1, 0)]


def noise_deck(setup: Setup, lock: LockPoint, vdd0: float, a: float, b: float,
               detail: bool = False, extra=()) -> str:
    """The bias with its loads as in the ring (y = a v(VN) + b v(VP)) and the pump at VCTRL:
    .noise of y, then of the pump's current with UP and DN high (Hcp), then the pump's UP and
    DN currents one side on; then, for each (LockPoint, a, b) of extra, the code and VCTRL
    moved there, both pump sides off, its operating point and the .noise of its own y (yj)."""
    lines = [f"* BORA noise of the bias and the pump at code {lock.code}, VCTRL "
             f"{lock.vctrl:.4f} V" + (f", and the bias at {len(extra)} more points"
                                      if extra else ""),
             setup.preamble([]).rstrip(),
             ".options sparse",                               # KLU does not run .noise
             f"Vdd VDD 0 {vdd0:g}",
             f"Vctl VCTRL 0 {lock.vctrl:.6f} ac 1",           # the noise analyses' input
             *[f"Vt{3 - i} T{3 - i} 0 {x:g}" for i, x in enumerate(_bit_levels(lock.code, vdd0))],
             "Xb VDD 0 VDD T3 T2 T1 T0 VCTRL VP VN IBCPb VPRE bora_vco_bias",
             "Vib IBCPb IBCP 0",
             "Vup UPn 0 0", "Vdn DNn 0 0",
             "Xcp VDD 0 UPn DNn 0 VDD 0 VDD IBCP VCP bora_cp",  # EN high, ICP = 01, the reset code; OFS low
             f"Vcp VCP 0 {lock.vctrl:.6f}", "Hcp hcp 0 Vcp 1"]
    # the seven stages held (inputs at VSS and VDD in turn): the gates on VN and VP
    for k in range(1, 8):
        lines.append(f"Xs{k} VDD 0 {'0' if k % 2 else 'VDD'} so{k} VP VN bora_vco_stage")
    lines += ["Cw_VP VP 0 {cwire*cscale*wscale}", "Cw_VN VN 0 {cwire*cscale*wscale}",
              "Cw_IBCP IBCP 0 {cwire*cscale}", "Cw_VPRE VPRE 0 {cwire*cscale}",
              f"Eyn yn 0 VN 0 {a:.8g}", f"Eyp y yn VP 0 {b:.8g}",
              *[ln for j, (_, aj, bj) in enumerate(extra)
                for ln in (f"Eyn{j} yn{j} 0 VN 0 {aj:.8g}", f"Eyp{j} y{j} yn{j} VP 0 {bj:.8g}")],
              # 1 nS: at ss and -40 C the operating point failed with 1e12 (trouble with the
              # bias's xb.enb); the noise moved by under 3e-4 of itself (build/lead/cross/nz)
              ".option rshunt=1e9",
              f".option gminsteps={NOISE_OP_GMIN_STEPS}",
              ".control", "set num_threads=1", "op",
              "let op_vn = v(vn)", "let op_vp = v(vp)", "let op_ibcp = -i(vib)",
              "print op_vn op_vp op_ibcp",
              f"noise v(y) vctl dec {NOISE_DEC} 1k 1g{' 1' if detail else ''}",
              "setplot noise1", "write bias.raw all",
              f"alter vup dc = {vdd0:g}", f"alter vdn dc = {vdd0:g}",
              f"noise v(hcp) vctl dec {NOISE_DEC} 1k 1g",
              "setplot noise3", "write pump.raw all",
              # one side on at a time; i(vcp) flows into the source
              "alter vdn dc = 0", "op", "let i_up = -i(vcp)", "print i_up",
              "alter vup dc = 0", f"alter vdn dc = {vdd0:g}", "op", "let i_dn = i(vcp)",
              "print i_dn"]
    if extra:
        lines.append("alter vdn dc = 0")
    for j, (lp, _, _) in enumerate(extra):
        lines += [*[f"alter vt{3 - i} dc = {x:g}"
                    for i, x in enumerate(_bit_levels(lp.code, vdd0))],
                  f"alter vctl dc = {lp.vctrl:.6f}", f"alter vcp dc = {lp.vctrl:.6f}", "op",
                  f"let op_vn{j} = v(vn)", f"let op_vp{j} = v(vp)", f"let op_ibcp{j} = -i(vib)",
                  f"print op_vn{j} op_vp{j} op_ibcp{j}",
                  f"noise v(y{j}) vctl dec {NOISE_DEC} 1k 1g",
                  # the spectra: the plot before the integrated noise (the plots' numbers
                  # count the op plots too, build/h3/dev/mnb_tt/noisedbg)
                  "setplot previous", f"write bias{j}.raw all"]
    lines += ["echo noise_done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def freeze_deck(setup: Setup, freezes: list[Freeze]) -> str:
    """One instance a frozen point with every port held; the targets' currents summed (Hf0 ..
    Hf<n>) for one .noise, each device's share read from its summary (a device reaches only
    its own instance's sources)."""
    lines = ["* BORA noise of the blocks' switching points", setup.preamble([]).rstrip(),
             outinv_level(setup)]
    for cell in ("bora_div23", "bora_buf", "bora_pfd"):
        lines.append(_spec(open_cell(cell_source(setup, cell), cell + "_open")[0]))
    lines += [".options sparse", "Vin vin 0 0 ac 1", "Rin vin 0 1k"]
    ctl = [".control", "set num_threads=1", "op"]
    prev = "0"
    for k, fz in enumerate(freezes):
        nodes = []
        for p in _ports_of(setup, fz.cell):
            if p not in fz.values:
                raise SimError(f"frozen point {fz.label}: no value for port {p}")
            if p.upper() == "VSS":
                nodes.append("0")
                continue
            nodes.append(f"f{k}_{p}")
            lines.append(f"Vf{k}_{p} f{k}_{p} 0 {fz.values[p]:.6f}")
        lines.append(f"Xf{k} {' '.join(nodes)} {fz.cell}")
        lines.append(f"Hf{k} hf{k} {prev} Vf{k}_{fz.target} 1")
        prev = f"hf{k}"
        ctl += [f"let isw{k} = i(vf{k}_{fz.target.lower()})", f"print isw{k}"]
    # 1 nS: at ss and -40 C the 40 frozen points found no operating point with 1e12 (note
    # "Model bench: no operating point for the frozen points at the ss_cold crossing")
    lines.append(".option rshunt=1e9")
    lines.append(f".option gminsteps={OP_GMIN_STEPS}")
    ctl += [f"noise v({prev}) vin dec {FREEZE_DEC} 1k 1g 1",
            "setplot noise1", "write freeze.raw all", "echo freeze_done = 1", ".endc", ".end"]
    return "\n".join(lines + ctl) + "\n"


def device_totals(raw: dict) -> dict[str, np.ndarray]:
    """Each device's output noise density (onoise_<device>) from a summary noise plot, its
    parts (onoise_<device>_<part>) left out."""
    names = {k[len("onoise_"):] for k in raw if k.startswith("onoise_")} - {"spectrum"}
    return {n: np.asarray(raw["onoise_" + n], float) for n in names
            if not ("_" in n and n.rsplit("_", 1)[0] in names)}


@dataclass
class NoiseRun:
    f: np.ndarray
    bias_sy: np.ndarray
    pump_si: np.ndarray
    spectra: list            # (f, S) of each frozen point, A^2/Hz
    i_sw: list               # A, each frozen point's held current
    i_up: float
    i_dn: float
    i_bcp: float
    vn: float
    vp: float
    raw_bias: dict
    extra: list | None = None    # each extra point: {"bias_sy", "i_bcp", "vn", "vp"}


def noise_run(setup: Setup, lock: LockPoint, vdd0: float, a: float, b: float,
              freezes: list[Freeze], detail: bool = False, extra=()) -> NoiseRun:
    """NoiseRun from noise_deck (run "noise") and freeze_deck (run "freeze"): bias_sy (1/Hz:
    y's one-sided PSD, y = df/f) and pump_si (A^2/Hz) on F_GRID, each frozen point's
    short-circuit noise current (A^2/Hz) and held current (A), the pump's UP and DN currents
    one side on, and the bias's operating point; for each (LockPoint, a, b) of extra its own
    bias_sy and operating point. Raises SimError on a failed run, a missing vector or shares
    that do not sum to the total."""
    exp = [f"{k}{j}" for j in range(len(extra)) for k in ("op_vn", "op_vp", "op_ibcp")]
    res = run(setup, "noise", noise_deck(setup, lock, vdd0, a, b, detail, extra),
              expect=["noise_done", "op_vn", "op_vp", "op_ibcp", "i_up", "i_dn"] + exp)

    def on_grid(file: str):
        raw = _read(setup, "noise", file, ["frequency", "onoise_spectrum"])
        f, s = raw["frequency"], raw["onoise_spectrum"] ** 2
        if f[0] > F_GRID[0] * (1 + 1e-6) or f[-1] < F_GRID[-1] * (1 - 1e-6) or np.any(s <= 0):
            raise SimError(f"noise: {file} does not span {F_GRID[0]:g}..{F_GRID[-1]:g} Hz "
                           "or is not positive")
        return np.exp(np.interp(np.log(F_GRID), np.log(f), np.log(s))), raw

    sb, rawb = on_grid("bias.raw")
    sp, _ = on_grid("pump.raw")
    more = [{"bias_sy": on_grid(f"bias{j}.raw")[0], "i_bcp": res[f"op_ibcp{j}"],
             "vn": res[f"op_vn{j}"], "vp": res[f"op_vp{j}"]} for j in range(len(extra))]
    spectra, i_sw, name = [], [], "freeze"
    if freezes:
        exp = ["freeze_done"] + [f"isw{k}" for k in range(len(freezes))]
        rf = run(setup, name, freeze_deck(setup, freezes), expect=exp)
        i_sw = [rf[f"isw{k}"] for k in range(len(freezes))]
        raw = _read(setup, name, "freeze.raw", ["frequency", "onoise_spectrum"])
        tot = device_totals(raw)
        total = np.zeros_like(raw["frequency"])
        for k in range(len(freezes)):
            parts = [v for n, v in tot.items() if n.split(".")[1:2] == [f"xf{k}"]]
            if not parts:
                raise SimError(f"freeze: no device of frozen point {k} in the noise summary")
            s = np.sum(np.square(parts), axis=0)
            total += s
            spectra.append((raw["frequency"], s))
        if not np.allclose(total, raw["onoise_spectrum"] ** 2, rtol=1e-3, atol=0):
            raise SimError("freeze: the frozen points' device shares do not sum to the total")
    return NoiseRun(F_GRID.copy(), sb, sp, spectra, i_sw, res["i_up"], res["i_dn"],
                    res["op_ibcp"], res["op_vn"], res["op_vp"], rawb, more)


# ------------------------------------------------------------------------------------------------
# The model bench's part

def _cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def same_point(p, q) -> bool:
    """Two operating points alike: the same code, VCTRL within 1 uV."""
    return int(p.code) == int(q.code) and abs(p.vctrl - q.vctrl) <= 1e-6


def measure_noise_blocks(setup: Setup, lock, t_on: float, log=print,
                         detail: bool = False, points=()) -> dict:
    """The model's Supply and Noise at the Setup's corner (ESTIMATES but for Supply), for the
    N = 16 lock point `lock` and the PFD's reset overlap t_on (s), and the ring's S and the
    bias's noise at `lock` and each further operating point (LockPoint or (code, vctrl, freq))
    of `points`. Returns {"supply", "noise", "points" (OpSupply, lock first), "runs", "cpu",
    "detail"}; raises SimError on a failed run or reading, NoiseError on a bad argument."""
    lock = as_lock(lock)
    if not (0 < t_on < 1e-9):
        raise NoiseError(f"t_on {t_on!r} s is out of range")
    more = []
    for p in (as_lock(x) for x in points):
        if not any(same_point(p, q) for q in [lock] + more):
            more.append(p)
    vdd0 = corner_value("vdd")
    wd = setup.workdir
    cpu = {}
    c = _cpu()
    log(f"ring (probe ring, OUT 3 fF, IBCP held 0.3 V under VDD) at {1 + len(more)} operating "
        "points, a run each, the N = 16 lock point first:")
    rss = ring_points(setup, [lock] + more, vdd0, log=log)
    rs = rss[0]
    rs.ring_dc, rs.i_bcp_steps = ring_dc_run(setup, lock, vdd0, rs)
    cpu["ring"] = _cpu() - c
    log(f"ring at the N = 16 lock point: at DC {rs.ring_dc:+.4f} %/%")
    c = _cpu()
    isf = ring_isf(setup, vdd0, rs.vn, rs.vp, rs.f)
    cpu["isf"] = _cpu() - c
    if isf.settle > 0.05 * np.max(np.abs(isf.isf * isf.q)):
        raise SimError(f"isf: the phase after a kick has not settled ({isf.settle:.3g} rad "
                       "between the two halves of a gap)")
    log(f"ISF (n1, {N_KICK} kicks of +-{isf.q * 1e15:g} fC, VN and VP held): f0 "
        f"{isf.f0 / 1e9:.4f} GHz, rms {np.sqrt(np.mean(isf.isf ** 2)):.4g} rad/C, mean "
        f"{np.mean(isf.isf):.4g} rad/C; fit residual {isf.rms * 1e15:.2f} fs, settling "
        f"{isf.settle:.2g} rad")
    c = _cpu()
    db = divbuf(setup, lock.freq, vdd0)
    cpu["divbuf"] = _cpu() - c
    log(f"divider cell: CLK to FB {db.delay_fb * 1e12:.2f} ps, {db.divider * 1e12:+.2f} ps/V; "
        f"output inverter and buffer: {db.delay_cko * 1e12:.2f} ps, {db.buffer * 1e12:+.2f} ps/V")
    c = _cpu()
    di = (rs.i_bcp_steps[1] - rs.i_bcp_steps[0]) / (2 * PUSH * vdd0)
    # its own folder: "pump" holds the loop part's pump sweep (note "Model bench: the
    # noise part's pump run overwrote the pump sweep's folder")
    ps = pump_supply(setup, lock, vdd0, rs.i_bcp, di, name=PUMP_RUN)
    cpu["pump"] = _cpu() - c
    log(f"PFD and pump (I_BCP {rs.i_bcp * 1e6:.2f} uA + {di * 1e6:.1f} uA/V): UP "
        f"{ps.t_up * 1e12:.1f} ps, DN {ps.t_dn * 1e12:.1f} ps wide; net charge per period "
        + ", ".join(f"{q * 1e18:.1f}" for q in ps.q) + f" aC at 1, {1 - PUSH:g}, {1 + PUSH:g} VDD")
    taus = [Freeze(f"ring tau {t:.3f}", "bora_vco_stage",
                   {"VDD": vdd0, "VSS": 0.0, "IN": vi, "OUT": vo, "VP": rs.vp, "VN": rs.vn},
                   "OUT", 0.0) for t, vi, vo in zip(isf.tau, isf.v_in, isf.v_out)]
    edges = db.freezes + ps.freezes
    c = _cpu()
    nz = noise_run(setup, lock, vdd0, rs.a, rs.b, taus + edges, detail=detail,
                   extra=[(p, r.a, r.b) for p, r in zip(more, rss[1:])])
    cpu["noise"] = _cpu() - c
    for p, r, ib in zip([lock] + more, rss, [nz.i_bcp] + [x["i_bcp"] for x in nz.extra]):
        if abs(ib / r.i_bcp - 1) > 0.03:
            raise SimError(f"noise: I_BCP at the operating point of code {p.code}, VCTRL "
                           f"{p.vctrl:.4f} V ({ib * 1e6:.2f} uA) is more than 3 % from the "
                           f"running ring's ({r.i_bcp * 1e6:.2f} uA)")
    ops = [OpSupply(p.code, p.vctrl, r.f, r.i_bcp, r.ring, r.a, r.b, sy)
           for p, r, sy in zip([lock] + more, rss, [nz.bias_sy] + [x["bias_sy"]
                                                                  for x in nz.extra])]
    k1, k2 = (int(np.argmin(np.abs(nz.f - x))) for x in (1e4, 1e6))
    for o in ops:
        log(f"  bias noise at code {o.code:2d}, VCTRL {o.vctrl:.4f} V: df/f "
            f"{o.bias_sy[k1]:.3g} /Hz at {nz.f[k1] / 1e3:g} kHz, {o.bias_sy[k2]:.3g} /Hz at "
            f"{nz.f[k2] / 1e6:g} MHz")
    icp = 0.5 * (nz.i_up + nz.i_dn)
    s_w, s_f, mis = [], [], []
    for (f, s) in nz.spectra[:len(taus)]:
        w, k, m = white_flicker(f, s)
        s_w.append(w)
        s_f.append(k)
        mis.append(m)
    sig = {}
    for fz, (f, s), i_sw in zip(edges, nz.spectra[len(taus):], nz.i_sw[len(taus):]):
        w, k, m = white_flicker(f, s)
        sig[fz.label] = edge_jitter(w, i_sw, fz.slew, vdd0)
        log(f"  {fz.label}: I {i_sw * 1e6:+.2f} uA, slew {fz.slew / 1e9:+.1f} V/ns, white "
            f"{w:.3g} A^2/Hz (fit within {100 * m:.0f} %), {sig[fz.label] * 1e15:.2f} fs")
        mis.append(m)
    if max(mis) > FIT_WORST:
        raise SimError(f"noise: a frozen point's spectrum is not white plus 1/f (misfit "
                       f"{100 * max(mis):.0f} %)")

    def rss(prefix: str) -> float:
        return float(np.sqrt(sum(v ** 2 for k, v in sig.items() if k.startswith(prefix))))

    div_j = rss("divider ")
    buf_j = rss("buffer ")
    pfd_j = rss("PFD ") / np.sqrt(2)     # both sides' paths: one pulse edge is half of them
    supply = Supply(F_MOD, A_VDD, rs.ring, abs(rs.ring_dc), abs(db.divider),
                    abs(ps.dq_dv) / icp, abs(db.buffer))
    ring = RingNoise(7, isf.f0, isf.tau, isf.isf, np.array(s_w), np.array(s_f))
    noise = Noise(nz.f, nz.bias_sy, ring, nz.pump_si, float(t_on), div_j, pfd_j, buf_j)
    log(f"pump: I_up {nz.i_up * 1e6:.2f} uA, I_dn {nz.i_dn * 1e6:.2f} uA (Icp {icp * 1e6:.2f} uA), "
        f"pfd_pump {supply.pfd_pump * 1e12:.2f} ps/V; ring nodes' noise fits within "
        f"{100 * max(mis):.0f} %")
    def at(*names: str) -> str:
        return ", ".join(str(wd / n) for n in names)

    runs = {"supply.ring": at("ring"), "supply.ring_dc": at("ring_dc"),
            "supply.divider": at("divbuf"), "supply.buffer": at("divbuf"),
            "supply.pfd_pump": at(PUMP_RUN, "noise"), "noise.bias_sy": at("ring", "noise"),
            "noise.ring.isf": at("isf_pre", "isf"), "noise.ring.s_white": at("isf", "freeze"),
            "noise.ring.s_flicker": at("isf", "freeze"), "noise.pump_si": at("noise"),
            "noise.divider_jitter": at("divbuf", "freeze"),
            "noise.pfd_jitter": at(PUMP_RUN, "freeze"),
            "noise.buffer_jitter": at("divbuf", "freeze"),
            "points.ring": at("ring"), "points.bias_sy": at("ring", "noise")}
    log("CPU of the runs: " + ", ".join(f"{k} {v:.1f} s" for k, v in cpu.items())
        + f"; {sum(cpu.values()):.1f} s in all")
    return {"supply": supply, "noise": noise, "points": ops, "runs": runs,
            "cpu": cpu, "detail": {"ring": rs, "ring_points": rss, "isf": isf, "divbuf": db,
                                    "pump": ps, "noise": nz, "edges": sig, "icp": icp,
                                    "fit_misfit": mis}}
