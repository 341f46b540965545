"""Logic bench harness.

Blocks come from model/corners/<corner>.json; BORA_TB_BLOCKS=example takes tests/blocks_example
(development only).

Fractional mode (the logic's fracen high): the loop runs the modulator's twin with NDIV, FRAC, the
dither and the modulator's reset from the logic's twin, and P and EXT are checked after every FB
rise against the N(k) that the loop's divider takes from it.
"""

from __future__ import annotations

import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

ROOT = Path(__file__).resolve().parent.parent
for p in (str(ROOT), str(ROOT / "tests")):
    if p not in sys.path:
        sys.path.insert(0, p)

from model.blocks import Blocks, from_json  # noqa: E402
from model.bora_seq import Seq  # noqa: E402
from bora.pkg import read_pkg  # noqa: E402
from model.loopsim import Controls, Loop  # noqa: E402

CORNERS = ROOT / "model" / "corners"
LKW_DELAY_FS = 1_000_000          # lkw set 1 ns after the REF edge
OUTS = ("en", "trim", "pre", "cp_en", "icp", "p", "ext", "fracen", "ckoen", "locked", "lol",
        "reg_rdata")
NADDR = 1 << read_pkg(need=("AW",))["AW"]   # register addresses, read in turn


def n_of(p: int, ext: int) -> int:
    """The divider's N from its pins: 8 + P with EXT, else 16 + P."""
    return (8 if ext else 16) + p

_blocks: dict[str, Blocks] = {}


class BenchError(RuntimeError):
    """The bench cannot run: a corner file missing, a signal unknown, a twin mismatch."""


def blocks(corner: str) -> Blocks:
    """The corner's Blocks; raises BenchError if its file is missing."""
    if corner not in _blocks:
        if os.environ.get("BORA_TB_BLOCKS") == "example":
            from blocks_example import example
            _blocks[corner] = example()
        else:
            path = CORNERS / f"{corner}.json"
            if not path.is_file():
                raise BenchError(f"no corner file {path}")
            _blocks[corner] = from_json(path)
    return _blocks[corner]


def val(sig, name: str) -> int:
    """The signal's value as an integer; raises BenchError on X or Z."""
    s = str(sig.value)
    if not s or any(ch not in "01" for ch in s):
        raise BenchError(f"{name} is {s!r} at {get_sim_time('ns'):.3f} ns")
    return int(s, 2)


class Harness:
    """One bench run: the logic, its twin and one loop. At each REF rising edge: the outputs
    (X or Z fails) go to Loop.cycle, whose FB edges drive clk_fb (pulses a ring period wide) and
    whose LKW drives lkw 1 ns later; the twin takes the same writes and cycles, and any
    difference fails."""

    def __init__(self, dut, b: Blocks, twin: bool = True):
        self.dut = dut
        self.b = b
        self.period_fs = round(1e15 / b.fref)
        self.seq = Seq(fref=b.fref) if twin else None
        self.k = -1                     # the last REF edge taken
        self.loop: Loop | None = None
        self.writes: dict[int, tuple[int, int]] = {}
        self.out: dict[str, int] = {}
        self.ctl: Controls | None = None
        self.hist: list[dict] = []
        self.regs: dict[int, int] = {}  # register values as last read on the port
        self.k_locked: int | None = None
        self._seen_locked = False
        self._read_addr = 0
        self._lkw = 0
        self._mon = None                # the CKOEN monitor's task, from start()
        self.mon_edges = 0              # REF edges that it has sampled
        self.fb_checked = 0             # FB rises whose P and EXT were checked (fractional mode)
        self.pe_errors: list[str] = []  # P and EXT against the loop's N(k)

    # ------------------------------------------------------------------ start

    async def start(self, writes: dict[int, tuple[int, int]] | None = None,
                    check_reset: bool = False) -> None:
        """Reset, then stops before REF edge 0 (the first the sequencer takes); writes by cycle."""
        d = self.dut
        d.rst_n.value = 0
        d.clk_fb.value = 0
        d.lkw.value = 0
        d.reg_en.value = 0
        d.reg_we.value = 0
        d.reg_addr.value = 0
        d.reg_wdata.value = 0
        Clock(d.clk_ref, self.period_fs, unit="fs", impl="gpi").start(start_high=False)
        for _ in range(4):
            await RisingEdge(d.clk_ref)
            if check_reset:
                await ReadOnly()
                self.read_outputs()
        await FallingEdge(d.clk_ref)
        d.rst_n.value = 1
        for _ in range(2):              # the reset synchroniser
            await RisingEdge(d.clk_ref)
            if check_reset:
                await ReadOnly()
                self.read_outputs()
        await Timer(1, unit="fs")
        self.writes.update(writes or {})
        self.loop = Loop(self.b)
        self._drive_port(0)
        self._mon = cocotb.start_soon(self._ckoen_monitor())

    async def _ckoen_monitor(self) -> None:
        """CKOEN never high while locked is low, at every REF rising edge from REF edge 0 to the
        case's end; raises BenchError, which fails the case it runs in. It reads bora_ctrl's own
        ckoen and locked ports: both are flip-flops on the same REF edge, with no retiming in the
        logic, so no lag is allowed between them (the retiming on the ring's clock is bora_buf's,
        outside this bench)."""
        d = self.dut
        while True:
            await RisingEdge(d.clk_ref)
            await ReadOnly()
            ckoen, lock = val(d.ckoen, "ckoen"), val(d.locked, "locked")
            if ckoen and not lock:
                raise BenchError(f"REF edge {self.mon_edges} ({get_sim_time('ns'):.3f} ns): "
                                 "ckoen high while locked is low")
            self.mon_edges += 1

    # ------------------------------------------------------------------ outputs

    def read_outputs(self) -> dict[str, int]:
        o = {n: val(getattr(self.dut, n), n) for n in OUTS}
        self.out = o
        return o

    def controls(self) -> Controls:
        """The loop's controls from the logic's outputs; in fractional mode NDIV, FRAC, the dither
        and the modulator's reset, which the logic does not put out, from its twin (after the
        twin's edge), checked through P and EXT at every FB rise."""
        o = self.out
        if not o["fracen"]:
            return Controls(en=bool(o["en"]), trim=o["trim"], pre=bool(o["pre"]),
                            cp_en=bool(o["cp_en"]), icp=o["icp"], n=n_of(o["p"], o["ext"]))
        if self.seq is None:
            raise BenchError(f"cycle {self.k}: fractional mode needs the twin")
        t = self.seq.controls()
        return Controls(en=bool(o["en"]), trim=o["trim"], pre=bool(o["pre"]),
                        cp_en=bool(o["cp_en"]), icp=o["icp"], n=t.n, frac=t.frac,
                        dither=t.dither, fracen=True, sdm_run=t.sdm_run)

    def _compare(self) -> None:
        s = self.seq
        want = s.controls()
        got = self.ctl
        so = s.outs()
        pairs = {"controls": (got, want), "locked": (self.out["locked"], int(so.locked)),
                 "lol": (self.out["lol"], int(so.lol)), "ckoen": (self.out["ckoen"], int(so.ckoen)),
                 f"reg_rdata[{self._read_addr}]": (self.out["reg_rdata"], s.read(self._read_addr))}
        for name, (a, b) in pairs.items():
            if a != b:
                raise BenchError(f"cycle {self.k}: {name} is {a} in the logic, {b} in the twin")

    def _invariants(self) -> None:
        o = self.out
        if o["pre"] or not o["en"]:
            self._seen_locked = False
        if o["locked"]:
            self._seen_locked = True
        if o["ckoen"] and (o["pre"] or not self._seen_locked):
            raise BenchError(f"cycle {self.k}: ckoen high with pre {o['pre']}, not locked since "
                             "the last search")
        if o["locked"] and not o["ckoen"]:
            raise BenchError(f"cycle {self.k}: locked without ckoen")

    # ------------------------------------------------------------------ cycles

    def _drive_port(self, k: int) -> None:
        """Register port for REF edge k: the write scheduled there, else a read (addresses in
        turn)."""
        d = self.dut
        w = self.writes.get(k)
        d.reg_en.value = 1
        if w is not None:
            self._read_addr = w[0]
            d.reg_we.value = 1
            d.reg_wdata.value = w[1]
        else:
            self._read_addr = (k * 5) % NADDR
            d.reg_we.value = 0
            d.reg_wdata.value = 0
        d.reg_addr.value = self._read_addr

    async def _pulse(self, at_fs: int, width_fs: int, nk: int | None = None) -> None:
        """An FB pulse; with nk, P and EXT read before its fall must show N = nk."""
        await Timer(at_fs, unit="fs")
        self.dut.clk_fb.value = 1
        await Timer(width_fs, unit="fs")
        if nk is not None:
            got = n_of(val(self.dut.p, "p"), val(self.dut.ext, "ext"))
            self.fb_checked += 1
            if got != nk:
                msg = (f"{get_sim_time('ns'):.3f} ns: P and EXT give N = {got} after an FB rise, "
                       f"the loop's divider takes {nk}")
                self.pe_errors.append(msg)
                raise BenchError(msg)
        self.dut.clk_fb.value = 0

    async def _set_lkw(self, at_fs: int, v: int) -> None:
        await Timer(at_fs, unit="fs")
        self.dut.lkw.value = v

    async def run(self, cycles: int, until=None, hook=None) -> None:
        """Runs up to `cycles` REF edges; hook(h) runs before each loop cycle (changes to the
        loop or new writes); stops after the edge where until(h) is true."""
        d = self.dut
        half = self.period_fs // 2
        for _ in range(cycles):
            await RisingEdge(d.clk_ref)
            await ReadOnly()
            self.k += 1
            k = self.k
            if self._mon is None or self._mon.done() or self.mon_edges < k:
                raise BenchError(f"cycle {k}: the ckoen monitor is not running (edges sampled "
                                 f"{self.mon_edges})")
            w = self.writes.pop(k, None)
            self.read_outputs()
            self.regs[self._read_addr] = self.out["reg_rdata"]
            if self.pe_errors:
                raise BenchError(self.pe_errors[0])
            if self.seq is not None:
                self.seq.edge(w)
            self.ctl = self.controls()
            if self.seq is not None:
                self._compare()
            self._invariants()
            if self.out["locked"] and self.k_locked is None:
                self.k_locked = k
            if hook:
                hook(self)
            cyc = self.loop.cycle(self.ctl)
            if self.seq is not None:
                self.seq.sample(cyc)
            fall = cyc.t_ref + 0.5 / self.b.fref
            self.hist.append(dict(self.out, k=k, raddr=self._read_addr, vctrl=cyc.vctrl,
                                  f=cyc.f_ring, lkw=cyc.lkw, up=cyc.up, dn=cyc.dn,
                                  nfb=len(cyc.fb), fbe=sum(1 for t in cyc.fb if t < fall),
                                  state=self.seq.state if self.seq else -1,
                                  lkin=self.seq.lk1 if self.seq else cyc.lkw,
                                  lead=[cyc.t_ref + 1 / self.b.fref - t for t in cyc.fb]))
            await Timer(1, unit="fs")
            self._drive_port(k + 1)
            width = round(1e15 / cyc.f_ring) if cyc.f_ring > 0 else half // 4
            width = max(1, min(width, half // 2))
            if cyc.nk and len(cyc.nk) != len(cyc.fb):
                raise BenchError(f"cycle {k}: {len(cyc.fb)} FB edges, {len(cyc.nk)} N(k)")
            for i, t in enumerate(cyc.fb):
                rel = round((t - cyc.t_ref) * 1e15)
                if rel == half:         # keep the side of the falling edge that the twin sees
                    rel += 1 if t - cyc.t_ref >= 0.5 / self.b.fref else -1
                if rel < 2 and t < cyc.t_ref and self.ctl.fracen:
                    raise BenchError(f"cycle {k}: an FB edge before the REF edge")
                cocotb.start_soon(self._pulse(max(rel, 2) - 1, width,
                                              cyc.nk[i] if cyc.nk else None))
            if int(cyc.lkw) != self._lkw:
                self._lkw = int(cyc.lkw)
                cocotb.start_soon(self._set_lkw(LKW_DELAY_FS - 1, self._lkw))
            if until and until(self):
                return

    # ------------------------------------------------------------------ helpers

    def fb_sampled(self, k: int) -> int:
        """FB edges up to cycle k's falling REF edge; raises BenchError if k is not run yet."""
        if not 0 <= k < len(self.hist) or self.hist[k]["k"] != k:
            raise BenchError(f"cycle {k} not in the history")
        return sum(r["nfb"] for r in self.hist[:k]) + self.hist[k]["fbe"]

    def window(self, k_start: int, k_end: int, key: str = "lkw") -> tuple[int, bool]:
        """(count, LKW seen) of the window from REF edge k_start to k_end as the logic takes it:
        both through two falling-edge flip-flops, so cycles k_start - 1 to k_end - 2 for LKW.
        key "lkin": the lock window bit as the twin sampled it (REF at FB's rise in fractional
        mode). Raises BenchError if a cycle is not run yet."""
        if k_start < 2 or k_end <= k_start:
            raise BenchError(f"window {k_start}..{k_end} out of range")
        c = self.fb_sampled(k_end - 2) - self.fb_sampled(k_start - 2)
        return c, any(self.hist[j][key] for j in range(k_start - 1, k_end - 1))

    def write_at(self, k: int, addr: int, data: int) -> None:
        if k <= self.k:
            raise BenchError(f"write at cycle {k}, already past (cycle {self.k})")
        self.writes[k] = (addr, data)
