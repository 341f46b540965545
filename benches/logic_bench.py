#!/usr/bin/env python3
"""Logic bench: bora_ctrl's and bora_sdm's cocotb cases on Icarus.

    .venv/bin/python benches/logic_bench.py --workdir build/logic [--tests REGEX]

Prints each case's verdict as '#' lines, then `failures = <n>`; exits non-zero when the
simulation cannot run.
"""

from __future__ import annotations

import argparse
import os
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
SOURCES = ("rtl/bora_pkg.sv", "rtl/bora_sdm.sv", "rtl/bora_ctrl.sv")
TOPS = (("bora_ctrl", "test_bora_ctrl"), ("bora_sdm", "test_bora_sdm"))  # toplevel, cases


class BenchError(RuntimeError):
    """The bench cannot run."""


def results(xml: Path) -> list[tuple[str, str, str]]:
    """(name, verdict, message) for each test in cocotb's results file; raises BenchError if it
    is missing or unreadable."""
    if not xml.is_file():
        raise BenchError(f"no results file {xml}: the simulation did not finish")
    try:
        tree = ET.parse(xml)
    except ET.ParseError as exc:
        raise BenchError(f"{xml}: {exc}") from exc
    out = []
    for tc in tree.iter("testcase"):
        bad = tc.find("failure")
        if bad is None:
            bad = tc.find("error")
        if tc.find("skipped") is not None:
            out.append((tc.get("name"), "SKIPPED", ""))
        elif bad is not None:
            msg = (bad.get("message") or bad.text or "").strip().splitlines()
            out.append((tc.get("name"), "FAIL", msg[0] if msg else ""))
        else:
            out.append((tc.get("name"), "pass", ""))
    return out


def run(workdir: Path, example: bool, tests: str | None) -> list[tuple[str, str, str]]:
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise BenchError(f"cocotb is not installed: {exc}") from exc
    if not example:
        missing = [c for c in CORNERS if not (ROOT / "model" / "corners" / f"{c}.json").is_file()]
        if missing:
            raise BenchError(f"corner files missing: {', '.join(missing)} (model/corners/)")
    workdir.mkdir(parents=True, exist_ok=True)
    ver = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout.splitlines()
    print(f"# {ver[0] if ver else 'iverilog: no version'}, {shutil.which('iverilog')}")
    for p in (str(ROOT), str(ROOT / "tb")):      # the runner passes sys.path on as PYTHONPATH
        if p not in sys.path:
            sys.path.insert(0, p)
    env = {"BORA_TB_BLOCKS": "example" if example else "corners"}
    got = []
    for top, cases in TOPS:
        runner = get_runner("icarus")
        sim = workdir / ("sim" if top == "bora_ctrl" else f"sim_{top}")
        tag = "" if top == "bora_ctrl" else f"_{top}"
        runner.build(sources=[ROOT / s for s in SOURCES], hdl_toplevel=top,
                     build_dir=sim, timescale=("1ns", "1fs"), always=True,
                     log_file=workdir / f"build{tag}.log")
        xml = workdir / f"results{tag}.xml"
        if xml.exists():
            xml.unlink()
        try:
            runner.test(test_module=cases, hdl_toplevel=top, build_dir=sim, test_dir=workdir,
                        results_xml=str(xml.resolve()), extra_env=env,
                        log_file=workdir / f"sim{tag}.log", test_filter=tests)
        except SystemExit as exc:
            raise BenchError(f"the simulator exited with {exc.code} "
                             f"(log: {workdir / f'sim{tag}.log'})")
        got += results(xml)
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# {top}: simulation CPU so far {cpu.ru_utime + cpu.ru_stime:.1f} s")
    if not got:
        raise BenchError("no test ran")
    return got


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    ap.add_argument("--example-blocks", action="store_true",
                    help="development only: tests/blocks_example in place of model/corners")
    ap.add_argument("--tests", default=None, help="regular expression of test names to run")
    a = ap.parse_args()
    if a.example_blocks:
        print("# DEVELOPMENT RUN: example blocks, not the corners' measurements")
    try:
        got = run(Path(a.workdir).resolve(), a.example_blocks, a.tests)
    except BenchError as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, verdict, msg in got:
        print(f"# {name}: {verdict}" + (f" ({msg})" if msg else ""))
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {len(got)} tests, simulation CPU {cpu.ru_utime + cpu.ru_stime:.1f} s")
    print(f"failures = {sum(1 for _, v, _ in got if v != 'pass')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
