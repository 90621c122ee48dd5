from __future__ import annotations

import csv
import dataclasses
import hashlib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import cache, cellmodel, measure, sections, sequences, spice, states
from .errors import CouldNotRun, InputError, RunFailure

# The code and templates whose change can move a written value: a table made by other code is
# not current.
MEASUREMENT_CODE = ("leakwatch/measure.py", "leakwatch/spice.py", "leakwatch/sequences.py", "leakwatch/results.py",
                    "leakwatch/sections.py", "decks/state_loop.sp", "decks/state_block.sp", "decks/op_check.sp",
                    "decks/op_point.sp")
CURRENT_KEYS = ("netlist_sha256", "models_sha256", "spinit_sha256", "ngspice_sha256", "options",
                "measurement_digest")


@dataclass
class CellRun:
    cell: str
    corner: str
    model: cellmodel.CellModel
    reachable: list
    impossible: list
    measured: dict = field(default_factory=dict)     # state id -> measure.Measured
    failures: dict = field(default_factory=dict)     # state id -> message


def port_volts(state: states.State, vdd: float) -> dict:
    v = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0}
    for pin, val in state.inputs:
        v[pin] = val * vdd
    return v


def expected_outputs(model: cellmodel.CellModel, state: states.State) -> dict:
    env = model.full_env(dict(state.inputs), dict(state.stored))
    return {p.name.lower(): env[p.name] for p in model.outputs}


def _chunks(items: list, size: int):
    for i in range(0, len(items), size):
        yield items[i:i + size]


RESTARTS = 2                # a session that dies runs again at most this often


def run_round(pool: spice.Pool, setups: list[spice.CellSetup], todo: dict, hold: float, options: str,
              store: cache.Cache | None = None) -> dict:
    """Loop decks, then op decks, for todo = {(cell, corner name): (Corner, [State])}, for the
    blocks that `store` does not hold yet (every block without a store).
    Returns {(cell, corner name, state id): (Transient | None, errors, OpRun)}."""
    by_cell = {s.cell: s for s in setups}
    blocks = [(by_cell[cell], spice.Block(c, s, sequences.plan(by_cell[cell].model, s), hold))
              for (cell, _name), (c, wanted) in todo.items() for s in wanted]
    entries, keys = {}, {}
    if store is not None:
        used = {(s.library, b.corner.process) for s, b in blocks}
        digests = {(lib, section): sections.section_digest(lib, section) for lib, section in used}
        digest = measurement_digest()
        for setup, b in blocks:
            # The key holds the files' contents, not where they lie, so a copy of the build
            # folder elsewhere (signoff's fault runs) finds its entries.
            section = b.corner.process
            named = dataclasses.replace(setup, netlist=Path(setup.netlist.name))
            deck = spice.loop_deck(named, section, [b], options, models=Path(f"{section}.lib.spice"))
            keys[(setup.cell, b.tag)] = cache.block_key(deck, setup.netlist, setup.spinit,
                                                        digests[(setup.library, section)], options, digest)
            found = store.get(keys[(setup.cell, b.tag)])
            if found is not None:
                entries[(setup.cell, b.tag)] = found

    # Each entry is put as soon as its block is done, so a run that is killed keeps its work.
    def done(cell: str, tag: str, entry: dict):
        if store is not None:
            entry["key"] = keys[(cell, tag)]
            store.put(entry)
        entries[(cell, tag)] = entry

    _simulate(pool, [(setup, b) for setup, b in blocks if (setup.cell, b.tag) not in entries], options, done)

    found = {}
    for setup, b in blocks:
        entry = entries[(setup.cell, b.tag)]
        label = f"{setup.cell} {b.state.when} at {b.corner.name}"
        fields = entry["state_line"]
        tran = measure.transient(fields, spice.loop_nodes(setup), setup.model.inputs, label) if fields else None
        op = _op_run(setup, label, entry["op"], entry["tight"], entry["note"])
        found[(setup.cell, b.corner.name, b.state.id)] = (tran, list(entry["errors"]), op)
    return found


def _simulate(pool: spice.Pool, blocks: list, options: str, done) -> None:
    """Run each block: its STATE line or errors, then both ops of its state, seeded from its own
    transient. `done(cell, block tag, cache entry)` is called for each block as soon as nothing
    of it runs again."""
    loops = []
    for setup in {s.cell: s for s, _b in blocks}.values():
        for section in kitmod.SECTIONS:
            mine = [b for s, b in blocks if s is setup and b.corner.process == section]
            loops += [(setup, section, chunk) for chunk in _chunks(mine, spice.MAX_BLOCKS)]
    lines = _run_loops(pool, loops, options)

    entries = {}
    for setup, b in blocks:
        fields, errors = lines[(setup.cell, b.tag)]
        if any("condition met" in e for e in errors):
            errors = [f"the transient stopped at its limit of {spice.MAX_POINTS} time points "
                      f"({setup.cell}, section {b.corner.process}, state {b.state.id})"]
        entries[(setup.cell, b.tag)] = {"key": "", "cell": setup.cell, "corner": b.corner.name, "state": b.state.id,
                                        "hold": b.hold, "state_line": fields, "errors": errors, "op": None,
                                        "tight": None, "note": None}
        if not fields:
            done(setup.cell, b.tag, entries[(setup.cell, b.tag)])

    # op decks: one per state and section, one instance, each corner seeded from its own
    # block's transient, so that an entry holds what its own block made (R56)
    grouped: dict[tuple, tuple] = {}
    for setup, b in blocks:
        fields = entries[(setup.cell, b.tag)]["state_line"]
        if fields:
            label = f"{setup.cell} {b.state.when} at {b.corner.name}"
            tran = measure.transient(fields, spice.loop_nodes(setup), setup.model.inputs, label)
            seed = spice.Seed(b.corner, {n: v / b.corner.vdd for n, v in tran.volts.items()})
            grouped.setdefault((setup.cell, b.state.id, b.corner.process), (setup, b.state, []))[2].append(seed)
    decks = [(setup, section, state, seeds) for (_cell, _sid, section), (setup, state, seeds) in grouped.items()]

    def solved(key: tuple, value: tuple):
        cell, corner, state = key
        op, tight, note = value
        entry = entries[(cell, f"{corner}.{state}")]
        entry.update(op=op, tight=tight, note=note)
        done(cell, f"{corner}.{state}", entry)

    _op_runs(pool, decks, options, solved)


def _run_loops(pool: spice.Pool, loops: list, options: str) -> dict:
    """Run loop decks [(setup, section, blocks)]; {(cell, block tag): (STATE fields | None, errors)}.
    A session that dies keeps its finished blocks and runs again with the others, at most
    RESTARTS times; a block it died in gets no result."""
    found = {}
    pending = [(setup, section, chunk, 0) for setup, section, chunk in loops]
    while pending:
        outputs = pool.run([spice.Session(setup.cell, section, "STATE",
                                          spice.loop_deck(setup, section, chunk, options), setup.spinit,
                                          [b.tag for b in chunk])
                            for setup, section, chunk, _tries in pending])
        again = []
        for (setup, section, chunk, tries), out in zip(pending, outputs):
            left = []
            for b in chunk:
                fields, errors = out.lines.get(("STATE", b.tag)), out.errors.get(b.tag, [])
                if fields is not None or errors:
                    found[(setup.cell, b.tag)] = (fields, errors)
                elif out.ended:
                    found[(setup.cell, b.tag)] = (None, ["the session printed no STATE line for it"])
                else:
                    left.append(b)
            if left and tries >= RESTARTS:
                raise CouldNotRun(f"ngspice session of {setup.cell} ({section}, STATE deck) ended without its END "
                                  f"line {tries + 1} times, {len(left)} of {len(chunk)} results unfinished; the "
                                  f"first: {left[0].state.when} at {left[0].corner.name}")
            if left:
                again.append((setup, section, left, tries + 1))
        pending = again
    return found


def _op_runs(pool: spice.Pool, decks: list, options: str, solved) -> None:
    """Run op decks [(setup, section, state, seeds)], each again at most RESTARTS times if it
    dies. As each deck ends, `solved((cell, corner name, state id), (OP fields, TIGHT fields,
    note))` is called for each of its corners."""
    pending = [(deck, 0) for deck in decks]
    while pending:
        def ended(i: int, out: spice.SessionOutput, pending=pending):
            (setup, _section, state, seeds), _tries = pending[i]
            if out.ended:
                for key, value in read_ops(setup, out, state, [s.corner for s in seeds]).items():
                    solved(key, value)

        outputs = pool.run([spice.Session(setup.cell, section, "OP", spice.op_deck(setup, section, state, seeds, options),
                                          setup.spinit, [f"{s.corner.name}.{state.id}" for s in seeds])
                            for (setup, section, state, seeds), _tries in pending], ended)
        again = []
        for ((setup, section, state, seeds), tries), out in zip(pending, outputs):
            if out.ended:
                continue
            if tries >= RESTARTS:
                raise CouldNotRun(f"ngspice session of {setup.cell} ({section}, OP deck of {state.when}) ended without "
                                  f"its END line {tries + 1} times")
            again.append(((setup, section, state, seeds), tries + 1))
        pending = again


def read_ops(setup: spice.CellSetup, out: spice.SessionOutput, state, corners: list) -> dict:
    """{(cell, corner name, state id): (OP fields, TIGHT fields, note)} of one op deck's output.
    A note or an error after a point's marker voids that point alone."""
    found = {}
    for c in corners:
        note = None
        for marker, which in ((c.name, "op"), (f"{c.name} tight", "tightened op")):
            lines = out.notes.get(marker, []) + out.errors.get(marker, [])
            if lines and note is None:
                note = f"{which}: {lines[0].strip()}"
        key = f"{c.name}.{state.id}"
        found[(setup.cell, c.name, state.id)] = (out.lines.get(("OP", key)), out.lines.get(("TIGHT", key)), note)
    return found


def op_runs(setup: spice.CellSetup, found: dict) -> dict:
    """The output of read_ops as {(cell, corner name, state id): OpRun}."""
    return {key: _op_run(setup, f"{setup.cell} {key[2]} at {key[1]}", *value) for key, value in found.items()}


def _op_run(setup: spice.CellSetup, label: str, op: dict | None, tight: dict | None, note: str | None) -> measure.OpRun:
    pins = setup.model.inputs
    return measure.OpRun(measure.op_point(op, setup.outputs, setup.subckt.devices, label, pins) if op else None,
                         measure.op_point(tight, setup.outputs, [], label, pins) if tight else None, note)


def characterize(pool: spice.Pool, setups: list[spice.CellSetup], corners: list[kitmod.Corner],
                 holds: tuple = measure.HOLDS, options: str | None = None,
                 store: cache.Cache | None = None) -> dict[tuple[str, str], CellRun]:
    """Every reachable state of each cell at each corner; returns {(cell, corner name): CellRun}.
    A state that is not settled runs again at the next of `holds`; past the last it fails.
    Blocks that `store` holds are read from it, and those run are put in it."""
    options = options or spice.options_text()
    gmin = spice.option_value("gmin", options)
    runs: dict[tuple[str, str], CellRun] = {}
    todo = {}
    for setup in setups:
        reachable, impossible = states.enumerate_states(setup.model)
        for c in corners:
            runs[(setup.cell, c.name)] = CellRun(setup.cell, c.name, setup.model, reachable, impossible)
            todo[(setup.cell, c.name)] = (c, list(reachable))
    by_cell = {s.cell: s for s in setups}
    for k, hold in enumerate(holds):
        found = run_round(pool, setups, todo, hold, options, store)
        again = {}
        for (cell, cname, sid), (tran, errors, op) in found.items():
            run = runs[(cell, cname)]
            corner, wanted = todo[(cell, cname)]
            state = next(s for s in wanted if s.id == sid)
            setup = by_cell[cell]
            try:
                run.measured[sid] = measure.evaluate(
                    ids=(cell, cname, sid, state.when),
                    vdd=corner.vdd, tran=tran, tran_errors=errors, op=op,
                    expected=expected_outputs(setup.model, state), devices=setup.subckt.devices,
                    port_volts=port_volts(state, corner.vdd), gmin=gmin)
            except measure.NotSettled as exc:
                if k + 1 < len(holds):
                    again.setdefault((cell, cname), (corner, []))[1].append(state)
                else:
                    run.failures[sid] = str(exc)
            except RunFailure as exc:
                run.failures[sid] = str(exc)
        if not again:
            break
        todo = again
    return runs


# ---------------------------------------------------------------- the state table
# One row a state: which value was written (the confirmed op or the settled transient) and its
# pg currents, the transient's currents at t_hold and t_hold/10 beside the op's, the largest
# difference of the tightened op, why no op was confirmed, the floor, the KCL residual, the
# gmin bound and the dominant device of the op.

def _pins(prefix: str) -> list[str]:
    return [f"{prefix}_{p}_A" for p in measure.PG_PINS]


TABLE_FIELDS = (["cell", "corner", "state", "when", "hold_s", "points", "written_from"] + _pins("I") +
                ["power_W"] + _pins("tran") + _pins("tran10") + _pins("op") +
                ["tight_difference_A", "op_note", "floor_A", "kcl_residual_A", "gmin_bound_A", "GIDL_A",
                 "dominant_device", "dominant_model", "dominant_mechanism", "dominant_A", "failure"])


def _amps(currents: dict | None) -> list[str]:
    return [f"{currents[p]:.6g}" if currents else "" for p in measure.PG_PINS]


def measurement_digest() -> str:
    """The measurement code and templates as they stand, and the thresholds and holds in force."""
    digest = hashlib.sha256()
    for rel in MEASUREMENT_CODE:
        digest.update(rel.encode() + b"\0" + (spice.ROOT / rel).read_bytes())
    digest.update(repr((sorted(measure.THRESHOLDS.items()), measure.HOLDS, spice.MAX_POINTS)).encode())
    return digest.hexdigest()


def simulator(library: Path, section: str, spinit: Path) -> dict:
    """The part of a stamp that every cell of a section shares: the model files that the decks
    load (the section's block and every file it reads, by content), the kit's spinit and
    `ngspice -v`."""
    return {"models_sha256": sections.section_digest(library, section),
            "spinit_sha256": hashlib.sha256(spinit.read_bytes()).hexdigest(),
            "ngspice_sha256": hashlib.sha256(cache.ngspice_version().encode()).hexdigest()}


def stamp(setup: spice.CellSetup, options: str, shared: dict, probabilities: dict | None = None) -> dict:
    """What a state table was made from: the netlist, the models, spinit and ngspice of
    `shared` (see simulator), the options and the measurement code, and the input
    probabilities that the cell's weights take."""
    given = {p: v for p, v in (probabilities or {}).items() if p in setup.model.inputs}
    return {"netlist_sha256": hashlib.sha256(setup.netlist.read_bytes()).hexdigest(), **shared, "options": options,
            "measurement_digest": measurement_digest(),
            "probabilities": " ".join(f"{p}={v:g}" for p, v in sorted(given.items()))}


def write_table(run: CellRun, path: Path, labels: dict, made_from: dict):
    """One cell's states at one corner (CSV after `# key: value` lines of its stamp), written
    whole to a temporary name and renamed. `labels` maps each device of the netlist to its model
    and width."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with open(tmp, "w", newline="") as f:
        for key in (*CURRENT_KEYS, "probabilities"):
            f.write(f"# {key}: {made_from[key]}\n")
        w = csv.writer(f)
        w.writerow(TABLE_FIELDS)
        for s in run.reachable:
            m = run.measured.get(s.id)
            if m is None:
                w.writerow([run.cell, run.corner, s.id, s.when] + [""] * (len(TABLE_FIELDS) - 5)
                           + [run.failures.get(s.id, "not run")])
                continue
            tight = ""
            if m.op_currents:
                tight = f"{max(abs(m.tight_currents[p] - m.op_currents[p]) for p in measure.PG_PINS):.3g}"
            breakdown = ["", "", "", "", ""]
            if "dominant" in m.extra:
                dev, mech, amps = m.extra["dominant"]
                breakdown = [f"{m.extra['gidl']:.6g}", dev, labels[dev], mech, f"{amps:.6g}"]
            w.writerow([run.cell, run.corner, s.id, s.when, f"{m.hold:g}", m.points, m.written_from] + _amps(m.currents) +
                       [f"{m.power_w:.6g}"] + _amps(m.tran_currents) + _amps(m.tran_early) + _amps(m.op_currents) +
                       [tight, m.op_note, f"{m.floor:.3g}", f"{m.kcl_residual:.3g}", f"{m.gmin_bound:.3g}"] +
                       breakdown + [""])
    tmp.replace(path)


@dataclass
class Table:
    path: Path
    made_from: dict         # the stamp lines
    rows: dict              # state id -> row

    def stale(self, now: dict) -> list[str]:
        """The keys of the stamp that differ from what the run uses now, or that it lacks."""
        return [k for k in CURRENT_KEYS if self.made_from.get(k) != now[k]]

    @property
    def probabilities(self) -> dict[str, float]:
        text = self.made_from.get("probabilities", "")
        return {p: float(v) for p, v in (item.split("=") for item in text.split())}

    def values(self, reachable: list) -> tuple[dict, dict]:
        """({state id: (W, {pg: A})} of the measured states, {state id: failure})."""
        measured, failures = {}, {}
        for s in reachable:
            row = self.rows.get(s.id)
            if row is None:
                raise InputError(f"{self.path} lacks state {s.when}")
            if row["failure"]:
                failures[s.id] = row["failure"]
                continue
            try:
                measured[s.id] = (float(row["power_W"]), {p: float(row[f"I_{p}_A"]) for p in measure.PG_PINS})
            except ValueError:
                raise InputError(f"{self.path} does not parse: a number of {s.when}") from None
        return measured, failures


def read_table(path: Path) -> Table:
    """A state table with its stamp; anything garbled is bad input."""
    if not path.exists():
        raise InputError(f"missing state table {path}")
    lines = path.read_text().splitlines()
    made_from = {}
    while lines and lines[0].startswith("# "):
        key, sep, value = lines.pop(0)[2:].partition(": ")
        if not sep and not key.endswith(":"):
            raise InputError(f"{path} does not parse: stamp line {key!r}")
        made_from[key.rstrip(":")] = value
    # A stamp without one of CURRENT_KEYS is an older table's, and stale, not garbled.
    missing = [k for k in ("probabilities",) if k not in made_from]
    if missing:
        raise InputError(f"{path} does not parse: its stamp lacks {', '.join(missing)}")
    reader = csv.DictReader(lines)
    if reader.fieldnames != TABLE_FIELDS:
        raise InputError(f"{path} does not parse: its columns are not the state table's")
    rows = {}
    for row in reader:
        if None in row or any(v is None for v in row.values()):
            raise InputError(f"{path} does not parse: a row of {len(row)} fields")
        rows[row["state"]] = row
    table = Table(path, made_from, rows)
    try:
        table.probabilities
    except ValueError:
        raise InputError(f"{path} does not parse: probabilities {made_from['probabilities']!r}") from None
    return table
