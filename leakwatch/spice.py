from __future__ import annotations

import concurrent.futures as cf
import ctypes
import multiprocessing as mp
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import kit as kitmod
from . import extract, measure, sections, sequences
from .cellmodel import CellModel
from .errors import CouldNotRun, InputError
from .states import State

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "decks"
OPTIONS_FILE = DECKS / "options.txt"
MAX_BLOCKS = 120            # states a session
MAX_POINTS = 20000          # time points a state's transient
PG_SOURCES = ("vpwr", "vpb", "vnb", "vgnd")
HOLD_SAMPLES = 50           # linearized hold: sample 5 is t_hold/10, sample 50 is t_hold


def options_text() -> str:
    """The one options line that every deck and the signoff configuration use."""
    lines = [ln.strip() for ln in OPTIONS_FILE.read_text().splitlines()
             if ln.strip() and not ln.strip().startswith("*")]
    if len(lines) != 1:
        raise InputError(f"{OPTIONS_FILE.name} must hold one line of options")
    return lines[0]


def option_value(name: str, options: str | None = None) -> float:
    m = re.search(rf"\b{name}\s*=\s*([0-9.eE+-]+)", options or options_text())
    if not m:
        raise InputError(f"options lack {name}")
    return float(m.group(1))


def render(template: str, values: dict) -> str:
    def sub(m):
        key = m.group(1)
        if key not in values:
            raise KeyError(f"template key {key} has no value")
        return str(values[key])
    return re.sub(r"\{\{(\w+)\}\}", sub, template)


def num(x: float) -> str:
    return f"{x:.6g}"


# ---------------------------------------------------------------- cells and blocks

@dataclass
class CellSetup:
    """What every deck of one cell shares: its function model, netlist and node list, and the
    model library whose sections its decks load from copies under `build`."""
    model: CellModel
    netlist: Path
    subckt: kitmod.Subckt
    library: Path
    spinit: Path
    build: Path

    def section_models(self, section: str) -> Path:
        return sections.section_copy(self.library, section, self.build)

    @property
    def cell(self) -> str:
        return self.model.name

    @property
    def outputs(self) -> list[str]:
        return [p.name.lower() for p in self.model.outputs]

    @property
    def inner(self) -> list[str]:
        """Internal nodes of the subcircuit, by their netlist names."""
        return [n.lower() for n in self.subckt.internal_nodes]

    @property
    def ports(self) -> list[str]:
        return [p.lower() for p in self.subckt.ports]


def setup_cells(kit: kitmod.Kit, models: list[CellModel], build: Path) -> list[CellSetup]:
    """Extract every cell's layout in one Magic run into build/netlists/, checked against the
    kit's netlist, and read each back."""
    netlists = extract.extract_cells(kit, [m.name for m in models], build.resolve() / "netlists")
    setups = []
    for model in models:
        netlist = netlists[kitmod.short_name(model.name)]
        sub = kitmod.parse_subckt(netlist.read_text())
        missing = [p for p in model.inputs + [p.name for p in model.outputs] if p.upper() not in
                   {q.upper() for q in sub.ports}]
        if missing:
            raise InputError(f"{model.name}: netlist has no port for {', '.join(missing)}")
        setups.append(CellSetup(model, netlist, sub, kit.models, kit.spinit, build.resolve()))
    return setups


def setup_cell(kit: kitmod.Kit, model: CellModel, build: Path) -> CellSetup:
    return setup_cells(kit, [model], build)[0]


@dataclass(frozen=True)
class Block:
    """One (corner, state) of a loop session."""
    corner: kitmod.Corner
    state: State
    plan: sequences.Plan
    hold: float

    @property
    def tag(self) -> str:
        return f"{self.corner.name}.{self.state.id}"


def device_path(name: str, model: str, instance: str) -> str:
    """ngspice's path of a kit device: each X line of the cell wraps one M of the model."""
    return f"@m.{instance}.{name.lower()}.m{model.lower()}"


def _pwl(points) -> str:
    return "[ " + " ".join(f"{num(t)} {num(v)}" for t, v in points) + " ]"


def _grab(name: str, expr: str) -> list[str]:
    return [f"let x = {expr}", f"set f_{name} = $&x"]


def loop_deck(setup: CellSetup, section: str, blocks: list[Block], options: str, models: Path | None = None) -> str:
    """The loop session of `blocks`, loading the section's copy of the model library, or the
    file `models` names."""
    pins = setup.model.inputs
    nodes = [n if n in setup.outputs else f"xdut.{n}" for n in loop_nodes(setup)]
    block_tpl = (DECKS / "state_block.sp").read_text()
    frags = []
    for b in blocks:
        if b.corner.process != section:
            raise ValueError(f"block {b.tag} is not of section {section}")
        alters = [f"alter @v{pin.lower()}[pwl] = {_pwl(sequences.pwl_points(b.plan, i, b.corner.vdd))}"
                  for i, pin in enumerate(pins)]
        lets, fields = [], []
        last = HOLD_SAMPLES
        early = HOLD_SAMPLES // 10
        lets += _grab("t_early", f"time[{early}]") + _grab("t_end", f"time[{last}]")
        fields += ["t_early=$f_t_early", "t_end=$f_t_end"]
        for src in PG_SOURCES:
            # signed into the cell: ngspice's i(V) flows into the source's + node
            lets += _grab(f"i_{src}", f"-i({src})[{last}]")
            lets += _grab(f"di_{src}", f"-i({src})[{last}] + i({src})[{early}]")
            fields += [f"i_{src}=$f_i_{src}", f"di_{src}=$f_di_{src}"]
        for pin in pins:
            lets += _grab(f"iin_{pin.lower()}", f"-i(v{pin.lower()})[{last}]")
            fields.append(f"iin_{pin.lower()}=$f_iin_{pin.lower()}")
        for k, n in enumerate(nodes):
            lets += _grab(f"v{k}", f"v({n})[{last}]")
            fields.append(f"v{k}=$f_v{k}")
        frags.append(render(block_tpl, {
            "tag": b.tag, "when": b.state.when, "cell": setup.cell, "corner": b.corner.name,
            "state": b.state.id, "temp": num(b.corner.temp), "vdd": num(b.corner.vdd),
            "alter_inputs": "\n".join(alters), "tstep": num(b.hold / HOLD_SAMPLES), "max_points": MAX_POINTS,
            "hold": num(b.hold), "lets": "\n".join(lets), "fields": " ".join(fields)}))
    sources = [f"V{pin.lower()} {pin.lower()} 0 PWL(0 0 {num(sequences.STEP_S)} 0)" for pin in pins]
    return render((DECKS / "state_loop.sp").read_text(), {
        "cell": setup.cell, "section": section, "models": models or setup.section_models(section),
        "netlist": setup.netlist, "options": options, "vdd": num(blocks[0].corner.vdd),
        "input_sources": "\n".join(sources),
        "dut_ports": " ".join(setup.ports), "subckt": setup.subckt.name,
        "ics": " ".join(f"v({n})=0" for n in nodes), "blocks": "\n".join(frags)})


def loop_nodes(setup: CellSetup) -> list[str]:
    """Node names in the order of a STATE line's v<k> fields."""
    return setup.outputs + setup.inner


@dataclass(frozen=True)
class Seed:
    """One corner of an op deck: the state's node voltages at the end of that corner's
    transient, as shares of the supply."""
    corner: kitmod.Corner
    shares: dict            # node name (loop_nodes) -> V / VDD


def op_deck(setup: CellSetup, section: str, state: State, seeds: list[Seed], options: str) -> str:
    """One instance of one state, solved at each seed's corner twice: at the options'
    tolerances (OP lines, with the device breakdown) and with reltol and vntol tightened (TIGHT
    lines). Each corner moves the supply and the seed by alterparam and reset, so every point
    is solved as in a fresh deck, whatever other corners the deck holds."""
    names = loop_nodes(setup)
    net = {p: p for p in setup.ports}
    inputs = dict(state.inputs)
    first = seeds[0]
    inst = [f"* {state.id}: {state.when}", f".param vdd={num(first.corner.vdd)}"]
    inst += [f".param seed{k}={first.shares[n]:.9g}" for k, n in enumerate(names)]
    for src in PG_SOURCES:
        inst.append(f"V{src} {src} 0 " + ("{vdd}" if src in ("vpwr", "vpb") else "0"))
    for pin in setup.model.inputs:
        inst.append(f"V{pin.lower()} {pin.lower()} 0 " + ("{vdd}" if inputs[pin] else "0"))
    inst.append(f"Xdut {' '.join(net[p] for p in setup.ports)} {setup.subckt.name}")
    inst.append(".nodeset " + " ".join(f"v({net[n] if n in net else 'xdut.' + n})={{seed{k}*vdd}}"
                                       for k, n in enumerate(names)))

    base, fields = [], []
    for src in PG_SOURCES:
        base += _grab(f"i_{src}", f"-i(v{src})")
        fields.append(f"i_{src}=$f_i_{src}")
    for pin in setup.model.inputs:
        base += _grab(f"iin_{pin.lower()}", f"-i(v{pin.lower()})")
        fields.append(f"iin_{pin.lower()}=$f_iin_{pin.lower()}")
    for j, out in enumerate(setup.outputs):
        base += _grab(f"o{j}", f"v({out})")
        fields.append(f"o{j}=$f_o{j}")
    tight_fields = list(fields)
    breakdown = []
    for j, (name, _d, _g, _s, _b, model) in enumerate(setup.subckt.devices):
        for p in measure.DEVICE_PARAMS:
            breakdown += _grab(f"d{j}_{p}", f"{device_path(name, model, 'xdut')}[{p}]")
            fields.append(f"d{j}_{p}=$f_d{j}_{p}")

    reltol, vntol = option_value("reltol", options), option_value("vntol", options)
    tighter = measure.THRESHOLDS["tightening"]
    point_tpl = (DECKS / "op_point.sp").read_text()
    points = []
    for seed in seeds:
        c = seed.corner
        if c.process != section:
            raise ValueError(f"corner {c.name} is not of section {section}")
        # The first point is the deck as loaded; every other moves supply and seed, and
        # reset then reloads the circuit with them.
        moves = []
        if seed is not first:
            moves = [f"alterparam vdd={num(c.vdd)}"] + \
                [f"alterparam seed{k}={seed.shares[n]:.9g}" for k, n in enumerate(names)] + ["reset"]
        points.append(render(point_tpl, {
            "corner": c.name, "moves": "\n".join(moves), "temp": num(c.temp),
            "reltol": num(reltol), "vntol": num(vntol),
            "reltol_tight": num(reltol / tighter), "vntol_tight": num(vntol / tighter),
            "lets": "\n".join(base + breakdown + [f"echo OP {setup.cell} {c.name} {state.id} " + " ".join(fields)]),
            "lets_tight": "\n".join(base + [f"echo TIGHT {setup.cell} {c.name} {state.id} " + " ".join(tight_fields)])}))
    return render((DECKS / "op_check.sp").read_text(), {
        "cell": setup.cell, "section": section, "models": setup.section_models(section), "netlist": setup.netlist,
        "options": options, "instance": "\n".join(inst), "points": "\n".join(points)})


# ---------------------------------------------------------------- output

@dataclass
class SessionOutput:
    lines: dict             # (kind, "<corner>.<state>") -> the fields of its result line
    errors: dict            # block marker (None outside every block) -> ngspice error lines
    notes: dict             # block marker -> ngspice's notes of a fallback from Newton
    ended: bool


_ERR = re.compile(r"(error|timestep too small|singular matrix|aborted|no convergence|not available|"
                  r"condition met|simulation interrupted)", re.I)


def parse_output(text: str, cell: str, kinds: tuple[str, ...]) -> SessionOutput:
    """Split a session's output at its BEGIN markers. `kinds` are the result lines it prints:
    STATE for the loop deck, OP and TIGHT for the op deck, whose blocks hold one line per
    instance. A result line counts only once the next marker follows it, so a session killed
    inside a line leaves nothing half read. The lines of a block that printed an error are not
    read: the error is that block's result."""
    out = SessionOutput({}, {}, {}, False)
    current = None
    held: list[str] = []

    def commit():
        if current in out.errors:
            held.clear()
            return
        for line in held:
            kind = line.split(None, 1)[0]
            f = measure.parse_line(line, kind, cell)
            key = (kind, f"{f['corner']}.{f['state']}")
            if key in out.lines:
                raise InputError(f"unparsed ngspice output: {kind} line for {key[1]} twice")
            out.lines[key] = f
        held.clear()

    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("BEGIN ") or line == "END":
            commit()
            if line == "END":
                out.ended = True
                current = None
            else:
                current = line.split(None, 1)[1]
            continue
        if line.partition(" ")[0] in kinds:
            if current is None:
                raise InputError(f"unparsed ngspice output: result line outside a block: {line[:80]}")
            held.append(line)
            continue
        if measure.FALLBACK_NOTE.search(line):
            out.notes.setdefault(current, []).append(line)
        elif _ERR.search(line):
            out.errors.setdefault(current, []).append(line)
    return out


# ---------------------------------------------------------------- sessions

_WORKER_DIR: Path | None = None
PR_SET_PDEATHSIG = 1


def die_with_parent(parent: int) -> None:
    """Have the kernel kill this process when its parent ends, whatever signal ended the parent.
    A parent already gone before the request ends this process here."""
    libc = ctypes.CDLL(None, use_errno=True)
    if libc.prctl(PR_SET_PDEATHSIG, signal.SIGKILL, 0, 0, 0) != 0:
        raise OSError(ctypes.get_errno(), "prctl(PR_SET_PDEATHSIG) failed")
    if os.getppid() != parent:
        os._exit(1)


def _init_worker(queue, base: str, parent: int):
    global _WORKER_DIR
    die_with_parent(parent)
    _WORKER_DIR = Path(base) / f"worker-{queue.get()}"
    _WORKER_DIR.mkdir(parents=True, exist_ok=True)


def run_deck(deck_text: str, spinit: Path, run_dir: Path | None = None) -> str:
    """One ngspice session in the worker's own folder, with the kit's spinit as .spiceinit."""
    folder = run_dir or _WORKER_DIR
    if folder is None:
        raise RuntimeError("run_deck outside a worker needs a run folder")
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit, folder / ".spiceinit")
    (folder / "session.sp").write_text(deck_text)
    exe = shutil.which("ngspice")
    if exe is None:
        raise CouldNotRun("ngspice is not on PATH")
    # One pipe for both streams, unbuffered: ngspice writes its notes to stderr unbuffered
    # and its echoes to stdout through a buffer, so a buffered stdout lets a later point's
    # note land inside an earlier point's block.
    stdbuf = shutil.which("stdbuf")
    if stdbuf is None:
        raise CouldNotRun("stdbuf (coreutils) is not on PATH")
    worker = os.getpid()
    proc = subprocess.run([stdbuf, "-o0", "-e0", exe, "-b", "session.sp"], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, check=False,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, preexec_fn=lambda: die_with_parent(worker))
    return proc.stdout


def _job(deck_text: str, spinit: str) -> tuple[str, dict]:
    """The session's output, and what its ngspice process used: CPU seconds, and the peak
    resident size of the worker's ngspice processes so far and of the worker itself (KiB)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    text = run_deck(deck_text, Path(spinit))
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return text, {"cpu_s": cpu, "wall_s": wall, "ngspice_peak_kib": after.ru_maxrss,
                  "worker_peak_kib": resource.getrusage(resource.RUSAGE_SELF).ru_maxrss}


@dataclass
class Session:
    cell: str
    section: str
    kind: str               # STATE (loop deck) or OP (op deck)
    deck: str
    spinit: Path
    expected: list          # keys (<corner>.<state>) of the result lines it must print

    @property
    def kinds(self) -> tuple[str, ...]:
        return ("STATE",) if self.kind == "STATE" else ("OP", "TIGHT")


class Pool:
    """Runs sessions, one worker a core, each worker in its own run folder."""

    def __init__(self, build: Path, workers: int | None = None, progress: bool = True):
        self.runs = build.resolve() / "runs"
        self.workers = max(1, workers or len(os.sched_getaffinity(0)))
        self.progress = progress
        self.usage: list[tuple[Session, dict]] = []       # each session run, with what it used

    def run(self, sessions: list[Session], ended=None) -> list[SessionOutput]:
        """Each session's output; one that died says so by `ended` being False. `ended(i, output)`
        is called in this process as soon as session i has ended."""
        if not sessions:
            return []
        ctx = mp.get_context("fork")
        queue = ctx.Queue()
        for i in range(self.workers):
            queue.put(i)
        planned = sum(len(s.expected) for s in sessions)
        done = 0
        outputs: list[SessionOutput | None] = [None] * len(sessions)
        with cf.ProcessPoolExecutor(max_workers=min(self.workers, len(sessions)), mp_context=ctx,
                                    initializer=_init_worker, initargs=(queue, str(self.runs), os.getpid())) as pool:
            futures = {pool.submit(_job, s.deck, str(s.spinit)): i for i, s in enumerate(sessions)}
            for fut in cf.as_completed(futures):
                i = futures[fut]
                s = sessions[i]
                text, usage = fut.result()
                self.usage.append((s, usage))
                out = parse_output(text, s.cell, s.kinds)
                if out.errors.get(None):
                    raise CouldNotRun(f"ngspice session of {s.cell} ({s.section}, {s.kind} deck) printed an "
                                      f"error outside its blocks: {out.errors[None][0]}")
                outputs[i] = out
                if ended is not None:
                    ended(i, out)
                done += len(s.expected)
                if self.progress:
                    what = "states simulated" if s.kind == "STATE" else "operating points"
                    print(f"[leakwatch] {done} of {planned} {what} ({s.cell}, {s.section})",
                          file=sys.stderr, flush=True)
        return outputs
