"""Running ngspice for BORA's benches.

A deck is spice/bora_params.sp, the corner's header, the leaf cells, the levels from spice/
and the bench's own lines. A run that ngspice does not finish cleanly raises SimError.
"""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LIMITS = ROOT / "signoff" / "bora.limits.toml"

# The leaf blocks: the signoff cells. Levels are included from spice/ by the benches.
LEAF_CELLS = ["bora_pfd", "bora_cp", "bora_lf", "bora_vco_stage", "bora_vco_bias",
              "bora_div23", "bora_div23h", "bora_divlat", "bora_buf"]
# Lines of an ngspice log that void a run; a recovered "singular matrix" is not one
# (doc/notes/runner-singular.md)
_FATAL = re.compile(
    r"(?i)(^\s*error|\berror:|simulation\(s\) aborted|timestep too small|"
    r"could not be simulated|op failed|could not find a valid modelname|"
    r"unknown (model|subckt)|no such vector|measure .* failed|meas.*: failed|is not a valid)"
)


class SimError(RuntimeError):
    """ngspice did not finish a run cleanly, or a result the bench needs is missing."""


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / "asap7" / "models" / "osdi" / "bsimcmg.osdi").is_file():
        raise SimError(f"the ASAP7 kit is not under PDK_ROOT={root}: "
                       "models/osdi/bsimcmg.osdi is missing")
    return root


def corners() -> dict:
    """The sign-off corners of signoff/bora.limits.toml, by name."""
    with open(LIMITS, "rb") as fh:
        data = tomllib.load(fh)
    return {c["name"]: c for c in data["corner"]}


def corner_name() -> str:
    return os.environ.get("SIGNOFF_CORNER", "tt")


def corner_value(key: str) -> float:
    """A corner's vdd, temp, rscale or cscale: from signoff's environment, else the table."""
    env = os.environ.get("SIGNOFF_" + key.upper())
    if env not in (None, ""):
        return float(env)
    c = corners()[corner_name()]
    if key in ("vdd", "temp"):
        return float(c[key])
    return float(c.get("params", {}).get(key, 1.0))


def _dev_header(corner: str, params: dict | None = None) -> str:
    c = corners()[corner]
    model = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{c['process'].upper()}.pm"
    lines = [f"* {corner} (written by bora.spice outside signoff)",
             f".include {model}",
             ".option seed=1",
             f".temp {c['temp']}",
             f".param vdd={c['vdd']}"]
    for k, v in c.get("params", {}).items():
        lines.append(f".param {k}={v}")
    for k, v in (params or {}).items():
        lines.append(f".param {k}={v}")
    return "\n".join(lines) + "\n"


@dataclass
class Setup:
    """Where a bench's runs take their header and cells from, and where they write."""
    workdir: Path
    header: Path
    netlist: Path
    corner: str
    under_signoff: bool
    level_dir: Path | None = None  # outside signoff: a folder whose levels replace spice/'s

    @classmethod
    def from_env(cls, workdir: str | Path | None = None, corner: str | None = None,
                 cells: list[str] | None = None, params: dict | None = None,
                 behav: set[str] = frozenset(), level_dir: str | Path | None = None) -> "Setup":
        """Under signoff: its header and netlist. Otherwise: a header for `corner` and the
        cells read from spice/ (all leaf cells unless `cells` names some); a cell named in
        `behav` is read from its behavioural view in spice/behav/ instead."""
        if os.environ.get("SIGNOFF_HEADER"):
            wd = Path(workdir or os.environ.get("SIGNOFF_DIR", ".")).resolve()
            wd.mkdir(parents=True, exist_ok=True)
            if params or behav or level_dir:
                raise SimError("extra parameters and behavioural views are for work outside "
                               "signoff only")
            return cls(wd, Path(os.environ["SIGNOFF_HEADER"]),
                       Path(os.environ["SIGNOFF_NETLIST"]), corner_name(), True)
        corner = corner or corner_name()
        wd = Path(workdir or (ROOT / "build" / "dev" / corner)).resolve()
        wd.mkdir(parents=True, exist_ok=True)
        header = wd / "header.spice"
        header.write_text(_dev_header(corner, params))
        netlist = wd / "cells.spice"
        parts = []
        for cell in (LEAF_CELLS if cells is None else cells):
            path = (SPICE / "behav" if cell in behav else SPICE) / f"{cell}.sp"
            if not path.is_file():
                raise SimError(f"cell {cell} has no netlist at {path}")
            parts.append(path.read_text())
        netlist.write_text("\n".join(parts))
        os.environ.setdefault("SIGNOFF_CORNER", corner)
        return cls(wd, header, netlist, corner, False,
                   Path(level_dir).resolve() if level_dir else None)

    def preamble(self, levels: list[str] = ()) -> str:
        """The includes every deck starts with (after its title line)."""
        lines = [f".include {SPICE / 'bora_params.sp'}",
                 f".include {self.header}",
                 f".include {self.netlist}"]
        for lvl in levels:
            path = SPICE / (lvl + ".sp")
            if self.level_dir and (self.level_dir / (lvl + ".sp")).is_file():
                path = self.level_dir / (lvl + ".sp")
            lines.append(f".include {path}")
        return "\n".join(lines) + "\n"


def write_spiceinit(workdir: Path) -> None:
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {osdi}\n")


def _read_lines(stream, lines: list[str], on_line) -> None:
    """Collects a run's output lines, handing each to on_line as it comes."""
    for ln in stream:
        lines.append(ln)
        if on_line is not None:
            on_line(ln.rstrip("\n"))


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


def run(setup: Setup, name: str, deck: str, timeout: float | None = None,
        expect: list[str] = (), on_line=None) -> dict:
    """Runs one deck in setup.workdir/name/ and returns the 'name = value' lines of its log.
    Every name in `expect` must be among them, else SimError. on_line(line), if given, sees
    each line of ngspice's output as it comes (a long run's progress)."""
    d = setup.workdir / name
    d.mkdir(parents=True, exist_ok=True)
    write_spiceinit(d)
    (d / "deck.sp").write_text(deck)
    env = dict(os.environ)
    env["HOME"] = str(d)  # no user .spiceinit; the run folder's own is read
    try:
        # stdout line-buffered, so that a long run's lines reach on_line as they are printed
        line = ["stdbuf", "-oL", "-eL"] if shutil.which("stdbuf") else []
        proc = subprocess.Popen(line + ["ngspice", "-b", "deck.sp"], cwd=d, env=env, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError as exc:
        raise SimError("ngspice is not on PATH") from exc
    lines: list[str] = []
    reader = threading.Thread(target=_read_lines, args=(proc.stdout, lines, on_line), daemon=True)
    reader.start()
    try:
        code = proc.wait(timeout)
    except subprocess.TimeoutExpired as exc:
        proc.kill()
        proc.wait()
        raise SimError(f"{name}: ngspice did not finish within {timeout} s") from exc
    finally:
        reader.join()
    log = "".join(lines)
    (d / "run.log").write_text(log)
    bad = [ln for ln in log.splitlines() if _FATAL.search(ln)]
    if code != 0 or bad:
        raise SimError(f"{name}: ngspice failed (exit {code}); "
                       f"see {d / 'run.log'}: " + " | ".join(bad[:5]))
    out = {}
    for ln in log.splitlines():
        m = FIGURE.match(ln)
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    missing = [k for k in expect if k.lower() not in out]
    if missing:
        raise SimError(f"{name}: ngspice printed no value for {', '.join(missing)}; "
                       f"see {d / 'run.log'}")
    return out


def read_raw(path: str | Path) -> dict[str, np.ndarray]:
    """Reads an ngspice raw file (binary or ASCII, real data) into arrays by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no raw file at {path}")
    data = path.read_bytes()
    names: list[str] = []
    npoints = nvars = None
    pos = 0
    while True:
        end = data.index(b"\n", pos)
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":", 1)[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise SimError(f"{path}: complex data is not read here")
        if key == "no. variables":
            nvars = int(line.split(":", 1)[1])
        elif key == "no. points":
            npoints = int(line.split(":", 1)[1])
        elif key == "variables":
            for _ in range(nvars):
                end = data.index(b"\n", pos)
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(parts[1].lower())
        elif key in ("binary", "values"):
            break
    if nvars is None or npoints is None or len(names) != nvars:
        raise SimError(f"{path}: the raw header is incomplete")
    if key == "binary":
        need = npoints * nvars * 8
        if len(data) - pos < need:
            raise SimError(f"{path}: the raw data is cut short")
        arr = np.frombuffer(data, dtype="<f8", count=npoints * nvars, offset=pos)
        arr = arr.reshape(npoints, nvars)
    else:
        toks = data[pos:].decode("latin-1").split()
        vals, i = [], 0
        while i < len(toks):
            i += 1  # point index
            vals.extend(float(t) for t in toks[i:i + nvars])
            i += nvars
        arr = np.array(vals).reshape(-1, nvars)
    return {n: arr[:, k].copy() for k, n in enumerate(names)}


def emit(figures: dict, fmt: str = "{:.6g}") -> None:
    """Prints figures as 'name = number', the form that signoff reads."""
    for k, v in figures.items():
        print(f"{k} = {fmt.format(v)}", flush=True)
