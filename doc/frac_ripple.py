"""Fractional offset's ripple budget: a hand estimate of the fref line on VCTRL and its spur.

The pump's current line at fref comes from the transistor runs of PFD and pump with FRACEN high
(bora.pfd --frac: one cycle at each fixed error), each cycle's line weighted by how often the
MASH 1-1-1 modulator puts the error there (errors about the balance, in VCO periods at N = 14);
the integer pump's from the zero-error cycles of the integer run. The DC bleed and a fixed charge
from REF's edge through the UP switch are the same charge in closed form. VCTRL's line is the
current's through the filter (R1 + C1 in parallel with C2, open loop at fref); the spur is
narrow-band FM at the largest Kvco of the lock points at N = 14 to 18 and the widest ICP code.
Prints a markdown table; a hand estimate until a transistor loop runs in fractional mode.

    python doc/frac_ripple.py RUN_ROOT     (RUN_ROOT/{tt,ss,ff}: bora.pfd --frac work folders)
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bora import pfd  # noqa: E402
from bora.measure import crossings  # noqa: E402
from bora.modelbench import own_lock  # noqa: E402
from bora.spice import read_raw  # noqa: E402
from model.blocks import from_json  # noqa: E402
from model.loopsim import BandFit  # noqa: E402

FREF = 250e6
N_WORST = 14             # the longest VCO period: the largest excursion in time
FRAC = 0.3               # the modulator's fraction (any but a simple one; dither on)
CYCLES = 1 << 16
VDD = {"tt": 0.7, "ss": 0.665, "ff": 0.735}


def mash_phase(frac: float = FRAC, n: int = CYCLES, seed: int = 1) -> np.ndarray:
    """The divider's phase about its mean, in VCO periods, of a 16-bit MASH 1-1-1 with a
    one-LSB pseudo-random dither into the first accumulator: (1 - z^-1)^2 of the third's
    residue."""
    m = 1 << 16
    f = int(round(frac * m))
    rng = np.random.default_rng(seed)
    a1 = a2 = a3 = 0
    e3 = np.empty(n)
    for k in range(n):
        a1 += f + int(rng.integers(0, 2))
        a1 %= m
        a2 = (a2 + a1) % m
        a3 = (a3 + a2) % m
        e3[k] = a3 / m
    p = e3[2:] - 2 * e3[1:-1] + e3[:-2]
    return p - p.mean()


def cycle_lines(raw: Path, vdd: float, errors) -> tuple[np.ndarray, np.ndarray]:
    """(err, c1): each cycle's error and its current's line at fref (C, complex: the integral
    of the sunk current against exp(-j w (t - t_REF)) over one period from pfd.FRAC_FROM
    before REF)."""
    d = read_raw(raw)
    t, i = d["time"], -d["i(vvc)"]
    rr = crossings(t, d["v(ref)"], vdd / 2, "rise")
    fr = crossings(t, d["v(fb)"], vdd / 2, "rise")
    rr, fr = rr[rr > pfd.T_QUIET], fr[fr > pfd.T_QUIET]
    w = 2 * np.pi * FREF
    err, c1 = [], []
    for k, e in enumerate(errors):
        if k >= len(rr):
            break
        a = rr[k] - pfd.FRAC_FROM
        if a < t[0] or a + pfd.TREF > t[-1]:
            continue
        m = (t >= a) & (t <= a + pfd.TREF)
        near = fr[np.abs(fr - (rr[k] + e)) < 0.1e-9]
        err.append(float(near[0] - rr[k]))
        c1.append(np.trapezoid(i[m] * np.exp(-1j * w * (t[m] - rr[k])), t[m]))
    return np.array(err), np.array(c1)


def worst_point(b, code: int = 3):
    """(Kvco, I, N) at the lock point of N = 14..18 with the largest |Kvco| x I: the pump's
    current k I_BCP at ICP code `code` with the band's I_BCP there."""
    best = None
    for n in range(14, 19):
        c, v, _ = own_lock(b.searches, b.bands, b.temp, b.vdd, b.fref, n)
        if v is None:
            continue
        bc = b.bands[c]
        kv = abs(float(BandFit(bc).kvco(v)))
        i = (20 + code) / 24 * float(np.interp(v, bc.vctrl, bc.i_bcp))
        if best is None or kv * i > best[0] * best[1]:
            best = (kv, i, n)
    return best


def main() -> int:
    runs = Path(sys.argv[1])
    ph = mash_phase()
    print(f"modulator: phase {ph.min():+.2f} .. {ph.max():+.2f} VCO periods, rms {ph.std():.2f}")
    print("| corner | t_off | worst point: N, Kvco, Icp | abs Z(fref) | line on VCTRL, spur: "
          "DC bleed | fixed charge from REF | offset from FB (built) | integer |")
    print("|---|---|---|---|---|---|---|---|")
    w = 2 * np.pi * FREF
    errors = list(pfd.FRAC_WARM) + list(pfd.FRAC_ERRORS)
    for c in ("tt", "ss", "ff"):
        b = from_json(ROOT / "model" / "corners" / f"{c}.json")
        raw = runs / c / "pfd_frac" / "pfd.raw"
        d = read_raw(raw)
        d["vdd"] = VDD[c]
        e_q, q_q = pfd.frac_curve(d, errors, len(pfd.FRAC_WARM))
        t_off = pfd.t_off_of(e_q, q_q)
        i_run = np.polyfit(e_q[e_q < 0], q_q[e_q < 0], 1)[0]   # the run's pump current
        err, c1 = cycle_lines(raw, VDD[c], errors)
        err, c1 = err[len(pfd.FRAC_WARM):], c1[len(pfd.FRAC_WARM):]
        e = -t_off + ph / (N_WORST * FREF)
        line = np.interp(e, err, c1.real) + 1j * np.interp(e, err, c1.imag)
        kv, icp, n = worst_point(b)
        f = b.filt
        z = abs(1 / (1j * w * f.c2 + 1 / (f.r1 + 1 / (1j * w * f.c1))))
        qo = icp * t_off                                   # the offset's charge a cycle
        bleed = qo * abs(np.sinc(FREF * t_off))            # a pulse of qo and a constant
        dt = t_off + b.pfd.t_reset                         # source before REF, sink after
        ref_os = bleed * 2 * abs(np.sin(np.pi * FREF * dt))
        built = abs(line.mean()) * icp / i_run
        integ = float("nan")
        ipath = runs / c / "int" / "pfd.raw"
        if ipath.is_file():
            ei, ci = cycle_lines(ipath, VDD[c], pfd.base_errors())
            zero = np.abs(ei) < 2e-12
            integ = abs(ci[zero][pfd.WARM:].mean()) * icp / i_run

        def cell(c1v):
            v1 = 2 * FREF * c1v * z
            return f"{v1 * 1e3:.3g} mV, {20 * np.log10(kv * v1 / (2 * FREF)):.1f} dBc"
        print(f"| {c} | {t_off * 1e12:.0f} ps | {n}, {kv / 1e9:.2f} GHz/V, {icp * 1e6:.1f} uA | "
              f"{z:.0f} ohm | {cell(bleed)} | {cell(ref_os)} | {cell(built)} | {cell(integ)} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
