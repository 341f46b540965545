"""The band search, as the logic runs it.

Binary over the four trim bits with VCTRL at VPRE, then one more count at code c+1; W is
read from the logic's package.
"""

from __future__ import annotations

import math
import numbers

from .pkg import read_pkg

FREF = 250e6
CODES = 16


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


def count(f_out: float, n: int, w: int | None = None, fref: float = FREF) -> int:
    """Divided edges counted in w reference periods (w None: the package's W). Raises
    SearchError on a frequency that is not finite and positive, or a bad n, w or fref."""
    w = window_cycles() if w is None else w
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise SearchError(f"division ratio {n!r} is not a positive integer")
    if isinstance(w, bool) or int(w) != w or w < 1:
        raise SearchError(f"count window {w!r} is not a positive integer")
    if not (math.isfinite(fref) and fref > 0):
        raise SearchError(f"reference {fref!r} Hz is not finite and positive")
    if not (isinstance(f_out, numbers.Real) and math.isfinite(f_out) and f_out > 0):
        raise SearchError(f"ring frequency {f_out!r} Hz is not finite and positive")
    return math.floor(w * f_out / (n * fref))


def search(freq_at_code, n: int, w: int | None = None,
           fref: float = FREF) -> tuple[int, list[tuple[int, int]]]:
    """Runs the search on freq_at_code(code) -> Hz at VPRE (w None: the package's W). Returns
    the code kept and the (code, count) pairs in the order counted. Raises SearchError on bad
    input (see count); whatever freq_at_code raises passes through."""
    w = window_cycles() if w is None else w
    steps = []
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        c = count(freq_at_code(trial), n, w, fref)
        steps.append((trial, c))
        if c <= w:  # at or below the target: keep the bit
            code = trial
    if code + 1 < CODES:
        c0 = count(freq_at_code(code), n, w, fref)
        c1 = count(freq_at_code(code + 1), n, w, fref)
        steps.append((code + 1, c1))
        if abs(c1 - w) < abs(c0 - w):
            code += 1
    return code, steps
