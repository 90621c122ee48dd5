from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import cache, cellmodel, compare, liberty, probability, results, spice
from . import states as statesmod
from .errors import InputError

BUILT_CELLS = ("dfbbp_1", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "sdlclkp_1", "dfrtp_4", "inv_1", "nand2_1")
REFERENCE = "tt_025C_1v80"              # where the kit median is taken (architecture §9.1)
CHARACTERISED = "characterised"
RELEASED = "released"


def lib_name(corner: str) -> str:
    return f"leakwatch_sky130_fd_sc_hd__{corner}.lib"


def table_path(build: Path, corner: str, cell: str) -> Path:
    return build / "results" / corner / f"{cell}.csv"


def built_cells(asked: list[str] | None) -> list[str]:
    """The cells asked for, each a built one; every built cell if none is asked for."""
    cells = list(dict.fromkeys(asked or BUILT_CELLS))
    for c in cells:
        if c not in BUILT_CELLS:
            raise InputError(f"unknown cell {c!r}: the cells built are {', '.join(BUILT_CELLS)}")
    return cells


def asked_corners(kit: kitmod.Kit, names: list[str] | None) -> tuple[list[kitmod.Corner], dict, list[str]]:
    """The corners asked for, each checked (every shipped corner where none is asked for), the
    shipped corners, and the lib folder's names skipped as no corner."""
    shipped, skipped = kitmod.list_corners(kit)
    if not names:
        return sorted(shipped.values(), key=lambda c: c.name), shipped, skipped
    return list(dict.fromkeys(kitmod.check_corner(kitmod.parse_corner(n), shipped) for n in names)), shipped, skipped


@dataclass
class Library:
    """What every run over the configuration's cells shares: the kit, the function models read
    from the kit's tt file, each cell's extracted netlist, the options and the stamps that make
    a state table current."""
    kit: kitmod.Kit
    shipped_ref: kitmod.ShippedLibrary
    models: dict
    setups: dict
    options: str
    reachable: dict
    shared: dict = field(default_factory=dict)      # section -> results.simulator, hashed once a run

    def stamps(self, corners: list[kitmod.Corner], probabilities: dict) -> dict:
        """{(cell, section): stamp} for the sections of `corners`."""
        out = {}
        for section in dict.fromkeys(c.process for c in corners):
            if section not in self.shared:
                self.shared[section] = results.simulator(self.kit.models, section, self.kit.spinit)
            shared = self.shared[section]
            for cell in BUILT_CELLS:
                out[(cell, section)] = results.stamp(self.setups[cell], self.options, shared, probabilities.get(cell))
        return out


def open_library(kit: kitmod.Kit, build: Path) -> Library:
    """Every cell of the configuration extracted, so that each table's netlist can be told
    current, whichever cells a run simulates."""
    shipped_ref = kitmod.read_shipped(kit.lib_path(REFERENCE), list(BUILT_CELLS))
    models = {c: cellmodel.build(c, shipped_ref.cells[c]) for c in BUILT_CELLS}
    setups = {s.cell: s for s in spice.setup_cells(kit, [models[c] for c in BUILT_CELLS], build)}
    reachable = {c: statesmod.enumerate_states(models[c])[0] for c in BUILT_CELLS}
    return Library(kit, shipped_ref, models, setups, spice.options_text(), reachable)


# ---------------------------------------------------------------- simulate

def simulate(lib: Library, cells: list[str], corners: list[kitmod.Corner], probabilities: dict, build: Path,
             jobs: int | None, read_cache: bool) -> None:
    """Every reachable state of `cells` at `corners`, each state table written with its stamp;
    each failed state printed."""
    now = lib.stamps(corners, probabilities)
    pool = spice.Pool(build, workers=jobs)
    store = cache.Cache(build / "cache", read=read_cache)
    runs = results.characterize(pool, [lib.setups[c] for c in cells], corners, options=lib.options, store=store)
    for c in corners:
        for cell in cells:
            results.write_table(runs[(cell, c.name)], table_path(build, c.name, cell),
                                lib.setups[cell].subckt.labels(), now[(cell, c.process)])
            for why in runs[(cell, c.name)].failures.values():
                print(f"failed: {why}")


# ---------------------------------------------------------------- write

def write(lib: Library, corners: list[kitmod.Corner], shipped: dict, limit: float, build: Path, out: Path,
          command: str, asked: list[str]) -> tuple[dict[str, list[str]], list[str]]:
    """Both files of each corner from the state tables of every cell of the configuration, and
    only where each is present and current. Returns {asked cell: [where it was not written]} and
    the corners whose files were not written."""
    ref = kitmod.parse_corner(REFERENCE)
    need = list(dict.fromkeys([ref] + corners))
    now = lib.stamps(need, {})
    tables, unusable = {}, {}
    for c in need:
        for cell in BUILT_CELLS:
            path = table_path(build, c.name, cell)
            if not path.exists():
                unusable[(cell, c.name)] = "missing"
                continue
            table = results.read_table(path)
            stale = table.stale(now[(cell, c.process)])
            if stale:
                unusable[(cell, c.name)] = "stale (" + ", ".join(stale) + ")"
            else:
                tables[(cell, c.name)] = table

    held = released_rule(lib, tables, unusable, limit)
    unwritten: dict[str, list[str]] = {}
    skipped = []
    for c in corners:
        lacking = [f"{cell} at {name} {why}" for (cell, name), why in unusable.items() if name in (c.name, ref.name)]
        if lacking:
            print(f"not written: both files at {c.name}; state tables not present and current: {'; '.join(lacking)}")
            skipped.append(c.name)
            for cell in asked:
                unwritten.setdefault(cell, []).append(f"{c.name} (tables of other cells missing or stale)")
            continue
        shipped_lib = (kitmod.read_shipped(lib.kit.lib_path(c.name), [])
                       if c.name in shipped and c.name != REFERENCE else lib.shipped_ref)
        header = liberty.header_from_shipped(shipped_lib, c)
        good, notes = [], made_from_notes({cell: now[(cell, c.process)] for cell in BUILT_CELLS}, c.process,
                                          cache.ngspice_version())
        for cell in BUILT_CELLS:
            table = tables[(cell, c.name)]
            measured, failures = table.values(lib.reachable[cell])
            if failures:
                first = next(iter(failures.values()))
                notes.append(f"left out: {kitmod.full_name(cell)}: {len(failures)} state(s) failed; first: {first}")
                if cell in asked:
                    unwritten.setdefault(cell, []).append(f"{c.name} ({len(failures)} state(s) failed)")
                continue
            given = table.probabilities
            weights = probability.weights(lib.models[cell], lib.reachable[cell], given)
            states = [liberty.WrittenState(s.when, *measured[s.id]) for s in lib.reachable[cell]]
            clp = sum(weights[s.id] * measured[s.id][0] for s in lib.reachable[cell])
            good.append(liberty.WrittenCell(kitmod.full_name(cell), kitmod.cell_area(lib.kit, cell),
                                            lib.shipped_ref.cells[cell], states, clp, probabilities=given))
        released = [wc for wc in good if kitmod.short_name(wc.name) not in held]
        held_notes = [f"left out: {kitmod.full_name(cell)}: {why}" for cell, why in held.items()]
        for kind, cells_in, file_notes in (
                (CHARACTERISED, good, notes + ["Characterised, not released: it also holds the cells that the "
                                                "released file leaves out for their kit median."]),
                (RELEASED, released, notes + held_notes)):
            path = out / kind / lib_name(c.name)
            liberty.write_library(path, header, cells_in, command, file_notes)
            print(f"wrote {path} ({len(cells_in)} cells)")
            for note in file_notes:
                if note.startswith("left out"):
                    print(f"  {note}")
    return unwritten, skipped


def released_rule(lib: Library, tables: dict, unusable: dict, limit: float) -> dict[str, str]:
    """{cell: why} of each cell of the six that leaves the released file of every corner: a kit
    median at tt over the limit, or a failed state there, since the same models serve every
    corner."""
    held: dict[str, str] = {}
    for cell in BUILT_CELLS:
        if (cell, REFERENCE) in unusable:
            continue
        measured, failures = tables[(cell, REFERENCE)].values(lib.reachable[cell])
        if failures:
            if cell in compare.UC1_CELLS:
                held[cell] = f"no kit median: {len(failures)} state(s) failed at {REFERENCE}"
            continue
        cm = compare.kit_median(lib.models[cell], lib.reachable[cell], {sid: v[0] for sid, v in measured.items()},
                                lib.shipped_ref.cells[cell], lib.shipped_ref.header["leakage_power_unit"])
        print(f"{cell}_median_pct = {cm.median_pct:.3f}")
        if compare.misses_kit_median(cell, cm.median_pct, limit):
            held[cell] = f"kit median {cm.median_pct:.1f} % at {REFERENCE} exceeds {limit:g} %"
    return held


def made_from_notes(now: dict, section: str, version: str) -> list[str]:
    """The header lines that say what every state table of the file was made from."""
    first = next(iter(now.values()))
    return [f"Made from state tables whose stamps read: models_sha256 {first['models_sha256']} (the {section} section "
            "of libs.tech/combined/sky130.lib.spice and every file it reads),",
            f"spinit_sha256 {first['spinit_sha256']}, ngspice_sha256 {first['ngspice_sha256']} "
            f"({version.splitlines()[0].strip('* ')}),",
            f"options {first['options']}, measurement_digest {first['measurement_digest']},",
            "netlist_sha256 " + ", ".join(f"{cell} {stamp['netlist_sha256'][:16]}" for cell, stamp in now.items()) + "."]
