"""Mismatch mode of the oscillator bench."""

from __future__ import annotations

import csv
import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from . import oscsim
from .blocks_loop import RingStep, cpu_seconds, ring_deck
from .measure import MeasureError, crossings
from .oscsim import Band
from .spice import SPICE, Setup, SimError, corner_value, read_raw, run
from .window import measure_window

SIGMA = 0.020                  # V: one sigma of each instance's threshold offset
SEEDS = tuple(range(1, 17))    # numpy default_rng seeds, one circuit each
TOPS = ("bora_vco", "bora_cp")  # one ring (stages, bias) and one pump in the product
LEVELS = ("bora_vco",)         # levels above the cells, read from spice/ (or setup.level_dir)
F_CENTER = 4.0e9               # Hz: the continuous cover is the one holding this
F_ROW = (3.5e9, 4.5e9)         # Hz: overlap counted over pairs reaching into this range


class MismatchError(SimError):
    """A netlist the transformation cannot read, or an offset the model does not take as one."""


# ------------------------------------------------------------------------------------------------
# netlist text

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s*(.*)$", re.I)
_ENDS = re.compile(r"^\.ends\b", re.I)
_INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+['\"]?([^'\"\s]+)", re.I | re.M)
_MODEL = re.compile(r"^\s*\.model\s+(\S+)\s+(\S+)(.*)$", re.I)


@dataclass
class Subckt:
    name: str
    ports: str
    body: list[str]


def logical_lines(text: str) -> list[str]:
    """The netlist's lines with continuations joined and comments dropped."""
    out: list[str] = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line)
        if line.startswith("+"):
            if not out:
                raise MismatchError("a continuation line opens the netlist")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def parse(text: str) -> tuple[list[str], dict[str, Subckt]]:
    """Returns the lines outside subcircuits and the subcircuits by lower-case name;
    raises MismatchError on nested, doubled or unclosed definitions."""
    outside: list[str] = []
    defs: dict[str, Subckt] = {}
    cur: Subckt | None = None
    for line in logical_lines(text):
        m = _SUBCKT.match(line)
        if m:
            if cur is not None:
                raise MismatchError(f".subckt {m.group(1)} inside .subckt {cur.name}")
            cur = Subckt(m.group(1), m.group(2), [])
        elif _ENDS.match(line):
            if cur is None:
                raise MismatchError(".ends with no .subckt")
            if cur.name.lower() in defs:
                raise MismatchError(f"subcircuit {cur.name} is defined twice")
            defs[cur.name.lower()] = cur
            cur = None
        else:
            (outside if cur is None else cur.body).append(line)
    if cur is not None:
        raise MismatchError(f"subcircuit {cur.name} has no .ends")
    return outside, defs


def split(line: str) -> tuple[list[str], list[str]]:
    """An element line's name, nodes and model (or subcircuit), and its name=value tokens."""
    toks = line.split()
    k = next((i for i, t in enumerate(toks) if "=" in t), len(toks))
    return toks[:k], toks[k:]


def kit_models(header: Path) -> dict[str, int]:
    """BSIM-CMG models (.model NAME bsimcmg_va) in the header and the files it includes:
    name -> type (1 NMOS, -1 PMOS). Raises MismatchError if there are none."""
    found: dict[str, int] = {}
    seen: set[Path] = set()

    def read(path: Path, depth: int) -> None:
        path = path.resolve()
        if path in seen or depth > 4:
            return
        seen.add(path)
        if not path.is_file():
            raise MismatchError(f"{path}: included file is missing")
        text = path.read_text(errors="replace")
        for line in logical_lines(text):
            m = _MODEL.match(line)
            if m and m.group(2).lower() == "bsimcmg_va":
                t = re.search(r"\btype=(-?1)\b", m.group(3).lower())
                if not t:
                    raise MismatchError(f"{path}: model {m.group(1)} gives no type")
                found[m.group(1).lower()] = int(t.group(1))
        for inc in _INCLUDE.findall(text):
            p = Path(inc)
            read(p if p.is_absolute() else path.parent / p, depth + 1)

    read(header, 0)
    if not found:
        raise MismatchError(f"no bsimcmg_va model in {header} or its includes")
    return found


def is_transistor(line: str, models: dict[str, int]) -> bool:
    """True for an N or M element line; raises MismatchError if its model is not a kit
    transistor or it already carries delvtrand."""
    if line[0] not in "NnMm":
        return False
    pos, params = split(line)
    if len(pos) < 3 or pos[-1].lower() not in models:
        raise MismatchError(f"transistor line with no kit model: {line!r}")
    if any(p.lower().startswith("delvtrand=") for p in params):
        raise MismatchError(f"transistor line already holds delvtrand: {line!r}")
    return True


def units(line: str, params: list[str]) -> tuple[int, list[str]]:
    """A transistor's unit count (m=K: K units in parallel, each its own device) and its other
    parameters. Raises MismatchError on an m that is not a whole number of at least 1."""
    rest = [p for p in params if not p.lower().startswith("m=")]
    ms = [p.split("=", 1)[1] for p in params if p.lower().startswith("m=")]
    if not ms:
        return 1, rest
    try:
        k = float(ms[-1])
    except ValueError:
        raise MismatchError(f"m is not a number: {line!r}") from None
    if len(ms) > 1 or k < 1 or k != int(k):
        raise MismatchError(f"m is not one whole number of units: {line!r}")
    return int(k), rest


@dataclass(frozen=True)
class Offset:
    path: str      # instance path of the subcircuit copy, e.g. bora_vco/x3
    cell: str      # the copy's name, e.g. bora_vco_stage__x3
    device: str
    model: str
    dvth: float    # V: threshold offset (positive: a larger |Vth|, less current)


@dataclass
class McNetlist:
    cells: str                   # every subcircuit but the levels
    levels: dict[str, str]       # level name -> its definition
    offsets: list[Offset]


def mismatch_netlist(cells: str, levels: dict[str, str], models: dict[str, int], seed: int,
                     sigma: float = SIGMA, tops: Sequence[str] = TOPS) -> McNetlist:
    """Copies of the cells and levels in which every transistor under `tops` carries its own
    threshold offset (an instance with m=K is K units, written as K instances), drawn from
    numpy's default_rng(seed) with `sigma`: a subcircuit placed more than once gets a copy for
    each place (name__path), one placed once keeps its name. Raises MismatchError on a netlist it cannot read or a cell that no top reaches."""
    outside, defs = parse(cells)
    level_defs = {}
    for name, text in levels.items():
        extra, d = parse(text)
        if set(d) != {name.lower()}:
            raise MismatchError(f"level {name}: defines {sorted(d)}")
        if extra:
            raise MismatchError(f"level {name}: lines outside its subcircuit: {extra[:2]}")
        level_defs.update(d)
    if set(defs) & set(level_defs):
        raise MismatchError(f"defined as cell and level: {sorted(set(defs) & set(level_defs))}")
    alldefs = defs | level_defs
    for line in outside:
        if line[0] in "NnMmXx":
            raise MismatchError(f"element line outside any subcircuit: {line!r}")
    paths: dict[str, list[tuple[str, ...]]] = {}

    def walk(name: str, path: tuple[str, ...]) -> None:
        if len(path) > 16:
            raise MismatchError(f"subcircuits nest too deep at {'/'.join(path)}")
        paths.setdefault(name, []).append(path)
        for line in alldefs[name].body:
            if line[0] in "Xx":
                pos, _ = split(line)
                sub = pos[-1].lower()
                if sub not in alldefs:
                    raise MismatchError(f"{name}: {pos[0]} places {pos[-1]}, which is not "
                                        "among the cells and levels")
                walk(sub, path + (pos[0].lower(),))

    for t in tops:
        if t.lower() not in alldefs:
            raise MismatchError(f"no subcircuit {t} among the cells and levels")
        walk(t.lower(), ())
    unreached = sorted(set(alldefs) - set(paths))
    if unreached:
        raise MismatchError(f"cells that no top reaches: {unreached}")

    def new_name(name: str, path: tuple[str, ...]) -> str:
        return alldefs[name].name if len(paths[name]) == 1 else (
            f"{alldefs[name].name}__{'_'.join(path)}")

    rng = np.random.default_rng(seed)
    offsets: list[Offset] = []
    out_cells: list[str] = []
    out_levels: dict[str, str] = {}

    emitted: set[str] = set()

    def emit(name: str, path: tuple[str, ...], top: str) -> None:
        sc = alldefs[name]
        nn = new_name(name, path)
        if nn.lower() in emitted:
            raise MismatchError(f"two copies would be named {nn}")
        emitted.add(nn.lower())
        where = "/".join((top,) + path)
        body = []
        for line in sc.body:
            if is_transistor(line, models):
                pos, params = split(line)
                k, rest = units(line, params)
                for j in range(k):
                    dev = pos[0] if k == 1 else f"{pos[0]}_u{j + 1}"
                    dv = float(rng.normal(0.0, sigma))
                    offsets.append(Offset(where, nn, dev, pos[-1].lower(), dv))
                    # the kit's delvtrand lowers |Vth| (check_offset): the offset enters negated
                    body.append(" ".join([dev, *pos[1:], *rest, f"delvtrand={-dv:.6g}"]))
            elif line[0] in "Xx":
                pos, params = split(line)
                child = pos[-1].lower()
                cp = path + (pos[0].lower(),)
                body.append(" ".join(pos[:-1] + [new_name(child, cp)] + params))
                emit(child, cp, top)
            else:
                body.append(line)
        text = "\n".join([f".subckt {nn} {sc.ports}".rstrip(), *body, f".ends {nn}"])
        if name in level_defs:
            out_levels[sc.name] = text
        else:
            out_cells.append(text)

    for t in tops:
        emit(t.lower(), (), alldefs[t.lower()].name)
    head = "* mismatch copies of the cells (bora/mismatch.py), seed {}, sigma {:g} V".format(
        seed, sigma)
    return McNetlist("\n".join([head, *outside, *out_cells]) + "\n",
                     {k: f"* {k}: mismatch copy (bora/mismatch.py), seed {seed}\n{v}\n"
                      for k, v in out_levels.items()}, offsets)


def level_path(setup: Setup, name: str) -> Path:
    """The level's file as setup.preamble includes it."""
    if setup.level_dir and (Path(setup.level_dir) / f"{name}.sp").is_file():
        return Path(setup.level_dir) / f"{name}.sp"
    return SPICE / f"{name}.sp"


def product(setup: Setup) -> tuple[str, dict[str, str]]:
    """The setup's cells and the levels' text, as the bench's decks would include them."""
    return setup.netlist.read_text(), {n: level_path(setup, n).read_text() for n in LEVELS}


def seed_setup(setup: Setup, models: dict[str, int], seed: int, sigma: float = SIGMA,
               text: tuple[str, dict[str, str]] | None = None) -> tuple[Setup, McNetlist]:
    """A Setup in workdir/seedNN whose cells and levels are that seed's mismatch copies of
    `text` (cells, levels; default: product(setup))."""
    cells, levels = text or product(setup)
    mc = mismatch_netlist(cells, levels, models, seed, sigma)
    wd = setup.workdir / f"seed{seed:02d}"
    (wd / "levels").mkdir(parents=True, exist_ok=True)
    (wd / "cells.spice").write_text(mc.cells)
    for name, text in mc.levels.items():
        (wd / "levels" / f"{name}.sp").write_text(text)
    with open(wd / "offsets.csv", "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["# threshold offsets of seed", seed, "sigma_v", sigma, "(bora/mismatch.py)"])
        w.writerow(["instance", "cell", "device", "model", "dvth_mv"])
        for o in mc.offsets:
            w.writerow([o.path, o.cell, o.device, o.model, f"{o.dvth * 1e3:.3f}"])
    return dataclasses.replace(setup, workdir=wd, netlist=wd / "cells.spice",
                               level_dir=wd / "levels"), mc


# ------------------------------------------------------------------------------------------------
# the kit's delvtrand on one device

CHECK_NFIN = 10
CHECK_STEP = 0.0025    # V: gate sweep step
CHECK_TOL = 0.1        # the equivalent threshold shift within 10 % of the offset given


def check_offset(setup: Setup, models: Sequence[str], kinds: dict[str, int], vdd: float,
                 temp: float, d: float = SIGMA, name: str = "offset_check") -> dict:
    """One DC run: for each model a device with delvtrand = d beside one without, gate swept
    at |Vds| = vdd. Returns model -> (least, greatest) threshold shift that the nominal
    device's curve needs to give the offset device's current, over the points from 1 uA a fin
    up to 30 mV short of full gate drive. Raises MismatchError unless every shift is within
    CHECK_TOL of -d (delvtrand lowers |Vth| by itself)."""
    lines = [f"* delvtrand check (bora/mismatch.py)", setup.preamble().rstrip(),
             f".temp {temp:g}", f"Vg g 0 0", f"Vs s 0 {vdd:.6g}", f"Bpg pg 0 V = {vdd:.6g} - v(g)"]
    vecs = []
    for k, m in enumerate(models):
        p = kinds[m] < 0
        for j, extra in enumerate(("", f" delvtrand={d:g}")):
            tag = f"{k}_{j}"
            if p:
                lines += [f"Vq{tag} q{tag} 0 0",
                          f"N{tag} q{tag} pg s s {m} l=20n nfin={CHECK_NFIN}{extra}"]
            else:
                lines += [f"Vq{tag} q{tag} 0 {vdd:.6g}",
                          f"N{tag} q{tag} g 0 0 {m} l=20n nfin={CHECK_NFIN}{extra}"]
            vecs.append(f"i(vq{tag})")
    lines += [".control", "set num_threads=1", f"dc Vg 0 {vdd:.6g} {CHECK_STEP:g}",
              f"write check.raw v(g) {' '.join(vecs)}", "echo check_done = 1", ".endc", ".end"]
    run(setup, name, "\n".join(lines) + "\n", expect=["check_done"])
    raw = read_raw(setup.workdir / name / "check.raw")
    g = raw.get("v(g)")
    if g is None:
        raise MismatchError(f"{name}: no gate sweep in check.raw")
    out = {}
    for k, m in enumerate(models):
        i0, i1 = (np.abs(raw[f"i(vq{k}_{j})"]) for j in (0, 1))
        rise = i0 >= 1e-9 * CHECK_NFIN
        ok = (i0 >= 1e-6 * CHECK_NFIN) & (g <= vdd - 0.03)
        if ok.sum() < 5 or np.any(np.diff(np.log(i0[rise])) <= 0):
            raise MismatchError(f"{name}: {m}: the nominal current does not rise with the gate")
        geq = np.interp(np.log(i1[ok]), np.log(i0[rise]), g[rise])   # where i0 equals i1
        shift = -(geq - g[ok])                           # the threshold shift that gives it
        lo, hi = float(shift.min()), float(shift.max())
        if max(abs(lo + d), abs(hi + d)) > CHECK_TOL * abs(d):
            raise MismatchError(f"{name}: {m}: delvtrand = {d * 1e3:g} mV acts as a threshold "
                                f"shift of {lo * 1e3:.2f} .. {hi * 1e3:.2f} mV, not "
                                f"{-d * 1e3:g} mV")
        out[m] = (lo, hi)
    return out


# ------------------------------------------------------------------------------------------------
# the bench

TMAX = 4e-12           # s: reads 0.05 to 0.86 % below 2 ps for 64 % of its CPU (tt, no offsets,
                       # build/k/tstep_tt)
CODE_SETTLE = 1.0e-9   # s, after a code step; band ends within 0.9 % of 3 ns and 2 ns of settling,
V_SETTLE = 0.6e-9      # s, after the VCTRL step; 2.6 % at code 1's slow end (ss, seed 7,
                       # build/k/settle_ss); within 0.35 % at tt (seed 1, build/k/settle_tt)
MEAS = 3.0             # periods at the floor: three rising edges or more, the last two read
LAST = 2               # periods read, at the step's end
FLOOR_A = 1.25         # floors of f_floor at the window's low and high ends; a seed that runs
FLOOR_B = 1.0          # slower has its short steps run again (band_points)
RERUNS = 3             # reruns of the steps that gave too few edges
MEAS_MAX = 20e-9       # s: the longest measuring part a rerun may take


PARTS = (range(0, 4), range(4, 8), range(8, 12), range(12, 16))   # a seed's band runs, in turn
FLOOR_SHARE = 0.85     # a later part's floors: this share of the frequency that the part before
                       # leads one to expect


def band_steps(a: float, b: float, vdd: float, f_floor: Callable[[int], float],
               codes: Sequence[int] = range(16), floors=None) -> list[RingStep]:
    """Each of `codes` at VCTRL = a and b, snaking (a code step leaves VCTRL where it was);
    floors(code) gives the frequencies (Hz at a, at b) whose MEAS periods each step measures,
    else FLOOR_A and FLOOR_B times f_floor."""
    steps = []
    for c in codes:
        fa, fb = floors(c) if floors else (FLOOR_A * f_floor(c), FLOOR_B * f_floor(c))
        pa, pb = 1.0 / fa, 1.0 / fb
        for k, (v, per) in enumerate(((a, pa), (b, pb)) if c % 2 == 0 else ((b, pb), (a, pa))):
            steps.append(RingStep(c, v, vdd, CODE_SETTLE if k == 0 else V_SETTLE, MEAS * per))
    return steps


def part_floors(got: dict, a: float, b: float, prev: Sequence[int],
                f_floor: Callable[[int], float]) -> Callable[[int], tuple[float, float]]:
    """floors(code) for the part after `prev` (ascending codes, measured in `got`): at each end,
    FLOOR_SHARE of the top code's frequency, carried up the codes along f_floor raised to the
    power that the part before followed, held to 0 .. 1 (a band's frequency rises with its
    code; one whose trim collapses, note "Mismatch: one offset in the core's mirror collapses
    the trim", barely rises)."""
    lo, hi = prev[0], prev[-1]
    power = {}
    for v in (a, b):
        p = (math.log(got[(hi, v)] / got[(lo, v)]) / math.log(f_floor(hi) / f_floor(lo))
             if hi > lo else 0.0)
        power[v] = min(1.0, max(0.0, p))

    def floors(c: int) -> tuple[float, float]:
        return tuple(FLOOR_SHARE * got[(hi, v)] * (f_floor(c) / f_floor(hi)) ** power[v]
                     for v in (a, b))
    return floors


def read_steps(t: np.ndarray, out: np.ndarray, steps: Sequence[RingStep]
               ) -> list[tuple[float | None, int, float | None]]:
    """Each step's frequency over its last LAST periods (None with fewer than LAST + 1 rising
    edges after its settling time), its count of edges and its last period (None with fewer
    than two)."""
    ts = oscsim.starts(steps)
    res = []
    for k, s in enumerate(steps):
        a, b = ts[k] + s.settle, ts[k + 1]
        m = (t >= a - 5 * TMAX) & (t <= b)
        try:
            e = crossings(t[m], out[m], 0.5 * s.vdd, "rise")
        except MeasureError:
            e = np.array([])
        e = e[(e >= a) & (e < b)]
        res.append((float(LAST / (e[-1] - e[-1 - LAST])) if len(e) > LAST else None, len(e),
                    float(e[-1] - e[-2]) if len(e) > 1 else None))
    return res


def ring_points(setup: Setup, name: str, steps: list[RingStep], temp: float, nodeset: str,
                log=None, hinted: bool = False) -> tuple[str, dict]:
    """Runs one ring deck; if ngspice fails it, runs it once more (name_h) with the
    `nodeset` line, at once if `hinted` (an earlier run of the seed needed it). Returns the
    run's name and its raw vectors; raises SimError."""
    deck = ring_deck(setup, steps, temp, tmax=TMAX, title=name)
    if not (hinted and nodeset):
        try:
            run(setup, name, deck, expect=["ring_done"])
            return name, read_raw(setup.workdir / name / "ring.raw")
        except SimError as exc:
            if not nodeset:
                raise
            if log:
                log(f"#   {setup.workdir.name}: {name} failed ({str(exc)[:160]}); run again "
                    "from the bias's node hints")
    if "\n.control\n" not in deck:
        raise SimError(f"{name}: the ring deck has no .control block for the node hints")
    name += "_h"
    run(setup, name, deck.replace("\n.control\n", f"\n{nodeset}\n.control\n", 1),
        expect=["ring_done"])
    return name, read_raw(setup.workdir / name / "ring.raw")


def rerun_settles(steps: Sequence[RingStep]) -> list[RingStep]:
    """The steps to run again, in their order, each settling as band_steps settles the same
    move from the step before it: CODE_SETTLE after a code step (and as the run's first),
    V_SETTLE after a VCTRL step, both after both."""
    out, prev = [], None
    for s in steps:
        if prev is None or (s.code != prev.code and s.vctrl == prev.vctrl):
            settle = CODE_SETTLE
        elif s.code == prev.code:
            settle = V_SETTLE
        else:
            settle = CODE_SETTLE + V_SETTLE
        out.append(dataclasses.replace(s, settle=settle))
        prev = s
    return out


def band_points(setup: Setup, steps: list[RingStep], temp: float, log=None, nodeset: str = "",
                name: str = "bands", hinted: bool = False) -> dict[tuple[int, float], float]:
    """Frequency at each step's (code, VCTRL), from one ring run at TMAX (ring_points); steps
    with too few edges are run again in their order (rerun_settles), with MEAS periods of 1.2 x
    the period their last two edges gave (half the floor with fewer edges), up to RERUNS times.
    Raises SimError on a failed run or a step still short of edges."""
    got: dict[tuple[int, float], float] = {}
    todo = list(steps)
    for k in range(1 + RERUNS):
        run_name, raw = ring_points(setup, name if k == 0 else f"{name}_r{k}", todo, temp,
                                    nodeset, log, hinted)
        if "time" not in raw or "v(out)" not in raw:
            raise SimError(f"{setup.workdir / run_name}: ring.raw lacks time or v(out)")
        short = []
        for s, (f, n, seen) in zip(todo, read_steps(raw["time"], raw["v(out)"], todo)):
            if f is not None:
                got[(s.code, s.vctrl)] = f
                continue
            per = 1.2 * seen if seen else 2.0 * s.meas / MEAS
            if MEAS * per > MEAS_MAX:
                raise SimError(f"{setup.workdir / run_name}: code {s.code} at VCTRL "
                               f"{s.vctrl:.3f} V: {n} rising edges in {s.meas * 1e9:.2f} ns; the "
                               "ring runs too slow to measure or not at all")
            short.append(RingStep(s.code, s.vctrl, s.vdd, 0.0, MEAS * per))
        short = rerun_settles(short)
        if not short:
            return got
        if log:
            log(f"#   {setup.workdir.name}: {len(short)} steps short of edges in {run_name} "
                "(codes " + ", ".join(f"{x.code} at {x.vctrl:.3f} V" for x in short)
                + "): run again with longer steps")
        todo = short
    raise SimError(f"{setup.workdir}: {len(todo)} steps still short of edges after {RERUNS} "
                   "reruns")


def cover(bands: Sequence[Band]) -> tuple[float, float]:
    """The continuous range that the bands cover inside the window, the one holding F_CENTER
    (oscsim.continuous_cover); where none holds it, the range nearest F_CENTER, whose cover_lo
    or cover_hi then lies beyond F_CENTER."""
    try:
        return oscsim.continuous_cover(bands, F_CENTER)
    except SimError:
        pass
    merged: list[list[float]] = []
    for lo, hi in sorted((b.f_lo, b.f_hi) for b in bands):
        if merged and lo <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], hi)
        else:
            merged.append([lo, hi])
    lo, hi = min(merged, key=lambda r: min(abs(r[0] - F_CENTER), abs(r[1] - F_CENTER)))
    return lo, hi


def overlap(bands: Sequence[Band]) -> tuple[float, int] | None:
    """oscsim.least_overlap over the pairs reaching into F_ROW: (share %, lower code), or None
    where no band reaches into F_ROW."""
    if not any(b.f_hi >= F_ROW[0] and b.f_lo <= F_ROW[1] for b in bands):
        return None
    return oscsim.least_overlap(bands, *F_ROW)


@dataclass
class SeedResult:
    seed: int
    window: object
    bands: list[Band]
    cover: tuple[float, float]
    overlap: tuple[float, int] | None
    cpu: float
    offsets: list[Offset]


def one_seed(setup: Setup, models: dict[str, int], seed: int, vdd: float, temp: float,
             fragment: str, icp_code: int, f_floor: Callable[[int], float],
             sigma: float = SIGMA, log=None, text=None, nodeset: str = "") -> SeedResult:
    """The pump's window and both ends of every band for one seed's circuit; raises SimError
    on any failed run or a band whose window's low end is not its fast end."""
    t0 = cpu_seconds()
    s, mc = seed_setup(setup, models, seed, sigma, text)
    w = measure_window(s, fragment, icp_code, name="window", temp=temp)
    f, floors, hinted = {}, None, False
    for i, part in enumerate(PARTS):
        f.update(band_points(s, band_steps(w.a, w.b, vdd, f_floor, part, floors), temp, log,
                             nodeset, f"bands_p{i}", hinted))
        floors = part_floors(f, w.a, w.b, part, f_floor)
        hinted = hinted or any(s.workdir.glob(f"bands_p{i}*_h"))
    bands = []
    for c in range(16):
        fa, fb = f[(c, w.a)], f[(c, w.b)]
        if not fa > fb:
            raise SimError(f"seed {seed}: code {c} runs at {fa / 1e9:.4f} GHz at VCTRL "
                           f"{w.a:.3f} V and {fb / 1e9:.4f} GHz at {w.b:.3f} V")
        bands.append(Band(c, np.array([w.a, w.b]), np.array([fa, fb])))
    return SeedResult(seed, w, bands, cover(bands), overlap(bands), cpu_seconds() - t0, mc.offsets)


def write_table(path: Path, results: Sequence[SeedResult]) -> None:
    """Writes every seed's window and band ends as CSV."""
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["# band ends of every seed (bora/mismatch.py)"])
        w.writerow(["seed", "window_a_v", "window_b_v", "code", "f_a_ghz", "f_b_ghz"])
        for r in results:
            for b in r.bands:
                w.writerow([r.seed, f"{r.window.a:.4f}", f"{r.window.b:.4f}", b.code,
                            f"{b.f_hi / 1e9:.5f}", f"{b.f_lo / 1e9:.5f}"])


def bias_nodeset(levels: dict[str, str], hints: dict[str, float], vdd: float) -> str:
    """A .nodeset line for the ring run's bias nets (Xosc's bias instance) from `hints`
    (net -> fraction of VDD; nets named wb_* are the window run's and left out), or ""."""
    for text in levels.values():
        _, d = parse(text)
        for sc in d.values():
            for line in sc.body:
                pos, _ = split(line)
                if line[0] in "Xx" and pos[-1].lower() == "bora_vco_bias":
                    return ".nodeset " + " ".join(
                        f"v(xosc.{pos[0].lower()}.{n})={f * vdd:.4g}"
                        for n, f in hints.items() if not n.startswith("wb_"))
    return ""


def run_bench(setup: Setup, log: Callable[[str], None], fragment: Callable[[float], str],
              icp_code: int, f_floor: Callable[[int], float], hints: dict[str, float],
              seeds: Sequence[int] = SEEDS, sigma: float = SIGMA) -> dict:
    """Every seed at the corner's temperature and supply; returns the figures cover_lo_ghz
    (greatest over the seeds), cover_hi_ghz (least) and overlap_pct (least). Raises SimError
    on any failed run."""
    vdd, temp = corner_value("vdd"), corner_value("temp")
    models = kit_models(setup.header)
    text = product(setup)
    nodeset = bias_nodeset(text[1], hints, vdd)
    used = sorted({o.model for o in mismatch_netlist(*text, models, 0, sigma).offsets})
    t0 = cpu_seconds()
    chk = check_offset(setup, used, models, vdd, temp)
    log(f"# delvtrand check (run {setup.workdir / 'offset_check'}): "
        f"delvtrand = +{SIGMA * 1e3:g} mV moves I_D as a threshold shift of " + ", ".join(
            f"{m} {lo * 1e3:.2f}..{hi * 1e3:.2f} mV" for m, (lo, hi) in chk.items())
        + "; each offset dVth is written as delvtrand = -dVth")
    log(f"# osc_mc: corner {setup.corner}, VDD {vdd:.3f} V, {temp:+g} C; threshold offset sigma "
        f"{sigma * 1e3:g} mV on every transistor instance of ring, bias and pump; seeds "
        f"{list(seeds)} (numpy default_rng); cells {setup.netlist}, levels "
        f"{', '.join(str(level_path(setup, n)) for n in LEVELS)}; run folder {setup.workdir}")
    results = []
    for sd in seeds:
        r = one_seed(setup, models, sd, vdd, temp, fragment(vdd), icp_code, f_floor, sigma,
                     log, text, nodeset)
        results.append(r)
        lo, hi = r.cover
        ov = ("none reaches into 3.5 .. 4.5 GHz" if r.overlap is None else
              f"{r.overlap[0]:.1f} % (codes {r.overlap[1]}, {r.overlap[1] + 1})")
        log(f"# seed {sd:2d}: window {r.window.a:.3f} .. {r.window.b:.3f} V; cover "
            f"{lo / 1e9:.4f} .. {hi / 1e9:.4f} GHz; least overlap {ov}; code 0 "
            f"{r.bands[0].f_lo / 1e9:.3f} .. {r.bands[0].f_hi / 1e9:.3f}, code 15 "
            f"{r.bands[15].f_lo / 1e9:.3f} .. {r.bands[15].f_hi / 1e9:.3f} GHz; CPU {r.cpu:.1f} s")
    write_table(setup.workdir / "mc_bands.csv", results)
    lo = max(results, key=lambda r: r.cover[0])
    hi = min(results, key=lambda r: r.cover[1])
    judged = [r for r in results if r.overlap is not None]
    if not judged:
        raise SimError("no seed has a band reaching into 3.5 .. 4.5 GHz: no overlap to judge")
    ov = min(judged, key=lambda r: r.overlap[0])
    none = [r.seed for r in results if r.overlap is None]
    if none:
        log(f"# overlap: seeds {none} have no band reaching into 3.5 .. 4.5 GHz, so no pair "
            "to judge; their cover misses that range (above)")
    log(f"# worst cover_lo_ghz: seed {lo.seed}, {lo.cover[0] / 1e9:.4f} GHz")
    log(f"# worst cover_hi_ghz: seed {hi.seed}, {hi.cover[1] / 1e9:.4f} GHz")
    log(f"# worst overlap_pct: seed {ov.seed}, {ov.overlap[0]:.2f} % (codes {ov.overlap[1]}, "
        f"{ov.overlap[1] + 1})")
    log(f"# osc_mc CPU time of the ngspice runs {(cpu_seconds() - t0) / 60:.2f} minutes")
    return {"cover_lo_ghz": lo.cover[0] / 1e9, "cover_hi_ghz": hi.cover[1] / 1e9,
            "overlap_pct": ov.overlap[0]}
