from __future__ import annotations

import pytest

from leakwatch import states


def by_inputs(state) -> dict:
    return dict(state.inputs)


@pytest.mark.parametrize("cell, reachable, impossible, rule", [
    ("dlxtn_2", 6, 2, "transparent latch"),
    ("inv_1", 2, 0, None),
    ("nand2_1", 4, 0, None),
    ("dfrtp_4", 12, 4, "asserted clear"),
])
def test_counts_and_rules(enumerated, cell, reachable, impossible, rule):
    r, imp = enumerated[cell]
    assert len(r) == reachable
    assert len(imp) == impossible
    assert len(r) + len(imp) == 2 ** (len(r[0].inputs) + len(r[0].stored))
    for x in imp:
        assert rule in x.rule


def test_dlxtn_2_impossible_are_open_latch_with_q_not_d(enumerated):
    _, imp = enumerated["dlxtn_2"]
    for x in imp:
        ins, st = dict(x.inputs), dict(x.stored)
        assert ins["GATE_N"] == 0
        assert st["IQ"] != ins["D"]


def test_dfrtp_4_impossible_are_cleared_with_q_high(enumerated):
    _, imp = enumerated["dfrtp_4"]
    for x in imp:
        assert dict(x.inputs)["RESET_B"] == 0
        assert dict(x.stored)["IQ"] == 1


def test_state_ids_are_unique(enumerated):
    for cell, (r, _) in enumerated.items():
        assert len({s.id for s in r}) == len(r), cell
        assert len({s.when for s in r}) == len(r), cell


def test_dfrtp_4_when_names_q_only_where_free(enumerated):
    r, _ = enumerated["dfrtp_4"]
    for s in r:
        names = set(s.when.replace("!", "").split("&"))
        if by_inputs(s)["RESET_B"] == 0:
            assert "Q" not in names, s.when
            assert s.free == ()
        else:
            assert "Q" in names, s.when
            assert s.free == ("IQ",)
    whens = {s.when for s in r}
    assert "CLK&D&RESET_B&!Q" in whens
    assert "!CLK&!D&!RESET_B" in whens


def test_dlxtn_2_when_names_q_only_where_free(enumerated):
    r, _ = enumerated["dlxtn_2"]
    for s in r:
        names = set(s.when.replace("!", "").split("&"))
        assert names >= {"D", "GATE_N"}
        if by_inputs(s)["GATE_N"] == 0:
            assert "Q" not in names, s.when
        else:
            assert "Q" in names, s.when
    assert {s.when for s in r} == {"!D&!GATE_N", "D&!GATE_N", "!D&GATE_N&!Q", "!D&GATE_N&Q",
                                   "D&GATE_N&!Q", "D&GATE_N&Q"}


def test_when_covers_its_own_state_only(models, enumerated):
    for cell, (r, _) in enumerated.items():
        for s in r:
            assert states.state_for_when(models[cell], r, s.when) == [s]


@pytest.mark.parametrize("cell, count", [("dlxtn_2", 6), ("inv_1", 2), ("nand2_1", 4), ("dfrtp_4", 12)])
def test_shipped_when_maps_to_one_state(shipped_tt, models, enumerated, cell, count):
    r, _ = enumerated[cell]
    groups = shipped_tt.cells[cell].get_groups("leakage_power")
    whens = [str(g["when"]).strip('"') for g in groups if g["when"] is not None]
    assert len(whens) == count
    matched = []
    for w in whens:
        found = states.state_for_when(models[cell], r, w)
        assert len(found) == 1, (w, [s.when for s in found])
        matched.append(found[0].id)
    # and the shipped strings cover every reachable state once
    assert sorted(matched) == sorted(s.id for s in r)
