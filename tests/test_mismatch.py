"""Mismatch copies of the ring, bias and pump."""

from __future__ import annotations

import hashlib
import re
from pathlib import Path

import numpy as np
import pytest

from bora import mismatch as mm
from bora.spice import Setup

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
CELLS = ["bora_vco_stage", "bora_vco_bias", "bora_cp"]
MODELS = {f"{t}mos_{v}": (1 if t == "n" else -1) for t in "np" for v in ("lvt", "rvt", "slvt")}


def product_text() -> tuple[str, dict[str, str]]:
    """The cells as the oscillator bench reads them outside signoff, and the level bora_vco."""
    return ("\n".join((SPICE / f"{c}.sp").read_text() for c in CELLS),
            {"bora_vco": (SPICE / "bora_vco.sp").read_text()})


def transistors(text: str) -> dict[str, list[str]]:
    """Transistor lines by subcircuit."""
    _, defs = mm.parse(text)
    return {n: [ln for ln in d.body if ln[0] in "NnMm"] for n, d in defs.items()}


def delvt(line: str) -> list[float]:
    return [float(x) for x in re.findall(r"\bdelvtrand=(\S+)", line, re.I)]


def spice_digest() -> dict[str, str]:
    return {p.name: hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(SPICE.rglob("*.sp"))}


def test_every_transistor_gets_one_offset():
    cells, levels = product_text()
    mc = mm.mismatch_netlist(cells, levels, MODELS, seed=3)
    src = transistors(cells + "\n" + levels["bora_vco"])
    def count(cell):                     # units: an m=K instance is K devices
        return sum(mm.units(ln, mm.split(ln)[1])[0] for ln in src[cell])
    want = (7 * count("bora_vco_stage") + count("bora_vco_bias") + count("bora_cp")
            + count("bora_vco"))
    out = transistors(mc.cells + "\n" + mc.levels["bora_vco"])
    lines = [ln for body in out.values() for ln in body]
    assert len(lines) == want == len(mc.offsets)
    assert all(len(delvt(ln)) == 1 for ln in lines)
    # each written delvtrand is the negated threshold offset, in the order drawn
    assert sorted(delvt(ln)[0] for ln in lines) == pytest.approx(
        sorted(-o.dvth for o in mc.offsets), abs=1e-7)


def test_each_stage_instance_gets_its_own_copy():
    cells, levels = product_text()
    mc = mm.mismatch_netlist(cells, levels, MODELS, seed=5)
    _, lvl = mm.parse(mc.levels["bora_vco"])
    places = [ln.split() for ln in lvl["bora_vco"].body if ln[0] in "Xx"]
    stage = [p[-1].lower() for p in places if p[-1].lower().startswith("bora_vco_stage")]
    assert len(stage) == 7 and len(set(stage)) == 7
    assert "bora_vco_stage" not in stage           # the shared definition is not placed
    out = transistors(mc.cells)
    assert "bora_vco_stage" not in out
    sets = [tuple(delvt(ln)[0] for ln in out[s]) for s in stage]
    assert len(set(sets)) == 7                     # seven different draws
    assert all(len(s) == len(transistors(cells)["bora_vco_stage"]) for s in sets)
    # the bias and the pump are placed once and keep their names (the window run places them)
    assert "bora_vco_bias" in [p[-1].lower() for p in places]
    assert {"bora_vco_bias", "bora_cp"} <= set(out)
    paths = {o.path for o in mc.offsets}
    assert paths == {"bora_vco", "bora_vco/xb", "bora_cp"} | {f"bora_vco/x{k}" for k in range(1, 8)}


def test_same_seed_same_draw_other_seed_other_draw():
    cells, levels = product_text()
    a = mm.mismatch_netlist(cells, levels, MODELS, seed=7)
    b = mm.mismatch_netlist(cells, levels, MODELS, seed=7)
    c = mm.mismatch_netlist(cells, levels, MODELS, seed=8)
    assert a.cells == b.cells and a.levels == b.levels
    assert [o.dvth for o in a.offsets] != [o.dvth for o in c.offsets]


def test_sigma_of_the_draws():
    cells, levels = product_text()
    dv = np.concatenate([[o.dvth for o in mm.mismatch_netlist(cells, levels, MODELS, s).offsets]
                         for s in mm.SEEDS])
    assert len(mm.SEEDS) == 16
    assert abs(np.std(dv) / mm.SIGMA - 1) < 0.1
    assert abs(np.mean(dv)) < 0.1 * mm.SIGMA


def test_product_files_unchanged(tmp_path):
    before = spice_digest()
    cells, _ = product_text()
    net = tmp_path / "cells.spice"
    net.write_text(cells)
    setup = Setup(tmp_path, tmp_path / "header.spice", net, "tt", False)
    s, mc = mm.seed_setup(setup, MODELS, 11)
    assert spice_digest() == before
    assert net.read_text() == cells
    assert s.workdir == tmp_path / "seed11"
    assert s.netlist.read_text() == mc.cells
    assert (s.level_dir / "bora_vco.sp").read_text() == mc.levels["bora_vco"]
    assert "bora_vco_stage__x1" in s.preamble(["bora_vco"]) or \
        "bora_vco_stage__x1" in (s.level_dir / "bora_vco.sp").read_text()
    assert str(s.level_dir / "bora_vco.sp") in s.preamble(["bora_vco"])


SYNTH = """* a signoff-style cell and a raw one
.subckt inv A Y VDD VSS
Np Y A VDD VDD pmos_lvt l = 20n
+ nfin=2 $ continued, with a comment
Nn Y A VSS VSS nmos_lvt l=20n nfin=1 ; another comment
Cw Y VSS 1f
.ends inv
.subckt pair A Y VDD VSS
X1 A m VDD VSS inv
X2 m Y VDD VSS inv
.ends pair
"""
TOP = """.subckt top A Y VDD VSS
Xa A m VDD VSS pair
Xb m Y VDD VSS pair
.ends top
"""


def test_nested_copies_and_continuations():
    mc = mm.mismatch_netlist(SYNTH, {"top": TOP}, MODELS, seed=1, tops=("top",))
    out = transistors(mc.cells)
    assert set(out) == {f"inv__{a}_{b}" for a in ("xa", "xb") for b in ("x1", "x2")} | \
        {"pair__xa", "pair__xb"}
    lines = [ln for body in out.values() for ln in body]
    assert len(lines) == 8 and all(len(delvt(ln)) == 1 for ln in lines)
    assert any("nfin=2" in ln for ln in lines)
    assert not any("$" in ln or ";" in ln for ln in lines)


def test_m_units_each_get_their_own_offset():
    """An instance with m=3 is three units: three instances, each with its own draw, no m."""
    text = SYNTH.replace(".ends inv", "Nu Y A VSS VSS nmos_lvt l=20n nfin=4 m=3\n.ends inv")
    mc = mm.mismatch_netlist(text, {"top": TOP}, MODELS, seed=2, tops=("top",))
    _, defs = mm.parse(mc.cells)
    body = defs["inv__xa_x1"].body
    units = [ln for ln in body if ln.split()[0].startswith("Nu")]
    assert [ln.split()[0] for ln in units] == ["Nu_u1", "Nu_u2", "Nu_u3"]
    assert all(" m=" not in ln and "nfin=4" in ln and len(delvt(ln)) == 1 for ln in units)
    assert len({delvt(ln)[0] for ln in units}) == 3
    assert len(mc.offsets) == 4 * 5      # four inverters, each 2 devices and 3 units
    assert mm.units("N", ["nfin=4"]) == (1, ["nfin=4"])


@pytest.mark.parametrize("m", ["2.5", "0", "x"])
def test_refuses_an_m_that_is_not_a_unit_count(m):
    text = SYNTH.replace(".ends inv", f"Nu Y A VSS VSS nmos_lvt l=20n nfin=4 m={m}\n.ends inv")
    with pytest.raises(mm.MismatchError, match="m is not"):
        mm.mismatch_netlist(text, {"top": TOP}, MODELS, seed=1, tops=("top",))


@pytest.mark.parametrize("bad, err", [
    ("Nx Y A VSS VSS nmos_lvt l=20n nfin=1 delvtrand=0.01", "already holds"),
    ("Nx Y A VSS VSS nmos_odd l=20n nfin=1", "no kit model"),
    ("Xx A Y VDD VSS nowhere", "not among"),
])
def test_refuses_what_it_cannot_offset(bad, err):
    text = SYNTH.replace(".ends inv", bad + "\n.ends inv")
    with pytest.raises(mm.MismatchError, match=err):
        mm.mismatch_netlist(text, {"top": TOP}, MODELS, seed=1, tops=("top",))


def test_refuses_a_cell_no_top_reaches():
    text = SYNTH + ".subckt lone A VSS\nNl A A VSS VSS nmos_lvt l=20n nfin=1\n.ends lone\n"
    with pytest.raises(mm.MismatchError, match="no top reaches"):
        mm.mismatch_netlist(text, {"top": TOP}, MODELS, seed=1, tops=("top",))


def test_kit_offset_is_a_threshold_shift(tmp_path, monkeypatch):
    """delvtrand on each kit transistor model of the cells, one ngspice DC run at tt."""
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    setup = Setup.from_env(workdir=tmp_path, corner="tt", cells=CELLS)
    models = mm.kit_models(setup.header)
    assert all(MODELS[m] == models[m] for m in MODELS)
    got = mm.check_offset(setup, sorted(MODELS), models, 0.7, 25.0)
    for lo, hi in got.values():
        assert -mm.SIGMA * 1.02 < lo <= hi < -mm.SIGMA * 0.98


def test_read_steps_reads_the_last_two_periods_and_flags_a_short_step():
    steps = [mm.RingStep(0, 0.1, 0.7, 1e-9, 2e-9), mm.RingStep(0, 0.5, 0.7, 0.6e-9, 1e-9)]
    ts = np.concatenate([[0.0], np.cumsum([s.length for s in steps])])
    t = np.arange(0.0, ts[-1], 1e-12)
    f = np.where(t < ts[1], 3.0e9, 1.2e9)          # 1 ns at 1.2 GHz holds one or two edges
    phase = np.concatenate([[0.0], np.cumsum(2 * np.pi * f[:-1] * np.diff(t))])
    out = 0.35 - 0.35 * np.cos(phase)
    (f0, n0, p0), (f1, n1, p1) = mm.read_steps(t, out, steps)
    assert f0 == pytest.approx(3.0e9, rel=1e-4) and n0 >= 3 and p0 == pytest.approx(1 / 3.0e9,
                                                                                 rel=1e-4)
    assert f1 is None and n1 < 3


def band(code, f_hi, f_lo):
    return mm.Band(code, np.array([0.1, 0.5]), np.array([f_hi, f_lo]))


def test_cover_and_overlap_of_bands_that_miss_the_row():
    low = [band(c, 2.0e9 + 0.1e9 * c, 1.5e9 + 0.1e9 * c) for c in range(16)]   # up to 3.5 GHz
    assert mm.cover(low) == pytest.approx((1.5e9, 3.5e9))
    assert mm.overlap([band(c, 2.0e9 + 0.05e9 * c, 1.5e9 + 0.05e9 * c) for c in range(16)]) is None
    gap = [band(0, 3.0e9, 2.0e9), band(1, 3.9e9, 2.9e9), band(2, 5.0e9, 4.2e9)]
    assert mm.cover(gap) == pytest.approx((2.0e9, 3.9e9))     # the range nearest 4 GHz
    ok = [band(c, 3.0e9 + 0.3e9 * c, 2.4e9 + 0.3e9 * c) for c in range(8)]
    share, c = mm.overlap(ok)
    assert share == pytest.approx(100 * 0.3 / 0.6)


def test_bias_nodeset_names_the_ring_runs_bias_nets():
    _, levels = product_text()
    line = mm.bias_nodeset(levels, {"a": 0.5, "vddh": 1.0, "wb_vn": 0.5}, 0.7)
    assert line == ".nodeset v(xosc.xb.a)=0.35 v(xosc.xb.vddh)=0.7"
    assert mm.bias_nodeset({"top": TOP}, {"a": 0.5}, 0.7) == ""


def test_reruns_settle_as_the_first_pass_does():
    RS = mm.RingStep
    short = [RS(3, 0.6, 0.7, 0.0, 1e-9), RS(4, 0.6, 0.7, 0.0, 1e-9), RS(4, 0.1, 0.7, 0.0, 1e-9),
             RS(6, 0.6, 0.7, 0.0, 1e-9)]
    got = mm.rerun_settles(short)
    # the run's first step, a code step at a held VCTRL, a VCTRL step, then both at once
    assert [s.settle for s in got] == pytest.approx(
        [mm.CODE_SETTLE, mm.CODE_SETTLE, mm.V_SETTLE, mm.CODE_SETTLE + mm.V_SETTLE])
    assert [(s.code, s.vctrl, s.meas) for s in got] == [(s.code, s.vctrl, s.meas) for s in short]


def test_later_parts_measure_from_the_part_before():
    floor = lambda c: 1e9 * (1 + c)               # noqa: E731
    a, b = 0.1, 0.6
    # a seed that follows the floor's rise at the low end and barely rises at the high end
    got = {(c, a): 2.0 * floor(c) for c in range(4)} | {(c, b): 1.5e9 for c in range(4)}
    fl = mm.part_floors(got, a, b, range(4), floor)
    fa, fb = fl(7)
    assert fa == pytest.approx(mm.FLOOR_SHARE * 2.0 * floor(7))
    assert fb == pytest.approx(mm.FLOOR_SHARE * 1.5e9)   # no rise: the top code's own
    steps = mm.band_steps(a, b, 0.7, floor, [4, 5], fl)
    assert [(s.code, s.vctrl) for s in steps] == [(4, a), (4, b), (5, b), (5, a)]
    assert steps[0].meas == pytest.approx(mm.MEAS / fl(4)[0])
    assert steps[1].meas == pytest.approx(mm.MEAS / fl(4)[1])
    # the first part: FLOOR_A and FLOOR_B times f_floor
    st = mm.band_steps(a, b, 0.7, floor, [0])
    assert st[0].meas == pytest.approx(mm.MEAS / (mm.FLOOR_A * floor(0)))
    assert st[1].meas == pytest.approx(mm.MEAS / (mm.FLOOR_B * floor(0)))
