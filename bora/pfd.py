"""PFD block bench: reset overlap, lock window and the fractional offset's charge curve."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Callable, Sequence

import numpy as np

from model.blocks import FracPump, Pfd

from .measure import MeasureError, crossings
from .spice import Setup, SimError, corner_value, read_raw, run

TREF = 4e-9          # reference period
FB_HIGH = 250e-12    # FB's high time: one ring period (the divider's MODOUT)
EDGE = 20e-12        # ideal sources' 0-100 % edges, before the drivers
I_BCP = 47e-6        # the bias's pump reference at the N = 16 lock point, tt
ICP_CODE = 1
VC_HELD = 0.34       # V at 0.7 V VDD, scaled with VDD: VCTRL held mid-window
TMAX = 2e-12
ZERO = 3             # pairs at zero error: t_reset from the last two
WARM = 3             # pairs at zero error from rest first
ON_ERR = 300e-12     # one-sided pulses: the pump's turn-on
COARSE = tuple(np.arange(40e-12, 260e-12, 10e-12))
FINE_HALF = 6        # the fine run: +/- this many 1 ps steps about the coarse threshold
ABSENT = 4           # REF cycles with FB missing at the end
TRUTH_PS = 2e-12     # a pair within this of zero error counts as zero


class PfdError(SimError):
    """The PFD bench's waveforms cannot be read, or LKW does not behave as a lock window."""


def clock_driver(name: str, inp: str, out: str, vdd: str = "vdd", vss: str = "0") -> str:
    """Two inverters sized like the kit's BUFx4f (4 and 12 fins a device) from an ideal source
    at `inp` to `out`: a clock tree's last stages."""
    mid = f"{name}_m"
    return "\n".join([
        f"N{name}n1 {mid} {inp} {vss} {vss} nmos_lvt l=20n nfin=4",
        f"N{name}p1 {mid} {inp} {vdd} {vdd} pmos_lvt l=20n nfin=4",
        f"N{name}n2 {out} {mid} {vss} {vss} nmos_lvt l=20n nfin=12",
        f"N{name}p2 {out} {mid} {vdd} {vdd} pmos_lvt l=20n nfin=12",
        f"Cw_{name}m {mid} {vss} {{cwire*cscale}}",
        f"Cw_{name}o {out} {vss} {{cwire*cscale}}"])


def smooth_wave(edges: Sequence[tuple[float, float]], vdd: float) -> str:
    """A behavioural expression of a 0/vdd wave from (t_rise, t_fall) pairs, each edge a tanh
    step about EDGE long (10-90 %): a PWL source's breakpoints stopped these runs on "timestep
    too small" (note "PFD bench: the transient stopped on "timestep too small" above 2 ps at
    ff")."""
    tau = EDGE / 4.4
    terms = []
    for r, f in edges:
        terms.append(f"+tanh((time-{r + EDGE / 2:.12g})/{tau:.4g})"
                     f"-tanh((time-{f + EDGE / 2:.12g})/{tau:.4g})")
    lines = [f"{vdd / 2:.6g}*(0"]
    for k in range(0, len(terms), 3):
        lines.append("+ " + "".join(terms[k:k + 3]))
    lines.append("+ )")
    return "\n".join(lines)


def schedule(errors: Sequence[float | None], t0: float = 1e-9) -> tuple[list, list]:
    """REF and FB (rise, fall) pairs: REF rises at t0 + k TREF, FB at that plus errors[k]
    (None: no FB edge in that cycle)."""
    ref, fb = [], []
    for k, e in enumerate(errors):
        tr = t0 + k * TREF
        ref.append((tr, tr + TREF / 2))
        if e is not None:
            fb.append((tr + e, tr + e + FB_HIGH))
    return ref, fb


def pfd_deck(setup: Setup, errors: Sequence[float | None], title: str = "pfd",
             fracen: bool = False, icp: int = ICP_CODE, vc: float | None = None,
             ibcp: float = I_BCP) -> str:
    """The bench: ideal REF and FB through clock drivers into bora_pfd, which drives bora_cp
    (ICP code icp, I_BCP, or `ibcp`, from an ideal sink, VCTRL held mid-window, or at `vc` V); LKW loaded
    like a flip-flop's input; FRACEN high (fractional mode) if `fracen`, else low."""
    vdd = corner_value("vdd")
    vc = VC_HELD * vdd / 0.7 if vc is None else vc
    ref, fb = schedule(errors)
    t_stop = 1e-9 + len(errors) * TREF
    lines = [f"BORA PFD bench ({title})", setup.preamble().rstrip(),
             f"Vdd vdd 0 {vdd}",
             f"Brefi refi 0 V = {smooth_wave(ref, vdd)}",
             f"Bfbi fbi 0 V = {smooth_wave(fb, vdd)}" if fb else "Vfbi fbi 0 0",
             clock_driver("dr", "refi", "ref"),
             clock_driver("df", "fbi", "fb"),
             f"Xpfd vdd 0 ref fb {'vdd' if fracen else '0'} up dn ofs lkw bora_pfd",
             f"Xcp vdd 0 up dn ofs vdd {'vdd' if icp & 2 else '0'} {'vdd' if icp & 1 else '0'} "
             "ibcp vctrl bora_cp",
             f"Ibcp ibcp 0 {ibcp:g}",
             f"Vvc vctrl 0 {vc:.4f}",
             "Cw_up up 0 {cwire*cscale}", "Cw_dn dn 0 {cwire*cscale}",
             "Cw_ofs ofs 0 {cwire*cscale}",
             "Clkw lkw 0 {0.5f*cscale}",  # the logic's sampling flip-flop (kit DFF's D)
             ".option rshunt=1e12 minbreak=1e-14",
             f".ic v(vdd)={vdd}",
             ".control",
             f"tran {TMAX:g} {t_stop:.9g} uic",
             "write pfd.raw v(ref) v(fb) v(up) v(dn) v(ofs) i(vvc) v(lkw)",
              "echo pfd_done = 1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- reading

@dataclass
class Pair:
    t_ref: float        # REF's rise at the PFD (50 %)
    err: float          # FB's rise less REF's (positive: FB lags, REF leads)
    up: float           # UP's pulse width (50 % to 50 %)
    dn: float           # DN's pulse width
    overlap: float      # UP and DN both high
    lkw: float          # LKW at REF's falling edge, as a share of VDD


def _pulses(t: np.ndarray, v: np.ndarray, level: float) -> np.ndarray:
    """(rise, fall) of each whole pulse above level; a pulse still high at the end has fall inf."""
    try:
        r = crossings(t, v, level, "rise")
    except MeasureError:
        r = np.array([])
    try:
        f = crossings(t, v, level, "fall")
    except MeasureError:
        f = np.array([])
    out = []
    for x in r:
        nxt = f[f > x]
        out.append((x, nxt[0] if nxt.size else np.inf))
    return np.array(out).reshape(-1, 2)


def read_pairs(t, ref, fb, up, dn, lkw, vdd: float, period: float = TREF) -> list[Pair]:
    """One Pair per REF rise whose FB rise lies within a quarter period of it; a REF cycle with
    no FB edge gives err = nan, up = the time UP stays high in that cycle. Raises PfdError on
    waveforms that do not switch."""
    t = np.asarray(t, float)
    lv = vdd / 2
    try:
        rr = crossings(t, ref, lv, "rise")
        rf = crossings(t, ref, lv, "fall")
    except MeasureError as exc:
        raise PfdError(f"REF does not switch: {exc}") from exc
    try:
        fr = crossings(t, fb, lv, "rise")
    except MeasureError:
        fr = np.array([])
    pu, pd = _pulses(t, up, lv), _pulses(t, dn, lv)
    out = []
    for k, x in enumerate(rr):
        nxt = rr[k + 1] if k + 1 < len(rr) else t[-1]
        near = fr[np.abs(fr - x) < period / 4]
        e = float(near[0] - x) if near.size else np.nan
        a = min(x, x + e) if near.size else x
        fall = rf[(rf > x) & (rf < nxt)]
        if fall.size == 0:
            continue
        # the pulses that begin at this pair's first edge (a little before it: none)
        def width(p):
            sel = p[(p[:, 0] > a - 0.2 * period) & (p[:, 0] < fall[0])] if p.size else p
            return (sel[0, 0], sel[0, 1]) if len(sel) else (np.nan, np.nan)
        u0, u1 = width(pu)
        d0, d1 = width(pd)
        ov = max(0.0, min(u1, d1) - max(u0, d0)) if np.isfinite([u0, d0]).all() else 0.0
        lk = float(np.interp(fall[0], t, lkw)) / vdd if lkw is not None else np.nan
        out.append(Pair(float(x), e, float(u1 - u0), float(d1 - d0), float(ov), lk))
    if not out:
        raise PfdError("no REF cycle could be read")
    return out


def t_reset_of(pairs: Sequence[Pair]) -> float:
    """UP and DN both high, mean over the pairs at zero error (within TRUTH_PS); raises PfdError
    if there are none or if either pulse is missing."""
    z = [p for p in pairs if np.isfinite(p.err) and abs(p.err) <= TRUTH_PS]
    if not z:
        raise PfdError("no pair at zero error")
    ov = np.array([p.overlap for p in z])
    if np.any(ov <= 0):
        raise PfdError(f"at zero error UP and DN do not overlap (overlaps {ov * 1e12} ps)")
    return float(np.mean(ov))


def window_of(pairs: Sequence[Pair], sign: int) -> tuple[float, float]:
    """(last error with LKW low, first error with LKW high) among the pairs of one sign of
    error (+1: FB lags), in magnitude; LKW reads high above 0.8 VDD and low below 0.2 VDD.
    Raises PfdError when LKW is between, is not low below the threshold and high above it,
    or never turns."""
    sel = sorted((abs(p.err), p.lkw) for p in pairs
                 if np.isfinite(p.err) and np.sign(p.err) == sign and abs(p.err) > TRUTH_PS)
    if len(sel) < 2:
        raise PfdError(f"fewer than two pairs of sign {sign:+d}")
    e = np.array([s[0] for s in sel])
    v = np.array([s[1] for s in sel])
    mid = (v > 0.2) & (v < 0.8)
    if mid.any():
        raise PfdError(f"LKW at {v[mid][0]:.2f} VDD at an error of {e[mid][0] * 1e12:.1f} ps: "
                       "neither low nor high at REF's fall")
    hi = v >= 0.8
    if not hi.any() or hi.all():
        raise PfdError(f"LKW does not turn over errors {e[0] * 1e12:.0f} to "
                       f"{e[-1] * 1e12:.0f} ps of sign {sign:+d} "
                       f"({'always' if hi.all() else 'never'} high)")
    k = int(np.argmax(hi))
    if not hi[k:].all():
        bad = e[k:][~hi[k:]][0]
        raise PfdError(f"LKW low again at {bad * 1e12:.1f} ps after turning high at "
                       f"{e[k] * 1e12:.1f} ps (sign {sign:+d})")
    return float(e[k - 1]), float(e[k])


def absent_high(pairs: Sequence[Pair]) -> np.ndarray:
    """LKW (share of VDD) at the REF cycles with no FB edge."""
    return np.array([p.lkw for p in pairs if not np.isfinite(p.err)])


def turn_on(t, i, t_start: float, t_end: float) -> tuple[float, float]:
    """The times after t_start at which the current, signed as its plateau (its mean over the
    last 100 ps before t_end), first passes 50 % and 90 % of the plateau. Raises PfdError if it
    has no plateau or never does."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    pm = (t > t_end - 100e-12) & (t <= t_end)
    if pm.sum() < 2:
        raise PfdError("no samples on the pump current's plateau")
    plateau = float(np.mean(i[pm]))
    if plateau == 0:
        raise PfdError("the pump current has no plateau: it never turned on")
    a = i * np.sign(plateau)
    plateau = abs(plateau)
    m = (t >= t_start) & (t <= t_end)
    tt, aa = t[m], a[m]
    out = []
    for frac in (0.5, 0.9):
        idx = np.flatnonzero(aa >= frac * plateau)
        if idx.size == 0:
            raise PfdError(f"the pump current never reaches {frac:.0%} of {plateau:.3g} A")
        j = idx[0]
        tx = tt[j] if j == 0 else tt[j - 1] + (frac * plateau - aa[j - 1]) * \
            (tt[j] - tt[j - 1]) / (aa[j] - aa[j - 1])
        out.append(float(tx - t_start))
    return out[0], out[1]


# ---------------------------------------------------------------- runs

T_BIS = 1.0e-9       # the bisection run's reference period, short for CPU: REF falls at 0.5 ns,
                     # as the latest FB pulse ends (error B_HI, FB high FB_HIGH); against 1.2 ns
                     # t_reset within 0.05 ps and the thresholds within 0.01 ps at tt, ss and ff,
                     # for 10 to 18 % less CPU (build/h_model/dev/pfd_t)
TMAX_BIS = 2e-12     # 3 and 4 ps stopped at ff (note "PFD bench: the transient stopped on
                     # "timestep too small" above 2 ps at ff")
B_LO, B_HI = 30e-12, 250e-12   # the bracket searched
B_STEPS = 6          # halvings of the bracket: 220 ps / 64, 3.4 ps
B_ZERO = 2           # cycles at zero error first (from rest; t_reset from the second)
B_ABSENT = 2         # cycles with FB missing last
BRACKET = 4e-12      # widest bracket read as a threshold: 3.4 ps programmed, the drivers add a little


def bisect_deck(setup: Setup, title: str = "pfd bisection") -> tuple[str, int]:
    """The bench of pfd_deck with REF a periodic clock (T_BIS) and FB's delay a DC source altered
    between cycles: B_ZERO cycles at zero error, then B_STEPS halvings of [B_LO, B_HI] for each
    sign on LKW at REF's fall, then B_ABSENT cycles with no FB. Returns (deck, REF cycles)."""
    vdd = corner_value("vdd")
    t0 = 1e-9
    T = T_BIS
    n_bis = 2 * B_STEPS
    n = B_ZERO + n_bis + B_ABSENT
    t_stop = t0 + (n - 0.25) * T   # not on a REF edge: a mixed run stopped there
    k_ref = T / (2 * np.pi * EDGE) * 2.2
    c = np.cos(np.pi * FB_HIGH / T)
    k_fb = 2.2 / (EDGE * np.sin(np.pi * FB_HIGH / T) * 2 * np.pi / T)
    th_fb = f"{2 * np.pi / T:.9g}*(time-{t0:.9g}-v(efb)*1e-12-{FB_HIGH / 2:.6g})"
    lines = [f"BORA PFD bench ({title})", setup.preamble().rstrip(),
             f"Vdd vdd 0 {vdd}",
             f"Brefi refi 0 V = time < {t0 - T / 4:.9g} ? 0 : "
             f"{vdd / 2:.6g}*(1+tanh({k_ref:.5g}*sin({2 * np.pi / T:.9g}*(time-{t0:.9g}))))",
             "Vefb efb 0 0", "Vfbon fbon 0 1",
             f"Bfbi fbi 0 V = time < {t0 - T / 2:.9g} ? 0 : "
             f"v(fbon)*{vdd / 2:.6g}*(1+tanh({k_fb:.5g}*(cos({th_fb})-{c:.6g})))",
             clock_driver("dr", "refi", "ref"),
             clock_driver("df", "fbi", "fb"),
             "Xpfd vdd 0 ref fb 0 up dn ofs lkw bora_pfd",    # FRACEN low: the integer mode
             f"Xcp vdd 0 up dn ofs vdd 0 {'vdd' if ICP_CODE & 1 else '0'} ibcp vctrl bora_cp",
             f"Ibcp ibcp 0 {I_BCP:g}",
             f"Vvc vctrl 0 {VC_HELD * vdd / 0.7:.4f}",
             "Cw_up up 0 {cwire*cscale}", "Cw_dn dn 0 {cwire*cscale}",
             "Cw_ofs ofs 0 {cwire*cscale}",
             "Clkw lkw 0 {0.5f*cscale}",  # the logic's sampling flip-flop
             ".option rshunt=1e12 minbreak=1e-14",
             f".ic v(vdd)={vdd}",
             ".control",
             f"let t0 = {t0:.9g}", f"let tp = {T:.9g}",
             f"let lo = vector(2)", f"let hi = vector(2)",
             f"let lo[0] = {B_LO * 1e12:g}", f"let lo[1] = {B_LO * 1e12:g}",
             f"let hi[0] = {B_HI * 1e12:g}", f"let hi[1] = {B_HI * 1e12:g}",
             f"let j = {B_ZERO - 1}", "let k = 0",
             "let tstop = t0 + (j + 0.72)*tp",
             "stop when time > $&tstop",
             f"tran {TMAX_BIS:g} {t_stop:.9g} uic",
             f"while k < {n_bis}",
             "  if k > 0",
             "    let tf = t0 + (j + 0.5)*tp + 20e-12",
             "    meas tran lk find v(lkw) at=$&tf",
             "    let sg = (k - 1) - 2*floor((k - 1)/2)",
             f"    if lk > {vdd / 2:.4g}",
             "      let hi[sg] = abs(ev)",
             "    else",
             "      let lo[sg] = abs(ev)",
             "    end",
             "  end",
             "  let sg = k - 2*floor(k/2)",
             "  let ev = 0.5*(lo[sg] + hi[sg])",
             "  if sg > 0",
             "    let ev = -ev",
             "  end",
             "  alter vefb dc = $&ev",
             "  let j = j + 1",
             "  let k = k + 1",
             "  let tstop = t0 + (j + 0.72)*tp",
             "  delete all",
             "  stop when time > $&tstop",
             "  resume",
             "end",
             "alter vfbon dc = 0",
             "delete all",
             "resume",
             "write pfd.raw v(ref) v(fb) v(up) v(dn) i(vvc) v(lkw)",
             "echo pfd_done = 1",
             ".endc", ".end"]
    return "\n".join(lines) + "\n", n


def _run(setup: Setup, name: str, errors=None) -> tuple[dict, list[Pair]]:
    """One run (pfd_deck with `errors`, FRACEN low, or bisect_deck if None) and its pairs."""
    deck = bisect_deck(setup, name)[0] if errors is None else pfd_deck(setup, errors, name)
    run(setup, name, deck, expect=["pfd_done"])
    d = read_raw(setup.workdir / name / "pfd.raw")
    d["vdd"] = corner_value("vdd")
    period = T_BIS if errors is None else TREF
    pairs = read_pairs(d["time"], d["v(ref)"], d["v(fb)"], d["v(up)"], d["v(dn)"],
                       d.get("v(lkw)"), d["vdd"], period)
    return d, pairs


def pump_turn_on(d: dict, pairs: Sequence[Pair]) -> dict[str, tuple[float, float]]:
    """From REF's (or FB's) rise at the PFD to the pump current's 50 % and 90 %, for the
    one-sided pairs at +/- ON_ERR."""
    out = {}
    for p in pairs:
        if np.isfinite(p.err) and abs(abs(p.err) - ON_ERR) < 20e-12:
            t0 = p.t_ref if p.err > 0 else p.t_ref + p.err
            key = "up" if p.err > 0 else "dn"
            out[key] = turn_on(d["time"], d["i(vvc)"], t0, t0 + abs(p.err) - 10e-12)
    if set(out) != {"up", "dn"}:
        raise PfdError("the one-sided pairs were not found")
    return out


def base_errors() -> list[float | None]:
    return [0.0] * (WARM + ZERO) + [ON_ERR, -ON_ERR]


def window_bracket(pairs: Sequence[Pair], sign: int) -> float:
    """The threshold of one sign: the middle of window_of's bracket, which must be narrower
    than BRACKET."""
    lo, hi = window_of(pairs, sign)
    if hi - lo > BRACKET:
        raise PfdError(f"the bracket of sign {sign:+d} is {lo * 1e12:.1f} to {hi * 1e12:.1f} ps")
    return 0.5 * (lo + hi)


def measure_pfd(setup: Setup, log: Callable[[str], None]) -> Pfd:
    """Pfd(t_reset, t_window) at the setup's corner, from one bisection run (bisect_deck):
    t_reset is UP and DN both high at zero error (the second cycle from rest); t_window the smaller
    magnitude of the thresholds of the two signs, each the middle of a bracket under BRACKET.
    Raises PfdError (a SimError) if LKW is not low below the threshold and high above it, if it
    does not read high with FB missing, or on any failed run."""
    d, pairs = _run(setup, "pfd")
    zero = [pairs[B_ZERO - 1]]
    t_reset = t_reset_of(zero)
    ab = absent_high(pairs)
    if ab.size < B_ABSENT or np.any(ab < 0.8):
        raise PfdError(f"LKW with FB missing: {np.round(ab, 2)} of VDD, not high")
    bis = pairs[B_ZERO:]
    win = {s: window_bracket(bis, s) for s in (1, -1)}
    log(f"PFD at {setup.corner}: t_reset {t_reset * 1e12:.1f} ps; LKW turns high at "
        f"+{win[1] * 1e12:.1f} ps (FB lags) and -{win[-1] * 1e12:.1f} ps (FB leads), and with "
        f"FB missing ({ab.min():.2f} VDD) (run {setup.workdir / 'pfd'})")
    return Pfd(t_reset, min(win.values()))


# ---------------------------------------------------------------- fractional offset

FRAC_ERRORS = tuple(k * 0.25e-9 for k in range(-8, 3))   # FB's rise less REF's: FB leads by up to
# 2 ns (ss's t_off of about 1.3 ns plus the modulator's 0.57 ns), REF by up to 0.5 ns
FRAC_WARM = (0.0, -1.0e-9)   # from rest: a pair at zero error, then one near the balance
FRAC_FROM = 2.1e-9   # each cycle's charge: from this before REF's rise, over one period
T_QUIET = 0.5e-9     # edges before this are the start from rest (the first source edge is at 1 ns)


def frac_curve(d: dict, errors: Sequence[float], warm: int) -> tuple[np.ndarray, np.ndarray]:
    """(err, q) from a pfd_deck run with FRACEN high: err is FB's rise less REF's at the PFD
    (the FB rise nearest the programmed one), q the charge sunk from VCTRL over one period from
    FRAC_FROM before REF's rise, for each cycle after `warm`. Raises PfdError if an edge is
    missing."""
    t = np.asarray(d["time"], float)
    lv = d["vdd"] / 2
    try:
        rr = crossings(t, d["v(ref)"], lv, "rise")
        fr = crossings(t, d["v(fb)"], lv, "rise")
    except MeasureError as exc:
        raise PfdError(f"REF or FB does not switch: {exc}") from exc
    rr, fr = rr[rr > T_QUIET], fr[fr > T_QUIET]   # not the drivers' start from rest
    if len(rr) < len(errors):
        raise PfdError(f"{len(rr)} REF edges for {len(errors)} cycles")
    i = np.asarray(d["i(vvc)"], float)
    err, q = [], []
    for k in range(warm, len(errors)):
        x = rr[k]
        near = fr[np.abs(fr - (x + errors[k])) < 0.1e-9]
        if near.size != 1:
            raise PfdError(f"cycle {k}: no single FB edge near {errors[k] * 1e12:.0f} ps")
        a = x - FRAC_FROM
        if a < t[0] or a + TREF > t[-1]:
            raise PfdError(f"cycle {k}: its period is not inside the run")
        m = (t >= a) & (t <= a + TREF)
        err.append(float(near[0] - x))
        q.append(-float(np.trapezoid(i[m], t[m])))   # i(vvc) < 0 while the pump sinks
    return np.array(err), np.array(q)


def t_off_of(err: np.ndarray, q: np.ndarray) -> float:
    """The offset: the FB lead at which the charge a cycle crosses zero (the loop's balance), by
    linear interpolation; raises PfdError unless it crosses once, upwards, inside the sweep."""
    s = np.sign(q)
    up = np.flatnonzero((s[:-1] < 0) & (s[1:] > 0))
    if up.size != 1 or np.any(s == 0) or np.any((s[:-1] > 0) & (s[1:] < 0)):
        raise PfdError("the charge a cycle does not cross zero once, upwards, over "
                       f"{err[0] * 1e12:.0f} to {err[-1] * 1e12:.0f} ps: "
                       + ", ".join(f"{x * 1e15:.2f}" for x in q) + " fC")
    k = int(up[0])
    e0 = err[k] - q[k] * (err[k + 1] - err[k]) / (q[k + 1] - q[k])
    return float(-e0)


def measure_frac(setup: Setup, log: Callable[[str], None], icp: int = ICP_CODE,
                 vc: float | None = None, ibcp: float = I_BCP) -> tuple[float, FracPump]:
    """(t_off, FracPump) at the setup's corner from one pfd_deck run with FRACEN high: the
    charge a cycle at each of FRAC_ERRORS after FRAC_WARM; t_off is where it crosses zero.
    VCTRL mid-window, or held at `vc` V; I_BCP 47 uA, or `ibcp` (a run of its own, named by
    them).
    Raises PfdError (a SimError) on a curve that does not cross zero once or a failed run."""
    errors = list(FRAC_WARM) + list(FRAC_ERRORS)
    name = "pfd_frac" if icp == ICP_CODE else f"pfd_frac_icp{icp}"
    if vc is not None:
        name += f"_vc{vc:g}"
    if ibcp != I_BCP:
        name += f"_ib{ibcp * 1e6:g}u"
    run(setup, name, pfd_deck(setup, errors, name, fracen=True, icp=icp, vc=vc, ibcp=ibcp),
        expect=["pfd_done"])
    d = read_raw(setup.workdir / name / "pfd.raw")
    d["vdd"] = corner_value("vdd")
    err, q = frac_curve(d, errors, len(FRAC_WARM))
    t_off = t_off_of(err, q)
    # the slope over the FB-leads side: the pump's current as the error moves
    m = err < 0
    slope, icpt = np.polyfit(err[m], q[m], 1)
    dev = np.max(np.abs(q[m] - (slope * err[m] + icpt))) / abs(slope)
    log(f"PFD and pump with FRACEN high at {setup.corner}, ICP code {icp}: t_off "
        f"{t_off * 1e12:.1f} ps (FB leads by this at balance); slope {slope * 1e6:.2f} uA over "
        f"the FB-leads side, within {dev * 1e12:.1f} ps of a line; charge a cycle "
        + ", ".join(f"{e * 1e12:.0f}: {x * 1e15:.2f}" for e, x in zip(err, q))
        + f" (ps: fC) (run {setup.workdir / name})")
    vc = VC_HELD * d["vdd"] / 0.7 if vc is None else vc
    return t_off, FracPump(icp, ibcp, round(vc, 4), err, q)


def main(argv=None) -> int:
    """Design work: the PFD bench at one corner; '#' lines only."""
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--frac", action="store_true", help="the charge curve with FRACEN high")
    ap.add_argument("--icp", type=int, default=ICP_CODE, help="ICP code of the --frac run")
    ap.add_argument("--vc", type=float, default=None, help="VCTRL of the --frac run (V)")
    ap.add_argument("--ibcp", type=float, default=I_BCP, help="I_BCP of the --frac run (A)")
    a = ap.parse_args(argv)
    setup = Setup.from_env(workdir=a.workdir, corner=a.corner, cells=["bora_pfd", "bora_cp"])
    say = lambda s: print("# " + s, flush=True)
    if a.frac:
        t_off, _ = measure_frac(setup, say, a.icp, a.vc, a.ibcp)
        print(f"# t_off {t_off * 1e12:.2f} ps")
        return 0
    p = measure_pfd(setup, say)
    print(f"# t_reset {p.t_reset * 1e12:.2f} ps, t_window {p.t_window * 1e12:.2f} ps")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
