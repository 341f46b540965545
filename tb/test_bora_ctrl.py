"""Logic bench cases."""

from __future__ import annotations

import math
import os

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from bench import NADDR, BenchError, Harness, blocks, val
from bora.pkg import SEQ_NAMES, read_pkg
from model.lock import MAX_CYCLES, lock_from_reset, writes_from_reset
from model.loopsim import F_FLOOR

K = read_pkg(need=SEQ_NAMES + ("FW",))
W = K["W"]
CTRL_ON = (1 << K["C_EN"]) | (1 << K["C_AR"])
LOCK_CORNERS = ("tt", "ss", "ff")


async def locked(dut, corner="tt", n=16) -> Harness:
    """A harness locked from reset at N; fails if it does not lock."""
    h = Harness(dut, blocks(corner))
    await h.start(writes_from_reset(h.seq, n, K["ICP_RST"]))
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"], f"no lock within {MAX_CYCLES} cycles at N = {n}"
    return h


def since(h: Harness, k0: int) -> list[dict]:
    return [r for r in h.hist if r["k"] >= k0]


def reg(h: Harness, name: str) -> int:
    """The register's value as last read on the port."""
    return h.regs[K[name]]


async def read_all(h: Harness) -> None:
    """Runs until every address has been read since now (each in turn, NADDR cycles)."""
    h.regs = {}
    await h.run(NADDR)


# ---------------------------------------------------------------------- reset

@cocotb.test()
async def reset_no_x(dut):
    """No output is X or Z from the first REF edge after reset, through a lock and an
    asynchronous reset in the middle of a cycle, which clears every output (fracen among them)."""
    h = Harness(dut, blocks("tt"))
    await h.start(writes_from_reset(h.seq, 16, K["ICP_RST"]), check_reset=True)
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"]
    await Timer(1_300_000, unit="fs")
    dut.rst_n.value = 0
    await Timer(100_000, unit="fs")
    await ReadOnly()
    o = h.read_outputs()
    assert (o["en"], o["pre"], o["cp_en"], o["locked"], o["ckoen"], o["lol"], o["fracen"]) == \
        (0,) * 7, o


# ---------------------------------------------------------------------- lock from reset

def _lock_test(corner: str, n: int):
    async def t(dut):
        b = blocks(corner)
        want, _, _ = lock_from_reset(b, n)
        h = await locked(dut, corner, n)
        pre = [r for r in h.hist if r["k"] < h.k_locked]
        assert not any(r["ckoen"] for r in pre), "ckoen high before locked"
        assert h.k_locked == want, f"locked at cycle {h.k_locked}, the twin's lock_from_reset {want}"
        dut._log.info("N = %d at %s: locked at cycle %d (%.3f us), band %d", n, corner,
                      h.k_locked, h.k_locked / b.fref * 1e6, h.out["trim"])
    t.__name__ = t.__qualname__ = f"lock_{corner}_n{n}"
    return cocotb.test(name=t.__name__)(t)


for _c in LOCK_CORNERS:
    for _n in range(K["N_MIN"], K["N_MAX"] + 1):
        globals()[f"lock_{_c}_n{_n}"] = _lock_test(_c, _n)


# ---------------------------------------------------------------------- calibration

async def _no_lock(dut, n: int, scale=None, fb=True, cycles=1400) -> Harness:
    h = Harness(dut, blocks("tt"))
    await h.start(writes_from_reset(h.seq, n, K["ICP_RST"]))
    if scale is not None:
        h.loop.f_scale = scale(h)
    h.loop.fb_enabled = fb
    await h.run(cycles)
    await read_all(h)
    assert not any(r["locked"] or r["ckoen"] for r in h.hist), "locked or ckoen rose"
    return h


@cocotb.test()
async def cal_every_code_slow(dut):
    """Code 15 at VPRE 25 % below N x fref: calibration error, never locked."""
    n = 16
    b = blocks("tt")
    h = await _no_lock(dut, n, lambda h: 0.75 * n * b.fref / b.bands[15].f_vpre)
    assert reg(h, "A_ERR") & (1 << K["E_CAL"]), f"ERR {reg(h, 'A_ERR'):#x}"
    assert reg(h, "A_STATUS") & (1 << K["T_ERR"])


@cocotb.test()
async def cal_every_code_fast(dut):
    """Code 0 at VPRE 25 % above N x fref: calibration error, never locked."""
    n = 14
    b = blocks("tt")
    h = await _no_lock(dut, n, lambda h: 1.25 * n * b.fref / b.bands[0].f_vpre)
    assert reg(h, "A_ERR") & (1 << K["E_CAL"]), f"ERR {reg(h, 'A_ERR'):#x}"


@cocotb.test()
async def fb_absent(dut):
    """No FB edges: ring-not-running error, restarts, never locked."""
    h = await _no_lock(dut, 16, fb=False)
    assert reg(h, "A_ERR") & (1 << K["E_RUN"]), f"ERR {reg(h, 'A_ERR'):#x}"
    states = [r["reg_rdata"] for r in h.hist if r["raddr"] == K["A_STATE"]]
    first = states.index(K["Q_SEARCH"])
    assert K["Q_BIAS"] in states[first:], "no restart after the search"


# ---------------------------------------------------------------------- railed loop

async def _railed(dut, side: str):
    n = 16
    b = blocks("tt")
    h = Harness(dut, b)
    await h.start(writes_from_reset(h.seq, n, K["ICP_RST"]))
    state = {"close": None, "code": None}

    def hook(h):
        if h.out["cp_en"] and state["close"] is None:
            state["close"], code = h.k, h.out["trim"]
            state["code"] = code
            fit = h.loop.fits[code]
            if side == "slow":      # fastest point, VCTRL at VSS, 0.5 % short
                h.loop.f_scale = 0.995 * n * b.fref / float(fit.f(0.0))
            else:                   # slowest point, VCTRL at VDD, 0.5 % over
                h.loop.f_scale = 1.005 * n * b.fref / float(fit.f(b.vdd))

    def searching_again(h):
        return state["close"] is not None and h.out["pre"]

    await h.run(MAX_CYCLES, until=searching_again, hook=hook)
    assert state["close"] is not None and h.out["pre"], "no search after the close"
    closed = since(h, state["close"])
    assert not any(r["locked"] for r in closed), "locked while railed"
    assert h.out["lol"], "lol low at the restart"
    k_restart = h.k
    dut._log.info("%s rail: closed at cycle %d (band %d), restart at %d", side, state["close"],
                  state["code"], k_restart)
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    await read_all(h)
    assert reg(h, "A_ERR") & (1 << K["E_LOCK"])
    assert h.out["locked"], "no lock after the restart"
    assert h.out["trim"] != state["code"], "relocked in the railed band"
    dut._log.info("relocked at cycle %d in band %d", h.k_locked, h.out["trim"])


@cocotb.test()
async def railed_slow(dut):
    """The ring 0.5 % short of N x fref with VCTRL at VSS from the close: never locked, lol,
    then a search and a lock in another band."""
    await _railed(dut, "slow")


@cocotb.test()
async def railed_fast(dut):
    """The ring 0.5 % over N x fref with VCTRL at VDD from the close: never locked, lol, then a
    search and a lock in another band."""
    await _railed(dut, "fast")


# ---------------------------------------------------------------------- while locked

@cocotb.test()
async def drift_locked(dut):
    """FB drifting 0.1 % a window (f_scale stepped each window, 16 windows, 1.6 % in all, then
    held 4): the loop tracks the ramp with a phase error far inside the lock window, so locked
    stays high, lol low, and no search runs."""
    h = await locked(dut)
    k0 = h.k

    def hook(h):
        if h.k > k0 and (h.k - k0) % W == 0 and (h.k - k0) // W <= 16:
            h.loop.f_scale *= 0.999

    await h.run(20 * W, hook=hook)
    after = since(h, k0)
    assert all(r["locked"] and r["ckoen"] and not r["pre"] for r in after), "lock dropped"
    assert not any(r["lol"] for r in after), "lol rose"
    assert all(r["trim"] == after[0]["trim"] for r in after)


@cocotb.test()
async def slip_once(dut):
    """One FB edge dropped while locked: lol within two windows, the loop recovers with no
    search, and lol clears when written."""
    h = await locked(dut)
    k0 = h.k + 2 * W

    def hook(h):
        if h.k == k0:
            h.loop.slip(-1)

    await h.run(2 * W + 2 * W + 2, hook=hook)
    assert h.out["lol"], "lol low two windows after the slip"
    await h.run(6 * W)
    after = since(h, k0)
    assert all(r["locked"] and r["ckoen"] and not r["pre"] for r in after), "lock dropped or searched"
    h.write_at(h.k + 2, K["A_STATUS"], 1 << K["T_LOL"])
    await h.run(3 + 3 * W)
    assert not h.out["lol"], "lol still high after clearing"
    assert all(r["locked"] for r in since(h, k0))


@cocotb.test()
async def bad_n_write(dut):
    """N = 13 and 19 written while locked: refused, N kept, error bit, lock undisturbed."""
    h = await locked(dut)
    k0 = h.k
    h.write_at(k0 + 2, K["A_NDIV"], 13)
    h.write_at(k0 + 4, K["A_NDIV"], 19)
    await h.run(2 * W)
    await read_all(h)
    assert reg(h, "A_NDIV") == 16
    assert reg(h, "A_ERR") == 1 << K["E_N"], f"ERR {reg(h, 'A_ERR'):#x}"
    after = since(h, k0)
    assert all(r["locked"] and r["ckoen"] and (r["p"], r["ext"]) == (0, 0) for r in after)


# ---------------------------------------------------------------------- relock

@cocotb.test()
async def relock_after_n_write(dut):
    """N = 17 written while locked at 16: the sequence restarts and locks at 17."""
    h = await locked(dut)
    k0 = h.k + 2
    h.write_at(k0, K["A_NDIV"], 17)
    await h.run(2)
    assert h.k == k0 and not h.out["locked"] and not h.out["ckoen"] and h.out["pre"]
    h.k_locked = None
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"] and (h.out["p"], h.out["ext"]) == (1, 0)
    dut._log.info("relocked at N = 17 after %d cycles, band %d", h.k_locked - k0, h.out["trim"])


@cocotb.test()
async def relock_after_enable_toggle(dut):
    """Enable cleared while locked: everything off; set again: the sequence runs and locks."""
    h = await locked(dut)
    k0 = h.k + 2
    h.write_at(k0, K["A_CTRL"], 1 << K["C_AR"])
    h.write_at(k0 + 40, K["A_CTRL"], CTRL_ON)
    await h.run(42)
    off = [r for r in h.hist if k0 <= r["k"] < k0 + 40]
    assert all(not (r["en"] or r["locked"] or r["ckoen"] or r["cp_en"]) for r in off)
    h.k_locked = None
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"]
    dut._log.info("relocked after enable at cycle %d", h.k_locked - k0 - 40)


@cocotb.test()
async def ckoen_gating(dut):
    """ckoen low until locked, low through a relock search (FB stopped for three windows), high
    again once locked."""
    h = await locked(dut)
    k0 = h.k + W

    def hook(h):
        h.loop.fb_enabled = not (k0 <= h.k < k0 + 3 * W)

    await h.run(MAX_CYCLES, until=lambda h: h.k > k0 + 3 * W and h.out["locked"], hook=hook)
    assert h.out["locked"] and h.out["ckoen"]
    searched = [r for r in since(h, k0) if r["pre"]]
    assert searched, "no search after FB stopped"
    assert not any(r["ckoen"] for r in searched)
    assert all(r["ckoen"] == r["locked"] for r in h.hist), "ckoen differs from locked"


@cocotb.test()
async def band_override(dut):
    """Band override 9: no search, the loop closes in band 9 and locks."""
    h = Harness(dut, blocks("tt"))
    w = {0: (K["A_BAND"], 9 << 4), 1: (K["A_CTRL"], CTRL_ON | (1 << K["C_OVR"])),
         2: (K["A_NDIV"], 16)}
    await h.start(w)
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"] and h.out["trim"] == 9
    assert {r["trim"] for r in h.hist if r["k"] >= 2} == {9}


# ---------------------------------------------------------------------- lock detector

def hold(h: Harness, ratio: float) -> None:
    """Scales the ring so that FB runs at ratio x fref at this cycle's VCTRL."""
    code = h.out["trim"]
    f = max(float(h.loop.fits[code].f(h.loop.v2)), F_FLOOR * float(min(h.b.bands[code].freq)))
    h.loop.f_scale = ratio * h.ctl.n * h.b.fref / f


def wait_start(h: Harness, k0: int) -> int:
    """The first cycle from k0 on in WAIT_LOCK, where the count windows start."""
    return next(r["k"] for r in h.hist if r["k"] >= k0 and r["state"] == K["Q_WAIT"])


async def _far_off(dut, ratio: float, lkw: bool = True) -> None:
    n = 16
    h = Harness(dut, blocks("tt"))
    await h.start(writes_from_reset(h.seq, n, K["ICP_RST"]))
    if not lkw:
        h.loop.t_lkw = math.inf         # the lock window never fires
    closes, restarts = [], []

    def hook(h):
        prev = h.hist[-1] if h.hist else None
        if h.out["cp_en"]:
            if prev is None or not prev["cp_en"]:
                closes.append(h.k)
            hold(h, ratio)              # closed: FB held off
        else:
            if closes and h.out["pre"] and not prev["pre"]:
                restarts.append(h.k)
            h.loop.f_scale = 1.0        # searching: the ring as measured

    await h.run(MAX_CYCLES, until=lambda h: len(restarts) >= 2, hook=hook)
    assert len(restarts) >= 2, f"closes at {closes}, restarts at {restarts}: no second restart"
    await read_all(h)
    for kc, kr in zip(closes, restarts):
        kw = wait_start(h, kc)
        counts = [h.window(a, a + W)[0] for a in range(kw, kr - W + 1, W)]
        assert counts and all(abs(c - ratio * W) <= 1.5 and c != W for c in counts), \
            f"hold failed: windows from cycle {kw} read {counts}"
        if not lkw:
            seen = [h.window(a, a + W)[1] for a in range(kw, kr - W + 1, W)]
            assert not any(seen), f"LKW seen in windows from cycle {kw}: {seen}"
    assert not any(r["locked"] or r["ckoen"] for r in h.hist), "locked or ckoen rose"
    assert not any(r["reg_rdata"] >> K["T_LOCKED"] & 1 for r in h.hist
                   if r["raddr"] == K["A_STATUS"]), "STATUS read locked"
    k_lol = next((r["k"] for r in h.hist if r["lol"]), None)
    limit = wait_start(h, closes[0]) + K["TW"] * W
    assert k_lol is not None and k_lol <= limit, f"lol at cycle {k_lol}, by {limit} wanted"
    assert k_lol <= restarts[0], "search restarted before lol"
    assert all(r["lol"] for r in since(h, k_lol)), "lol fell"
    assert reg(h, "A_ERR") & (1 << K["E_LOCK"]), f"ERR {reg(h, 'A_ERR'):#x}"
    assert reg(h, "A_STATUS") & (1 << K["T_ERR"])
    dut._log.info("FB at %.3f: closes %s, lol at %d, restarts %s, VCTRL %.3f V before the first",
                  ratio, closes, k_lol, restarts, h.hist[restarts[0] - 1]["vctrl"])


@cocotb.test()
async def far_off_slow(dut):
    """FB held at 0.95 of N x fref whenever the loop is closed (railed far short): never locked,
    ckoen low, lol by TW windows and held, lock error, and the search restarts."""
    await _far_off(dut, 0.95)


@cocotb.test()
async def far_off_fast(dut):
    """FB held at 1.05 of N x fref whenever the loop is closed (railed far over): never locked,
    ckoen low, lol by TW windows and held, lock error, and the search restarts."""
    await _far_off(dut, 1.05)


@cocotb.test()
async def near_w_lkw_low_slow(dut):
    """FB held 1.5 counts a window short of W whenever the loop is closed, with LKW low (the
    lock window never fires): never locked on the count alone, lol by TW windows, lock error,
    and the search restarts."""
    await _far_off(dut, (W - 1.5) / W, lkw=False)


@cocotb.test()
async def near_w_lkw_low_fast(dut):
    """FB held 1.5 counts a window over W whenever the loop is closed, with LKW low: as
    near_w_lkw_low_slow."""
    await _far_off(dut, (W + 1.5) / W, lkw=False)


@cocotb.test()
async def relock_tries_neighbours(dut):
    """Locked in band c, then FB held 2 % short from the next window: lol, and the search that
    follows counts c - 1, c and c + 1 in turn before any other code, then closes in c and
    locks. (A lone slip clears with no search: slip_once.)"""
    ratio = 0.98                        # a loop railed 2 % short
    h = await locked(dut)
    k_lock, c = h.k, h.out["trim"]
    assert 1 <= c <= 14, f"locked in band {c}: no c - 1 or c + 1"
    k_hold = k_lock + W
    st = {"search": None}

    def hook(h):
        if st["search"] is None and h.out["pre"]:
            st["search"] = h.k
        if st["search"] is None and h.k >= k_hold:
            hold(h, ratio)
        else:
            h.loop.f_scale = 1.0

    h.k_locked = None
    await h.run(MAX_CYCLES, until=lambda h: st["search"] is not None and h.out["locked"],
                hook=hook)
    ks = st["search"]
    assert ks is not None, "no search after the count error"
    k_drop = next(r["k"] for r in since(h, k_lock) if not r["locked"])
    held = [h.window(a, a + W)[0] for a in range(k_hold, k_drop - W + 1, W)]
    assert held and all(x != W for x in held), f"held windows read {held}"
    assert ks == k_drop, f"locked fell at cycle {k_drop}, search from {ks}"
    assert h.hist[k_drop]["lol"], "lol low as the search starts"
    k_close = next(r["k"] for r in since(h, ks) if r["cp_en"])
    span = [r for r in h.hist if ks <= r["k"] < k_close]
    assert all(r["pre"] and not r["cp_en"] and not r["ckoen"] for r in span)
    runs: list[list[int]] = []          # [code, cycles held]
    for r in span:
        if runs and runs[-1][0] == r["trim"]:
            runs[-1][1] += 1
        else:
            runs.append([r["trim"], 1])
    dut._log.info("band %d: lock at %d, hold from %d, search from %d (codes %s), close at %d",
                  c, k_lock, k_hold, ks, runs, k_close)
    assert [x[0] for x in runs[:3]] == [c - 1, c, c + 1], f"search codes {runs}"
    assert all(x[1] >= K["S"] + W for x in runs[:3]), f"a code not counted: {runs}"
    assert h.out["locked"] and h.out["trim"] == c, f"relocked in band {h.out['trim']}"
    await read_all(h)
    assert reg(h, "A_ERR") & (1 << K["E_LOCK"]), f"ERR {reg(h, 'A_ERR'):#x}"


@cocotb.test()
async def relock_lol_stays_clear(dut):
    """Locked, then FB held 2 % short until the lock drops with the running sum not zero; lol
    cleared during the search that follows: after the relock, lol stays low for four windows,
    as each lock starts from a zero sum."""
    ratio = 0.98
    h = await locked(dut)
    k_lock = h.k
    k_hold = k_lock + W
    st = {"search": None, "clear": None}

    def hook(h):
        if st["search"] is None and h.out["pre"]:
            st["search"], st["clear"] = h.k, h.k + 2
            h.write_at(st["clear"], K["A_STATUS"], 1 << K["T_LOL"])
        if st["search"] is None and h.k >= k_hold:
            hold(h, ratio)
        else:
            h.loop.f_scale = 1.0

    await h.run(MAX_CYCLES, until=lambda h: st["search"] is not None and h.out["locked"],
                hook=hook)
    ks = st["search"]
    assert ks is not None, "no search after the count error"
    assert h.out["locked"], f"no relock within {MAX_CYCLES} cycles"
    k_relock = h.k
    held = [h.window(a, a + W)[0] for a in range(k_hold, ks - W + 1, W)]
    stale = sum(c - W for c in held[:-1])
    assert held and stale != 0, f"held windows read {held}: no sum left at the drop"
    await h.run(4 * W + 2)
    dut._log.info("lock at %d, hold from %d (windows %s, sum %d left), search from %d, relock "
                  "at %d", k_lock, k_hold, held, stale, ks, k_relock)
    after = since(h, st["clear"] + 1)
    assert all(not r["lol"] for r in after), "lol rose after it was cleared"
    assert all(r["locked"] and r["ckoen"] for r in since(h, k_relock)), "relock dropped"


@cocotb.test()
async def lock_after_pullin(dut):
    """The ring 1.5 % slow at VPRE from the close, so that the loop pulls in with windows at W
    and the PFD's LKW high: locked stays low while any of the last L windows saw LKW, and rises
    at the first window end after L windows at W with LKW low."""
    n, ratio = 16, 0.985                # the close from VPRE off frequency
    L = K["L"]
    h = Harness(dut, blocks("tt"))
    await h.start(writes_from_reset(h.seq, n, K["ICP_RST"]))
    st = {"close": None}

    def hook(h):
        if h.out["cp_en"] and st["close"] is None:
            st["close"], code = h.k, h.out["trim"]
            fit, vpre = h.loop.fits[code], h.b.bands[code].vpre
            h.loop.f_scale = ratio * n * h.b.fref / float(fit.f(vpre))

    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"], hook=hook)
    assert h.out["locked"], f"no lock within {MAX_CYCLES} cycles"
    kl = h.k_locked
    kw = wait_start(h, st["close"])
    ends = list(range(kw + W, kl + 1, W))
    assert ends and ends[-1] == kl, f"locked at cycle {kl}, not a window end from {kw}"
    win = {e: h.window(e - W, e) for e in ends}
    good = {e: cnt == W and not lk for e, (cnt, lk) in win.items()}
    full = [e for e in ends if e - (L - 1) * W >= kw + W]   # ends with L windows behind
    blind = [e for e in full if all(win[e - i * W][0] == W for i in range(L))
             and any(win[e - i * W][1] for i in range(L))]  # where counts alone would lock
    wide = max(max(r["up"], r["dn"]) for r in since(h, st["close"]) if r["k"] < kl)
    dut._log.info("close at %d, windows from %d (count, LKW seen): %s; locked at %d; widest "
                  "pulse %.0f ps", st["close"], kw, [win[e] for e in ends], kl, wide * 1e12)
    assert blind, "no L windows at W with LKW high by the lock: pull-in not exercised"
    assert kl in full, f"locked at cycle {kl}, before L windows from {kw}"
    last = [win[kl - i * W] for i in reversed(range(L))]
    assert all(good[kl - i * W] for i in range(L)), f"locked at cycle {kl} after windows {last}"
    first = next(e for e in full if all(good[e - i * W] for i in range(L)))
    assert kl == first, f"locked at cycle {kl}, L good windows first at {first}"
    assert not any(r["locked"] for r in h.hist if r["k"] < kl)


# ---------------------------------------------------------------------- auto-relock clear

CTRL_NO_AR = 1 << K["C_EN"]
NO_AR_N = 14                            # the design review's finding T1 fails at N = 14
RAIL_OFF = 0.005                        # the ring 0.5 % off N x fref at the end of its reach


async def locked_no_ar(dut, corner: str, n: int = NO_AR_N) -> Harness:
    """A harness locked from reset at N with CTRL.AR cleared before the search; fails if it does
    not lock."""
    h = Harness(dut, blocks(corner))
    w = writes_from_reset(h.seq, n, K["ICP_RST"])
    w[max(w) + 1] = (K["A_CTRL"], CTRL_NO_AR)
    await h.start(w)
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"], f"no lock within {MAX_CYCLES} cycles at N = {n} with AR clear"
    await read_all(h)
    assert reg(h, "A_CTRL") == CTRL_NO_AR, f"CTRL {reg(h, 'A_CTRL'):#x}"
    assert h.out["locked"] and h.out["ckoen"], "lock dropped after the lock"
    return h


def reach(h: Harness, code: int) -> tuple[float, float]:
    """The ring's slowest and fastest frequency in band code over VCTRL 0..VDD as the loop
    models it (the band's fit, floored as the loop floors it), on a 1 mV grid."""
    g = np.linspace(0.0, h.b.vdd, int(round(h.b.vdd / 1e-3)) + 1)
    f = np.maximum(h.loop.fits[code].f(g), F_FLOOR * float(np.min(h.b.bands[code].freq)))
    return float(f.min()), float(f.max())


def _no_ar_fault(h: Harness, kind: str) -> None:
    """Sets the fault on the loop: FB stopped, or the ring scaled so that at the end of its reach
    (its fastest point for slow, its slowest for fast) it is still RAIL_OFF short or over."""
    b, n, code = h.b, h.ctl.n, h.out["trim"]
    f_lo, f_hi = reach(h, code)
    if kind == "fb_stopped":
        h.loop.fb_enabled = False
    elif kind == "railed_slow":
        h.loop.f_scale = (1 - RAIL_OFF) * n * b.fref / f_hi
    else:
        h.loop.f_scale = (1 + RAIL_OFF) * n * b.fref / f_lo


def _no_ar_persist_test(kind: str, corner: str):
    async def t(dut):
        """AR clear, locked at N = 14, then FB stopped or the loop railed: locked and ckoen fall
        on the same edge at a window end; the logic waits in WAIT (lol, the lock error, no
        search) with the fault held for TW + 1 windows; once the fault goes it locks again in
        the same band, locked and ckoen together."""
        h = await locked_no_ar(dut, corner)
        k_lock, code = h.k_locked, h.out["trim"]
        k0 = h.k + W // 2               # the fault from the middle of a window
        st = {"on": False}

        def hook(h):
            if h.k >= k0 and not st["on"]:
                _no_ar_fault(h, kind)
                st["on"] = True

        # the persist branch: locked falls at a window end, ckoen with it
        await h.run(K["TW"] * W, until=lambda h: not h.out["locked"], hook=hook)
        assert st["on"] and not h.out["locked"], f"locked held {K['TW']} windows into the fault"
        k_drop = h.k
        assert not h.out["ckoen"], f"cycle {k_drop}: ckoen high as locked fell"
        assert h.out["lol"], f"cycle {k_drop}: lol low as locked fell"
        # WAIT with the fault held: TW windows and the no-lock branch, which with AR clear
        # raises lol and the lock error and does not search
        await h.run((K["TW"] + 1) * W)
        held = since(h, k_drop)
        assert not any(r["ckoen"] or r["locked"] for r in held), "ckoen or locked high in WAIT"
        assert all(r["lol"] for r in held), "lol fell in WAIT"
        assert all(r["state"] == K["Q_WAIT"] and r["cp_en"] and not r["pre"] for r in held), \
            "left WAIT with AR clear"
        await read_all(h)
        assert reg(h, "A_ERR") & (1 << K["E_LOCK"]), f"ERR {reg(h, 'A_ERR'):#x}"
        assert reg(h, "A_STATE") == K["Q_WAIT"], f"STATE {reg(h, 'A_STATE')}"
        assert not reg(h, "A_STATUS") & (1 << K["T_LOCKED"]), "STATUS read locked"
        last = h.hist[-1]
        dut._log.info("%s at %s, N = %d, band %d: locked at %d, fault from %d, locked and ckoen "
                      "low from %d, ring at %.3f GHz (%.4f of N x fref), VCTRL %.3f V after %d "
                      "cycles in WAIT", kind, corner, h.ctl.n, code, k_lock, k0, k_drop,
                      last["f"] / 1e9, last["f"] / (h.ctl.n * h.b.fref), last["vctrl"],
                      h.k - k_drop)
        # the fault cleared: the loop pulls in, and locked and ckoen rise together in WAIT
        h.loop.fb_enabled, h.loop.f_scale = True, 1.0
        k_clear = h.k
        h.k_locked = None
        await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
        assert h.out["locked"] and h.out["ckoen"], f"no lock {MAX_CYCLES} cycles after the fault"
        after = since(h, k_drop)
        assert not any(r["pre"] for r in after), "searched with AR clear"
        assert h.out["trim"] == code, f"locked again in band {h.out['trim']}, not {code}"
        dut._log.info("fault cleared at %d: locked and ckoen high again at %d", k_clear, h.k)
    t.__name__ = t.__qualname__ = f"no_ar_{kind}_{corner}"
    return cocotb.test(name=t.__name__)(t)


def _no_ar_slip_test(corner: str):
    async def t(dut):
        """One FB edge dropped while locked with AR clear: the loop recovers on its own, locked
        and ckoen stay high throughout (no WAIT, no search), lol rises within two windows and
        clears when written."""
        h = await locked_no_ar(dut, corner)
        k0 = h.k + 2 * W

        def hook(h):
            if h.k == k0:
                h.loop.slip(-1)

        await h.run(2 * W + 2 * W + 2, hook=hook)
        lol = h.out["lol"]
        await h.run(6 * W)
        after = since(h, k0)
        peak = max(abs(r["f"] / (h.ctl.n * h.b.fref) - 1) for r in after)
        dut._log.info("slip at %s, N = %d: at cycle %d, lol %d two windows on, peak ring "
                      "frequency error %.1f %%", corner, h.ctl.n, k0, lol, 100 * peak)
        assert all(r["locked"] and r["ckoen"] for r in after), "locked or ckoen dropped"
        assert all(r["state"] == K["Q_LOCKED"] and not r["pre"] for r in after), "left LOCKED"
        assert lol, "lol low two windows after the slip"
        h.write_at(h.k + 2, K["A_STATUS"], 1 << K["T_LOL"])
        await h.run(3 + 3 * W)
        assert not h.out["lol"], "lol still high after clearing"
        assert all(r["locked"] and r["ckoen"] for r in since(h, k0))
    t.__name__ = t.__qualname__ = f"no_ar_slip_{corner}"
    return cocotb.test(name=t.__name__)(t)


for _c in LOCK_CORNERS:
    for _kind in ("fb_stopped", "railed_slow", "railed_fast"):
        globals()[f"no_ar_{_kind}_{_c}"] = _no_ar_persist_test(_kind, _c)
    globals()[f"no_ar_slip_{_c}"] = _no_ar_slip_test(_c)


# ---------------------------------------------------------------------- fractional mode

FRAC_T_OFF = 0.8e-9          # s, the pump's offset for the example blocks (development only)
# the architecture's fractions (section "Fractional-N mode"): NDIV, FRAC
FRAC_TARGETS = {"middle": (15, 0x5555), "near_integer": (17, 0xFF00), "near_half": (14, 0x7F00),
                "lsb": (16, 0x0001), "n16_3": (16, 0x4CCD)}
FRAC_N, FRAC_F = FRAC_TARGETS["n16_3"]


def frac_blocks(corner: str):
    """The corner's Blocks with the pump's offset, its own measured pfd.t_off; raises BenchError
    where a corner file has none. The example blocks (development only) take FRAC_T_OFF (a copy;
    the corner's Blocks are not changed)."""
    import copy
    b = blocks(corner)
    if b.pfd.t_off > 0.0:
        return b
    if os.environ.get("BORA_TB_BLOCKS") != "example":
        raise BenchError(f"the {corner} blocks carry no pump offset (pfd.t_off {b.pfd.t_off:g} s): "
                         "regenerate model/corners (make corners)")
    c = copy.deepcopy(b)
    c.pfd.t_off = FRAC_T_OFF
    return c


async def frac_locked(dut, corner="tt", n=FRAC_N, frac=FRAC_F, icp=None) -> Harness:
    """A harness locked from reset at NDIV + FRAC/2^16; fails if it does not lock."""
    h = Harness(dut, frac_blocks(corner))
    await h.start(writes_from_reset(h.seq, n, K["ICP_RST"] if icp is None else icp, frac))
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"], f"no lock within {MAX_CYCLES} cycles at {n} + {frac:#06x}/2^16"
    assert h.out["fracen"], "locked with fracen low"
    return h


def lead_range(rows: list[dict]) -> tuple[float, float]:
    """ns, FB's least and greatest lead on REF's next rise over rows."""
    x = [v for r in rows for v in r["lead"]]
    return min(x) * 1e9, max(x) * 1e9


def _frac_lock_test(corner: str, name: str):
    n, fr = FRAC_TARGETS[name]

    async def t(dut):
        """Lock from reset at a fractional target: locked at the cycle where the twin's
        lock_from_reset locks; fracen high from the restart on; P and EXT as the modulator's twin
        at every FB rise; then eight windows settled with no lol and locked held."""
        b = frac_blocks(corner)
        want, _, _ = lock_from_reset(b, n, frac=fr)
        h = await frac_locked(dut, corner, n, fr)
        assert h.k_locked == want, f"locked at cycle {h.k_locked}, the twin's lock_from_reset {want}"
        k_frac = next(r["k"] for r in h.hist if r["fracen"])
        assert all(r["fracen"] for r in since(h, k_frac)), "fracen fell"
        assert not any(r["ckoen"] for r in h.hist if r["k"] < h.k_locked), "ckoen before locked"
        kl = h.k
        await h.run(8 * W)
        after = since(h, kl)
        assert all(r["locked"] and r["ckoen"] and not r["lol"] for r in after), \
            "lock dropped or lol rose while settled"
        assert not any(r["lkin"] for r in after), "REF read high at an FB rise while settled"
        assert h.fb_checked >= len(after), f"P and EXT checked at {h.fb_checked} FB rises"
        lo, hi = lead_range(after)
        dut._log.info("%s (%d + %#06x/2^16) at %s: locked at cycle %d (%.3f us), band %d; FB "
                      "leads REF by %.3f to %.3f ns over 8 windows; P and EXT checked at %d FB "
                      "rises", name, n, fr, corner, h.k_locked, h.k_locked / b.fref * 1e6,
                      h.out["trim"], lo, hi, h.fb_checked)
    t.__name__ = t.__qualname__ = f"frac_lock_{corner}_{name}"
    return cocotb.test(name=t.__name__)(t)


for _c in LOCK_CORNERS:
    for _name in FRAC_TARGETS:
        globals()[f"frac_lock_{_c}_{_name}"] = _frac_lock_test(_c, _name)


@cocotb.test()
async def reset_no_x_frac(dut):
    """reset_no_x in fractional mode: no output X or Z from reset through a lock at
    16 + 0x4CCD/2^16, and an asynchronous reset in the middle of a cycle clears every output,
    fracen among them, and puts P and EXT back to N = 16."""
    h = Harness(dut, frac_blocks("tt"))
    await h.start(writes_from_reset(h.seq, FRAC_N, K["ICP_RST"], FRAC_F), check_reset=True)
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"] and h.out["fracen"]
    await Timer(1_300_000, unit="fs")
    dut.rst_n.value = 0
    await Timer(100_000, unit="fs")
    await ReadOnly()
    o = h.read_outputs()
    assert (o["en"], o["pre"], o["cp_en"], o["locked"], o["ckoen"], o["lol"], o["fracen"]) == \
        (0,) * 7, o
    assert (o["p"], o["ext"]) == (K["N_RST"] - 16, 0), o


@cocotb.test()
async def frac_pullin(dut):
    """The ring 3 % slow at VPRE from the close at 16 + 0x4CCD/2^16, so that the loop pulls in
    with windows at W while REF reads high at some FB rises: locked stays low while any of the
    last L windows read REF high, and rises at the first window end after L windows at W that
    read it low at every FB rise."""
    ratio = 0.97
    L = K["L"]
    h = Harness(dut, frac_blocks("tt"))
    await h.start(writes_from_reset(h.seq, FRAC_N, K["ICP_RST"], FRAC_F))
    nt = FRAC_N + FRAC_F / 65536
    st = {"close": None}

    def hook(h):
        if h.out["cp_en"] and st["close"] is None:
            st["close"], code = h.k, h.out["trim"]
            fit, vpre = h.loop.fits[code], h.b.bands[code].vpre
            h.loop.f_scale = ratio * nt * h.b.fref / float(fit.f(vpre))

    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"], hook=hook)
    assert h.out["locked"], f"no lock within {MAX_CYCLES} cycles"
    kl = h.k_locked
    kw = wait_start(h, st["close"])
    ends = list(range(kw + W, kl + 1, W))
    assert ends and ends[-1] == kl, f"locked at cycle {kl}, not a window end from {kw}"
    win = {e: h.window(e - W, e, key="lkin") for e in ends}
    good = {e: cnt == W and not hi for e, (cnt, hi) in win.items()}
    full = [e for e in ends if e - (L - 1) * W >= kw + W]
    blind = [e for e in full if all(win[e - i * W][0] == W for i in range(L))
             and any(win[e - i * W][1] for i in range(L))]   # where counts alone would lock
    dut._log.info("close at %d, windows from %d (count, REF read high): %s; locked at %d",
                  st["close"], kw, [win[e] for e in ends], kl)
    assert blind, "no L windows at W with REF read high by the lock: pull-in not exercised"
    assert all(good[kl - i * W] for i in range(L)), f"locked at cycle {kl} after bad windows"
    first = next(e for e in full if all(good[e - i * W] for i in range(L)))
    assert kl == first, f"locked at cycle {kl}, L good windows first at {first}"


async def _frac_railed(dut, side: str):
    b = frac_blocks("tt")
    h = Harness(dut, b)
    await h.start(writes_from_reset(h.seq, FRAC_N, K["ICP_RST"], FRAC_F))
    nt = FRAC_N + FRAC_F / 65536
    st = {"close": None, "code": None}

    def hook(h):
        if h.out["cp_en"] and st["close"] is None:
            st["close"], st["code"] = h.k, h.out["trim"]
            f_lo, f_hi = reach(h, st["code"])
            if side == "slow":      # the fastest point 0.5 % short
                h.loop.f_scale = (1 - RAIL_OFF) * nt * b.fref / f_hi
            else:                   # the slowest point 0.5 % over
                h.loop.f_scale = (1 + RAIL_OFF) * nt * b.fref / f_lo

    await h.run(MAX_CYCLES, until=lambda h: st["close"] is not None and h.out["pre"], hook=hook)
    assert st["close"] is not None and h.out["pre"], "no search after the close"
    closed = since(h, st["close"])
    assert not any(r["locked"] or r["ckoen"] for r in closed), "locked while railed"
    assert h.out["lol"], "lol low at the restart"
    kw = wait_start(h, st["close"])
    win = [h.window(a, a + W, key="lkin") for a in range(kw, h.k - W + 1, W)]
    dut._log.info("%s rail at %s: closed at %d (band %d), windows (count, REF read high) %s, "
                  "restart at %d", side, "tt", st["close"], st["code"], win, h.k)
    await read_all(h)
    assert reg(h, "A_ERR") & (1 << K["E_LOCK"]), f"ERR {reg(h, 'A_ERR'):#x}"


@cocotb.test()
async def frac_railed_slow(dut):
    """Fractional mode, the ring 0.5 % short of the target at its fastest from the close: never
    locked, lol and the lock error, then a search."""
    await _frac_railed(dut, "slow")


@cocotb.test()
async def frac_railed_fast(dut):
    """Fractional mode, the ring 0.5 % over the target at its slowest from the close: never
    locked, lol and the lock error, then a search."""
    await _frac_railed(dut, "fast")


@cocotb.test()
async def frac_fb_stopped(dut):
    """Fractional mode with no FB edges (the modulator frozen): the ring-not-running error,
    restarts, never locked; and FB stopped for three windows while locked: locked falls, a
    search, and a lock again."""
    h = Harness(dut, frac_blocks("tt"))
    await h.start(writes_from_reset(h.seq, FRAC_N, K["ICP_RST"], FRAC_F))
    h.loop.fb_enabled = False
    await h.run(1400)
    await read_all(h)
    assert not any(r["locked"] or r["ckoen"] for r in h.hist), "locked or ckoen rose"
    assert reg(h, "A_ERR") & (1 << K["E_RUN"]), f"ERR {reg(h, 'A_ERR'):#x}"
    states = [r["reg_rdata"] & 7 for r in h.hist if r["raddr"] == K["A_STATE"]]
    first = states.index(K["Q_SEARCH"])
    assert K["Q_BIAS"] in states[first:], "no restart after the search"
    h.loop.fb_enabled = True
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"], "no lock once FB runs"
    k0 = h.k + W

    def hook(h):
        h.loop.fb_enabled = not (k0 <= h.k < k0 + 3 * W)

    await h.run(MAX_CYCLES, until=lambda h: h.k > k0 + 3 * W and h.out["locked"], hook=hook)
    assert h.out["locked"], "no lock after FB came back"
    stopped = since(h, k0)
    assert any(not r["locked"] for r in stopped), "locked held with FB stopped"
    assert any(r["pre"] for r in stopped), "no search after FB stopped"


@cocotb.test()
async def frac_refused(dut):
    """Locked at N = 18: a FRAC byte other than 0 is refused (E_N, FRAC and the lock kept, no
    restart); then FRAC = 0x4CCD at N = 16 and N = 18 written while locked there: refused, the
    lock kept."""
    h = Harness(dut, frac_blocks("tt"))
    await h.start(writes_from_reset(h.seq, 18, K["ICP_RST"]))
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"], "no lock at N = 18"
    k0 = h.k
    h.write_at(k0 + 2, K["A_FRACL"], 0x10)
    h.write_at(k0 + 4, K["A_FRACH"], 0x01)
    await h.run(W)
    await read_all(h)
    assert (reg(h, "A_FRACL"), reg(h, "A_FRACH"), reg(h, "A_NDIV")) == (0, 0, 18)
    assert reg(h, "A_ERR") == 1 << K["E_N"], f"ERR {reg(h, 'A_ERR'):#x}"
    after = since(h, k0)
    assert all(r["locked"] and not r["fracen"] and (r["p"], r["ext"]) == (2, 0) for r in after)
    h2 = await frac_locked_again(h, FRAC_N, FRAC_F)
    k1 = h2.k
    h2.write_at(k1 + 2, K["A_ERR"], 0xF)
    h2.write_at(k1 + 4, K["A_NDIV"], 18)
    await h2.run(W)
    await read_all(h2)
    assert reg(h2, "A_NDIV") == FRAC_N and reg(h2, "A_ERR") == 1 << K["E_N"], \
        f"NDIV {reg(h2, 'A_NDIV')}, ERR {reg(h2, 'A_ERR'):#x}"
    assert all(r["locked"] and r["fracen"] for r in since(h2, k1)), "lock dropped"


async def frac_locked_again(h: Harness, n: int, frac: int) -> Harness:
    """From where h stands: NDIV, FRACH and FRACL written, run until locked; fails if not."""
    k = h.k
    h.write_at(k + 2, K["A_NDIV"], n)
    h.write_at(k + 3, K["A_FRACH"], frac >> 8)
    h.write_at(k + 4, K["A_FRACL"], frac & 0xFF)
    h.k_locked = None
    await h.run(MAX_CYCLES, until=lambda h: h.k > k + 4 and h.out["locked"])
    assert h.out["locked"] and h.out["fracen"], "no fractional lock"
    return h


@cocotb.test()
async def frac_write_locked(dut):
    """Locked at 16 + 0x4CCD/2^16: a FRACL write restarts the sequence at once (locked, ckoen low,
    PRE high) and the loop locks at the new target; then FRAC = 0 written: the next restart
    leaves fractional mode, fracen falls, and P and EXT hold N = 16 at every FB rise to the
    lock."""
    h = await frac_locked(dut)
    k0 = h.k + 2
    h.write_at(k0, K["A_FRACL"], 0x00)              # 0x4C00
    await h.run(2)
    assert h.k == k0 and not h.out["locked"] and not h.out["ckoen"] and h.out["pre"]
    assert h.out["fracen"], "fracen fell with FRAC still nonzero"
    h.k_locked = None
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"] and h.out["fracen"]
    dut._log.info("relocked at 16 + 0x4c00/2^16 after %d cycles, band %d", h.k_locked - k0,
                  h.out["trim"])
    k1 = h.k + 2
    h.write_at(k1, K["A_FRACH"], 0x00)
    await h.run(2)
    assert not h.out["fracen"] and h.out["pre"], "fracen high after FRAC = 0 and a restart"
    h.k_locked = None
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    after = since(h, k1)
    assert h.out["locked"] and all(not r["fracen"] and (r["p"], r["ext"]) == (0, 0)
                                   for r in after)


@cocotb.test()
async def frac_integer_unchanged(dut):
    """FRAC written 0 (both bytes) and the dither bit toggled before the search at N = 15: fracen
    low and the modulator held in reset throughout, P and EXT the integer decode at every FB
    rise, and the lock at the cycle of the integer lock_from_reset plus the two added writes."""
    b = blocks("tt")
    want, _, _ = lock_from_reset(b, 15)
    h = Harness(dut, b)
    w = {0: (K["A_FRACH"], 0), 1: (K["A_FRACL"], 0), 2: (K["A_CTRL"], CTRL_ON | 1 << K["C_DOFF"]),
         3: (K["A_CTRL"], CTRL_ON), 4: (K["A_NDIV"], 15)}
    await h.start(w)
    pe = []

    async def watch():
        while True:
            await RisingEdge(dut.clk_fb)
            await ReadOnly()
            pe.append((val(dut.p, "p"), val(dut.ext, "ext"), val(dut.u_sdm.rst_n, "rst_n")))

    task = cocotb.start_soon(watch())
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    task.cancel()
    assert h.out["locked"]
    assert not any(r["fracen"] for r in h.hist), "fracen rose"
    pe_late = pe[len(pe) // 4:]   # after the NDIV write
    assert pe_late and all(x == (7, 1, 0) for x in pe_late), \
        f"P, EXT, modulator reset at FB rises: {sorted(set(pe_late))}"
    assert h.k_locked == want + 4, f"locked at {h.k_locked}, integer lock_from_reset {want} + 4"


@cocotb.test()
async def frac_from_off(dut):
    """EN cleared at reset, FRAC written while off (no restart, integer mode kept), then EN set:
    no output X or Z with the ring stopped before (the modulator's P and EXT flip-flops never
    clocked), P and EXT show N = 16 through BIAS, and the loop locks in fractional mode."""
    h = Harness(dut, frac_blocks("tt"))
    w = {0: (K["A_CTRL"], 1 << K["C_AR"]), 3: (K["A_FRACH"], FRAC_F >> 8),
         4: (K["A_FRACL"], FRAC_F & 0xFF), 8: (K["A_CTRL"], CTRL_ON)}
    await h.start(w)
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"] and h.out["fracen"]
    off = [r for r in h.hist if 1 <= r["k"] < 8]
    assert all(not r["en"] and not r["fracen"] for r in off), "left OFF or fracen before EN"
    bias = [r for r in h.hist if r["pre"] and r["state"] == K["Q_BIAS"]]
    assert bias and all((r["p"], r["ext"]) == (0, 0) for r in bias), "P and EXT not N = 16 in BIAS"


# the last step between two bands at tt: the plan's switch target at N = 14 (code 5's count
# over FW x W at VPRE steps to the window there), where code 5 counts the window exactly and is
# kept, and the grid's 14 + 0x6000/2^16, where code 5 counts one under and code 6 seven over, and
# code 6 is kept (the nearer rule would keep 5); NDIV, FRAC, the code kept, c's count less FW x W
FRAC_CHOICE = ((14, 0x4521, 5, 0), (14, 0x6000, 6, -1))


@cocotb.test()
async def frac_last_step_choice(dut):
    """Fractional mode at tt, closed round the loop: every search count over FW x W reference
    cycles (the windows' counts read from the loop's FB edges as the logic takes them), and the
    last step ends on c where c counts FW x W exactly, on c+1 where c counts under it and c+1
    over, though c is nearer; each target locked from reset, the next written while locked."""
    w2 = K["FW"] * W
    starts: list[tuple[int, int]] = []

    def hook(h):
        s = h.seq
        if s.state == K["Q_SEARCH"] and s.cnting and s.tmr == w2 - 1:
            starts.append((h.k, h.out["trim"]))

    h = Harness(dut, frac_blocks("tt"))
    (n, fr, _, _) = FRAC_CHOICE[0]
    await h.start(writes_from_reset(h.seq, n, K["ICP_RST"], fr))
    for i, (n, fr, want, under) in enumerate(FRAC_CHOICE):
        k0 = h.k
        starts.clear()
        if i:
            h.write_at(k0 + 2, K["A_NDIV"], n)
            h.write_at(k0 + 3, K["A_FRACH"], fr >> 8)
            h.write_at(k0 + 4, K["A_FRACL"], fr & 0xFF)
            h.k_locked = None
        await h.run(MAX_CYCLES, until=lambda h: h.k > k0 + 4 and h.out["locked"], hook=hook)
        assert h.out["locked"] and h.out["fracen"], f"no lock at {n} + {fr:#06x}/2^16"
        closed = [r for r in since(h, k0 + 5) if r["cp_en"]][0]
        counts = [(t, h.window(k, k + w2)[0]) for k, t in starts]
        dut._log.info("%d + %#06x/2^16: search windows (code, count over %d) %s, closed on "
                      "band %d, locked at cycle %d", n, fr, w2, counts, closed["trim"], h.k)
        assert len(counts) == 5 and all(abs(c - w2) < w2 // 2 for _, c in counts), counts
        c1, cnt1 = counts[-1]
        c0 = dict(counts)[c1 - 1]
        assert cnt1 > w2 and c0 - w2 == under, counts
        assert closed["trim"] == want == (c1 - 1 if under == 0 else c1), \
            f"closed on band {closed['trim']}, {want} wanted"
        if under:
            assert abs(c0 - w2) < abs(cnt1 - w2), "c not nearer: the choice not shown"
