from __future__ import annotations

import csv
import hashlib
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import cellmodel, measure, sequences, spice, states
from .errors import InputError, RunFailure

# The code and templates whose change can move a written value: a table made by other code is
# not current.
MEASUREMENT_CODE = ("leakwatch/measure.py", "leakwatch/spice.py", "leakwatch/sequences.py", "leakwatch/results.py",
                    "decks/state_loop.sp", "decks/state_block.sp", "decks/op_check.sp", "decks/op_point.sp")
CURRENT_KEYS = ("netlist_sha256", "options", "measurement_digest")


@dataclass
class CellRun:
    cell: str
    corner: str
    model: cellmodel.CellModel
    reachable: list
    impossible: list
    measured: dict = field(default_factory=dict)     # state id -> measure.Measured
    failures: dict = field(default_factory=dict)     # state id -> message

    @property
    def ok(self) -> bool:
        return not self.failures and len(self.measured) == len(self.reachable)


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


def run_round(pool: spice.Pool, setups: list[spice.CellSetup], todo: dict, hold: float,
              options: str) -> dict:
    """Loop decks, then op decks, for todo = {(cell, corner name): (Corner, [State])}.
    Returns {(cell, corner name, state id): (Transient | None, errors, OpRun)}."""
    by_cell = {s.cell: s for s in setups}
    plans = {(cell, s.id): sequences.plan(by_cell[cell].model, s)
             for (cell, _name), (_c, wanted) in todo.items() for s in wanted}
    loops = []
    for setup in setups:
        for section in kitmod.SECTIONS:
            blocks = [spice.Block(c, s, plans[(setup.cell, s.id)], hold)
                      for (cell, _name), (c, wanted) in todo.items()
                      if cell == setup.cell and c.process == section for s in wanted]
            for chunk in _chunks(blocks, spice.MAX_BLOCKS):
                loops.append((setup, section, chunk))
    outputs = pool.run([spice.Session(setup.cell, section, "STATE",
                                      spice.loop_deck(setup, section, chunk, options), setup.spinit,
                                      [b.tag for b in chunk])
                        for setup, section, chunk in loops])
    trans: dict = {}
    for (setup, _section, chunk), out in zip(loops, outputs):
        nodes = spice.loop_nodes(setup)
        for b in chunk:
            label = f"{setup.cell} {b.state.when} at {b.corner.name}"
            errors = out.errors.get(b.tag, [])
            if any("condition met" in e for e in errors):
                errors = [f"the transient stopped at its limit of {spice.MAX_POINTS} time points "
                          f"({setup.cell}, section {b.corner.process}, state {b.state.id})"]
            fields = out.lines.get(("STATE", b.tag))
            if fields is None and not errors:
                errors = ["the session printed no STATE line for it"]
            tran = measure.transient(fields, nodes, setup.model.inputs, label) if fields else None
            trans[(setup.cell, b.corner, b.state)] = (tran, errors)

    # op decks: one per cell and section, one instance per state, seeded from the transient
    # of the state's first corner
    decks = []
    for setup in setups:
        for section in kitmod.SECTIONS:
            keys = [k for k in trans if k[0] == setup.cell and k[1].process == section and trans[k][0]]
            if not keys:
                continue
            seeds, corners = {}, []
            for _cell, corner, state in keys:
                if state.id not in seeds:
                    tran = trans[(_cell, corner, state)][0]
                    seeds[state.id] = spice.Seed(state, {n: v / corner.vdd for n, v in tran.volts.items()})
                if corner not in corners:
                    corners.append(corner)
            decks.append((setup, section, list(seeds.values()), corners))
    ops = _op_runs(pool, decks, options)

    # A fallback or an error at a point voids every instance solved there, so each runs again
    # in a deck of its own (R44).
    alone = []
    for setup, section, seeds, corners in decks:
        if len(seeds) == 1:
            continue
        for seed in seeds:
            voided = [c for c in corners if ops[(setup.cell, c.name, seed.state.id)].note is not None]
            if voided:
                alone.append((setup, section, [seed], voided))
    ops.update(_op_runs(pool, alone, options))

    return {(cell, corner.name, state.id): (tran, errors, ops.get((cell, corner.name, state.id),
                                                                  measure.OpRun(None, None)))
            for (cell, corner, state), (tran, errors) in trans.items()}


def _op_runs(pool: spice.Pool, decks: list, options: str) -> dict:
    """Run op decks [(setup, section, seeds, corners)]; {(cell, corner name, state id): OpRun}."""
    outputs = pool.run([spice.Session(setup.cell, section, "OP",
                                      spice.op_deck(setup, section, seeds, corners, options), setup.spinit,
                                      [f"{c.name}.{s.state.id}" for c in corners for s in seeds])
                        for setup, section, seeds, corners in decks])
    found = {}
    for (setup, _section, seeds, corners), out in zip(decks, outputs):
        found.update(read_ops(setup, out, [s.state for s in seeds], corners))
    return found


def read_ops(setup: spice.CellSetup, out: spice.SessionOutput, wanted: list, corners: list) -> dict:
    """{(cell, corner name, state id): OpRun} of one op deck's output. A point whose log holds a
    fallback note or an error gives that note to each of its instances."""
    found = {}
    for c in corners:
        note = None
        for marker, which in ((c.name, "op"), (f"{c.name} tight", "tightened op")):
            lines = out.notes.get(marker, []) + out.errors.get(marker, [])
            if lines and note is None:
                note = f"{which}: {lines[0].strip()}"
        for state in wanted:
            key = f"{c.name}.{state.id}"
            label = f"{setup.cell} {state.when} at {c.name}"
            op = out.lines.get(("OP", key))
            tight = out.lines.get(("TIGHT", key))
            found[(setup.cell, c.name, state.id)] = measure.OpRun(
                measure.op_point(op, setup.outputs, setup.subckt.devices, label) if op else None,
                measure.op_point(tight, setup.outputs, [], label) if tight else None,
                note)
    return found


def characterize(pool: spice.Pool, setups: list[spice.CellSetup], corners: list[kitmod.Corner],
                 holds: tuple = measure.HOLDS, options: str | None = None) -> dict[tuple[str, str], CellRun]:
    """Every reachable state of each cell at each corner; returns {(cell, corner name): CellRun}.
    A state that is not settled runs again at the next of `holds`; past the last it fails."""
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
        found = run_round(pool, setups, todo, hold, options)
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
    digest = hashlib.sha256()
    for rel in MEASUREMENT_CODE:
        digest.update(rel.encode() + b"\0" + (spice.ROOT / rel).read_bytes())
    return digest.hexdigest()


def stamp(setup: spice.CellSetup, options: str, probabilities: dict | None = None) -> dict:
    """What a state table was made from: the netlist, the options and the measurement code, and
    the input probabilities that the cell's weights take."""
    given = {p: v for p, v in (probabilities or {}).items() if p in setup.model.inputs}
    return {"netlist_sha256": hashlib.sha256(setup.netlist.read_bytes()).hexdigest(), "options": options,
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
        """The keys of the stamp that differ from what the run uses now."""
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
    missing = [k for k in (*CURRENT_KEYS, "probabilities") if k not in made_from]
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
