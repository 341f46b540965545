"""Loop block measurements: the pure readings on synthetic inputs."""

import math
from pathlib import Path

import numpy as np
import pytest

from bora import blocks_loop as bl
from bora import divspeed
from bora.spice import Setup, SimError

LF = """* title
.subckt bora_lf VDD VSS VCTRL PRE VPRE
R1 VCTRL nz {2.7k*rscale}
C1 nz VDD {68p*cscale}
C2 VCTRL VDD {4.3p*cscale}
Nsv VCTRL PRE VPRE VSS nmos_lvt l=20n nfin=16
Cw_nz nz VSS {cwire*cscale}
.ends bora_lf
"""


# ---------------------------------------------------------------- numbers and parameters

@pytest.mark.parametrize("text, value", [("2.7k", 2.7e3), ("68p", 68e-12), ("0.15f", 0.15e-15),
                                         ("1e-3", 1e-3), ("{0.7}", 0.7), ("-40", -40.0),
                                         ("2meg", 2e6), ("3G", 3e9)])
def test_spice_number(text, value):
    assert bl.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "2.7kk", "1e", "{vdd}"])
def test_spice_number_refuses(text):
    with pytest.raises(bl.LoopMeasError):
        bl.spice_number(text)


def test_parse_params_last_wins():
    p = bl.parse_params(".param rscale=1 cscale=1 wscale=1\n* c\n.temp 125\n"
                        ".param vdd = 0.665\n.PARAM wscale=2  $ doubled\n")
    assert p == {"rscale": "1", "cscale": "1", "wscale": "2", "vdd": "0.665", "temp": "125"}


@pytest.mark.parametrize("text", [".param rscale", ".temp", ".temp 25 40"])
def test_parse_params_refuses(text):
    with pytest.raises(bl.LoopMeasError):
        bl.parse_params(text)


# ---------------------------------------------------------------- the filter

def test_filter_values():
    assert bl.filter_values(LF) == pytest.approx({"r1": 2.7e3, "c1": 68e-12, "c2": 4.3e-12})


def test_filter_of_the_project_netlist():
    v = bl.filter_values((bl.SPICE / "bora_lf.sp").read_text())
    assert set(v) == {"r1", "c1", "c2"} and all(x > 0 for x in v.values())


@pytest.mark.parametrize("old, new", [
    ("R1 VCTRL nz {2.7k*rscale}", "R1 VCTRL nz 2.7k"),                    # no scale
    ("R1 VCTRL nz {2.7k*rscale}", "R1 VCTRL nz {2.7k*cscale}"),           # wrong scale
    ("R1 VCTRL nz {2.7k*rscale}", "R1 VCTRL VDD {2.7k*rscale}"),          # wrong nodes
    ("C2 VCTRL VDD {4.3p*cscale}", ""),                                   # missing
    ("C2 VCTRL VDD {4.3p*cscale}", "C2 VCTRL VDD {4.3p*cscale}\nC2 VCTRL VDD {1p*cscale}"),
    ("C2 VCTRL VDD {4.3p*cscale}", "C2 VCTRL VDD {4.3p*cscale}\nC3 nz VDD {1p*cscale}"),
    ("C2 VCTRL VDD {4.3p*cscale}", "C2 VCTRL VDD {4.3p*cscale}\nR2 VCTRL nz 1k"),
    ("VCTRL PRE VPRE\n", "VCTRL PRE\n"),                                  # ports
    (".subckt bora_lf", ".subckt bora_lf2"),                              # no cell
])
def test_filter_values_refuses_other_forms(old, new):
    text = LF.replace(old, new, 1)
    assert text != LF
    with pytest.raises(bl.LoopMeasError):
        bl.filter_values(text)


# ---------------------------------------------------------------- the pump

def _pump(v, mid=50e-6, ibu=49.8e-6, ibd=49.8e-6):
    # flat over 0.2..0.5 V, falling by 2.2 per volt outside: 10 % at 45.5 mV beyond
    up = mid * np.clip(1 - 2.2 * np.clip(0.2 - v, 0, None) - 2.2 * np.clip(v - 0.5, 0, None),
                       0.05, None)
    dn = up * 1.01
    return bl.pump_code(1, v, up, dn, np.full_like(v, ibu), np.full_like(v, ibd))


def test_pump_code_window_and_ibcp():
    v = np.round(np.arange(0.01, 0.70, 0.005), 4)
    p = _pump(v)
    assert p.window[0] == pytest.approx(0.155, abs=1e-9)
    assert p.window[1] == pytest.approx(0.545, abs=1e-9)
    assert p.i_bcp == pytest.approx(49.8e-6)
    assert p.code == 1 and len(p.up) == len(v)


def test_pump_code_refuses_disagreeing_ibcp():
    v = np.round(np.arange(0.01, 0.70, 0.005), 4)
    with pytest.raises(bl.LoopMeasError):
        _pump(v, ibu=49.8e-6, ibd=49.0e-6)


def test_pump_code_refuses_a_current_that_is_not_positive():
    v = np.round(np.arange(0.01, 0.70, 0.005), 4)
    up = np.full_like(v, 50e-6)
    up[0] = -1e-9
    with pytest.raises(bl.LoopMeasError):
        bl.pump_code(0, v, up, up, np.full_like(v, 5e-5), np.full_like(v, 5e-5))


# ---------------------------------------------------------------- the bands

def test_cheb_nodes():
    x = bl.cheb_nodes(0.1, 0.5, 6)
    assert x[0] == pytest.approx(0.1) and x[-1] == pytest.approx(0.5)
    assert np.all(np.diff(x) > 0)
    assert np.allclose(x + x[::-1], 0.6)               # symmetric about the middle
    assert x[1] - x[0] < x[2] - x[1]                   # denser at the ends
    with pytest.raises(bl.LoopMeasError):
        bl.cheb_nodes(0.5, 0.1, 6)


def test_band_plan_snakes():
    steps = bl.band_plan(0.1, 0.5, 0.7, lambda c: 1e9 + 0.2e9 * c, n=6)
    assert len(steps) == 16 * 6
    for c in range(15):
        last, first = steps[6 * c + 5], steps[6 * c + 6]
        assert first.code == c + 1 and first.vctrl == last.vctrl   # a code step only
        assert first.settle == bl.CODE_SETTLE
    assert all(s.vdd == 0.7 and s.vctrl is not None for s in steps)


def _points(code, v, f, vpre_of_v, ib=40e-6):
    return [bl.RingPoint(bl.RingStep(code, float(x), 0.7, 1e-9, 1e-9), float(y), float(x),
                         float(vpre_of_v(x)), ib, 4) for x, y in zip(v, f)]


def test_band_curve_vpre_and_f_there():
    v = bl.cheb_nodes(0.1, 0.55, 6)
    f = 4.0e9 - 3.0e9 * (v - 0.33) + 1.0e9 * (v - 0.33) ** 2   # a known quadratic
    # VPRE = 0.3 + 0.1 * VCTRL: the fixed point is 0.3 / 0.9
    bc = bl.band_curve(5, _points(5, v[::-1], f[::-1], lambda x: 0.3 + 0.1 * x))
    vp = 0.3 / 0.9
    assert bc.vpre == pytest.approx(vp, abs=1e-9)
    assert bc.f_vpre == pytest.approx(4.0e9 - 3.0e9 * (vp - 0.33) + 1.0e9 * (vp - 0.33) ** 2,
                                      rel=1e-9)
    assert np.all(np.diff(bc.vctrl) > 0)
    assert bl.kvco(bc, 0.4) == pytest.approx(-3.0e9 + 2.0e9 * (0.4 - 0.33), rel=1e-6)


def test_band_curve_refuses_a_rising_band():
    v = bl.cheb_nodes(0.1, 0.55, 6)
    f = 4.0e9 - 3.0e9 * (v - 0.33)
    f[3] = f[2] * 1.01
    with pytest.raises(bl.LoopMeasError):
        bl.band_curve(0, _points(0, v, f, lambda x: 0.33))


def test_band_curve_refuses_vpre_outside_the_points():
    v = bl.cheb_nodes(0.1, 0.55, 6)
    with pytest.raises(bl.LoopMeasError):
        bl.band_curve(0, _points(0, v, 4e9 - 3e9 * v, lambda x: 0.6))


# ---------------------------------------------------------------- search points

def _corner(name="tt", vdd=0.7, temp=25.0):
    return bl.Corner(name, vdd, temp, 1.0, 1.0, 1.0)


def test_search_plan_at_tt_runs_both_supplies():
    steps, vdds = bl.search_plan(125.0, _corner(), lambda c: 1e9 + 0.2e9 * c)
    assert vdds == [0.665, 0.735]
    assert steps[0].code == 15 and steps[0].vctrl == 0.0 and steps[0].vdd == 0.7
    tied = steps[1:]
    assert len(tied) == 32 and all(s.vctrl is None for s in tied)
    for vdd in vdds:
        assert sorted(s.code for s in tied if s.vdd == vdd) == list(range(16))
    # at each code both supplies in turn; a code step leaves the supply where it was
    for i in range(16):
        x, y = tied[2 * i], tied[2 * i + 1]
        assert x.code == y.code == 15 - i and x.vdd != y.vdd and y.settle == bl.TIE_VDD
        if i:
            assert x.vdd == tied[2 * i - 1].vdd and x.settle == bl.TIE_CODE
    assert tied[0].settle == bl.TIE_FIRST


def test_search_plan_leaves_out_the_corners_own_point():
    steps, vdds = bl.search_plan(125.0, _corner("ss", 0.665, 125.0), lambda c: 1e9)
    assert vdds == [0.735] and len(steps) == 17
    steps, vdds = bl.search_plan(40.0, _corner("ss", 0.665, 125.0), lambda c: 1e9)
    assert vdds == [0.665, 0.735]


# ---------------------------------------------------------------- the buffer's instance

def _setup(tmp_path, subckt):
    net = tmp_path / "cells.spice"
    net.write_text(f"{subckt}\nN1 a b c d nmos\n.ends\n")
    return Setup(tmp_path, tmp_path / "header.spice", net, "tt", False)


def test_buf_line_follows_the_ports(tmp_path):
    s = _setup(tmp_path, ".subckt bora_buf VDD VSS IN OUT")
    assert bl._buf_line(s, "OUT", "cko") == "Xbuf VDD 0 OUT cko bora_buf"
    s = _setup(tmp_path, ".subckt bora_buf VDD VSS IN CKOEN OUT")
    assert bl._buf_line(s, "OUT", "cko") == "Xbuf VDD 0 OUT VDD cko bora_buf"
    s = _setup(tmp_path, ".subckt bora_buf VDD VSS IN CKOEN EN OUT")
    assert bl._buf_line(s, "OUT", "cko") == "Xbuf VDD 0 OUT VDD VDD cko bora_buf"


def test_buf_line_refuses_an_unknown_port(tmp_path):
    with pytest.raises(bl.LoopMeasError):
        bl._buf_line(_setup(tmp_path, ".subckt bora_buf VDD VSS IN TEST OUT"), "OUT", "cko")


def test_corner_of_reads_the_header(tmp_path, monkeypatch):
    for k in ("VDD", "TEMP", "RSCALE", "CSCALE"):
        monkeypatch.delenv(f"SIGNOFF_{k}", raising=False)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    h = tmp_path / "header.spice"
    h.write_text(".temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.1\n"
                 ".param wscale=2\n")
    c = bl.corner_of(Setup(tmp_path, h, tmp_path / "n", "ss", False))
    assert (c.vdd, c.temp, c.rscale, c.cscale, c.wscale) == (0.665, 125.0, 1.2, 1.1, 2.0)
    h.write_text(".temp 25\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.1\n")
    with pytest.raises(bl.LoopMeasError):          # the header and the corner disagree
        bl.corner_of(Setup(tmp_path, h, tmp_path / "n", "ss", False))


# ---------------------------------------------------------------- the divider's edge search

@pytest.mark.parametrize("guess", [9.95e9, 10.0e9, 10.5e9, 12e9, 8e9, 9.0e9])
def test_edge_search_brackets_a_known_limit(guess):
    tests = []

    def passes(f):
        tests.append(f)
        return f <= 10e9

    fp, ff, trail = divspeed.edge_search(passes, guess, tol=0.02)
    assert fp <= 10e9 < ff
    assert ff / fp <= 1.02 * (1 + 1e-9)
    assert len(trail) == len(tests)


def test_edge_search_takes_two_tests_from_a_good_guess():
    fp, ff, trail = divspeed.edge_search(lambda f: f <= 10e9, 9.95e9, tol=0.02)
    assert len(trail) == 2 and fp == pytest.approx(9.95e9)


def test_edge_search_gives_up_after_its_tests():
    with pytest.raises(SimError):
        divspeed.edge_search(lambda f: True, 1e9, tol=0.02, max_tests=5)


@pytest.mark.parametrize("guess, tol", [(0.0, 0.02), (-1.0, 0.02), (math.inf, 0.02),
                                        (1e9, 0.0), (1e9, 1.5)])
def test_edge_search_refuses_bad_input(guess, tol):
    with pytest.raises(SimError):
        divspeed.edge_search(lambda f: True, guess, tol=tol)


# ---------------------------------------------------------------- the divider's early stop

def _fb(pulses, vdd=0.7, t_end=12e-9, dt=1e-12):
    """A divider run's vectors: FB pulses (rise, fall, peak share of VDD) with 10 ps edges."""
    t = np.arange(0.0, t_end, dt)
    v = np.zeros_like(t)
    for a, b, pk in pulses:
        v = np.maximum(v, pk * vdd * np.clip(np.minimum(t - a + 5e-12, b + 5e-12 - t) / 10e-12,
                                             0, 1))
    return {"time": t, "v(fb4)": v, "v(vdd)": np.full_like(t, vdd)}


def test_low_pulse_fails_a_low_pulse_after_the_settling():
    # N = 4 at 1 GHz: the settling ends at 4 ns; the pulse at 6 ns peaks at 0.7 VDD
    c = divspeed._low_pulse(_fb([(2e-9, 2.5e-9, 1.0), (6e-9, 6.5e-9, 0.7)], t_end=7e-9),
                            4, 1e9, 1, 1)
    assert c is not None and not c.ok and "0.8 VDD" in c.reason


def test_low_pulse_reads_only_whole_pulses_after_the_settling():
    # a low pulse in the settling, a full one after it, and a pulse cut short by the run's end
    assert divspeed._low_pulse(_fb([(2e-9, 2.5e-9, 0.7), (6e-9, 6.5e-9, 1.0)], t_end=7e-9),
                               4, 1e9, 1, 1) is None
    assert divspeed._low_pulse(_fb([(6e-9, 8e-9, 0.7)], t_end=7e-9), 4, 1e9, 1, 1) is None


def test_early_control_stops_on_fb_and_runs_to_the_end_otherwise():
    ctl = divspeed.early_control(16, 20e9, 2.4e-9, 1, 1, 0.7, 4e-12)
    assert "tran 4e-12 2.4e-09 0 4e-12 uic" in ctl
    assert "stop when v(fb16) > 0.35" in ctl and "stop when v(fb16) < 0.35" in ctl
    assert "if pk < 0.56" in ctl and "if nrise > 1" in ctl
    assert "let tstart = 8e-10" in ctl
    assert not any("stop when time" in ln for ln in ctl.splitlines())   # no breakpoints


def test_early_stop_needs_one_ratio():
    with pytest.raises(SimError):
        divspeed.divides(None, (14, 15), 20e9, 40.0, 1, 1, early=True)


def test_early_stop_without_a_verdict_runs_again_to_the_end(tmp_path, monkeypatch):
    # N = 4 at 1 GHz: the first run stops at 7 ns with one whole pulse past the settling
    runs = [_fb([(2e-9, 2.5e-9, 1.0), (6e-9, 6.5e-9, 1.0)], t_end=7e-9),
            _fb([(2e-9, 2.5e-9, 1.0), (6e-9, 6.5e-9, 1.0), (10e-9, 10.5e-9, 1.0)],
                t_end=12e-9 + 1e-12)]
    calls = []

    def fake_run(setup, name, fs, t_stop, temp, edge, tmax=None, stop=None):
        calls.append(stop)
        (setup.workdir / name).mkdir(exist_ok=True)
        return runs[len(calls) - 1]

    monkeypatch.setattr(divspeed, "_run", fake_run)
    monkeypatch.setattr(divspeed, "corner_value", lambda k: 0.7)
    setup = Setup(tmp_path, tmp_path / "h", tmp_path / "n", "tt", False)
    c = divspeed.divides(setup, (4,), 1e9, 40.0, 1, 1, name="t", early=True)[4]
    assert c.ok and c.counts == [4]
    assert calls[0] is not None and calls[1] is None      # early control, then the whole run
    assert "run again" in (tmp_path / "t" / "checks.txt").read_text()


def test_early_stop_on_a_low_pulse_fails_without_a_second_run(tmp_path, monkeypatch):
    calls = []

    def fake_run(setup, name, fs, t_stop, temp, edge, tmax=None, stop=None):
        calls.append(stop)
        (setup.workdir / name).mkdir(exist_ok=True)
        return _fb([(2e-9, 2.5e-9, 1.0), (6e-9, 6.5e-9, 0.7)], t_end=7e-9)

    monkeypatch.setattr(divspeed, "_run", fake_run)
    monkeypatch.setattr(divspeed, "corner_value", lambda k: 0.7)
    setup = Setup(tmp_path, tmp_path / "h", tmp_path / "n", "tt", False)
    c = divspeed.divides(setup, (4,), 1e9, 40.0, 1, 1, name="t", early=True)[4]
    assert not c.ok and len(calls) == 1


# ---------------------------------------------------------------- lock point, divider guesses

def test_lock_point_of_linear_bands():
    from blocks_example import example
    code, v, k = bl.lock_point(example().bands, 16)
    assert code == 7
    assert v == pytest.approx(0.34, abs=1e-6)
    assert k == pytest.approx(-3.0e9, rel=1e-6)


def test_lock_point_refuses_a_band_that_misses():
    from blocks_example import example
    bands = example(kvco=-0.1e9).bands          # flat bands: 4 GHz only at code 7's VPRE
    for c in bands:
        bands[c].freq = bands[c].freq + 0.5e9   # now no band of the search's reaches it
    with pytest.raises(bl.LoopMeasError):
        bl.lock_point(bands, 16)


def test_divider_guess():
    first = (25.0, 20e9)
    # nothing found: the first guess moved along the temperature line
    assert bl.divider_guess(25.0, 16, {}, first) == pytest.approx(20e9)
    assert bl.divider_guess(125.0, 16, {}, first) == pytest.approx(
        20e9 * bl.fmax_temp(125.0) / bl.fmax_temp(25.0))
    # N = 16 found here: its f_pass, whatever the other N gave elsewhere
    found = {(40.0, 16): (22e9, 22.44e9), (40.0, 17): (21.5e9, 21.93e9),
             (-40.0, 16): (24e9, 24.48e9)}
    assert bl.divider_guess(-40.0, 17, found, first) == pytest.approx(24e9)
    assert bl.divider_guess(-40.0, 18, found, first) == pytest.approx(24e9)
    # this N at an earlier temperature only: its bracket's middle moved along the line
    assert bl.divider_guess(125.0, 17, found, first) == pytest.approx(
        math.sqrt(21.5e9 * 21.93e9) * bl.fmax_temp(125.0) / bl.fmax_temp(40.0))
    assert bl.divider_guess(125.0, 16, found, first) == pytest.approx(
        math.sqrt(24e9 * 24.48e9) * bl.fmax_temp(125.0) / bl.fmax_temp(-40.0))


def test_first_test_within_a_tolerance_takes_two_tests():
    # a limit up to one tolerance either side of the first test: one pass and one fail
    for limit in (9.81e9, 10.0e9, 10.19e9):
        _, _, trail = divspeed.edge_search(lambda f: f <= limit, 10e9, tol=0.02)
        assert len(trail) == 2


def test_fmax_temp():
    assert bl.fmax_temp(40.0) == 1.0
    assert bl.fmax_temp(0.0) == pytest.approx(1.0 + 0.070 / 2)
    assert bl.fmax_temp(-55.0) == bl.fmax_temp(-40.0)


# ---------------------------------------------------------------- decks

def test_ring_deck_ties_vctrl_only_when_asked(tmp_path):
    s = _setup(tmp_path, ".subckt bora_buf VDD VSS IN OUT")
    plain = [bl.RingStep(3, 0.3, 0.7, 1e-9, 1e-9), bl.RingStep(4, 0.3, 0.7, 1e-9, 1e-9)]
    deck = bl.ring_deck(s, plain, 25.0)
    assert "Etie" not in deck and "Bctl VCTRL 0 V = v(vset)" in deck and ".temp 25" in deck
    tied = plain + [bl.RingStep(4, None, 0.735, 1e-9, 1e-9)]
    deck = bl.ring_deck(s, tied, None)
    assert "Etie vpt 0 VPRE 0 1" in deck and "v(sel)*v(vpf)" in deck and ".temp" not in deck
    assert f"tran {bl.RING_TMAX:g} " in deck


@pytest.mark.parametrize("step", [bl.RingStep(16, 0.3, 0.7, 1e-9, 1e-9),
                                  bl.RingStep(2.5, 0.3, 0.7, 1e-9, 1e-9),
                                  bl.RingStep(3, 0.9, 0.7, 1e-9, 1e-9),
                                  bl.RingStep(3, 0.3, 0.7, 0.1e-9, 1e-9),
                                  bl.RingStep(3, 0.3, 0.7, 1e-9, 0.0)])
def test_ring_deck_refuses_bad_steps(tmp_path, step):
    with pytest.raises(bl.LoopMeasError):
        bl.ring_deck(_setup(tmp_path, ".subckt bora_buf VDD VSS IN OUT"), [step], None)


def test_codes_deck_places_a_copy_for_each_code_and_state(tmp_path):
    from bora import window
    s = _setup(tmp_path, ".subckt bora_cp VDD VSS UP DN OFS EN ICP1 ICP0 IBCP VCTRL")
    deck = window.codes_deck(s, "Ib IBCP VSS 50u", (0, 3))
    for tag, icp in (("up0", "VSS VSS"), ("dn0", "VSS VSS"), ("up3", "w_vdd_up3 w_vdd_up3"),
                     ("dn3", "w_vdd_dn3 w_vdd_dn3")):
        line = next(x for x in deck.splitlines() if x.startswith(f"Xw_cp_{tag} "))
        assert f" {icp} w_pin_{tag} w_vctrl_{tag} bora_cp" in line
    assert "Xw_cp_up1" not in deck and "_off" not in deck
    with pytest.raises(SimError):
        window.codes_deck(s, "Ib IBCP VSS 50u", (0, 4))
    with pytest.raises(SimError):
        window.codes_deck(s, "Ib IBCP VSS 50u", (1, 1))


def test_window_sweeps_start_at_mid_supply(tmp_path):
    from bora import window
    s = _setup(tmp_path, ".subckt bora_cp VDD VSS UP DN OFS EN ICP1 ICP0 IBCP VCTRL")
    deck = window.window_deck(s, "Ib IBCP VSS 50u", 1)
    dcs = [x for x in deck.splitlines() if x.startswith("dc ")]
    assert [x.split()[2] for x in dcs] == ["$&w_mid", "$&w_mid"]
    assert [x.split()[3] for x in dcs] == ["$&w_lo", "$&w_hi"]


def _ascii_raw(path, names, rows):
    head = ["Title: t", "Plotname: DC transfer characteristic", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{n}\tvoltage" for k, n in enumerate(names)]
    body = ["Values:"] + [f" {k}\t" + "\n\t".join(f"{v:g}" for v in r)
                         for k, r in enumerate(rows)]
    path.write_text("\n".join(head + body) + "\n")


def test_window_half_sweeps_join_into_one_rising_grid(tmp_path):
    from bora import window
    names = ["v(w_sweep)", "i(vw_ctl_up)"]
    _ascii_raw(tmp_path / "window_lo.raw", names, [(0.35, 1.0), (0.34, 2.0), (0.33, 3.0)])
    _ascii_raw(tmp_path / "window_hi.raw", names, [(0.35, 1.0), (0.36, 4.0)])
    r = window.read_window_raw(tmp_path)
    assert np.allclose(r["v(w_sweep)"], [0.33, 0.34, 0.35, 0.36])
    assert np.allclose(r["i(vw_ctl_up)"], [3.0, 2.0, 1.0, 4.0])


# ---- ring_run: steps short of edges run again, longer ----

def _fake_ring(monkeypatch, short_until: dict):
    """_ring_once stand-in: step c is short (None) in the first short_until[c] runs."""
    from bora import blocks_loop as bl
    calls = []

    def fake(setup, name, steps, temp, loads, tmax, last):
        calls.append((name, list(steps)))
        return [None if len(calls) <= short_until.get(s.code, 0) else
                bl.RingPoint(s, 4e9 + s.code, s.vctrl or 0.3, 0.35, 5e-5, 3) for s in steps]

    monkeypatch.setattr(bl, "_ring_once", fake)
    return calls


def test_ring_run_reruns_short_steps_longer(monkeypatch):
    from bora import blocks_loop as bl
    calls = _fake_ring(monkeypatch, {2: 1, 0: 2})
    steps = [bl.RingStep(c, 0.3 if c else None, 0.7, 0.2e-9, 0.75e-9) for c in range(4)]
    res = bl.ring_run(None, "bands", steps, 25.0)
    assert [c[0] for c in calls] == ["bands", "bands_long1", "bands_long2"]
    assert [s.code for s in calls[1][1]] == [0, 2]
    assert calls[1][1][0].settle == bl.TIE_FIRST           # VCTRL tied to VPRE
    assert calls[1][1][1].settle == bl.CODE_SETTLE
    assert calls[2][1][0].meas == pytest.approx(0.75e-9 * bl.RING_LONGER ** 2)
    assert [r.step for r in res] == steps
    assert [r.freq for r in res] == [4e9, 4e9 + 1, 4e9 + 2, 4e9 + 3]


def test_ring_run_still_short_raises(monkeypatch):
    from bora import blocks_loop as bl
    _fake_ring(monkeypatch, {3: 99})
    steps = [bl.RingStep(c, 0.3, 0.7, 0.2e-9, 0.75e-9) for c in range(4)]
    with pytest.raises(bl.LoopMeasError, match=r"steps \[3\]"):
        bl.ring_run(None, "bands", steps, 25.0)
