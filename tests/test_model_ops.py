"""Supply sensitivity and bias noise at every operating point: the model's worst and the runs."""

import math

import numpy as np
import pytest

from bora import blocks_noise as bn
from bora.spice import Setup
from model import bora_model as bm
from model.blocks import BlocksError, OpSupply, check, check_points, from_dict, to_json
from model.loopsim import BandFit
from tests.blocks_example import example, example_spread
from tests.test_blocks_noise import fm_edges

R1, C1, C2 = 2.7e3, 68e-12, 4.3e-12
DJ_K = 2 * 2e-3 / 0.7 / (2 * math.pi * 20e6)     # s: dj = DJ_K S |1 - H| (ring alone)


def judged_ops(b):
    """(code, VCTRL) of each operating point the model judges, distinct."""
    fits = {c: BandFit(bc) for c, bc in b.bands.items()}
    out = []
    for lp in bm.lock_points(b, 64):
        for k in sorted(b.pump):
            op = bm.judged(b, fits, lp, k)
            if not any(c == op.code and abs(v - op.vctrl) < 1e-9 for c, v in out):
                out.append((op.code, op.vctrl))
    return out


def with_points(b, s_of, sy_of=lambda code: 1.0):
    """b with an OpSupply at each judged point: S = s_of(code), bias_sy scaled by sy_of(code)."""
    b.points = [OpSupply(c, v, 4e9, 47e-6, s_of(c), 6.0, -5.6, b.noise.bias_sy * sy_of(c))
                for c, v in judged_ops(b)]
    return check(b)


def quiet(b):
    s = b.supply
    s.divider, s.pfd_pump, s.buffer = 0.0, 0.0, 0.0
    return b


# ---------------------------------------------------------------- the worst over points

def test_dj_is_the_worst_of_each_point_s_times_one_minus_h():
    b = with_points(quiet(example()), lambda c: 0.05 + 0.03 * (c - 5))
    lines = []
    r = bm.figures(b, log=lines.append)
    td = 2e-9 + b.divider.delay
    want, where = 0.0, None
    for o in r["ops"]:
        s = 0.05 + 0.03 * (o.code - 5)
        for icp in (o.icp_up, o.icp_dn):
            L = bm.open_loop(20e6, icp, o.kvco, o.n, R1, C1, C2, td)
            d = DJ_K * s * abs(1 / (1 + L))
            if d > want:
                want, where = d, o
    assert r["dj_pp_ps"] * 1e-12 == pytest.approx(want, rel=1e-9, abs=0)
    assert where.code == 9                          # the largest S, whatever its |1 - H|
    dj = [ln for ln in lines if ln.startswith("supply jitter")]
    assert len(dj) == 1 and "code 9," in dj[0] and f"VCTRL {where.vctrl:.4f} V" in dj[0]
    assert "S 0.17 " in dj[0]


def test_rj_takes_each_point_own_bias_noise():
    b = with_points(example(), lambda c: 0.2, lambda c: 3e7 if c == 6 else 1.0)
    lines = []
    r = bm.figures(b, log=lines.append)
    rj = [ln for ln in lines if ln.startswith("random jitter")]
    assert "code 6," in rj[0]
    # the worst recomputed by hand from the point's own spectrum
    td = 2e-9 + b.divider.delay
    f = np.logspace(4, math.log10(125e6), bm.NF_INT)
    best = 0.0
    for o in r["ops"]:
        sy = b.noise.bias_sy * (3e7 if o.code == 6 else 1.0)
        for icp in (o.icp_up, o.icp_dn):
            L = bm.open_loop(f, icp, o.kvco, o.n, R1, C1, C2, td)
            sp = bm.noise_spectra(b, f, L, icp, o.kvco, o.n, sy)
            best = max(best, bm.rms_ps(f, sum(sp.values()), o.n * 250e6))
    assert r["rj_rms_ps"] == pytest.approx(best, rel=1e-12, abs=0)
    # and it is above what the point would give with the common spectrum
    b2 = with_points(example(), lambda c: 0.2)
    assert r["rj_rms_ps"] > 2 * bm.figures(b2, log=lambda m: None)["rj_rms_ps"]


def test_every_point_is_listed_with_its_s_and_bias_share():
    b = with_points(example_spread(), lambda c: 0.1 + 0.01 * c)
    lines = []
    r = bm.figures(b, log=lines.append)
    listed = [ln for ln in lines if ln.startswith("  code ")]
    assert len(listed) == len(b.points) == len(r["by_point"])
    for p in b.points:
        assert any(f"code {p.code:2d}, {p.vctrl:.4f} V:" in ln and f"S {p.ring:.4f}" in ln
                   and "% of the variance" in ln for ln in listed)
    assert max(x["dj_pp_ps"] for x in r["by_point"]) == pytest.approx(r["dj_pp_ps"], rel=1e-12)
    assert max(x["rj_rms_ps"] for x in r["by_point"]) == pytest.approx(r["rj_rms_ps"], rel=1e-12)


def test_a_judged_point_without_a_measurement_raises():
    b = with_points(example(), lambda c: 0.2)
    b.points = [p for p in b.points if p.code != 8]
    with pytest.raises(bm.ModelError, match="code 8"):
        bm.figures(b, log=lambda m: None)


def test_a_point_judged_at_the_window_end_is_its_own_point():
    b = example()
    b.pump[2].window = (0.12, 0.30)
    pts = judged_ops(b)
    assert len(pts) == 10 and sum(1 for _, v in pts if v == 0.30) == 5
    r = bm.figures(with_points(b, lambda c: 0.2), log=lambda m: None)
    assert len(r["by_point"]) == 10


def test_hand_made_blocks_without_points_say_so_and_match_uniform_points():
    lines = []
    r0 = bm.figures(example(), log=lines.append)
    assert any(ln.startswith("FLAG: these blocks hold no operating point") for ln in lines)
    b = example()
    r1 = bm.figures(with_points(b, lambda c: b.supply.ring), log=lambda m: None)
    assert r1["dj_pp_ps"] == pytest.approx(r0["dj_pp_ps"], rel=1e-12)
    assert r1["rj_rms_ps"] == pytest.approx(r0["rj_rms_ps"], rel=1e-12)


# ---------------------------------------------------------------- Blocks and JSON

def test_json_carries_the_points():
    import json
    b = with_points(example(), lambda c: 0.1 * c)
    d = json.loads(to_json(b))
    back = from_dict(d)
    assert [(p.code, p.vctrl, p.ring) for p in back.points] == \
        [(p.code, p.vctrl, p.ring) for p in b.points]
    assert np.array_equal(back.points[2].bias_sy, b.points[2].bias_sy)
    del d["points"]
    with pytest.raises(BlocksError):
        from_dict(d)
    with pytest.raises(BlocksError, match="points"):
        to_json(example())


@pytest.mark.parametrize("edit", [
    lambda ps: ps.append(ps[0]),                                    # a point twice
    lambda ps: setattr(ps[0], "code", 16),
    lambda ps: setattr(ps[1], "ring", -0.1),
    lambda ps: setattr(ps[1], "a", float("nan")),
    lambda ps: setattr(ps[2], "bias_sy", ps[2].bias_sy[:-1]),
    lambda ps: setattr(ps[2], "f", 0.0),
    lambda ps: ps.clear(),
])
def test_check_points_raises(edit):
    b = with_points(example(), lambda c: 0.2)
    edit(b.points)
    with pytest.raises(BlocksError):
        check_points(b.points, b.noise.f.size)


def test_point_of_matches_within_a_microvolt():
    b = with_points(example(), lambda c: 0.2)
    p = b.points[1]
    assert bm.point_of(b, p.code, p.vctrl + 5e-7) is p
    with pytest.raises(bm.ModelError):
        bm.point_of(b, p.code, p.vctrl + 5e-6)
    b.points = None
    assert bm.point_of(b, 7, 0.34) is None


# ---------------------------------------------------------------- the ring run's reading

def grid_edges(f0, eps, fm, theta, t_end, dt, ripple):
    """fm_edges with a step grid's pattern: each edge moved by ripple cos(2 pi u) (u its place
    within a step of dt), and those places."""
    e = fm_edges(f0, eps, fm, theta, 0.0, t_end)
    u = np.mod(e / dt, 1.0)
    return e + ripple * np.cos(2 * np.pi * u) + 0.3 * ripple * np.sin(4 * np.pi * u), u


def test_tone_fit_reads_a_known_tone_over_a_fifth_of_its_period():
    f0, eps, fm, th, tz = 4e9, 6e-4, 20e6, 0.4, 30e-9
    e = fm_edges(f0, eps, fm, th, 0.0, 40e-9)
    m = (e > tz - 4e-9) & (e < tz + 4e-9)
    f, g, rms, _ = bn.tone_fit(e[m], None, fm, tz, n_grid=0)
    assert f == pytest.approx(f0, rel=1e-6)
    # f = f0 (1 + eps cos(w t + th)) = f0 (1 + Re(G exp(j w (t - tz)))), G = eps exp(j (th + w tz))
    want = eps * np.exp(1j * (th + 2 * np.pi * fm * tz))
    assert abs(g - want) < 1e-3 * eps
    assert rms < 1e-16


def test_tone_fit_takes_out_the_step_grid_pattern():
    f0, eps, fm, th, tz, dt = 4.2447e9, 6e-4, 20e6, 1.1, 30e-9, 3.944e-12
    e, u = grid_edges(f0, eps, fm, th, 40e-9, dt, 60e-15)
    m = (e > tz - 4e-9) & (e < tz + 4e-9)
    want = eps * np.exp(1j * (th + 2 * np.pi * fm * tz))
    _, g, _, _ = bn.tone_fit(e[m], u[m], fm, tz)
    _, g0, _, _ = bn.tone_fit(e[m], None, fm, tz, n_grid=0)
    assert abs(g - want) < 0.01 * eps
    assert abs(g0 - want) > 3 * abs(g - want)


@pytest.mark.parametrize("cut", ["gap", "short", "noplace", "few"])
def test_tone_fit_raises(cut):
    e = fm_edges(4e9, 6e-4, 20e6, 0.0, 0.0, 20e-9)
    u, n = np.zeros_like(e), 2
    if cut == "gap":
        e = np.delete(e, 30)
    elif cut == "short":
        e = e[:15]
    elif cut == "noplace":
        u = None
    else:
        e, u, n = e[:10], u[:10], 4
    with pytest.raises(bn.NoiseError):
        bn.tone_fit(e, u, 20e6, 10e-9, n_grid=n)


def test_step_place():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    assert np.allclose(bn.step_place(t, [0.5, 1.5, 3.0, 3.25]), [0.5, 0.25, 0.0, 0.25])


def test_grid_step_keeps_every_period_off_whole_steps():
    dt = bn.grid_step([4e9])
    # x and 2 x as far from whole numbers as can be (a third), over GRID_LOCK from 77 and 84
    assert 1 / (4e9 * dt) == pytest.approx(80 + 1 / 3, abs=0.005)
    fs = np.array([3.5e9, 3.75e9, 4e9, 4.25e9, 4.5e9])
    dt = bn.grid_step(fs)
    n = 1 / (fs.max() * dt)
    assert bn.GRID_SPAN[0] <= n <= bn.GRID_SPAN[1]
    # five periods spread over 1.29 to 1
    x = 1 / (fs * dt)
    assert np.min(np.abs(x - np.rint(x))) > 0.1
    assert np.min(np.abs(x - bn.STAGES * np.rint(x / bn.STAGES))) >= bn.GRID_LOCK - 1e-9


def test_grid_step_keeps_every_period_off_multiples_of_the_stages():
    # ff's ten judged points (model/corners/ff.json): the old rule took 3.941 ps, 56.28 steps a
    # period at 4.5 GHz, 0.28 off a whole number but 0.28 off 8 x 7, where the ring locked to
    # the grid and S read 21 % high (build/sens/r0_ff)
    fs = np.array([4.00683, 3.50415, 3.50179, 3.74759, 3.75453, 4.00871, 4.25480, 4.25355,
                   4.50881, 4.50889]) * 1e9
    dt = bn.grid_step(fs)
    x = 1 / (fs * dt)
    d7 = np.abs(x - bn.STAGES * np.rint(x / bn.STAGES))
    assert np.min(d7) > 1.0
    # a point with its gate offsets: each period off whole numbers and off multiples of 7
    for f in fs:
        f3 = f * np.array([1 - bn.GATE_SHIFT, 1, 1 + bn.GATE_SHIFT])
        x = 1 / (f3 * bn.grid_step(f3))
        d1 = np.abs(x - np.rint(x))
        d2 = np.abs(2 * x - np.rint(2 * x))
        d7 = np.abs(x - bn.STAGES * np.rint(x / bn.STAGES))
        assert np.min(d1) > 0.2 and np.min(d2) > 0.2 and np.min(d7) >= bn.GRID_LOCK - 1e-9
    # 56.28 steps a period scores under the new rule's choice for the same frequency
    n_old = 1 / (4.50889e9 * 3.941e-12)
    assert abs(n_old - 56) < 0.5
    x = 1 / (4.50889e9 * bn.grid_step([4.50889e9]))
    assert abs(x - bn.STAGES * np.rint(x / bn.STAGES)) > 1.0


def test_grid_step_keeps_twice_the_period_off_whole_steps():
    # 52.505 steps a period (2 x 0.5 off a whole number) read S 0.81 to 0.93 %/% against 0.21
    # at ff, code 5 (build/sens/ripple_ff_n16/ring_supply): the pattern's second harmonic moved
    # as slowly as the tone
    f = 4e9 * np.array([1 - bn.GATE_SHIFT, 1, 1 + bn.GATE_SHIFT])
    x = 1 / (f * bn.grid_step(f))
    assert np.all(np.abs(2 * x - np.rint(2 * x)) > 0.15)
    assert np.all(np.abs(x - 52.5) > 0.05)


def test_ring_plan_timeline():
    p = bn.ring_plan(3.5e9)
    on, tz, off = p.tone
    assert p.start == 0 and p.gates[0] == pytest.approx(bn.R_SETTLE)
    assert on == p.gates[-1] and tz - bn.R_TONE_HALF == pytest.approx(on + bn.R_TONE_LEAD)
    assert off > tz + bn.R_TONE_HALF and p.end == off
    assert np.all(np.diff(p.gates) >= bn.R_GATE_SETTLE + 3.3 / 3.5e9 - 1e-18)
    with pytest.raises(bn.NoiseError):
        bn.ring_plan(0.0)


def synthetic_ring(pl, vdd0, amp, truth, dt, curve=0.0):
    """A point's ring run's vectors as ring_points reads them: its frequency
    f_p (1 + a vng + b vpg + S (vdd - vdd0) / vdd0), truth = (f_p, S, a, b); curve adds
    curve x |a vng| to the frequency (a gate step that curves by that share)."""
    fp, s, a, b = truth
    t = np.arange(0.0, pl.end, dt)
    vng = np.zeros_like(t)
    vpg = np.zeros_like(t)
    g = pl.gates
    for k, (x, y) in enumerate(zip(g[:-1], g[1:])):
        w = (t >= x) & (t < y)
        (vng if k < 2 else vpg)[w] = bn.D_GATE * (1 if k % 2 == 0 else -1)
    on, tz, off = pl.tone
    tone = np.where((t >= on) & (t < off), amp * np.sin(2 * np.pi * 20e6 * (t - tz)), 0.0)
    vdd = vdd0 + tone
    f = fp * (1 + a * vng + b * vpg + s * tone / vdd0 + curve * np.abs(a * vng))
    phi = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * dt)])
    raw = {"time": t, "v(vdd)": vdd, "i(vib)": np.full_like(t, -40e-6),
           "v(vn)": np.full_like(t, 0.35), "v(vp)": np.full_like(t, 0.34)}
    for k in range(1, 8):
        raw[f"v(n{k})"] = 0.5 * vdd * (1 + np.sin(2 * np.pi * (phi - k / 7)))
    raw["phi"] = phi
    return raw


def point_step(f):
    return bn.grid_step([f * (1 - bn.GATE_SHIFT), f, f * (1 + bn.GATE_SHIFT)])


def test_ring_points_reads_each_point_in_its_own_run(tmp_path, monkeypatch):
    setup = Setup.from_env(workdir=tmp_path, corner="tt")
    pts = [bn.LockPoint(7, 0.35, 4e9), bn.LockPoint(9, 0.30, 4.5e9)]
    truth = [(4.0e9, 0.09, 6.0, -5.6), (4.5e9, 0.25, 5.2, -5.0)]
    raws = {f"ring/p{k}": synthetic_ring(bn.ring_plan(p.freq), 0.7, bn.A_VDD, tr,
                                         point_step(p.freq))
            for k, (p, tr) in enumerate(zip(pts, truth))}
    decks = {}
    monkeypatch.setattr(bn, "run", lambda s, name, deck, **k: decks.update({name: deck}) or {})
    monkeypatch.setattr(bn, "_read", lambda s, name, *a, **k: raws[name])
    out = bn.ring_points(setup, pts, 0.7)
    assert sorted(decks) == ["ring/p0", "ring/p1"]
    for k, p in enumerate(pts):
        d = decks[f"ring/p{k}"]
        assert f"code {p.code}, VCTRL {p.vctrl:.4f} V" in d
        assert f"tran {point_step(p.freq):.4g} " in d
    for r, (fp, s, a, b) in zip(out, truth):
        assert r.f == pytest.approx(fp, rel=1e-4)
        assert r.ring == pytest.approx(s, rel=0.02)
        assert r.a == pytest.approx(a, rel=0.01) and r.b == pytest.approx(b, rel=0.01)
        assert r.curv < 0.01
        assert r.ring_dc is None and r.i_bcp == pytest.approx(40e-6)


def test_ring_points_fails_where_the_gate_steps_curve(tmp_path, monkeypatch):
    # a ring locked to the step grid reads its gate steps bent (14 to 28 % at ff, build/sens/
    # sw_ff_c7): a known bend of 15 % of the step fails the point, 5 % passes and reads as such
    setup = Setup.from_env(workdir=tmp_path, corner="tt")
    p = bn.LockPoint(7, 0.35, 4e9)
    for curve, fails in ((0.05, False), (0.15, True)):
        raw = synthetic_ring(bn.ring_plan(4e9), 0.7, bn.A_VDD, (4.0e9, 0.09, 6.0, -5.6),
                             point_step(4e9), curve=curve)
        monkeypatch.setattr(bn, "run", lambda *a, **k: {})
        monkeypatch.setattr(bn, "_read", lambda *a, raw=raw, **k: raw)
        if fails:
            with pytest.raises(bn.SimError, match="curve"):
                bn.ring_points(setup, [p], 0.7)
        else:
            r = bn.ring_points(setup, [p], 0.7)[0]
            assert r.curv == pytest.approx(curve, abs=0.01)
            assert r.a == pytest.approx(6.0, rel=0.01)


@pytest.mark.parametrize("tail", [0.0, 3e-3])
def test_ring_dc_run_reads_the_pushing_and_fails_unsettled(tmp_path, monkeypatch, tail):
    setup = Setup.from_env(workdir=tmp_path, corner="tt")
    lock, vdd0, dc = bn.LockPoint(7, 0.35, 4e9), 0.7, -0.085
    rs = bn.RingSupply(4e9, 40e-6, 0.35, 0.34, 0.09, 172.0, None, 6.0, -5.6, 0.01, None, 0.01)
    t2 = bn.R_SETTLE
    t3 = t2 + bn.R_STEP_SETTLE + bn.R_STEP_MEAS
    dt = bn.grid_step([4e9])
    t = np.arange(0.0, t3 + bn.R_STEP_SETTLE + bn.R_STEP_MEAS, dt)
    dv = np.where((t >= t2) & (t < t3), -bn.PUSH, 0.0) + np.where(t >= t3, bn.PUSH, 0.0)
    # tail: a frequency still moving by 3e-3 a nanosecond after the first step
    f = 4e9 * (1 + dc * dv + tail * np.where(t >= t2, (t - t2) * 1e9, 0.0))
    phi = np.concatenate([[0.0], np.cumsum(0.5 * (f[1:] + f[:-1]) * dt)])
    raw = {"time": t, "v(vdd)": vdd0 * (1 + dv), "i(vib)": -40e-6 * (1 + 0.5 * dv)}
    for k in range(1, 8):
        raw[f"v(n{k})"] = 0.5 * raw["v(vdd)"] * (1 + np.sin(2 * np.pi * (phi - k / 7)))
    decks = []
    monkeypatch.setattr(bn, "run", lambda s, name, deck, **k: decks.append(deck) or {})
    monkeypatch.setattr(bn, "_read", lambda *a, **k: raw)
    if tail:
        with pytest.raises(bn.SimError, match="not settled"):
            bn.ring_dc_run(setup, lock, vdd0, rs)
        return
    ring_dc, ibs = bn.ring_dc_run(setup, lock, vdd0, rs)
    assert ring_dc == pytest.approx(dc, rel=1e-3)
    assert ibs == pytest.approx((40e-6 * 0.99, 40e-6 * 1.01), rel=1e-3)
    assert "pushing run" in decks[0]


def test_ring_points_fails_where_the_nodes_disagree(tmp_path, monkeypatch):
    setup = Setup.from_env(workdir=tmp_path, corner="tt")
    pts = [bn.LockPoint(7, 0.35, 4e9)]
    plan = bn.ring_plan(4e9)
    raw = synthetic_ring(plan, 0.7, bn.A_VDD, (4.0e9, 0.09, 6.0, -5.6), point_step(4e9))
    t, tz = raw["time"], plan.tone[1]
    # node 3 alone sees twice the tone's phase swing over the read
    extra = 0.09 * bn.A_VDD / 0.7 * 4e9 / (2 * np.pi * 20e6) * np.cos(2 * np.pi * 20e6 * (t - tz))
    extra *= (t > plan.tone[0]) & (t < plan.tone[2])
    raw["v(n3)"] = 0.5 * raw["v(vdd)"] * (1 + np.sin(2 * np.pi * (raw["phi"] - extra - 3 / 7)))
    monkeypatch.setattr(bn, "run", lambda *a, **k: {})
    monkeypatch.setattr(bn, "_read", lambda *a, **k: raw)
    with pytest.raises(bn.SimError, match="spread"):
        bn.ring_points(setup, pts, 0.7)


def test_noise_deck_moves_to_each_further_point(tmp_path):
    setup = Setup.from_env(workdir=tmp_path, corner="tt")
    lock = bn.LockPoint(7, 0.35, 4e9)
    deck = bn.noise_deck(setup, lock, 0.7, 6.0, -5.6, extra=[
        (bn.LockPoint(5, 0.3, 3.5e9), 6.5, -6.0), (bn.LockPoint(10, 0.2, 4.5e9), 5.0, -4.5)])
    assert "Eyn1 yn1 0 VN 0 5" in deck and "Eyp1 y1 yn1 VP 0 -4.5" in deck
    lines = deck.splitlines()
    i0 = lines.index("noise v(y0) vctl dec 10 1k 1g")
    assert {"alter vt3 dc = 0", "alter vt2 dc = 0.7", "alter vt1 dc = 0",
            "alter vt0 dc = 0.7", "alter vctl dc = 0.300000"} <= set(lines[:i0])
    assert lines[i0 + 1:i0 + 3] == ["setplot previous", "write bias0.raw all"]
    assert "write bias1.raw all" in lines
    assert "alter vt3 dc = 0.7" in lines[i0:]               # code 10 = 1010
    assert "Vt3 T3 0 0" in lines and "Vt0 T0 0 0.7" in lines   # code 7 = 0111


def test_same_point():
    assert bn.same_point(bn.LockPoint(7, 0.35, 4e9), bn.LockPoint(7, 0.3500005, 4.1e9))
    assert not bn.same_point(bn.LockPoint(7, 0.35, 4e9), bn.LockPoint(7, 0.3500015, 4e9))
    assert not bn.same_point(bn.LockPoint(7, 0.35, 4e9), bn.LockPoint(8, 0.35, 4e9))
