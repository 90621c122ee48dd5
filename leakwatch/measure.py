from __future__ import annotations

import math
import re
from dataclasses import dataclass, field

from .errors import InputError, RunFailure

THRESHOLDS = {
    "reached_fraction_of_vdd": 0.10,
    "settled_current_relative": 1e-3,   # a pg current's move over the last decade of the hold
    "op_current_relative": 1e-3,        # transient against op, and the tightened op against the op
    "approach_ratio": 0.5,              # distance to the op at t_hold over that at t_hold/10
    "tightening": 10.0,                 # the second op divides reltol and vntol by this
    "floor_relative": 1e-3,
    "floor_amps": 1e-15,
    "gmin_bound_relative": 1e-3,
}
HOLDS = (10.0, 100.0)       # first hold, and the one growth that the 100 ps ramps allow
PG_PINS = ("VPWR", "VPB", "VNB", "VGND")
DEVICE_PARAMS = ("id", "igidl", "igisl", "ibd", "ibs")
# channel current of an off device; gate-induced drain and source leakage; the two junctions
MECHANISMS = {"channel": ("id",), "GIDL": ("igidl", "igisl"), "junction": ("ibd", "ibs")}
# ngspice's notes when Newton did not converge from the seed and it solved from elsewhere
FALLBACK_NOTE = re.compile(r"starting (dynamic |true )?gmin stepping|starting source stepping|"
                           r"transient op started", re.I)


class NotSettled(RunFailure):
    pass


def parse_line(line: str, kind: str, cell: str) -> dict:
    """`<kind> <cell> <corner> <state> key=value ...` -> dict; anything else is bad input."""
    tok = line.split()
    if len(tok) < 5 or tok[0] != kind:
        raise InputError(f"unparsed ngspice output line: {line[:80]}")
    if tok[1] != cell:
        raise InputError(f"{kind} line for {tok[1]} in a session of {cell}")
    out = {"corner": tok[2], "state": tok[3]}
    for kv in tok[4:]:
        k, eq, v = kv.partition("=")
        if not eq or not k or k in out:
            raise InputError(f"unparsed field {kv!r} in the {kind} line of {cell} {tok[3]}")
        try:
            val = float(v)
        except ValueError:
            raise InputError(f"unparsed value {kv!r} in the {kind} line of {cell} {tok[3]}") from None
        if not math.isfinite(val):
            raise InputError(f"non-finite value {kv!r} in the {kind} line of {cell} {tok[3]}")
        out[k] = val
    return out


def _need(fields: dict, keys: list[str], label: str):
    for k in keys:
        if k not in fields:
            raise InputError(f"result line of {label} lacks {k}")


@dataclass
class Transient:
    hold: float
    tend: float
    points: int
    currents: dict          # pg pin -> A at t_hold, signed into the cell
    moves: dict             # pg pin -> change from t_hold/10 to t_hold
    inputs: dict            # input pin -> A at t_hold
    volts: dict             # node -> V at t_hold

    @property
    def early(self) -> dict:
        """pg pin -> A at t_hold/10."""
        return {p: self.currents[p] - self.moves[p] for p in PG_PINS}


def transient(fields: dict, nodes: list[str], pins: list[str], label: str) -> Transient:
    """A STATE line's fields; `nodes` in the order of its v<k> fields."""
    keys = ["hold", "tend", "points", "t_early", "t_end"] + [f"i_{p.lower()}" for p in PG_PINS] + \
        [f"di_{p.lower()}" for p in PG_PINS] + [f"iin_{p.lower()}" for p in pins] + \
        [f"v{k}" for k in range(len(nodes))]
    _need(fields, keys, label)
    hold = fields["hold"]
    if not (math.isclose(fields["t_end"], hold, rel_tol=1e-6)
            and math.isclose(fields["t_early"], hold / 10, rel_tol=1e-6)):
        raise InputError(f"{label}: the hold was sampled at {fields['t_early']:g} and {fields['t_end']:g} s, "
                         f"not at t_hold/10 and t_hold = {hold:g} s")
    return Transient(
        hold, fields["tend"], int(fields["points"]),
        {p: fields[f"i_{p.lower()}"] for p in PG_PINS},
        {p: fields[f"di_{p.lower()}"] for p in PG_PINS},
        {p: fields[f"iin_{p.lower()}"] for p in pins},
        {n: fields[f"v{k}"] for k, n in enumerate(nodes)})


@dataclass
class OpPoint:
    currents: dict          # pg pin -> A
    outputs: dict           # output -> V
    devices: dict           # (device, BSIM4 parameter) -> A; empty for the tightened op
    inputs: dict = field(default_factory=dict)      # input pin -> A


def op_point(fields: dict, outputs: list[str], devices, label: str, pins: list[str] = ()) -> OpPoint:
    """An OP line's fields; `devices` empty for a line that carries no device breakdown."""
    keys = [f"i_{p.lower()}" for p in PG_PINS] + [f"iin_{p.lower()}" for p in pins] + \
        [f"o{j}" for j in range(len(outputs))] + [f"d{j}_{p}" for j in range(len(devices)) for p in DEVICE_PARAMS]
    _need(fields, keys, label)
    return OpPoint({p: fields[f"i_{p.lower()}"] for p in PG_PINS},
                   {o: fields[f"o{j}"] for j, o in enumerate(outputs)},
                   {(d[0], p): fields[f"d{j}_{p}"] for j, d in enumerate(devices) for p in DEVICE_PARAMS},
                   {p: fields[f"iin_{p.lower()}"] for p in pins})


@dataclass
class OpRun:
    """The seeded operating point of one state at one corner, at the options' tolerances and
    with reltol and vntol tightened. `note` says why Newton did not solve one of them from
    the seed (a fallback or an error in its log); such a value is never used."""
    op: OpPoint | None
    tight: OpPoint | None
    note: str | None = None

    @property
    def solved(self) -> bool:
        return self.note is None and self.op is not None and self.tight is not None


def fallback_note(lines: list[str]) -> str | None:
    """The first line of an op log that says ngspice left Newton from the seed."""
    return next((ln.strip() for ln in lines if FALLBACK_NOTE.search(ln)), None)


# ---------------------------------------------------------------- bounds

def floor(currents: dict) -> float:
    """The larger of 1e-3 of the state's largest pg current and 1e-15 A."""
    return max(THRESHOLDS["floor_relative"] * max(abs(v) for v in currents.values()),
               THRESHOLDS["floor_amps"])


def agrees(reference: float, other: float, relative: float, bound: float) -> bool:
    """Within `relative` of the reference reading, or within the floor `bound`."""
    return abs(other - reference) <= max(relative * abs(reference), bound)


def kcl(currents: dict, inputs: dict) -> tuple[bool, float]:
    """Kirchhoff's law over every source, the pg pins and the inputs, within the floor of the
    pg currents."""
    resid = abs(sum(currents.values()) + sum(inputs.values()))
    return resid <= floor(currents), resid


def reached_ok(expected: int, volts: float, vdd: float) -> bool:
    return abs(volts - expected * vdd) <= THRESHOLDS["reached_fraction_of_vdd"] * vdd


def gmin_bound(gmin: float, devices, volts: dict) -> float:
    """gmin times the sum over device junctions (drain-bulk, source-bulk) of |V|."""
    total = 0.0
    for name, d, _g, s, b, _model in devices:
        try:
            vd, vs, vb = volts[d.lower()], volts[s.lower()], volts[b.lower()]
        except KeyError as exc:
            raise InputError(f"no voltage for node {exc.args[0]} of {name} in the gmin bound") from None
        total += abs(vd - vb) + abs(vs - vb)
    return gmin * total


def is_off(model: str, vg: float, vd: float, vs: float, vdd: float) -> bool:
    """An nfet whose gate is within VDD/2 of its lower terminal, or a pfet whose gate is within
    VDD/2 of its higher terminal."""
    if "pfet" in model.lower():
        return max(vd, vs) - vg < vdd / 2
    return vg - min(vd, vs) < vdd / 2


def mechanisms(op: OpPoint, devices, volts: dict, vdd: float) -> list[tuple[str, str, float]]:
    """(device, mechanism, A) of every device. An on device's channel current is the current
    of the off device in series with it, so only an off device's counts."""
    out = []
    for name, d, g, s, _b, model in devices:
        try:
            off = is_off(model, volts[g.lower()], volts[d.lower()], volts[s.lower()], vdd)
        except KeyError as exc:
            raise InputError(f"no voltage for node {exc.args[0]} of {name}") from None
        for mech, params in MECHANISMS.items():
            if mech == "channel" and not off:
                continue
            out.append((name, mech, sum(abs(op.devices[(name, p)]) for p in params)))
    return out


def dominant(entries: list[tuple[str, str, float]]) -> tuple[str, str, float]:
    """The (device, mechanism, A) of greatest current; a tie goes to the first in sort order."""
    if not entries:
        raise InputError("no device currents to rank")
    best = None
    for e in sorted(entries):
        if best is None or e[2] > best[2]:
            best = e
    return best


# ---------------------------------------------------------------- the judgement

WRITTEN_FROM = ("op", "transient")


@dataclass
class Measured:
    cell: str
    corner: str
    state: str
    when: str
    vdd: float
    hold: float
    points: int             # time points of the transient
    written_from: str       # "op": the confirmed op; "transient": the settled transient
    currents: dict          # pg pin -> A as written, signed into the cell
    tran_currents: dict     # at t_hold
    tran_early: dict        # at t_hold/10
    op_currents: dict | None    # the op at the options' tolerances, where Newton solved it
    tight_currents: dict | None
    op_note: str            # why no op was confirmed; empty when one was
    floor: float
    kcl_residual: float
    gmin_bound: float
    extra: dict = field(default_factory=dict)

    @property
    def supply_current(self) -> float:
        """Drawn from the positive supply, through VPWR and the n-well pin VPB (§8.3)."""
        return self.currents["VPWR"] + self.currents["VPB"]

    @property
    def power_w(self) -> float:
        return self.vdd * self.supply_current


def move_problem(tran: Transient) -> str | None:
    """A pg current that moved by more than 0.1 % (or the floor) over the last decade of the hold."""
    bound = floor(tran.currents)
    for p in PG_PINS:
        early = tran.early[p]
        if not agrees(tran.currents[p], early, THRESHOLDS["settled_current_relative"], bound):
            return f"I({p}) moved from {early:.4g} A to {tran.currents[p]:.4g} A between t_hold/10 and t_hold"
    return None


def input_problem(tran: Transient) -> str | None:
    """An input current above the floor: the models carry no gate current, so it is
    displacement current of a state still moving."""
    bound = floor(tran.currents)
    pin, amps = max(tran.inputs.items(), key=lambda kv: (abs(kv[1]), kv[0]))
    if abs(amps) > bound:
        return f"input {pin} draws {amps:.3g} A at t_hold, above the floor {bound:.3g} A"
    return None


def approaches(tran: Transient, op: OpPoint, pin: str, bound: float) -> bool:
    """At t_hold within 0.1 % (or the floor) of the op, or half as far from it as at t_hold/10."""
    now, target = tran.currents[pin], op.currents[pin]
    if agrees(target, now, THRESHOLDS["op_current_relative"], bound):
        return True
    return abs(now - target) <= THRESHOLDS["approach_ratio"] * abs(tran.early[pin] - target)


def op_problem(tran: Transient, run: OpRun, expected: dict, vdd: float) -> str | None:
    """A solved op that is not confirmed: another state, a tightened op that disagrees, or a
    transient that does not approach it."""
    op, tight = run.op, run.tight
    for which, point in (("seeded", op), ("tightened", tight)):
        for out, volts in point.outputs.items():
            if not reached_ok(expected[out], volts, vdd):
                return f"the {which} operating point holds another state ({out.upper()}={volts:.3g} V)"
    bound = floor(op.currents)
    for p in PG_PINS:
        if not agrees(op.currents[p], tight.currents[p], THRESHOLDS["op_current_relative"], bound):
            return (f"the tightened operating point gives I({p}) {tight.currents[p]:.4g} A against "
                    f"{op.currents[p]:.4g} A")
    for p in PG_PINS:
        if not approaches(tran, op, p, bound):
            head = "op and transient disagree" if move_problem(tran) is None else "the transient does not approach the op"
            return (f"{head}: I({p}) {tran.early[p]:.4g} A at t_hold/10 and {tran.currents[p]:.4g} A at "
                    f"t_hold, {op.currents[p]:.4g} A in the seeded operating point")
    return None


def evaluate(*, ids: tuple, vdd: float, tran: Transient | None, tran_errors: list, op: OpRun,
             expected: dict, devices, port_volts: dict, gmin: float) -> Measured:
    """Judge one state; raises RunFailure, or NotSettled where only the settling tests failed.
    `ids` is (cell, corner, state id, when); `expected` maps each output to its rail (0 or 1).
    The written value is the confirmed op where Newton solved both ops from the seed, and the
    settled transient otherwise."""
    cell, corner, state, when = ids
    label = f"{cell} {when} at {corner}"
    if tran_errors:
        raise RunFailure(f"ngspice failed: {label}: {tran_errors[0]}")
    if tran is None:
        raise RunFailure(f"ngspice failed: {label}: no STATE line")
    if tran.tend < tran.hold * (1 - 1e-6):
        raise RunFailure(f"ngspice stopped early: {label}: t={tran.tend:.3g} s of {tran.hold:g} s")
    for out, rail in expected.items():
        if not reached_ok(rail, tran.volts[out], vdd):
            raise RunFailure(f"state not reached: {label}: {out.upper()}={tran.volts[out]:.3g} V")
    why = input_problem(tran)
    if why:
        raise NotSettled(f"not settled: {label}: {why} (hold {tran.hold:g} s)")
    if op.solved:
        why = op_problem(tran, op, expected, vdd)
        if why:
            raise NotSettled(f"not settled: {label}: {why} (hold {tran.hold:g} s)")
        written, source, inputs = dict(op.op.currents), "op", op.op.inputs
    else:
        if op.note is None:
            raise RunFailure(f"ngspice failed in the seeded operating point: {label}: no OP line")
        why = move_problem(tran)
        if why:
            raise NotSettled(f"not settled: {label}: {why}, and no op was solved from the seed "
                             f"({op.note}) (hold {tran.hold:g} s)")
        written, source, inputs = dict(tran.currents), "transient", tran.inputs
    ok, resid = kcl(written, inputs)
    if not ok:
        raise RunFailure(f"KCL does not close: {label}: the pg and input currents sum to {resid:.3g} A, "
                         f"above the floor {floor(written):.3g} A")
    volts = {**{k.lower(): v for k, v in port_volts.items()}, **tran.volts}
    bound = gmin_bound(gmin, devices, volts)
    supply = abs(written["VPWR"] + written["VPB"])
    if bound > THRESHOLDS["gmin_bound_relative"] * supply:
        raise RunFailure(f"gmin bound exceeded: {label}: gmin x sum|V| = {bound:.3g} A, "
                         f"more than 0.1 % of {supply:.3g} A")
    extra = {}
    if source == "op":
        entries = mechanisms(op.op, devices, volts, vdd)
        extra = {"dominant": dominant(entries), "gidl": sum(a for _n, m, a in entries if m == "GIDL")}
    return Measured(cell, corner, state, when, vdd, tran.hold, tran.points, source, written, dict(tran.currents),
                    tran.early, dict(op.op.currents) if op.solved else None,
                    dict(op.tight.currents) if op.solved else None, op.note or "",
                    floor(written), resid, bound, extra)
