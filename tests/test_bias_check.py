"""Bias check: its deck, parsing and judging on synthetic currents (no ngspice)."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bias_check as bc  # noqa: E402
from bora.spice import Setup, SimError  # noqa: E402

NAMES = list(bc.PROBES) + list(bc.NEAR)


def fake_out(ivn=2.7e-3, n_copy=1 / 3, p_copy=1 / 3, s=1.04, near=0.02, irs=1.2e-3) -> dict:
    """ngspice's figures for a bias whose VN stack current goes as VDD^s; PMOS currents negative,
    as ids reads them."""
    out = {"bias_check_done": 1.0}
    for k, x in enumerate(bc.PUSH):
        i = ivn * x ** s
        vals = {"ivn": i, "ivp": -i, "irs": irs * x, "isn": i * n_copy, "isp": -i * p_copy,
                "isn0": i * n_copy * (1 - near), "isn1": i * n_copy * (1 + near / 2),
                "isp0": -i * p_copy * (1 + near), "isp1": -i * p_copy * (1 - near / 2)}
        out.update({f"{n}_{k}": v for n, v in vals.items()})
    return out


def checks_of(corner="tt", **kw):
    return {c.name: c for c in bc.judge(corner, bc.parse(fake_out(**kw)))}


def test_deck_holds_the_lock_point_and_reads_every_step():
    st = Setup(Path("/tmp/w"), Path("/tmp/h.spice"), Path("/tmp/c.spice"), "tt", False)
    d = bc.deck(st, 0.7, 7, 0.3486)
    assert "Xb VDD 0 VDD 0 VDD VDD VDD VCTRL VP VN IBCP VPRE bora_vco_bias" in d
    assert "Vct VDD VCTRL 0.3514" in d                     # VCTRL held 0.3514 V below VDD
    assert "Eon on 0 VDD 0 0.5" in d and "Eop op 0 VDD 0 0.5" in d
    assert "Xsn VDD 0 VDD on VP VN bora_vco_stage" in d   # IN high: the NMOS stack conducts
    assert "Xsp VDD 0 0 op VP VN bora_vco_stage" in d     # IN low: the PMOS stack conducts
    for x in bc.PUSH:
        assert f"alter Vsup dc = {0.7 * x:.6g}" in d
    assert d.count("\nop\n") == len(bc.PUSH)
    for name in bc.expected_names()[:-1]:
        assert f"print {name}\n" in d
    assert "bora_vco_bias" in bc.CELLS and "bora_vco_stage" in bc.CELLS


def test_parse_takes_magnitudes_and_refuses_gaps():
    steps = bc.parse(fake_out())
    assert len(steps) == len(bc.PUSH)
    assert all(v > 0 for st in steps for v in st.values())
    out = fake_out()
    del out["isn_1"]
    with pytest.raises(SimError):
        bc.parse(out)
    out = fake_out()
    out["ivp_2"] = 0.0
    with pytest.raises(SimError):
        bc.parse(out)
    out = fake_out()
    out["ivn_0"] = float("nan")
    with pytest.raises(SimError):
        bc.parse(out)


def test_slope_of_a_power_law():
    assert bc.slope(0.98, 1.0, 1.02) == pytest.approx(1.0)
    steps = bc.parse(fake_out(s=0.66))
    assert bc.slope(*(st["ivn"] for st in steps)) == pytest.approx(0.66, abs=2e-3)


def test_bands_follow_their_reasons():
    assert bc.COPY * (1 - bc.COPY_TOL) < 1 / 3 < bc.COPY * (1 + bc.COPY_TOL)
    assert 2 / 9 < bc.COPY * (1 - bc.COPY_TOL)            # a 1:4.5 copy is outside
    lo, hi = bc.SLOPE_BAND
    assert lo == pytest.approx(max(bc.A_RING.values()) - bc.PUSH_LIMIT)
    assert hi == pytest.approx(min(bc.A_RING.values()) + bc.PUSH_LIMIT)
    assert lo < 1.0 < hi                                  # the ring's ~1/VDD slope is inside
    assert set(bc.A_RING) == set(bc.LOCK) == set(bc.CORNERS)


def test_a_sound_bias_holds():
    ch = checks_of()
    assert all(c.ok for c in ch.values())
    assert ch["nmos_copy"].value == pytest.approx(1 / 3)
    assert ch["supply_slope"].value == pytest.approx(1.04, abs=2e-3)
    assert "holds" in ch["pmos_copy"].line()


@pytest.mark.parametrize("kw, bad", [
    ({"n_copy": 2 / 9}, {"nmos_copy"}),                   # starving NMOS at 200 fins
    ({"p_copy": 0.25}, {"pmos_copy"}),
    ({"n_copy": 0.40}, {"nmos_copy"}),
    ({"s": 0.66}, {"supply_slope"}),                      # a third of the VDD share
    ({"s": 1.6}, {"supply_slope"}),
])
def test_a_slip_fails_its_own_check(kw, bad):
    ch = checks_of(**kw)
    assert {n for n, c in ch.items() if not c.ok} == bad
    assert all("OUTSIDE" in ch[n].line() for n in bad)


def test_summary_says_failed_only_on_a_failure():
    good = bc.judge("tt", bc.parse(fake_out())) + bc.judge("ss", bc.parse(fake_out()))
    lines, rc = bc.summary(good)
    assert rc == 0 and not any(bc.FAILED in ln for ln in lines)
    assert "tt, ss" in lines[0]
    lines, rc = bc.summary(good + bc.judge("ff", bc.parse(fake_out(s=0.7))))
    assert rc == 1 and bc.FAILED in lines[-1] and "ff supply_slope" in lines[-1]
    lines, rc = bc.summary([])
    assert rc == 2 and not any(bc.FAILED in ln for ln in lines)
    nan = bc.Check("tt", "x", float("nan"), 0.0, 1.0, "")
    assert not nan.ok


class FakeSetup:
    """Stands in for bora.spice.Setup: no header, no kit."""
    def __init__(self, workdir):
        self.workdir = Path(workdir)

    @classmethod
    def from_env(cls, workdir=None, **kw):
        return cls(workdir)

    def preamble(self, levels=()):
        return ""


def run_main(monkeypatch, capsys, runner, argv=()):
    monkeypatch.setattr(bc, "Setup", FakeSetup)
    monkeypatch.setattr(bc, "run", runner)
    rc = bc.main(["--workdir", "/tmp/bias_check_test", *argv])
    return rc, capsys.readouterr().out


def test_main_passes_and_fails_on_its_figures(monkeypatch, capsys):
    rc, out = run_main(monkeypatch, capsys, lambda *a, **k: fake_out())
    assert rc == 0 and bc.FAILED not in out
    assert len([ln for ln in out.splitlines() if " band " in ln]) == 9
    rc, out = run_main(monkeypatch, capsys, lambda *a, **k: fake_out(n_copy=2 / 9))
    assert rc == 1 and bc.FAILED in out


def test_a_run_that_cannot_be_made_is_no_catch(monkeypatch, capsys):
    def broken(*a, **k):
        raise SimError("op: ngspice failed (exit 1)")
    rc, out = run_main(monkeypatch, capsys, broken)
    assert rc == 2 and bc.FAILED not in out and "could not run" in out
    rc, out = run_main(monkeypatch, capsys, lambda *a, **k: fake_out(), ["--corners", "tt,xx"])
    assert rc == 2 and bc.FAILED not in out
