"""Fractional mode: the logic's twin (registers, restart, lock window) and the model's loop
(the modulator's counts through the divider's latency, the pump's offset), and the fractional
lock time from reset on a corner file."""

import copy
import time
from pathlib import Path

import numpy as np
import pytest

from bora.pkg import read_pkg
from model.blocks import from_json
from model.bora_sdm import SYNC_RISES, sequence
from model.bora_seq import NEED, Seq, SeqError
from model.lock import (FRAC_MAX_STUCK, frac_lock_us, frac_targets, lock_from_reset,
                        writes_from_reset)
from model.loopsim import DIV_LATENCY, Controls, Cycle, Loop
from tests.blocks_example import example

K = read_pkg(need=NEED)
W = K["W"]
T = 4e-9
CORNERS = Path(__file__).resolve().parent.parent / "model" / "corners"
CORNER = CORNERS / "tt.json"
# the pump's offset at each corner, from FB's rise (bora.pfd --frac, build/fb/{tt,ss,ff}):
# the corner files carry none until the model bench runs again
T_OFFS = {"tt": 979e-12, "ss": 1285e-12, "ff": 716e-12}
T_OFF = T_OFFS["tt"]


def edge(seq, w=None, fb=(), lkw=False):
    """One whole cycle of the twin: REF edge with the write w, then a cycle with FB edges at
    the given times after the REF edge (s)."""
    seq.edge(w)
    seq.sample(Cycle(0.0, list(fb), 0.0, 0.0, lkw, 0.0, 0.0))


# ---------------------------------------------------------------------- the twin's registers

def test_frac_registers_read_back_and_restart():
    seq = Seq()
    edge(seq)                                       # OFF -> BIAS
    assert seq.state == K["Q_BIAS"] and not seq.fracen
    for _ in range(20):
        edge(seq)
    edge(seq, (K["A_FRACH"], 0x4C))
    assert seq.state == K["Q_BIAS"] and seq.tmr == K["B"] - 1, "FRACH did not restart"
    assert seq.fracen and seq.read(K["A_STATE"]) >> K["S_FRACEN"] & 1
    edge(seq, (K["A_FRACL"], 0xCD))
    assert seq.frac == 0x4CCD and seq.read(K["A_FRACL"]) == 0xCD and seq.read(K["A_FRACH"]) == 0x4C
    ctl = seq.controls()
    assert (ctl.n, ctl.frac, ctl.fracen, ctl.dither, ctl.sdm_run) == (16, 0x4CCD, True, True, False)
    assert seq.read(15) == 0
    with pytest.raises(SeqError):
        seq.read(16)


def test_frac_mode_and_dither_taken_at_the_restart_only():
    seq = Seq()
    seq.en_r = False                                # held in OFF: writes do not restart
    edge(seq, (K["A_CTRL"], 1 << K["C_AR"] | 1 << K["C_DOFF"]))
    edge(seq, (K["A_FRACL"], 1))
    assert seq.state == K["Q_OFF"] and not seq.fracen and seq.dith and seq.doff
    assert seq.read(K["A_CTRL"]) >> K["C_DOFF"] & 1
    edge(seq, (K["A_CTRL"], 1 << K["C_EN"] | 1 << K["C_AR"] | 1 << K["C_DOFF"]))
    edge(seq)                                       # OFF -> BIAS: the restart
    assert seq.state == K["Q_BIAS"] and seq.fracen and not seq.dith
    edge(seq, (K["A_CTRL"], 1 << K["C_EN"] | 1 << K["C_AR"]))
    assert not seq.dith, "the dither changed without a restart"
    edge(seq, (K["A_FRACL"], 0))                    # FRAC = 0: the restart leaves the mode
    assert not seq.fracen and seq.dith


def test_frac_above_18_refused():
    seq = Seq()
    edge(seq, (K["A_NDIV"], 18))
    edge(seq, (K["A_FRACL"], 1))
    assert seq.frac == 0 and seq.err == 1 << K["E_N"] and seq.state == K["Q_BIAS"]
    seq.err = 0
    edge(seq, (K["A_FRACL"], 0))                    # 0 stays legal at 18
    assert seq.err == 0 and seq.tmr == K["B"] - 1
    edge(seq, (K["A_NDIV"], 17))
    edge(seq, (K["A_FRACH"], 0xFF))
    edge(seq, (K["A_FRACL"], 0xFF))                 # 17 + 0xFFFF/2^16, the top
    assert seq.frac == 0xFFFF and seq.err == 0
    for _ in range(5):
        edge(seq)
    tmr = seq.tmr
    edge(seq, (K["A_NDIV"], 18))
    assert seq.ndiv == 17 and seq.err == 1 << K["E_N"] and seq.tmr == tmr - 1, \
        "NDIV 18 with FRAC != 0 taken, or it restarted"


def test_sdm_runs_from_search_on():
    seq = Seq()
    w = writes_from_reset(seq, 16, 1, 0x4CCD)
    run = []
    for k in range(700):
        seq.edge(w.get(k))
        run.append((seq.state, seq.sdm_run()))
        seq.sample(Cycle(k * T, [k * T + 3.2e-9], 0.0, 0.0, True, 0.0, 0.0))
    assert all(r == (s not in (K["Q_OFF"], K["Q_BIAS"])) for s, r in run)
    assert any(s == K["Q_SEARCH"] for s, _ in run)


def test_lock_window_is_ref_at_fb_rise_in_fractional_mode():
    """LKW high every cycle: ignored in fractional mode, where REF's level at FB's last rise
    before REF's fall is taken; an edge in REF's high half reads high."""
    seq = Seq()
    seq.edge(None)
    seq.fracen = True
    seq.sample(Cycle(0.0, [3.0e-9], 0.0, 0.0, True, 0.0, 0.0))      # FB leads the next REF
    assert seq.lk1 is False
    seq.sample(Cycle(T, [T + 0.5e-9], 0.0, 0.0, True, 0.0, 0.0))    # FB lags REF
    assert seq.lk1 is True
    seq.sample(Cycle(2 * T, [], 0.0, 0.0, False, 0.0, 0.0))        # none: the last one's level
    assert seq.lk1 is True
    seq.sample(Cycle(3 * T, [3 * T + 2.5e-9], 0.0, 0.0, True, 0.0, 0.0))
    assert seq.lk1 is True, "an edge after REF's fall is sampled at the next fall"
    seq.sample(Cycle(4 * T, [], 0.0, 0.0, True, 0.0, 0.0))
    assert seq.lk1 is False
    seq.fracen = False
    seq.sample(Cycle(5 * T, [5 * T + 0.5e-9], 0.0, 0.0, True, 0.0, 0.0))
    assert seq.lk1 is True
    seq.sample(Cycle(6 * T, [6 * T + 0.5e-9], 0.0, 0.0, False, 0.0, 0.0))
    assert seq.lk1 is False, "integer mode: LKW, not REF's level"


# ---------------------------------------------------------------------- the loop

def open_loop(ndiv, frac, cycles=300, dither=True):
    """The loop with VCTRL held (PRE), fractional mode, the modulator out of reset from REF edge
    2: returns (FB periods in ring cycles, N registered at each FB rise)."""
    b = example()
    lp = Loop(b)
    held = Controls(en=True, trim=7, pre=True, n=ndiv, frac=frac, dither=dither, fracen=True)
    run = Controls(en=True, trim=7, pre=True, n=ndiv, frac=frac, dither=dither, fracen=True,
                   sdm_run=True)
    cyc = [lp.cycle(held) for _ in range(2)] + [lp.cycle(run) for _ in range(cycles)]
    f = cyc[-1].f_ring
    assert all(abs(c.f_ring - f) < 1e-6 * f for c in cyc[1:])
    fb = [t for c in cyc for t in c.fb]
    nk = [x for c in cyc for x in c.nk]
    first = sum(len(c.fb) for c in cyc[:2])         # FB rises before the release
    return np.round(np.diff(fb) * f).astype(int), nk, first


@pytest.mark.parametrize("ndiv,frac", [(16, 0x4CCD), (14, 0x7F00), (17, 0xFF00), (15, 0x0001)])
def test_each_fb_period_counts_the_modulators_n_after_the_latency(ndiv, frac):
    per, nk, first = open_loop(ndiv, frac)
    seq = sequence(ndiv, frac, len(nk))
    want_nk = [ndiv] * (first + SYNC_RISES) + list(seq)
    assert nk == want_nk[:len(nk)]
    # period j (FB rise j to j + 1) counts the N registered at rise j - DIV_LATENCY
    for j in range(DIV_LATENCY, len(per)):
        assert per[j] == nk[j - DIV_LATENCY], f"period {j}: {per[j]} ring cycles"
    assert set(nk[first + SYNC_RISES + 3:]) - {ndiv}, "the modulator never moved"


def test_integer_mode_ignores_frac_fields():
    b = example()
    a = Loop(b, vctrl0=0.34)
    c = Loop(b, vctrl0=0.34)
    ia = Controls(en=True, trim=7, pre=False, cp_en=True, n=16)
    ic = Controls(en=True, trim=7, pre=False, cp_en=True, n=16, frac=0x4CCD, dither=False,
                  fracen=False, sdm_run=True)
    for _ in range(300):
        x, y = a.cycle(ia), c.cycle(ic)
        assert (x.fb, x.up, x.dn, x.vctrl, y.nk) == (y.fb, y.up, y.dn, y.vctrl, [])


def test_offset_runs_from_fb_rise():
    """In fractional mode the pump's offset ends t_off after each FB rise, as the PFD's offset
    flip-flop; REF's edge does not start it."""
    b = copy.deepcopy(example())
    b.pfd.t_off = T_OFF
    lp = Loop(b, vctrl0=0.34)
    ctl = Controls(en=True, trim=7, pre=False, cp_en=True, n=16, frac=0x4CCD, dither=False,
                   fracen=True, sdm_run=True)
    seen = 0
    for _ in range(200):
        cyc = lp.cycle(ctl)
        if cyc.fb:
            assert lp.off_end == pytest.approx(cyc.fb[-1] + T_OFF, rel=0, abs=1e-15)
            seen += 1
    assert seen > 150


def frac_lock_trace(b, ndiv, frac, cycles=1500):
    seq = Seq(fref=b.fref)
    lp = Loop(b)
    w = writes_from_reset(seq, ndiv, 1, frac)
    rows = []
    for k in range(cycles):
        seq.edge(w.get(k))
        cyc = lp.cycle(seq.controls())
        seq.sample(cyc)
        rows.append((seq.locked, seq.lol, cyc.lkw, [cyc.t_ref + T - t for t in cyc.fb]))
    return seq, rows


@pytest.mark.parametrize("corner", sorted(T_OFFS))
def test_offset_keeps_fb_ahead_and_lkw_fires_every_cycle(corner):
    """Locked at 16 + 0x4CCD/2^16 with the corner's offset: FB leads REF on every cycle by about
    the offset (its mean within 20 %), inside 0..2 ns, LKW high on every cycle, no lol."""
    b = copy.deepcopy(from_json(CORNERS / f"{corner}.json"))
    t_off = b.pfd.t_off = T_OFFS[corner]
    seq, rows = frac_lock_trace(b, 16, 0x4CCD)
    kl = next(k for k, r in enumerate(rows) if r[0])
    late = rows[kl + 2 * W:]
    lead = np.array([x for r in late for x in r[3]])
    assert all(r[0] and not r[1] for r in late)
    assert all(r[2] for r in late), "LKW low on a locked cycle: the offset did not act"
    assert 0.0 < lead.min() and lead.max() < T / 2
    assert abs(lead.mean() - t_off) < 0.2 * t_off, f"mean lead {lead.mean() * 1e9:.3f} ns"


def test_no_offset_no_lock():
    """Without the pump's offset the phase sits on both sides of REF and REF reads high: no
    lock in fractional mode."""
    b = copy.deepcopy(from_json(CORNER))
    b.pfd.t_off = 0.0
    seq, rows = frac_lock_trace(b, 16, 0x4CCD, cycles=1500)
    assert not any(r[0] for r in rows)


# ---------------------------------------------------------------------- lock time

def test_frac_lock_us_on_a_corner():
    """Every target and ICP code locks at tt with its offset, within the 5 us row; the
    worst is named; the lock times agree with lock_from_reset; a few tens of CPU-seconds."""
    b = copy.deepcopy(from_json(CORNER))
    b.pfd.t_off = T_OFF
    names = [t[0] for t in frac_targets()]
    assert len(names) == len(set(names)) and len(names) > 70
    lines = []
    t0 = time.process_time()
    us, name = frac_lock_us(b, log=lines.append)
    cpu = time.process_time() - t0
    assert 0.0 < us < 5.0 and name in {f"{n}, ICP {i}" for n in names for i in range(4)}
    assert "worst of" in lines[-1] and f"{us:.3f}" in lines[-1]
    assert cpu < 60.0, f"{cpu:.1f} CPU-s"
    n, fr = 16, 0x4CCD
    k, t, _ = lock_from_reset(b, n, frac=fr)
    assert t * 1e6 <= us


def test_frac_lock_us_fails_without_offset_or_lock():
    b = copy.deepcopy(from_json(CORNER))
    b.pfd.t_off = 0.0
    lines = []
    us, name = frac_lock_us(b, log=lines.append)
    assert (us, name) == (20.0, "no pump offset") and "not run" in lines[0]
    b2 = copy.deepcopy(b)
    b2.pfd.t_off = 1e-12                             # no lead: REF reads high, no lock
    lines = []
    us, name = frac_lock_us(b2, log=lines.append, max_cycles=1000)
    assert us == 1000 / b.fref * 1e6 and name == frac_targets()[0][0]
    assert sum(ln.startswith("NO LOCK") for ln in lines) == FRAC_MAX_STUCK
    assert "not a lock time" in lines[-1]
