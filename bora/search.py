"""The band search, as the logic runs it.

Binary over the four trim bits with VCTRL at VPRE, then one more count at code c+1; W from the
logic's package. In fractional mode (frac, 0 in integer mode) the count compares
f / (N + FRAC/2^16) with a window of FRAC_WINDOW x W (the package's FW), and where c counts at
or under it and c+1 over it, the last step keeps c+1 unless c counts the window exactly: a
target between two bands locks in the faster band, clear of its flat fast end when the ring
slows (note "Model: fractional bandwidth at ss, attempts"). The logic's count reads floor(x) or
one over (readings); search() takes floor(x) at every count, search_all() every reading and
gives each code that a search can keep.
"""

from __future__ import annotations

import math
import numbers

from .pkg import read_pkg

FREF = 250e6
CODES = 16
FRAC_BITS = 16            # FRAC's width: the ratio is N + FRAC / 2^16
FRAC_ONE = 1 << FRAC_BITS
FRAC_WINDOW = 2           # fractional mode counts over FRAC_WINDOW x W reference cycles


class SearchError(ValueError):
    """A search or a count was given input it cannot use."""


def window_cycles() -> int:
    """W, the count window in reference cycles, from the logic's package; raises
    bora.pkg.PkgError if the package or W is missing, SearchError if W is not positive."""
    w = read_pkg()["W"]
    if w < 1:
        raise SearchError(f"the logic's package gives W = {w}")
    return w


def __getattr__(name: str):
    # search.W reads the package each time: there is no copy of the number here
    if name == "W":
        return window_cycles()
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def frac_window(w: int | None = None) -> int:
    """The count window of fractional mode in reference cycles, FRAC_WINDOW x w (w None: the
    package's W)."""
    return FRAC_WINDOW * (window_cycles() if w is None else w)


def count(f_out: float, n: int, w: int | None = None, fref: float = FREF,
          frac: int = 0) -> int:
    """Divided edges counted in w reference periods (w None: the package's W), the divider
    at N + frac / 2^16 on average: floor(x). Raises SearchError on a frequency that is not
    finite and positive, or a bad n, w, fref or frac."""
    return math.floor(_x(f_out, n, w, fref, frac))


def readings(f_out: float, n: int, w: int | None = None, fref: float = FREF,
             frac: int = 0) -> tuple[int, ...]:
    """The counts that a window of w reference periods starting at any phase of FB can read:
    floor(x) and floor(x) + 1, or x alone where x is whole. Raises SearchError as count."""
    x = _x(f_out, n, w, fref, frac)
    lo, hi = math.floor(x), math.ceil(x)
    return (lo,) if lo == hi else (lo, hi)


def _x(f_out: float, n: int, w: int | None, fref: float, frac: int) -> float:
    """x = w f / ((N + frac / 2^16) fref), the edges that w reference periods hold on average."""
    w = window_cycles() if w is None else w
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise SearchError(f"division ratio {n!r} is not a positive integer")
    if isinstance(w, bool) or int(w) != w or w < 1:
        raise SearchError(f"count window {w!r} is not a positive integer")
    if not (math.isfinite(fref) and fref > 0):
        raise SearchError(f"reference {fref!r} Hz is not finite and positive")
    if not (isinstance(f_out, numbers.Real) and math.isfinite(f_out) and f_out > 0):
        raise SearchError(f"ring frequency {f_out!r} Hz is not finite and positive")
    if isinstance(frac, bool) or not isinstance(frac, numbers.Integral) or \
            not 0 <= frac < FRAC_ONE:
        raise SearchError(f"FRAC {frac!r} is not an integer in 0..{FRAC_ONE - 1}")
    if frac == 0:
        return w * f_out / (n * fref)
    return w * f_out * FRAC_ONE / ((n * FRAC_ONE + int(frac)) * fref)


def search(freq_at_code, n: int, w: int | None = None,
           fref: float = FREF, frac: int = 0) -> tuple[int, list[tuple[int, int]]]:
    """Runs the search on freq_at_code(code) -> Hz at VPRE for the ratio N + frac / 2^16,
    counting over w reference cycles (None: the package's W, frac_window() in fractional mode).
    Returns the code kept and the (code, count) pairs in the order counted. The last step keeps
    c+1 if its count is nearer w, or in fractional mode, with c at or under w and c+1 over it,
    unless c counts w exactly. Raises SearchError on bad input (see count); whatever
    freq_at_code raises passes through."""
    if w is None:
        w = frac_window() if frac else window_cycles()
    steps = []
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        c = count(freq_at_code(trial), n, w, fref, frac)
        steps.append((trial, c))
        if c <= w:  # at or below the target: keep the bit
            code = trial
    if code + 1 < CODES:
        c0 = count(freq_at_code(code), n, w, fref, frac)
        c1 = count(freq_at_code(code + 1), n, w, fref, frac)
        steps.append((code + 1, c1))
        if _last(frac, w, c0, c1):
            code += 1
    return code, steps


def _last(frac: int, w: int, c0: int, c1: int) -> bool:
    """The last step: True to keep c+1 (c counted c0, c+1 counted c1)."""
    if frac and c0 <= w < c1:               # a target between two bands: c only if exact
        return c0 != w
    return abs(c1 - w) < abs(c0 - w)        # strictly nearer


def search_all(freq_at_code, n: int, w: int | None = None, fref: float = FREF,
               frac: int = 0) -> dict[int, list[tuple[int, int]]]:
    """Every code that the search can keep where each of its counts reads any of its readings
    (floor(x) or one over), as the logic counts them: the last step compares c+1's count with
    the count at which c was kept (code 0's own count where no binary step kept one). Returns
    code -> the (code, count) pairs of one search that keeps it, as search() gives them (the
    all-floor search's own where it keeps that code). Raises as search()."""
    if w is None:
        w = frac_window() if frac else window_cycles()
    memo: dict[int, tuple[int, ...]] = {}

    def rd(code: int) -> tuple[int, ...]:
        if code not in memo:
            memo[code] = readings(freq_at_code(code), n, w, fref, frac)
        return memo[code]

    floor_code, floor_steps = search(freq_at_code, n, w, fref, frac)
    out: dict[int, list[tuple[int, int]]] = {floor_code: floor_steps}

    def walk(i: int, code: int, kept: int | None, steps: list) -> None:
        if i < 4:
            trial = code | (8 >> i)
            for c in rd(trial):
                if c <= w:
                    walk(i + 1, trial, c, steps + [(trial, c)])
                else:
                    walk(i + 1, code, kept, steps + [(trial, c)])
            return
        if code + 1 >= CODES:
            out.setdefault(code, steps)
            return
        for c0 in ((kept,) if kept is not None else rd(code)):
            for c1 in rd(code + 1):
                got = code + 1 if _last(frac, w, c0, c1) else code
                out.setdefault(got, steps + [(code + 1, c1)])

    walk(0, 0, None, [])
    return out
