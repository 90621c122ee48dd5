from __future__ import annotations

import re
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from . import measure, results, sequences, spice, states
from .errors import CouldNotRun

BENCH_CORNERS = ("tt_025C_1v80", "ss_n40C_1v28")


@dataclass
class CellFigures:
    cell: str
    corner: str
    states: int
    second_holds: int
    failed: int
    loop_cpu_s: float
    op_cpu_s: float
    loads: int              # ngspice sessions, each loading the models once
    model_load_s: float
    fresh_cpu_s: list       # one fresh ngspice process per state, for the sampled states
    ngspice_peak_kib: int
    worker_peak_kib: int

    @property
    def cpu_s(self) -> float:
        return self.loop_cpu_s + self.op_cpu_s

    @property
    def states_per_core_second(self) -> float:
        return self.states / self.cpu_s

    @property
    def loop_per_state_s(self) -> float:
        return self.loop_cpu_s / self.states

    @property
    def fresh_per_state_s(self) -> float:
        return sum(self.fresh_cpu_s) / len(self.fresh_cpu_s)


def _usage(pool: spice.Pool, kind: str) -> list[dict]:
    return [u for s, u in pool.usage if s.kind == kind]


LOAD_REPEATS = 3


def empty_deck(deck: str) -> str:
    """A loop deck with its blocks taken out: the models and the netlist load, nothing runs."""
    empty = re.sub(r"^\* BLOCK .*?^delete all\n", "", deck, flags=re.S | re.M)
    if empty == deck or re.search(r"^(tran|op)\b", empty, re.M):
        raise CouldNotRun("the loop deck's blocks could not be taken out for the model-load session")
    return empty


def model_load(pool: spice.Pool, setup: spice.CellSetup, block: spice.Block, options: str,
               models: Path | None = None) -> float:
    """CPU seconds of a loop session that loads the models and the netlist and simulates
    nothing: the median of three. `models` names a library other than the section's copy."""
    empty = empty_deck(spice.loop_deck(setup, block.corner.process, [block], options, models=models))
    start = len(pool.usage)
    outs = pool.run([spice.Session(setup.cell, block.corner.process, "STATE", empty, setup.spinit, [])
                     for _ in range(LOAD_REPEATS)])
    if not all(out.ended for out in outs):
        raise CouldNotRun(f"a model-load session of {setup.cell} ({block.corner.process}) did not end")
    return statistics.median(u["cpu_s"] for _s, u in pool.usage[start:])


def fresh(pool: spice.Pool, setup: spice.CellSetup, blocks: list, options: str) -> list[float]:
    """CPU seconds of one fresh ngspice process per state, each a loop deck of that state alone."""
    start = len(pool.usage)
    outs = pool.run([spice.Session(setup.cell, b.corner.process, "STATE",
                                   spice.loop_deck(setup, b.corner.process, [b], options), setup.spinit, [b.tag])
                     for b in blocks])
    for b, out in zip(blocks, outs):
        if not out.ended or ("STATE", b.tag) not in out.lines:
            raise CouldNotRun(f"the fresh session of {setup.cell} {b.state.when} at {b.corner.name} printed no result")
    return [u["cpu_s"] for _s, u in pool.usage[start:]]


def measure_cell(setup: spice.CellSetup, corner: kitmod.Corner, build: Path, workers: int, sample: int,
                 options: str) -> CellFigures:
    """Characterise one cell at one corner with no cache, then the model load and a sample of
    states in fresh processes, each on the pool's workers."""
    pool = spice.Pool(build, workers=workers, progress=False)
    runs = results.characterize(pool, [setup], [corner], options=options, store=None)
    run = runs[(setup.cell, corner.name)]
    loops, ops = _usage(pool, "STATE"), _usage(pool, "OP")
    reachable = states.enumerate_states(setup.model)[0]
    first = spice.Block(corner, reachable[0], sequences.plan(setup.model, reachable[0]), measure.HOLDS[0])
    load = model_load(pool, setup, first, options)
    picked = reachable[:: max(1, len(reachable) // sample)][:sample]
    blocks = [spice.Block(corner, s, sequences.plan(setup.model, s), measure.HOLDS[0]) for s in picked]
    fresh_cpu = fresh(pool, setup, blocks, options)
    return CellFigures(
        setup.cell, corner.name, len(reachable),
        sum(1 for m in run.measured.values() if m.hold > measure.HOLDS[0]), len(run.failures),
        sum(u["cpu_s"] for u in loops), sum(u["cpu_s"] for u in ops), len(loops) + len(ops), load, fresh_cpu,
        max(u["ngspice_peak_kib"] for _s, u in pool.usage), max(u["worker_peak_kib"] for _s, u in pool.usage))


# The library runs that the budgets name, each into the build folder of the run before it
# unless it starts empty: (label, corners, empty build folder, budget in wall seconds)
LIBRARY_RUNS = (("tt library of eight cells, empty cache", ["tt_025C_1v80"], True, 30.0),
                ("ss_n40C_1v28, the tt tables cached", ["ss_n40C_1v28"], False, 60.0),
                ("all 16 shipped corners, empty cache", [], True, 600.0),
                ("all 16 shipped corners again, cache full", [], False, None))


@dataclass
class LibraryRun:
    label: str
    wall_s: float
    budget_s: float | None
    peak_kib: int           # the largest process of the run: the command, a worker or an ngspice
    status: int


def timed_library_runs(build: Path, jobs: int) -> list[LibraryRun]:
    """Wall seconds of `leakwatch characterize` for each of LIBRARY_RUNS. Exit 1 (a cell left out
    of a corner's files) is a result; any other exit stops the bench."""
    out = []
    folder = None
    for k, (label, corners, empty, budget) in enumerate(LIBRARY_RUNS):
        if empty or folder is None:
            folder = build / f"library-{k}"
        argv = [sys.executable, "-m", "leakwatch", "characterize", "--jobs", str(jobs), "--build", str(folder),
                "--out", str(folder / "lib")]
        for c in corners:
            argv += ["--corner", c]
        start = time.perf_counter()
        proc = subprocess.run(argv, cwd=spice.ROOT, capture_output=True, text=True, check=False)
        wall = time.perf_counter() - start
        if proc.returncode not in (0, 1):
            last = (proc.stderr.strip().splitlines() or proc.stdout.strip().splitlines() or ["no output"])[-1]
            raise CouldNotRun(f"leakwatch characterize in the bench exited {proc.returncode}: {last}")
        peak = resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss
        out.append(LibraryRun(label, wall, budget, peak, proc.returncode))
    return out


def report(figures: list[CellFigures], extraction_s: float, loads: tuple[float, float], runs: list[LibraryRun],
           workers: int, sample: int, command: str) -> str:
    lines = ["# leakwatch bench", "", f"Made by `{command}`, with {workers} worker(s). CPU seconds are those of the "
             "ngspice processes, from the operating system's own count.", "",
             "## Library runs", "",
             "`leakwatch characterize` in a process of its own, with the same workers.", "",
             "| run | wall s | budget s | within | exit |", "|---|---|---|---|---|"]
    for r in runs:
        budget = "" if r.budget_s is None else f"{r.budget_s:.0f}"
        within = "" if r.budget_s is None else ("yes" if r.wall_s <= r.budget_s else "no")
        lines.append(f"| {r.label} | {r.wall_s:.1f} | {budget} | {within} | {r.status} |")
    peak = max(r.peak_kib for r in runs) / 1024
    lines += ["", f"The largest process of these runs peaked at {peak:.0f} MiB resident (budget 1024 MiB a worker). "
              "Exit 1 means that a cell failed a check at some corner and was left out of that corner's files.", "",
              "## Model load", "",
              f"A loop session that loads the models and one cell and simulates nothing, median of "
              f"{LOAD_REPEATS}: {loads[0]:.3g} s of one core with the section's copy, {loads[1]:.3g} s with the "
              "kit's whole library.", "",
              "## Cells, with no cache entry read or written", "",
              "| cell | corner | states | 100 s holds | failed | states per core-second | s per state | model load s "
              "| loop s per state | fresh process s per state | fresh over loop | ngspice peak MiB |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for f in figures:
        lines.append(f"| {f.cell} | {f.corner} | {f.states} | {f.second_holds} | {f.failed} | "
                     f"{f.states_per_core_second:.3g} | {1 / f.states_per_core_second:.3g} | {f.model_load_s:.3g} | "
                     f"{f.loop_per_state_s:.3g} | {f.fresh_per_state_s:.3g} | "
                     f"{f.fresh_per_state_s / f.loop_per_state_s:.3g} | {f.ngspice_peak_kib / 1024:.0f} |")
    worker = max(f.worker_peak_kib for f in figures) / 1024
    lines += ["", "- states per core-second: the states of the cell at that corner over the CPU seconds of its loop "
              "and op sessions (the second hold included); s per state is its inverse.",
              "- loop s per state: the loop sessions' CPU seconds, their model load included, over the states.",
              f"- fresh process s per state: one ngspice process per state (a loop deck of that state alone), "
              f"over {sample} states of each cell spread over its list; fresh over loop is its ratio to the loop's "
              "figure.",
              f"- extraction of the built cells, one Magic run: {extraction_s:.2f} s of wall time.",
              f"- peak resident size of a worker's Python process: {worker:.0f} MiB; of its ngspice processes: "
              f"{max(f.ngspice_peak_kib for f in figures) / 1024:.0f} MiB."]
    return "\n".join(lines) + "\n"


def bench(kit: kitmod.Kit, setups_of, cells: list[str], corners: list[kitmod.Corner], workers: int, sample: int,
          report_path: Path, command: str) -> list[CellFigures]:
    options = spice.options_text()
    with tempfile.TemporaryDirectory(prefix="leakwatch_bench_") as tmp:
        build = Path(tmp)
        start = time.perf_counter()
        setups = setups_of(build)
        extraction_s = time.perf_counter() - start
        runs = timed_library_runs(build, workers)
        figures = [measure_cell(setups[c], corner, build, workers, sample, options) for c in cells for corner in corners]
        pool = spice.Pool(build, workers=workers, progress=False)
        setup = next(iter(setups.values()))
        state = states.enumerate_states(setup.model)[0][0]
        first = spice.Block(corners[0], state, sequences.plan(setup.model, state), measure.HOLDS[0])
        loads = (model_load(pool, setup, first, options), model_load(pool, setup, first, options, models=kit.models))
    report_path.parent.mkdir(parents=True, exist_ok=True)
    report_path.write_text(report(figures, extraction_s, loads, runs, workers, sample, command))
    return figures
