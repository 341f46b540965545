#!/usr/bin/env python3
"""bora_ctrl's SDC against its synthesised netlist: pre-route setup at the slow and fast Liberty.

An own test of the constraints, a few CPU-seconds: the kit's stock flow synthesises the logic
(make synth), then OpenSTA reads the netlist with flow/bora_ctrl.sdc, clocks ideal and no wires,
and prints each corner's worst setup slack. It fails ("SDC check failed") on a negative slack,
an unconstrained endpoint or a clock that the SDC does not reach; the routed figures are the
flow bench's (flow/run_flow.py).
"""
import argparse
import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_flow  # noqa: E402
from run_flow import (CONFIG, DESIGN, PLATFORM, SDC, VARIANT, fail, flow_and_work,  # noqa: E402
                      make_vars, tagged)

# ideal clocks, no parasitics: only what the SDC and the cells set
STA_TCL = r"""
foreach lib $::env(BORA_LIBS) { read_liberty $lib }
read_db $::env(BORA_NETLIST)
read_sdc $::env(BORA_SDC)
check_setup -verbose
report_checks -path_delay max -group_path_count 3
puts "BORA clocks [llength [all_clocks]]"
puts "BORA slack_max [expr {[sta::worst_slack_cmd max] / 1e-9}]"
"""
CLOCKS = 2   # clk_ref and clk_fb


def sta(libs, netlist, log):
    env = dict(os.environ, BORA_LIBS=" ".join(libs), BORA_SDC=str(SDC), BORA_NETLIST=str(netlist))
    script = Path(log).with_suffix(".tcl")
    script.write_text(STA_TCL)
    text = run_flow.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log, env)
    for line in text.splitlines():
        if line.startswith("[ERROR") or line.startswith("Error"):
            fail(f"{log}: {line}")
    return text


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", help="work folder under the project's build/ (default: "
                    "$SIGNOFF_DIR/sdc under signoff, else build/sdc)")
    args = ap.parse_args()
    flow_home, work = flow_and_work(args.workdir, "sdc")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    run_flow.run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                  f"FLOW_VARIANT={VARIANT}", "NUM_CORES=1", "synth"], work / "synth.log")
    netlist = work / "results" / PLATFORM / DESIGN / VARIANT / "1_synth.odb"
    if not netlist.is_file() or netlist.stat().st_size == 0:
        fail(f"the flow's synthesis left no {netlist}")
    libs = make_vars(flow_home, work, ["SLOW_LIB_FILES", "FAST_LIB_FILES"])

    bad = []
    for corner, key in (("slow", "SLOW_LIB_FILES"), ("fast", "FAST_LIB_FILES")):
        text = sta(libs[key], netlist, work / f"sta_{corner}.log")
        unchecked = [ln for ln in text.splitlines() if ln.startswith("Warning: There ")]
        clocks = int(tagged(text, "clocks"))
        slack = tagged(text, "slack_max")
        print(f"# {corner}: pre-route worst setup slack {slack:.4f} ns, {clocks} clocks "
              f"(log {work / f'sta_{corner}.log'})")
        if unchecked:
            bad.append(f"{corner}: " + "; ".join(unchecked))
        if clocks != CLOCKS:
            bad.append(f"{corner}: {clocks} clocks, not {CLOCKS}")
        if slack < 0:
            bad.append(f"{corner}: setup slack {slack:.4f} ns")
    if bad:
        print("SDC check failed: " + " | ".join(bad), flush=True)
        sys.exit(1)
    print("# SDC check passed: setup slack >= 0 at both corners, every endpoint constrained")


if __name__ == "__main__":
    main()
