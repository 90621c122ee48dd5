import re

import pytest

from leakwatch import kit, measure, sequences, spice

TT = kit.parse_corner("tt_025C_1v80")
HOLD = measure.HOLDS[0]

# cell -> target, and the state of the same inputs and the other Q that the start is taken from
OPPOSITE_STARTS = {
    "sdfxtp_1": ("CLK&D&!SCD&!SCE&Q", "CLK&D&!SCD&!SCE&!Q"),
    "edfxtp_1": ("CLK&!D&DE&!Q", "CLK&!D&DE&Q"),
}


def state(enumerated, cell: str, when: str):
    return next(s for s in enumerated[cell][0] if s.when == when)


def block(setup, target) -> spice.Block:
    return spice.Block(TT, target, sequences.plan(setup.model, target), HOLD)


def rail(volts: float) -> int | None:
    for level in (0, 1):
        if measure.reached_ok(level, volts, TT.vdd):
            return level
    return None


def run_loop(sky130, setup, text: str, folder) -> tuple[dict, str]:
    """({state id: Transient}, raw output) of one loop session."""
    raw = spice.run_deck(text, sky130.spinit, folder)
    out = spice.parse_output(raw, setup.cell, ("STATE",))
    assert out.ended and not out.errors, out.errors
    nodes = spice.loop_nodes(setup)
    trans = {key.split(".")[1]: measure.transient(fields, nodes, setup.model.inputs, key)
             for (_kind, key), fields in out.lines.items()}
    return trans, raw


def capture_edges(model, plan) -> list[int]:
    """Steps at which CLK rises and writes one value whatever the flip-flop held."""
    clk = model.inputs.index("CLK")
    edges = []
    for k in range(1, len(plan.vectors)):
        before, after = plan.vectors[k - 1], plan.vectors[k]
        if before[clk] or not after[clk]:
            continue
        old, new = dict(zip(model.inputs, before)), dict(zip(model.inputs, after))
        if {model.step(old, new, {"IQ": iq})["IQ"] for iq in (0, 1)} != {0, 1}:
            edges.append(k)
    return edges


# ---------------------------------------------------------------- R3: power-up forced the other way

@pytest.fixture(scope="module")
def settled_pairs(sky130, setups, enumerated, tmp_path_factory):
    """cell -> when -> node voltages at t_hold of both states of the cell's pair."""
    out = {}
    for cell, pair in OPPOSITE_STARTS.items():
        setup = setups[cell]
        targets = [state(enumerated, cell, when) for when in pair]
        text = spice.loop_deck(setup, "tt", [block(setup, s) for s in targets], spice.options_text())
        trans, _raw = run_loop(sky130, setup, text, tmp_path_factory.mktemp(cell))
        out[cell] = {s.when: trans[s.id].volts for s in targets}
    return out


@pytest.mark.parametrize("cell", list(OPPOSITE_STARTS))
def test_r3_capture_overwrites_the_opposite_stored_state(sky130, setups, enumerated, settled_pairs, tmp_path,
                                                         cell):
    setup = setups[cell]
    target, start = OPPOSITE_STARTS[cell]
    settled = settled_pairs[cell]
    goal = state(enumerated, cell, target)
    want = dict(goal.stored)["IQ"]
    assert dict(state(enumerated, cell, start).stored)["IQ"] == 1 - want
    assert setup.model.storage[0].clear is None and setup.model.storage[0].preset is None

    # plan writes Q by a capturing edge
    plan = sequences.plan(setup.model, goal)
    edges = capture_edges(setup.model, plan)
    assert edges, plan.vectors
    assert sequences.simulate(setup.model, plan, (1 - want,)) == (want,)

    # .ic from the other state
    nodes = spice.loop_nodes(setup)
    text = spice.loop_deck(setup, "tt", [block(setup, goal)], spice.options_text())
    default = next(ln for ln in text.splitlines() if ln.startswith(".ic "))
    names = re.findall(r"v\((\S+?)\)=", default)
    assert [n.removeprefix("xdut.") for n in names] == nodes
    assert default == ".ic " + " ".join(f"v({name})=0" for name in names)
    written = {n: settled[start][n] for n in nodes}
    forced = ".ic " + " ".join(f"v({name})={written[n]:.6g}" for name, n in zip(names, nodes))
    assert any(rail(v) == 1 for v in written.values())
    storage = [n for n in nodes if {rail(settled[when][n]) for when in (target, start)} == {0, 1}]
    assert "q" in storage and len(storage) > 1
    for n in storage:
        assert rail(written[n]) == 1 - rail(settled[target][n]), n

    # Q is printed at t=0 as well, to show that ngspice took the forced start.
    text = text.replace(default, forced).replace("\nlinearize\n", "\nlinearize\nprint v(q)[0]\n")
    assert text.count("print v(q)[0]") == 1
    trans, raw = run_loop(sky130, setup, text, tmp_path / "forced")
    q_start = float(re.search(r"^v\(q\)\[0\] = (\S+)$", raw, re.M).group(1))
    (tran,) = trans.values()
    assert rail(q_start) == 1 - want, q_start
    assert measure.reached_ok(want, tran.volts["q"], TT.vdd), tran.volts["q"]
    for n in storage:
        assert rail(tran.volts[n]) == rail(settled[target][n]), n
