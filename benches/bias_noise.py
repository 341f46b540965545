#!/usr/bin/env python3
"""Noise budget design run.

    bias_noise.py [--corner tt] [--workdir DIR] [--checks] [--plot PNG]

Prints '#' lines and 'name = number' lines, all ESTIMATES; --checks adds the runs made once.
"""

from __future__ import annotations

import argparse
import csv
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bora import blocks_noise as bn  # noqa: E402
from bora import oscsim  # noqa: E402
from bora.spice import Setup, SimError, corner_value  # noqa: E402
from model.blocks import check  # noqa: E402

FREF = 250e6
N = 16
F0 = N * FREF
K_ICP = 1.0                 # ICP1 ICP0 = 0 1
F_LO, F_HI = 10e3, 125e6    # Hz: the random jitter's integration band
KB = 1.380649e-23
# the first loop's N = 16 lock points (code, VCTRL) and the PFD's reset overlap
LOCK = {"tt": (7, 0.353), "ss": (8, 0.267), "ff": (5, 0.330)}
T_ON = {"tt": 83e-12, "ss": 121e-12, "ff": 58e-12}
LOCK_STEPS = (-0.02, 0.0, 0.02)     # V about the first loop's VCTRL
UNITS = {"": 1.0, "k": 1e3, "p": 1e-12, "f": 1e-15}


def filter_value(name: str, scale: str) -> float:
    """R1, C1 or C2 of spice/bora_lf.sp, before rscale or cscale; raises SimError."""
    text = (ROOT / "spice" / "bora_lf.sp").read_text()
    m = re.search(rf"^{name}\s+\S+\s+\S+\s+\{{([0-9.]+)([kpf]?)\*{scale}\}}", text, re.M | re.I)
    if not m:
        raise SimError(f"spice/bora_lf.sp: no line '{name} a b {{VALUE*{scale}}}' to read")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


# ------------------------------------------------------------------------------------------------
# The loop

def loop_L(f: np.ndarray, icp: float, kvco: float, r1: float, c1: float, c2: float) -> np.ndarray:
    """Open-loop gain at f (Hz): Icp |Kvco| Z(s) / (N s) exp(-s T/2), Z the filter to VDD."""
    s = 2j * np.pi * f
    cs = c1 * c2 / (c1 + c2)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * cs))
    return icp * abs(kvco) * z / (N * s) * np.exp(-s / (2 * FREF))


def loop_figures(icp: float, kvco: float, r1: float, c1: float, c2: float) -> dict:
    """-3 dB bandwidth, crossover, phase margin, peaking and the integral of |1 - H|^2 / f^2
    over the band (as 1/x MHz); raises SimError if there is no -3 dB point or one crossover."""
    f = np.logspace(3, 9, 60001)
    L = loop_L(f, icp, kvco, r1, c1, c2)
    mag = np.abs(L / (1 + L))
    above = np.flatnonzero(mag >= 1 / np.sqrt(2))
    if above.size == 0 or above[-1] + 1 >= f.size:
        raise SimError("loop: no -3 dB point of |H| between 1 kHz and 1 GHz")
    i = above[-1]
    bw = float(np.exp(np.interp(1 / np.sqrt(2), [mag[i + 1], mag[i]],
                                [np.log(f[i + 1]), np.log(f[i])])))
    al = np.abs(L)
    cross = np.flatnonzero((al[:-1] >= 1) & (al[1:] < 1))
    if cross.size != 1:
        raise SimError(f"loop: |L| crosses 1 {cross.size} times between 1 kHz and 1 GHz")
    j = cross[0]
    fc = float(np.exp(np.interp(0.0, [np.log(al[j + 1]), np.log(al[j])],
                                [np.log(f[j + 1]), np.log(f[j])])))
    pm = 180.0 + float(np.degrees(np.angle(loop_L(np.array([fc]), icp, kvco, r1, c1, c2))[0]))
    fi = np.logspace(np.log10(F_LO), np.log10(F_HI), 4000)
    hp = np.abs(1 / (1 + loop_L(fi, icp, kvco, r1, c1, c2))) ** 2
    integral = float(np.trapezoid(hp / fi ** 2, fi))
    return {"bw": bw, "fc": fc, "pm": pm, "hp_equiv_mhz": 1.0 / integral / 1e6,
            "peak_db": float(20 * np.log10(mag.max()))}


def source_spectra(noise, fi: np.ndarray, icp: float, kvco: float, r1: float, c1: float,
                   c2: float, temp: float) -> dict[str, np.ndarray]:
    """One-sided output phase PSD (rad^2/Hz) of each source at fi, in the model's form
    (model.bora_model.noise_spectra)."""
    L = loop_L(fi, icp, kvco, r1, c1, c2)
    h2 = np.abs(L / (1 + L)) ** 2
    e2 = np.abs(1 / (1 + L)) ** 2

    def grid(s):
        return np.exp(np.interp(np.log(fi), np.log(noise.f), np.log(s)))

    r = noise.ring
    w = r.n_nodes * (np.mean(r.isf ** 2 * r.s_white)
                     + np.mean(r.isf * np.sqrt(r.s_flicker)) ** 2 / fi) / (2 * np.pi * fi) ** 2
    s = 2j * np.pi * fi
    div = 1.0 / (1 + c2 / c1 + s * r1 * c2)
    w0 = 2 * np.pi * F0
    return {
        "bias": (F0 / fi) ** 2 * grid(noise.bias_sy) * e2,
        "ring": w * e2,
        "pump": grid(noise.pump_si) * noise.pump_t_on * FREF * (2 * np.pi / icp) ** 2 * N ** 2 * h2,
        "R1": 4 * KB * (temp + 273.15) * r1 * np.abs(div) ** 2 * (kvco / fi) ** 2 * e2,
        "divider": w0 ** 2 * 2 * noise.divider_jitter ** 2 / FREF * h2,
        "PFD": w0 ** 2 * 2 * (2 * noise.pfd_jitter ** 2) / FREF * h2,
        "buffer": w0 ** 2 * 2 * noise.buffer_jitter ** 2 / F0 * np.ones_like(fi),
    }


def rms_ps(sphi: np.ndarray, fi: np.ndarray) -> float:
    return float(np.sqrt(np.trapezoid(sphi, fi)) / (2 * np.pi * F0) * 1e12)


# ------------------------------------------------------------------------------------------------

def find_lock(setup: Setup, code: int, v0: float, vdd: float, log) -> tuple[float, float, float]:
    """The VCTRL of N x fref at `code` from three oscillator-bench steps about v0 (bora.oscsim):
    returns (vctrl, Kvco Hz/V, I_BCP A); raises SimError if it is not inside the steps."""
    per = 1.0 / F0
    steps = [oscsim.Step(code, v0 + d, vdd, 0.8e-9 if k == 0 else 1.8 * per, 12 * per)
             for k, d in enumerate(LOCK_STEPS)]
    res = oscsim.run_steps(setup, "lock", steps, None)
    v = np.array([r.step.vctrl for r in res])
    f = np.array([r.freq for r in res])
    for r in res:
        log(f"lock run: code {code}, VCTRL {r.step.vctrl:.4f} V: {r.freq / 1e9:.5f} GHz, "
            f"I_BCP {r.ibcp * 1e6:.2f} uA")
    p = np.polyfit(v, f, 2)
    roots = [x.real for x in np.roots(p - np.array([0, 0, F0])) if abs(x.imag) < 1e-12
             and v[0] <= x.real <= v[-1]]
    if len(roots) != 1:
        raise SimError(f"code {code}: {F0 / 1e9:g} GHz is not reached over VCTRL "
                       f"{v[0]:.3f}..{v[-1]:.3f} V")
    vl = float(roots[0])
    return vl, float(np.polyval(np.polyder(p), vl)), float(np.interp(vl, v, [r.ibcp for r in res]))


def checks(setup: Setup, lock: bn.LockPoint, res: dict, vdd: float, log) -> None:
    """The runs made once: linearity of the ring's reading and of the kicks, and the memory of
    the divider, buffer, PFD and pump at 20 MHz."""
    rs = res["detail"]["ring"]
    r2 = bn.ring_supply(setup, lock, vdd, name="ring_x2", amp=2 * bn.A_VDD)
    log(f"check: ring at {2 * bn.A_VDD * 1e3:g} mV: {r2.ring:.4f} %/% (phase {r2.ring_phase:.0f}"
        f" deg) against {rs.ring:.4f} (phase {rs.ring_phase:.0f} deg) at "
        f"{bn.A_VDD * 1e3:g} mV (run ring_x2)")
    i1 = res["detail"]["isf"]
    i2 = bn.ring_isf(setup, vdd, rs.vn, rs.vp, rs.f, name="isf_x2", q=2 * bn.Q_KICK)
    log(f"check: ISF at {2 * bn.Q_KICK * 1e15:g} fC: rms {np.sqrt(np.mean(i2.isf ** 2)):.4g}, mean "
        f"{np.mean(i2.isf):.4g} rad/C against {np.sqrt(np.mean(i1.isf ** 2)):.4g}, "
        f"{np.mean(i1.isf):.4g} at {bn.Q_KICK * 1e15:g} fC (run isf_x2)")
    m = bn.divbuf_sine(setup, lock.freq, vdd)
    db = res["detail"]["divbuf"]
    log(f"check: under a {bn.A_VDD * 1e3:g} mV, {bn.F_MOD / 1e6:g} MHz sine: divider "
        f"{m['divider'] * 1e12:.2f} ps/V (phase {m['divider_phase']:.0f} deg), buffer "
        f"{m['buffer'] * 1e12:.2f} ps/V (phase {m['buffer_phase']:.0f} deg); at DC "
        f"{abs(db.divider) * 1e12:.2f} and {abs(db.buffer) * 1e12:.2f} ps/V (run divbuf_sine)")
    di = (rs.i_bcp_steps[1] - rs.i_bcp_steps[0]) / (2 * bn.PUSH * vdd)
    q = bn.pump_sine(setup, lock, vdd, rs.i_bcp, di)
    ps = res["detail"]["pump"]
    log(f"check: PFD and pump under the sine: {q['dq_dv'] * 1e18:.1f} aC/V (phase "
        f"{q['phase']:.0f} deg); at DC {abs(ps.dq_dv) * 1e18:.1f} aC/V (run pump_sine)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="corner outside signoff (tt, ss, ff)")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--checks", action="store_true")
    ap.add_argument("--plot", default=None, help="phase noise by source to this PNG")
    args = ap.parse_args(argv)
    under = bool(os.environ.get("SIGNOFF_HEADER"))
    wd = args.workdir or (None if under else ROOT / "build" / "bias_noise" / args.corner)
    setup = Setup.from_env(workdir=wd, corner=None if under else args.corner, cells=bn.CELLS)
    corner = setup.corner
    if corner not in LOCK:
        raise SimError(f"corner {corner!r}: no lock point known")

    def log(m: str) -> None:
        print("# " + m, flush=True)

    vdd, temp = corner_value("vdd"), corner_value("temp")
    r1 = filter_value("R1", "rscale") * corner_value("rscale")
    c1 = filter_value("C1", "cscale") * corner_value("cscale")
    c2 = filter_value("C2", "cscale") * corner_value("cscale")
    log(f"noise budget (ESTIMATE), corner {corner}, VDD {vdd:g} V, {temp:g} C; runs in "
        f"{setup.workdir}")
    code, v0 = LOCK[corner]
    vl, kvco, ibcp = find_lock(setup, code, v0, vdd, log)
    log(f"lock point: code {code}, VCTRL {vl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, I_BCP "
        f"{ibcp * 1e6:.2f} uA")
    lock = bn.LockPoint(code, vl, F0)
    res = bn.measure_noise_blocks(setup, lock, T_ON[corner], log, detail=True)
    sup, nz = res["supply"], res["noise"]
    # the parts pass the model's check in a Blocks otherwise made up (tests/blocks_example.py)
    sys.path.insert(0, str(ROOT / "tests"))
    from blocks_example import example  # noqa: E402
    check(replace(example(), supply=sup, noise=nz))
    log("Supply and Noise pass model.blocks.check")
    icp = K_ICP * ibcp
    lp = loop_figures(icp, kvco, r1, c1, c2)
    log(f"loop (Icp {icp * 1e6:.2f} uA, Kvco {kvco / 1e9:.3f} GHz/V, R1 {r1:.0f}, C1 "
        f"{c1 * 1e12:.3g}p, C2 {c2 * 1e12:.3g}p, delay T/2): -3 dB {lp['bw'] / 1e6:.3f} MHz, "
        f"phase margin {lp['pm']:.1f} deg, integral of |1-H|^2/f^2 = "
        f"1/({lp['hp_equiv_mhz']:.3f} MHz)")
    fi = np.logspace(np.log10(F_LO), np.log10(F_HI), 4000)
    spec = source_spectra(nz, fi, icp, kvco, r1, c1, c2, temp)
    rj = {k: rms_ps(v, fi) for k, v in spec.items()}
    total = rms_ps(sum(spec.values()), fi)
    for k, v in sorted(rj.items(), key=lambda kv: -kv[1]):
        log(f"  {k:<8} {v:7.3f} ps rms ({100 * v ** 2 / total ** 2:5.1f} % of the variance)")
    log(f"random jitter ESTIMATE, 10 kHz to 125 MHz: {total:.3f} ps rms; largest: "
        f"{max(rj, key=rj.get)}")
    # the bias's devices, as shares of its jitter variance (the summary of run noise)
    raw = res["detail"]["noise"].raw_bias
    fb = raw["frequency"]
    e2 = np.abs(1 / (1 + loop_L(fb, icp, kvco, r1, c1, c2))) ** 2
    band = (fb >= F_LO) & (fb <= F_HI)
    share = {d: float(np.trapezoid((F0 / fb) ** 2 * v ** 2 * e2 * band, fb))
             for d, v in bn.device_totals(raw).items()}
    tot = sum(share.values())
    log("bias devices, share of the bias's jitter variance (0.5 % and over): " + ", ".join(
        f"{d} {100 * v / tot:.1f} %" for d, v in sorted(share.items(), key=lambda kv: -kv[1])
        if v >= 0.005 * tot))
    # supply jitter through the same loop (the model's form, S at the lock point)
    fm = np.array([bn.F_MOD])
    Lm = loop_L(fm, icp, kvco, r1, c1, c2)
    hm, em = abs((Lm / (1 + Lm))[0]), abs((1 / (1 + Lm))[0])
    a = 2e-3
    dj = 2 * (sup.ring * (a / vdd) / (2 * np.pi * bn.F_MOD) * em
              + (sup.divider + sup.pfd_pump) * a * hm + sup.buffer * a)
    log(f"supply jitter ESTIMATE for 2 mV at 20 MHz: {dj * 1e12:.2f} ps p-p (ring "
        f"{2 * sup.ring * (a / vdd) / (2 * np.pi * bn.F_MOD) * em * 1e12:.2f}, divider, PFD, "
        f"pump {2 * (sup.divider + sup.pfd_pump) * a * hm * 1e12:.3f}, buffer "
        f"{2 * sup.buffer * a * 1e12:.3f}); |1-H| {em:.3f}, |H| {hm:.3f} at 20 MHz")
    if args.checks:
        checks(setup, lock, res, vdd, log)
    path = setup.workdir / f"noise_{corner}.csv"
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["freq_hz"] + [f"s_phi_{k}_rad2_per_hz" for k in spec])
        for i in range(0, fi.size, 40):
            w.writerow([f"{fi[i]:.6g}"] + [f"{spec[k][i]:.6g}" for k in spec])
    path2 = setup.workdir / f"ring_{corner}.csv"
    r = nz.ring
    with open(path2, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["tau", "isf_rad_per_c", "s_white_a2_per_hz", "s_flicker_a2"])
        for row in zip(r.tau, r.isf, r.s_white, r.s_flicker):
            w.writerow([f"{x:.6g}" for x in row])
    log(f"tables: {path}, {path2}")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6.4, 4.0))
        for k, v in spec.items():
            ax.semilogx(fi, 10 * np.log10(v / 2), label=f"{k} ({rj[k]:.2f} ps)")
        ax.set_xlabel("offset frequency (Hz)")
        ax.set_ylabel("L(f) (dBc/Hz)")
        ax.set_title(f"BORA phase noise by source at {corner}, 4 GHz "
                     f"(ESTIMATE: {total:.2f} ps rms)", fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=7)
        fig.tight_layout()
        fig.savefig(args.plot, dpi=90)
        log(f"plot: {args.plot}")
    for k, v in rj.items():
        print(f"rj_{k.lower()}_ps = {v:.4f}")
    print(f"rj_total_ps = {total:.4f}")
    print(f"dj_pp_ps = {dj * 1e12:.4f}")
    print(f"loop_bw_mhz = {lp['bw'] / 1e6:.4f}")
    print(f"loop_pm_deg = {lp['pm']:.2f}")
    print(f"bias_rj_ps = {rj['bias']:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
