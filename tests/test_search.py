"""Tests of the band search."""

# Each hand-built table gives a code's frequency at VPRE; the comment beside each case works out
# the counts (floor(W f / (N fref)); a count <= W keeps the bit) and the code the search must keep.

import math

import pytest

from bora import pkg, search
from bora.search import SearchError, count

FREF = 250e6
W = 64


def linear(f0, step):
    """A table whose code c runs at f0 + c * step at VPRE."""
    return lambda c: f0 + c * step


def table(d):
    """A table from a dict; a code the search must not count raises."""
    def f(c):
        if c not in d:
            raise AssertionError(f"the search counted code {c}, which the case never offers")
        return d[c]
    return f


def test_w_is_the_logic_package():
    assert search.W == pkg.read_pkg()["W"]
    assert search.window_cycles() == pkg.read_pkg()["W"]


def test_w_follows_a_changed_package(tmp_path, monkeypatch):
    # a copy of the package with W = 32: the search must count 32-cycle windows
    text = pkg.PKG.read_text().replace("localparam int W  = 64;", "localparam int W  = 32;")
    assert "W  = 32" in text
    copy = tmp_path / "bora_pkg.sv"
    copy.write_text(text)
    monkeypatch.setattr(search, "read_pkg", lambda: pkg.read_pkg(copy))
    assert search.W == 32
    assert count(4e9, 16) == 32
    # default w and an explicit 32 give the same search
    f = linear(3e9, 0.1e9)
    assert search.search(f, 16) == search.search(f, 16, 32)


def test_count_is_floor_of_edges():
    assert count(4e9, 16, W) == 64                      # exactly N fref: W edges
    assert count(4e9 * (1 - 1e-9), 16, W) == 63         # a hair slow: one edge fewer
    assert count(4e9 * 65 / 64, 16, W) == 65
    assert count(3.5e9, 14, W) == 64


def test_linear_table_n16():
    # f(c) = 3.0 + 0.25 c GHz, N = 16 (4.0 GHz): 8 (5.0 GHz, 80: drop), 4 (4.0, 64: keep),
    # 6 (4.5, 72: drop), 5 (4.25, 68: drop) -> 4; c+1 = 5: 68 against 64 -> keep 4
    code, trail = search.search(linear(3.0e9, 0.25e9), 16, W)
    assert code == 4
    assert trail == [(8, 80), (4, 64), (6, 72), (5, 68), (5, 68)]


def test_count_exactly_w_keeps_the_bit():
    # code 8 runs at exactly N fref: count 64 = W keeps bit 3; everything above is too fast
    d = {8: 4.0e9, 12: 5.0e9, 10: 4.5e9, 9: 4.25e9}
    code, trail = search.search(table(d), 16, W)
    assert trail[0] == (8, 64)
    assert code == 8
    # one count above W drops the bit: 4.0625 GHz counts 65
    d2 = {8: 4.0625e9, 4: 3.0e9, 6: 3.5e9, 7: 3.75e9}
    assert search.search(table(d2), 16, W)[1][0] == (8, 65)


def test_c_plus_one_step():
    # binary ends on 7 (counts 60); 8 counts 65, nearer 64: the search keeps 8
    d = {8: 4.0625e9, 4: 3.0e9, 6: 3.5e9, 7: 3.75e9}
    code, trail = search.search(table(d), 16, W)
    assert [c for c, _ in trail] == [8, 4, 6, 7, 8]
    assert trail[-1] == (8, 65) and trail[3] == (7, 60)
    assert code == 8


def test_c_plus_one_tie_keeps_c():
    # binary ends on 7 counting 62 (3.875 GHz); 8 counts 66 (4.125 GHz): a tie keeps 7
    d = {8: 4.125e9, 4: 3.0e9, 6: 3.5e9, 7: 3.875e9}
    code, trail = search.search(table(d), 16, W)
    assert trail[3] == (7, 62) and trail[-1] == (8, 66)
    assert code == 7


def test_c_plus_one_farther_keeps_c():
    # 7 counts 63 (3.9375 GHz), 8 counts 70: keep 7
    d = {8: 4.375e9, 4: 3.0e9, 6: 3.5e9, 7: 3.9375e9}
    assert search.search(table(d), 16, W)[0] == 7


def test_every_code_too_fast_ends_at_code_0():
    # 5.0 GHz and up against 4.5 GHz (N = 18): every trial is dropped; c = 0 (71) against
    # c+1 = 1 (72) keeps 0
    code, trail = search.search(linear(5.0e9, 0.1e9), 18, W)
    assert code == 0
    assert [c for c, _ in trail] == [8, 4, 2, 1, 1]
    assert trail[-1] == (1, 72)


def test_every_code_too_slow_ends_at_code_15():
    # 2.0 to 3.5 GHz against 4.5 GHz: every bit is kept; code 15 has no c+1 step
    code, trail = search.search(linear(2.0e9, 0.1e9), 18, W)
    assert code == 15
    assert [c for c, _ in trail] == [8, 12, 14, 15]


def test_top_code_dropped_then_taken_by_c_plus_one():
    # 8, 12, 14 kept (54, 58, 62); 15 counts 65: dropped; then c+1 = 15 (65) is nearer W than
    # 14 (62): the search keeps 15
    d = {8: 3.0e9, 12: 3.2e9, 14: 3.5e9 * 62.5 / 64, 15: 3.5e9 * 65.5 / 64}
    code, trail = search.search(table(d), 14, W)
    assert [c for c, _ in trail] == [8, 12, 14, 15, 15]
    assert code == 15


@pytest.mark.parametrize("n", range(14, 19))
def test_picks_the_band_nearest_the_target(n):
    # f(c) = (12 + c) x 250 MHz: code N - 12 runs at exactly N fref
    code, _ = search.search(linear(3.0e9, 0.25e9), n, W)
    assert code == n - 12


@pytest.mark.parametrize("args", [
    (4e9, 0, W), (4e9, -16, W), (4e9, 15.5, W), (4e9, 16, 0), (4e9, 16, 1.5),
    (math.nan, 16, W), (math.inf, 16, W), (-1e9, 16, W), (0.0, 16, W), ("4e9", 16, W),
    (None, 16, W),
])
def test_bad_count_input_raises(args):
    with pytest.raises(SearchError):
        count(*args)


def test_bad_fref_raises():
    with pytest.raises(SearchError):
        count(4e9, 16, W, 0.0)
    with pytest.raises(SearchError):
        count(4e9, 16, W, math.nan)


def test_bad_table_raises():
    with pytest.raises(SearchError):
        search.search(lambda c: math.nan, 16, W)
    with pytest.raises(SearchError):
        search.search(linear(3e9, 0.25e9), 16, 0)
    with pytest.raises(KeyError):          # what the table raises passes through
        search.search({8: 4e9}.__getitem__, 16, W)


# ---------------------------------------------------------------- fractional mode's last step
# N 16 + FRAC 0x8000 is 16.5 (4.125 GHz), counted over the fractional window 2W = 128; the same
# counts in integer mode at N 16 (4.0 GHz) over 128 come from the table scaled by 4.0 / 4.125.
# Each table: code 8 at f8, codes above it a ratio `step` apart.
FW = 2 * W


def geometric(f8, step):
    return {c: f8 * step ** (c - 8) for c in range(16)}


def scaled(d, k):
    return {c: f * k for c, f in d.items()}


def test_frac_window_is_twice_w():
    assert search.FRAC_WINDOW == 2
    assert search.frac_window(W) == FW
    assert search.frac_window() == 2 * pkg.read_pkg()["W"]
    assert pkg.read_pkg(need=("FW",))["FW"] == search.FRAC_WINDOW     # the logic's window
    # w None: the package's W in integer mode, the fractional window in fractional mode
    d = geometric(4.125e9 * 127.5 / 128, 1.05)
    assert search.search(d.__getitem__, 16, None, FREF, 0x8000) == \
        search.search(d.__getitem__, 16, FW, FREF, 0x8000)
    assert search.search(d.__getitem__, 16, None, FREF, 0x8000)[1][0] == (8, 127)


def test_frac_keeps_c_plus_one_unless_c_is_exact():
    # 8 counts 127 (4.1089 GHz, 127.5 of 128), 9 counts 133 (4.3144 GHz): one under against
    # five over; fractional mode keeps 9, integer mode (nearer) keeps 8
    d = geometric(4.125e9 * 127.5 / 128, 1.05)
    code, trail = search.search(d.__getitem__, 16, FW, FREF, 0x8000)
    assert [c for c, _ in trail] == [8, 12, 10, 9, 9]
    assert trail[0] == (8, 127) and trail[-1] == (9, 133)
    assert code == 9
    code, trail = search.search(scaled(d, 4.0 / 4.125).__getitem__, 16, FW)
    assert trail[0] == (8, 127) and trail[-1] == (9, 133)
    assert code == 8


def test_frac_keeps_c_on_an_exact_count():
    # 8 counts exactly 128 (4.125 GHz): kept whatever 9 counts (129 to 135)
    for step, c1 in ((1.01, 129), (1.03, 131), (1.06, 135)):
        code, trail = search.search(geometric(4.125e9, step).__getitem__, 16, FW, FREF, 0x8000)
        assert trail[0] == (8, 128) and trail[-1] == (9, c1)
        assert code == 8


def test_frac_does_not_lean_when_every_code_is_too_fast():
    # every code over the window (5.0 GHz and up against 4.5 GHz, 18 + FRAC 1): 0 counts 142,
    # 1 counts 145: no band lies under the target; the nearer, 0, is kept
    code, trail = search.search(linear(5.0e9, 0.1e9), 18, FW, FREF, 1)
    assert trail[-1] == (1, 145)
    assert code == 0


def test_frac_at_the_ss_switch_targets():
    # ss's search point at -40 C, 0.735 V (model/corners/ss.json, codes 8, 9, 10, 12 at VPRE,
    # GHz 4.0377, 4.2828, 4.5260, 5.0236): at 17 + 0x8E33 (4.3889 GHz) and 17 + 0x6730
    # (4.3508 GHz) code 9 counts under 128 and 10 over: fractional mode keeps 10 at both (the
    # search by the nearer count kept 9, which at 125 C and 0.665 V narrowed the loop under 3 MHz)
    d = {8: 4.037742e9, 9: 4.282790e9, 10: 4.526020e9, 12: 5.023559e9}
    for frac, c0, c1 in ((0x8E33, 124, 132), (0x6730, 126, 133)):
        code, trail = search.search(d.__getitem__, 17, FW, FREF, frac)
        assert trail[3] == (9, c0) and trail[-1] == (10, c1)
        assert code == 10


def test_readings_floor_and_one_over():
    w = 2 * W
    f = 127.5 * 16 * FREF / w
    assert search.readings(f, 16, w, FREF) == (127, 128)
    assert search.count(f, 16, w, FREF) == 127
    f = (128 + 1e-9) * 16 * FREF / w
    assert search.readings(f, 16, w, FREF) == (128, 129)


def test_search_all_holds_the_floor_search_and_the_phase_choice():
    """Code 5 at x = 127.5 over 2W and code 6 at 135.2: floor keeps 6 (c one under), one over
    keeps 5 (c exact); codes 4 and 7 far off. Integer mode's nearer rule keeps 5 either way."""
    w = 2 * W
    xs = {c: 127.5 + (c - 5) * 7.7 for c in range(16)}
    frac = 0x5555
    ratio = 16 + frac / 65536
    f = {c: x * ratio * FREF / w for c, x in xs.items()}
    code, steps = search.search(f.__getitem__, 16, w, FREF, frac)
    assert code == 6 and steps[-1] == (6, 135)
    got = search.search_all(f.__getitem__, 16, w, FREF, frac)
    assert set(got) == {5, 6}
    assert got[6] == steps
    fi = {c: x * 16 * FREF / w for c, x in xs.items()}
    assert set(search.search_all(fi.__getitem__, 16, w, FREF)) == {5}
