from __future__ import annotations

import itertools
from collections import deque
from dataclasses import dataclass

from .cellmodel import CellModel
from .errors import InputError
from .states import State

STEP_S = 50e-9      # ten times the slowest setup or pulse width in the kit (R2)
RAMP_S = 100e-12


@dataclass(frozen=True)
class Plan:
    state_id: str
    vectors: tuple        # tuple of input tuples, vectors[0] is the power-up vector (all low)

    @property
    def steps(self) -> int:
        return len(self.vectors) - 1

    @property
    def end_time(self) -> float:
        return self.steps * STEP_S + RAMP_S


def powerup_set(model: CellModel, inputs: dict) -> frozenset:
    """Every stored assignment the power-up can hold under these inputs."""
    svars = model.stored_vars
    out = set()
    for bits in itertools.product((0, 1), repeat=len(svars)):
        stored = dict(zip(svars, bits))
        env = {**inputs, **stored}
        for st in model.storage:
            f = model.forced(st, env)
            if f is not None:
                stored[st.var] = f
        out.add(tuple(stored[v] for v in svars))
    return frozenset(out)


def plan(model: CellModel, target: State, max_steps: int = 16) -> Plan:
    names = model.inputs
    svars = model.stored_vars
    start_in = tuple(0 for _ in names)
    start = (start_in, powerup_set(model, dict(zip(names, start_in))))
    goal_in = tuple(v for _, v in target.inputs)
    goal_st = frozenset({tuple(v for _, v in target.stored)})
    prev = {start: None}
    queue = deque([start])
    while queue:
        node = queue.popleft()
        ins, sts = node
        if ins == goal_in and sts == goal_st:
            path = []
            while node is not None:
                path.append(node[0])
                node = prev[node]
            return Plan(target.id, tuple(reversed(path)))
        depth = 0
        back = prev[node]
        while back is not None:
            depth += 1
            back = prev[back]
        if depth >= max_steps:
            continue
        old_in = dict(zip(names, ins))
        for i in range(len(names)):
            new = list(ins)
            new[i] ^= 1
            new_t = tuple(new)
            new_in = dict(zip(names, new_t))
            nxt = frozenset(
                tuple(model.step(old_in, new_in, dict(zip(svars, s)))[v] for v in svars)
                for s in sts)
            key = (new_t, nxt)
            if key not in prev:
                prev[key] = node
                queue.append(key)
    raise InputError(f"{model.name}: no write plan reaches {target.when} from every power-up value")


def simulate(model: CellModel, p: Plan, powerup: tuple) -> tuple:
    """Stored values at the plan's end from one power-up assignment (the planner test's truth)."""
    names = model.inputs
    svars = model.stored_vars
    ins = dict(zip(names, p.vectors[0]))
    stored = dict(zip(svars, powerup))
    env = {**ins, **stored}
    for st in model.storage:
        f = model.forced(st, env)
        if f is not None:
            stored[st.var] = f
    for vec in p.vectors[1:]:
        new_in = dict(zip(names, vec))
        stored = model.step(ins, new_in, stored)
        ins = new_in
    return tuple(stored[v] for v in svars)


def pwl_points(p: Plan, pin_index: int, vdd: float) -> list[tuple[float, float]]:
    """PWL (time, volts) of one input: a level per 50 ns step, 100 ps ramps."""
    pts = [(0.0, p.vectors[0][pin_index] * vdd)]
    for k in range(1, len(p.vectors)):
        a, b = p.vectors[k - 1][pin_index], p.vectors[k][pin_index]
        if a != b:
            t = k * STEP_S
            pts.append((t, a * vdd))
            pts.append((t + RAMP_S, b * vdd))
    if len(pts) == 1:
        pts.append((STEP_S, pts[0][1]))
    return pts
