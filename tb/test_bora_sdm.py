"""Logic bench cases of bora_sdm: the RTL against its twin, model/bora_sdm."""

from __future__ import annotations

import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.bora_sdm import SYNC_RISES, Sdm, decode  # noqa: E402

PERIOD_PS = 2000            # FB: any period does, the logic is clocked by it alone
RISES = 2000                # compared rises a case
SEED = 20                   # the random FRACs' seed


def val(sig, name: str) -> int:
    """The signal's value as an integer; fails on X or Z."""
    s = str(sig.value)
    assert s and all(ch in "01" for ch in s), f"{name} is {s!r}"
    return int(s, 2)


def shown(dut) -> int:
    """The N that p and ext show."""
    p, ext = val(dut.p, "p"), val(dut.ext, "ext")
    return 8 + p if ext else 16 + p


async def start(dut) -> None:
    dut.rst_n.value = 0
    dut.ndiv.value = 16
    dut.frac.value = 0
    dut.dither_en.value = 1
    cocotb.start_soon(Clock(dut.clk_fb, PERIOD_PS, unit="ps").start())
    await FallingEdge(dut.clk_fb)


async def release(dut, ndiv: int) -> None:
    """rst_n released in the middle of an FB period; the synchroniser's rises show ndiv."""
    await Timer(PERIOD_PS // 4, unit="ps")
    dut.rst_n.value = 1
    for _ in range(SYNC_RISES):
        await FallingEdge(dut.clk_fb)
        assert shown(dut) == ndiv, f"N {shown(dut)} while the synchroniser releases, ndiv {ndiv}"


async def compare(dut, twin: Sdm, rises: int) -> None:
    """rises FB rises, p and ext read at each falling edge against the twin."""
    for k in range(rises):
        await FallingEdge(dut.clk_fb)
        want, got = twin.step(), shown(dut)
        assert got == want, (f"rise {k} after release: N {got}, twin {want} (ndiv {twin.ndiv}, "
                             f"frac {twin.frac:#06x}, dither {twin.dither})")
        assert decode(got) == (val(dut.p, "p"), val(dut.ext, "ext"))


@cocotb.test()
async def twin_random_frac(dut):
    """Seeded random ndiv and FRAC, the dither off and on: N(k) rise by rise as the twin's."""
    rng = np.random.default_rng(SEED)
    await start(dut)
    for i in range(8):
        ndiv, frac, dither = int(rng.integers(14, 19)), int(rng.integers(1, 1 << 16)), i % 2 == 1
        dut.rst_n.value = 0
        dut.ndiv.value, dut.frac.value, dut.dither_en.value = ndiv, frac, int(dither)
        await FallingEdge(dut.clk_fb)
        assert shown(dut) == ndiv, "N in reset is not ndiv"
        await release(dut, ndiv)
        await compare(dut, Sdm(ndiv, frac, dither), RISES)
        dut._log.info("ndiv %d, frac %#06x, dither %s: %d rises as the twin", ndiv, frac,
                      dither, RISES)


@cocotb.test()
async def reset_in_the_middle(dut):
    """An asynchronous reset in the middle of an FB period while running: ndiv's decode from
    the next rise, the accumulators and the LFSR back to their start after the release."""
    ndiv, frac = 15, 0x4CCD
    await start(dut)
    dut.ndiv.value, dut.frac.value, dut.dither_en.value = ndiv, frac, 1
    await release(dut, ndiv)
    twin = Sdm(ndiv, frac, True)
    await compare(dut, twin, 700)
    await Timer(PERIOD_PS // 3, unit="ps")
    dut.rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.clk_fb)
        await FallingEdge(dut.clk_fb)
        assert shown(dut) == ndiv, "N in reset is not ndiv"
    await release(dut, ndiv)
    twin.reset()
    await compare(dut, twin, 700)
