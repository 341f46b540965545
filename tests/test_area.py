"""Area estimate: the script's counting on a small made-up netlist, and doc/area.md up to date."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("doc_area", ROOT / "doc" / "area.py")
area = importlib.util.module_from_spec(_spec)
sys.modules["doc_area"] = area
_spec.loader.exec_module(area)

PARAMS = """* made-up parameters
.param rscale=1 cscale=1 wscale=1
.param cwire=0.15f
"""
LEAF = """* made-up leaf
.subckt leaf VDD VSS A Y
Nn Y A VSS VSS nmos_lvt l=20n nfin=3   $ inline comment
Np Y A VDD VDD pmos_lvt l=20n nfin=4
C1 Y VSS {2p*cscale}
R1 A y1 {1.5k*rscale}
Cw_y1 y1 VSS {cwire*cscale*wscale}
.ends leaf
"""
TOP = """* made-up top
.subckt bora_pll VDD VSS A
+ Y
X1 VDD VSS A m leaf
X2 VDD VSS m Y leaf
Nb Y m VSS VSS nmos_rvt l=20n nfin=5
C2 m VSS 0.5p
.ends bora_pll
"""


def _write(folder: Path, files: dict[str, str]) -> Path:
    folder.mkdir()
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


def test_counts_on_a_made_up_netlist(tmp_path):
    spice = _write(tmp_path / "spice", {"bora_params.sp": PARAMS, "leaf.sp": LEAF,
                                        "top.sp": TOP})
    rows = {r.block: r for r in area.build(spice)}
    assert set(rows) == {"bora_pll", "leaf"}
    leaf, top = rows["leaf"], rows["bora_pll"]
    assert (leaf.count, leaf.fets, leaf.fins) == (2, 4, 14)
    assert (top.count, top.fets, top.fins) == (1, 1, 5)
    # one 2 pF capacitor an instance, two instances; the wire load is not a capacitor of the area
    assert leaf.caps == [("C1", pytest.approx(2e-12, rel=1e-12))]
    assert leaf.cap_f == pytest.approx(4e-12, rel=1e-12)
    assert leaf.wires == 1
    assert leaf.res == [("R1", pytest.approx(1500.0, rel=1e-12))]
    assert top.cap_f == pytest.approx(0.5e-12, rel=1e-12)
    per_fin = area.FIN_PITCH_NM * area.GATE_PITCH_NM * 1e-6 * area.LAYOUT_FACTOR
    assert leaf.fet_um2 == pytest.approx(14 * per_fin, rel=1e-12)
    assert leaf.cap_um2 == pytest.approx(4000.0 / area.MOS_CAP_FF_UM2, rel=1e-12)
    text = area.render(area.build(spice))
    assert "| total | | 5 | 19 |" in text


def test_unknown_subcircuit_raises(tmp_path):
    spice = _write(tmp_path / "spice", {"bora_params.sp": PARAMS, "top.sp": TOP})
    with pytest.raises(area.AreaError, match="no subcircuit leaf"):
        area.build(spice)


def test_unreadable_line_raises(tmp_path):
    bad = LEAF.replace("Np Y A VDD VDD pmos_lvt l=20n nfin=4", "Np Y A VDD VDD pmos_lvt l=20n")
    spice = _write(tmp_path / "spice", {"bora_params.sp": PARAMS, "leaf.sp": bad, "top.sp": TOP})
    with pytest.raises(area.AreaError, match="nfin"):
        area.build(spice)


def test_other_gate_length_raises(tmp_path):
    bad = LEAF.replace("pmos_lvt l=20n nfin=4", "pmos_lvt l=40n nfin=4")
    spice = _write(tmp_path / "spice", {"bora_params.sp": PARAMS, "leaf.sp": bad, "top.sp": TOP})
    with pytest.raises(area.AreaError, match="l = 4e-08"):
        area.build(spice)


def test_committed_area_md_is_current():
    assert (ROOT / "doc" / "area.md").read_text() == area.render(area.build())
