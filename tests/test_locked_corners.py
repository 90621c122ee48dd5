from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
ROW = re.compile(r"^unbuilt:corner:(\S+)\s+(.*)$")


def corner_problems(limits: str, configuration: str, pending: str) -> list[str]:
    """Each corner of the locked file has a `lib` in the configuration or an unbuilt:corner: row
    whose reason starts with 'tool:', never both; every such row names a locked corner."""
    locked = [c["name"] for c in tomllib.loads(limits).get("corner", [])]
    if not locked:
        return ["the locked file lists no corner"]
    with_lib = {c["name"] for c in tomllib.loads(configuration).get("corner", []) if c.get("lib")}
    rows = {}
    for line in pending.splitlines():
        m = ROW.match(line)
        if m:
            rows[m.group(1)] = m.group(2)
    problems = []
    for name in locked:
        if name in with_lib and name in rows:
            problems.append(f"{name} has a lib and an unbuilt:corner: row")
        elif name not in with_lib and name not in rows:
            problems.append(f"{name} has neither a lib nor an unbuilt:corner: row")
        elif name in rows and not rows[name].startswith("tool:"):
            problems.append(f"the unbuilt:corner: row of {name} does not start with 'tool:'")
    problems += [f"unbuilt:corner:{name} names no locked corner" for name in rows if name not in locked]
    problems += [f"the configuration's corner {name} is not locked" for name in with_lib if name not in locked]
    return problems


@pytest.fixture
def files():
    return [(SIGNOFF / name).read_text() for name in ("leakwatch.limits.toml", "leakwatch.toml", "pending")]


def test_every_locked_corner_has_a_lib_or_a_row(files):
    assert corner_problems(*files) == []


def without_lib(configuration: str, corner: str) -> str:
    """The configuration with one corner's entry taken out."""
    entry = re.search(rf'\[\[corner\]\]\nname = "{corner}"\nlib = \[[^\]]*\]\n', configuration)
    assert entry, corner
    return configuration[:entry.start()] + configuration[entry.end():]


def test_a_corner_dropped_from_a_copy_of_the_configuration_fails(files):
    limits, configuration, pending = files
    assert corner_problems(limits, without_lib(configuration, "ss_n40C_1v28"), pending) == [
        "ss_n40C_1v28 has neither a lib nor an unbuilt:corner: row"]


def test_a_corner_dropped_with_its_row_passes_and_without_tool_fails(files):
    limits, configuration, pending = files
    dropped = without_lib(configuration, "ff_100C_1v65")
    assert corner_problems(limits, dropped, pending + "unbuilt:corner:ff_100C_1v65  tool: a reason\n") == []
    assert corner_problems(limits, dropped, pending + "unbuilt:corner:ff_100C_1v65  a reason\n") == [
        "the unbuilt:corner: row of ff_100C_1v65 does not start with 'tool:'"]


def test_a_built_corner_that_keeps_its_row_fails(files):
    limits, configuration, pending = files
    row = "unbuilt:corner:tt_025C_1v80  tool: a row left behind\n"
    assert corner_problems(limits, configuration, pending + row) == ["tt_025C_1v80 has a lib and an unbuilt:corner: row"]


def test_a_row_or_lib_of_no_locked_corner_fails(files):
    limits, configuration, pending = files
    extra = configuration + '\n[[corner]]\nname = "tt_050C_1v80"\nlib = ["x.lib"]\n'
    assert corner_problems(limits, extra, pending + "unbuilt:corner:sf_025C_1v80  tool: x\n") == [
        "unbuilt:corner:sf_025C_1v80 names no locked corner", "the configuration's corner tt_050C_1v80 is not locked"]


def test_garbled_or_empty_lock_fails(files):
    _limits, configuration, pending = files
    assert corner_problems("kind = \"models\"\n", configuration, pending) == ["the locked file lists no corner"]
    with pytest.raises(tomllib.TOMLDecodeError):
        corner_problems("[[corner]\nname = ", configuration, pending)
