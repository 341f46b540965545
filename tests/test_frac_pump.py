"""Fractional offset: the charge table in Blocks, its reading from a run, and the offset sink."""

from __future__ import annotations

import dataclasses
import json

import numpy as np
import pytest

from bora import pfd
from model.blocks import BlocksError, FracPump, Pfd, check, from_dict, to_json
from tests.blocks_example import example
from tests.test_cp import CELL, body, devices, stack_fins
from tests.test_model_ops import with_points


def _frac(err=None, q=None, code=1) -> FracPump:
    err = np.arange(-2.0e-9, 0.51e-9, 0.25e-9) if err is None else err
    q = 41e-6 * (err + 1.04e-9) if q is None else q
    return FracPump(code, 47e-6, 0.34, np.asarray(err, float), np.asarray(q, float))


def _blocks(**kw):
    b = with_points(example(), lambda c: 0.1)
    b.pfd = dataclasses.replace(b.pfd, t_off=1.04e-9)
    b.frac = _frac(**kw)
    return check(b)


def test_json_round_trip_of_t_off_and_the_table():
    b = _blocks()
    back = from_dict(json.loads(to_json(b)))
    assert back.pfd.t_off == b.pfd.t_off
    assert back.frac.code == 1 and back.frac.i_bcp == 47e-6 and back.frac.vctrl == 0.34
    assert np.array_equal(back.frac.err, b.frac.err) and np.array_equal(back.frac.q, b.frac.q)


def test_blocks_written_before_the_offset_read_as_integer_mode():
    d = json.loads(to_json(_blocks()))
    del d["frac"]
    del d["pfd"]["t_off"]
    back = from_dict(d)
    assert back.frac is None and back.pfd.t_off == 0.0
    assert Pfd(83e-12, 100e-12).t_off == 0.0


@pytest.mark.parametrize("edit, match", [
    (lambda b: setattr(b.pfd, "t_off", -1e-12), "t_off"),
    (lambda b: setattr(b.pfd, "t_off", float("nan")), "t_off"),
    (lambda b: setattr(b.frac, "code", 4), "frac.code"),
    (lambda b: setattr(b.frac, "code", True), "frac.code"),
    (lambda b: setattr(b.frac, "i_bcp", 0.0), "frac.i_bcp"),
    (lambda b: setattr(b.frac, "err", b.frac.err[::-1]), "frac.err"),
    (lambda b: setattr(b.frac, "q", b.frac.q[:-1]), "frac.q"),
    (lambda b: setattr(b.frac, "q", np.where(b.frac.err > 0, np.nan, b.frac.q)), "frac.q"),
    (lambda b: setattr(b.frac, "err", b.frac.err[:2]), "frac.err"),
    (lambda b: setattr(b, "frac", {"code": 1}), "FracPump"),
])
def test_check_refuses_a_garbled_offset(edit, match):
    b = _blocks()
    edit(b)
    with pytest.raises(BlocksError, match=match):
        check(b)


def test_t_off_is_the_upward_zero_crossing():
    err = np.arange(-2.0e-9, 0.51e-9, 0.25e-9)
    assert pfd.t_off_of(err, 41e-6 * (err + 0.8e-9)) == pytest.approx(0.8e-9, abs=1e-15)


@pytest.mark.parametrize("q", [
    lambda e: 41e-6 * (e + 3e-9),                   # never crosses: the offset too long
    lambda e: -41e-6 * (e + 0.8e-9),                # crosses downwards: the wrong sign
    lambda e: 1e-15 * np.cos(e / 0.2e-9),           # crosses many times
])
def test_t_off_refuses_a_curve_without_one_upward_crossing(q):
    err = np.arange(-2.0e-9, 0.51e-9, 0.25e-9)
    with pytest.raises(pfd.PfdError):
        pfd.t_off_of(err, q(err))


def _run_of(errors, t_off, i=41e-6, vdd=0.7, dt=1e-12):
    """Waveforms of an ideal PFD and pump with the offset: REF at 1 ns + k TREF, FB at that
    plus errors[k]; the pump's current (i(vvc) < 0 sinking) as the design acts: DN from FB to
    REF + 80 ps, UP from REF to FB + 80 ps (the earlier edge's side the longer), the offset
    sink for t_off from FB."""
    t = np.arange(0, 1e-9 + len(errors) * pfd.TREF, dt)
    ref = np.zeros_like(t)
    fb = np.zeros_like(t)
    cur = np.zeros_like(t)
    for k, e in enumerate(errors):
        r = 1e-9 + k * pfd.TREF
        f = r + e
        ref[(t >= r) & (t < r + pfd.TREF / 2)] = vdd
        fb[(t >= f) & (t < f + pfd.FB_HIGH)] = vdd
        end = max(r, f) + 80e-12
        cur[(t >= r) & (t < end)] -= i          # UP sinks
        cur[(t >= f) & (t < end)] += i          # DN sources
        cur[(t >= f) & (t < f + t_off)] -= i    # the offset sinks
    return {"time": t, "v(ref)": ref, "v(fb)": fb, "i(vvc)": cur, "vdd": vdd}


def test_frac_curve_reads_the_charge_a_cycle_of_a_known_pump():
    errors = list(pfd.FRAC_WARM) + list(pfd.FRAC_ERRORS)
    err, q = pfd.frac_curve(_run_of(errors, 0.9e-9), errors, len(pfd.FRAC_WARM))
    assert err == pytest.approx(np.array(pfd.FRAC_ERRORS), abs=2e-12)
    assert q == pytest.approx(41e-6 * (err + 0.9e-9), abs=41e-6 * 3e-12)
    assert pfd.t_off_of(err, q) == pytest.approx(0.9e-9, abs=3e-12)


def test_frac_curve_refuses_a_missing_fb_edge():
    errors = list(pfd.FRAC_WARM) + list(pfd.FRAC_ERRORS)
    d = _run_of(errors, 0.9e-9)
    k = len(pfd.FRAC_WARM) + 3
    r = 1e-9 + k * pfd.TREF + errors[k]
    d["v(fb)"][(d["time"] >= r - 1e-12) & (d["time"] < r + pfd.FB_HIGH)] = 0.0
    with pytest.raises(pfd.PfdError, match=f"cycle {k}"):
        pfd.frac_curve(d, errors, len(pfd.FRAC_WARM))


def test_offset_sink_is_the_up_sinks_copy():
    """The offset's legs have the UP sink's fins, gates and code switches, and its cascode
    the UP cascode's fins and model, so that its current is the UP sink's at every code."""
    _, lines = body(CELL.read_text())
    dev = devices(lines)
    for x in "312":
        assert stack_fins(dev, f"NO{x}a", f"NO{x}b") == stack_fins(dev, f"NN{x}a", f"NN{x}b")
        assert dev[f"NO{x}a"]["g"] == dev[f"NN{x}a"]["g"] == "NG"
        assert dev[f"NO{x}b"]["g"] == dev[f"NN{x}b"]["g"]
        assert dev[f"NO{x}b"]["d"] == "som"
    assert (dev["NNo"]["nfin"], dev["NNo"]["model"]) == (dev["NNc"]["nfin"], dev["NNc"]["model"])
    assert dev["NNo"]["d"] == "VCTRL" and dev["NNo"]["s"] == "som"
    assert dev["NNop"]["s"] == "NC" and dev["NNon"]["s"] == "VSS"
    assert dev["NPio"]["g"] == dev["NNio"]["g"] == "OFS"
