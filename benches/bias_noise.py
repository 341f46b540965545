#!/usr/bin/env python3
"""Bias noise bench: the ring bias's noise and its share of the random jitter (design review R10).

    bias_noise.py [--corner tt] [--workdir DIR] [--plot PNG]

The result is an ESTIMATE (small-signal noise at one operating point, a quasi-static ring, a
linear loop), and every printed line says so.

1. The ring's sensitivities, measured (ngspice transient, trapezoidal, largest step 2 ps). The
   ring is bora_vco as in spice/bora_vco.sp, read from that file, with one change: the seven
   stages' gate nets are cut from the bias's VN and VP by two series sources (VNG = VN + dVN,
   VPG = VP + dVP), so that a small offset can be put on the stages' gates alone. The pump
   (bora_cp, EN high, UP = DN = 0, ICP = 01, k = 1) is the load on IBCP through a 0 V source that
   reads I_BCP; VPRE is open (the loop is closed, PRE low); OUT carries 3 fF.
   Runs "kvco0", "kvco": at the lock code, VCTRL at three points 30 mV apart about the oscillator
   bench's lock point (40 C), then at five points 10 mV apart about the VCTRL of 4 GHz that the
   first gives; the quadratic through the five gives the VCTRL of N x fref = 4 GHz (v_lock) and
   Kvco = df/dVCTRL there, and the line of ln f against ln I_BCP gives d ln f / d ln I_ring.
   Run "sens": at v_lock, dVN = +-DELTA and dVP = +-DELTA in turn (the others 0), giving
       a = d ln f / dV(VN gates),  b = d ln f / dV(VP gates)   (central differences, 1/V).
   The frequency of a step is (n - 1)/(t_n - t_1) over its interpolated rising crossings of OUT.
2. The noise (ngspice .noise, the default sparse solver, since KLU does not run .noise): the bias
   (bora_vco_bias) with its real loads at the same operating point: the seven stages' gates on VP
   and VN, with each stage held (inputs alternately at VSS and VDD; the ring does not run), the
   wire loads of bora_vco on VP and VN, the pump on IBCP, VCTRL held by an ideal source at v_lock
   (at lock the filter holds VDD - VCTRL; its R1 is the pump-and-R1 line of the budget, not this
   one). I_BCP at this operating point must be within 3 % of the running ring's, else the bench
   raises. The output is the ring's fractional frequency y = a * v(VN) + b * v(VP), made by two
   ideal controlled sources, so the correlation of VN's and VP's noise is kept:
       S_y(f) = one-sided PSD of y (1/Hz)   from 1 kHz to 1 GHz, NOISE_PTS points a decade.
   Every noise source of the deck is included: the bias's devices and resistors, the held
   stages' and the pump's devices (those two reach VN and VP only through device capacitances).
3. Phase noise and the loop (one-sided):
       S_phi(f) = (f0 / f)^2 * S_y(f),   f0 = N * fref = 4 GHz
   The loop, a type-II charge-pump PLL with the filter of spice/bora_lf.sp (values x rscale,
   x cscale of the corner):
       Z(s)   = (1 + s R1 C1) / ( s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)) )
       L(s)   = Icp * |Kvco| * Z(s) / (N * s) * exp(-s T / 2)      T = 1 / fref
                (PFD and pump Icp / 2pi A/rad, ring 2pi |Kvco| rad/s/V, divider 1/N; the PFD's
                sampling delay as half a reference period)
       H(s)   = L / (1 + L)        the reference-to-output response (per N)
       1 - H  = 1 / (1 + L)        the ring's noise to the output
   with Icp = k * I_BCP (k = 1, I_BCP measured in run "kvco" at v_lock) and Kvco measured there.
   loop_bw_mhz: the highest f where |H| >= 1/sqrt(2); loop_pm_deg: 180 + arg L at |L| = 1.
       sigma_phi^2 = integral over 10 kHz .. 125 MHz of S_phi(f) |1 - H(f)|^2 df
       bias_rj_ps  = sqrt(sigma_phi^2) / (2 pi f0)
   loop_hp_equiv_mhz = x such that integral of |1 - H|^2 / f^2 df over 10 kHz .. 125 MHz = 1/(x MHz)
   (the design review's figure: 1/(1.7 MHz) for a 5.6 MHz, 60 deg loop).
   Integrals: trapezoidal over a log grid of 4000 points, S_y interpolated in log-log.
It prints '#' lines and 'name = number' lines (bias_rj_ps, loop_bw_mhz, loop_pm_deg and others)
and writes bias_noise_<corner>.csv (the spectra and the loop's |1 - H|^2) and, with --plot, a PNG.
Any failed run, missing vector or figure that cannot be computed raises (non-zero exit).

Measured (2026-12-20, about a minute a corner), all ESTIMATES:
  corner  lock VCTRL  Kvco (local)  I_BCP    bias_rj_ps  loop_bw_mhz  loop_pm_deg  integral
  tt      0.353 V     -3.44 GHz/V   46.1 uA  3.86        6.47         59.6         1/(1.79 MHz)
  ss      0.267 V     -2.46         42.4     5.03        5.05         60.1         1/(1.42 MHz)
  ff      0.330 V     -4.01         54.3     2.79        7.20         59.3         1/(2.05 MHz)
  (runs build/dev/settle/noise_tt, noise_ss, noise_ff)
  The bias alone is over the architecture's 3 ps line at ss (note "Noise: the bias alone is over its jitter line (ESTIMATE)").
  With the planning values at tt (Icp 48 uA, Kvco -2.8 GHz/V) the loop is 5.45 MHz, 60.1 deg,
  1/(1.58 MHz), and the bias's estimate 4.16 ps.
"""

from __future__ import annotations

import argparse
import csv
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from bora.measure import MeasureError, crossings  # noqa: E402
from bora.oscsim import tanh_steps  # noqa: E402
from bora.spice import SPICE, Setup, SimError, corner_value, read_raw, run  # noqa: E402

CELLS = ["bora_vco_stage", "bora_vco_bias", "bora_cp"]
FREF = 250e6
N = 16
F0 = N * FREF
K_ICP = 1.0                 # ICP1 ICP0 = 0 1
R1, C1, C2 = 2.7e3, 68e-12, 4.3e-12      # spice/bora_lf.sp, before rscale / cscale
F_LO, F_HI = 10e3, 125e6    # the specification's integration band
# the N = 16 lock point of the oscillator bench at 40 C (code, VCTRL: the band plan in the header
# of spice/bora_vco_bias.sp, runs build/dev/ring/osc_tt, osc_ss, osc_ff); only the starting point
# here: v_lock is found again at the corner's own temperature
LOCK = {"tt": (7, 0.379), "ss": (8, 0.306), "ff": (5, 0.361)}
# the loop's planning values at tt, printed beside the measured ones: Icp = I_BCP at N = 16, k = 1
# (48 uA, oscillator bench) and Kvco = -2.8 GHz/V (the value spice/bora_lf.sp was sized with, an
# average slope over the window)
PLAN_TT = (48e-6, -2.8e9)
KVCO_COARSE = (-0.03, 0.0, 0.03)              # V about the oscillator bench's lock VCTRL
KVCO_SPAN = (-0.02, -0.01, 0.0, 0.01, 0.02)   # V about the lock VCTRL found by the coarse run
DELTA = 2e-3                # V: offset on the stages' gates for a and b
TMAX = 2e-12                # s: largest transient step
FIRST = 3e-9                # s: the first step's settling (the ring starts from its .ic)
SETTLE = 1.0e-9             # s: after each later step (the ring settles within ~3 periods)
MEAS = 3.0e-9               # s: measured part of each step (about 12 periods at 4 GHz)
NOISE_PTS = 20              # points a decade


# ------------------------------------------------------------------------------------------------
# The ring with its stages' gates cut from the bias (read from spice/bora_vco.sp)

def probe_level() -> str:
    """bora_vco from spice/bora_vco.sp as subckt bora_vco_probe, with the stages' gate nets VPG,
    VNG and the bias's VP, VN brought out as ports. Raises if the file's form is not the one this
    reads (seven stage lines ending 'VP VN bora_vco_stage')."""
    text = (SPICE / "bora_vco.sp").read_text()
    head = re.compile(r"^\.subckt\s+bora_vco\s+(.*)$", re.I | re.M)
    m = head.search(text)
    if not m:
        raise SimError("spice/bora_vco.sp: no '.subckt bora_vco' line")
    text = head.sub(lambda mm: f".subckt bora_vco_probe {mm.group(1).strip()} VN VNG VP VPG",
                    text, count=1)
    stage = re.compile(r"^(X\S+\s+.*)\bVP\s+VN\s+bora_vco_stage\s*$", re.I | re.M)
    text, n = stage.subn(r"\1VPG VNG bora_vco_stage", text)
    if n != 7:
        raise SimError(f"spice/bora_vco.sp: {n} stage lines of the form '... VP VN "
                       "bora_vco_stage' found, 7 expected")
    return text


def ring_steps(setup: Setup, name: str, vdd: float, code: int,
               steps: list[tuple[float, float, float]]) -> list[dict]:
    """One transient of the probe ring through steps (VCTRL, dVN, dVP); returns for each step
    its frequency (Hz) and I_BCP (A, mean over the measured part)."""
    lens = [FIRST + MEAS] + [SETTLE + MEAS] * (len(steps) - 1)
    t0 = np.concatenate([[0.0], np.cumsum(lens)])
    t0 = list(np.round(t0 / 1e-12) * 1e-12)
    bits = " ".join("VDD" if (code >> b) & 1 else "0" for b in (3, 2, 1, 0))
    lines = [f"* BORA bias noise bench: ring sensitivity run {name}",
             setup.preamble([]).rstrip(), probe_level(),
             f"Vdd VDD 0 {vdd}",
             f"Bctl VCTRL 0 V = {tanh_steps([s[0] for s in steps], t0)}",
             f"Bvn VNG VN V = {tanh_steps([s[1] for s in steps], t0)}",
             f"Bvp VPG VP V = {tanh_steps([s[2] for s in steps], t0)}",
             f"Xosc VDD 0 VDD {bits} VCTRL OUT IBCPb VPRE VN VNG VP VPG bora_vco_probe",
             "Vib IBCPb IBCP 0",                       # reads I_BCP (into the bias)
             "Xcp VDD 0 0 0 VDD 0 VDD IBCP VCTRL bora_cp",   # EN high, UP = DN = 0, k = 1
             "Cout OUT 0 3f",
             "Cw_IBCP IBCP 0 {cwire*cscale}", "Cw_VPRE VPRE 0 {cwire*cscale}",
             ".option rshunt=1e12",
             f".ic v(Xosc.n1)=0 v(Xosc.n2)={vdd}",
             ".control", "set num_threads=1", "save v(out) i(vib)",
             f"tran {TMAX:g} {t0[-1]:.6g} 0 {TMAX:g}",
             "write ring.raw v(out) i(vib)", "echo ring_done = 1", ".endc", ".end"]
    run(setup, name, "\n".join(lines) + "\n", expect=["ring_done"])
    raw = read_raw(setup.workdir / name / "ring.raw")
    for key in ("time", "v(out)", "i(vib)"):
        if key not in raw:
            raise SimError(f"{name}: ring.raw has no vector {key}")
    t = raw["time"]
    try:
        e = crossings(t, raw["v(out)"], 0.5 * vdd, "rise")
    except MeasureError as exc:
        raise SimError(f"{name}: the ring does not run: {exc}") from exc
    out = []
    for k, s in enumerate(steps):
        a, b = t0[k + 1] - MEAS, t0[k + 1]
        ek = e[(e >= a) & (e < b)]
        if ek.size < 5:
            raise SimError(f"{name}: step {k} {s}: {ek.size} rising edges in {MEAS * 1e9:g} ns")
        m = (t >= ek[0]) & (t <= ek[-1])
        ib = np.trapezoid(raw["i(vib)"][m], t[m]) / (t[m][-1] - t[m][0])
        # settled: the two halves of the measured part agree within 0.02 %
        h = ek.size // 2
        fa = h / (ek[h] - ek[0])
        fb = (ek.size - 1 - h) / (ek[-1] - ek[h])
        if abs(fa / fb - 1) > 2e-4:
            raise SimError(f"{name}: step {k} {s} has not settled: {fa / 1e9:.5f} then "
                           f"{fb / 1e9:.5f} GHz")
        out.append({"f": (ek.size - 1) / (ek[-1] - ek[0]), "ibcp": -ib})
    return out


# ------------------------------------------------------------------------------------------------
# .noise of the bias with its loads

def noise_run(setup: Setup, name: str, vdd: float, code: int, vctrl: float, a: float,
              b: float) -> dict:
    bits = " ".join("VDD" if (code >> k) & 1 else "0" for k in (3, 2, 1, 0))
    lines = [f"* BORA bias noise bench: .noise of the bias ({name})",
             setup.preamble([]).rstrip(),
             ".options sparse",                       # KLU does not run .noise
             f"Vdd VDD 0 {vdd}",
             f"Vctl VCTRL 0 {vctrl:.6f} ac 1",        # the noise analysis's input source
             f"Xb VDD 0 VDD {bits} VCTRL VP VN IBCPb VPRE bora_vco_bias",
             "Vib IBCPb IBCP 0",                       # reads I_BCP (into the bias)
             "Xcp VDD 0 0 0 VDD 0 VDD IBCP VCTRL bora_cp"]
    # the seven stages, held: inputs alternately at VSS and VDD, so that the gates on VN and VP
    # are those of conducting and idle starving devices alike; inside the band the loads do not
    # shape the noise (S_y flat within 2 % from 10 to 125 MHz: build/dev/settle/noise_tt)
    for k in range(1, 8):
        lines.append(f"X{k} VDD 0 {'0' if k % 2 else 'VDD'} o{k} VP VN bora_vco_stage")
    lines += ["Cw_VP VP 0 {cwire*cscale*wscale}", "Cw_VN VN 0 {cwire*cscale*wscale}",
              "Cw_IBCP IBCP 0 {cwire*cscale}", "Cw_VPRE VPRE 0 {cwire*cscale}",
              # y = a v(VN) + b v(VP): the ring's fractional frequency
              f"Eyn yn 0 VN 0 {a:.8g}", f"Eyp y yn VP 0 {b:.8g}",
              ".option rshunt=1e12",
              ".control", "set num_threads=1", "op",
              "let op_vn = v(vn)", "let op_vp = v(vp)", "let op_idd = -i(vdd)",
              "let op_ibcp = -i(vib)",
              "print op_vn", "print op_vp", "print op_idd", "print op_ibcp",
              f"noise v(y) Vctl dec {NOISE_PTS} 1k 1g 1",
              "setplot noise1", "write noise.raw all",
              "setplot noise2", "print onoise_total",
              "echo noise_done = 1", ".endc", ".end"]
    res = run(setup, name, "\n".join(lines) + "\n",
              expect=["noise_done", "onoise_total", "op_vn", "op_vp", "op_idd", "op_ibcp"])
    raw = read_raw(setup.workdir / name / "noise.raw")
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise SimError(f"{name}: noise.raw lacks frequency or onoise_spectrum")
    return {"raw": raw, "op": res}


# ------------------------------------------------------------------------------------------------
# The loop

def loop_L(f: np.ndarray, icp: float, kvco: float, r1: float, c1: float, c2: float) -> np.ndarray:
    """The open-loop gain L(j 2 pi f) of the equations in the docstring."""
    s = 2j * np.pi * f
    cs = c1 * c2 / (c1 + c2)
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * cs))
    return icp * abs(kvco) * z / (N * s) * np.exp(-s / (2 * FREF))


def loop_figures(icp: float, kvco: float, r1: float, c1: float, c2: float) -> dict:
    f = np.logspace(3, 9, 60001)
    L = loop_L(f, icp, kvco, r1, c1, c2)
    H = L / (1 + L)
    mag = np.abs(H)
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


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="tt", help="corner outside signoff (tt; ss, ff for work)")
    ap.add_argument("--workdir", default=None)
    ap.add_argument("--plot", default=None, help="draw phase noise and the loop to this PNG")
    args = ap.parse_args(argv)
    under = bool(os.environ.get("SIGNOFF_HEADER"))
    wd = args.workdir or (None if under
                          else ROOT / "build" / "dev" / "settle" / f"noise_{args.corner}")
    setup = Setup.from_env(workdir=wd, corner=None if under else args.corner, cells=CELLS)
    corner = setup.corner
    if corner not in LOCK:
        raise SimError(f"corner {corner!r}: no lock point known")
    vdd = corner_value("vdd")
    rscale, cscale = corner_value("rscale"), corner_value("cscale")
    code, v_osc = LOCK[corner]
    print(f"# bias noise bench (ESTIMATE), corner {corner}, VDD {vdd:g} V, rscale {rscale:g}, "
          f"cscale {cscale:g}; run folder {setup.workdir}", flush=True)

    # 1. Kvco, v_lock, I_BCP and d ln f / d ln I: a coarse run about the oscillator bench's
    #    VCTRL (found at 40 C), then a fine one about the coarse run's VCTRL of 4 GHz
    v_est = v_osc
    for name, span in (("kvco0", KVCO_COARSE), ("kvco", KVCO_SPAN)):
        vs = [v_est + d for d in span]
        r = ring_steps(setup, name, vdd, code, [(v, 0.0, 0.0) for v in vs])
        fs = np.array([x["f"] for x in r])
        ibs = np.array([x["ibcp"] for x in r])
        for v, x in zip(vs, r):
            print(f"#   run {name}: code {code}, VCTRL {v:.4f} V: {x['f'] / 1e9:.5f} GHz, "
                  f"I_BCP {x['ibcp'] * 1e6:.2f} uA")
        p = np.polyfit(vs, fs, 2)
        roots = [x.real for x in np.roots(p - np.array([0, 0, F0])) if abs(x.imag) < 1e-12]
        roots = [x for x in roots if vs[0] - 0.04 <= x <= vs[-1] + 0.04]
        if len(roots) != 1:
            raise SimError(f"code {code}: {F0 / 1e9:g} GHz is not reached near VCTRL "
                           f"{vs[0]:.3f}..{vs[-1]:.3f} V ({fs.min() / 1e9:.4f}.."
                           f"{fs.max() / 1e9:.4f} GHz)")
        v_est = float(roots[0])
    if not vs[1] <= v_est <= vs[-2]:
        raise SimError(f"the VCTRL of 4 GHz ({v_est:.4f} V) lies outside the fine run's inner "
                       f"points {vs[1]:.4f}..{vs[-2]:.4f} V")
    v_lock = v_est
    kvco = float(np.polyval(np.polyder(p), v_lock))
    ibcp = float(np.polyval(np.polyfit(vs, ibs, 2), v_lock))
    dlnf_dlni = float(np.polyfit(np.log(ibs), np.log(fs), 1)[0])
    icp = K_ICP * ibcp
    print(f"# lock point: code {code}, VCTRL {v_lock:.4f} V for {F0 / 1e9:g} GHz; Kvco "
          f"{kvco / 1e9:.3f} GHz/V; I_BCP {ibcp * 1e6:.2f} uA (Icp = k I_BCP, k = {K_ICP:g}); "
          f"d ln f / d ln I_BCP {dlnf_dlni:.3f} (from the VCTRL steps)")

    # 2. a and b
    st = [(v_lock, 0.0, 0.0), (v_lock, DELTA, 0.0), (v_lock, -DELTA, 0.0),
          (v_lock, 0.0, DELTA), (v_lock, 0.0, -DELTA), (v_lock, 0.0, 0.0)]
    r = ring_steps(setup, "sens", vdd, code, st)
    f_c = 0.5 * (r[0]["f"] + r[5]["f"])
    a = (r[1]["f"] - r[2]["f"]) / (2 * DELTA * f_c)
    b = (r[3]["f"] - r[4]["f"]) / (2 * DELTA * f_c)
    lin_a = (r[1]["f"] + r[2]["f"] - 2 * f_c) / (r[1]["f"] - r[2]["f"])
    lin_b = (r[3]["f"] + r[4]["f"] - 2 * f_c) / (r[3]["f"] - r[4]["f"])
    print(f"# ring sensitivity at {f_c / 1e9:.4f} GHz: a = d ln f/dV(VN gates) = {a:.3f} /V, "
          f"b = d ln f/dV(VP gates) = {b:.3f} /V (+-{DELTA * 1e3:g} mV; curvature "
          f"{100 * lin_a:.1f} %, {100 * lin_b:.1f} % of the step); the two ends of run sens "
          f"agree within {abs(r[0]['f'] / r[5]['f'] - 1) * 1e6:.1f} ppm")

    # 3. .noise
    nz = noise_run(setup, "noise", vdd, code, v_lock, a, b)
    raw = nz["raw"]
    fn = raw["frequency"]
    sy = raw["onoise_spectrum"] ** 2
    op = nz["op"]
    print(f"# noise operating point: VN {op['op_vn']:.4f} V, VP {op['op_vp']:.4f} V, "
          f"I_BCP {op['op_ibcp'] * 1e6:.2f} uA, supply {op['op_idd'] * 1e3:.3f} mA (stages held, "
          f"VCTRL {v_lock:.4f} V)")
    # the held stages must leave the bias where the running ring has it
    if abs(op["op_ibcp"] / ibcp - 1) > 0.03:
        raise SimError(f"noise: I_BCP at the operating point ({op['op_ibcp'] * 1e6:.2f} uA) is "
                       f"more than 3 % from the running ring's ({ibcp * 1e6:.2f} uA)")

    fi = np.logspace(np.log10(F_LO), np.log10(F_HI), 4000)

    def interp_psd(s):
        return np.exp(np.interp(np.log(fi), np.log(fn), np.log(np.maximum(s, 1e-300))))

    syi = interp_psd(sy)
    sphi = (F0 / fi) ** 2 * syi
    lp = loop_figures(icp, kvco, R1 * rscale, C1 * cscale, C2 * cscale)
    hp = np.abs(1 / (1 + loop_L(fi, icp, kvco, R1 * rscale, C1 * cscale, C2 * cscale))) ** 2
    var = float(np.trapezoid(sphi * hp, fi))
    rj = np.sqrt(var) / (2 * np.pi * F0)
    open_rj = np.sqrt(float(np.trapezoid(sphi, fi))) / (2 * np.pi * F0)

    # by source: the noise1 plot holds onoise_<device> (each device's total) and
    # onoise_<device>_<part> (its generators), each in V/sqrt(Hz); the squares of the devices'
    # totals sum to onoise_spectrum^2
    names = {k[len("onoise_"):] for k in raw if k.startswith("onoise_")} - {"spectrum"}
    by = {}
    for dev in names:
        if "_" in dev and dev.rsplit("_", 1)[0] in names:
            continue                                # a part of a device, not its total
        s = interp_psd(np.asarray(raw["onoise_" + dev], float) ** 2)
        by[dev] = float(np.trapezoid((F0 / fi) ** 2 * s * hp, fi))
    share = sorted(by.items(), key=lambda kv: -kv[1])
    tot_by = sum(by.values())

    sy_1m = float(np.exp(np.interp(np.log(1e6), np.log(fn), np.log(sy))))
    sy_10m = float(np.exp(np.interp(np.log(1e7), np.log(fn), np.log(sy))))
    print(f"# S_y (fractional frequency, one-sided): {np.sqrt(sy_1m):.3g} /sqrt(Hz) at 1 MHz, "
          f"{np.sqrt(sy_10m):.3g} at 10 MHz; phase noise of the free ring from the bias: "
          f"{10 * np.log10(F0 ** 2 / 1e12 * sy_1m / 2):.1f} dBc/Hz at 1 MHz (L = S_phi / 2)")
    print(f"# loop (Icp {icp * 1e6:.2f} uA, Kvco {kvco / 1e9:.3f} GHz/V, N {N}, R1 "
          f"{R1 * rscale / 1e3:.3g}k, C1 {C1 * cscale * 1e12:.3g}p, C2 {C2 * cscale * 1e12:.3g}p, "
          f"delay T/2): crossover {lp['fc'] / 1e6:.3f} MHz, -3 dB {lp['bw'] / 1e6:.3f} MHz, "
          f"phase margin {lp['pm']:.1f} deg, peaking {lp['peak_db']:.2f} dB")
    if corner == "tt":
        icp_p, kv_p = PLAN_TT
        lq = loop_figures(icp_p, kv_p, R1 * rscale, C1 * cscale, C2 * cscale)
        hq = np.abs(1 / (1 + loop_L(fi, icp_p, kv_p, R1 * rscale, C1 * cscale, C2 * cscale))) ** 2
        rq = np.sqrt(float(np.trapezoid(sphi * hq, fi))) / (2 * np.pi * F0)
        print(f"# with the planning values instead (Icp {icp_p * 1e6:g} uA, Kvco {kv_p / 1e9:g} "
              f"GHz/V): -3 dB {lq['bw'] / 1e6:.3f} MHz, phase margin {lq['pm']:.1f} deg, "
              f"1/({lq['hp_equiv_mhz']:.3f} MHz), bias jitter ESTIMATE {rq * 1e12:.3f} ps")
    print(f"# integral of |1-H|^2/f^2 over {F_LO / 1e3:g} kHz..{F_HI / 1e6:g} MHz = "
          f"1/({lp['hp_equiv_mhz']:.3f} MHz)")
    print(f"# bias jitter ESTIMATE: {rj * 1e12:.3f} ps rms through the loop "
          f"({open_rj * 1e12:.2f} ps for the free ring over the same band)")
    if share:
        if abs(tot_by / var - 1) > 0.02:
            print(f"# (the sources' spectra sum to {100 * tot_by / var:.1f} % of the total; "
                  "the list below is indicative)")
        print("# largest sources, share of the bias's jitter variance (ESTIMATE):")
        for dev, v in share[:10]:
            print(f"#   {dev:<30} {100 * v / var:6.2f} %")

    path = setup.workdir / f"bias_noise_{corner}.csv"
    hp_n = np.abs(1 / (1 + loop_L(fn, icp, kvco, R1 * rscale, C1 * cscale, C2 * cscale))) ** 2
    with open(path, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["freq_hz", "s_y_per_hz", "s_phi_rad2_per_hz", "one_minus_h_sq"])
        for f_, s_, h_ in zip(fn, sy, hp_n):
            w.writerow([f"{f_:.6g}", f"{s_:.6g}", f"{(F0 / f_) ** 2 * s_:.6g}", f"{h_:.6g}"])
    print(f"# table: {path}")
    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6.4, 4.0))
        lf = 10 * np.log10((F0 / fn) ** 2 * sy / 2)
        ax.semilogx(fn, lf, label="bias, free ring")
        ax.semilogx(fn, lf + 10 * np.log10(hp_n), label="bias, through the loop")
        ax.set_xlim(1e4, 1e9)
        ax.set_xlabel("offset frequency (Hz)")
        ax.set_ylabel("L(f) (dBc/Hz)")
        ax.set_title(f"BORA bias phase noise at {corner}, 4 GHz (estimate: {rj * 1e12:.2f} ps rms)",
                     fontsize=9)
        ax.grid(True, which="both", alpha=0.3)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(args.plot, dpi=90)
        print(f"# plot: {args.plot}")
    print(f"bias_rj_ps = {rj * 1e12:.4f}")
    print(f"loop_bw_mhz = {lp['bw'] / 1e6:.4f}")
    print(f"loop_pm_deg = {lp['pm']:.2f}")
    print(f"loop_hp_equiv_mhz = {lp['hp_equiv_mhz']:.4f}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SimError as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
