"""BORA's loop, cycle by cycle.

Fractional mode (Controls.fracen): the modulator's twin (model.bora_sdm) is clocked by FB; the
N(k) that it registers at FB rise k sets the divider's count of the FB period DIV_LATENCY periods
later (DIV_LATENCY = 1: the period from FB rise k + 1 to k + 2). In reset (sdm_run low) and for
the twin's SYNC_RISES FB rises after its release (its reset synchroniser) it registers NDIV. The pump's offset adds a REF-leads pulse of
width pfd.t_off from each FB rising edge while the pump runs, as the PFD's offset flip-flop.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline

from model.blocks import NS, BandCurve, Blocks, check_loop

DV_TAB = 1e-3      # V, pieces of the ring, I_BCP and pump tables
DV_SEG = 2e-3      # V, largest VCTRL move within one segment
F_FLOOR = 0.02     # the ring's frequency is kept above this share of its band's lowest point
V_EPS = 1e-9       # V, VCTRL this close to a rail is at it
T_EPS = 1e-16      # s, REF edges this close to the simulated time are taken as at it
DPH0 = -1e-9       # ring cycles: the divider's first count ends with the ring's first edge
DIV_LATENCY = 1    # FB periods from the FB rise that registers N(k) to the period it sets


@dataclass
class Controls:            # the logic's outputs during one reference cycle
    en: bool = False       # bias and ring on
    trim: int = 0          # TRIM[3:0]
    pre: bool = True       # preset: VCTRL and the R1-C1 node held at the code's VPRE
    cp_en: bool = False    # pump enabled
    icp: int = 1           # ICP[1:0]
    n: int = 16            # division ratio; NDIV in fractional mode
    frac: int = 0          # FRAC, 0..65535
    dither: bool = True    # the modulator's dither
    fracen: bool = False   # fractional mode: P and EXT from the modulator, the pump's offset
    sdm_run: bool = False  # the modulator out of reset


@dataclass
class Cycle:               # what one reference cycle gave
    t_ref: float           # s, this cycle's REF rising edge
    fb: list[float]        # s, FB rising edges since the last call, ascending (see Loop.cycle)
    up: float              # s, UP width (see Loop.cycle)
    dn: float              # s, DN width
    lkw: bool              # a pump pulse wider than t_reset + t_window was seen
    vctrl: float           # V, at the cycle's end
    f_ring: float          # Hz, at the cycle's end
    nk: list[int] = field(default_factory=list)  # fractional mode: N that P and EXT show after
                                                 # each FB edge of fb (empty in integer mode)


class BandFit:
    """One band's frequency against VCTRL: the not-a-knot cubic spline through the measured
    points, extended beyond the first and last points along the spline's end slopes."""

    def __init__(self, bc: BandCurve):
        self.v = np.asarray(bc.vctrl, float)
        self.fv = np.asarray(bc.freq, float)
        self._s = CubicSpline(self.v, self.fv, bc_type="not-a-knot", extrapolate=True)
        self._d = self._s.derivative()
        self.lo, self.hi = float(self.v[0]), float(self.v[-1])
        self.f_lo, self.f_hi = float(self.fv[0]), float(self.fv[-1])
        self.k_lo, self.k_hi = float(self._d(self.lo)), float(self._d(self.hi))

    def f(self, v):
        """Hz at VCTRL v (array or scalar)."""
        v = np.asarray(v, float)
        out = self._s(np.clip(v, self.lo, self.hi))
        out = np.where(v < self.lo, self.f_lo + self.k_lo * (v - self.lo), out)
        return np.where(v > self.hi, self.f_hi + self.k_hi * (v - self.hi), out)

    def kvco(self, v):
        """Hz/V at VCTRL v: the spline's slope inside the points, the end slope beyond."""
        v = np.asarray(v, float)
        out = self._d(np.clip(v, self.lo, self.hi))
        out = np.where(v < self.lo, self.k_lo, out)
        return np.where(v > self.hi, self.k_hi, out)

    def vctrl_of(self, f: float, v_min: float, v_max: float) -> float | None:
        """The VCTRL in v_min..v_max where the band runs at f, or None if it does not there;
        raises ValueError if it does at more than one VCTRL."""
        g = np.linspace(v_min, v_max, 2001)
        y = self.f(g) - f
        pos = y >= 0
        sgn = np.flatnonzero(pos[1:] != pos[:-1])
        if sgn.size > 1:
            raise ValueError(f"the band runs at {f:g} Hz at {sgn.size} VCTRL points")
        if sgn.size == 0:
            return float(g[0]) if y[0] == 0 else None
        i = int(sgn[0]) + 1
        a, b = g[i - 1], g[i]
        for _ in range(60):
            m = 0.5 * (a + b)
            if (float(self.f(m)) >= f) == pos[i - 1]:
                a = m
            else:
                b = m
        return 0.5 * (a + b)


def lin_ext(x: np.ndarray, xp: np.ndarray, fp: np.ndarray) -> np.ndarray:
    """Linear interpolation of fp(xp) at x, extended beyond the ends with the end slopes."""
    y = np.interp(x, xp, fp)
    lo = fp[0] + (fp[1] - fp[0]) / (xp[1] - xp[0]) * (x - xp[0])
    hi = fp[-1] + (fp[-1] - fp[-2]) / (xp[-1] - xp[-2]) * (x - xp[-1])
    return np.where(x < xp[0], lo, np.where(x > xp[-1], hi, y))


def div_fmax(b: Blocks, n: int) -> float:
    """Hz: the divider's highest correct input frequency at N, at the corner's temperature
    (linear in temperature between the measured ones, ends held)."""
    temps = sorted(b.divider.ring_top)
    return float(np.interp(b.temp, temps, [b.divider.f_max[(t, n)] for t in temps]))


class Loop:
    """The charge-pump loop of one corner, one reference cycle a call, from its Blocks only.

    Event-driven PFD, pump curves at the present VCTRL, the filter's exact response to a
    constant current, and the ring's phase integrated exactly over each segment (no time steps).
    vctrl0 None starts with the filter uncharged; REF's first edge is at ref_offset (s)."""

    def __init__(self, blocks: Blocks, *, vctrl0: float | None = None, ref_offset: float = 0.0):
        b = check_loop(blocks)
        self.blocks = b
        self.tref = 1.0 / b.fref
        self.vdd = vdd = float(b.vdd)
        r1, c1, c2 = b.filt.r1, b.filt.c1, b.filt.c2
        self._r1, self._c1, self._c2 = r1, c1, c2
        self._sc = c1 + c2
        self._tau = r1 * c1 * c2 / (c1 + c2)
        self._tau1 = r1 * c1
        self.t_reset = b.pfd.t_reset
        self.t_lkw = b.pfd.t_reset + b.pfd.t_window
        self.delay = b.divider.delay
        # tables on a grid of 0..VDD
        n = max(2, int(math.ceil(vdd / DV_TAB)))
        self._n = n
        self._inv_dv = n / vdd
        g = np.linspace(0.0, vdd, n + 1)
        self._ring_a, self._ring_k, self._ibcp = {}, {}, {}
        self.fits = {}
        for c, bc in b.bands.items():
            fit = BandFit(bc)
            self.fits[c] = fit
            fn = np.maximum(fit.f(g), F_FLOOR * float(np.min(bc.freq)))
            k = np.diff(fn) / np.diff(g)
            self._ring_a[c] = (fn[:-1] - k * g[:-1]).tolist()
            self._ring_k[c] = k.tolist()
            ib = lin_ext(g, np.asarray(bc.vctrl, float), np.asarray(bc.i_bcp, float))
            self._ibcp[c] = np.maximum(ib, 1e-3 * float(np.min(bc.i_bcp))).tolist()
        self._up, self._dn = {}, {}
        for c, p in b.pump.items():
            self._up[c] = (np.interp(g, p.vctrl, p.up) / p.i_bcp).tolist()
            self._dn[c] = (np.interp(g, p.vctrl, p.dn) / p.i_bcp).tolist()
        self._fmax = {n_: div_fmax(b, n_) for n_ in sorted({k[1] for k in b.divider.f_max})}
        if not b.divider.f_max:   # the loop bench's parts: no f_max, the divider counts every edge
            self._fmax = {n_: math.inf for n_ in NS}
        # state
        if vctrl0 is None:
            v0 = vdd                          # filter uncharged, as at power-up
        else:
            v0 = float(vctrl0)
            if not 0.0 <= v0 <= vdd:
                raise ValueError(f"vctrl0 {v0} V outside 0..{vdd} V")
        self.ref_offset = float(ref_offset)
        self.t = min(0.0, self.ref_offset)
        self.v2 = self.v1 = v0
        self.ph = 0.0                         # ring cycles
        self.dph = DPH0                       # divider count, ring cycles
        self.thr = 0.0                        # the count at which the next FB comes
        self.pending: list[float] = []        # FB edges to come
        self.up = self.dn = False
        self.up_t0 = self.dn_t0 = 0.0
        self.reset_at = math.inf
        self.k = 0
        self.ctl = Controls()
        self.f_scale = 1.0
        self.fb_enabled = True
        self._snap = None
        self._since: list[float] = []        # FB edges reported since the snapshot
        self._given: set[float] = set()       # and, after a rollback, not to be reported again
        self._wu = self._wd = 0.0
        # fractional mode
        self.t_off = float(b.pfd.t_off)
        self.off_end = -math.inf              # the pump's offset pulse ends here
        self.sdm = None                       # the modulator's twin, made at the first fracen
        self._sdm_key = None
        self._sync = 0                        # FB rises since the modulator's release
        self._nq: list[int] = []              # N registered, not yet taken by the divider
        self._nlast = 16
        self._nk: list[int] = []

    # ------------------------------------------------------------------ public

    def cycle(self, ctl: Controls) -> Cycle:
        """Advances to the next REF edge and one reference period beyond it, under ctl from that
        REF edge on. fb lists every FB edge since the last call (after a REF delay, the edges in
        the gap come before t_ref). up, dn: the widest UP and DN high time seen in the call,
        counted from each pulse's rise (a pulse still high at the end counts so far). Raises
        ValueError on a control out of range."""
        self._check_ctl(ctl)
        if self.k == 0:
            self._apply(ctl)
        t_ref = self.k * self.tref + self.ref_offset
        if t_ref < self.t - T_EPS:
            self._rollback(t_ref)
        t_ref = max(t_ref, self.t)
        fb: list[float] = []
        self._nk = []
        self._wu = self._wd = 0.0
        self._run(t_ref, fb)
        self._apply(ctl)
        self._ref_edge(t_ref)
        self._run(t_ref + self.tref, fb)
        self._close_widths()
        self.k += 1
        c = self.ctl
        f = self._f_now() if c.en else 0.0
        return Cycle(t_ref, fb, self._wu, self._wd, max(self._wu, self._wd) > self.t_lkw,
                     self.v2, f, self._nk if c.fracen else [])

    def delay_ref(self, dt: float) -> None:
        """Every later REF edge comes dt later. A negative dt reaches back at most to the last
        REF edge, pump pulse end or divider count (FB's edge a divider delay before it); further
        raises ValueError at the next cycle. FB edges already given are not given again."""
        self.ref_offset += float(dt)

    def slip(self, sign: int) -> None:
        """-1: the divider drops its next FB edge; +1: it gives one more at once."""
        if sign not in (-1, 1):
            raise ValueError("slip: sign must be -1 or +1")
        self.thr += -sign * self.ctl.n

    # ------------------------------------------------------------------ internals

    def _check_ctl(self, ctl: Controls) -> None:
        if ctl.trim not in self._ring_a:
            raise ValueError(f"trim code {ctl.trim} not in the bands")
        if ctl.icp not in self._up:
            raise ValueError(f"ICP code {ctl.icp} not in the pump")
        if ctl.n not in self._fmax:
            raise ValueError(f"N = {ctl.n}: no divider figure")

    def _apply(self, ctl: Controls) -> None:
        self.ctl = Controls(bool(ctl.en), int(ctl.trim), bool(ctl.pre), bool(ctl.cp_en),
                            int(ctl.icp), int(ctl.n), int(ctl.frac), bool(ctl.dither),
                            bool(ctl.fracen), bool(ctl.sdm_run))
        c = self.ctl
        if c.fracen:
            key = (c.n, c.frac, c.dither)
            if self.sdm is None or key != self._sdm_key:
                from model.bora_sdm import SYNC_RISES, Sdm   # fractional mode only
                self.sdm = Sdm(c.n, c.frac, dither=c.dither)
                self._sync_rises = SYNC_RISES
                self._sdm_key = key
            if not c.sdm_run:                 # in reset: P and EXT show NDIV at once
                self.sdm.reset()
                self._sync = 0
                self._nq = [c.n] * DIV_LATENCY
                self._nlast = c.n
        if self.ctl.pre:
            self.v2 = self.v1 = float(self.blocks.bands[self.ctl.trim].vpre)

    def _f_now(self) -> float:
        i = min(max(int(self.v2 * self._inv_dv), 0), self._n - 1)
        c = self.ctl.trim
        return self.f_scale * (self._ring_a[c][i] + self._ring_k[c][i] * self.v2)

    def _snapshot(self) -> None:
        self._snap = (self.t, self.v2, self.v1, self.ph, self.dph, self.thr, list(self.pending),
                      self.up, self.dn, self.up_t0, self.dn_t0, self.reset_at)
        self._since = []

    def _rollback(self, t_ref: float) -> None:
        if self.ctl.fracen:
            raise ValueError("a REF advance back in time is not modelled in fractional mode")
        s = self._snap
        if s is None or t_ref < s[0]:
            raise ValueError("a REF advance reaches back past the loop's last event")
        (self.t, self.v2, self.v1, self.ph, self.dph, self.thr, pend, self.up, self.dn,
         self.up_t0, self.dn_t0, self.reset_at) = s
        self.pending = list(pend)
        self._given = set(self._since)
        self._since = []

    def _ref_edge(self, t: float) -> None:
        if self.reset_at < math.inf or self.up:
            return                            # held in reset, or already high
        self.up, self.up_t0 = True, t
        if self.dn:
            self.reset_at = t + self.t_reset
        self._snapshot()

    def _fb_edge(self, t: float, fb: list[float]) -> None:
        if t in self._given:
            self._given.discard(t)            # reported before a rollback
        else:
            fb.append(t)
            self._since.append(t)
        c = self.ctl
        if c.fracen and c.en and c.cp_en and not c.pre:
            self.off_end = t + self.t_off     # the pump's offset from FB's rise, REF-leads
        if c.fracen:                          # the modulator registers N at FB's rise
            if c.sdm_run and self._sync >= self._sync_rises:
                nk = self.sdm.step()
            else:
                nk = c.n
                if c.sdm_run:
                    self._sync += 1
            self._nq.append(nk)
            self._nk.append(nk)
        if self.reset_at == math.inf and not self.dn:
            self.dn, self.dn_t0 = True, t
            if self.up:
                self.reset_at = t + self.t_reset

    def _reset(self, t: float) -> None:
        if self.up:
            self._wu = max(self._wu, t - self.up_t0)
        if self.dn:
            self._wd = max(self._wd, t - self.dn_t0)
        self.up = self.dn = False
        self.reset_at = math.inf
        self._snapshot()

    def _close_widths(self) -> None:
        if self.up:
            self._wu = max(self._wu, self.t - self.up_t0)
        if self.dn:
            self._wd = max(self._wd, self.t - self.dn_t0)

    def _run(self, t_end: float, fb: list[float]) -> None:
        """Advances the state to t_end, event by event."""
        while True:
            if self.t >= t_end:
                return                        # events at t_end are the next call's
            while self.pending and self.pending[0] <= self.t:
                self._fb_edge(self.pending.pop(0), fb)
            if self.reset_at <= self.t:
                self._reset(self.reset_at)
                continue
            t1 = t_end
            if self.pending and self.pending[0] < t1:
                t1 = self.pending[0]
            if self.t < self.off_end < t1:
                t1 = self.off_end
            if self.reset_at < t1:
                t1 = self.reset_at
            self._segment(t1)

    def _segment(self, t1: float) -> None:
        """Advances from self.t toward t1 with the pump's current held; may stop earlier (a
        VCTRL sub-step, a rail, an FB edge scheduled inside)."""
        ctl = self.ctl
        vdd = self.vdd
        v2, v1 = self.v2, self.v1
        t0 = self.t
        h = h_full = t1 - t0
        tau = self._tau
        # the pump's current into VCTRL
        cur = 0.0
        if ctl.en and ctl.cp_en and not ctl.pre and (self.up or self.dn):
            i = min(max(int(v2 * self._inv_dv + 0.5), 0), self._n)
            ib = self._ibcp[ctl.trim][i]
            if self.dn:
                cur += self._dn[ctl.icp][i] * ib
            if self.up:
                cur -= self._up[ctl.icp][i] * ib
        if ctl.fracen and ctl.en and ctl.cp_en and not ctl.pre and self.t < self.off_end:
            i = min(max(int(v2 * self._inv_dv + 0.5), 0), self._n)
            cur -= self._up[ctl.icp][i] * self._ibcp[ctl.trim][i]   # the offset, REF-leads
        # VCTRL(t) = A + B t + C exp(-t/tau); V1 likewise with (A1, B1, C1x, tau1)
        if ctl.pre:
            mode = 0
        elif (v2 <= V_EPS and cur + v1 / self._r1 <= 0.0) or \
                (v2 >= vdd - V_EPS and cur + (v1 - vdd) / self._r1 >= 0.0):
            mode = 1                          # held at a rail
        else:
            mode = 2
        if mode == 2:
            sc, c1 = self._sc, self._c1
            q0 = self._c2 * v2 + c1 * v1
            dinf = cur * self._r1 * c1 / sc
            cc = c1 * (v2 - v1 - dinf) / sc
            a = (q0 + c1 * dinf) / sc
            bb = cur / sc
            rate = abs(bb) + abs(cc) / tau
            if rate * h > DV_SEG:
                h = DV_SEG / rate
        else:
            a, bb, cc = v2, 0.0, 0.0
        # the ring's piece at the mid-point voltage
        if ctl.en:
            vm = a + bb * 0.5 * h + cc * math.exp(-0.5 * h / tau)
            j = min(max(int(vm * self._inv_dv), 0), self._n - 1)
            fa = self._ring_a[ctl.trim][j] * self.f_scale
            fk = self._ring_k[ctl.trim][j] * self.f_scale
            fmid = fa + fk * vm
            drate = 0.5 if fmid > self._fmax[ctl.n] else 1.0
        else:
            fa = fk = 0.0
            drate = 0.0

        def vat(x):
            return a + bb * x + cc * math.exp(-x / tau)

        def phase(x):                         # ring cycles over 0..x
            return fa * x + fk * (a * x + 0.5 * bb * x * x + cc * tau * (1.0 - math.exp(-x / tau)))

        # a rail crossed inside: stop there
        rail = None
        if mode == 2:
            ve = vat(h)
            if ve < 0.0 or ve > vdd:
                rail = 0.0 if ve < 0.0 else vdd
                lo, hi = 0.0, h
                for _ in range(60):
                    m = 0.5 * (lo + hi)
                    vm_ = vat(m)
                    if (vm_ < 0.0) if rail == 0.0 else (vm_ > vdd):
                        hi = m
                    else:
                        lo = m
                h = hi
        # the divider's count crosses its threshold inside: stop there, FB a delay later
        crossed = False
        if drate > 0.0:
            need = self.thr - self.dph
            if drate * phase(h) >= need:
                if need <= 0.0:
                    x = 0.0
                else:
                    x = need / (drate * max(fa + fk * v2, 1.0))
                    x = min(max(x, 0.0), h)
                    for _ in range(4):
                        x -= (drate * phase(x) - need) / (drate * max(fa + fk * vat(x), 1.0))
                        x = min(max(x, 0.0), h)
                h = x                         # stop at the crossing
                crossed = True
        # the state at h
        if mode == 2:
            e = math.exp(-h / tau)
            sc = self._sc
            d = dinf + (v2 - v1 - dinf) * e
            q = self._c2 * v2 + self._c1 * v1 + cur * h
            nv2 = (q + self._c1 * d) / sc
            nv1 = (q - self._c2 * d) / sc
            if rail is not None and h == hi:
                nv2 = rail
            self.v2, self.v1 = min(max(nv2, 0.0), vdd), nv1
        elif mode == 1:
            self.v2 = 0.0 if v2 < 0.5 * vdd else vdd
            self.v1 = self.v2 + (v1 - self.v2) * math.exp(-h / self._tau1)
        p = phase(h)
        self.ph += p
        self.dph += drate * p
        self.t = t1 if h == h_full else t0 + h
        if crossed:
            if ctl.fracen:                    # the count that the divider took
                if self._nq:
                    self._nlast = self._nq.pop(0)
                self.thr += self._nlast
            else:
                self.thr += ctl.n
            if self.fb_enabled:
                self.pending.append(self.t + self.delay)
                self.pending.sort()
            self._snapshot()
