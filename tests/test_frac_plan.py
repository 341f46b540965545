"""The fractional band plan: the search at N + FRAC/2^16, switch targets and frac_temp_hold."""

from __future__ import annotations

import sys
from pathlib import Path

import pytest

from bora import frac_plan as fp
from bora import search
from bora.oscsim import HoldPoint

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc_bench  # noqa: E402

FREF = 250e6
W = 64


def linear(f0, step):
    return {c: f0 + c * step for c in range(16)}


# ---------------------------------------------------------------- the search's count

def test_fractional_count():
    # 4.0 GHz over 16.5 at 250 MHz, W 64: 62.06 -> 62; FRAC 0x8000 is one half
    assert search.count(4e9, 16, W, FREF, 0x8000) == 62
    # exactly (N + FRAC/2^16) fref counts W
    assert search.count(16.25 * FREF, 16, W, FREF, 0x4000) == W
    assert search.count(16.25 * FREF * (1 - 1e-9), 16, W, FREF, 0x4000) == W - 1


def test_integer_calls_are_unchanged():
    for f in (3.3e9, 4.0e9, 4.0625e9, 4.9e9):
        for n in range(14, 19):
            assert search.count(f, n, W, FREF, 0) == search.count(f, n, W, FREF)
            tab = linear(3.0e9, 0.25e9)
            assert search.search(tab.__getitem__, n, W, FREF, 0) == \
                search.search(tab.__getitem__, n, W, FREF)


@pytest.mark.parametrize("frac", [-1, 1 << 16, 0.5, True, "1"])
def test_bad_frac_raises(frac):
    with pytest.raises(search.SearchError):
        search.count(4e9, 16, W, FREF, frac)


# ---------------------------------------------------------------- targets and the plan

def test_targets_and_the_grid():
    t = fp.target(17, 0xA207)
    assert (t.n, t.frac) == (17, 0xA207)
    assert t.ratio == pytest.approx(17 + 0xA207 / 65536, abs=0)
    assert t.freq(FREF) == pytest.approx(t.ratio * FREF, rel=1e-15)
    assert str(t) == "17.632919 (N 17, FRAC 0xA207)"
    g = fp.grid(FREF)
    assert len(g) == 17                               # 3.5 to 4.5 GHz every 62.5 MHz
    assert [x.freq(FREF) for x in g] == pytest.approx([3.5e9 + 62.5e6 * k for k in range(17)])
    assert {fp.target(n) for n in range(14, 19)} <= set(g)
    with pytest.raises(fp.PlanError):
        fp.grid(FREF, step=1.0)
    # the fractional mode's grid: N = 14..18 one FRAC unit inside (FRAC = 0 is integer mode)
    fg = fp.frac_grid(FREF)
    assert len(fg) == 17 and all(t.frac for t in fg)
    assert fg[0] == fp.target(14, 1) and fg[-1] == fp.target(17, 0xFFFF)
    assert fg[4] == fp.target(15, 1) and fg[1] == g[1]


def test_breakpoints_are_where_a_count_changes():
    tab = {5: 3.52e9}
    bps = fp.breakpoints(tab, W, FREF)
    # 64 x 3.52 / 0.25 = 901.12 = ratio x count: k from 51 (17.67) to 64 (14.08)
    assert len(bps) == 14 and bps[0] == pytest.approx(901.12 / 64)
    for r in bps:
        k = round(901.12 / r)
        u = int(r * 65536)
        assert search.count(3.52e9, u >> 16, W, FREF, u & 0xFFFF) == k
        u += 1
        assert search.count(3.52e9, u >> 16, W, FREF, u & 0xFFFF) == k - 1


def codes_at(tab, u):
    # the plan's search: over the fractional window, 2W, every code that either reading at
    # each count can keep
    return set(search.search_all(tab.__getitem__, u >> 16, search.frac_window(W), FREF,
                                 u & 0xFFFF))


def test_plan_finds_every_change_of_code_in_a_span():
    # a table 3 % a code apart, not lined up with the integers: every pair of adjacent targets
    # in 15.0..15.5 whose sets of codes differ is in the plan, both sides, with all their codes
    tab = {c: 2.9e9 * 1.03 ** c for c in range(16)}
    judged, missing = fp.plan(tab, W, FREF)
    assert not missing
    at: dict[int, set] = {}
    for j in judged:
        at.setdefault(j.target.units, set()).add(j.code)
    lo, hi = fp.target(15, 1).units, fp.target(15, 0x8000).units    # FRAC = 0: integer mode
    prev = codes_at(tab, lo)
    changes = 0
    for u in range(lo + 1, hi + 1):
        c = codes_at(tab, u)
        if c != prev:
            changes += 1
            assert at.get(u - 1) == prev and at.get(u) == c
            assert all("switch" in j.kind for j in judged if j.target.units == u)
        prev = c
    assert changes >= 1
    # every judged target carries every code that a search can keep there, and no other
    for u, codes in at.items():
        assert codes == codes_at(tab, u)
    # somewhere in the plan a target keeps two codes by the count's phase
    assert any(len(c) > 1 for c in at.values())


def test_plan_reports_codes_it_lacks():
    tab = linear(3.0e9, 0.25e9)
    del tab[4]
    judged, missing = fp.plan(tab, W, FREF)
    assert 4 in missing
    assert all(4 not in [c for c, _ in j.trail] for j in judged)


# ---------------------------------------------------------------- frac_temp_hold

def hold_point(temp, vdd, f_vpre, span=0.15):
    """Bands f_vpre (1 +- span), a hand-made HoldPoint."""
    return HoldPoint(temp, vdd, dict(f_vpre), {c: f * (1 + span) for c, f in f_vpre.items()},
                     {c: f * (1 - span) for c, f in f_vpre.items()}, (0.1, 0.6))


def test_frac_temp_hold_worst_is_at_a_switch_target():
    # two points, the hot one 6 % slower: searched cold, held hot
    cold = hold_point(-40.0, 0.735, {c: 2.8e9 * 1.04 ** c for c in range(16)})
    hot = hold_point(125.0, 0.665, {c: 0.94 * 2.8e9 * 1.04 ** c for c in range(16)})
    r = fp.frac_temp_hold([cold, hot], W, FREF)
    c = r.worst
    assert r.switches > 0 and r.targets > r.switches
    # its margin by hand: the band of the code kept, held at the other point
    f = c.target.freq(FREF)
    h = cold if c.hold == cold.key else hot
    want = 100 * min(h.f_a[c.code] - f, f - h.f_b[c.code]) / f
    assert c.margin == pytest.approx(want, rel=1e-12)
    assert c.margin <= r.grid_worst.margin
    # no target of the plan at any point reads less
    for s in (cold, hot):
        for j in fp.plan(s.f_vpre, W, FREF)[0]:
            f = j.target.freq(FREF)
            for h in (cold, hot):
                m = 100 * min(h.f_a[j.code] - f, f - h.f_b[j.code]) / f
                assert m >= c.margin - 1e-12


def test_frac_temp_hold_lacking_codes_raises_and_says_which():
    full = {c: 2.8e9 * 1.04 ** c for c in range(16)}
    part = dict(full)
    for c in (4, 5):
        del part[c]
    a = hold_point(40.0, 0.665, full)
    b = HoldPoint(40.0, 0.735, part, {c: f * 1.15 for c, f in part.items()},
                  {c: f * 0.85 for c, f in part.items()})
    fs, fh = fp.frac_codes_needed([a, b], W, FREF)
    assert fs.get(b.key) or fh.get(b.key)
    with pytest.raises(fp.PlanError, match="codes not measured"):
        fp.frac_temp_hold([a, b], W, FREF)
    # the oscillator bench asks for both the integer and the fractional needs
    s2, h2 = osc_bench.codes_needed([a, b], W)
    assert fs.get(b.key, set()) <= s2.get(b.key, set())
    assert fh.get(b.key, set()) <= h2.get(b.key, set())


def test_osc_bench_prints_the_worst_target():
    cold = hold_point(-40.0, 0.735, {c: 2.8e9 * 1.04 ** c for c in range(16)})
    hot = hold_point(125.0, 0.665, {c: 0.94 * 2.8e9 * 1.04 ** c for c in range(16)})
    r = fp.frac_temp_hold([cold, hot], W, FREF)
    lines = []
    osc_bench.report_frac_hold(r, lines.append)
    assert lines[-1].startswith("# frac_temp_hold worst: target ")
    assert str(r.worst.target) in lines[-1]
