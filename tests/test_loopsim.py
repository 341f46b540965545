"""Cycle-level loop."""

from __future__ import annotations

import time

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model.blocks import BandCurve, BlocksError
from model.bora_model import linear_step, step_response
from model.loopsim import BandFit, Controls, Loop, div_fmax
from tests.blocks_example import example

TREF = 4e-9
RUN = Controls(en=True, trim=7, pre=False, cp_en=True, icp=1, n=16)
V_LOCK = 0.34      # code 7 of the example runs at 4 GHz here


def errors(cycles, tref=TREF):
    """The FB edge nearest each REF edge less the REF edge (s), over every edge listed."""
    fbs = [t for c in cycles for t in c.fb]
    out = []
    for c in cycles:
        d = [t - c.t_ref for t in fbs if abs(t - c.t_ref) < tref / 2]
        out.append(min(d, key=abs) if d else None)
    return out


def settled(b=None, ctl=RUN, v=V_LOCK, k=200):
    b = b or example()
    lp = Loop(b, vctrl0=v, ref_offset=b.divider.delay)
    cyc = [lp.cycle(ctl) for _ in range(k)]
    return lp, cyc


def flat_bcp(b):
    """The example with I_BCP flat in VCTRL, so that Icp is the same at every VCTRL."""
    for bc in b.bands.values():
        bc.i_bcp = np.full(bc.vctrl.size, b.pump[1].i_bcp)
    return b


def test_fb_one_per_cycle_at_lock():
    lp, cyc = settled()
    e = errors(cyc)
    assert sum(len(c.fb) for c in cyc) in (len(cyc), len(cyc) + 1)   # the next one may be in
    assert all(x is not None for x in e)
    assert abs(e[-1]) < 1e-15                       # matched pump: no static error
    assert abs(cyc[-1].f_ring / 4e9 - 1) < 1e-9
    assert abs(cyc[-1].vctrl - V_LOCK) < 1e-7
    assert not any(c.lkw for c in cyc)
    assert cyc[-1].up == pytest.approx(83e-12, abs=1e-15)


def test_fb_count_open_loop():
    b = example()
    lp = Loop(b)
    ctl = Controls(en=True, trim=15, pre=True, n=14)   # 5.92 GHz at VPRE, N = 14
    cyc = [lp.cycle(ctl) for _ in range(100)]
    n = sum(len(c.fb) for c in cyc)
    f = float(BandFit(b.bands[15]).f(b.bands[15].vpre))
    expect = 1 + 100 * TREF * f / 14                # the first with the ring's first edge
    assert abs(n - expect) <= 1.0
    # several FB edges a period: DN set once each time, UP only for the reset overlap
    assert all(c.up == pytest.approx(b.pfd.t_reset, abs=1e-15) for c in cyc[2:])
    assert all(c.dn > b.pfd.t_reset + b.pfd.t_window and c.lkw for c in cyc[2:])
    assert max(len(c.fb) for c in cyc) == 2


def test_divider_drops_pulses_above_fmax():
    b = example()
    for k in b.divider.f_max:
        b.divider.f_max[k] = 3.5e9                  # below the ring's 4 GHz
    lp = Loop(b)
    ctl = Controls(en=True, trim=7, pre=True, n=16)
    cyc = [lp.cycle(ctl) for _ in range(40)]
    n = sum(len(c.fb) for c in cyc[1:])
    assert abs(n - 39 / 2) <= 1.0


def test_div_fmax_in_temperature():
    b = example()
    for n in range(14, 19):
        b.divider.f_max[(-40.0, n)] = 9e9
        b.divider.f_max[(40.0, n)] = 8e9
        b.divider.f_max[(125.0, n)] = 7e9
    assert div_fmax(b, 16) == pytest.approx(9e9 - 1e9 * 65 / 80, abs=0)
    b.temp = 150.0
    assert div_fmax(b, 16) == pytest.approx(7e9, abs=0)    # ends held


def test_slip_drops_and_adds_one_edge():
    lp, cyc = settled()
    lp.slip(-1)
    c = lp.cycle(RUN)
    assert len(c.fb) == 0
    after = [lp.cycle(RUN) for _ in range(400)]
    assert after[0].lkw                             # the lost edge reads as a wide pulse
    assert abs(errors(after)[-1]) < 1e-12           # recovers by itself
    lp.slip(+1)
    c = lp.cycle(RUN)
    assert len(c.fb) == 2


def test_preset_holds_vpre():
    b = example()
    lp = Loop(b, vctrl0=0.6)
    ctl = Controls(en=True, trim=3, pre=True, cp_en=True, n=16)
    cyc = [lp.cycle(ctl) for _ in range(20)]
    assert all(c.vctrl == b.bands[3].vpre for c in cyc)
    f = float(BandFit(b.bands[3]).f(b.bands[3].vpre))
    assert cyc[-1].f_ring == pytest.approx(f, rel=1e-6, abs=0)
    assert lp.v1 == b.bands[3].vpre


def test_en_low_gives_no_edges():
    b = example()
    lp = Loop(b)
    cyc = [lp.cycle(Controls(en=False, trim=7, pre=True)) for _ in range(10)]
    assert all(c.fb == [] and c.f_ring == 0.0 for c in cyc)
    cyc = [lp.cycle(Controls(en=True, trim=7, pre=True)) for _ in range(3)]
    assert sum(len(c.fb) for c in cyc) >= 2


def test_fb_disabled_gives_no_edges():
    lp, cyc = settled()
    lp.fb_enabled = False
    cyc = [lp.cycle(RUN) for _ in range(5)]
    assert all(c.fb == [] for c in cyc)
    assert cyc[-1].lkw and cyc[-1].up > 3 * TREF


@pytest.mark.parametrize("dv", [+5e-3, -5e-3])
def test_frequency_error_pulled_in_with_the_right_sign(dv):
    """5 mV above the lock point the ring is 15 MHz slow: UP wins and VCTRL falls; below, the
    reverse."""
    b = example()
    lp = Loop(b, vctrl0=V_LOCK + dv, ref_offset=b.divider.delay)
    cyc = [lp.cycle(RUN) for _ in range(600)]
    assert float(BandFit(b.bands[7]).f(V_LOCK + dv)) == pytest.approx(4e9 - 3e9 * dv, abs=0)
    v = [c.vctrl for c in cyc[:10]]
    if dv > 0:
        assert all(c.up > c.dn for c in cyc[2:10]) and np.all(np.diff(v) < 0)
    else:
        assert all(c.dn > c.up for c in cyc[2:10]) and np.all(np.diff(v) > 0)
    assert abs(cyc[-1].vctrl - V_LOCK) < 1e-5
    assert abs(cyc[-1].f_ring / 4e9 - 1) < 1e-6
    assert abs(errors(cyc)[-1]) < 0.1e-12


def test_pull_in_from_vpre_and_rail():
    b = example()
    lp = Loop(b)
    for _ in range(3):
        lp.cycle(Controls(en=True, trim=6, pre=True))
    cyc = [lp.cycle(Controls(en=True, trim=6, pre=False, cp_en=True)) for _ in range(800)]
    v = BandFit(b.bands[6]).vctrl_of(4e9, 0, 0.7)
    assert abs(cyc[-1].vctrl - v) < 1e-5
    # code 0 cannot reach 4.5 GHz: VCTRL rails at VSS and stays
    lp = Loop(b, vctrl0=0.2)
    ctl = Controls(en=True, trim=0, pre=False, cp_en=True, n=18)
    cyc = [lp.cycle(ctl) for _ in range(1000)]
    assert min(c.vctrl for c in cyc) == 0.0
    assert max(c.vctrl for c in cyc[-100:]) < 1e-3
    assert max(c.f_ring for c in cyc) <= float(BandFit(b.bands[0]).f(0.0)) * (1 + 1e-9)


def test_small_phase_step_as_the_linear_model():
    b = example()
    st = step_response(b, 16, 1, 7, V_LOCK)
    fl = b.filt
    lin = linear_step(47e-6, -3e9, 16, fl.r1, fl.c1, fl.c2, 2e-9 + b.divider.delay, 250e6)
    assert st[0] == pytest.approx(-25e-12, abs=1e-16)
    assert np.max(np.abs(st - lin)) < 0.1 * 25e-12
    assert st[10] < 0 and st[30] > 0                 # same overshoot


def test_negative_ref_delay():
    lp, cyc = settled()
    lp.delay_ref(-25e-12)
    after = [lp.cycle(RUN) for _ in range(60)]
    e = errors(cyc + after)[len(cyc):]
    assert e[0] == pytest.approx(25e-12, abs=1e-16)
    fbs = [t for c in cyc + after for t in c.fb]
    assert len(fbs) == len(set(fbs))               # no FB edge given twice
    assert 0 < e[10] < 25e-12
    lp2, _ = settled()
    lp2.delay_ref(-3.9e-9)
    with pytest.raises(ValueError):
        lp2.cycle(RUN)


def test_charge_balance_of_a_pulse():
    """With Icp flat in VCTRL the filter's charge moves by Icp (dn - up) each cycle."""
    b = flat_bcp(example())
    lp = Loop(b, vctrl0=V_LOCK + 3e-3, ref_offset=b.divider.delay)
    icp = b.pump[1].up[0]
    q = []
    cyc = []
    for _ in range(30):
        q.append(b.filt.c2 * lp.v2 + b.filt.c1 * lp.v1)
        cyc.append(lp.cycle(RUN))
    q.append(b.filt.c2 * lp.v2 + b.filt.c1 * lp.v1)
    # pulses all end inside their cycle here (REF leads FB)
    for k in range(2, 29):
        assert q[k + 1] - q[k] == pytest.approx(icp * (cyc[k].dn - cyc[k].up), rel=1e-6,
                                                abs=1e-21)


def test_fb_edges_against_a_fine_integration():
    """A curved band, VCTRL relaxing inside the cycle (pump off after a kick): FB edges within
    0.05 ps of an independent ODE integration."""
    b = example()
    v = np.linspace(0.12, 0.56, 9)
    for c, bc in b.bands.items():
        bc.freq = 4e9 + (c - 7) * 0.24e9 - 3e9 * (v - 0.34) + 6e9 * (v - 0.34) ** 2
    lp = Loop(b, vctrl0=0.30, ref_offset=b.divider.delay)
    for _ in range(3):
        lp.cycle(RUN)                               # big error: long pulses part R1 and C2
    off = Controls(en=True, trim=7, pre=False, cp_en=False, n=16)
    t0, v2, v1 = lp.t, lp.v2, lp.v1
    assert abs(v2 - v1) > 2e-3
    need = lp.thr - lp.dph
    pend = list(lp.pending)
    cyc = [lp.cycle(off) for _ in range(8)]
    got = [t for c in cyc for t in c.fb if t > t0 + 1e-13]
    r1, c1, c2 = b.filt.r1, b.filt.c1, b.filt.c2

    def f(vv):
        return 4e9 - 3e9 * (vv - 0.34) + 6e9 * (vv - 0.34) ** 2

    def rhs(t, y):
        i1 = (y[0] - y[1]) / r1
        return [-i1 / c2, i1 / c1, f(y[0])]

    sol = solve_ivp(rhs, (t0, t0 + 9 * TREF), [v2, v1, 0.0], rtol=1e-12, atol=[1e-12, 1e-12,
                    1e-9], dense_output=True, method="DOP853")
    ts = np.linspace(t0, t0 + 9 * TREF, 400001)
    ph = sol.sol(ts)[2]
    want = [t for t in pend if t > t0 + 1e-13]
    for k in range(8):
        target = need + 16 * k
        i = int(np.searchsorted(ph, target))
        ta = ts[i - 1] + (target - ph[i - 1]) / (ph[i] - ph[i - 1]) * (ts[i] - ts[i - 1])
        want.append(ta + b.divider.delay)
    n = min(len(got), len(want))
    assert n >= 7
    err = np.max(np.abs(np.array(got[:n]) - np.array(want[:n])))
    print(f"FB edges against the ODE: {err * 1e15:.3f} fs at most over {n} edges")
    assert err < 0.05e-12


def test_speed_1500_cycles():
    b = example()
    lp = Loop(b)
    for _ in range(5):
        lp.cycle(Controls(en=True, trim=6, pre=True))
    ctl = Controls(en=True, trim=6, pre=False, cp_en=True)
    t = time.process_time()
    for _ in range(1500):
        lp.cycle(ctl)
    assert time.process_time() - t < 0.2


def test_bad_blocks_raise():
    b = example()
    b.bands[4].freq = b.bands[4].freq.copy()
    b.bands[4].freq[3] = np.nan
    with pytest.raises(BlocksError):
        Loop(b)
    b = example()
    del b.pump[3]
    with pytest.raises(BlocksError):
        Loop(b)


def test_bandfit_extends_with_end_slope():
    v = np.array([0.1, 0.2, 0.3, 0.4])
    fit = BandFit(BandCurve(0, v, 5e9 - 3e9 * v - 2e9 * v ** 2, np.full(4, 4e-5), 0.25, 4e9))
    assert float(fit.f(0.25)) == pytest.approx(5e9 - 3e9 * 0.25 - 2e9 * 0.0625, rel=1e-12, abs=0)
    assert float(fit.kvco(0.25)) == pytest.approx(-3e9 - 4e9 * 0.25, rel=1e-9, abs=0)
    k_end = -3e9 - 4e9 * 0.4
    assert float(fit.f(0.6)) == pytest.approx(float(fit.f(0.4)) + k_end * 0.2, rel=1e-9, abs=0)
    assert float(fit.kvco(0.0)) == pytest.approx(-3e9 - 4e9 * 0.1, rel=1e-9, abs=0)


def test_controls_out_of_range_raise():
    lp = Loop(example())
    with pytest.raises(ValueError):
        lp.cycle(Controls(en=True, trim=16))
    with pytest.raises(ValueError):
        lp.cycle(Controls(en=True, n=13))
    with pytest.raises(ValueError):
        Loop(example(), vctrl0=0.9)
