import pytest

from leakwatch import compare, probability
from leakwatch.errors import InputError


def by_when(model, states, given=None):
    w = probability.weights(model, states, given)
    return {s.when: w[s.id] for s in states}


def test_dlxtn_2_weights(models, enumerated):
    w = by_when(models["dlxtn_2"], enumerated["dlxtn_2"][0])
    # GATE_N low: Q forced, weight P(D) P(!GATE_N); GATE_N high: Q free with P(Q) = P(D) = 0.5
    assert w["D&!GATE_N"] == pytest.approx(0.25, rel=1e-6, abs=0)
    assert w["!D&!GATE_N"] == pytest.approx(0.25, rel=1e-6, abs=0)
    for when in ("D&GATE_N&Q", "D&GATE_N&!Q", "!D&GATE_N&Q", "!D&GATE_N&!Q"):
        assert w[when] == pytest.approx(0.125, rel=1e-6, abs=0)
    assert sum(w.values()) == pytest.approx(1.0, abs=1e-12)


def test_dfrtp_4_weights_with_a_given_probability(models, enumerated):
    w = by_when(models["dfrtp_4"], enumerated["dfrtp_4"][0], {"RESET_B": 0.99})
    assert sum(w.values()) == pytest.approx(1.0, abs=1e-12)
    # RESET_B high, Q free with P(Q) = P(D) = 0.5: 0.99 * 0.5 * 0.5 * 0.5
    assert w["CLK&D&RESET_B&Q"] == pytest.approx(0.99 * 0.125, rel=1e-6, abs=0)
    # RESET_B low forces Q low: 0.01 * 0.5 * 0.5
    assert w["CLK&D&!RESET_B"] == pytest.approx(0.01 * 0.25, rel=1e-6, abs=0)


def test_stored_probability_fixed_point(models):
    # next state reading IQ: p = 0.25 + 0.5 p -> 0.5, as for the enable flop of §8.1
    from leakwatch import boolexpr
    from leakwatch.cellmodel import CellModel, Storage
    st = Storage("ff", "IQ", "IQ_N", clocked_on=boolexpr.parse("CLK"),
                 next_state=boolexpr.parse("(D&DE) | (IQ&!DE)"))
    m = CellModel("made_up", ["CLK", "D", "DE"], [], [st], [], [])
    assert probability.stored_probability(m, "IQ", {"CLK": 0.5, "D": 0.5, "DE": 0.5}) == pytest.approx(0.5, rel=1e-6, abs=0)
    assert probability.stored_probability(m, "IQ", {"CLK": 0.5, "D": 0.9, "DE": 0.5}) == pytest.approx(0.9, rel=1e-6, abs=0)


@pytest.mark.parametrize("total, ok", [(1 + 0.99e-12, True), (1 - 0.99e-12, True),
                                       (1 + 1.01e-12, False), (1 - 1.01e-12, False)])
def test_weights_sum_just_past_the_bound(total, ok):
    if ok:
        probability.check_sum("dlxtn_2", total)
    else:
        with pytest.raises(InputError, match="sum to"):
            probability.check_sum("dlxtn_2", total)


@pytest.mark.parametrize("text", ["RESET_B", "RESET_B=x", "RESET_B=1.01", "RESET_B=-0.01", "RESET_B=nan",
                                  ":RESET_B=0.5", "dfrtp_4:=0.5", "=0.5"])
def test_bad_probability(text):
    with pytest.raises(InputError):
        probability.parse_probability(text)


def test_probability_forms():
    assert probability.parse_probability("dfrtp_4:D=0.2") == ("dfrtp_4", "D", 0.2)
    assert probability.parse_probability("D=1") == (None, "D", 1.0)


@pytest.fixture
def two(models):
    return {"inv_1": models["inv_1"], "nand2_1": models["nand2_1"]}


def test_bare_pin_reaches_every_cell_with_it_and_a_cell_pin_wins_in_either_order(two):
    for items in (["A=0.2", "nand2_1:A=0.7"], ["nand2_1:A=0.7", "A=0.2"]):
        assert probability.cell_probabilities(items, two) == {"inv_1": {"A": 0.2}, "nand2_1": {"A": 0.7}}
    assert probability.cell_probabilities(["sky130_fd_sc_hd__inv_1:A=0.9"], two) == {"inv_1": {"A": 0.9}}
    assert probability.cell_probabilities(["B=0.9"], two) == {"nand2_1": {"B": 0.9}}
    assert probability.cell_probabilities(None, two) == {}


@pytest.mark.parametrize("items, name", [(["dfrtp_4:D=0.2"], "dfrtp_4"), (["inv_1:B=0.2"], "inv_1 has no input B"),
                                         (["NOPIN=0.5"], "NOPIN"), (["A=0.2", "A=0.3"], "A twice"),
                                         (["inv_1:A=0.2", "inv_1:A=0.2"], "inv_1:A twice")])
def test_probability_of_no_cell_or_pin_of_the_run_fails(two, items, name):
    with pytest.raises(InputError, match=name):
        probability.cell_probabilities(items, two)


def test_worst_and_least_in_both_orders():
    a = {"s1": 3.0, "s2": 1.0, "s3": 2.0}
    b = {"s3": 2.0, "s2": 1.0, "s1": 3.0}
    assert compare.worst_and_least(a) == ("s1", "s2")
    assert compare.worst_and_least(b) == ("s1", "s2")
    c = {"s1": 1.0, "s2": 3.0}
    d = {"s2": 3.0, "s1": 1.0}
    assert compare.worst_and_least(c) == ("s2", "s1")
    assert compare.worst_and_least(d) == ("s2", "s1")
    with pytest.raises(InputError):
        compare.worst_and_least({})


def test_median_of_unequal_errors_in_both_orders():
    def cm(rels):
        return compare.CellMedian("x", [compare.StateError(f"s{i}", "w", "w", 1.0 + r, 1.0)
                                        for i, r in enumerate(rels)])
    assert cm([0.1, -0.5, 0.3]).median_pct == pytest.approx(30.0, rel=1e-6, abs=0)
    assert cm([0.3, -0.5, 0.1]).median_pct == pytest.approx(30.0, rel=1e-6, abs=0)
    assert cm([-0.2, 0.4]).median_pct == pytest.approx(30.0, rel=1e-6, abs=0)
