from __future__ import annotations

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import InputError

LIBRARY = "sky130_fd_sc_hd"
PREFIX = LIBRARY + "__"
DEFAULT_KIT = "sky130A"
LIB_NAME = re.compile(r"^sky130_fd_sc_hd__(tt|ff|ss)_(n?\d+)C_(\d)v(\d\d)\.lib$")
CORNER_NAME = re.compile(r"^(tt|ff|ss|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)$")
SECTIONS = ("tt", "ff", "ss", "sf", "fs")


@dataclass(frozen=True, order=True)
class Corner:
    process: str
    temp: float
    vdd: float

    @property
    def name(self) -> str:
        t = int(round(self.temp))
        tpart = f"n{abs(t):02d}" if t < 0 else f"{t:03d}"
        mv = int(round(self.vdd * 100))
        return f"{self.process}_{tpart}C_{mv // 100}v{mv % 100:02d}"


def parse_corner(name: str) -> Corner:
    """`tt_025C_1v80` -> Corner('tt', 25, 1.8); anything else is bad input."""
    m = CORNER_NAME.fullmatch(name or "")
    if not m:
        raise InputError(f"corner name {name!r} does not parse (expected e.g. tt_025C_1v80, ss_n40C_1v28)")
    proc, neg, temp, vi, vf = m.groups()
    t = -int(temp) if neg else int(temp)
    corner = Corner(proc, float(t), int(vi) + int(vf) / 100.0)
    if corner.name != name:
        raise InputError(f"corner name {name!r} does not parse: the kit writes it {corner.name}")
    return corner


@dataclass
class Kit:
    name: str
    root: Path

    @property
    def hd(self) -> Path:
        return self.root / "libs.ref" / LIBRARY

    @property
    def models(self) -> Path:
        return self.root / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def spinit(self) -> Path:
        return self.root / "libs.tech" / "combined" / "spinit"

    @property
    def netlist(self) -> Path:
        return self.hd / "spice" / f"{LIBRARY}.spice"

    @property
    def lef(self) -> Path:
        return self.hd / "lef" / f"{LIBRARY}.lef"

    def lib_path(self, corner: str) -> Path:
        return self.hd / "lib" / f"{PREFIX}{corner}.lib"


def open_kit(name: str = DEFAULT_KIT) -> Kit:
    root_env = os.environ.get("PDK_ROOT")
    if root_env is None:
        raise InputError("PDK_ROOT is not set; the kit is found through it")
    if not root_env.strip():
        raise InputError("PDK_ROOT is empty; the kit is found through it")
    root = Path(root_env) / name
    if not root.is_dir():
        raise InputError(f"kit {name!r} not found under $PDK_ROOT ({root_env})")
    kit = Kit(name, root)
    for need in (kit.models, kit.spinit, kit.netlist, kit.lef, kit.hd / "lib"):
        if not need.exists():
            raise InputError(f"kit {name!r} lacks {need.relative_to(root)} (under {root})")
    return kit


# ---------------------------------------------------------------- corners

def classify_lib_names(names: list[str]) -> tuple[dict[str, Corner], list[str]]:
    """Split a listing of the lib folder into corners (by strict name) and skipped names."""
    corners: dict[str, Corner] = {}
    skipped: list[str] = []
    for n in sorted(names):
        m = LIB_NAME.fullmatch(n)
        if not m:
            skipped.append(n)
            continue
        c = parse_corner(f"{m.group(1)}_{m.group(2)}C_{m.group(3)}v{m.group(4)}")
        corners[c.name] = c
    return corners, skipped


_HEAD_VOLT = re.compile(r"operating_conditions\s*\(\s*\"?([^\")]+)\"?\s*\)\s*\{(.*?)\}", re.S)


def read_header_text(path: Path, limit: int = 1 << 16) -> str:
    """The library's text before its first cell group (a few kB; never the whole file)."""
    with open(path, "r", errors="replace") as f:
        head = f.read(limit)
    m = re.search(r"^\s*cell\s*\(", head, re.M)
    if not m:
        raise InputError(f"{path.name}: no cell group within the first {limit} bytes; not a cell library")
    return head[: m.start()]


def header_conditions(head: str, where: str) -> tuple[str, float, float]:
    m = _HEAD_VOLT.search(head)
    if not m:
        raise InputError(f"{where}: header has no operating_conditions group")
    body = m.group(2)
    try:
        v = float(re.search(r"\bvoltage\s*:\s*([-0-9.eE+]+)", body).group(1))
        t = float(re.search(r"\btemperature\s*:\s*([-0-9.eE+]+)", body).group(1))
    except AttributeError:
        raise InputError(f"{where}: operating_conditions lacks voltage or temperature") from None
    return m.group(1), v, t


def list_corners(kit: Kit) -> tuple[dict[str, Corner], list[str]]:
    """Corners of the shipped hd Liberty, each cross-checked with its header (R5)."""
    names = [p.name for p in (kit.hd / "lib").iterdir()]
    corners, skipped = classify_lib_names(names)
    for cname, c in corners.items():
        path = kit.lib_path(cname)
        oc, v, t = header_conditions(read_header_text(path), path.name)
        if abs(v - c.vdd) > 1e-6 or abs(t - c.temp) > 1e-6:
            raise InputError(f"{path.name}: header says {v} V, {t} C; the name says {c.vdd} V, {c.temp} C")
    return corners, skipped


SUPPLY_RANGE = (1.28, 1.95)     # V, the shipped corners' supplies
TEMPERATURE_RANGE = (-40, 125)  # C, the device models' range, which the training grid spans


def check_corner(corner: Corner, shipped: dict[str, Corner]) -> Corner:
    """A shipped corner, or a point of a process section at a supply and temperature inside
    the box of direct runs; anything else is bad input."""
    if corner.name in shipped:
        return corner
    low, high = SUPPLY_RANGE
    if not low - 1e-9 <= corner.vdd <= high + 1e-9:
        raise InputError(f"corner {corner.name}: {corner.vdd:g} V lies outside {low:g} to {high:g} V")
    low, high = TEMPERATURE_RANGE
    if not low - 1e-9 <= corner.temp <= high + 1e-9:
        raise InputError(f"corner {corner.name}: {corner.temp:g} C lies outside {low:g} to {high:g} C, "
                         "the device models' range")
    return corner


# ---------------------------------------------------------------- netlist and area

def full_name(cell: str) -> str:
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def short_name(cell: str) -> str:
    return cell[len(PREFIX):] if cell.startswith(PREFIX) else cell


def subckt_text(kit: Kit, cell: str) -> str:
    """The cell's .subckt from the kit's hd SPICE, as it stands."""
    name = full_name(cell)
    text = kit.netlist.read_text()
    m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\s*$", text, re.M | re.S | re.I)
    if not m:
        raise InputError(f"unknown cell {short_name(cell)!r}: no subcircuit in the kit's hd SPICE")
    return m.group(0) + "\n"


@dataclass
class Subckt:
    name: str
    ports: list[str]
    devices: list[tuple[str, str, str, str, str, str]]   # (name, d, g, s, b, model)
    params: dict = field(default_factory=dict)            # name -> {w, l, ad, ...} in um under scale 1e-6

    @property
    def internal_nodes(self) -> list[str]:
        nodes: list[str] = []
        for _, d, g, s, b, _m in self.devices:
            for n in (d, g, s, b):
                if n not in self.ports and n not in nodes:
                    nodes.append(n)
        return nodes

    def labels(self) -> dict[str, str]:
        """Device name -> `pfet_01v8_hvt w=0.42`."""
        return {name: f"{model.replace('sky130_fd_pr__', '')} w={self.params[name]['w']:.3g}"
                for name, *_nodes, model in self.devices}


SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9,
                "t": 1e12}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", re.I)


def spice_number(text: str) -> float | None:
    """`650000u` (the kit's netlist) -> 0.65, `0.65` (Magic's) -> 0.65; None where it does not parse."""
    m = SPICE_NUMBER.fullmatch(text)
    if not m:
        return None
    return float(m.group(1)) * SPICE_SUFFIX.get((m.group(2) or "").lower(), 1.0)


def parse_subckt(text: str) -> Subckt:
    """The cell's ports and transistors; capacitor lines are read past."""
    lines = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith("*")]
    head = lines[0].split()
    if head[0].lower() != ".subckt":
        raise InputError("netlist does not start with .subckt")
    devices, params = [], {}
    for ln in lines[1:]:
        tok = ln.split()
        if tok[0].lower() == ".ends":
            break
        if tok[0][0].upper() == "C" and len(tok) == 4:
            continue
        if tok[0][0].upper() not in "XM" or len(tok) < 6:
            raise InputError(f"unparsed netlist line: {ln}")
        values = {}
        for kv in tok[6:]:
            k, eq, v = kv.partition("=")
            if not eq:
                raise InputError(f"unparsed netlist line: {ln}")
            values[k.lower()] = spice_number(v)
            if values[k.lower()] is None:
                raise InputError(f"unparsed device parameter {kv!r}: {ln}")
        if "w" not in values or "l" not in values:
            raise InputError(f"device without w or l: {ln}")
        devices.append((tok[0], tok[1], tok[2], tok[3], tok[4], tok[5]))
        params[tok[0]] = values
    return Subckt(head[1], head[2:], devices, params)


def cell_area(kit: Kit, cell: str) -> float:
    name = full_name(cell)
    text = kit.lef.read_text()
    m = re.search(rf"^MACRO {re.escape(name)}\s*$(.*?)^END {re.escape(name)}", text, re.M | re.S)
    if not m:
        raise InputError(f"unknown cell {short_name(cell)!r}: no MACRO in the kit's hd LEF")
    s = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", m.group(1), re.M)
    if not s:
        raise InputError(f"{name}: LEF MACRO has no SIZE")
    return round(float(s.group(1)) * float(s.group(2)), 6)


# ---------------------------------------------------------------- shipped Liberty

@dataclass
class ShippedLibrary:
    path: Path
    header: dict            # library-level simple attributes
    operating_conditions: dict
    cells: dict = field(default_factory=dict)   # short name -> liberty Group


def _group_span(text: str, start: int) -> int:
    """Index just past the brace that closes the group whose header starts at `start`."""
    try:
        return _group_end(text, start)
    except ValueError:
        raise InputError("Liberty text ends inside a group, string or comment") from None


def _group_end(text: str, start: int) -> int:
    i = text.index("{", start)
    depth = 0
    n = len(text)
    while i < n:
        ch = text[i]
        if ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return i + 1
        elif ch == "/" and text.startswith("/*", i):
            i = text.index("*/", i) + 1
        elif ch == '"':
            i = text.index('"', i + 1)
        i += 1
    raise InputError("unbalanced braces in Liberty text")


def read_shipped(path: Path, cells: list[str]) -> ShippedLibrary:
    """Parse the shipped library's header and the named cells, once (liberty-parser).

    Only the header and the requested cell groups are handed to the parser; the file is
    read once per call, and callers keep the result for the process.
    """
    from liberty.parser import parse_liberty

    if not path.exists():
        raise InputError(f"missing shipped Liberty {path.name}")
    text = path.read_text(errors="replace")
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise InputError(f"{path.name}: no cell group; not a cell library")
    parts = [text[: m.start()]]
    for c in cells:
        cm = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(full_name(c))}"?\s*\)', text, re.M)
        if not cm:
            raise InputError(f"unknown cell {short_name(c)!r}: not in {path.name}")
        parts.append(text[cm.start(): _group_span(text, cm.start())])
    parts.append("\n}\n")
    try:
        lib = parse_liberty("\n".join(parts))
    except Exception as exc:  # the parser's own exceptions vary by input
        raise InputError(f"{path.name} does not parse: {str(exc).splitlines()[0] if str(exc) else type(exc).__name__}") from None
    header = {a.name: a.value for a in lib.attributes}
    oc = {}
    for g in lib.get_groups("operating_conditions"):
        oc = {"name": str(g.args[0]).strip('"'), **{a.name: a.value for a in g.attributes}}
    out = ShippedLibrary(path, header, oc)
    for g in lib.get_groups("cell"):
        out.cells[short_name(str(g.args[0]).strip('"'))] = g
    return out
