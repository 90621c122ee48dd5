from __future__ import annotations

from dataclasses import dataclass, field

from . import boolexpr
from .errors import InputError


def _s(value) -> str:
    return str(value).strip().strip('"')


@dataclass
class Storage:
    kind: str                 # 'ff', 'latch' or 'statetable'
    var: str                  # IQ, or the statetable's internal node
    var_n: str | None         # IQ_N (a statetable has none)
    clocked_on: boolexpr.Expr | None = None
    next_state: boolexpr.Expr | None = None
    enable: boolexpr.Expr | None = None
    data_in: boolexpr.Expr | None = None
    clear: boolexpr.Expr | None = None
    preset: boolexpr.Expr | None = None
    clear_preset_var1: str | None = None   # 'L' or 'H' (others are not modelled)
    clear_preset_var2: str | None = None
    table_inputs: tuple = ()                # statetable: input columns
    table_rows: tuple = ()                  # statetable: ((levels...), next) per row


def parse_statetable(cell: str, group) -> Storage:
    """One-output `statetable` of level rows: inputs L/H/-, current state -, next L/H/N.

    Each row names input levels; `N` keeps the node's value (the latch is closed), `L`/`H`
    force it. Edge rows (R, F), rows that read the current state, and next values X or -
    are not modelled: such a cell fails by name rather than get a guessed plan."""
    if len(group.args) != 2:
        raise InputError(f"{cell}: statetable with {len(group.args)} arguments is not modelled")
    ins = _s(group.args[0]).split()
    outs = _s(group.args[1]).split()
    if len(outs) != 1:
        raise InputError(f"{cell}: statetable with {len(outs)} internal nodes is not modelled")
    table = group["table"]
    if table is None:
        raise InputError(f"{cell}: statetable has no table")
    rows = []
    for raw in _s(table).replace("\\\n", " ").split(","):
        parts = [p.split() for p in raw.split(":")]
        if len(parts) != 3 or len(parts[0]) != len(ins) or len(parts[1]) != 1 or len(parts[2]) != 1:
            raise InputError(f"{cell}: statetable row {raw.strip()!r} does not parse")
        levels, (cur,), (nxt,) = parts
        if any(v not in ("L", "H", "-") for v in levels) or cur != "-" or nxt not in ("L", "H", "N"):
            raise InputError(f"{cell}: statetable row {raw.strip()!r} is not modelled "
                             "(only level inputs, current state '-', next L/H/N)")
        rows.append((tuple(levels), nxt))
    return Storage("statetable", outs[0], None, table_inputs=tuple(ins), table_rows=tuple(rows))


@dataclass
class Pin:
    name: str
    direction: str
    function: boolexpr.Expr | None = None
    function_text: str = ""
    attrs: dict = field(default_factory=dict)


@dataclass
class CellModel:
    name: str                          # short name, e.g. dlxtn_2
    inputs: list[str]
    outputs: list[Pin]
    storage: list[Storage]
    pins: list[Pin]
    pg_pins: list[dict]
    group: object = None               # the liberty Group, for writing pins back

    @property
    def stored_vars(self) -> list[str]:
        return [s.var for s in self.storage]

    # ---- evaluation
    def forced(self, st: Storage, env: dict) -> int | None:
        """The stored value that the present inputs force, or None where it is free."""
        if st.kind == "statetable":
            for levels, nxt in st.table_rows:
                if all(lv == "-" or env[pin] == (lv == "H") for pin, lv in zip(st.table_inputs, levels)):
                    return None if nxt == "N" else int(nxt == "H")
            row = " ".join("H" if env[p] else "L" for p in st.table_inputs)
            raise InputError(f"{self.name}: no statetable row matches inputs {row}")
        clr = st.clear.eval(env) if st.clear else 0
        pre = st.preset.eval(env) if st.preset else 0
        if clr and pre:
            v = st.clear_preset_var1
            if v not in ("L", "H"):
                raise InputError(f"{self.name}: clear_preset_var1 {v!r} is not modelled")
            return 1 if v == "H" else 0
        if clr:
            return 0
        if pre:
            return 1
        if st.kind == "latch" and st.enable.eval(env):
            return st.data_in.eval(env)
        return None

    def full_env(self, inputs: dict, stored: dict) -> dict:
        """Inputs, stored variables, their complements and the outputs."""
        env = dict(inputs)
        env.update(stored)
        for st in self.storage:
            if st.var_n is None:
                continue
            clr = st.clear.eval(env) if st.clear else 0
            pre = st.preset.eval(env) if st.preset else 0
            if clr and pre:
                v2 = st.clear_preset_var2
                if v2 not in ("L", "H"):
                    raise InputError(f"{self.name}: clear_preset_var2 {v2!r} is not modelled")
                env[st.var_n] = 1 if v2 == "H" else 0
            else:
                env[st.var_n] = 1 - env[st.var]
        for p in self.outputs:
            env[p.name] = p.function.eval(env)
        return env

    def step(self, old_in: dict, new_in: dict, stored: dict) -> dict:
        """Stored values after the inputs move from old_in to new_in (one pin at a time)."""
        out = {}
        for st in self.storage:
            env_new = {**new_in, **stored}
            f = self.forced(st, env_new)
            if f is not None:
                out[st.var] = f
                continue
            if st.kind == "ff":
                env_old = {**old_in, **stored}
                if st.clocked_on.eval(env_new) and not st.clocked_on.eval(env_old):
                    out[st.var] = st.next_state.eval(env_old)
                    continue
            out[st.var] = stored[st.var]
        return out


def build(name: str, group) -> CellModel:
    """CellModel from a liberty-parser cell group of the shipped library."""
    pins: list[Pin] = []
    for g in group.get_groups("pin"):
        pname = _s(g.args[0])
        direction = _s(g["direction"]) if g["direction"] is not None else ""
        fn = g["function"]
        if fn is None and g["state_function"] is not None:
            fn = g["state_function"]     # GCLK of the clock gate: CLK and the statetable node
        attrs = {a.name: a.value for a in g.attributes}
        pin = Pin(pname, direction, boolexpr.parse(_s(fn)) if fn is not None else None,
                  _s(fn) if fn is not None else "", attrs)
        pins.append(pin)
    storage: list[Storage] = [parse_statetable(name, g) for g in group.get_groups("statetable")]
    for kind in ("ff", "latch"):
        for g in group.get_groups(kind):
            var, var_n = (_s(a) for a in g.args)

            def ex(key):
                v = g[key]
                return boolexpr.parse(_s(v)) if v is not None else None

            st = Storage(kind, var, var_n, clear=ex("clear"), preset=ex("preset"),
                         clear_preset_var1=_s(g["clear_preset_var1"]) if g["clear_preset_var1"] is not None else None,
                         clear_preset_var2=_s(g["clear_preset_var2"]) if g["clear_preset_var2"] is not None else None)
            if kind == "ff":
                st.clocked_on, st.next_state = ex("clocked_on"), ex("next_state")
                if st.clocked_on is None or st.next_state is None:
                    raise InputError(f"{name}: ff group lacks clocked_on or next_state")
            else:
                st.enable, st.data_in = ex("enable"), ex("data_in")
                if st.enable is None or st.data_in is None:
                    raise InputError(f"{name}: latch group lacks enable or data_in")
            storage.append(st)
    inputs = [p.name for p in pins if p.direction == "input"]
    outputs = [p for p in pins if p.direction == "output"]
    for p in outputs:
        if p.function is None:
            raise InputError(f"{name}: output {p.name} has no function")
    known = set(inputs) | {s.var for s in storage} | {s.var_n for s in storage if s.var_n}
    for st in storage:
        if st.kind == "statetable" and set(st.table_inputs) - set(inputs):
            raise InputError(f"{name}: statetable reads {sorted(set(st.table_inputs) - set(inputs))}, "
                             "which are not input pins")
    for p in outputs:
        unknown = p.function.names() - known
        if unknown:
            raise InputError(f"{name}: output {p.name} reads {sorted(unknown)}, which the model lacks")
    pg = []
    for g in group.get_groups("pg_pin"):
        pg.append({"name": _s(g.args[0]), **{a.name: _s(a.value) for a in g.attributes}})
    return CellModel(name, inputs, outputs, storage, pins, pg, group)
