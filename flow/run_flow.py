#!/usr/bin/env python3
"""bora_ctrl through the stock OpenROAD flow"""
import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "bora_ctrl.sdc"
DESIGN = "bora_ctrl"
PLATFORM = "asap7"
VARIANT = "base"
CORES = "2"

# one corner a session, on the routed design and its extracted parasitics
STA_TCL = r"""
foreach lib $::env(BORA_LIBS) { read_liberty $lib }
read_db $::env(BORA_ODB)
read_sdc $::env(BORA_SDC)
read_spef $::env(BORA_SPEF)
set_propagated_clock [all_clocks]
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
foreach side {max min} {
  set s [sta::worst_slack_cmd $side]
  puts "BORA slack_$side [expr {$s / 1e-9}]"
}
"""

# typical Liberty: both clocks at 250 MHz (at lock), inputs toggling 10 % of cycles
POWER_TCL = r"""
foreach lib $::env(BORA_LIBS) { read_liberty $lib }
read_db $::env(BORA_ODB)
read_sdc $::env(BORA_SDC)
create_clock -name clk_fb -period [expr {4e-9 / [sta::unit_scale time]}] [get_ports clk_fb]
read_spef $::env(BORA_SPEF)
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1
report_power
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts "BORA power_w $total"
set cells 0
set area 0.0
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW}} continue
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]
puts "BORA cells $cells"
puts "BORA cell_area_um2 $area"
puts "BORA die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]"
"""


def fail(msg):
    print(f"error: {msg}", file=sys.stderr)
    sys.exit(1)


def run(cmd, log, env=None):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    if r.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        fail(f"{' '.join(map(str, cmd[:3]))} ... exited {r.returncode}; see {log}\n" + "\n".join(tail))
    return Path(log).read_text(errors="replace")


def make_vars(flow_home, work, names):
    cmd = ["make", "-s", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
           f"FLOW_VARIANT={VARIANT}"] + [f"print-{n}" for n in names]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    if r.returncode != 0:
        fail(f"make print- failed:\n{r.stderr}")
    found = {}
    for line in r.stdout.splitlines():
        m = re.match(r"^([A-Z_]+): (.*)$", line)
        if m:
            found[m.group(1)] = m.group(2).split()
    for n in names:
        if not found.get(n):
            fail(f"the flow gives no value for {n}")
    return found


def tagged(text, key):
    vals = re.findall(rf"^BORA {key} (\S+)$", text, re.M)
    if len(vals) != 1:
        fail(f"expected one 'BORA {key}' line, found {len(vals)}")
    try:
        return float(vals[0])
    except ValueError:
        fail(f"unparsed 'BORA {key} {vals[0]}'")


def openroad(tcl, libs, files, log):
    env = dict(os.environ, BORA_LIBS=" ".join(libs), BORA_SDC=str(SDC),
               BORA_ODB=str(files["odb"]), BORA_SPEF=str(files["spef"]))
    script = Path(log).with_suffix(".tcl")
    script.write_text(tcl)
    text = run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log, env)
    errs = re.findall(r"^\[ERROR.*$", text, re.M)
    if errs:
        fail(f"{log}: " + "; ".join(errs[:5]))
    return text


def drc_count(reports, logs):
    rpt = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for p in (rpt, metrics):
        if not p.is_file():
            fail(f"missing {p}")
    in_rpt = len(re.findall(r"^\s*violation type:", rpt.read_text(errors="replace"), re.M))
    data = json.loads(metrics.read_text())
    if "detailedroute__route__drc_errors" not in data:
        fail(f"{metrics} has no detailedroute__route__drc_errors")
    in_json = int(data["detailedroute__route__drc_errors"])
    if in_json != in_rpt:
        fail(f"the router's count ({in_json}) and its report ({in_rpt} entries) disagree")
    return in_json


def flow_and_work(workdir, name):
    """FLOW_HOME and the work folder: workdir (relative to the project, under its build/), else
    $SIGNOFF_DIR/name under signoff, else build/name."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not name the OpenROAD flow scripts' flow folder")
    if workdir:
        if Path(workdir).is_absolute():
            fail("give the work folder as a path relative to the project")
        work = (ROOT / workdir).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / name
    else:
        work = ROOT / "build" / name
    if work.is_relative_to(Path(flow_home).resolve()):
        fail("the work folder must not lie under FLOW_HOME")
    if work.is_relative_to(ROOT) and not work.is_relative_to(ROOT / "build") or work == ROOT / "build":
        fail(f"the work folder must lie inside {ROOT / 'build'}")
    return flow_home, work


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--workdir", help="work folder, relative to the project and under its build/ "
                    "(default: $SIGNOFF_DIR/flow under signoff, else build/flow)")
    args = ap.parse_args()
    flow_home, work = flow_and_work(args.workdir, "flow")

    # a fresh run every time: the flow's make would reuse stale results
    marker = work / ".bora_flow"
    if work.exists() and any(work.iterdir()) and not marker.exists():
        fail(f"{work} holds files that are not this script's; name an empty or new folder")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    marker.write_text("work folder of flow/run_flow.py, emptied at each run\n")

    sub = f"{PLATFORM}/{DESIGN}/{VARIANT}"
    results, reports, logs = (work / k / sub for k in ("results", "reports", "logs"))
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={CORES}", "finish"], work / "flow.log")

    files = {"odb": results / "6_final.odb", "spef": results / "6_final.spef"}
    for p in files.values():
        if not p.is_file() or p.stat().st_size == 0:
            fail(f"the flow left no {p}")

    drc = drc_count(reports, logs)
    libs = make_vars(flow_home, work, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "TC_NLDM_LIB_FILES"])

    slack = {}
    for corner, key in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES")):
        text = openroad(STA_TCL, libs[key], files, work / f"sta_{corner}.log")
        unchecked = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
        if unchecked:
            fail(f"{corner}: check_setup: " + "; ".join(unchecked))
        slack[corner] = (tagged(text, "slack_max"), tagged(text, "slack_min"))
        for side, v in zip(("setup", "hold"), slack[corner]):
            if abs(v) > 1e3:
                fail(f"{corner} {side}: no constrained path (worst slack {v} ns)")

    text = openroad(POWER_TCL, libs["TC_NLDM_LIB_FILES"], files, work / "power_tt.log")
    power_mw = tagged(text, "power_w") * 1e3
    cells = tagged(text, "cells")
    cell_area = tagged(text, "cell_area_um2")
    die_area = tagged(text, "die_area_um2")
    if cells <= 0 or power_mw <= 0:
        fail("the routed design reads empty")

    for corner, (s, h) in slack.items():
        print(f"setup_slack_{corner}_ns = {s:.4f}")
        print(f"hold_slack_{corner}_ns = {h:.4f}")
    print(f"setup_slack_ns = {min(s for s, _ in slack.values()):.4f}")
    print(f"hold_slack_ns = {min(h for _, h in slack.values()):.4f}")
    print(f"drc_errors = {drc}")
    print(f"cells = {int(cells)}")
    print(f"area_um2 = {die_area:.2f}")
    print(f"cell_area_um2 = {cell_area:.2f}")
    print(f"power_mw = {power_mw:.4f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# CPU time of the flow's tools: {(ru.ru_utime + ru.ru_stime) / 60:.1f} minutes")


if __name__ == "__main__":
    main()
