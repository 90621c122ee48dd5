from __future__ import annotations

import itertools
import math

from . import boolexpr
from .cellmodel import CellModel
from .errors import InputError

# Equilibrium probabilities after *Power Dissipation and Timing in CMOS Circuits*, §2.5, with
# the inputs independent: a free stored value takes the fixed point of its next-state
# function, p = P(f | IQ=0) + (P(f | IQ=1) - P(f | IQ=0)) p; a statetable node takes the
# share of its forced-high rows among its forced rows.
SUM_TOLERANCE = 1e-12


def parse_probability(item: str) -> tuple[str | None, str, float]:
    """`dfrtp_4:D=0.2` -> ("dfrtp_4", "D", 0.2); `D=0.2` -> (None, "D", 0.2). Bad text is bad input."""
    if "=" not in item:
        raise InputError(f"--probability {item!r}: expected CELL:PIN=P or PIN=P")
    name, val = item.split("=", 1)
    cell, _sep, pin = name.rpartition(":")
    if not pin.strip() or (_sep and not cell.strip()):
        raise InputError(f"--probability {item!r}: expected CELL:PIN=P or PIN=P")
    try:
        p = float(val)
    except ValueError:
        raise InputError(f"--probability {item!r}: {val!r} is not a number") from None
    if not (0.0 <= p <= 1.0) or math.isnan(p):
        raise InputError(f"--probability {item!r}: a probability lies in [0, 1]")
    return (cell.strip() or None), pin.strip(), p


def cell_probabilities(items: list[str] | None, models: dict[str, CellModel]) -> dict[str, dict[str, float]]:
    """{cell: {pin: P}} for the cells of a run (short name -> model). `CELL:PIN=P` names one
    cell's pin and wins over a bare `PIN=P`, which applies to every cell of the run that has
    the pin. A cell or pin that the run does not have, or one pin given twice, is bad input."""
    bare: dict[str, float] = {}
    own: dict[tuple[str, str], float] = {}
    for item in items or []:
        cell, pin, p = parse_probability(item)
        if cell is None:
            if not any(pin in m.inputs for m in models.values()):
                raise InputError(f"--probability {item!r}: no cell of this run has an input {pin}")
            if pin in bare:
                raise InputError(f"--probability gives {pin} twice")
            bare[pin] = p
            continue
        short = cell.removeprefix("sky130_fd_sc_hd__")
        if short not in models:
            raise InputError(f"--probability {item!r}: {cell} is not a cell of this run")
        if pin not in models[short].inputs:
            raise InputError(f"--probability {item!r}: {short} has no input {pin}")
        if (short, pin) in own:
            raise InputError(f"--probability gives {short}:{pin} twice")
        own[(short, pin)] = p
    out = {}
    for cell, model in models.items():
        given = {pin: p for pin, p in bare.items() if pin in model.inputs}
        given.update({pin: p for (c, pin), p in own.items() if c == cell})
        if given:
            out[cell] = given
    return out


def p_true(expr: boolexpr.Expr, probs: dict[str, float]) -> float:
    """P(expr = 1) with every named variable independent."""
    names = sorted(expr.names())
    for n in names:
        if n not in probs:
            raise InputError(f"no probability for {n}")
    total = 0.0
    for bits in itertools.product((0, 1), repeat=len(names)):
        env = dict(zip(names, bits))
        if expr.eval(env):
            w = 1.0
            for n, b in env.items():
                w *= probs[n] if b else 1.0 - probs[n]
            total += w
    return total


def _statetable_probability(model: CellModel, st, probs: dict[str, float]) -> float:
    """P(node forced high | node forced), the inputs independent."""
    pins = list(st.table_inputs)
    forced = high = 0.0
    for bits in itertools.product((0, 1), repeat=len(pins)):
        env = dict(zip(pins, bits))
        w = 1.0
        for n, b in env.items():
            w *= probs[n] if b else 1.0 - probs[n]
        v = model.forced(st, env)
        if v is not None:
            forced += w
            high += w * v
    if forced <= 0.0:
        raise InputError(f"{model.name}: no input level writes {st.var}; no equilibrium probability")
    return high / forced


def stored_probability(model: CellModel, var: str, probs: dict[str, float]) -> float:
    st = next(s for s in model.storage if s.var == var)
    if st.kind == "statetable":
        return _statetable_probability(model, st, probs)
    f = st.next_state if st.kind == "ff" else st.data_in
    if var not in f.names() and (st.var_n is None or st.var_n not in f.names()):
        return p_true(f, probs)
    a = p_true(f, {**probs, var: 0.0, st.var_n: 1.0})
    ab = p_true(f, {**probs, var: 1.0, st.var_n: 0.0})
    b = ab - a
    if abs(1.0 - b) < 1e-15:
        raise InputError(f"{model.name}: next state of {var} keeps its value; no equilibrium probability")
    return a / (1.0 - b)


def weights(model: CellModel, states, given: dict[str, float] | None = None) -> dict[str, float]:
    """Weight of each reachable state; they sum to 1 (checked to 1e-12)."""
    probs = {pin: 0.5 for pin in model.inputs}
    for pin, p in (given or {}).items():
        if pin in probs:
            probs[pin] = p
    stored_p = {v: stored_probability(model, v, probs) for v in model.stored_vars}
    out = {}
    for s in states:
        w = 1.0
        for pin, v in s.inputs:
            w *= probs[pin] if v else 1.0 - probs[pin]
        for var, v in s.stored:
            if var in s.free:
                w *= stored_p[var] if v else 1.0 - stored_p[var]
        out[s.id] = w
    check_sum(model.name, sum(out.values()))
    return out


def check_sum(cell: str, total: float) -> None:
    if not abs(total - 1.0) <= SUM_TOLERANCE:
        raise InputError(f"{cell}: state weights sum to {total!r}, not 1")
