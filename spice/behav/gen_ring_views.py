#!/usr/bin/env python3
"""Writes the behavioural views of the ring stage and its bias (spice/behav/bora_vco_stage.sp and
spice/behav/bora_vco_bias.sp) with the I-V tables of the transistor bias's diode stacks.

    .venv/bin/python spice/behav/gen_ring_views.py

One DC run at tt, 25 C sweeps the two diode-connected stacks that set the stages' gates, at
one stage's current density: VN's (two nmos_lvt of 300 fins in series, 1:1 with each stage's
starving NMOS; the transistor bias's 900-fin stack carries 3 I_ring at the same density) and
VP's (two pmos_lvt of 200 fins at half a stage's current, 2:1 with the stages' starving PMOS;
the bias's 1200-fin stack carries 3 I_ring at the same density). The stage view takes the
currents at its VN and VP from these tables, and the bias view inverts them, so that each pairs
with the other's transistor cell. The densities here must follow the transistor cells; a run
raises if the sweep fails.
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bora.spice import Setup, SimError, read_raw, run  # noqa: E402

HERE = Path(__file__).resolve().parent
N_FINS, P_FINS = 300, 200   # a stage's density (the bias: 900 and 1200 fins at 3 I_ring)
STEP = 0.02                 # V between table points


def tables() -> tuple[np.ndarray, np.ndarray, np.ndarray, np.ndarray]:
    setup = Setup.from_env(workdir=ROOT / "build" / "behav_tables", corner="tt", cells=[])
    deck = f"""diode stacks of the ring's bias at tt (spice/behav/gen_ring_views.py)
{setup.preamble()}
Vn vn 0 0.3
Ndn1 vn vn vn1 0 nmos_lvt l=20n nfin={N_FINS}
Ndn2 vn1 vn 0 0 nmos_lvt l=20n nfin={N_FINS}
Vdd vdd 0 0.7
Vp vp 0 0.4
Ndp1 vp vp p1 vdd pmos_lvt l=20n nfin={P_FINS}
Ndp2 p1 vp vdd vdd pmos_lvt l=20n nfin={P_FINS}
.control
dc vn 0.15 0.69 {STEP}
write n.raw i(vn)
dc vp 0.01 0.55 {STEP}
write p.raw i(vp)
.endc
.end
"""
    run(setup, "tables", deck)
    n = read_raw(setup.workdir / "tables" / "n.raw")
    p = read_raw(setup.workdir / "tables" / "p.raw")
    # the sweep's scale first, then the source's current (into its + node: negative for VN's)
    vn, i_n = n[list(n)[0]], -n[list(n)[1]]
    vp, i_p = p[list(p)[0]], p[list(p)[1]]
    vsg = 0.7 - vp
    order = np.argsort(vsg)
    vsg, i_p = vsg[order], i_p[order]
    if not (np.all(np.diff(i_n) > 0) and np.all(np.diff(i_p) > 0)):
        raise SimError("the diode stacks' currents do not rise along the sweep")
    return vn, i_n, vsg, i_p


def pwl(xs, ys, width: int = 92) -> str:
    parts = [f"{x:.4g},{y:.5g}" for x, y in zip(xs, ys)]
    lines, cur = [], ""
    for q in parts:
        if len(cur) + len(q) + 2 > width:
            lines.append(cur.rstrip(", "))
            cur = ""
        cur += q + ", "
    lines.append(cur.rstrip(", "))
    return ",\n+ ".join(lines)


HEAD = "* Written by spice/behav/gen_ring_views.py from a DC run of the bias's diode stacks at tt, 25 C\n" \
       "* (build/behav_tables); do not edit, run the script.\n"


def stage(tn: str, tp: str) -> str:
    return HEAD + f"""* bora_vco_stage, behavioural view: a current-starved inverter.
* Ports as the transistor cell: VDD VSS IN OUT VP VN.
* Equations: the pull-down current is the starving NMOS stack's, In = TN(VN), and the pull-up the
* starving PMOS stack's, Ip = 2*TP(VDD - VP): TN and TP are the I-V tables of the bias's
* diode-connected stacks (the stage's NMOS stack is the same size as the bias's VN diode, and
* its PMOS stack twice the VP diode). So the view takes the transistor bias's VP and VN, and the
* bias's behavioural view gives VP and VN that the transistor stage reads the same way.
* The input steers between the two currents with a tanh about VDD/2, and each side fades out
* within about 40 mV of its rail. cst is the node's capacitance (about 50 fF in the transistor
* stage); with the bias's view it puts the ring near 4 GHz at code 7 at VPRE.
* The ring's operating point on these views met a singular matrix in the direct Newton step from
* .ic (build/dev/lead/bring2/codes); gmin stepping from the start finds it cleanly, so any deck
* that includes this view skips the direct step.
.option noopiter
.subckt bora_vco_stage VDD VSS IN OUT VP VN
.param cst=47.4f
Bpu VDD OUT I = 2*max(0, pwl(v(VDD)-v(VP),
+ {tp}))
+ * 0.5*(1-tanh((v(IN)-v(VSS)-0.5*(v(VDD)-v(VSS)))/0.03))
+ * (1-exp(-max(v(VDD)-v(OUT),0)/0.04))
Bpd OUT VSS I = max(0, pwl(v(VN)-v(VSS),
+ {tn}))
+ * 0.5*(1+tanh((v(IN)-v(VSS)-0.5*(v(VDD)-v(VSS)))/0.03))
+ * (1-exp(-max(v(OUT)-v(VSS),0)/0.04))
Cst OUT VSS {{cst*cscale}}
* output conductance, as the starving devices' own: 20 kohm to mid-supply, at most 17.5 uA at a
* rail, under 2 % of a stage's current; with only a 1 Mohm path the operating point met a
* singular matrix (build/dev/lead/bring2)
Rdu OUT VDD 40k
Rdd OUT VSS 40k
Cw OUT VSS {{cwire*cscale*wscale}}
.ends bora_vco_stage
"""


def bias(tni: str, tpi: str) -> str:
    return HEAD + f"""* bora_vco_bias, behavioural view. Ports as the transistor cell:
* VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE.
* Equations (the plan's "Loop sign, references and gain"), fitted to the transistor bias at tt:
*   I_ring = EN * ( i0*(1 + s*code) + max(VDD - VCTRL - vsg, 0)/rd )
*            the trimmed reference plus the degenerated control PMOS; code = TRIM[3:0]
*   VN = TNI(I_ring), VP = VDD - TPI(I_ring/2)   the inverse I-V tables of the bias's diode
*            stacks: a stage's starving devices then carry I_ring
*   I_BCP  = I_ring / m, sunk from IBCP             (m = 20, as the transistor bias)
*   VPRE   = VDD - vsg - imid*rd through 200 ohm    the control PMOS's replica at mid-window
* Fit (the loop bench's band run at tt, build/dev/lead/tr/t1/ring_codes): the ring gives about
* 4.26 GHz per mA of I_ring; 2.44 GHz at code 0 and 0.243 GHz a code at VPRE = 0.339 V, and
* Kvco about -3 GHz/V, so rd = 1.42 kohm, i0 = 0.459 mA, s = 0.124, imid = 0.113 mA.
* Supply and temperature dependence are left out: this view is for closing the loop at tt.
.subckt bora_vco_bias VDD VSS EN TRIM3 TRIM2 TRIM1 TRIM0 VCTRL VP VN IBCP VPRE
.param i0=0.459m s=0.124 vsg=0.2 rd=1.42k imid=0.113m m=20
Bcode code 0 V = (v(TRIM3)>0.5*v(VDD) ? 8 : 0) + (v(TRIM2)>0.5*v(VDD) ? 4 : 0)
+ + (v(TRIM1)>0.5*v(VDD) ? 2 : 0) + (v(TRIM0)>0.5*v(VDD) ? 1 : 0)
Ben en_on 0 V = v(EN) > 0.5*v(VDD) ? 1 : 0
Bir ir 0 V = v(en_on) * (i0/rscale*(1+s*v(code)) + max(v(VDD)-v(VCTRL)-vsg, 0)/(rd*rscale))
Bvn VN VSS V = pwl(v(ir),
+ {tni})
Bvp VP VSS V = v(VDD) - pwl(0.5*v(ir),
+ {tpi})
Bbcp IBCP VSS I = v(ir)/m * (1-exp(-max(v(IBCP)-v(VSS),0)/0.05))
Bpre pre0 VSS V = v(VDD) - vsg - imid*rd*rscale
Rpre pre0 VPRE 200
.ends bora_vco_bias
"""


def main() -> int:
    vn, i_n, vsg, i_p = tables()
    (HERE / "bora_vco_stage.sp").write_text(stage(pwl(vn, i_n), pwl(vsg, i_p)))
    (HERE / "bora_vco_bias.sp").write_text(bias(pwl(i_n, vn), pwl(i_p, vsg)))
    print(f"# wrote {HERE / 'bora_vco_stage.sp'} and {HERE / 'bora_vco_bias.sp'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
