"""The feedback divider's count under a changing modulus, from transistor runs of bora_div.

    python -m bora.divfrac [--corner tt] [--temp 25] [--f 4e9] [--tcq 125e-12] [--seq 16,15,16]

One run: bora_div clocked through a clock driver of the kit's transistors, FB loaded as in the loop
(the PFD's input and a wire), P3..P0 and EXT from a registered source that FB clocks (an XSPICE
state machine: each FB rise steps it to the next N of the sequence, its outputs change a set
clock-to-q after FB's 50 % rise, 20 ps edges). Each FB period is counted in CLK cycles and set
beside the N that the source registered `latency` FB rises before it.
"""

from __future__ import annotations

import random
import re
from dataclasses import dataclass, field

import numpy as np

from bora.measure import MeasureError, crossings
from bora.pfd import clock_driver
from bora.spice import Setup, SimError, read_raw, run

N_MIN, N_MAX = 11, 22
SRC_EDGE = 20e-12       # P and EXT edges (0-100 %), about a flip-flop's output into a short wire
CLK_EDGE = 20e-12       # the ideal source's edges ahead of the clock driver
TMAX = 2e-12            # largest step, as the divider's speed runs
SETTLE = 4              # FB periods at the sequence's first N before the checked part
CELLS = ["bora_pfd", "bora_div23", "bora_div23h", "bora_divlat"]


def pins(n: int) -> tuple[int, int, int, int, int]:
    """(P3, P2, P1, P0, EXT) for N(k): N < 16 gives EXT high and P = N - 8, else EXT low and
    P = N - 16 (the logic's decode)."""
    if not N_MIN <= n <= N_MAX:
        raise SimError(f"N = {n} is outside {N_MIN}..{N_MAX}")
    p, ext = (n - 8, 1) if n < 16 else (n - 16, 0)
    return (p >> 3) & 1, (p >> 2) & 1, (p >> 1) & 1, p & 1, ext


@dataclass
class Coverage:
    """What a checked sequence exercises."""
    ns: set = field(default_factory=set)                 # every N met
    moves: set = field(default_factory=set)              # (EXT before, EXT after, late edge)
    ext_runs: set = field(default_factory=set)           # lengths of EXT runs between
                                                         # four-cell cycles
    missing: list = field(default_factory=list)


def coverage(seq: list[int], late: list[bool]) -> Coverage:
    """Coverage of seq, whose change into seq[i] comes at the late edge where late[i]: every N of
    11..22; the four moves between EXT high (N < 16) and low, each at the early and at the late
    edge; P changing inside each mode; and EXT runs of one, two and three cycles (odd and even),
    each between four-cell cycles."""
    c = Coverage()
    c.ns = set(seq)
    ext = [n < 16 for n in seq]
    same_p = {True: False, False: False}
    for i in range(1, len(seq)):
        c.moves.add((ext[i - 1], ext[i], bool(late[i])))
        if ext[i - 1] == ext[i] and seq[i - 1] != seq[i]:
            same_p[ext[i]] = True
    run_len, seen_four = 0, False
    for e in ext:
        if e:
            run_len += 1
        else:
            if run_len and seen_four:
                c.ext_runs.add(run_len)
            run_len, seen_four = 0, True
    for n in range(N_MIN, N_MAX + 1):
        if n not in c.ns:
            c.missing.append(f"N = {n}")
    for ea in (True, False):
        for eb in (True, False):
            for lt in (False, True):
                if (ea, eb, lt) not in c.moves:
                    c.missing.append("EXT " + " to ".join("high" if x else "low" for x in (ea, eb))
                                     + (" at the late edge" if lt else " at the early edge"))
    for e, ok in same_p.items():
        if not ok:
            c.missing.append(f"P changing with EXT {'high' if e else 'low'}")
    for r in (1, 2, 3):
        if r not in c.ext_runs:
            c.missing.append(f"an EXT run of {r} between four-cell cycles")
    return c


# The modes of a checked sequence (E: EXT high, N = 11..15; F: four cells, N = 16..22): EXT runs
# of one, two and three cycles between four-cell cycles, and every move between the modes at
# both parities, so that with the changes at the early and the late edge in turn each move comes
# at both
MODES = "FEFEEFEEEFFFF"


def sequence(seed: int, modes: str = MODES) -> list[int]:
    """N(k) for the modes: a seeded shuffle of 16..22 over the F places and of 11..15 over the E
    places (extra places draw again from the mode's range)."""
    rng = random.Random(seed)
    pools = {"F": list(range(16, 23)), "E": list(range(11, 16))}
    for v in pools.values():
        rng.shuffle(v)
    out = []
    for m in modes:
        pool = pools[m]
        out.append(pool.pop() if pool else rng.randint(*((16, 22) if m == "F" else (11, 15))))
    return out


def _bits(n: int) -> int:
    p3, p2, p1, p0, ext = pins(n)
    return (p3 << 4) | (p2 << 3) | (p1 << 2) | (p0 << 1) | ext


def split(seq: list[int], late: list[bool]) -> tuple[list[int], list[int]]:
    """The words of the two state machines whose bitwise XOR drives P3..P0, EXT: machine A
    changes at the early edge after each FB rise, machine B at the late. late[r] says at which
    edge the change after FB rise r (to seq[r + 1]) comes; the other machine keeps its word, so
    that the XOR moves once, at that edge."""
    v = [_bits(n) for n in seq]
    a, b = [v[0]], [0]
    for r in range(1, len(seq)):
        if late[r - 1]:
            a.append(a[-1])
            b.append(a[-1] ^ v[r])
        else:
            a.append(v[r] ^ b[-1])
            b.append(b[-1])
    return a, b


def state_file(words: list[int], title: str) -> str:
    """A state table: state k drives the word words[k] on P3 P2 P1 P0 EXT; each clock steps to
    k + 1, the last state holds."""
    lines = [f"* {title}", "* state  P3 P2 P1 P0 EXT   input -> next"]
    for k, w in enumerate(words):
        nxt = min(k + 1, len(words) - 1)
        bits = " ".join(f"{(w >> s) & 1}s" for s in (4, 3, 2, 1, 0))
        lines.append(f"{k} {bits} 0 -> {nxt}")
        lines.append(f"{' ' * len(str(k))} {' ' * len(bits)} 1 -> {nxt}")
    return "\n".join(lines) + "\n"


SAVE_NODES = ("clk", "fb", "p0", "p1", "p2", "ext")
GATE_DELAY = 1e-13      # the XSPICE bridges' and gates' own delays (s)


def deck(setup: Setup, seq: list[int], f: float, temp: float | None,
         tcq: tuple[float, float], probes: tuple[str, ...] = (), tmax: float = TMAX) -> str:
    """The run's deck; it reads seqa.state and seqb.state (split, state_file) from its own
    folder. tcq: the early and late clock-to-q (FB's 50 % rise to the source edge's 50 %)."""
    early, late = tcq
    if early < SRC_EDGE / 2 + 3 * GATE_DELAY or late < early:
        raise SimError(f"clock-to-q {early * 1e12:.4g}, {late * 1e12:.4g} ps: each must exceed "
                       "the source's half edge, the late one not under the early")
    per = 1.0 / f
    # from rest the first FB rise comes 2 to 23 CLK cycles in (build/win/tt_125/win_0: 22.3 at
    # N = 16), and the period from rise k counts seq[k] (latency 1): the last checked period
    # ends by sum(seq) + seq[0] + N_MAX cycles
    t_stop = (sum(seq) + seq[0] + N_MAX + 4) * per
    lines = [f"BORA divider under a changing modulus: {len(seq)} FB periods at "
             f"{f / 1e9:.4g} GHz, P and EXT {early * 1e12:.4g} or {late * 1e12:.4g} ps after FB",
             setup.preamble(["bora_div"]).rstrip()]
    if temp is not None:
        lines.append(f".temp {temp:g}")
    lines += ["Vvdd vdd 0 {vdd}",
              f"Vck ck0 0 PULSE(0 {{vdd}} 0 {CLK_EDGE:.6g} {CLK_EDGE:.6g} "
              f"{per / 2 - CLK_EDGE:.6g} {per:.6g})",
              "* the ring's output, through a clock tree's last stages (two inverters)",
              clock_driver("ck", "ck0", "clk"),
              "Xdiv vdd 0 clk p3 p2 p1 p0 ext fb bora_div",
              "* FB's load in the loop: the PFD's FB input (REF held low), and a wire",
              "Xpfd vdd 0 0 fb 0 up dn ofs lkw bora_pfd",
              "Cw_fb fb 0 {cwire*cscale}",
              "* the logic's registered P and EXT: two state machines that FB clocks, one moving",
              "* at the early clock-to-q and one at the late; their XOR moves once after each",
              "* FB rise, at the edge that the sequence names",
              "Afb [fb] [fbd] adc_fb",
              "Azero [0] [zd] adc_fb",
              "Aseqa [zd] fbd zd [a3 a2 a1 a0 ae] seqa",
              "Aseqb [zd] fbd zd [b3 b2 b1 b0 be] seqb",
              "Ax3 [a3 b3] d3 xor", "Ax2 [a2 b2] d2 xor", "Ax1 [a1 b1] d1 xor",
              "Ax0 [a0 b0] d0 xor", "Axe [ae be] de xor",
              "Adac [d3 d2 d1 d0 de] [p3s p2s p1s p0s exts] dac_src",
              "* each through 100 ohm, as the logic's outputs in the loop bench",
              "Rp3 p3s p3 100", "Rp2 p2s p2 100", "Rp1 p1s p1 100", "Rp0 p0s p0 100",
              "Rext exts ext 100",
              f".model adc_fb adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} "
              f"rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})",
              f".model xor d_xor(rise_delay={GATE_DELAY:g} fall_delay={GATE_DELAY:g})"]
    for nm, t in (("seqa", early), ("seqb", late)):
        lines.append(f".model {nm} d_state(clk_delay={t - SRC_EDGE / 2 - 2 * GATE_DELAY:.6g} "
                     f"reset_delay=1e-12 state_file=\"{nm}.state\" reset_state=0)")
    lines.append(f".model dac_src dac_bridge(out_low=0 out_high={{vdd}} t_rise={SRC_EDGE:g} "
                 f"t_fall={SRC_EDGE:g})")
    save = ["v(vdd)"] + [f"v({n})" for n in SAVE_NODES] + [f"v({p})" for p in probes]
    lines += [".control",
              f"tran {min(tmax, TMAX):g} {t_stop:.6g} 0 {tmax:g} uic",
              "write divfrac.raw " + " ".join(save),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class SeqResult:
    """One run's FB periods against the sequence."""
    counts: list[int]          # CLK cycles in each FB period after the settling
    expected: list[int]        # the N that each should be
    bad: list[int]             # indices (into counts) of miscounted or misshapen periods
    reasons: list[str]
    rises: np.ndarray          # FB rises (s)


def check(d: dict, seq: list[int], settle: int, latency: int) -> SeqResult:
    """Counts CLK rises in each FB period. The source steps at each FB rise: after FB rise r it
    holds seq[r + 1], which should set the period from FB rise r + latency to the next. Checked:
    the periods from FB rise `settle` on whose N is in the sequence. A period also fails if its
    FB pulse peaks under 0.8 VDD or FB stays above 0.2 VDD before the next rise, and each period
    that no FB rise ends before the run's end (FB stopped) counts as miscounted."""
    t, fb, ck = d["time"], d["v(fb)"], d["v(clk)"]
    vdd = float(np.mean(d["v(vdd)"]))
    try:
        crise = crossings(t, ck, vdd / 2, "rise")
    except MeasureError as exc:
        raise SimError(f"CLK does not switch: {exc}") from exc
    try:
        rise = crossings(t, fb, vdd / 2, "rise")
        fall = crossings(t, fb, vdd / 2, "fall")
    except MeasureError:
        rise = fall = np.array([])
    counts, expected, bad, reasons = [], [], [], []
    last = len(seq) - 2 + latency              # the last period whose N is in the sequence
    for j in range(settle, last + 1):
        n = seq[j - latency + 1]
        if j + 1 >= rise.size:
            counts.append(-1)
            expected.append(n)
            bad.append(len(counts) - 1)
            reasons.append(f"period from FB rise {j} (N {n}): no FB rise ends it (FB stopped)")
            continue
        a, b = rise[j], rise[j + 1]
        c = int(np.count_nonzero((crise > a) & (crise <= b)))
        counts.append(c)
        expected.append(n)
        why = []
        if c != n:
            why.append(f"counts {c}, not {n}")
        fl = fall[(fall > a) & (fall < b)]
        if fl.size != 1:
            why.append(f"{fl.size} FB falls in the period")
        else:
            hi = fb[(t >= a) & (t <= fl[0])]
            lo = fb[(t >= fl[0]) & (t <= b)]
            if hi.size and hi.max() < 0.8 * vdd:
                why.append("FB pulse under 0.8 VDD")
            if lo.size and lo.min() > 0.2 * vdd:
                why.append("FB above 0.2 VDD between pulses")
        if why:
            bad.append(len(counts) - 1)
            reasons.append(f"period from FB rise {j} (N {n}): " + ", ".join(why))
    return SeqResult(counts, expected, bad, reasons, rise)


def run_seq(setup: Setup, name: str, seq: list[int], f: float, temp: float | None,
            tcq: tuple[float, float], late: list[bool], latency: int, settle: int = SETTLE,
            probes: tuple[str, ...] = (), tmax: float = TMAX) -> SeqResult:
    """One run of seq (its first `settle` + 1 entries settle the divider), the change after FB
    rise r at the late clock-to-q where late[r], else at the early; raises SimError on a failed
    run, a missing vector or a sequence whose checked part is not reached."""
    d = setup.workdir / name
    d.mkdir(parents=True, exist_ok=True)
    if len(late) < len(seq) - 1:
        raise SimError(f"{name}: {len(late)} edges for {len(seq) - 1} changes")
    a, b = split(seq, late)
    (d / "seqa.state").write_text(state_file(a, "BORA divider bench: machine A (early edge)"))
    (d / "seqb.state").write_text(state_file(b, "BORA divider bench: machine B (late edge)"))
    run(setup, name, deck(setup, seq, f, temp, tcq, probes, tmax))
    log = (d / "run.log").read_text()
    if temp is not None:
        m = re.search(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
        if not m or abs(float(m.group(1)) - temp) > 1e-6:
            raise SimError(f"{name}: the log does not show TEMP = {temp:g}")
    raw = read_raw(d / "divfrac.raw")
    for v in ["v(vdd)"] + [f"v({n})" for n in SAVE_NODES]:
        if v not in raw:
            raise SimError(f"{name}: the raw file has no vector {v}")
    res = check(raw, seq, settle, latency)
    (d / "checks.txt").write_text(
        f"latency {latency}, clock-to-q {tcq[0] * 1e12:.4g} and {tcq[1] * 1e12:.4g} ps, "
        f"{f / 1e9:.4g} GHz\nlate edges {''.join('L' if x else 'E' for x in late)}\n"
        f"expected {res.expected}\ncounts   {res.counts}\n"
        + "".join(r + "\n" for r in res.reasons))
    return res


# The window's late edge is set by the shortest FB period in which a change lands: every change
# of this sequence after its settling follows an N = 11 period, into each mode
WINDOW_SEQ = [16, 16, 16, 11, 16, 11, 15, 11, 22, 11, 12, 11, 20, 16]
EARLIEST = SRC_EDGE / 2 + 1e-12     # the earliest change the source gives after FB's rise


def window(setup: Setup, f: float, temp: float, lo: float = 7.0, hi: float = 9.0,
           steps: int = 5, name: str = "win", tmax: float = TMAX, on_line=print
           ) -> tuple[float, float, bool, list[tuple[float, int]]]:
    """The update window's late edge at f and temp, in VCO periods after FB's rise, by bisection
    of [lo, hi] in `steps` runs of WINDOW_SEQ with every change at the tested delay; first a run
    with the changes at EARLIEST and lo in turn, which must count right. Returns (last passing,
    first failing, whether the first run passed, [(delay in periods, miscounted)])."""
    per = 1.0 / f
    settle = 2
    first = run_seq(setup, f"{name}_0", WINDOW_SEQ, f, temp, (EARLIEST, lo * per),
                    [k % 2 == 1 for k in range(len(WINDOW_SEQ))], 1, settle, tmax=tmax)
    ok0 = not first.bad
    on_line(f"# {temp:+.0f} C, {f / 1e9:.3f} GHz: changes at {EARLIEST * 1e12:.0f} ps and "
            f"{lo:.3f} VCO periods in turn: {len(first.bad)} miscounted")
    trail = []
    for k in range(steps):
        mid = 0.5 * (lo + hi)
        r = run_seq(setup, f"{name}_{k + 1}", WINDOW_SEQ, f, temp, (mid * per, mid * per),
                    [False] * len(WINDOW_SEQ), 1, settle, tmax=tmax)
        trail.append((mid, len(r.bad)))
        on_line(f"# {temp:+.0f} C: every change at {mid:.3f} VCO periods "
                f"({mid * per * 1e12:.0f} ps): {len(r.bad)} miscounted")
        if r.bad:
            hi = mid
        else:
            lo = mid
    return lo, hi, ok0, trail


def main(argv=None) -> None:
    """Command line for design work: one run, '#' lines."""
    import argparse
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--temp", type=float, default=None)
    ap.add_argument("--f", type=float, default=4e9)
    ap.add_argument("--tcq", type=float, default=125e-12)
    ap.add_argument("--late", type=float, default=None, help="late clock-to-q; with it the "
                    "changes alternate early and late")
    ap.add_argument("--latency", type=int, default=1)
    ap.add_argument("--seq", default="16,16,16,16,16,15,16,15,15,16")
    ap.add_argument("--probes", default="")
    ap.add_argument("--tmax", type=float, default=TMAX)
    ap.add_argument("--settle", type=int, default=SETTLE)
    ap.add_argument("--level-dir", default=None)
    ap.add_argument("--cells", default=",".join(CELLS))
    ap.add_argument("--workdir", required=True)
    ap.add_argument("--name", default="seq")
    ap.add_argument("--window", action="store_true", help="bisect the late edge instead")
    a = ap.parse_args(argv)
    setup = Setup.from_env(workdir=a.workdir, corner=a.corner, cells=a.cells.split(","),
                           level_dir=a.level_dir)
    if a.window:
        lo, hi, ok0, _ = window(setup, a.f, a.temp, tmax=a.tmax)
        per = 1.0 / a.f
        print(f"# window: passes to {lo:.3f} VCO periods ({lo * per * 1e12:.0f} ps), fails at "
              f"{hi:.3f} ({hi * per * 1e12:.0f} ps) after FB's rise; early run "
              + ("passed" if ok0 else "FAILED"))
        return
    seq = [int(x) for x in a.seq.split(",")]
    probes = tuple(p for p in a.probes.split(",") if p)
    if a.late is None:
        tcq, late = (a.tcq, a.tcq), [False] * len(seq)
    else:
        tcq, late = (a.tcq, a.late), [k % 2 == 1 for k in range(len(seq))]
    r = run_seq(setup, a.name, seq, a.f, a.temp, tcq, late, a.latency, settle=a.settle,
                probes=probes, tmax=a.tmax)
    print(f"# expected {r.expected}")
    print(f"# counts   {r.counts}")
    for x in r.reasons:
        print("# " + x)
    print(f"# miscounted {len(r.bad)}")


if __name__ == "__main__":
    main()
