#!/usr/bin/env python3
"""Area estimate of the analog blocks.

Usage: .venv/bin/python doc/area.py [--check]   (writes doc/area.md; --check: exit 1 if it differs)
"""

from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
OUT = ROOT / "doc" / "area.md"
TOP = "bora_pll"

# assumptions of the estimate
FIN_PITCH_NM = 27.0        # ASAP7's fin pitch
GATE_PITCH_NM = 54.0       # ASAP7's contacted gate pitch, for l = 20 nm
LAYOUT_FACTOR = 4.0        # contacts, dummy gates, diffusion breaks, wells and spacing
GATE_L = 20e-9             # every device must have this length (the pitch above is for it)
MOS_CAP_FF_UM2 = 10.0      # MOS capacitor density
MOM_CAP_FF_UM2 = 2.0       # MOM capacitor density, for comparison

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
          "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"(?i)(\d+\.?\d*(?:e[+-]?\d+)?|\.\d+(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*")


class AreaError(RuntimeError):
    """A netlist line the estimate cannot read."""


@dataclass
class Cell:
    name: str
    fets: list = field(default_factory=list)        # (name, model, nfin, l)
    caps: list = field(default_factory=list)        # (name, expression)
    res: list = field(default_factory=list)         # (name, expression)
    insts: list = field(default_factory=list)       # (name, cell)


def logical_lines(text: str, where: str) -> list[str]:
    """Lines with comments dropped and '+' continuations joined."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s+\$\s.*$", "", line)
        line = re.sub(r"\s*;.*$", "", line).strip()
        if line.startswith("+"):
            if not out:
                raise AreaError(f"{where}: a continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        elif line:
            out.append(line)
    return out


def read_params(text: str, where: str) -> dict[str, str]:
    params: dict[str, str] = {}
    for line in logical_lines(text, where):
        if line.lower().startswith(".param"):
            for m in re.finditer(r"(\w+)\s*=\s*(\S+)", line[6:]):
                params[m.group(1).lower()] = m.group(2)
    return params


def read_cells(text: str, where: str) -> dict[str, Cell]:
    """The subcircuits in a netlist's text."""
    cells: dict[str, Cell] = {}
    cur: Cell | None = None
    for line in logical_lines(text, where):
        tok = line.split()
        low = tok[0].lower()
        if low == ".subckt":
            cur = Cell(tok[1])
            cells[cur.name] = cur
            continue
        if low == ".ends":
            cur = None
            continue
        if low.startswith("."):
            if cur is not None:
                raise AreaError(f"{where}: '{line}' inside {cur.name} is not read by the estimate")
            continue
        if cur is None:
            raise AreaError(f"{where}: device line outside a subcircuit: '{line}'")
        kind = low[0]
        if kind == "n":
            kv = dict(re.findall(r"(\w+)=(\S+)", line))
            if len(tok) < 6 or "nfin" not in kv or "l" not in kv:
                raise AreaError(f"{where}: transistor line without model, l or nfin: '{line}'")
            units = int(kv.get("m", "1"))                       # m=K: K units in parallel
            cur.fets += [(tok[0], tok[5], int(kv["nfin"]), number(kv["l"], where))] * units
        elif kind == "c":
            if len(tok) != 4:
                raise AreaError(f"{where}: capacitor line not of the form 'C a b value': '{line}'")
            cur.caps.append((tok[0], tok[3]))
        elif kind == "r":
            if len(tok) != 4:
                raise AreaError(f"{where}: resistor line not of the form 'R a b value': '{line}'")
            cur.res.append((tok[0], tok[3]))
        elif kind == "x":
            cur.insts.append((tok[0], tok[-1]))
        else:
            raise AreaError(f"{where}: a device the estimate does not know: '{line}'")
    if cur is not None:
        raise AreaError(f"{where}: {cur.name} has no .ends")
    return cells


def number(text: str, where: str) -> float:
    m = NUMBER.fullmatch(text.strip())
    if not m:
        raise AreaError(f"{where}: '{text}' is not a number")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def value(expr: str, params: dict[str, str], where: str) -> float:
    """A value or a {...} expression of numbers, parameters, + - * / and brackets."""
    body = expr.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    parts = []
    for tok in re.findall(r"\d+\.?\d*(?:[eE][+-]?\d+)?[a-zA-Z]*|\.\d+[a-zA-Z]*|[A-Za-z_]\w*|\S",
                          body):
        if tok[0].isdigit() or tok[0] == ".":
            parts.append(repr(number(tok, where)))
        elif tok[0].isalpha() or tok[0] == "_":
            if tok.lower() not in params:
                raise AreaError(f"{where}: unknown parameter '{tok}' in '{expr}'")
            parts.append(repr(value(params[tok.lower()], params, where)))
        elif tok in "+-*/()":
            parts.append(tok)
        else:
            raise AreaError(f"{where}: '{tok}' in '{expr}' is not read by the estimate")
    try:
        return float(eval(" ".join(parts), {"__builtins__": {}}, {}))  # numbers and operators only
    except (SyntaxError, ZeroDivisionError) as exc:
        raise AreaError(f"{where}: '{expr}' cannot be evaluated: {exc}") from exc


@dataclass
class Row:
    block: str
    count: int
    fets: int = 0
    fins: int = 0
    caps: list = field(default_factory=list)    # (name, farad) of one instance, wire loads out
    wires: int = 0                              # wire-load capacitors of one instance
    res: list = field(default_factory=list)     # (name, ohm) of one instance

    @property
    def fet_um2(self) -> float:
        return self.fins * FIN_PITCH_NM * GATE_PITCH_NM * 1e-6 * LAYOUT_FACTOR

    @property
    def cap_f(self) -> float:
        return self.count * sum(c for _, c in self.caps)

    @property
    def cap_um2(self) -> float:
        return self.cap_f * 1e15 / MOS_CAP_FF_UM2


def tally(cells: dict[str, Cell], params: dict[str, str], top: str = TOP) -> list[Row]:
    """One row a block reached from top, in the order first reached, with its instance count.
    Wire loads (Cw_*) are counted apart from the capacitors; any line it cannot read raises."""
    counts: dict[str, int] = {}
    order: list[str] = []

    def walk(name: str, mult: int, path: tuple[str, ...]) -> None:
        if name not in cells:
            raise AreaError(f"{' -> '.join(path)}: no subcircuit {name} in the netlists")
        if name in path:
            raise AreaError(f"{' -> '.join(path + (name,))}: the hierarchy loops")
        if name not in counts:
            order.append(name)
            counts[name] = 0
        counts[name] += mult
        for _, sub in cells[name].insts:
            walk(sub, mult, path + (name,))

    walk(top, 1, ())
    rows = []
    for name in order:
        cell, n = cells[name], counts[name]
        row = Row(name, n)
        for fname, _, nfin, length in cell.fets:
            if abs(length - GATE_L) > 1e-12:
                raise AreaError(f"{name}: {fname} has l = {length:g}, the estimate prices "
                                f"l = {GATE_L:g} only")
            row.fets += n
            row.fins += n * nfin
        for cname, expr in cell.caps:
            if cname.lower().startswith("cw"):
                row.wires += 1
            else:
                row.caps.append((cname, value(expr, params, f"{name}: {cname}")))
        row.res = [(rname, value(expr, params, f"{name}: {rname}")) for rname, expr in cell.res]
        rows.append(row)
    return rows


def build(spice: Path = SPICE) -> list[Row]:
    """The rows for the netlists in a spice folder: bora_params.sp and the transistor cells."""
    files = sorted(spice.glob("*.sp"))
    if not files:
        raise AreaError(f"no netlists in {spice}")
    params = {"rscale": "1", "cscale": "1", "wscale": "1"}
    cells: dict[str, Cell] = {}
    for f in files:
        text = f.read_text()
        if f.name == "bora_params.sp":
            params.update(read_params(text, f.name))
            continue
        for name, cell in read_cells(text, f.name).items():
            if name in cells:
                raise AreaError(f"{f.name}: {name} is defined twice")
            cells[name] = cell
    return tally(cells, params)


def fmt(x: float, digits: int = 1) -> str:
    return f"{x:,.{digits}f}"


def eng(farad: float) -> str:
    return f"{farad * 1e12:g} pF" if farad >= 1e-12 else f"{farad * 1e15:g} fF"


def ohm(r: float) -> str:
    return f"{r / 1e3:g} kohm" if r >= 1e3 else f"{r:g} ohm"


def render(rows: list[Row]) -> str:
    fin_um2 = FIN_PITCH_NM * GATE_PITCH_NM * 1e-6
    tot_fets = sum(r.fets for r in rows)
    tot_fins = sum(r.fins for r in rows)
    tot_fet = sum(r.fet_um2 for r in rows)
    tot_cap_f = sum(r.cap_f for r in rows)
    tot_cap = sum(r.cap_um2 for r in rows)
    tot_res = sum(r.count * len(r.res) for r in rows)
    tot_wires = sum(r.count * r.wires for r in rows)
    out = [
        "# Area estimate of the analog blocks",
        "",
        "Generated by doc/area.py from the netlists in spice/; do not edit, run the script.",
        "",
        "This is an ESTIMATE from the schematic netlists, not from a layout: ASAP7 has no drawn",
        "analog layout here. It counts each block's transistors and fins, times the block's",
        f"instance count under {TOP}, and its capacitors, and prices them at these assumptions:",
        "",
        f"- a fin under a gate takes ASAP7's fin pitch by its contacted gate pitch, "
        f"{FIN_PITCH_NM:g} nm x {GATE_PITCH_NM:g} nm = {fin_um2:.6f} um^2 (every device has "
        f"l = {GATE_L * 1e9:g} nm);",
        f"- times {LAYOUT_FACTOR:g} for contacts, dummy gates, diffusion breaks, wells and "
        f"spacing: {fin_um2 * LAYOUT_FACTOR:.6f} um^2 a fin;",
        f"- capacitors as MOS capacitors at {MOS_CAP_FF_UM2:g} fF/um^2 (assumed), at their "
        "typical values (cscale = 1).",
        "",
        "Wire-load capacitors (Cw_*) stand in for layout and are not counted as area. Resistors",
        "are ideal and the models on this machine hold no resistor device, so there is no sheet",
        "resistance to base an area on: they are listed, not estimated. The logic is left out;",
        "its flow reports its area. Routing between the blocks is not counted.",
        "",
        "| block | instances | transistors | fins | devices (um^2) | capacitors | capacitance "
        "| capacitors (um^2) | resistors | wire loads (not counted) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        ncap = r.count * len(r.caps)
        out.append(f"| [{r.block}](blocks/{r.block}.md) | {r.count} | {r.fets} | {r.fins} | {fmt(r.fet_um2)} | {ncap} | "
                   f"{eng(r.cap_f) if ncap else '-'} | {fmt(r.cap_um2)} | "
                   f"{r.count * len(r.res)} | {r.count * r.wires} |")
    out.append(f"| total | | {tot_fets} | {tot_fins} | {fmt(tot_fet)} | "
               f"{sum(r.count * len(r.caps) for r in rows)} | {tot_cap_f * 1e12:.4g} pF | {fmt(tot_cap)} | "
               f"{tot_res} | {tot_wires} |")
    out += [
        "",
        f"Devices and capacitors together: {fmt(tot_fet + tot_cap)} um^2 "
        f"({(tot_fet + tot_cap) / 1e6:.4f} mm^2), resistors and routing not included. As MOM "
        f"capacitors at {MOM_CAP_FF_UM2:g} fF/um^2 the capacitors would take "
        f"{fmt(tot_cap_f * 1e15 / MOM_CAP_FF_UM2)} um^2 instead.",
        "",
        "## Capacitors",
        "",
        "| block | capacitor | value (x cscale) | instances |",
        "|---|---|---|---|",
    ]
    for r in rows:
        for name, c in r.caps:
            out.append(f"| {r.block} | {name} | {eng(c)} | {r.count} |")
    out += [
        "",
        "## Resistors (not estimated)",
        "",
        "| block | resistor | value (x rscale) | instances |",
        "|---|---|---|---|",
    ]
    for r in rows:
        for name, v in r.res:
            out.append(f"| {r.block} | {name} | {ohm(v)} | {r.count} |")
    return "\n".join(out) + "\n"


def main(argv: list[str]) -> int:
    text = render(build())
    if "--check" in argv:
        if not OUT.is_file() or OUT.read_text() != text:
            print(f"# {OUT} differs from what doc/area.py writes now")
            return 1
        print(f"# {OUT} is up to date")
        return 0
    OUT.write_text(text)
    print(f"# wrote {OUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
