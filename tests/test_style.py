"""House style: each source file opens with a short title."""

import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TITLE_WORDS = 16     # "a title a few words long"
DOC_LINES = 12       # a module docstring: the title and a few lines on how to run it
CITES = re.compile(r"design review|the review|architecture|specification|the plan\b", re.I)

NETLISTS = sorted((ROOT / "spice").glob("*.sp")) + sorted((ROOT / "spice" / "behav").glob("*.sp"))
RTL = sorted((ROOT / "rtl").glob("*.sv"))
PYTHON = sorted(p for d in ("bora", "benches", "model", "doc", "tests", "tb", "flow",
                            "spice/behav")
                for p in (ROOT / d).glob("*.py") if p.name != "__init__.py")


def rel(p: Path) -> str:
    return str(p.relative_to(ROOT))


@pytest.mark.parametrize("path", NETLISTS, ids=rel)
def test_netlist_opens_with_a_title_alone(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* ") and len(lines[0].split()) - 1 <= TITLE_WORDS
    assert not lines[1].startswith("*"), "the title's comment block holds more than the title"


@pytest.mark.parametrize("path", NETLISTS + RTL, ids=rel)
def test_comments_cite_no_plan_or_review(path):
    mark = "//" if path.suffix == ".sv" else "*"
    for n, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        note = text if text.startswith(mark) else text.partition("$" if mark == "*" else "//")[2]
        assert not CITES.search(note), f"line {n}: {text}"


@pytest.mark.parametrize("path", RTL, ids=rel)
def test_rtl_opens_with_a_title(path):
    first = path.read_text().splitlines()[0]
    assert first.startswith("// ") and len(first.split()) - 1 <= TITLE_WORDS


@pytest.mark.parametrize("path", PYTHON, ids=rel)
def test_python_opens_with_a_short_docstring(path):
    doc = ast.get_docstring(ast.parse(path.read_text()), clean=True)
    assert doc, "no module docstring"
    lines = doc.splitlines()
    assert len(lines[0].split()) <= TITLE_WORDS, lines[0]
    assert len(lines) <= DOC_LINES, f"{len(lines)} lines"


def test_cites_pattern():
    assert CITES.search("see design review, finding R6")
    assert CITES.search("as the architecture asks")
    assert not CITES.search("R1 = 2.7 kohm: a zero at a quarter of the crossover")
