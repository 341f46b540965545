"""The band search, as the logic will run it (design review R1).

Binary over the four trim bits with VCTRL held at VPRE, counting divided edges over W reference
cycles; then one more count at code c+1, keeping whichever count is nearer W. A higher code gives
more ring current and so a faster ring. A count is the number of divided edges in W reference
periods, floor(W * f_out / (N * fref)) for a steady ring.

W is the plan's 64 until the logic lands; it then comes from the logic's package, so that the
logic, the model and the benches cannot drift apart.
"""

from __future__ import annotations

import math

W = 64
FREF = 250e6
CODES = 16


def count(f_out: float, n: int, w: int = W, fref: float = FREF) -> int:
    """Divided edges counted in w reference periods."""
    return math.floor(w * f_out / (n * fref))


def search(freq_at_code, n: int, w: int = W, fref: float = FREF) -> tuple[int, list[tuple[int, int]]]:
    """Runs the search on freq_at_code(code) -> Hz at VPRE. Returns the code kept and the
    (code, count) pairs in the order counted."""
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
