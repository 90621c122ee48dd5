import re

import pytest

from leakwatch import kit, measure, results, spice
from tests.test_uc1_cells import block, rail, run_loop
from tests.test_uc1_cells import state as cell_state

TT = kit.parse_corner("tt_025C_1v80")
HOLD = measure.HOLDS[0]
PAIR = ("CLK&D&RESET_B&Q", "CLK&D&RESET_B&!Q")


def state(enumerated, when: str):
    return cell_state(enumerated, "dfrtp_4", when)


# ---------------------------------------------------------------- power-up forced the other way

@pytest.fixture(scope="module")
def settled_pair(sky130, setups, enumerated, tmp_path_factory):
    """when -> node voltages at t_hold of CLK&D&RESET_B with Q high and with Q low."""
    setup = setups["dfrtp_4"]
    targets = [state(enumerated, when) for when in PAIR]
    text = spice.loop_deck(setup, "tt", [block(setup, s) for s in targets], spice.options_text())
    trans, _raw = run_loop(sky130, setup, text, tmp_path_factory.mktemp("pair"))
    return {s.when: trans[s.id].volts for s in targets}


@pytest.mark.parametrize("target, start", [PAIR, PAIR[::-1]])
def test_plan_reaches_its_target_from_the_opposite_stored_state(sky130, setups, enumerated, settled_pair,
                                                                tmp_path, target, start):
    setup = setups["dfrtp_4"]
    nodes = spice.loop_nodes(setup)
    goal = state(enumerated, target)
    text = spice.loop_deck(setup, "tt", [block(setup, goal)], spice.options_text())

    # .ic from the other state
    default = next(ln for ln in text.splitlines() if ln.startswith(".ic "))
    names = re.findall(r"v\((\S+?)\)=", default)
    assert [n.removeprefix("xdut.") for n in names] == nodes
    written = {n: settled_pair[start][n] for n in nodes}
    forced = ".ic " + " ".join(f"v({name})={written[n]:.6g}" for name, n in zip(names, nodes))
    assert default == ".ic " + " ".join(f"v({name})=0" for name in names)
    assert any(rail(v) == 1 for v in written.values())
    storage = [n for n in nodes if {rail(settled_pair[w][n]) for w in PAIR} == {0, 1}]
    assert "q" in storage and len(storage) > 1
    for n in storage:
        assert rail(written[n]) == 1 - rail(settled_pair[target][n]), n

    # Q is printed at t=0 as well, to show that ngspice took the forced start.
    text = text.replace(default, forced).replace("\nlinearize\n", "\nlinearize\nprint v(q)[0]\n")
    assert text.count("print v(q)[0]") == 1
    trans, raw = run_loop(sky130, setup, text, tmp_path / "x")
    q_start = float(re.search(r"^v\(q\)\[0\] = (\S+)$", raw, re.M).group(1))
    (tran,) = trans.values()
    want = dict(goal.stored)["IQ"]
    assert rail(q_start) == 1 - want, q_start
    assert measure.reached_ok(want, tran.volts["q"], TT.vdd), tran.volts["q"]
    for n in storage:
        assert rail(tran.volts[n]) == rail(settled_pair[target][n]), n


# ---------------------------------------------------------------- one round of every state at tt

@pytest.fixture(scope="module")
def round_at_tt(setups, enumerated, tmp_path_factory):
    """run_round of every dfrtp_4 state at tt_025C_1v80, and per op session the state ids of its
    deck and those of the OP lines it printed."""
    folder = tmp_path_factory.mktemp("round")
    log = folder / "op_sessions.txt"
    real = spice.run_deck

    # The pool's workers are forked processes, so each op session is logged to a file.
    def logged(deck_text, spinit, run_dir=None):
        raw = real(deck_text, spinit, run_dir)
        if deck_text.startswith("leakwatch op check"):
            instances = re.findall(r"^\* (s\d+_\d+): ", deck_text, re.M)
            printed = re.findall(rf"^OP dfrtp_4 {TT.name} (s\d+_\d+) ", raw, re.M)
            with open(log, "a") as f:
                f.write(" ".join(sorted(instances)) + " | " + " ".join(sorted(printed)) + "\n")
        return raw

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(spice, "run_deck", logged)
        pool = spice.Pool(folder, workers=1, progress=False)
        found = results.run_round(pool, [setups["dfrtp_4"]], {("dfrtp_4", TT.name): (TT, enumerated["dfrtp_4"][0])},
                                  HOLD, spice.options_text())
    return found, log.read_text().splitlines()


def test_r21_cleared_states_close_kcl_with_reset_b_inside_the_floor(setups, enumerated, round_at_tt):
    found, _sessions = round_at_tt
    setup = setups["dfrtp_4"]
    cleared = [s for s in enumerated["dfrtp_4"][0] if not dict(s.inputs)["RESET_B"]]
    assert len(cleared) == 4
    for s in cleared:
        tran, errors, op = found[("dfrtp_4", TT.name, s.id)]
        assert not errors, (s.when, errors)
        assert abs(tran.inputs["RESET_B"]) <= measure.floor(tran.currents), (s.when, tran.inputs)
        written = measure.evaluate(ids=("dfrtp_4", TT.name, s.id, s.when), vdd=TT.vdd, tran=tran, tran_errors=errors,
                                   op=op, expected=results.expected_outputs(setup.model, s),
                                   devices=setup.subckt.devices, port_volts=results.port_volts(s, TT.vdd),
                                   gmin=spice.option_value("gmin"))
        assert measure.kcl(tran.currents, tran.inputs)[0], (s.when, tran.currents)
        assert written.written_from == "op" and measure.kcl(written.currents, op.op.inputs)[0], (s.when, written.currents)


def test_r56_op_deck_holds_one_instance_and_moves_it_between_corners(setups, enumerated):
    setup = setups["dfrtp_4"]
    hot = kit.parse_corner("tt_100C_1v80")
    seeds = [spice.Seed(c, {n: 0.5 for n in spice.loop_nodes(setup)}) for c in (TT, hot)]
    text = spice.op_deck(setup, "tt", enumerated["dfrtp_4"][0][0], seeds, spice.options_text())
    assert re.findall(r"^\.lib (\S+) ", text, re.M | re.I) == [f'"{setup.section_models("tt")}"']
    assert setup.section_models("tt").name == "tt.lib.spice"
    assert re.findall(r"^X(\S+) ", text, re.M) == ["dut"]
    # the second corner moves supply and seed, then reloads; the first is the deck as loaded
    assert text.count("\nreset\n") == 1 and text.index("BEGIN tt_025C_1v80") < text.index("alterparam vdd=1.8")
    assert text.count("option temp=") == 2 and "gminsteps=0 srcsteps=0" in text


def test_r56_one_op_session_a_state_solves_it(enumerated, round_at_tt):
    found, sessions = round_at_tt
    assert sorted(sessions) == sorted(f"{s.id} | {s.id}" for s in enumerated["dfrtp_4"][0])
    for s in enumerated["dfrtp_4"][0]:
        op = found[("dfrtp_4", TT.name, s.id)][2]
        assert op.solved and op.note is None, (s.when, op.note)
