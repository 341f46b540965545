"""The feedback divider's speed and delay, from transistor runs of bora_div.

    python -m bora.divspeed [--corner tt] [--what fmax|at4g|delay|buf] [--workdir DIR]

Prints '#' lines. A failed run or a figure that cannot be measured raises SimError.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass

import numpy as np

from bora.measure import MeasureError, crossings
from bora.spice import Setup, SimError, corner_value, read_raw, run

NS = (14, 15, 16, 17, 18)
EDGE = 10e-12          # 0-100 % edge of the ideal clock: about a ring's output edge at 4 GHz
TMAX = 2e-12           # transient step limit (s); 1 ps gave the same bisection bracket at tt for
                       # N = 16, 17 (build/dev/div/final/fmax_tt_1ps, 2026-12-20)
CFB = 1e-15            # FB's load, standing in for the PFD's input and its wire


def pins(n: int) -> tuple[list[int], int]:
    """(P3 P2 P1 P0, EXT) for ratio n: N = 16 + P (EXT low) or 8 + P (EXT high)."""
    if 16 <= n <= 18:
        p, ext = n - 16, 0
    elif 14 <= n <= 15:
        p, ext = n - 8, 1
    else:
        raise SimError(f"N = {n} is outside the divider's range 14..18")
    return [(p >> b) & 1 for b in (3, 2, 1, 0)], ext


@dataclass
class Check:
    """How one ratio divided at one frequency."""
    n: int
    f: float
    ok: bool
    reason: str                # empty when ok
    counts: list[int]          # FB periods in input periods, over the checked window


def _deck(setup: Setup, fs: dict[int, float], t_stop: float, temp: float | None,
          edge: float, tmax: float = TMAX, stop: str | None = None) -> str:
    lines = [f"BORA divider speed: N = {', '.join(str(n) for n in fs)}",
             setup.preamble(["bora_div"]).rstrip()]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines.append("Vvdd vdd 0 {vdd}")
    save = ["v(vdd)"]
    for n, f in fs.items():
        per = 1.0 / f
        if per < 2 * edge:
            raise SimError(f"N = {n}: {f / 1e9:.4g} GHz leaves no flat top for {edge * 1e12:g} ps "
                           "edges; lower f_hi or the edge")
        pw = per / 2 - edge
        bits, ext = pins(n)
        # Each instance has its own supply source (for its power) and clock.
        lines += [f"Vdd{n} vdd{n} 0 {{vdd}}",
                  f"Vclk{n} clk{n} 0 PULSE(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {pw:.6g} {per:.6g})"]
        for name, b in zip(("p3", "p2", "p1", "p0"), bits):
            lines.append(f"V{name}_{n} {name}_{n} 0 {{{b}*vdd}}")
        lines += [f"Vext{n} ext{n} 0 {{{ext}*vdd}}",
                  f"Xdiv{n} vdd{n} 0 clk{n} p3_{n} p2_{n} p1_{n} p0_{n} ext{n} fb{n} bora_div",
                  f"Cfb{n} fb{n} 0 {CFB:g}"]
        save += [f"v(clk{n})", f"v(fb{n})", f"i(vdd{n})", f"i(vclk{n})"]
    # uic: the TSPC cells' dynamic nodes give no operating point; every node starts at 0 V and
    # the divider starts from whatever state its first clock edges leave (the check allows
    # `settle` output cycles for that).
    lines += [".control",
              stop or f"tran {tmax:g} {t_stop:.6g} 0 {tmax:g} uic",
              "write divspeed.raw " + " ".join(save),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run(setup: Setup, name: str, fs: dict[int, float], t_stop: float, temp: float | None,
         edge: float, tmax: float = TMAX, stop: str | None = None) -> dict[str, np.ndarray]:
    run(setup, name, _deck(setup, fs, t_stop, temp, edge, tmax, stop))
    log = (setup.workdir / name / "run.log").read_text()
    if temp is not None:
        m = re.search(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
        if not m or abs(float(m.group(1)) - temp) > 1e-6:
            raise SimError(f"{name}: the log does not show TEMP = {temp:g} "
                           f"({m.group(0) if m else 'no TEMP line'})")
    d = read_raw(setup.workdir / name / "divspeed.raw")
    for n in fs:
        for v in (f"v(clk{n})", f"v(fb{n})", f"i(vdd{n})", f"i(vclk{n})"):
            if v not in d:
                raise SimError(f"{name}: the raw file has no vector {v}")
    return d


def _stop(fs: dict[int, float], cycles: int, settle: int) -> float:
    return max((settle + cycles + 1) * n / f for n, f in fs.items())


def _vdd(d: dict[str, np.ndarray]) -> float:
    v = d["v(vdd)"]
    if not np.all(np.isfinite(v)) or v.max() - v.min() > 1e-6 or v.mean() <= 0:
        raise SimError("the supply vector is not a positive constant")
    return float(v.mean())


def _check(d: dict[str, np.ndarray], n: int, f: float, cycles: int, settle: int) -> Check:
    """Judges one instance of a run: after `settle` FB cycles, each of the next `cycles` FB
    periods must be N input periods (within a quarter period), each pulse above 0.8 VDD and
    below 0.2 VDD between pulses."""
    t, fb = d["time"], d[f"v(fb{n})"]
    vdd = _vdd(d)
    per = 1.0 / f
    t_start = settle * n * per
    try:
        rise = crossings(t, fb, vdd / 2, "rise")
        fall = crossings(t, fb, vdd / 2, "fall")
    except MeasureError as exc:
        return Check(n, f, False, f"FB does not switch ({exc})", [])
    rise = rise[rise >= t_start]
    if rise.size < cycles + 1:
        return Check(n, f, False, f"{rise.size} FB edges after {t_start * 1e9:.3g} ns, "
                     f"{cycles + 1} needed", [])
    rise = rise[:cycles + 1]
    x = np.diff(rise) / per
    counts = [int(round(v)) for v in x]
    if np.any(np.abs(x - np.round(x)) > 0.25):
        return Check(n, f, False, f"FB periods are not whole input periods: {np.round(x, 3)}",
                     counts)
    if any(c != n for c in counts):
        return Check(n, f, False, f"FB periods of {counts} input periods", counts)
    # full swing: each pulse's peak, and the low between one pulse's fall and the next rise
    for a, b in zip(rise[:-1], rise[1:]):
        fl = fall[(fall > a) & (fall < b)]
        if fl.size != 1:
            return Check(n, f, False, f"{fl.size} FB falls between two rises", counts)
        hi = fb[(t >= a) & (t <= fl[0])]
        lo = fb[(t >= fl[0]) & (t <= b)]
        if hi.size == 0 or hi.max() < 0.8 * vdd:
            return Check(n, f, False, "an FB pulse peaks under 0.8 VDD", counts)
        if lo.size == 0 or lo.min() > 0.2 * vdd:
            return Check(n, f, False, "FB stays above 0.2 VDD between pulses", counts)
    return Check(n, f, True, "", counts)


# A run of one ratio may stop as soon as its verdict is known (early_control): after a whole FB
# pulse past the settling that peaks under 0.8 VDD, or at the rising edge that ends the last
# checked period. The check reads nothing later, so the verdict is the full run's; ngspice's
# stops on node values leave its time points as they were (build/h_model/dev/early_tt,
# early_ss: 66 tests, the same points as the full runs up to the stop, every verdict the same).
PEAK_LOW = 0.8          # share of VDD that an FB pulse must reach (as _check)


def early_control(n: int, f: float, t_stop: float, cycles: int, settle: int, vdd: float,
                  tmax: float = TMAX) -> str:
    """The .control lines that run ratio n's transient, stopping at every FB crossing of VDD/2
    after the settling: it ends after a whole pulse that peaks under PEAK_LOW VDD, or at the
    rising edge that ends the last checked period, else at t_stop."""
    vth, t_end = 0.5 * vdd, float(f"{t_stop:.6g}")
    return "\n".join([
        f"let tend = {t_end * (1 - 1e-9):.9g}",
        f"let tstart = {settle * n / f:.9g}",
        "let nrise = 0",
        "let tr = 0",
        f"stop when v(fb{n}) > {vth:.6g}",
        f"tran {tmax:g} {t_end:.6g} 0 {tmax:g} uic",
        "let tnow = time[length(time)-1]",
        "while tnow < tend",
        "  if tnow >= tstart",
        "    let nrise = nrise + 1",
        f"    if nrise > {cycles}",
        "      break",
        "    end",
        "  end",
        "  let tr = tnow",
        "  delete all",
        f"  stop when v(fb{n}) < {vth:.6g}",
        "  resume",
        "  let tnow = time[length(time)-1]",
        "  if tnow >= tend",
        "    break",
        "  end",
        "  if nrise > 0",
        f"    meas tran pk max v(fb{n}) from=$&tr to=$&tnow",
        f"    if pk < {PEAK_LOW * vdd:.6g}",
        "      break",
        "    end",
        "  end",
        "  delete all",
        f"  stop when v(fb{n}) > {vth:.6g}",
        "  resume",
        "  let tnow = time[length(time)-1]",
        "end"])


def _low_pulse(d: dict[str, np.ndarray], n: int, f: float, cycles: int, settle: int
               ) -> Check | None:
    """A Check that fails on a whole FB pulse, among the first `cycles` after the settling,
    that peaks under PEAK_LOW VDD (the full run fails on it too); None if there is none."""
    t, fb = d["time"], d[f"v(fb{n})"]
    vdd = _vdd(d)
    try:
        rise = crossings(t, fb, vdd / 2, "rise")
        fall = crossings(t, fb, vdd / 2, "fall")
    except MeasureError:
        return None
    rise = rise[rise >= settle * n / f][:cycles]
    for k, a in enumerate(rise):
        fl = fall[fall > a]
        if fl.size == 0 or (k + 1 < rise.size and fl[0] > rise[k + 1]):
            return None
        hi = fb[(t >= a) & (t <= fl[0])]
        if hi.size and hi.max() < PEAK_LOW * vdd:
            return Check(n, f, False, "an FB pulse peaks under 0.8 VDD (the run stopped after "
                         "it)", [])
    return None


def divides(setup: Setup, ns=NS, f: float | dict = 4e9, temp: float | None = None,
            cycles: int = 4, settle: int = 3, edge: float = EDGE,
            name: str = "divides", tmax: float = TMAX, early: bool = False) -> dict[int, Check]:
    """One run: does each ratio in `ns` divide correctly at f (one frequency, or {N: f})?
    early (one ratio only): the run stops once its verdict is known (early_control); if a
    stopped run does not show it after all, it runs again to its end."""
    fs = {n: float(f[n] if isinstance(f, dict) else f) for n in ns}
    t_stop = _stop(fs, cycles, settle)
    again = ""
    if early:
        if len(fs) != 1:
            raise SimError("an early stop needs a run of one ratio")
        (n, fn), = fs.items()
        ctl = early_control(n, fn, t_stop, cycles, settle, corner_value("vdd"), tmax)
        d = _run(setup, name, fs, t_stop, temp, edge, tmax, ctl)
        if d["time"][-1] < float(f"{t_stop:.6g}") * (1 - 1e-6):
            c = _low_pulse(d, n, fn, cycles, settle)
            if c is None:
                c = _check(d, n, fn, cycles, settle)
                if not c.ok and not c.counts:       # short of edges: the stop was not a verdict
                    d = _run(setup, name, fs, t_stop, temp, edge, tmax)
                    c = _check(d, n, fn, cycles, settle)
                    again = "stopped with no verdict, run again to its end\n"
            res = {n: c}
        else:
            res = {n: _check(d, n, fn, cycles, settle)}
    else:
        d = _run(setup, name, fs, t_stop, temp, edge, tmax)
        res = {n: _check(d, n, fs[n], cycles, settle) for n in ns}
    # a record of each judgement beside the run's log
    (setup.workdir / name / "checks.txt").write_text(again + "".join(
        f"N {c.n}  f {c.f / 1e9:.4f} GHz  {'divides' if c.ok else 'FAILS'}  counts {c.counts}"
        f"{'  ' + c.reason if c.reason else ''}\n" for c in res.values()))
    return res


def max_input_freq(setup: Setup, ns=NS, temp: float | None = None, f_lo: float = 6e9,
                   f_hi: float = 40e9, steps: int = 7, cycles: int = 4, settle: int = 3,
                   edge: float = EDGE, name: str = "fmax") -> dict[int, tuple[float, float]]:
    """The highest correct input frequency of each ratio, by geometric bisection of [f_lo, f_hi]
    in `steps` runs (every ratio in each run). Returns {N: (f_pass, f_fail)}; raises SimError
    when the range does not bracket a ratio's limit or a pass lies above a failure."""
    if not 0 < f_lo < f_hi:
        raise SimError(f"f_lo = {f_lo:g} and f_hi = {f_hi:g} do not make a range")
    if steps < 1:
        raise SimError("steps must be at least 1")
    lo = {n: f_lo for n in ns}
    hi = {n: f_hi for n in ns}
    passed = {n: [] for n in ns}
    failed = {n: [] for n in ns}
    for k in range(steps):
        fs = {n: math.sqrt(lo[n] * hi[n]) for n in ns}
        res = divides(setup, ns, fs, temp, cycles, settle, edge, name=f"{name}_{k}")
        for n, c in res.items():
            if c.ok:
                lo[n] = c.f
                passed[n].append(c.f)
            else:
                hi[n] = c.f
                failed[n].append(c.f)
    out = {}
    for n in ns:
        if not passed[n]:
            raise SimError(f"N = {n}: no frequency in {f_lo / 1e9:g}..{f_hi / 1e9:g} GHz divided "
                           f"correctly in {steps} steps; lower f_lo")
        if not failed[n]:
            raise SimError(f"N = {n}: every frequency up to {f_hi / 1e9:g} GHz divided correctly "
                           f"in {steps} steps; raise f_hi")
        if max(passed[n]) > min(failed[n]):
            raise SimError(f"N = {n}: passed at {max(passed[n]) / 1e9:.4g} GHz above a failure "
                           f"at {min(failed[n]) / 1e9:.4g} GHz")
        out[n] = (max(passed[n]), min(failed[n]))
    return out


def edge_search(passes, guess: float, tol: float = 0.02, max_tests: int = 12,
                floor: float | None = None) -> tuple[float, float, list[tuple[float, bool]]]:
    """The highest frequency at which passes(f) holds, from a guess: one test at the guess,
    then steps away from it that double in log(f) (the first one 1 + tol) until the outcome
    turns, then geometric bisection until f_fail / f_pass <= 1 + tol. Returns (f_pass, f_fail,
    tests in order); the tests stay inside the bracket found, so one pass-to-fail edge near
    the guess is what it finds. With a floor (Hz), no test goes below it (a guess below it
    starts there); a failing test at the floor ends the search with (0.0, floor, tests): the
    limit lies below the floor. Raises SimError after max_tests tests."""
    if not (guess > 0 and math.isfinite(guess)) or not 0 < tol < 1 or max_tests < 2:
        raise SimError(f"edge search: guess {guess!r}, tol {tol!r}, max_tests {max_tests!r}")
    if floor is not None and not (floor > 0 and math.isfinite(floor)):
        raise SimError(f"edge search: floor {floor!r}")
    q = math.log1p(tol)
    x_floor = -math.inf if floor is None else math.log(floor)
    trail: list[tuple[float, bool]] = []

    def test(x: float) -> bool:
        if len(trail) >= max_tests:
            raise SimError(f"edge search from {guess / 1e9:.4g} GHz: no edge within "
                           f"{max_tests} tests ({_fmt(trail)})")
        ok = bool(passes(math.exp(x)))
        trail.append((math.exp(x), ok))
        return ok

    x = max(math.log(guess), x_floor)
    lo = hi = None
    if test(x):
        lo = x
    else:
        hi = x
    step, d = q, (1 if lo is not None else -1)
    while lo is None or hi is None:
        if hi is not None and x <= x_floor:
            return 0.0, math.exp(x_floor), trail      # fails at the floor
        x = max(x + d * step, x_floor)
        if test(x):
            lo = x
        else:
            hi = x
        step *= 2
    while hi - lo > q * (1 + 1e-9):
        m = 0.5 * (lo + hi)
        if test(m):
            lo = m
        else:
            hi = m
    return math.exp(lo), math.exp(hi), trail


def _fmt(trail) -> str:
    return ", ".join(f"{f / 1e9:.4g} GHz {'pass' if ok else 'fail'}" for f, ok in trail)


def highest_freq(setup: Setup, n: int, guess: float, temp: float | None = None,
                 tol: float = 0.02, max_tests: int = 12, cycles: int = 2, settle: int = 1,
                 edge: float = EDGE, tmax: float = TMAX, name: str = "fhi",
                 floor: float | None = None) -> tuple[float, float, list[tuple[float, bool]]]:
    """The highest correct input frequency of ratio n by edge_search from guess, one run a
    test (runs <name>_<k>, each stopped once its verdict is known), no test below floor (Hz).
    Returns (f_pass, f_fail, tests), f_pass 0.0 where the ratio fails at the floor; raises
    SimError as edge_search does or on a failed run."""
    k = [0]

    def passes(f: float) -> bool:
        r = divides(setup, (n,), f, temp, cycles, settle, edge, name=f"{name}_{k[0]}",
                    tmax=tmax, early=True)
        k[0] += 1
        return r[n].ok

    return edge_search(passes, guess, tol, max_tests, floor)


@dataclass
class AtFreq:
    """One ratio run at one frequency: what the loop and the model need."""
    n: int
    f: float
    counts: list[int]          # FB periods in input periods (each must be n)
    delay: float               # mean delay, CLK rising 50 % to FB rising 50 % (s)
    delay_spread: float        # its max - min over the edges (s)
    duty: float                # FB's high time over its period
    rise: float                # FB's 20-80 % rise time (s), mean
    power: float               # the divider's supply power (W), mean over the checked window
    cin: float                 # CLK's capacitance: charge given on a rising edge / VDD (F)


def at_freq(setup: Setup, ns=NS, f: float = 4e9, temp: float | None = None, cycles: int = 8,
            settle: int = 3, edge: float = EDGE, name: str = "atfreq",
            tmax: float = TMAX) -> dict[int, AtFreq]:
    """One run at f for every ratio in ns. Raises SimError if any ratio divides wrongly."""
    fs = {n: float(f) for n in ns}
    d = _run(setup, name, fs, _stop(fs, cycles, settle), temp, edge, tmax)
    t = d["time"]
    vdd = _vdd(d)
    per = 1.0 / f
    out = {}
    for n in ns:
        c = _check(d, n, f, cycles, settle)
        if not c.ok:
            raise SimError(f"{name}: N = {n} does not divide correctly at {f / 1e9:g} GHz: "
                           f"{c.reason}")
        fb = d[f"v(fb{n})"]
        t0 = settle * n * per
        try:
            rise = crossings(t, fb, vdd / 2, "rise")
            fall = crossings(t, fb, vdd / 2, "fall")
            r20 = crossings(t, fb, 0.2 * vdd, "rise")
            r80 = crossings(t, fb, 0.8 * vdd, "rise")
        except MeasureError as exc:
            raise SimError(f"{name}: N = {n}: {exc}") from exc
        rise = rise[rise >= t0][:cycles + 1]
        # the clock's rising 50 % crossings are at k*per + edge/2 (PULSE with no delay)
        lag = np.mod(rise - edge / 2, per)
        if lag.max() > 0.8 * per:
            raise SimError(f"{name}: N = {n}: the delay ({lag.max() * 1e12:.4g} ps) comes near a "
                           "whole input period and cannot be told from it at this frequency")
        highs = []
        for a, b in zip(rise[:-1], rise[1:]):
            fl = fall[(fall > a) & (fall < b)]
            highs.append(fl[0] - a)
        rt = []
        for a in rise:
            lo20 = r20[r20 <= a]
            hi80 = r80[r80 >= a]
            if lo20.size and hi80.size:
                rt.append(hi80[0] - lo20[-1])
        if not rt:
            raise SimError(f"{name}: N = {n}: no FB 20-80 % rise to measure")
        w = (t >= rise[0]) & (t <= rise[-1])
        i = -d[f"i(vdd{n})"][w]
        span = t[w][-1] - t[w][0]
        p = float(np.trapezoid(i, t[w]) / span * vdd)
        # CLK's capacitance: the charge the clock source gives while its edge rises (Miller
        # charge included), per cycle, over VDD. An ideal source driving a capacitor does no net
        # work, so power is not the measure; the ring's output stage spends cin*VDD^2*f on it.
        ramp = w & (np.mod(t, per) < edge)
        q = float(np.trapezoid(np.where(ramp, -d[f"i(vclk{n})"], 0.0)[w], t[w]))
        cin = q / (span / per) / vdd
        out[n] = AtFreq(n, f, c.counts, float(lag.mean()), float(lag.max() - lag.min()),
                        float(np.mean(highs) / (n * per)), float(np.mean(rt)), p, cin)
    return out


def delay(setup: Setup, n: int = 16, f: float = 4e9, temp: float | None = None,
          edge: float = EDGE, name: str = "delay", cycles: int = 8, settle: int = 3,
          tmax: float = TMAX) -> float:
    """The divider's delay from CLK's rising edge to FB's (50 % to 50 %) at f, in seconds."""
    return at_freq(setup, (n,), f, temp, cycles, settle, edge, name, tmax)[n].delay


@dataclass
class BufFigures:
    """The output buffer at one frequency, driven by an ideal edge, loaded by CL x cscale."""
    f: float
    rise: float                # OUT's 20-80 % rise time (s), mean
    fall: float                # OUT's 80-20 % fall time (s), mean
    delay: float               # IN rising 50 % to OUT rising 50 % (s), mean
    power: float               # supply power (W), load's charging included
    cin: float                 # IN's capacitance: charge given on a rising edge / VDD (F)


def buffer_at_freq(setup: Setup, f: float = 4e9, temp: float | None = None,
                   edge: float = EDGE, cl: float = 20e-15, cycles: int = 20,
                   name: str = "buf") -> BufFigures:
    """One run of bora_buf (the Setup's cells must include it) at f, IN from an ideal clock with
    `edge` linear edges, OUT loaded by cl x cscale (the clock tree's input). Figures over
    `cycles` periods after two."""
    per = 1.0 / f
    lines = ["BORA output buffer", setup.preamble().rstrip()]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += ["Vvdd vdd 0 {vdd}",
              f"Vin in 0 PULSE(0 {{vdd}} 0 {edge:.6g} {edge:.6g} {per / 2 - edge:.6g} {per:.6g})",
              "Xbuf vdd 0 in vdd vdd out bora_buf",
              f"Cl out 0 {{{cl:g}*cscale}}",
              ".control",
              # uic, as for the divider: ngspice's first operating point of this deck needs gmin
              # stepping, which logs a singular matrix that the runner rightly treats as fatal
              f"tran {TMAX:g} {(cycles + 2.5) * per:.6g} 0 {TMAX:g} uic",
              "write buf.raw v(vdd) v(in) v(out) i(vvdd) i(vin)",
              ".endc", ".end"]
    run(setup, name, "\n".join(lines) + "\n")
    log = (setup.workdir / name / "run.log").read_text()
    if temp is not None:
        m = re.search(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
        if not m or abs(float(m.group(1)) - temp) > 1e-6:
            raise SimError(f"{name}: the log does not show TEMP = {temp:g}")
    d = read_raw(setup.workdir / name / "buf.raw")
    t, v = d["time"], d["v(out)"]
    vdd = _vdd(d)
    t0, t1 = 2 * per, (cycles + 2) * per
    try:
        r50 = crossings(t, v, vdd / 2, "rise")
        r20 = crossings(t, v, 0.2 * vdd, "rise")
        r80 = crossings(t, v, 0.8 * vdd, "rise")
        f80 = crossings(t, v, 0.8 * vdd, "fall")
        f20 = crossings(t, v, 0.2 * vdd, "fall")
    except MeasureError as exc:
        raise SimError(f"{name}: OUT does not switch fully: {exc}") from exc
    sel = lambda x: x[(x >= t0) & (x < t1)]
    r50, r20, r80, f80, f20 = map(sel, (r50, r20, r80, f80, f20))
    if not (r50.size == r20.size == r80.size == f80.size == f20.size == cycles):
        raise SimError(f"{name}: OUT gave {r50.size} rises and {f20.size} falls in {cycles} "
                       "periods")
    w = (t >= t0) & (t <= t1)
    p = float(np.trapezoid(-d["i(vvdd)"][w], t[w]) / (t1 - t0) * vdd)
    ramp = w & (np.mod(t, per) < edge)
    q = float(np.trapezoid(np.where(ramp, -d["i(vin)"], 0.0)[w], t[w]))
    return BufFigures(f, float(np.mean(r80 - r20)), float(np.mean(f20 - f80)),
                      float(np.mean(np.mod(r50 - edge / 2, per))), p, q / cycles / vdd)


def main(argv=None) -> None:
    """Command line for design work: prints '#' lines, no figures for signoff."""
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--n", type=int, nargs="*", default=list(NS))
    ap.add_argument("--f-lo", type=float, default=6e9)
    ap.add_argument("--f-hi", type=float, default=40e9)
    ap.add_argument("--steps", type=int, default=7)
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--what", choices=("fmax", "at4g", "delay", "buf"), default="fmax")
    a = ap.parse_args(argv)
    setup = Setup.from_env(workdir=a.workdir, corner=a.corner, cells=["bora_div23", "bora_div23h", "bora_divlat", "bora_buf"])
    if a.what == "buf":
        b = buffer_at_freq(setup, 4e9, a.temp)
        print(f"# buffer at 4 GHz: rise {b.rise * 1e12:.2f} ps, fall {b.fall * 1e12:.2f} ps "
              f"(20-80 %), delay {b.delay * 1e12:.2f} ps, power {b.power * 1e6:.1f} uW, "
              f"IN {b.cin * 1e15:.2f} fF")
    elif a.what == "delay":
        for n in a.n:
            print(f"# N {n}: delay at 4 GHz {delay(setup, n, 4e9, a.temp) * 1e12:.2f} ps")
    elif a.what == "fmax":
        res = max_input_freq(setup, a.n, a.temp, a.f_lo, a.f_hi, a.steps)
        for n, (fp, ff) in res.items():
            print(f"# N {n}: divides at {fp / 1e9:.3f} GHz, fails at {ff / 1e9:.3f} GHz")
    else:
        res = at_freq(setup, a.n, 4e9, a.temp)
        for n, r in res.items():
            print(f"# N {n}: periods {r.counts}, delay {r.delay * 1e12:.2f} ps "
                  f"(spread {r.delay_spread * 1e12:.2f} ps), duty {r.duty * 100:.2f} %, "
                  f"rise {r.rise * 1e12:.2f} ps, power {r.power * 1e6:.2f} uW, "
                  f"CLK {r.cin * 1e15:.3f} fF")


if __name__ == "__main__":
    main()
