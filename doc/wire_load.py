#!/usr/bin/env python3
"""Wire-load report.

Usage: .venv/bin/python doc/wire_load.py VALUES_CSV [--out doc/wire_load.md]
"""

from __future__ import annotations

import argparse
import csv
import datetime as dt
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "bora.limits.toml"
OUT = ROOT / "doc" / "wire_load.md"
DOUBLED = {"wscale": 2.0}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class WireLoadError(RuntimeError):
    """A value the report needs is missing, unreadable or ambiguous."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    limit: float
    is_max: bool
    corners: list[str]
    twin: str | None  # the row of the same figure at twice the wire load

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def short(self) -> str:
        return self.figure.split(".", 1)[1]

    def margin(self, value: float) -> float:
        """Distance to the limit, positive where met."""
        return self.limit - value if self.is_max else value - self.limit

    def worst(self, values: dict[str, float]) -> tuple[str, float]:
        """The corner and figure nearest the limit."""
        pick = max if self.is_max else min
        corner = pick(values, key=values.get)
        return corner, values[corner]


def parse_where(where: str) -> tuple[str, dict[str, float]]:
    """The corner and the `at` values of a values.csv `where` field; raises WireLoadError."""
    parts = where.split()
    if not parts:
        raise WireLoadError("an empty 'where' field in values.csv")
    at = {}
    for p in parts[1:]:
        key, sep, val = p.partition("=")
        if not sep:
            raise WireLoadError(f"unread 'where' field {where!r}")
        try:
            at[key] = float(val)
        except ValueError as exc:
            raise WireLoadError(f"unread 'where' field {where!r}") from exc
    return parts[0], at


def read_limits(path: Path) -> tuple[list[Row], list[dict], list[str]]:
    """The binding rows, the rows that are not binding, and the corner names."""
    with open(path, "rb") as fh:
        data = tomllib.load(fh)
    corners = [c["name"] for c in data.get("corner", [])]
    if not corners:
        raise WireLoadError(f"{path} names no corner")
    specs = data.get("spec", [])
    twins = {}
    for s in specs:
        if s.get("at") is not None:
            at = {k: float(v) for k, v in s["at"].items()}
            if at == DOUBLED:
                twins.setdefault(s["figure"], []).append(s)
    rows, other = [], []
    for s in specs:
        if s.get("stretch") or s.get("at") is not None:
            other.append(s)
            continue
        if ("max" in s) == ("min" in s):
            raise WireLoadError(f"row {s['name']} has not exactly one of min and max")
        is_max = "max" in s
        limit = float(s["max"] if is_max else s["min"])
        twin = None
        for t in twins.get(s["figure"], []):
            if float(t.get("max" if is_max else "min", "nan")) == limit:
                twin = t["name"]
        rows.append(Row(s["name"], s["figure"], s.get("unit", ""), limit, is_max,
                        list(s.get("corners", corners)), twin))
    return rows, other, corners


def read_values(path: Path) -> dict[tuple[str, str, tuple], float]:
    """Values by (row, corner, at); raises WireLoadError on an unread or repeated line."""
    out = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        need = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not need <= set(reader.fieldnames):
            raise WireLoadError(f"{path}: the header is not row, where, value, unit, netlist")
        for n, rec in enumerate(reader, start=2):
            corner, at = parse_where(rec["where"])
            try:
                value = float(rec["value"])
            except (TypeError, ValueError) as exc:
                raise WireLoadError(f"{path}:{n}: unread value {rec['value']!r}") from exc
            key = (rec["row"], corner, tuple(sorted(at.items())))
            if key in out and out[key] != value:
                raise WireLoadError(f"{path}:{n}: row {rec['row']} at {rec['where']!r} twice")
            out[key] = value
    return out


def read_log(path: Path) -> dict[str, float]:
    """The 'name = number' lines of a bench's log (the last of each name)."""
    out = {}
    for line in path.read_text(errors="replace").splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def at_key(at: dict[str, float]) -> tuple:
    return tuple(sorted(at.items()))


def log_path(spec_dir: Path, bench: str, corner: str) -> Path:
    return spec_dir / bench / f"{corner}_wscale_2" / "command.log"


def verdict(margin: float) -> str:
    return "met" if margin >= 0 else "missed"


def wrap(text: str, indent: str = "") -> str:
    return textwrap.fill(text, width=100, subsequent_indent=indent, break_on_hyphens=False)


def fmt(x: float) -> str:
    return f"{x:.4g}"


def signed(x: float) -> str:
    return ("+" if x >= 0 else "") + fmt(x)


def build(values_csv: Path, limits: Path, run_date: str | None,
          display: str | None = None) -> str:
    """The report's text; raises WireLoadError where a value it needs is missing."""
    rows, _, corners = read_limits(limits)
    values = read_values(values_csv)
    spec_dir = values_csv.parent
    doubled_benches = {r.bench for r in rows if r.twin}
    if run_date is None:
        stamp = dt.datetime.fromtimestamp(values_csv.stat().st_mtime, dt.timezone.utc)
        run_date = stamp.strftime("%Y-%m-%d %H:%M UTC") + " by the file's time"

    def get(row: str, corner: str, at: dict) -> float:
        key = (row, corner, at_key(at))
        if key not in values:
            where = " ".join([corner] + [f"{k}={v:g}" for k, v in at.items()])
            raise WireLoadError(f"{values_csv} holds no row {row} at {where!r}")
        return values[key]

    table, detail, from_logs, not_covered = [], [], [], []
    for r in rows:
        if r.bench not in doubled_benches:
            not_covered.append(r)
            continue
        one = {c: get(r.name, c, {}) for c in r.corners}
        if r.twin:
            two = {c: get(r.twin, c, DOUBLED) for c in r.corners}
            source = f"row {r.twin}"
        else:
            two = {}
            for c in r.corners:
                p = log_path(spec_dir, r.bench, c)
                if not p.is_file():
                    two = None
                    from_logs.append((r, f"values.csv holds no figure {r.figure} at wscale = 2, "
                                         f"and there is no bench log at {p}"))
                    break
                figs = read_log(p)
                if r.short not in figs:
                    raise WireLoadError(f"{p} prints no {r.short}")
                two[c] = figs[r.short]
            if two is None:
                continue
            source = f"bench log ({r.short})"
            from_logs.append((r, None))
        c1, w1 = r.worst(one)
        c2, w2 = r.worst(two)
        m1, m2 = r.margin(w1), r.margin(w2)
        rel = (f"{100 * (m2 - m1) / m1:+.1f} %" if m1 > 0 else
               "n/a (no margin)" if m1 == 0 else "n/a (missed)")
        table.append(
            f"| {r.name} | {'at most' if r.is_max else 'at least'} {fmt(r.limit)} {r.unit} "
            f"| {fmt(w1)} ({c1}) | {signed(m1)} {verdict(m1)} | {fmt(w2)} ({c2}) "
            f"| {signed(m2)} {verdict(m2)} | {signed(m2 - m1)} | {rel} | {source} |")
        for c in r.corners:
            d = two[c] - one[c]
            pct = f"{100 * d / abs(one[c]):+.2f} %" if one[c] != 0 else "n/a"
            detail.append(f"| {r.name} | {c} | {fmt(one[c])} | {fmt(two[c])} | {signed(d)} "
                          f"| {pct} | {r.unit} |")

    shown = display or str(values_csv)
    lim = limits.relative_to(ROOT) if limits.is_relative_to(ROOT) else limits
    out = ["# Wire-load report", "",
           wrap(f"Generated by doc/wire_load.py from {shown} (run of {run_date}) and {lim}; "
                "not to be edited by hand."), "",
           wrap("Twice the wire load (wscale = 2 on ring, bias and pump) stands in for layout. "
                "For each binding row printed at both wire loads: the worst figure over the "
                f"corners ({', '.join(corners)}), its margin to the limit (positive where met) "
                "and how far the margin moved; relative: as a share of the margin at "
                "wscale = 1."), "",
           "| Row | Limit | Worst, wscale 1 | Margin, wscale 1 | Worst, wscale 2 "
           "| Margin, wscale 2 | Margin moved | Relative | wscale 2 from |",
           "|---|---|---|---|---|---|---|---|---|", *table, ""]
    if from_logs:
        out += [wrap("Rows with no row of their own at wscale = 2, whose figure at wscale = 2 "
                     "values.csv does not hold:"), ""]
        for r, why in from_logs:
            if why is None:
                out.append(wrap(f"- {r.name}: from the line `{r.short} = ...` that the {r.bench} "
                                "bench printed in the same run at wscale = 2 "
                                f"({r.bench}/<corner>_wscale_2/command.log beside values.csv).",
                                indent="  "))
            else:
                out.append(wrap(f"- {r.name}: not reported: {why}.", indent="  "))
        out.append("")
    out += ["Each corner, the figure at wscale 1 and 2:", "",
            "| Row | Corner | wscale 1 | wscale 2 | Moved | Relative | Unit |",
            "|---|---|---|---|---|---|---|", *detail, ""]
    if not_covered:
        out += [wrap("Binding rows not printed at wscale = 2 (their bench has no run at twice "
                     "the wire load): " + ", ".join(r.name for r in not_covered) + "."), ""]
    return "\n".join(out)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="Wire-load report from a signoff values.csv")
    ap.add_argument("values", type=Path, help="spec/values.csv of a signoff run")
    ap.add_argument("--limits", type=Path, default=LIMITS)
    ap.add_argument("--out", type=Path, default=OUT)
    ap.add_argument("--run-date", default=None, help="the run's date (default: the file's time)")
    ap.add_argument("--as", dest="display", default=None,
                    help="the values.csv's path as the report names it")
    a = ap.parse_args(argv)
    try:
        if not a.values.is_file():
            raise WireLoadError(f"no values.csv at {a.values}")
        text = build(a.values, a.limits, a.run_date, a.display)
    except (WireLoadError, OSError, tomllib.TOMLDecodeError, KeyError) as exc:
        print(f"wire_load: error: {exc}", file=sys.stderr)
        return 1
    a.out.write_text(text)
    print(f"wrote {a.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
