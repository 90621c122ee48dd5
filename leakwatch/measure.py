from __future__ import annotations

import math
from dataclasses import dataclass, field

from .errors import InputError, RunFailure

THRESHOLDS = {
    "reached_fraction_of_vdd": 0.10,
    "settled_node_volts": 1e-6,
    "settled_current_relative": 1e-3,
    "op_current_relative": 1e-3,
    "floor_relative": 1e-3,
    "floor_amps": 2e-16,
    "gmin_bound_relative": 1e-3,
}
HOLDS = (10.0, 100.0)       # first hold, and the one growth that the 100 ps ramps allow
PG_PINS = ("VPWR", "VPB", "VNB", "VGND")
DEVICE_PARAMS = ("id", "igidl", "igisl", "ibd", "ibs")
# channel current of an off device; gate-induced drain and source leakage; the two junctions
MECHANISMS = {"channel": ("id",), "GIDL": ("igidl", "igisl"), "junction": ("ibd", "ibs")}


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
    currents: dict          # pg pin -> A at t_hold, signed into the cell
    moves: dict             # pg pin -> change from t_hold/10 to t_hold
    inputs: dict            # input pin -> A at t_hold
    volts: dict             # node -> V at t_hold
    node_moves: dict        # node -> change from t_hold/10 to t_hold


def transient(fields: dict, nodes: list[str], pins: list[str], label: str) -> Transient:
    """A STATE line's fields; `nodes` in the order of its v<k> fields."""
    keys = ["hold", "tend", "t_early", "t_end"] + [f"i_{p.lower()}" for p in PG_PINS] + \
        [f"di_{p.lower()}" for p in PG_PINS] + [f"iin_{p.lower()}" for p in pins] + \
        [f"{x}{k}" for k in range(len(nodes)) for x in ("v", "dv")]
    _need(fields, keys, label)
    hold = fields["hold"]
    if not (math.isclose(fields["t_end"], hold, rel_tol=1e-6)
            and math.isclose(fields["t_early"], hold / 10, rel_tol=1e-6)):
        raise InputError(f"{label}: the hold was sampled at {fields['t_early']:g} and {fields['t_end']:g} s, "
                         f"not at t_hold/10 and t_hold = {hold:g} s")
    return Transient(
        hold, fields["tend"],
        {p: fields[f"i_{p.lower()}"] for p in PG_PINS},
        {p: fields[f"di_{p.lower()}"] for p in PG_PINS},
        {p: fields[f"iin_{p.lower()}"] for p in pins},
        {n: fields[f"v{k}"] for k, n in enumerate(nodes)},
        {n: fields[f"dv{k}"] for k, n in enumerate(nodes)})


@dataclass
class OpPoint:
    currents: dict          # pg pin -> A
    outputs: dict           # output -> V
    devices: dict           # (device, BSIM4 parameter) -> A


def op_point(fields: dict, outputs: list[str], devices, label: str) -> OpPoint:
    keys = [f"i_{p.lower()}" for p in PG_PINS] + [f"o{j}" for j in range(len(outputs))] + \
        [f"d{j}_{p}" for j in range(len(devices)) for p in DEVICE_PARAMS]
    _need(fields, keys, label)
    return OpPoint({p: fields[f"i_{p.lower()}"] for p in PG_PINS},
                   {o: fields[f"o{j}"] for j, o in enumerate(outputs)},
                   {(d[0], p): fields[f"d{j}_{p}"] for j, d in enumerate(devices) for p in DEVICE_PARAMS})


# ---------------------------------------------------------------- bounds

def floor(currents: dict) -> float:
    """The larger of 1e-3 of the state's largest pg current and 2e-16 A."""
    return max(THRESHOLDS["floor_relative"] * max(abs(v) for v in currents.values()),
               THRESHOLDS["floor_amps"])


def agrees(reference: float, other: float, relative: float, bound: float) -> bool:
    """Within `relative` of the reference reading, or within the floor `bound`."""
    return abs(other - reference) <= max(relative * abs(reference), bound)


def kcl(currents: dict) -> tuple[bool, float]:
    resid = abs(sum(currents.values()))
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

@dataclass
class Measured:
    cell: str
    corner: str
    state: str
    when: str
    vdd: float
    hold: float
    currents: dict          # pg pin -> A at t_hold, signed into the cell
    op_currents: dict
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


def slope_problem(tran: Transient) -> str | None:
    """The slope test over the last decade of the hold: a node that moved by 1 uV or more, or
    a pg current that moved by more than 0.1 % (or the floor)."""
    bound = floor(tran.currents)
    node, move = max(tran.node_moves.items(), key=lambda kv: (abs(kv[1]), kv[0]))
    if abs(move) >= THRESHOLDS["settled_node_volts"]:
        return f"node {node} moved {move:.3g} V between t_hold/10 and t_hold"
    for p in PG_PINS:
        early = tran.currents[p] - tran.moves[p]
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


def op_problem(tran: Transient, op: OpPoint, expected: dict, vdd: float) -> str | None:
    """The seeded operating point against the transient: the same outputs, and every pg
    current within 0.1 % (or the floor)."""
    for out, volts in op.outputs.items():
        if not reached_ok(expected[out], volts, vdd):
            return f"the seeded operating point holds another state ({out.upper()}={volts:.3g} V)"
    bound = floor(tran.currents)
    for p in PG_PINS:
        if not agrees(tran.currents[p], op.currents[p], THRESHOLDS["op_current_relative"], bound):
            return (f"I({p}) {tran.currents[p]:.4g} A at t_hold, {op.currents[p]:.4g} A in the seeded "
                    "operating point")
    return None


def evaluate(*, ids: tuple, vdd: float, tran: Transient | None, tran_errors: list,
             op: OpPoint | None, op_errors: list, expected: dict, devices, port_volts: dict,
             gmin: float) -> Measured:
    """Judge one state; raises RunFailure, or NotSettled where only the settling tests failed.
    `ids` is (cell, corner, state id, when); `expected` maps each output to its rail (0 or 1)."""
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
    if op_errors:
        raise RunFailure(f"ngspice failed in the seeded operating point: {label}: {op_errors[0]}")
    if op is None:
        raise RunFailure(f"ngspice failed in the seeded operating point: {label}: no OP line")
    why = slope_problem(tran) or input_problem(tran) or op_problem(tran, op, expected, vdd)
    if why:
        raise NotSettled(f"not settled: {label}: {why} (hold {tran.hold:g} s)")
    ok, resid = kcl(tran.currents)
    if not ok:
        raise RunFailure(f"KCL does not close: {label}: the pg currents sum to {resid:.3g} A, "
                         f"above the floor {floor(tran.currents):.3g} A")
    volts = {**{k.lower(): v for k, v in port_volts.items()}, **tran.volts}
    bound = gmin_bound(gmin, devices, volts)
    supply = abs(tran.currents["VPWR"] + tran.currents["VPB"])
    if bound > THRESHOLDS["gmin_bound_relative"] * supply:
        raise RunFailure(f"gmin bound exceeded: {label}: gmin x sum|V| = {bound:.3g} A, "
                         f"more than 0.1 % of {supply:.3g} A")
    entries = mechanisms(op, devices, volts, vdd)
    return Measured(cell, corner, state, when, vdd, tran.hold, dict(tran.currents), dict(op.currents),
                    floor(tran.currents), resid, bound,
                    {"dominant": dominant(entries), "gidl": sum(a for _n, m, a in entries if m == "GIDL")})
