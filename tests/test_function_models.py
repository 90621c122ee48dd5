from __future__ import annotations

import itertools

import pytest

from leakwatch import cellmodel, kit, probability
from leakwatch.errors import InputError


@pytest.mark.parametrize("cell, reachable, impossible", [
    ("dfbbp_1", 20, 12), ("sdfxtp_1", 32, 0), ("edfxtp_1", 16, 0), ("sdlclkp_1", 12, 4),
    ("inv_1", 2, 0), ("nand2_1", 4, 0), ("dlxtn_2", 6, 2), ("dfrtp_4", 12, 4),
])
def test_counts(enumerated, cell, reachable, impossible):
    r, imp = enumerated[cell]
    assert (len(r), len(imp)) == (reachable, impossible)


def test_all_eight_cells_have_104_states(enumerated):
    assert sum(len(r) for r, _ in enumerated.values()) == 104


def term(names, values) -> str:
    """The `when` product of pins at these levels."""
    return "&".join(name if value else "!" + name for name, value in zip(names, values))


def table_of(r, imp, var: str) -> tuple[dict, dict]:
    """Reachable states as {(inputs..., stored): when} and impossible ones as {...: rule}."""
    return ({(*dict(s.inputs).values(), dict(s.stored)[var]): s.when for s in r},
            {(*dict(x.inputs).values(), dict(x.stored)[var]): x.rule for x in imp})


# RESET_B, SET_B -> forced IQ, Q_N and the rule of the other IQ (both high leave IQ free)
DFBBP_1_CONTROLS = {
    (0, 0): (1, 0, "clear and preset both asserted force IQ=1 (clear_preset_var1)"),
    (0, 1): (0, 1, "asserted clear forces IQ=0"),
    (1, 0): (1, 0, "asserted preset forces IQ=1"),
}


def test_dfbbp_1_states_against_a_truth_table(models, enumerated):
    m = models["dfbbp_1"]
    st = m.storage[0]
    assert m.inputs == ["CLK", "D", "RESET_B", "SET_B"]
    assert [(p.name, p.function_text) for p in m.outputs] == [("Q", "IQ"), ("Q_N", "IQ_N")]
    assert (st.clear_preset_var1, st.clear_preset_var2) == ("H", "L")

    reachable, impossible = {}, {}
    for row in itertools.product((0, 1), repeat=5):
        *inputs, iq = row
        control = DFBBP_1_CONTROLS.get(tuple(inputs[2:]))
        if control is None:
            reachable[row] = term(m.inputs + ["Q"], row)
        elif control[0] == iq:
            reachable[row] = term(m.inputs, inputs)
        else:
            impossible[row] = control[2]
    assert (len(reachable), len(impossible)) == (20, 12)
    assert table_of(*enumerated["dfbbp_1"], "IQ") == (reachable, impossible)

    # With both asserted, Q follows clear_preset_var1 and Q_N follows clear_preset_var2 rather than !Q.
    for row in reachable:
        *inputs, iq = row
        env = dict(zip(m.inputs, inputs))
        control = DFBBP_1_CONTROLS.get(tuple(inputs[2:]))
        assert m.forced(st, {**env, "IQ": iq}) == (control[0] if control else None), row
        outputs = m.full_env(env, {"IQ": iq})
        assert (outputs["Q"], outputs["Q_N"]) == (iq, control[1] if control else 1 - iq), row


@pytest.mark.parametrize("cell, pins, reads", [
    ("sdfxtp_1", ["CLK", "D", "SCD", "SCE"], {"D", "SCD", "SCE"}),
    ("edfxtp_1", ["CLK", "D", "DE"], {"D", "DE", "IQ"}),        # DE low feeds Q back
])
def test_flop_without_clear_or_preset_holds_every_state(models, enumerated, cell, pins, reads):
    m = models[cell]
    st = m.storage[0]
    assert m.inputs == pins
    assert [(p.name, p.function_text) for p in m.outputs] == [("Q", "IQ")]
    assert (st.kind, st.clear, st.preset) == ("ff", None, None)
    assert st.next_state.names() == reads

    rows = list(itertools.product((0, 1), repeat=len(pins) + 1))
    assert table_of(*enumerated[cell], "IQ") == ({row: term(pins + ["Q"], row) for row in rows}, {})
    assert all(s.free == ("IQ",) for s in enumerated[cell][0])
    for row in rows:
        env = {**dict(zip(pins, row)), "IQ": row[-1]}
        assert m.forced(st, env) is None, row
        assert m.full_env(dict(zip(pins, row)), {"IQ": row[-1]})["Q"] == row[-1]


def _edge(m, before: dict, stored: dict) -> int:
    """Stored value after CLK rises from 0 with the other inputs held."""
    return m.step({**before, "CLK": 0}, {**before, "CLK": 1}, stored)["IQ"]


# CLK, D, RESET_B, IQ and the state's `when`, or None where the clear makes the state impossible
DFRTP_4_TABLE = [
    (0, 0, 0, 0, "!CLK&!D&!RESET_B"),
    (0, 0, 0, 1, None),
    (0, 0, 1, 0, "!CLK&!D&RESET_B&!Q"),
    (0, 0, 1, 1, "!CLK&!D&RESET_B&Q"),
    (0, 1, 0, 0, "!CLK&D&!RESET_B"),
    (0, 1, 0, 1, None),
    (0, 1, 1, 0, "!CLK&D&RESET_B&!Q"),
    (0, 1, 1, 1, "!CLK&D&RESET_B&Q"),
    (1, 0, 0, 0, "CLK&!D&!RESET_B"),
    (1, 0, 0, 1, None),
    (1, 0, 1, 0, "CLK&!D&RESET_B&!Q"),
    (1, 0, 1, 1, "CLK&!D&RESET_B&Q"),
    (1, 1, 0, 0, "CLK&D&!RESET_B"),
    (1, 1, 0, 1, None),
    (1, 1, 1, 0, "CLK&D&RESET_B&!Q"),
    (1, 1, 1, 1, "CLK&D&RESET_B&Q"),
]


def test_dfrtp_4_states_against_a_truth_table(models, enumerated):
    m = models["dfrtp_4"]
    r, imp = enumerated["dfrtp_4"]
    assert m.inputs == ["CLK", "D", "RESET_B"]
    assert [(p.name, p.function_text) for p in m.outputs] == [("Q", "IQ")]

    reachable = {(*dict(s.inputs).values(), dict(s.stored)["IQ"]): s.when for s in r}
    impossible = {(*dict(x.inputs).values(), dict(x.stored)["IQ"]) for x in imp}
    assert reachable == {row[:4]: row[4] for row in DFRTP_4_TABLE if row[4]}
    assert impossible == {row[:4] for row in DFRTP_4_TABLE if row[4] is None}
    assert {x.rule for x in imp} == {"asserted clear forces IQ=0"}

    for clk, d, reset_b, iq, when in DFRTP_4_TABLE:
        env = {"CLK": clk, "D": d, "RESET_B": reset_b}
        assert m.forced(m.storage[0], {**env, "IQ": iq}) == (None if reset_b else 0), env
        if when:
            assert m.full_env(env, {"IQ": iq})["Q"] == iq, when


def test_dfrtp_4_capture_and_clear_by_hand(models):
    m = models["dfrtp_4"]
    for d, reset_b, q in itertools.product((0, 1), repeat=3):
        assert _edge(m, {"D": d, "RESET_B": reset_b}, {"IQ": q}) == (d if reset_b else 0)
        falling = m.step({"CLK": 1, "D": d, "RESET_B": reset_b}, {"CLK": 0, "D": d, "RESET_B": reset_b}, {"IQ": q})
        assert falling["IQ"] == (q if reset_b else 0)
    # releasing the clear keeps the cleared value
    assert m.step({"CLK": 0, "D": 1, "RESET_B": 0}, {"CLK": 0, "D": 1, "RESET_B": 1}, {"IQ": 0})["IQ"] == 0


def test_sdfxtp_1_scan_capture_by_hand(models):
    m = models["sdfxtp_1"]
    for d, scd, sce, q in itertools.product((0, 1), repeat=4):
        want = scd if sce else d          # SCE selects the scan data
        assert _edge(m, {"D": d, "SCD": scd, "SCE": sce}, {"IQ": q}) == want


def test_edfxtp_1_enable_capture_by_hand(models):
    m = models["edfxtp_1"]
    for d, de, q in itertools.product((0, 1), repeat=3):
        want = d if de else q             # DE low keeps Q: the next state reads IQ
        assert _edge(m, {"D": d, "DE": de}, {"IQ": q}) == want
    # no edge, no change
    assert m.step({"CLK": 1, "D": 1, "DE": 1}, {"CLK": 0, "D": 1, "DE": 1}, {"IQ": 0})["IQ"] == 0


def test_sdlclkp_1_statetable_by_hand(models):
    m = models["sdlclkp_1"]
    st = m.storage[0]
    assert (st.kind, st.var) == ("statetable", "M0")
    for clk, gate, sce in itertools.product((0, 1), repeat=3):
        env = {"CLK": clk, "GATE": gate, "SCE": sce}
        want = None if clk else int(gate or sce)     # CLK low: the latch is open to GATE|SCE
        assert m.forced(st, env) == want, env
        for m0 in (0, 1):
            assert m.full_env(env, {"M0": m0})["GCLK"] == (clk & m0)
    # a rising CLK closes the latch on the value it had; a falling CLK opens it
    assert m.step({"CLK": 0, "GATE": 1, "SCE": 0}, {"CLK": 1, "GATE": 1, "SCE": 0}, {"M0": 1})["M0"] == 1
    assert m.step({"CLK": 1, "GATE": 1, "SCE": 0}, {"CLK": 1, "GATE": 0, "SCE": 0}, {"M0": 1})["M0"] == 1
    assert m.step({"CLK": 1, "GATE": 0, "SCE": 0}, {"CLK": 0, "GATE": 0, "SCE": 0}, {"M0": 1})["M0"] == 0


# CLK, GATE, SCE, M0 and the state's `when`, or the rule that makes the combination impossible
SDLCLKP_1_TABLE = [
    (0, 0, 0, 0, "!CLK&!GATE&!SCE", None),
    (0, 0, 0, 1, None, "statetable row CLK=L GATE=L SCE=L forces M0=0"),
    (0, 0, 1, 0, None, "statetable row CLK=L GATE=L SCE=H forces M0=1"),
    (0, 0, 1, 1, "!CLK&!GATE&SCE", None),
    (0, 1, 0, 0, None, "statetable row CLK=L GATE=H SCE=L forces M0=1"),
    (0, 1, 0, 1, "!CLK&GATE&!SCE", None),
    (0, 1, 1, 0, None, "statetable row CLK=L GATE=H SCE=H forces M0=1"),
    (0, 1, 1, 1, "!CLK&GATE&SCE", None),
    (1, 0, 0, 0, "CLK&!GATE&!SCE&!GCLK", None),
    (1, 0, 0, 1, "CLK&!GATE&!SCE&GCLK", None),
    (1, 0, 1, 0, "CLK&!GATE&SCE&!GCLK", None),
    (1, 0, 1, 1, "CLK&!GATE&SCE&GCLK", None),
    (1, 1, 0, 0, "CLK&GATE&!SCE&!GCLK", None),
    (1, 1, 0, 1, "CLK&GATE&!SCE&GCLK", None),
    (1, 1, 1, 0, "CLK&GATE&SCE&!GCLK", None),
    (1, 1, 1, 1, "CLK&GATE&SCE&GCLK", None),
]


def test_sdlclkp_1_states_against_a_truth_table(models, enumerated):
    m = models["sdlclkp_1"]
    st = m.storage[0]
    assert m.inputs == ["CLK", "GATE", "SCE"]
    assert [(p.name, p.function_text) for p in m.outputs] == [("GCLK", "(CLK*M0)")]
    # the kit's table: "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N"
    assert st.table_inputs == ("CLK", "GATE", "SCE")
    assert st.table_rows == ((("L", "L", "L"), "L"), (("L", "L", "H"), "H"), (("L", "H", "L"), "H"),
                             (("L", "H", "H"), "H"), (("H", "-", "-"), "N"))

    reachable = {row[:4]: row[4] for row in SDLCLKP_1_TABLE if row[4]}
    impossible = {row[:4]: row[5] for row in SDLCLKP_1_TABLE if row[5]}
    assert (len(reachable), len(impossible)) == (12, 4)
    assert table_of(*enumerated["sdlclkp_1"], "M0") == (reachable, impossible)
    for s in enumerated["sdlclkp_1"][0]:
        assert s.free == (("M0",) if dict(s.inputs)["CLK"] else ()), s.when


def test_ring_cells_by_hand(models):
    inv, nand = models["inv_1"], models["nand2_1"]
    for a in (0, 1):
        assert inv.full_env({"A": a}, {})["Y"] == 1 - a
    for a, b in itertools.product((0, 1), repeat=2):
        assert nand.full_env({"A": a, "B": b}, {})["Y"] == 1 - (a & b)


def test_every_cell_weights_sum_to_one(models, enumerated):
    for cell, (r, _) in enumerated.items():
        w = probability.weights(models[cell], r)
        assert sum(w.values()) == pytest.approx(1.0, abs=1e-12), cell


def test_edfxtp_1_weight_of_one_state_by_hand(models, enumerated):
    m = models["edfxtp_1"]
    r, _ = enumerated["edfxtp_1"]
    w = probability.weights(m, r)
    # P(Q) is the fixed point of p = P(D&DE) + P(!DE) p = 0.25 + 0.5 p, so 0.5;
    # !CLK&D&!DE&Q: 0.5 * 0.5 * 0.5 * 0.5 = 0.0625
    state = next(s for s in r if s.when == "!CLK&D&!DE&Q")
    assert w[state.id] == pytest.approx(0.0625, abs=1e-15)
    assert probability.stored_probability(m, "IQ", {"CLK": 0.5, "D": 0.5, "DE": 0.5}) == pytest.approx(0.5, rel=1e-6, abs=0)
    # with P(D) = 0.8 the fixed point is P(D) = 0.8: 0.4 / (1 - 0.5)
    assert probability.stored_probability(m, "IQ", {"CLK": 0.5, "D": 0.8, "DE": 0.5}) == pytest.approx(0.8, rel=1e-6, abs=0)


def test_dfrtp_4_weights_by_hand(models, enumerated):
    # RESET_B low forces Q low, so only the inputs weigh. RESET_B high leaves Q free at P(Q) = P(D).
    m = models["dfrtp_4"]
    r, _ = enumerated["dfrtp_4"]
    cases = [(None, 0.5 ** 3, 0.5 ** 4), ({"RESET_B": 0.9}, 0.1 * 0.25, 0.9 * 0.25 * 0.5)]
    for given, cleared, free in cases:
        w = probability.weights(m, r, given)
        for s in r:
            want = free if dict(s.inputs)["RESET_B"] else cleared
            assert w[s.id] == pytest.approx(want, abs=1e-15), (given, s.when)
        assert sum(w.values()) == pytest.approx(1.0, abs=1e-12)


def test_sdlclkp_1_latch_probability_by_hand(models, enumerated):
    m = models["sdlclkp_1"]
    r, _ = enumerated["sdlclkp_1"]
    assert probability.stored_probability(m, "M0", {p: 0.5 for p in m.inputs}) == pytest.approx(0.75, rel=1e-6, abs=0)
    w = {s.when: v for s, v in zip(r, (probability.weights(m, r)[s.id] for s in r))}
    assert w["CLK&GATE&SCE&GCLK"] == pytest.approx(0.125 * 0.75, rel=1e-6, abs=0)
    assert w["CLK&GATE&SCE&!GCLK"] == pytest.approx(0.125 * 0.25, rel=1e-6, abs=0)
    assert w["!CLK&GATE&SCE"] == pytest.approx(0.125, rel=1e-6, abs=0)
    # GATE=0.9, SCE=0.5: P(GATE|SCE) = 1 - 0.1 * 0.5 = 0.95
    assert probability.stored_probability(m, "M0", {"CLK": 0.5, "GATE": 0.9, "SCE": 0.5}) == pytest.approx(0.95, rel=1e-6, abs=0)


@pytest.mark.parametrize("table, match", [
    ("L L L : - : L,H - - : - : N,R - - : - : H", "not modelled"),     # an edge row
    ("L L L : L : L", "not modelled"),                                  # reads the current state
    ("L L : - : L", "does not parse"),                                  # a column short
    ("L L L : - : X", "not modelled"),                                  # unknown next value
])
def test_statetable_not_modelled_fails_by_name(table, match):
    class Group:
        args = ["CLK GATE SCE", "M0"]

        def __getitem__(self, k):
            return table if k == "table" else None
    with pytest.raises(InputError, match=match):
        cellmodel.parse_statetable("made_up", Group())


def test_statetable_with_no_matching_row_fails(models):
    m = models["sdlclkp_1"]
    st = cellmodel.Storage("statetable", "M0", None, table_inputs=("CLK", "GATE", "SCE"),
                           table_rows=((("L", "L", "L"), "L"),))
    with pytest.raises(InputError, match="no statetable row"):
        m.forced(st, {"CLK": 1, "GATE": 0, "SCE": 0})


def test_report_lists_each_impossible_state_with_its_rule(enumerated, tmp_path):
    from leakwatch import compare
    r, imp = enumerated["dfbbp_1"]
    errors = [compare.StateError(s.id, s.when, s.when, (2 + k) * 1e-12, 2e-12) for k, s in enumerate(r)]
    cur = {s.id: {"VPWR": 1e-13, "VPB": 1e-12, "VNB": -5e-13, "VGND": -6e-13} for s in r}
    why = {s.id: {"gidl": 9e-13, "dominant": ("X1", "pfet_01v8_hvt w=0.42", "GIDL", 8e-13)} for s in r}
    why[r[0].id] = None                                     # written from its settled transient
    txt, _png = compare.cell_report(compare.CellMedian("dfbbp_1", errors), tmp_path, "test", "test", 25.0, cur, 1e-12,
                                    imp, why)
    text = txt.read_text()
    assert "Impossible combinations (12, not simulated)" in text
    assert text.count("| asserted clear forces IQ=0 |") == 4          # RESET_B low, SET_B high, Q=1
    assert text.count("| asserted preset forces IQ=1 |") == 4         # SET_B low, RESET_B high, Q=0
    assert text.count("| clear and preset both asserted force IQ=1 (clear_preset_var1) |") == 4
    assert text.count("| X1 pfet_01v8_hvt w=0.42 GIDL | 0.8 |") == len(r) - 1
    assert text.count("none (written from the settled transient)") == 1


def test_device_labels_read_model_and_width(setups, sky130):
    # the kit's netlist writes w=650000u, the extraction w=0.65; both read in um
    assert setups["inv_1"].subckt.labels() == {"X0": "nfet_01v8 w=0.65", "X1": "pfet_01v8_hvt w=1"}
    kit_labels = kit.parse_subckt(kit.subckt_text(sky130, "inv_1")).labels()
    assert sorted(kit_labels.values()) == ["nfet_01v8 w=0.65", "pfet_01v8_hvt w=1"]


def test_device_labels_garbled_width_fails():
    with pytest.raises(InputError, match="1e\\+06q"):
        kit.parse_subckt(".subckt c A Y\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06q l=150000u\n.ends\n")
