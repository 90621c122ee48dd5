from __future__ import annotations

import pytest

from leakwatch import measure, study
from leakwatch.errors import InputError

OPTIONS = "gmin=1e-18 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear"


def state(vpwr: float, vpb: float, vnb: float = -1e-16, vgnd: float | None = None) -> measure.Measured:
    cur = {"VPWR": vpwr, "VPB": vpb, "VNB": vnb, "VGND": -(vpwr + vpb + vnb) if vgnd is None else vgnd}
    return measure.Measured("dlxtn_2", "ss_n40C_1v28", "s00_", "!D&!GATE_N", 1.28, 10.0, 100, "op", cur, cur, cur,
                            cur, cur, "", measure.floor(cur), 0.0, 0.0)


def test_points_are_each_sections_two_corners():
    names = [c.name for c in study.points()]
    assert names == [f"{s}_{t}" for s in ("tt", "ff", "ss", "sf", "fs") for t in ("n40C_1v28", "100C_1v95")]


@pytest.mark.parametrize("name, factor, line", [
    ("gmin", 0.1, "gmin=1e-19 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=1000 method=gear"),
    ("reltol", 0.1, "gmin=1e-18 abstol=1e-16 reltol=1e-05 vntol=1e-7 itl1=1000 method=gear"),
    ("itl1", 10.0, "gmin=1e-18 abstol=1e-16 reltol=1e-4 vntol=1e-7 itl1=10000 method=gear")])
def test_one_option_varied(name, factor, line):
    assert study.varied(OPTIONS, name, factor) == line


def test_varied_option_the_line_lacks_fails():
    with pytest.raises(InputError, match="options lack gmin"):
        study.varied("reltol=1e-4", "gmin", 0.1)


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_move_of_the_largest_pin_just_past_a_tenth_of_a_percent(factor, ok):
    chosen = state(10e-12, 50e-12)
    for sign in (1, -1):
        vgnd = chosen.currents["VGND"] * (1 + sign * factor * 1e-3)
        by_pin = {m.pin: m for m in study.moves("dlxtn_2", "c", "w", chosen, state(10e-12, 50e-12, vgnd=vgnd))}
        assert (by_pin["VGND"].ratio <= 1) is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_move_of_a_small_pin_just_past_the_floor(factor, ok):
    # VNB carries 0.1 fA of a 60 pA state: the floor of the chosen state, 1e-3 of its largest
    # pg current, bounds its move
    chosen = state(10e-12, 50e-12)
    floor = measure.floor(chosen.currents)
    assert floor == pytest.approx(60e-15, rel=1e-3, abs=0)
    for sign in (1, -1):
        other = state(10e-12, 50e-12, vnb=-1e-16 + sign * factor * floor, vgnd=chosen.currents["VGND"])
        by_pin = {m.pin: m for m in study.moves("dlxtn_2", "c", "w", chosen, other)}
        assert (by_pin["VNB"].ratio <= 1) is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_move_of_a_cold_state_just_past_one_femtoampere(factor, ok):
    # a 0.1 pA state: its floor is the absolute 1e-15 A
    chosen = state(0.05e-12, 0.05e-12)
    assert measure.floor(chosen.currents) == 1e-15
    other = state(0.05e-12 + factor * 1e-15, 0.05e-12, vgnd=chosen.currents["VGND"])
    by_pin = {m.pin: m for m in study.moves("dlxtn_2", "c", "w", chosen, other)}
    assert (by_pin["VPWR"].ratio <= 1) is ok


def test_worst_move_in_both_orders_and_ties():
    chosen = state(10e-12, 50e-12)
    small = study.moves("a_cell", "c", "w", chosen, state(10e-12, 50.01e-12))
    large = study.moves("b_cell", "c", "w", chosen, state(10.2e-12, 50e-12))
    top = study.worst(small + large)
    assert top.cell == "b_cell" and top.pin == "VPWR"
    assert study.worst(large + small) == top
    tie = study.moves("a_cell", "c", "w", chosen, state(10.2e-12, 50e-12))
    assert study.worst(large + tie).cell == "a_cell" and study.worst(tie + large).cell == "a_cell"
    assert study.worst([]) is None
