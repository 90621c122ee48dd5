from __future__ import annotations

import csv
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitmod
from . import cellmodel, measure, sequences, spice, states
from .errors import RunFailure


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
    Returns {(cell, corner name, state id): (Transient | None, errors, OpPoint | None, errors)}."""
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
            fields = out.lines.get(b.tag)
            if fields is None and not errors:
                errors = ["the session printed no STATE line for it"]
            tran = measure.transient(fields, nodes, setup.model.inputs, label) if fields else None
            trans[(setup.cell, b.corner, b.state)] = (tran, errors)

    # op decks: one per cell and section, one instance per state, seeded from the transient
    # of the state's first corner
    ops = []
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
            ops.append((setup, section, list(seeds.values()), corners))
    op_outputs = pool.run([spice.Session(setup.cell, section, "OP",
                                         spice.op_deck(setup, section, seeds, corners, options), setup.spinit,
                                         [f"{c.name}.{s.state.id}" for c in corners for s in seeds])
                           for setup, section, seeds, corners in ops])
    op_lines: dict = {}         # (cell, "<corner>.<state>") -> fields
    op_errors: dict = {}        # (cell, corner name) -> ngspice error lines of that point
    for (setup, _section, _seeds, _corners), out in zip(ops, op_outputs):
        op_lines.update({(setup.cell, key): fields for key, fields in out.lines.items()})
        op_errors.update({(setup.cell, corner): errors for corner, errors in out.errors.items()})
    found = {}
    for (cell, corner, state), (tran, errors) in trans.items():
        setup = by_cell[cell]
        fields = op_lines.get((cell, f"{corner.name}.{state.id}"))
        label = f"{cell} {state.when} at {corner.name}"
        op = measure.op_point(fields, setup.outputs, setup.subckt.devices, label) if fields else None
        found[(cell, corner.name, state.id)] = (tran, errors, op, list(op_errors.get((cell, corner.name), [])))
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
        for (cell, cname, sid), (tran, errors, op, op_errors) in found.items():
            run = runs[(cell, cname)]
            corner, wanted = todo[(cell, cname)]
            state = next(s for s in wanted if s.id == sid)
            setup = by_cell[cell]
            try:
                run.measured[sid] = measure.evaluate(
                    ids=(cell, cname, sid, state.when),
                    vdd=corner.vdd, tran=tran, tran_errors=errors, op=op, op_errors=op_errors,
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
# One row a state: the pg currents at t_hold, the floor, the largest difference of a pg current
# between the transient and the seeded operating point, the KCL residual, the gmin bound and
# the dominant device.

TABLE_FIELDS = ["cell", "corner", "state", "when", "hold_s", "I_VPWR_A", "I_VPB_A", "I_VNB_A", "I_VGND_A",
                "power_W", "floor_A", "op_difference_A", "kcl_residual_A", "gmin_bound_A", "GIDL_A",
                "dominant_device", "dominant_mechanism", "dominant_A", "failure"]


def write_table(run: CellRun, path: Path):
    """One cell's states at one corner (CSV), written whole to a temporary name and renamed."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    with open(tmp, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(TABLE_FIELDS)
        for s in run.reachable:
            m = run.measured.get(s.id)
            if m is None:
                w.writerow([run.cell, run.corner, s.id, s.when] + [""] * (len(TABLE_FIELDS) - 5)
                           + [run.failures.get(s.id, "not run")])
                continue
            c = m.currents
            dev, mech, amps = m.extra["dominant"]
            op_difference = max(abs(m.op_currents[p] - c[p]) for p in measure.PG_PINS)
            w.writerow([run.cell, run.corner, s.id, s.when, f"{m.hold:g}", f"{c['VPWR']:.6g}", f"{c['VPB']:.6g}",
                        f"{c['VNB']:.6g}", f"{c['VGND']:.6g}", f"{m.power_w:.6g}", f"{m.floor:.3g}",
                        f"{op_difference:.3g}", f"{m.kcl_residual:.3g}", f"{m.gmin_bound:.3g}", f"{m.extra['gidl']:.6g}", dev, mech,
                        f"{amps:.6g}", ""])
    tmp.replace(path)
