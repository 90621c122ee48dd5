from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import boolexpr
from .cellmodel import CellModel
from .errors import InputError


@dataclass(frozen=True)
class State:
    cell: str
    inputs: tuple            # ((pin, 0/1), ...) in the model's input order
    stored: tuple            # ((var, 0/1), ...)
    free: tuple              # names of the stored variables the inputs leave free
    when: str

    @property
    def id(self) -> str:
        bits = "".join(str(v) for _, v in self.inputs) + "_" + "".join(str(v) for _, v in self.stored)
        return "s" + bits

    @property
    def assignment(self) -> dict:
        return {**dict(self.inputs), **dict(self.stored)}


@dataclass(frozen=True)
class Impossible:
    cell: str
    inputs: tuple
    stored: tuple
    rule: str


def _literal(name: str, value: int) -> str:
    return name if value else "!" + name


def show_pin(model: CellModel, var: str, inputs: dict | None = None,
             stored: dict | None = None) -> tuple[str, bool]:
    """The output pin that shows a stored variable: (pin, inverted).

    First an output whose function is the variable (Q), then its complement (Q_N); then,
    under the state's inputs, an output whose value follows the variable (GCLK = CLK*M0
    with CLK high)."""
    for p in model.outputs:
        if p.function_text.strip() == var:
            return p.name, False
    for st in model.storage:
        if st.var == var:
            for p in model.outputs:
                if p.function_text.strip() in (st.var_n, "!" + var, var + "'"):
                    return p.name, True
    if inputs is not None:
        for p in model.outputs:
            vals = [model.full_env(inputs, {**(stored or {}), var: v})[p.name] for v in (0, 1)]
            if vals[0] != vals[1]:
                return p.name, bool(vals[0])
    raise InputError(f"{model.name}: no output pin shows {var}, so its states cannot be written as `when`")


def when_string(model: CellModel, inputs: dict, stored: dict, free: list[str]) -> str:
    parts = [_literal(p, inputs[p]) for p in model.inputs]
    for var in free:
        pin, inverted = show_pin(model, var, inputs, stored)
        parts.append(_literal(pin, stored[var] ^ int(inverted)))
    return "&".join(parts)


def enumerate_states(model: CellModel) -> tuple[list[State], list[Impossible]]:
    """Reachable and impossible states of a cell."""
    reachable: list[State] = []
    impossible: list[Impossible] = []
    names = model.inputs
    svars = model.stored_vars
    for in_bits in itertools.product((0, 1), repeat=len(names)):
        inputs = dict(zip(names, in_bits))
        for st_bits in itertools.product((0, 1), repeat=len(svars)):
            stored = dict(zip(svars, st_bits))
            env = {**inputs, **stored}
            free = []
            rule = None
            for st in model.storage:
                f = model.forced(st, env)
                if f is None:
                    free.append(st.var)
                elif f != stored[st.var]:
                    rule = _rule(st, env, f)
            key_in = tuple(inputs.items())
            key_st = tuple(stored.items())
            if rule:
                impossible.append(Impossible(model.name, key_in, key_st, rule))
            else:
                reachable.append(State(model.name, key_in, key_st, tuple(free),
                                       when_string(model, inputs, stored, free)))
    return reachable, impossible


def _rule(st, env, forced_value) -> str:
    if st.kind == "statetable":
        row = " ".join(f"{p}={'H' if env[p] else 'L'}" for p in st.table_inputs)
        return f"statetable row {row} forces {st.var}={forced_value}"
    clr = st.clear.eval(env) if st.clear else 0
    pre = st.preset.eval(env) if st.preset else 0
    if clr and pre:
        return f"clear and preset both asserted force {st.var}={forced_value} (clear_preset_var1)"
    if clr:
        return f"asserted clear forces {st.var}=0"
    if pre:
        return f"asserted preset forces {st.var}=1"
    return f"transparent latch (enable true) forces {st.var}=data_in={forced_value}"


def state_for_when(model: CellModel, states: list[State], when: str) -> list[State]:
    """The project's states that a `when` expression covers, by evaluation over full assignments."""
    expr = boolexpr.parse(when)
    out = []
    for s in states:
        env = model.full_env(dict(s.inputs), dict(s.stored))
        if expr.eval(env):
            out.append(s)
    return out


def by_state(model: CellModel, states: list[State], values: dict, where: str, name: str, group: str) -> dict:
    """{when: value} of a written cell -> {state id: value}; each `when` must cover one state, no
    two the same one, and every reachable state one."""
    out, whens = {}, {}
    for when, v in values.items():
        try:
            hits = state_for_when(model, states, when)
        except InputError as exc:
            raise InputError(f"{where}: {name} {group}: {exc}") from None
        if len(hits) != 1:
            raise InputError(f"{where}: {name} {group} when {when!r} covers {len(hits)} reachable states, not one")
        # OpenSTA sums every group whose when holds, so a second group of one state counts it twice
        sid = hits[0].id
        if sid in out:
            raise InputError(f"{where}: {name} {group} when {when!r} covers the state of when {whens[sid]!r} again")
        out[sid], whens[sid] = v, when
    for s in states:
        if s.id not in out:
            raise InputError(f"{where}: {name} has no {group} for the reachable state {s.when}")
    return out
