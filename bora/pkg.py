"""The logic's constants, read from rtl/bora_pkg.sv."""

from __future__ import annotations

import re
from pathlib import Path

PKG = Path(__file__).resolve().parent.parent / "rtl" / "bora_pkg.sv"
NAMES = ("W", "B", "S0", "S", "L")
# what the logic's twin needs besides: count rules, N range, reset values, registers, states
SEQ_NAMES = NAMES + (
    "TOL", "P", "TW", "N_MIN", "N_MAX", "N_RST", "ICP_RST",
    "A_CTRL", "A_NDIV", "A_BAND", "A_ICP", "A_STATUS", "A_ERR", "A_STATE",
    "C_EN", "C_AR", "C_OVR", "T_LOCKED", "T_LOL", "T_DONE", "T_ERR", "T_BAND",
    "E_RUN", "E_CAL", "E_N", "E_LOCK",
    "Q_OFF", "Q_BIAS", "Q_SEARCH", "Q_CLOSE", "Q_WAIT", "Q_LOCKED",
    "K_BIN", "K_UP", "K_ZERO", "K_RL", "K_OVR")
_PARAM = re.compile(r"^\s*localparam\s+(?:int\s+(?:unsigned\s+)?)?(\w+)\s*=\s*(\d+)\s*;", re.M)


class PkgError(RuntimeError):
    """The package is missing, or lacks a constant that the model needs."""


def read_pkg(path: str | Path = PKG, need: tuple[str, ...] = NAMES) -> dict[str, int]:
    """Every integer localparam of the package, by name; raises PkgError if the package is
    missing or lacks any of `need` (W, B, S0, S and L by default)."""
    path = Path(path)
    if not path.is_file():
        raise PkgError(f"no logic package at {path}")
    found = {m.group(1): int(m.group(2)) for m in _PARAM.finditer(path.read_text())}
    missing = [n for n in need if n not in found]
    if missing:
        raise PkgError(f"{path}: no integer localparam {', '.join(missing)}")
    return found
