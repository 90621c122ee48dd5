from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

from .errors import CouldNotRun, InputError
from .kit import Kit, full_name, short_name, spice_number, subckt_text

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "extract.tcl"
JUNCTION = ("ad", "as", "pd", "ps")
DEVICE_PARAMS = {"w", "l", *JUNCTION}
RELATIVE = 1e-6             # w and l match within this share


# ---------------------------------------------------------------- netlist text

@dataclass
class Device:
    name: str
    model: str
    params: dict[str, float]
    line: str


@dataclass
class Capacitor:
    first: str
    second: str
    value: float
    text: str               # the value as Magic wrote it

    @property
    def key(self) -> tuple:
        return (self.first, self.second, self.value, self.text)


@dataclass
class Netlist:
    subckt: str
    name: str
    ports: list[str]
    devices: list[Device] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)


def parse_device(cell: str, line: str, where: str) -> Device:
    tokens = line.split()
    words = [t for t in tokens[1:] if "=" not in t]
    pairs = [t.split("=", 1) for t in tokens[1:] if "=" in t]
    if len(words) < 2 or tokens[1:len(words) + 1] != words:
        raise InputError(f"{cell}: unparsed device line in {where}: {line}")
    params: dict[str, float] = {}
    for key, text in pairs:
        value = spice_number(text)
        if key.lower() not in DEVICE_PARAMS or value is None:
            raise InputError(f"{cell}: unparsed parameter {key}={text} in {where}: {line}")
        params[key.lower()] = value
    if "w" not in params or "l" not in params:
        raise InputError(f"{cell}: device {tokens[0]} in {where} lacks w or l")
    return Device(tokens[0], words[-1], params, line)


def parse_capacitor(cell: str, line: str, where: str) -> Capacitor:
    tokens = line.split()
    value = spice_number(tokens[3]) if len(tokens) == 4 else None
    if value is None:
        raise InputError(f"{cell}: unparsed capacitor line in {where}: {line}")
    first, second = sorted(tokens[1:3])
    return Capacitor(first, second, value, tokens[3])


def parse_netlist(cell: str, text: str, where: str) -> Netlist:
    """One subcircuit of X devices and C capacitors; any other line is an error."""
    lines = [ln.strip() for ln in text.splitlines()]
    lines = [ln for ln in lines if ln and not ln.startswith("*")]
    if not lines or lines[0].split()[0].lower() != ".subckt" or len(lines[0].split()) < 2:
        raise InputError(f"{cell}: {where} does not start with .subckt")
    if lines[-1].lower() != ".ends":
        raise InputError(f"{cell}: {where} does not end with .ends")
    head = lines[0].split()
    netlist = Netlist(lines[0], head[1], head[2:])
    for line in lines[1:-1]:
        letter = line[0].upper()
        if letter == "X":
            netlist.devices.append(parse_device(cell, line, where))
        elif letter == "C":
            netlist.capacitors.append(parse_capacitor(cell, line, where))
        else:
            raise InputError(f"{cell}: unparsed line in {where}: {line}")
    return netlist


def canonical(cell: str, text: str) -> str:
    """Magic's netlist with its header dropped and its capacitors sorted and renumbered.

    Magic writes the capacitors in a different order on every run, while the
    device lines keep theirs.
    """
    netlist = parse_netlist(cell, text, "the extracted netlist")
    capacitors = sorted(netlist.capacitors, key=lambda c: c.key)
    lines = [netlist.subckt]
    lines += [d.line for d in netlist.devices]
    lines += [f"C{i} {c.first} {c.second} {c.text}" for i, c in enumerate(capacitors)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- check

def describe(device: Device) -> str:
    return f"{device.model} w={device.params['w']:g} l={device.params['l']:g}"


def same_size(one: Device, other: Device) -> bool:
    return (one.model == other.model
            and math.isclose(one.params["w"], other.params["w"], rel_tol=RELATIVE)
            and math.isclose(one.params["l"], other.params["l"], rel_tol=RELATIVE))


def unmatched(devices: list[Device], others: list[Device]) -> list[Device]:
    left = list(others)
    extra = []
    for device in devices:
        match = next((i for i, other in enumerate(left) if same_size(device, other)), None)
        if match is None:
            extra.append(device)
        else:
            left.pop(match)
    return extra


def first_surplus(devices: list[Device]) -> str:
    counts = Counter(describe(d) for d in devices)
    text = describe(devices[0])
    return f"{counts[text]} {text}"


def check_extraction(cell: str, kit_subckt_text: str, extracted_text: str) -> None:
    reference = parse_netlist(cell, kit_subckt_text, "the kit netlist")
    extracted = parse_netlist(cell, extracted_text, "the extracted netlist")

    # Ports
    if extracted.name != reference.name:
        raise InputError(f"{cell}: extracted subcircuit {extracted.name} is not the kit netlist's {reference.name}")
    if extracted.ports != reference.ports:
        raise InputError(f"{cell}: extracted ports {' '.join(extracted.ports)} differ from "
                         f"the kit netlist's {' '.join(reference.ports)}")

    # Devices
    if len(extracted.devices) != len(reference.devices):
        raise InputError(f"{cell}: extracted has {len(extracted.devices)} devices, "
                         f"the kit netlist {len(reference.devices)}")
    extra = unmatched(extracted.devices, reference.devices)
    if extra:
        raise InputError(f"{cell}: devices differ: extracted has {first_surplus(extra)} the kit netlist lacks")
    missing = unmatched(reference.devices, extracted.devices)
    if missing:
        raise InputError(f"{cell}: devices differ: the kit netlist has {first_surplus(missing)} the extraction lacks")

    # Junctions
    for device in extracted.devices:
        for key in JUNCTION:
            if key not in device.params:
                raise InputError(f"{cell}: device {device.name} lacks {key}")
            if device.params[key] <= 0:
                raise InputError(f"{cell}: device {device.name} has {key}={device.params[key]:g}")


# ---------------------------------------------------------------- Magic

def inside(path: Path, folder: Path) -> bool:
    return path == folder or folder in path.parents


def run_magic(kit: Kit, names: list[str], folder: Path) -> None:
    exe = shutil.which("magic")
    if exe is None:
        raise CouldNotRun("magic is not on PATH")
    if not DECK.exists():
        raise CouldNotRun(f"the Magic deck {DECK.relative_to(ROOT)} is missing")
    rcfile = kit.root / "libs.tech" / "magic" / f"{kit.name}.magicrc"
    if not rcfile.exists():
        raise InputError(f"kit {kit.name!r} lacks {rcfile.relative_to(kit.root)}")

    # The rc file picks the views by MAGTYPE, and the maglef views hold no devices.
    env = {**os.environ, "PDK_ROOT": str(kit.root.parent), "MAGTYPE": "mag",
           "LEAKWATCH_CELLS": " ".join(names)}
    try:
        proc = subprocess.run([exe, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(DECK)],
                              cwd=folder, env=env, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=60 + 5 * len(names))
    except subprocess.TimeoutExpired:
        raise CouldNotRun(f"magic did not finish extracting {' '.join(map(short_name, names))}") from None
    if proc.returncode != 0:
        failed = re.search(r"^extract\.tcl: (\S+) failed: (.*)$", proc.stdout, re.M)
        if failed:
            raise CouldNotRun(f"{short_name(failed.group(1))}: magic failed: {failed.group(2)}")
        last = proc.stdout.strip().splitlines()[-1:] or ["no output"]
        raise CouldNotRun(f"magic exited with status {proc.returncode} extracting "
                          f"{' '.join(map(short_name, names))}: {last[0]}")


# ---------------------------------------------------------------- cells

def write_atomic(dest: Path, text: str) -> None:
    if dest.exists() and dest.read_text() == text:
        return
    temporary = dest.with_name(dest.name + ".tmp")
    temporary.write_text(text)
    temporary.replace(dest)


def extract_cells(kit: Kit, cells: Iterable[str], dest_dir: Path) -> dict[str, Path]:
    """Extract the cells' mag views in one Magic run and check each against the kit netlist."""
    names = [full_name(c) for c in cells]
    references = {name: subckt_text(kit, name) for name in names}
    for name in names:
        if not (kit.hd / "mag" / f"{name}.mag").exists():
            raise InputError(f"{short_name(name)}: the kit has no mag view")

    # Nothing may ever be written into the PDK.
    dest_dir = Path(dest_dir).resolve()
    protected = [kit.root.resolve()]
    if os.environ.get("PDK_ROOT"):
        protected.append(Path(os.environ["PDK_ROOT"]).resolve())
    if any(inside(dest_dir, folder) for folder in protected):
        raise InputError(f"{dest_dir} is inside the PDK")

    dest_dir.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix="magic_", dir=dest_dir))
    written: dict[str, Path] = {}
    try:
        run_magic(kit, names, scratch)
        for name in names:
            cell = short_name(name)
            raw = scratch / f"{name}.spice"
            if not raw.exists():
                raise CouldNotRun(f"{cell}: magic wrote no netlist")
            text = canonical(cell, raw.read_text())
            check_extraction(cell, references[name], text)
            dest = dest_dir / f"{name}.spice"
            write_atomic(dest, text)
            written[cell] = dest
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return written
