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


def target_name(n: int, frac: int = 0) -> str:
    """N = 16, or N = 16 + 0x4CCD/2^16 (16.300003)."""
    if not frac:
        return f"N = {n}"
    return f"N = {n} + {frac:#06x}/2^16 ({n + frac / 65536:.6f})"


def state_name(seq: Seq) -> str:
    """The logic's state as its package name (Q_...), or its number if it has none."""
    names = [k for k, v in seq.k.items() if k.startswith("Q_") and v == seq.state]
    return names[0] if names else str(seq.state)


def writes_from_reset(seq: Seq, n: int, icp: int, frac: int = 0) -> dict[int, tuple[int, int]]:
    """Register writes by cycle: N at cycle 0; with FRAC != 0, FRACH and FRACL at cycles 1 and 2
    (each restarts the sequence); then ICP unless it is the reset value."""
    k = seq.k
    w = {0: (k["A_NDIV"], int(n))}
    if frac:
        w[1] = (k["A_FRACH"], int(frac) >> 8)
        w[2] = (k["A_FRACL"], int(frac) & 0xFF)
    if icp != k["ICP_RST"]:
        w[max(w) + 1] = (k["A_ICP"], int(icp))
    return w


def lock_from_reset(blocks: Blocks, n: int, icp: int = 1, log=None,
                    max_cycles: int = MAX_CYCLES, frac: int = 0):
    """Returns (cycles, seconds, trace) at one N (NDIV with FRAC) and ICP code; trace holds
    per-cycle arrays (state, trim, pre, cp_en, vctrl, f_ring, fb edges, lkw). Raises LockError
    if locked does not rise within max_cycles, BlocksError on bad blocks."""
    b = check(blocks)
    seq = Seq(fref=b.fref)
    loop = Loop(b)
    writes = writes_from_reset(seq, n, icp, frac)
    rows = []
    for k in range(max_cycles):
        seq.edge(writes.get(k))
        if seq.locked:
            trace = {name: np.array(col) for name, col in
                     zip(("state", "trim", "pre", "cp_en", "vctrl", "f_ring", "fb", "lkw"),
                         zip(*rows))}
            if log:
                log(f"{target_name(n, frac)}, ICP {icp}: locked at cycle {k} "
                    f"({k * seq.tref * 1e6:.3f} us), band {seq.trim}")
            return k, k * seq.tref, trace
        ctl = seq.controls()
        cyc = loop.cycle(ctl)
        seq.sample(cyc)
        rows.append((seq.state, ctl.trim, ctl.pre, ctl.cp_en, cyc.vctrl, cyc.f_ring,
                     len(cyc.fb), cyc.lkw))
    v = rows[-1][4] if rows else float("nan")
    raise LockError(f"{target_name(n, frac)}, ICP {icp}: no lock within {max_cycles} cycles "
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


# Fractional targets. The architecture's fractions (section "Fractional-N mode", Noise: a middle
# one, one near an integer, one near a half, FRAC = 1) at every NDIV of 14..17, so the ends of
# 14.0..18.0 come in as 14 + 1/2^16 and 17 + 0xFFFF/2^16; N = 16 + 0x4CCD/2^16; and a grid every
# 1/16 of N (15.6 MHz at 250 MHz, a quarter of one search count), so that each band's targets,
# where the search's count switches code among them, are met within a quarter count. At every
# ICP code. About 80 targets, 320 locks, some 0.06 CPU-s each.
FRAC_POINTS = (("middle", 0x5555), ("near an integer", 0xFF00), ("near a half", 0x7F00),
               ("FRAC = 1", 0x0001))
FRAC_GRID = 16
FRAC_MAX_STUCK = 8     # targets that do not lock before the rest is left unrun (cost bound)


def frac_targets() -> list[tuple[str, int, int]]:
    """(name, NDIV, FRAC) of every fractional target that frac_lock_us runs, no repeats."""
    out: dict[tuple[int, int], str] = {}
    for n in NS[:-1]:
        for label, fr in FRAC_POINTS:
            out.setdefault((n, fr), f"{target_name(n, fr)}, {label}")
    out.setdefault((16, 0x4CCD), target_name(16, 0x4CCD))
    for n in NS[:-1]:
        for j in range(1, FRAC_GRID):
            fr = j * 65536 // FRAC_GRID
            out.setdefault((n, fr), target_name(n, fr))
    return [(name, n, fr) for (n, fr), name in out.items()]


def frac_lock_us(blocks: Blocks, log=print, max_cycles: int = MAX_CYCLES) -> tuple[float, str]:
    """Lock from reset in fractional mode in us, band search included, worst over frac_targets()
    and the four ICP codes, with the target's name. The pump's offset (pfd.t_off) must be set:
    without it the loop cannot read locked, and the figure is the bound (max_cycles, 20 us: a
    failing figure, never a lock time) with no run. Where a target does not lock, the figure is
    that bound, and after FRAC_MAX_STUCK such the rest is not run (a line says so)."""
    b = check(blocks)
    bound = max_cycles / b.fref * 1e6
    if not b.pfd.t_off > 0.0:
        if log:
            log(f"fractional lock: the blocks have no pump offset (pfd.t_off {b.pfd.t_off:g} s): "
                f"not run; frac_lock_us is the bound, {bound:g} us (not a lock time)")
        return bound, "no pump offset"
    targets = frac_targets()
    worst, worst_name = 0.0, ""
    stuck: list[tuple[str, LockError]] = []
    runs = 0
    for name, n, fr in targets:
        for icp in ICP_CODES:
            if len(stuck) >= FRAC_MAX_STUCK:
                break
            runs += 1
            try:
                _, t, _ = lock_from_reset(b, n, icp, log=None, max_cycles=max_cycles, frac=fr)
            except LockError as exc:
                stuck.append((name, exc))
                if log:
                    log(f"NO LOCK: {exc}")
                continue
            if t * 1e6 > worst:
                worst, worst_name = t * 1e6, f"{name}, ICP {icp}"
    total = len(targets) * len(ICP_CODES)
    if stuck:
        if log:
            log(f"fractional lock from reset: {len(stuck)} of {runs} targets and ICP codes run "
                f"({total} planned) did not lock within {max_cycles} cycles; frac_lock_us is "
                f"that bound, {bound:g} us (not a lock time; the locked ones' worst: "
                f"{worst:.3f} us)")
        return bound, stuck[0][0]
    if log:
        log(f"fractional lock from reset, worst of {len(targets)} targets and ICP 0..3: "
            f"{worst:.3f} us at {worst_name}")
    return worst, worst_name
