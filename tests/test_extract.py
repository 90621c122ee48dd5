from __future__ import annotations

import os
import re
import time
from pathlib import Path

import pytest

from leakwatch import extract
from leakwatch.errors import CouldNotRun, InputError
from leakwatch.kit import subckt_text
from tests.conftest import CELLS


@pytest.fixture(scope="module")
def runs(sky130, tmp_path_factory):
    """The eight cells extracted twice into two folders, after a stamp file."""
    top = tmp_path_factory.mktemp("extract")
    stamp = top / "stamp"
    stamp.touch()
    time.sleep(0.05)
    first = extract.extract_cells(sky130, CELLS, top / "first")
    second = extract.extract_cells(sky130, CELLS, top / "second")
    return {"stamp": stamp, "first": first, "second": second}


@pytest.fixture(scope="module")
def nand2_text(runs):
    return runs["first"]["nand2_1"].read_text()


def edit_line(text: str, start: str, old: str, new: str) -> str:
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(start))
    assert re.search(old, lines[index]), lines[index]
    lines[index] = re.sub(old, new, lines[index], count=1)
    return "\n".join(lines) + "\n"


def fake_magic(folder: Path, body: str) -> Path:
    folder.mkdir()
    script = folder / "magic"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return folder


# ---------------------------------------------------------------- real extraction

def test_eight_cells_pass_the_check(runs, sky130):
    assert sorted(runs["first"]) == sorted(CELLS)
    for cell, path in runs["first"].items():
        assert path.name == f"sky130_fd_sc_hd__{cell}.spice"
        extract.check_extraction(cell, subckt_text(sky130, cell), path.read_text())


def test_nothing_written_under_the_pdk(runs):
    def fail(error):
        raise error

    root = os.environ["PDK_ROOT"]
    limit = runs["stamp"].stat().st_mtime_ns
    newer, seen = [], 0
    for folder, _dirs, files in os.walk(root, onerror=fail):
        for path in [folder] + [os.path.join(folder, name) for name in files]:
            seen += 1
            if os.lstat(path).st_mtime_ns > limit:
                newer.append(path)
    assert seen > 1000
    assert newer == []


def test_two_extractions_are_identical(runs):
    for cell in CELLS:
        assert runs["first"][cell].read_bytes() == runs["second"][cell].read_bytes(), cell


def test_capacitors_are_sorted_and_renumbered(nand2_text):
    lines = nand2_text.splitlines()
    capacitors = [line.split() for line in lines if line.startswith("C")]
    shuffled = [f"C{i} {second} {first} {value}"
                for i, (_name, first, second, value) in enumerate(reversed(capacitors))]
    devices = [line for line in lines if line.startswith("X")]
    raw = "\n".join(["* NGSPICE file created from sky130_fd_sc_hd__nand2_1.ext - technology: sky130A",
                     "", lines[0], *devices, *shuffled, ".ends"]) + "\n"
    assert extract.canonical("nand2_1", raw) == nand2_text
    assert any(line.split()[-1] == "0" for line in lines if line.startswith("C"))


def test_dfbbp_1_keeps_reset_b(runs):
    ports = runs["first"]["dfbbp_1"].read_text().splitlines()[0].split()[2:]
    assert "RESET_B" in ports
    assert ports == "CLK D RESET_B SET_B VGND VNB VPB VPWR Q Q_N".split()


# ---------------------------------------------------------------- check failures

def test_moved_port_fails(sky130, nand2_text):
    text = edit_line(nand2_text, ".subckt", r" A B ", " B A ")
    with pytest.raises(InputError, match=r"^nand2_1: extracted ports .*B A .*differ from the kit netlist's .*A B "):
        extract.check_extraction("nand2_1", subckt_text(sky130, "nand2_1"), text)


def test_changed_length_fails(sky130, nand2_text):
    text = edit_line(nand2_text, "X0 ", r" l=\S+", " l=0.3")
    with pytest.raises(InputError, match=r"^nand2_1: devices differ: extracted has 1 \S+ w=\S+ l=0.3 the kit netlist lacks"):
        extract.check_extraction("nand2_1", subckt_text(sky130, "nand2_1"), text)


def test_zero_drain_area_fails(sky130, nand2_text):
    text = edit_line(nand2_text, "X1 ", r" ad=\S+", " ad=0")
    with pytest.raises(InputError, match=r"^nand2_1: device X1 has ad=0$"):
        extract.check_extraction("nand2_1", subckt_text(sky130, "nand2_1"), text)


def test_missing_perimeter_fails(sky130, nand2_text):
    text = edit_line(nand2_text, "X0 ", r" pd=\S+", "")
    with pytest.raises(InputError, match=r"^nand2_1: device X0 lacks pd$"):
        extract.check_extraction("nand2_1", subckt_text(sky130, "nand2_1"), text)


def test_extra_device_fails(sky130, nand2_text):
    device = next(line for line in nand2_text.splitlines() if line.startswith("X3 "))
    text = nand2_text.replace("\n.ends", "\n" + device.replace("X3 ", "X4 ", 1) + "\n.ends")
    with pytest.raises(InputError, match=r"^nand2_1: extracted has 5 devices, the kit netlist 4$"):
        extract.check_extraction("nand2_1", subckt_text(sky130, "nand2_1"), text)


def test_unparsed_line_fails(sky130, nand2_text):
    text = nand2_text.replace("\n.ends", "\nR0 A Y 10\n.ends")
    with pytest.raises(InputError, match=r"^nand2_1: unparsed line in the extracted netlist: R0 A Y 10$"):
        extract.check_extraction("nand2_1", subckt_text(sky130, "nand2_1"), text)


# ---------------------------------------------------------------- Magic failures

def test_missing_magic_fails_by_name(sky130, tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(CouldNotRun, match=r"\bmagic\b"):
        extract.extract_cells(sky130, ["inv_1"], tmp_path / "out")
    assert not list((tmp_path / "out").glob("*.spice"))


def test_failing_magic_names_the_cell(sky130, tmp_path, monkeypatch):
    body = 'echo "extract.tcl: sky130_fd_sc_hd__nand2_1 failed: no such layer" >&2\nexit 1'
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", body)))
    with pytest.raises(CouldNotRun, match=r"^nand2_1: magic failed: no such layer$"):
        extract.extract_cells(sky130, ["inv_1", "nand2_1"], tmp_path / "out")


def test_silent_magic_names_the_cell(sky130, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(fake_magic(tmp_path / "bin", "exit 0")))
    with pytest.raises(CouldNotRun, match=r"^inv_1: magic wrote no netlist$"):
        extract.extract_cells(sky130, ["inv_1"], tmp_path / "out")


def test_destination_inside_the_pdk_is_refused(sky130, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(InputError, match="inside the PDK"):
        extract.extract_cells(sky130, ["inv_1"], tmp_path / "build")
    assert not (tmp_path / "build").exists()
