"""Charge pump netlist: ratios, stacks and wire loads."""

from __future__ import annotations

import re
from fractions import Fraction
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "spice" / "bora_cp.sp"
BEHAV = ROOT / "spice" / "behav" / "bora_cp.sp"
PORTS = ["VDD", "VSS", "UP", "DN", "OFS", "EN", "ICP1", "ICP0", "IBCP", "VCTRL"]


class NetlistError(ValueError):
    """The cell's text cannot be read as expected."""


def body(text: str, name: str = "bora_cp") -> tuple[list[str], list[str]]:
    """The ports and the element lines (comments dropped, continuations joined) of one
    subcircuit; raises NetlistError if it is missing or there twice."""
    found = re.findall(rf"^\s*\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\s*\.ends\b", text,
                       re.I | re.M | re.S)
    if len(found) != 1:
        raise NetlistError(f"{len(found)} subcircuits {name}")
    ports = found[0][0].split("$", 1)[0].split()
    lines: list[str] = []
    for ln in found[0][1].splitlines():
        ln = ln.split("$", 1)[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("a continuation opens the cell")
            lines[-1] += " " + ln.lstrip()[1:]
        else:
            lines.append(ln.strip())
    return ports, lines


def devices(lines: list[str]) -> dict[str, dict]:
    """Transistors by name: {'d','g','s','b','model','nfin'}; raises NetlistError on a
    transistor line without l=20n and an integer nfin, or a name used twice."""
    out: dict[str, dict] = {}
    for ln in lines:
        p = ln.split()
        if p[0][0].upper() != "N":
            continue
        kv = dict(x.split("=", 1) for x in p[6:] if "=" in x)
        if len(p) < 8 or kv.get("l") != "20n" or not kv.get("nfin", "").isdigit():
            raise NetlistError(f"unreadable transistor line: {ln!r}")
        if p[0].lower() in (k.lower() for k in out):
            raise NetlistError(f"{p[0]} twice")
        out[p[0]] = {"d": p[1], "g": p[2], "s": p[3], "b": p[4], "model": p[5],
                     "nfin": int(kv["nfin"])}
    return out


def nets(lines: list[str], ports: list[str]) -> dict[str, set[str]]:
    """The cell's local nets (not ports, not 0), lower-cased, each with the spellings used."""
    low_ports = {x.lower() for x in ports} | {"0"}
    out: dict[str, set[str]] = {}
    for ln in lines:
        p = ln.split()
        n = 4 if p[0][0].upper() == "N" else 2
        for x in p[1:1 + n]:
            if x.lower() not in low_ports:
                out.setdefault(x.lower(), set()).add(x)
    return out


def stack_fins(dev: dict, lower: str, upper: str) -> int:
    """Fins of a two-device stack (source-side device `lower`, drain-side `upper`): both must
    have the same fins and model, and `upper`'s source must be `lower`'s drain."""
    a, b = dev[lower], dev[upper]
    if a["nfin"] != b["nfin"] or a["model"] != b["model"] or b["s"] != a["d"]:
        raise NetlistError(f"{lower}/{upper} is not a matched stack")
    return a["nfin"]


def k_steps(dev: dict) -> dict[str, list[Fraction]]:
    """Icp / I_BCP by ICP code from the mirror fins: DN = source legs / input diode; UP =
    reference copy / input diode x sink legs / NMOS diode."""
    pin = stack_fins(dev, "NPina", "NPinb")
    pr = stack_fins(dev, "NPra", "NPrb")
    nr = stack_fins(dev, "NNra", "NNrb")
    src = [stack_fins(dev, f"NP{x}a", f"NP{x}b") for x in "312"]
    snk = [stack_fins(dev, f"NN{x}a", f"NN{x}b") for x in "312"]
    out = {"dn": [], "up": []}
    for code in range(4):
        on = [1, code & 1, code >> 1]
        out["dn"].append(Fraction(sum(f * o for f, o in zip(src, on)), pin))
        out["up"].append(Fraction(pr, pin) * Fraction(sum(f * o for f, o in zip(snk, on)), nr))
    return out


@pytest.fixture(scope="module")
def cell():
    text = CELL.read_text()
    ports, lines = body(text)
    return text, ports, lines, devices(lines)


def test_opens_with_a_short_title(cell):
    first = cell[0].splitlines()[0]
    assert first.startswith("*") and len(first.split()) <= 8
    assert re.match(r"\s*\.subckt\s+bora_cp\b", cell[0].splitlines()[1], re.I)


def test_ports(cell):
    assert cell[1] == PORTS


def test_k_steps_are_20_plus_code_over_24(cell):
    k = k_steps(cell[3])
    want = [Fraction(20 + c, 24) for c in range(4)]
    assert k["dn"] == want and k["up"] == want


def test_code_legs_switch_at_the_upper_gate(cell):
    dev = cell[3]
    for side, src in (("N", "NG"), ("P", "IBCP")):
        assert dev[f"N{side}3b"]["g"].lower() == src.lower()
        for bit in "12":
            g = dev[f"N{side}{bit}b"]["g"]
            assert dev[f"N{side}{bit}a"]["g"].lower() == src.lower()
            passes = [d for d in dev.values() if d["d"].lower() == g.lower()
                      and src.lower() in (d["s"].lower(), d["g"].lower())]
            assert passes, f"N{side}{bit}b's gate {g} has no pass device from {src}"


def test_pulse_switches_are_the_cascodes(cell):
    dev = cell[3]
    assert dev["NNc"]["d"] == "VCTRL" and dev["NPc"]["d"] == "VCTRL"
    outputs = [n for n, d in dev.items() if "VCTRL" in (d["d"], d["s"])]
    assert sorted(outputs) == ["NNc", "NNo", "NPc"]   # NNo: the fractional offset's sink
    assert all(dev[n]["model"].endswith("_rvt") for n in outputs)


def test_every_local_net_has_one_wire_load_and_one_spelling(cell):
    _, ports, lines, _ = cell
    local = nets([ln for ln in lines if not ln.lower().startswith("cw_")], ports)
    loads = {}
    for ln in lines:
        p = ln.split()
        if p[0].lower().startswith("cw_"):
            assert p[3] == "{cwire*cscale*wscale}"
            assert p[0][3:] == p[1]
            loads.setdefault(p[1].lower(), []).append(p[1])
    assert all(len(v) == 1 for v in loads.values())
    assert set(loads) == set(local)
    assert all(len(s) == 1 for s in local.values()), \
        {k: s for k, s in local.items() if len(s) > 1}


def test_behavioural_view_has_the_same_ports_and_steps():
    ports, lines = body(BEHAV.read_text())
    assert ports == PORTS
    bk = next(ln for ln in lines if ln.split()[0].lower() == "bk")
    assert re.search(r"\(20 \+ .*\? 2 : 0.*\? 1 : 0\)\)/24", bk)


def test_a_stack_of_unequal_devices_is_refused():
    text = CELL.read_text().replace("NPinb ia    IBCP tin  VDD pmos_lvt l=20n nfin=48",
                                    "NPinb ia    IBCP tin  VDD pmos_lvt l=20n nfin=47")
    assert text != CELL.read_text()
    with pytest.raises(NetlistError):
        k_steps(devices(body(text)[1]))
