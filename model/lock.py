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
    """The loop did not lock within its bound; n, icp, cycles, state (the logic's state's name),
    band (the trim code) and vctrl (V) say where it stuck."""

    def __init__(self, msg: str, n: int = 0, icp: int = 0, cycles: int = 0, state: str = "",
                 band: int = -1, vctrl: float = float("nan")):
        super().__init__(msg)
        self.n, self.icp, self.cycles = n, icp, cycles
        self.state, self.band, self.vctrl = state, band, vctrl


def state_name(seq: Seq) -> str:
    """The logic's state as its package name (Q_...), or its number if it has none."""
    names = [k for k, v in seq.k.items() if k.startswith("Q_") and v == seq.state]
    return names[0] if names else str(seq.state)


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
    v = rows[-1][4] if rows else float("nan")
    raise LockError(f"N = {n}, ICP {icp}: no lock within {max_cycles} cycles "
                    f"({max_cycles * seq.tref * 1e6:g} us): state {state_name(seq)}, band "
                    f"{seq.trim}, VCTRL {v:.4f} V, error bits {seq.err:#x}",
                    n, icp, max_cycles, state_name(seq), seq.trim, v)


def lock_us(blocks: Blocks, log=print, max_cycles: int = MAX_CYCLES) -> float:
    """Lock from reset in us, worst over N = 14..18 and the four ICP codes. Where the loop does
    not lock within max_cycles, the figure is that bound (20 us at MAX_CYCLES: a failing
    figure, never a lock time), and a line says where it stuck; every pair is still run.
    Raises BlocksError on bad blocks and what the loop raises on a control it cannot take."""
    b = check(blocks)
    bound = max_cycles / b.fref * 1e6
    worst = 0.0
    stuck: list[LockError] = []
    for n in NS:
        for icp in ICP_CODES:
            try:
                _, t, _ = lock_from_reset(b, n, icp, log=log, max_cycles=max_cycles)
            except LockError as exc:
                stuck.append(exc)
                if log:
                    log(f"NO LOCK: {exc}")
                continue
            worst = max(worst, t * 1e6)
    if stuck:
        if log:
            log(f"lock from reset: {len(stuck)} of {len(NS) * len(ICP_CODES)} N and ICP pairs "
                f"did not lock within {max_cycles} cycles; lock_us is that bound, "
                f"{bound:g} us (not a lock time; the locked pairs' worst: {worst:.3f} us)")
        return bound
    if log:
        log(f"lock from reset, worst of N = 14..18 and ICP 0..3: {worst:.3f} us")
    return worst
