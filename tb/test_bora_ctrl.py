"""Logic bench: bora_ctrl closed around the cycle-level loop."""

from __future__ import annotations

import cocotb
from cocotb.triggers import ReadOnly, Timer

from bench import Harness, blocks
from bora.pkg import SEQ_NAMES, read_pkg
from model.lock import MAX_CYCLES, lock_from_reset, writes_from_reset

K = read_pkg(need=SEQ_NAMES)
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
    """Runs until every address has been read since now."""
    h.regs = {}
    await h.run(8)


# ---------------------------------------------------------------------- reset

@cocotb.test()
async def reset_no_x(dut):
    """No output is X or Z from the first REF edge after reset, through a lock and an
    asynchronous reset in the middle of a cycle."""
    h = Harness(dut, blocks("tt"))
    await h.start(writes_from_reset(h.seq, 16, K["ICP_RST"]), check_reset=True)
    await h.run(MAX_CYCLES, until=lambda h: h.out["locked"])
    assert h.out["locked"]
    await Timer(1_300_000, unit="fs")
    dut.rst_n.value = 0
    await Timer(100_000, unit="fs")
    await ReadOnly()
    o = h.read_outputs()
    assert (o["en"], o["pre"], o["cp_en"], o["locked"], o["ckoen"], o["lol"]) == (0,) * 6, o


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
