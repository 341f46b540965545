"""Lock from reset: the logic's twin closed around the loop.

The lock time is the count of REF edges, from the first after the reset's release until
`locked` is high, times Tref.
"""

from __future__ import annotations

import numpy as np

from model.blocks import NS, Blocks, check
from model.bora_seq import Seq
from model.loopsim import Loop

MAX_CYCLES = 5000      # 20 us at 250 MHz: four times the 5 us lock limit
ICP_CODES = (0, 1, 2, 3)


class LockError(RuntimeError):
    """The loop did not lock within MAX_CYCLES."""


def writes_from_reset(seq: Seq, n: int, icp: int) -> dict[int, tuple[int, int]]:
    """Register writes by cycle: N at cycle 0, ICP at cycle 1 unless it is the reset value."""
    k = seq.k
    w = {0: (k["A_NDIV"], int(n))}
    if icp != k["ICP_RST"]:
        w[1] = (k["A_ICP"], int(icp))
    return w


def lock_from_reset(blocks: Blocks, n: int, icp: int = 1, log=None,
                    max_cycles: int = MAX_CYCLES):
    """Returns (cycles, seconds, trace) at one N and ICP code; trace holds per-cycle arrays
    (state, trim, pre, cp_en, vctrl, f_ring, fb edges, lkw). Raises LockError if locked does
    not rise within max_cycles, BlocksError on bad blocks."""
    b = check(blocks)
    seq = Seq(fref=b.fref)
    loop = Loop(b)
    writes = writes_from_reset(seq, n, icp)
    rows = []
    for k in range(max_cycles):
        seq.edge(writes.get(k))
        if seq.locked:
            trace = {name: np.array(col) for name, col in
                     zip(("state", "trim", "pre", "cp_en", "vctrl", "f_ring", "fb", "lkw"),
                         zip(*rows))}
            if log:
                log(f"N = {n}, ICP {icp}: locked at cycle {k} ({k * seq.tref * 1e6:.3f} us), "
                    f"band {seq.trim}")
            return k, k * seq.tref, trace
        ctl = seq.controls()
        cyc = loop.cycle(ctl)
        seq.sample(cyc)
        rows.append((seq.state, ctl.trim, ctl.pre, ctl.cp_en, cyc.vctrl, cyc.f_ring,
                     len(cyc.fb), cyc.lkw))
    raise LockError(f"N = {n}, ICP {icp}: no lock within {max_cycles} cycles "
                    f"(state {seq.state}, band {seq.trim}, error bits {seq.err:#x})")


def lock_us(blocks: Blocks, log=print) -> float:
    """Lock from reset in us, worst over N = 14..18 and the four ICP codes; raises LockError if
    any does not lock."""
    worst = 0.0
    for n in NS:
        for icp in ICP_CODES:
            _, t, _ = lock_from_reset(blocks, n, icp, log=log)
            worst = max(worst, t * 1e6)
    if log:
        log(f"lock from reset, worst of N = 14..18 and ICP 0..3: {worst:.3f} us")
    return worst
