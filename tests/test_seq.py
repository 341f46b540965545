"""Tests of the logic's twin.

Its search against bora.search, and its error and lock rules, on a ring of known counts.
"""

import math

import numpy as np
import pytest

from bora.pkg import SEQ_NAMES, read_pkg
from bora.search import search
from model.bora_seq import Seq
from blocks_example import example
from model.lock import LockError, lock_from_reset
from model.loopsim import Cycle

K = read_pkg(need=SEQ_NAMES + ("FW",))
W = K["W"]
FW = K["FW"]
FREF = 250e6
T = 1 / FREF


class Ring:
    """FB at count[code] edges per `window` reference cycles (W unless given) while EN is high;
    phase kept across codes, first edge a fraction `phase` of an FB period in; LKW as `lkw` says;
    `drop` FB edges left out from the next one on (a slip)."""

    def __init__(self, counts, phase=0.37, window=W):
        self.counts = counts
        self.window = window
        self.ph = -phase
        self.k = 0
        self.stop = False
        self.lkw = False
        self.drop = 0

    def cycle(self, ctl):
        t0 = self.k * T
        self.k += 1
        if not ctl.en or self.stop:
            return Cycle(t0, [], 0.0, 0.0, False, 0.0, 0.0)
        rate = self.counts[ctl.trim] / self.window   # FB edges per reference cycle
        edges = []
        m = math.floor(self.ph) + 1
        while m < self.ph + rate:
            edges.append(t0 + (m - self.ph) / rate * T)
            m += 1
        self.ph += rate
        while self.drop and edges:
            edges.pop(0)
            self.drop -= 1
        return Cycle(t0, edges, 0.0, 0.0, self.lkw, 0.0, 1e9)


def run(seq, ring, cycles, writes=None, until=None):
    """Runs `cycles` whole cycles (edge, then sample); returns the list of (state, trim) after
    each edge, stopping after the cycle whose edge made until(seq) true. Fails at an edge with
    ckoen high while locked is low."""
    out = []
    writes = writes or {}
    for k in range(cycles):
        seq.edge(writes.get(k))
        assert not (seq.ckoen and not seq.locked), f"edge {k}: ckoen high while locked is low"
        out.append((seq.state, seq.trim))
        stop = until is not None and until(seq)
        seq.sample(ring.cycle(seq.controls()))
        if stop:
            break
    return out


def closed_code(counts, n=16, frac=0, phase=0.37):
    """The twin's code at its first CLOSE, or None with the error bits if it restarted; counts
    per W reference cycles, per FW x W in fractional mode (FRAC written at reset)."""
    seq = Seq()
    ring = Ring(counts, phase=phase, window=FW * W if frac else W)
    run(seq, ring, 3000, writes=frac_writes(frac),
        until=lambda s: s.state == K["Q_CLOSE"] or s.err)
    if seq.state == K["Q_CLOSE"]:
        return seq.trim, seq.err
    return None, seq.err


def ref_code(counts, n=16, frac=0):
    """bora.search on a ring whose frequency gives exactly those counts (per FW x W in
    fractional mode, where bora.search counts over frac_window())."""
    w = FW * W if frac else W
    f = {c: (x + 1e-9) * (n + frac / 65536) * FREF / w for c, x in enumerate(counts)}
    return search(lambda c: f[c], n, fref=FREF, frac=frac)[0]


def frac_writes(frac):
    """FRAC written at reset (a restart into fractional mode), none for 0."""
    if not frac:
        return {}
    return {0: (K["A_FRACH"], frac >> 8), 1: (K["A_FRACL"], frac & 0xFF)}


def linear(at7, step):
    return [int(round(at7 + (c - 7) * step)) for c in range(16)]


TABLES = {
    "middle": linear(W, 4),
    "exactly W at code 5": [W - 20 + 4 * c for c in range(16)],
    "c+1 nearer": [W - 27 + 4 * c for c in range(16)],          # code 6 at W-3, 7 at W+1
    "tie keeps c": [W - 26 + 4 * c for c in range(16)],         # code 6 at W-2, 7 at W+2
    "top code": [W - 30 + 2 * c for c in range(16)],            # code 15 at W
    "top code, short": [W - 35 + 2 * c for c in range(16)],     # code 15 at W-5
    "bottom code": [W + 4 * c for c in range(16)],              # code 0 at W
    "bottom code, c+1 nearer": [W - 3 + 4 * c for c in range(16)],
    "bottom code, above W": [W + 2 + 4 * c for c in range(16)],
    "narrow bands": [W - 8 + c for c in range(16)],
    "wide bands": [W - 40 + 6 * c for c in range(16)],
}


@pytest.mark.parametrize("name", sorted(TABLES))
def test_search_matches_reference(name):
    counts = TABLES[name]
    code, err = closed_code(counts)
    assert err == 0
    assert code == ref_code(counts)


def test_search_matches_reference_random_tables():
    """Rising tables with steps of 1 to 6 counts, W reached near a random code; a table whose
    search meets a count below W/2 is the ring-not-running error, one whose kept count is more
    than TOL from W a calibration error."""
    rng = np.random.default_rng(7)
    seen = {"match": 0, "run": 0, "cal": 0}
    for _ in range(60):
        steps = rng.integers(1, 7, size=15)
        near = int(rng.integers(0, 16))
        start = W - int(np.sum(steps[:near])) + int(rng.integers(-16, 17))
        counts = [start] + [start + int(x) for x in np.cumsum(steps)]
        want, ref_steps = search(lambda c: (counts[c] + 1e-9) * 16 * FREF / W, 16, W, FREF)
        code, err = closed_code(counts)
        if any(c < W // 2 for _, c in ref_steps):
            assert code is None and err == 1 << K["E_RUN"]
            seen["run"] += 1
        elif abs(counts[want] - W) > K["TOL"]:
            assert code is None and err == 1 << K["E_CAL"]
            seen["cal"] += 1
        else:
            assert (code, err) == (want, 0)
            seen["match"] += 1
    assert seen["match"] >= 30 and seen["cal"] > 0, seen


def test_search_out_of_reach_fails_calibration():
    for counts in ([W - 30 + c for c in range(16)], [W + 20 + c for c in range(16)]):
        code, err = closed_code(counts)
        assert code is None and err == 1 << K["E_CAL"]


def test_count_below_half_w_is_ring_not_running():
    code, err = closed_code([W // 2 - 1] * 16)
    assert code is None and err == 1 << K["E_RUN"]


def test_search_timing():
    """BIAS B cycles, the first step S0 + W, every later step S + W."""
    seq = Seq()
    trace = run(seq, Ring(TABLES["middle"]), 2000, until=lambda s: s.state == K["Q_CLOSE"])
    states = [s for s, _ in trace]
    first_search = states.index(K["Q_SEARCH"])
    assert first_search == K["B"]
    assert len(states) - 1 == first_search + K["S0"] + W + 4 * (K["S"] + W)


# ---------------------------------------------------------------------- fractional search

W2 = FW * W                         # the fractional mode's search window
FRAC = 0x5555


def at(code, count, step):
    """Counts per W2 rising by step a code, count at code."""
    return [count + (c - code) * step for c in range(16)]


# name: (counts per W2, the code kept)
FRAC_TABLES = {
    "middle, exact": (at(7, W2, 6), 7),
    "c exact keeps c": (at(6, W2, 7), 6),
    "c one under keeps c+1": (at(6, W2 - 1, 8), 7),         # nearest would keep 6
    "c nearer keeps c+1": (at(6, W2 - 2, 7), 7),
    "tie keeps c+1": (at(6, W2 - 3, 6), 7),
    "c+1 nearer keeps c+1": (at(6, W2 - 5, 7), 7),
    "c+1 at FW TOL over": (at(6, W2 - 1, FW * K["TOL"] + 1), 7),
    "top code": (at(15, W2 - 3, 6), 15),
    "bottom code under": (at(0, W2 - 1, 7), 1),
    "bottom code exact": (at(0, W2, 7), 0),
    "bottom code above, nearest": (at(0, W2 + 2, 7), 0),     # c over the window: as integer
}


@pytest.mark.parametrize("name", sorted(FRAC_TABLES))
def test_frac_search_matches_reference(name):
    """Fractional mode: counts over W2 against W2, and the last step's choice between two
    bands, as bora.search; the code kept named by hand."""
    counts, want = FRAC_TABLES[name]
    code, err = closed_code(counts, frac=FRAC)
    assert (code, err) == (want, 0)
    assert ref_code(counts, frac=FRAC) == want


def test_frac_integer_table_keeps_nearest():
    """The same choice in integer mode keeps the nearer code: c one under W, c+1 seven over."""
    code, err = closed_code(at(6, W - 1, 8))
    assert (code, err) == (6, 0)


def test_frac_search_matches_reference_random_tables():
    """Rising tables per W2 with steps of 1 to 24 counts (the first at least 8), as the integer
    case; the run check at W2 / 2 and the kept count's bound at FW x TOL."""
    rng = np.random.default_rng(11)
    seen = {"match": 0, "run": 0, "cal": 0}
    for _ in range(60):
        steps = rng.integers(1, 25, size=15)
        near = int(rng.integers(0, 16))
        start = max(8, W2 - int(np.sum(steps[:near])) + int(rng.integers(-40, 41)))
        counts = [start] + [start + int(x) for x in np.cumsum(steps)]
        want, ref_steps = search(lambda c: (counts[c] + 1e-9) * (16 + FRAC / 65536) * FREF / W2,
                                 16, fref=FREF, frac=FRAC)
        code, err = closed_code(counts, frac=FRAC)
        if any(c < W2 // 2 for _, c in ref_steps):
            assert code is None and err == 1 << K["E_RUN"]
            seen["run"] += 1
        elif abs(counts[want] - W2) > FW * K["TOL"]:
            assert code is None and err == 1 << K["E_CAL"]
            seen["cal"] += 1
        else:
            assert (code, err) == (want, 0)
            seen["match"] += 1
    assert seen["match"] >= 30 and seen["cal"] > 0, seen


def test_frac_count_phase_within_search_all():
    """Counts that are not whole (code 5 at 127.5 per W2, 7.7 a code apart): the twin reads
    floor or one over by FB's phase at each window's start, and the codes it keeps over eight
    phases are those bora.search.search_all gives, both of them."""
    from bora.search import search_all
    xs = [127.5 + (c - 5) * 7.7 for c in range(16)]
    ratio = 16 + FRAC / 65536
    f = {c: x * ratio * FREF / W2 for c, x in enumerate(xs)}
    want = set(search_all(f.__getitem__, 16, fref=FREF, frac=FRAC))
    got = set()
    for ph in np.arange(8) / 8:
        code, err = closed_code(xs, frac=FRAC, phase=ph)
        assert err == 0
        got.add(code)
    assert got == want == {5, 6}


def test_frac_tol_at_fw():
    """c+1 kept FW x TOL over W2 closes; one more is the calibration error."""
    code, err = closed_code(at(6, W2 - 1, FW * K["TOL"] + 1), frac=FRAC)
    assert (code, err) == (7, 0)
    code, err = closed_code(at(6, W2 - 1, FW * K["TOL"] + 2), frac=FRAC)
    assert code is None and err == 1 << K["E_CAL"]


def test_frac_run_check_at_half_w2():
    """Fractional mode: a count under W2 / 2 is the ring not running; W2 / 2 itself is not (a
    calibration error there, far from W2)."""
    code, err = closed_code([W2 // 2 - 1] * 16, frac=FRAC)
    assert code is None and err == 1 << K["E_RUN"]
    code, err = closed_code([W2 // 2] * 16, frac=FRAC)
    assert code is None and err == 1 << K["E_CAL"]


def test_frac_search_timing():
    """Fractional mode: BIAS B cycles from the restart, the first step S0 + W2, every later
    step S + W2."""
    seq = Seq()
    trace = run(seq, Ring(FRAC_TABLES["middle, exact"][0], window=W2), 3000,
                writes=frac_writes(FRAC), until=lambda s: s.state == K["Q_CLOSE"])
    states = [s for s, _ in trace]
    first_search = states.index(K["Q_SEARCH"])
    assert first_search == 1 + K["B"]           # the restart at the FRACL write, edge 1
    assert len(states) - 1 == first_search + K["S0"] + W2 + 4 * (K["S"] + W2)


def search_runs(trace):
    """The trims of each SEARCH stretch in trace, one list per stretch, repeats dropped."""
    runs, prev = [], None
    for s, trim in trace:
        if s == K["Q_SEARCH"]:
            if prev != K["Q_SEARCH"]:
                runs.append([])
            if not runs[-1] or runs[-1][-1] != trim:
                runs[-1].append(trim)
        prev = s
    return runs


def test_frac_relock_runs_whole_search():
    """Fractional mode, FB read at every rise while REF is high (no lock): after TW windows in
    WAIT the relock runs the whole search, the same codes in the same order, and closes on the
    same code; in integer mode, LKW high throughout, the relock scans c-1, c, c+1."""
    counts, want = FRAC_TABLES["c one under keeps c+1"]
    seq = Seq()
    cycles = 2 * (K["B"] + K["S0"] + 5 * (K["S"] + W2) + (K["TW"] + 1) * W)
    trace = run(seq, Ring(counts, window=W2), cycles, writes=frac_writes(FRAC))
    runs = search_runs(trace)
    assert len(runs) >= 2 and runs[0] == runs[1] == [8, 4, 6, 7], runs
    assert seq.err & (1 << K["E_LOCK"]) and not seq.locked
    seq, ring = Seq(), Ring(at(6, W - 1, 8))
    ring.lkw = True
    trace = run(seq, ring, cycles)
    runs = search_runs(trace)
    assert len(runs) >= 2 and runs[0] == [8, 4, 6, 7] and runs[1] == [5, 6, 7], runs


def test_lock_after_l_good_windows_and_slip_raises_lol():
    counts = [W] * 16
    seq = Seq()
    ring = Ring(counts)
    run(seq, ring, 3000, until=lambda s: s.locked)
    assert seq.locked and not seq.lol and seq.ckoen
    run(seq, ring, 2 * W)
    assert seq.locked and not seq.lol, "lol before the slip"
    # one FB edge lost: lol at the next window end, no search
    ring.drop = 1
    trace = run(seq, ring, 4 * W)
    assert seq.lol and seq.locked
    assert all(s == K["Q_LOCKED"] for s, _ in trace)


def test_stopped_fb_restarts_search():
    seq = Seq()
    ring = Ring([W] * 16)
    run(seq, ring, 3000, until=lambda s: s.locked)
    ring.stop = True
    trace = run(seq, ring, 2 * W + 4)
    assert not seq.locked and seq.lol and seq.err & (1 << K["E_LOCK"])
    assert K["Q_SEARCH"] in [s for s, _ in trace]


def test_bad_n_refused():
    seq = Seq()
    ring = Ring([W] * 16)
    run(seq, ring, 3000, until=lambda s: s.locked)
    run(seq, ring, 3, writes={0: (K["A_NDIV"], 13), 1: (K["A_NDIV"], 19)})
    assert seq.read(K["A_NDIV"]) == K["N_RST"] and seq.locked
    assert seq.err == 1 << K["E_N"]
    run(seq, ring, 1, writes={0: (K["A_ERR"], 0xF)})
    assert seq.err == 0


def test_divider_pins():
    seq = Seq()
    pins = {}
    for n in range(14, 19):
        seq.edge((K["A_NDIV"], n))
        pins[n] = seq.p_ext()
    assert pins == {14: (6, True), 15: (7, True), 16: (0, False), 17: (1, False),
                    18: (2, False)}


def test_lock_from_reset_example():
    """The twin closed around the loop locks, after the search's B + S0 + W + 4 (S + W) cycles
    and L windows, in the band whose VPRE frequency is nearest N x fref."""
    b = example()
    for n in (14, 18):
        cycles, seconds, trace = lock_from_reset(b, n)
        assert seconds == pytest.approx(cycles / b.fref)
        search_end = K["B"] + K["S0"] + W + 4 * (K["S"] + W)
        assert search_end + K["L"] * W < cycles < search_end + K["TW"] * W
        code = trace["trim"][-1]
        assert code == min(range(16), key=lambda c: abs(b.bands[c].f_vpre - n * b.fref))
        assert not trace["pre"][search_end + 1:].any() and trace["cp_en"][-1]


def test_lock_from_reset_raises_without_lock():
    b = example()
    for c in b.bands.values():          # every band at half its frequency: no band reaches
        c.freq = c.freq * 0.5
        c.f_vpre *= 0.5
    with pytest.raises(LockError):
        lock_from_reset(b, 16, max_cycles=1500)


# ---------------------------------------------------------------------- auto-relock clear

def steps(seq, ring, cycles):
    """Runs whole cycles as run() does; returns (state, locked, ckoen, lol) after each edge."""
    out = []

    def rec(s):
        out.append((s.state, s.locked, s.ckoen, s.lol))
        return False

    run(seq, ring, cycles, until=rec)
    return out


def locked_ar_clear():
    """The twin locked on a ring at W with CTRL.AR cleared before the search: the next edge is
    the first of the first locked window."""
    seq, ring = Seq(), Ring([W] * 16)
    run(seq, ring, 3000, writes={1: (K["A_CTRL"], 1 << K["C_EN"])}, until=lambda s: s.locked)
    assert seq.locked and seq.ckoen and not seq.ar_r and seq.state == K["Q_LOCKED"]
    return seq, ring


def assert_drop_at(trace, j):
    """Locked and ckoen high up to edge j - 1 (j counted from the lock edge), both low from j
    on, in WAIT with lol and the lock error, and no search."""
    before, after = trace[:j - 1], trace[j - 1:]
    assert all(s == K["Q_LOCKED"] and lk and ck for s, lk, ck, _ in before), before[-3:]
    assert all(s == K["Q_WAIT"] and not lk and not ck and lol for s, lk, ck, lol in after), \
        after[:3]


@pytest.mark.parametrize("fault", ["fb stopped", "railed slow", "railed fast", "lkw"])
def test_ar_clear_persist_waits_with_ckoen_low(fault):
    """AR clear, a persistent count error while locked: at the window end that judges it,
    locked and ckoen fall on the same edge and the logic waits in WAIT (TW windows and the
    no-lock branch, with no search); once the error goes, locked and ckoen rise together.
    FB stopped or 4 counts off W: the sum's branch at the first window end; LKW high with
    counts at W: P unsettled windows in a row."""
    seq, ring = locked_ar_clear()
    if fault == "fb stopped":
        ring.stop = True
    elif fault == "lkw":
        ring.lkw = True
    else:
        ring.counts = [W - 4 if fault == "railed slow" else W + 4] * 16
    j = K["P"] * W if fault == "lkw" else W
    trace = steps(seq, ring, j + (K["TW"] + 1) * W)
    assert_drop_at(trace, j)
    assert seq.err & (1 << K["E_LOCK"]) and seq.read(K["A_STATE"]) == K["Q_WAIT"]
    ring.stop, ring.lkw, ring.counts = False, False, [W] * 16
    trace = steps(seq, ring, (K["L"] + 2) * W)
    up = [i for i, (_, lk, _, _) in enumerate(trace) if lk]
    assert up, "no lock after the error went"
    assert all(ck == lk and s in (K["Q_WAIT"], K["Q_LOCKED"]) for s, lk, ck, _ in trace)
    assert all(lk for _, lk, _, _ in trace[up[0]:])


def test_ar_clear_slip_keeps_lock_and_ckoen():
    """AR clear, one FB edge dropped in the middle of a locked window: lol at the second window
    end (the sum nonzero at two ends), and locked and ckoen stay high in LOCKED throughout."""
    seq, ring = locked_ar_clear()
    steps(seq, ring, W // 2)
    ring.drop = 1
    trace = steps(seq, ring, 6 * W)
    assert all(s == K["Q_LOCKED"] and lk and ck for s, lk, ck, _ in trace)
    lol = [i for i, (_, _, _, x) in enumerate(trace) if x]
    end2 = 2 * W - W // 2 - 1           # the lock edge's second window end, in trace's edges
    assert lol and lol[0] == end2, f"lol from trace edge {lol[:1]}, {end2} wanted"
    assert seq.lol and not seq.err
