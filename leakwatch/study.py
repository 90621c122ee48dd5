from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from . import cache, measure, results, spice
from .errors import InputError

# Each tolerance divided by ten, and Newton's iteration count raised, one at a time
VARIANTS = (("gmin / 10", "gmin", 0.1), ("abstol / 10", "abstol", 0.1), ("reltol / 10", "reltol", 0.1),
            ("vntol / 10", "vntol", 0.1), ("itl1 x 10", "itl1", 10.0))
MOVE_RELATIVE = 1e-3


def points() -> list[kitmod.Corner]:
    """Each section's point of least leakage (-40 C, 1.28 V) and its hot, high corner (100 C, 1.95 V)."""
    return [kitmod.Corner(section, temp, vdd) for section in kitmod.SECTIONS for temp, vdd in ((-40.0, 1.28), (100.0, 1.95))]


def varied(options: str, name: str, factor: float) -> str:
    """The options line with one value scaled; an option the line lacks is bad input."""
    m = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", options)
    if not m:
        raise InputError(f"options lack {name}")
    value = float(m.group(1)) * factor
    text = f"{int(round(value))}" if name == "itl1" else f"{value:.3g}"
    return options[:m.start(1)] + text + options[m.end(1):]


@dataclass
class Move:
    cell: str
    corner: str
    when: str
    pin: str                # "power" or a pg pin
    chosen: float
    varied: float
    allowed: float

    @property
    def ratio(self) -> float:
        """The move over what is allowed: above 1 is a miss."""
        return abs(self.varied - self.chosen) / self.allowed


def moves(cell: str, corner: str, when: str, chosen: measure.Measured, other: measure.Measured) -> list[Move]:
    """Power and each pg current of a state under varied options against the chosen ones, each
    allowed 0.1 % of the chosen value or the floor of the chosen state."""
    floor = measure.floor(chosen.currents)
    out = [Move(cell, corner, when, "power", chosen.power_w, other.power_w,
                max(MOVE_RELATIVE * abs(chosen.power_w), floor * chosen.vdd))]
    for pin in measure.PG_PINS:
        out.append(Move(cell, corner, when, pin, chosen.currents[pin], other.currents[pin],
                        max(MOVE_RELATIVE * abs(chosen.currents[pin]), floor)))
    return out


def worst(found: list[Move]) -> Move | None:
    """The move of greatest ratio; a tie goes to the first in (cell, corner, when, pin) order."""
    best = None
    for m in sorted(found, key=lambda m: (m.cell, m.corner, m.when, m.pin)):
        if best is None or m.ratio > best.ratio:
            best = m
    return best


@dataclass
class Row:
    variant: str
    corner: str
    states: int
    failed: list            # failure messages of the states that failed under these options
    moved: list             # Move beyond its allowance
    top: Move | None


def run(setups: list[spice.CellSetup], build: Path, jobs: int | None, options: str) -> list[Row]:
    """Every state of `setups` at each study point with the chosen options, then under each
    variant, every run kept in the cache of `build`."""
    pool = spice.Pool(build, workers=jobs)
    store = cache.Cache(build / "cache")
    corners = points()
    chosen = results.characterize(pool, setups, corners, options=options, store=store)
    rows = [_row("as chosen", corners, chosen, None)]
    for label, name, factor in VARIANTS:
        other = results.characterize(pool, setups, corners, options=varied(options, name, factor), store=store)
        rows.append(_row(label, corners, other, chosen))
    return rows


def _row_for(label: str, corner: kitmod.Corner, runs: dict, chosen: dict | None) -> Row:
    states, failed, found = 0, [], []
    for (cell, name), cell_run in runs.items():
        if name != corner.name:
            continue
        states += len(cell_run.reachable)
        failed += list(cell_run.failures.values())
        if chosen is None:
            continue
        base = chosen[(cell, name)]
        for s in cell_run.reachable:
            if s.id in cell_run.measured and s.id in base.measured:
                found += moves(cell, name, s.when, base.measured[s.id], cell_run.measured[s.id])
    return Row(label, corner.name, states, failed, [m for m in found if m.ratio > 1], worst(found))


def _row(label: str, corners: list, runs: dict, chosen: dict | None) -> list[Row]:
    return [_row_for(label, c, runs, chosen) for c in corners]


def report(rows: list[list[Row]], command: str, options: str) -> str:
    lines = ["# Options study", "", f"Made by `{command}`, with the options `{options}`.", "",
             "Every reachable state of the eight cells at each process section's point of least leakage "
             "(-40 C, 1.28 V) and at 100 C, 1.95 V, first with the chosen options and then with one option "
             "changed at a time. A state moves when its power or a pg current differs from the chosen run by "
             "more than 0.1 % or the floor of the chosen state (the larger of 1e-3 of its largest pg current "
             "and 1e-15 A). A failure is a state that the checks of every run refuse: not reached, not "
             "settled, Kirchhoff's law over the pg pins and the inputs, or the gmin bound.", "",
             "| options | corner | states | failed | moved | largest move, share of allowed |",
             "|---|---|---|---|---|---|"]
    for group in rows:
        for r in group:
            top = "" if r.top is None else (f"{r.top.ratio:.3g} ({r.top.cell} `{r.top.when}` {r.top.pin})")
            lines.append(f"| {r.variant} | {r.corner} | {r.states} | {len(r.failed)} | {len(r.moved)} | {top} |")
    failures = [f for group in rows for r in group for f in r.failed]
    moved = [m for group in rows for r in group for m in r.moved]
    if failures:
        lines += ["", "Failures:", ""] + [f"- {f}" for f in sorted(set(failures))]
    if moved:
        lines += ["", "Moves beyond the allowance:", ""]
        for group in rows:
            for r in group:
                lines += [f"- {r.variant}: {m.cell} `{m.when}` at {m.corner}, {m.pin}: {m.chosen:.6g} against "
                          f"{m.varied:.6g}, {m.ratio:.3g} times the allowed" for m in r.moved]
    return "\n".join(lines) + "\n"
