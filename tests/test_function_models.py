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


def test_dfbbp_1_forced_values_by_hand(models, enumerated):
    m = models["dfbbp_1"]
    r, imp = enumerated["dfbbp_1"]
    # the truth table: SET_B low presets (Q=1), RESET_B low clears (Q=0); both low: clear_preset_var1 H
    # and clear_preset_var2 L, so Q=1 and Q_N=0; both high: Q free
    for ins in itertools.product((0, 1), repeat=4):
        env = dict(zip(m.inputs, ins))
        want = {(0, 0): 1, (0, 1): 0, (1, 0): 1, (1, 1): None}[(env["RESET_B"], env["SET_B"])]
        assert m.forced(m.storage[0], env) == want, env
    both = m.full_env({"CLK": 0, "D": 0, "RESET_B": 0, "SET_B": 0}, {"IQ": 1})
    assert (both["Q"], both["Q_N"]) == (1, 0)
    one = m.full_env({"CLK": 0, "D": 0, "RESET_B": 0, "SET_B": 1}, {"IQ": 0})
    assert (one["Q"], one["Q_N"]) == (0, 1)
    rules = {x.rule for x in imp}
    assert rules == {"asserted clear forces IQ=0", "asserted preset forces IQ=1",
                     "clear and preset both asserted force IQ=1 (clear_preset_var1)"}
    assert "!CLK&!D&!RESET_B&!SET_B" in {s.when for s in r}          # forced: Q not named
    assert "CLK&D&RESET_B&SET_B&Q" in {s.when for s in r}            # free: named through Q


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


def test_sdlclkp_1_statetable_by_hand(models, enumerated):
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
    _, imp = enumerated["sdlclkp_1"]
    for x in imp:
        ins, stv = dict(x.inputs), dict(x.stored)
        assert ins["CLK"] == 0 and stv["M0"] != int(ins["GATE"] or ins["SCE"])
        assert x.rule.startswith("statetable row CLK=L")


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
    assert probability.stored_probability(m, "IQ", {"CLK": 0.5, "D": 0.5, "DE": 0.5}) == pytest.approx(0.5)
    # with P(D) = 0.8 the fixed point is P(D) = 0.8: 0.4 / (1 - 0.5)
    assert probability.stored_probability(m, "IQ", {"CLK": 0.5, "D": 0.8, "DE": 0.5}) == pytest.approx(0.8)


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
    assert probability.stored_probability(m, "M0", {p: 0.5 for p in m.inputs}) == pytest.approx(0.75)
    w = {s.when: v for s, v in zip(r, (probability.weights(m, r)[s.id] for s in r))}
    assert w["CLK&GATE&SCE&GCLK"] == pytest.approx(0.125 * 0.75)
    assert w["CLK&GATE&SCE&!GCLK"] == pytest.approx(0.125 * 0.25)
    assert w["!CLK&GATE&SCE"] == pytest.approx(0.125)
    # GATE=0.9, SCE=0.5: P(GATE|SCE) = 1 - 0.1 * 0.5 = 0.95
    assert probability.stored_probability(m, "M0", {"CLK": 0.5, "GATE": 0.9, "SCE": 0.5}) == pytest.approx(0.95)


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
