"""A made-up Blocks for tests, near the first loop's tt figures (not a measurement)."""

from __future__ import annotations

import numpy as np

from model.blocks import (Blocks, BandCurve, Divider, Filter, Noise, Pfd, PumpCode,
                          RingNoise, SearchPoint, Supply, check)


def example(kvco: float = -3.0e9, f_mid7: float = 4.0e9, step: float = 0.24e9,
            i_bcp: float = 47e-6, vpre: float = 0.34, temp: float = 25.0) -> Blocks:
    """Linear bands: code c runs at f_mid7 + (c - 7) * step at VCTRL = vpre, slope kvco."""
    v = np.linspace(0.12, 0.56, 9)
    bands = {}
    for c in range(16):
        f = f_mid7 + (c - 7) * step + kvco * (v - vpre)
        bands[c] = BandCurve(c, v.copy(), f, i_bcp * f / f_mid7, vpre,
                             f_mid7 + (c - 7) * step)
    pump = {}
    for c in range(4):
        k = (3 + c) / 4
        pump[c] = PumpCode(c, np.linspace(0.05, 0.65, 61), np.full(61, k * i_bcp),
                           np.full(61, k * i_bcp), i_bcp, (0.12, 0.56))
    searches = [SearchPoint(temp, 0.7, {c: bands[c].f_vpre for c in range(16)})]
    f = np.logspace(3, 9, 61)
    tau = np.linspace(0, 1, 32, endpoint=False)
    ring = RingNoise(7, f_mid7, tau, 1e15 * np.sin(2 * np.pi * tau), np.full(32, 1e-23),
                     np.full(32, 1e-17))
    noise = Noise(f, 1e-20 * (1 + 1e6 / f), ring, np.full(61, 1e-24), 80e-12, 100e-15,
                  100e-15, 50e-15)
    div = Divider(26e-12, {(t, n): 9e9 for t in (-40.0, 40.0, 125.0) for n in range(14, 19)},
                  {-40.0: 6.9e9, 40.0: 6.6e9, 125.0: 6.3e9})
    return check(Blocks("tt", temp, 0.7, 1.0, 1.0, 1.0, 250e6,
                        Filter(2.7e3, 68e-12, 4.3e-12), pump, bands, searches,
                        Pfd(83e-12, 100e-12), div,
                        Supply(20e6, 2e-3, 0.2, 0.15, 1e-11, 1e-11, 1e-11), noise))


def example_spread(curv: float = 3.0e9, mismatch: float = 0.03) -> Blocks:
    """The example with curved bands (Kvco -4.3 to -1.7 GHz/V across the window), UP 3 % over
    and DN 3 % under k * I_BCP, each ICP code's own window, and search points at -40, 40 and
    125 C at 0.665 and 0.735 V (the ring 0.01 %/C slower with temperature, 0.25 %/% pushing)."""
    b = example()
    for c, bc in b.bands.items():
        bc.freq = bc.freq + curv * (bc.vctrl - bc.vpre) ** 2
    for c, p in b.pump.items():
        p.up = p.up * (1 + mismatch)
        p.dn = p.dn * (1 - mismatch)
        p.window = (0.13 + 0.01 * c, 0.55 - 0.01 * c)
    for t in (-40.0, 40.0, 125.0):
        for vdd in (0.665, 0.735):
            g = (1 - 1e-4 * (t - b.temp)) * (1 + 0.25 * (vdd / b.vdd - 1))
            b.searches.append(SearchPoint(t, vdd, {c: b.bands[c].f_vpre * g for c in range(16)}))
    return check(b)
