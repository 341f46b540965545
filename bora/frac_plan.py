"""The fractional band plan: the targets at which the band search and its band are judged.

A target is N + FRAC/2^16 in 14.0..18.0. The search counts at the target (the modulator runs
from SEARCH on), so the code it keeps is a step function of the target, which changes only where
one code's count at VPRE, floor(W f_vpre / (ratio fref)), changes: at ratio = W f_vpre / (k fref)
for an integer k. Inside a run of targets that keep one code, the margin of that code's band,
min(f_a - f, f - f_b) / f, is least at the run's ends, and so are the loop's figures, which move
with the lock point's VCTRL along the band: the switch targets, the last and first targets
either side of a change of code, which no fixed grid hits (the architecture, "Fractional-N
mode", "Search"). Each search point is judged at its switch targets and at a grid every
62.5 MHz from 3.5 to 4.5 GHz (frac_grid), each target at every code that either count reading
can keep (bora.search.search_all); a switch target is one where that set of codes changes.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

from . import search as band_search
from .search import FRAC_BITS, FRAC_ONE, FREF

RATIO_LO, RATIO_HI = 14, 18     # the fractional targets' ratios, both included
GRID_STEP = 62.5e6              # Hz, the grid's step (one count of W = 64 at 4 GHz)


class PlanError(ValueError):
    """A band plan was asked of input it cannot use."""


@dataclass(frozen=True, order=True)
class Target:
    """N + FRAC / 2^16, held as units = N 2^16 + FRAC."""
    units: int

    @property
    def n(self) -> int:
        return self.units >> FRAC_BITS

    @property
    def frac(self) -> int:
        return self.units & (FRAC_ONE - 1)

    @property
    def ratio(self) -> float:
        return self.units / FRAC_ONE

    def freq(self, fref: float = FREF) -> float:
        """Hz: the output at this target, ratio x fref."""
        return self.units * fref / FRAC_ONE

    def __str__(self) -> str:
        return f"{self.ratio:.6f} (N {self.n}, FRAC 0x{self.frac:04X})"


def target(n: int, frac: int = 0) -> Target:
    return Target(int(n) * FRAC_ONE + int(frac))


LO, HI = target(RATIO_LO), target(RATIO_HI)


def grid(fref: float = FREF, step: float = GRID_STEP) -> list[Target]:
    """The grid: every `step` from 14 fref to 18 fref, each an exact target; raises PlanError
    where a step is not a whole number of FRAC's units."""
    u = step / fref * FRAC_ONE
    if not (u >= 1 and abs(u - round(u)) < 1e-9):
        raise PlanError(f"a {step:g} Hz step at fref {fref:g} Hz is {u:g} FRAC units")
    return [Target(x) for x in range(LO.units, HI.units + 1, int(round(u)))]


def frac_grid(fref: float = FREF, step: float = GRID_STEP) -> list[Target]:
    """The grid as the fractional mode meets it: N = 14 to 18 (FRAC = 0, integer mode, which
    the integer rows judge) taken one FRAC unit inside, 14 + 1/2^16 up to 17 + 0xFFFF/2^16."""
    out = []
    for t in grid(fref, step):
        if t.frac == 0:
            t = Target(t.units - 1) if t == HI else Target(t.units + 1)
        out.append(t)
    return out


class _Missing(Exception):
    pass


@dataclass
class Judged:
    """A target with a code that the search can keep there and where it was found."""
    target: Target
    code: int
    trail: list                  # (code, count) in the order counted
    kind: str                    # 'grid' or 'switch'


def _search_at(f_vpre: Mapping[int, float], t: Target, w: int, fref: float, missing: set):
    def f_at(c: int) -> float:
        if c not in f_vpre:
            missing.add(c)
            raise _Missing
        return f_vpre[c]

    try:
        return band_search.search_all(f_at, t.n, band_search.frac_window(w), fref, t.frac)
    except _Missing:
        return None


def breakpoints(f_vpre: Mapping[int, float], w: int, fref: float = FREF) -> list[float]:
    """Ratios in 14..18 at which some code's count over w cycles at VPRE changes:
    w f_vpre / (k fref)."""
    out = []
    for c, f in f_vpre.items():
        x = w * f / fref                        # ratio x count
        for k in range(max(1, math.ceil(x / RATIO_HI)), math.floor(x / RATIO_LO) + 1):
            r = x / k
            if RATIO_LO <= r <= RATIO_HI:
                out.append(r)
    return sorted(out)


def plan(f_vpre: Mapping[int, float], w: int, fref: float = FREF
         ) -> tuple[list[Judged], set[int]]:
    """The targets at which one search point is judged: frac_grid, and the switch targets (each
    pair of adjacent targets, one FRAC unit apart, at which the kept code differs), w the
    package's W (the search counts over bora.search.frac_window(w)). Returns them
    in rising order, one entry for each code that a search can keep there (either reading at
    each count), and the codes the search asked for and f_vpre lacks (a target whose search
    stopped on one is left out; measure the codes and plan again)."""
    if w < 1:
        raise PlanError(f"count window {w!r}")
    missing: set[int] = set()
    memo: dict[int, tuple | None] = {}

    def at(u: int):
        if u not in memo:
            memo[u] = _search_at(f_vpre, Target(u), w, fref, missing)
        return memo[u]

    out: dict[tuple[int, int], Judged] = {}
    for t in frac_grid(fref):
        got = at(t.units)
        for code, trail in (got or {}).items():
            out[(t.units, code)] = Judged(t, code, trail, "grid")
    for r in breakpoints(f_vpre, band_search.frac_window(w), fref):
        u0 = math.floor(r * FRAC_ONE)
        # the count's step lies between u0 and u0 + 1; a unit either side takes up rounding
        us = [u for u in range(u0 - 1, u0 + 3)
              if LO.units < u < HI.units and u & (FRAC_ONE - 1)]
        for a, b in zip(us[:-1], us[1:]):
            ga, gb = at(a), at(b)
            if ga is None or gb is None or set(ga) == set(gb):
                continue
            for u, g in ((a, ga), (b, gb)):
                for code, trail in g.items():
                    if (u, code) not in out:
                        out[(u, code)] = Judged(Target(u), code, trail, "switch")
                    elif out[(u, code)].kind == "grid":
                        out[(u, code)].kind = "grid, switch"
    return [out[k] for k in sorted(out)], missing


@dataclass
class FracHoldCase:
    target: Target
    kind: str
    search: tuple[float, float]    # (temp, vdd) where the search ran
    code: int
    hold: tuple[float, float]      # (temp, vdd) where the code is held
    margin: float                  # %: 100 min(f_a - f, f - f_b) / f
    f_a: float                     # Hz, the band's fastest in the window there
    f_b: float                     # Hz, its slowest
    freq: float                    # Hz, the target

    @property
    def end(self) -> str:
        return "fast" if self.f_a - self.freq < self.freq - self.f_b else "slow"


@dataclass
class FracHoldResult:
    worst: FracHoldCase
    grid_worst: FracHoldCase       # the least over the grid's targets alone
    by_search: dict                # search key -> its least-margin case
    targets: int                   # (search point, target) pairs judged
    switches: int                  # of which switch targets
    w: int


def frac_codes_needed(points: Sequence, w: int, fref: float = FREF) -> tuple[dict, dict]:
    """As bora.oscsim.codes_needed over the fractional targets: (temp, vdd) -> codes that a
    search asks for and the point lacks (f_vpre), and codes that a hold needs (f_a, f_b)."""
    for_search: dict = {}
    for_hold: dict = {}
    for s in points:
        judged, missing = plan(s.f_vpre, w, fref)
        if missing:
            for_search.setdefault(s.key, set()).update(missing)
        for c in {j.code for j in judged}:
            for h in points:
                if c not in h.f_a:
                    for_hold.setdefault(h.key, set()).add(c)
    return for_search, for_hold


def frac_temp_hold(points: Sequence, w: int, fref: float = FREF) -> FracHoldResult:
    """temp_hold over the fractional targets: at each search point (a bora.oscsim.HoldPoint),
    each target of its plan (grid and switch targets), the code the search keeps, held at every
    point; the margin 100 min(f_a - f, f - f_b) / f, f the target's frequency. Raises PlanError
    if a point lacks a code that a search or a hold needs (frac_codes_needed says which)."""
    pts = list(points)
    if not pts:
        raise PlanError("frac_temp_hold: no points")
    fs, fh = frac_codes_needed(pts, w, fref)
    if fs or fh:
        raise PlanError("frac_temp_hold: codes not measured: " + "; ".join(
            f"{k[0]:+g} C {k[1]:.3f} V: search {sorted(fs.get(k, []))}, hold "
            f"{sorted(fh.get(k, []))}" for k in sorted(set(fs) | set(fh))))
    worst, gw, by, n_t, n_s = None, None, {}, 0, 0
    for s in pts:
        judged, _ = plan(s.f_vpre, w, fref)
        for j in judged:
            n_t += 1
            n_s += "switch" in j.kind
            f = j.target.freq(fref)
            for h in pts:
                fa, fb = h.f_a[j.code], h.f_b[j.code]
                c = FracHoldCase(j.target, j.kind, s.key, j.code, h.key,
                                 100.0 * min(fa - f, f - fb) / f, fa, fb, f)
                if s.key not in by or c.margin < by[s.key].margin:
                    by[s.key] = c
                if worst is None or c.margin < worst.margin:
                    worst = c
                if "grid" in j.kind and (gw is None or c.margin < gw.margin):
                    gw = c
    return FracHoldResult(worst, gw, by, n_t, n_s, w)
