"""The logic's constants, read from rtl/bora_pkg.sv."""

from __future__ import annotations

import re
from pathlib import Path

PKG = Path(__file__).resolve().parent.parent / "rtl" / "bora_pkg.sv"
NAMES = ("W", "B", "S0", "S", "L")
_PARAM = re.compile(r"^\s*localparam\s+(?:int\s+(?:unsigned\s+)?)?(\w+)\s*=\s*(\d+)\s*;", re.M)


class PkgError(RuntimeError):
    """The package is missing, or lacks a constant that the model needs."""


def read_pkg(path: str | Path = PKG) -> dict[str, int]:
    """Every integer localparam of the package, by name; W, B, S0, S and L must be there."""
    path = Path(path)
    if not path.is_file():
        raise PkgError(f"no logic package at {path}")
    found = {m.group(1): int(m.group(2)) for m in _PARAM.finditer(path.read_text())}
    missing = [n for n in NAMES if n not in found]
    if missing:
        raise PkgError(f"{path}: no integer localparam {', '.join(missing)}")
    return found
