from __future__ import annotations

import math
import re
from pathlib import Path

import pytest

from leakwatch import kit, measure, results, spice
from leakwatch.errors import InputError, RunFailure
from leakwatch.measure import THRESHOLDS, NotSettled

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EPS = 1e-9          # volts


def one_line(exc) -> bool:
    msg = str(exc.value)
    return bool(msg) and "\n" not in msg


# ---------------------------------------------------------------- result lines

GOOD = ("STATE dlxtn_2 tt_025C_1v80 s01_1 hold=10 tend=10 points=120 t_early=1 t_end=10 i_vpwr=1.25E-12 "
        "di_vpwr=0 i_vpb=2.5e-14 di_vpb=0 i_vnb=-3e-14 di_vnb=0 i_vgnd=-1.245e-12 di_vgnd=0")


def test_parse_line():
    f = measure.parse_line(GOOD, "STATE", "dlxtn_2")
    assert (f["corner"], f["state"], f["hold"], f["i_vpwr"]) == ("tt_025C_1v80", "s01_1", 10.0, 1.25e-12)


GARBLED = {
    "cut before any field": "STATE dlxtn_2 tt_025C_1v80 s01_1",
    "cut inside a field": GOOD.rsplit("=", 1)[0],
    "cut inside a number": GOOD.replace("i_vpwr=1.25E-12", "i_vpwr=1.25E-"),
    "a word for a number": GOOD + " x=abc",
    "empty value": GOOD + " x=",
    "empty name": GOOD + " =1",
    "a field twice": GOOD + " i_vpwr=1",
    "another kind": GOOD.replace("STATE", "OP", 1),
    "empty line": "",
}


@pytest.mark.parametrize("line", list(GARBLED.values()), ids=list(GARBLED))
def test_garbled_line(line):
    with pytest.raises(InputError) as exc:
        measure.parse_line(line, "STATE", "dlxtn_2")
    assert one_line(exc)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e999"])
def test_non_finite_value(value):
    with pytest.raises(InputError, match="non-finite"):
        measure.parse_line(GOOD.replace("i_vpwr=1.25E-12", f"i_vpwr={value}"), "STATE", "dlxtn_2")


def test_line_of_another_cell():
    with pytest.raises(InputError, match="inv_1"):
        measure.parse_line(GOOD, "STATE", "inv_1")


# ---------------------------------------------------------------- a made-up state
# Output q and one inner node a; one device, drain q, source and bulk at ground.

I_VPWR, I_VPB = 1.0e-12, 4.0e-12
SUPPLY = I_VPWR + I_VPB
FLOOR = 1e-3 * SUPPLY
CURRENTS = {"VPWR": I_VPWR, "VPB": I_VPB, "VNB": 0.0, "VGND": -SUPPLY}
DEVICES = [("XM1", "q", "a", "VGND", "VNB", "sky130_fd_pr__nfet_01v8")]
PORTS = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0, "D": 0.0}


def tran(**change) -> measure.Transient:
    t = measure.Transient(10.0, 10.0, 120, dict(CURRENTS), {p: 0.0 for p in measure.PG_PINS}, {"D": 0.0},
                          {"q": VDD, "a": 0.5})
    for k, v in change.items():
        setattr(t, k, v)
    return t


def point(**change) -> measure.OpPoint:
    o = measure.OpPoint(dict(CURRENTS), {"q": VDD}, {("XM1", p): 0.0 for p in measure.DEVICE_PARAMS})
    o.devices.update({("XM1", "id"): 2e-12, ("XM1", "igidl"): 1e-12, ("XM1", "ibd"): -1e-15})
    for k, v in change.items():
        setattr(o, k, v)
    return o


def op(note=None, **change) -> measure.OpRun:
    """Both ops solved from the seed and equal, unless changed (op=..., tight=...)."""
    run = measure.OpRun(point(), point(devices={}), note)
    for k, v in change.items():
        setattr(run, k, v)
    return run


def judge(t=None, o=None, gmin=1e-18, expected=None):
    return measure.evaluate(ids=("dlxtn_2", "tt_025C_1v80", "s01_1", "!D&GATE_N&Q"), vdd=VDD,
                            tran=t or tran(), tran_errors=[], op=o or op(),
                            expected=expected or {"q": 1}, devices=DEVICES, port_volts=PORTS, gmin=gmin)


def shifted(pin: str, amps: float) -> dict:
    return {**CURRENTS, pin: CURRENTS[pin] + amps}


def test_good_state():
    m = judge()
    assert m.written_from == "op" and m.op_note == ""
    assert m.power_w == pytest.approx(VDD * SUPPLY, rel=1e-6, abs=0)
    assert m.floor == pytest.approx(FLOOR, rel=1e-6, abs=0)
    assert m.gmin_bound == pytest.approx(1e-18 * VDD, rel=1e-6, abs=0)
    assert m.extra["dominant"] == ("XM1", "channel", 2e-12)      # gate a at 0.5 V: off


# reached
@pytest.mark.parametrize("rail, volts, ok", [(1, 0.9 * VDD + EPS, True), (1, 0.9 * VDD - EPS, False),
                                             (0, 0.1 * VDD - EPS, True), (0, 0.1 * VDD + EPS, False)])
def test_reached_just_past_ten_percent(rail, volts, ok):
    t = tran(volts={"q": volts, "a": 0.5})
    o = op(op=point(outputs={"q": rail * VDD}), tight=point(outputs={"q": rail * VDD}, devices={}))
    if ok:
        judge(t, o, expected={"q": rail})
    else:
        with pytest.raises(RunFailure, match=r"state not reached: dlxtn_2 !D&GATE_N&Q .* Q=") as exc:
            judge(t, o, expected={"q": rail})
        assert not isinstance(exc.value, NotSettled)


# the confirmed op: the transient approaches it
def test_written_value_is_the_op_where_the_transient_approaches_it():
    # the transient reads 1 % high at t_hold, 4 % at t_hold/10: a third of the way, so it approaches
    t = tran(currents=shifted("VPB", 0.01 * I_VPB), moves={**{p: 0.0 for p in CURRENTS}, "VPB": -0.03 * I_VPB})
    m = judge(t)
    assert m.written_from == "op"
    assert m.currents == CURRENTS
    assert m.tran_currents["VPB"] == pytest.approx(1.01 * I_VPB, rel=1e-6, abs=0)
    assert m.tran_early["VPB"] == pytest.approx(1.04 * I_VPB, rel=1e-6, abs=0)


@pytest.mark.parametrize("ratio, ok", [(0.49, True), (0.51, False)])
def test_approach_ratio_just_past_a_half(ratio, ok):
    # 2 % away at t_hold, 2 % / ratio at t_hold/10, on each side of the op
    for sign in (1, -1):
        now = sign * 0.02 * I_VPB
        early = now / ratio
        t = tran(currents=shifted("VPB", now), moves={**{p: 0.0 for p in CURRENTS}, "VPB": now - early})
        if ok:
            assert judge(t).written_from == "op"
        else:
            with pytest.raises(NotSettled, match=r"does not approach the op: I\(VPB\)"):
                judge(t)


def test_transient_that_stalls_fails():
    # 2 % above the op at t_hold/10 and at t_hold: settled elsewhere
    with pytest.raises(NotSettled, match=r"op and transient disagree: I\(VPB\)"):
        judge(tran(currents=shifted("VPB", 0.02 * I_VPB)))


def test_transient_that_moves_away_fails():
    t = tran(currents=shifted("VPB", 0.03 * I_VPB), moves={**{p: 0.0 for p in CURRENTS}, "VPB": 0.02 * I_VPB})
    with pytest.raises(NotSettled, match=r"does not approach the op: I\(VPB\)"):
        judge(t)


@pytest.mark.parametrize("pin", ["VPB", "VGND"])
def test_op_agreement_just_past_a_tenth_of_a_percent(pin):
    # the bound is the larger of 0.1 % of the pin and the floor (0.1 % of the largest pin)
    for factor, bad in ((0.99, False), (1.01, True)):
        t = tran(currents=shifted(pin, factor * FLOOR))
        assert (measure.op_problem(t, op(), {"q": 1}, VDD) is not None) is bad


def test_idle_pin_reading_round_off_of_opposite_signs_passes():
    # R23: VNB of a fA state reads +6.9e-18 A at t_hold and -4.2e-17 A in the operating point
    small = {"VPWR": 3.26e-14, "VPB": 0.0, "VNB": 6.9e-18, "VGND": -3.26e-14 - 6.9e-18}
    at_op = {**small, "VNB": -4.2e-17, "VGND": -3.26e-14 + 4.2e-17}
    o = op(op=point(currents=at_op), tight=point(currents=at_op, devices={}))
    assert measure.op_problem(tran(currents=small), o, {"q": 1}, VDD) is None


def test_idle_pin_just_past_the_floor_fails():
    small = {"VPWR": 3.26e-14, "VPB": 0.0, "VNB": 6.9e-18, "VGND": -3.26e-14 - 6.9e-18}
    at_op = {**small, "VNB": 6.9e-18 - 1.01e-15}
    o = op(op=point(currents=at_op), tight=point(currents=at_op, devices={}))
    assert "I(VNB)" in measure.op_problem(tran(currents=small), o, {"q": 1}, VDD)


# the tightened op
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_tightened_op_just_past_a_tenth_of_a_percent(factor, ok):
    for sign in (1, -1):
        o = op(tight=point(currents=shifted("VPB", sign * factor * FLOOR), devices={}))
        if ok:
            assert judge(o=o).written_from == "op"
        else:
            with pytest.raises(NotSettled, match=r"tightened operating point gives I\(VPB\)"):
                judge(o=o)


def test_op_holding_another_state_is_not_settled():
    with pytest.raises(NotSettled, match="seeded operating point holds another state"):
        judge(o=op(op=point(outputs={"q": 0.0})))
    with pytest.raises(NotSettled, match="tightened operating point holds another state"):
        judge(o=op(tight=point(outputs={"q": 0.0}, devices={})))


# no op solved from the seed: the settled transient
def test_fallback_writes_the_settled_transient_and_says_so():
    t = tran(currents={**shifted("VPB", 0.05 * I_VPB), "VGND": -SUPPLY - 0.05 * I_VPB})
    m = judge(t, op(note="op: Note: Transient op started"))
    assert m.written_from == "transient"
    assert m.currents["VPB"] == pytest.approx(1.05 * I_VPB, rel=1e-6, abs=0)
    assert m.op_note == "op: Note: Transient op started"
    assert m.op_currents is None and "dominant" not in m.extra


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_settled_transient_move_just_past_a_tenth_of_a_percent(factor, ok):
    # VGND is the largest current: its bound is 0.1 % of itself, which is also the floor
    for sign in (1, -1):
        t = tran(moves={**{p: 0.0 for p in CURRENTS}, "VGND": sign * factor * FLOOR})
        o = op(note="tightened op: Note: Starting source stepping")
        if ok:
            assert judge(t, o).written_from == "transient"
        else:
            with pytest.raises(NotSettled, match=r"I\(VGND\) moved .* no op was solved from the seed "
                                                 r"\(tightened op: Note: Starting source stepping\)"):
                judge(t, o)


def test_small_pin_moves_within_the_floor():
    # VNB carries nothing; it may move by up to the floor, 1e-3 of the largest pg current
    move = {p: 0.0 for p in CURRENTS}
    assert measure.move_problem(tran(moves={**move, "VNB": 0.99 * FLOOR})) is None
    assert "I(VNB)" in measure.move_problem(tran(moves={**move, "VNB": 1.01 * FLOOR}))


def test_no_op_line_and_no_note_is_a_failure():
    with pytest.raises(RunFailure, match="no OP line") as exc:
        judge(o=measure.OpRun(None, None))
    assert not isinstance(exc.value, NotSettled)


@pytest.mark.parametrize("line, note", [
    ("Note: Starting dynamic gmin stepping", True), ("Note: Starting true gmin stepping", True),
    ("Note: Starting source stepping", True), ("Note: Transient op started", True),
    ("Note: Compatibility modes selected: hs a", False), ("Doing analysis at TEMP = 25.000000", False)])
def test_fallback_notes(line, note):
    assert (measure.fallback_note(["BEGIN tt_025C_1v80", line]) is not None) is note


# the floor
def test_floor_relative_part():
    assert measure.floor({"VPWR": 1e-12, "VPB": -3e-12, "VNB": 0.0, "VGND": 2e-12}) == pytest.approx(3e-15, rel=1e-6, abs=0)


def test_floor_absolute_part():
    assert THRESHOLDS["floor_amps"] == 1e-15
    assert measure.floor({"VPWR": 1e-14, "VPB": 0.0, "VNB": 0.0, "VGND": -1e-14}) == 1e-15
    assert measure.floor({"VPWR": 1.01e-12, "VPB": 0.0, "VNB": 0.0, "VGND": -1.01e-12}) == pytest.approx(1.01e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_agreement_just_past_the_absolute_floor(factor, ok):
    assert measure.agrees(1e-17, 1e-17 + factor * 1e-15, 1e-3, 1e-15) is ok
    assert measure.agrees(1e-17 + factor * 1e-15, 1e-17, 1e-3, 1e-15) is ok


# KCL
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_kcl_just_past_the_floor(factor, ok):
    cur = {**CURRENTS, "VNB": factor * FLOOR}
    assert measure.kcl(cur, {})[0] is ok
    if not ok:
        o = op(op=point(currents=cur), tight=point(currents=cur, devices={}))
        with pytest.raises(RunFailure, match="KCL"):
            judge(tran(currents=cur), o)


def test_kcl_absolute_floor():
    cur = {"VPWR": 1e-14, "VPB": 0.0, "VNB": 0.0, "VGND": -1e-14}
    assert measure.kcl({**cur, "VNB": 0.99e-15}, {})[0]
    assert not measure.kcl({**cur, "VNB": 1.01e-15}, {})[0]


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_kcl_counts_every_input(factor, ok):
    # the pg pins close exactly; an input's current alone breaks the law, of either sign
    cur = {"VPWR": 1e-14, "VPB": 0.0, "VNB": 0.0, "VGND": -1e-14}
    for sign in (1, -1):
        assert measure.kcl(cur, {"D": 0.0, "CLK": sign * factor * 1e-15})[0] is ok
    # and inputs that cancel each other close it
    assert measure.kcl(cur, {"D": 5e-15, "CLK": -5e-15})[0]


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_kcl_of_the_written_op_counts_its_inputs(factor, ok):
    o = op(op=point(inputs={"D": factor * FLOOR}), tight=point(devices={}))
    if ok:
        assert judge(o=o).written_from == "op"
    else:
        with pytest.raises(RunFailure, match="pg and input currents"):
            judge(o=o)


# input current
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_input_current_just_past_the_floor(factor, ok):
    t = tran(inputs={"D": -factor * FLOOR})
    if ok:
        judge(t)
    else:
        with pytest.raises(NotSettled, match="input D draws"):
            judge(t)


@pytest.mark.parametrize("large, small", [(-1e-14, 1e-20), (1e-14, -1e-20)])
def test_input_check_takes_the_largest_magnitude_of_either_sign(large, small):
    for inputs in ({"D": large, "GATE_N": small}, {"GATE_N": small, "D": large}):
        t = tran(inputs=inputs)
        assert measure.input_problem(t).startswith("input D draws")
        with pytest.raises(NotSettled, match="input D draws"):
            judge(t)


# gmin bound: gmin x V(q) against 0.1 % of the supply current
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_gmin_bound_just_past(factor, ok):
    gmin = factor * 1e-3 * SUPPLY / VDD
    if ok:
        assert judge(gmin=gmin).gmin_bound == pytest.approx(factor * 1e-3 * SUPPLY, rel=1e-6, abs=0)
    else:
        with pytest.raises(RunFailure, match="gmin bound exceeded"):
            judge(gmin=gmin)


def test_gmin_bound_counts_both_junctions():
    # a pfet with its drain on q (1.7 V) and its source on the inner node n1 (0.4 V), bulk at
    # VPB (1.8 V): |1.7 - 1.8| + |0.4 - 1.8| = 1.5 V; the drain junction alone would give 0.1 V
    devices = [("XM2", "q", "a", "n1", "VPB", "sky130_fd_pr__pfet_01v8_hvt")]
    volts = {"q": 1.7, "a": 0.0, "n1": 0.4, "vpb": 1.8}
    assert measure.gmin_bound(1e-18, devices, volts) == pytest.approx(1.5e-18, rel=1e-12, abs=0)
    swapped = [("XM2", "n1", "a", "q", "VPB", "sky130_fd_pr__pfet_01v8_hvt")]
    assert measure.gmin_bound(1e-18, swapped, volts) == pytest.approx(1.5e-18, rel=1e-12, abs=0)


def test_gmin_bound_unknown_node():
    with pytest.raises(InputError, match="nowhere"):
        measure.gmin_bound(1e-18, [("XM1", "nowhere", "a", "VGND", "VNB", "nfet")], {"vgnd": 0.0, "vnb": 0.0})


# failures are named, never numbers
def test_ngspice_error_names_cell_and_state():
    with pytest.raises(RunFailure) as exc:
        measure.evaluate(ids=("dlxtn_2", "tt_025C_1v80", "s01_1", "!D&GATE_N&Q"), vdd=VDD,
                         tran=None, tran_errors=["doAnalyses: TRAN:  Timestep too small"],
                         op=measure.OpRun(None, None), expected={"q": 1}, devices=DEVICES, port_volts=PORTS,
                         gmin=1e-18)
    assert "dlxtn_2 !D&GATE_N&Q" in str(exc.value) and "Timestep too small" in str(exc.value)


def test_stopped_early():
    with pytest.raises(RunFailure, match="stopped early"):
        judge(tran(tend=5.0))


@pytest.mark.parametrize("shortfall, ok", [(0.99e-6, True), (1.01e-6, False)])
def test_stopped_early_just_past_a_millionth_of_the_hold(shortfall, ok):
    t = tran(tend=10.0 * (1 - shortfall))
    if ok:
        assert judge(t).written_from == "op"
    else:
        with pytest.raises(RunFailure, match="stopped early"):
            judge(t)


def test_missing_field_is_bad_input():
    f = measure.parse_line(GOOD, "STATE", "dlxtn_2")
    with pytest.raises(InputError, match="iin_d"):
        measure.transient(f, [], ["D"], "dlxtn_2 s01_1")


def test_hold_sampled_elsewhere_is_bad_input():
    f = measure.parse_line(GOOD.replace("t_early=1", "t_early=2"), "STATE", "dlxtn_2")
    with pytest.raises(InputError, match="t_hold/10"):
        measure.transient(f, [], [], "dlxtn_2 s01_1")


@pytest.mark.parametrize("name, at", [("t_end", 10.0), ("t_early", 1.0)])
@pytest.mark.parametrize("offset, ok", [(0.99e-6, True), (1.01e-6, False)])
def test_hold_sampled_just_past_a_millionth(name, at, offset, ok):
    for sign in (1, -1):
        line = GOOD.replace(f" {name}={at:g} ", f" {name}={at * (1 + sign * offset)!r} ")
        assert line != GOOD
        f = measure.parse_line(line, "STATE", "dlxtn_2")
        if ok:
            assert measure.transient(f, [], [], "dlxtn_2 s01_1").hold == 10.0
        else:
            with pytest.raises(InputError, match="t_hold/10"):
                measure.transient(f, [], [], "dlxtn_2 s01_1")


def test_dominant_device_in_both_orders():
    a = [("X1", "GIDL", 2e-12), ("X2", "channel", 3e-12)]
    assert measure.dominant(a) == ("X2", "channel", 3e-12)
    assert measure.dominant(a[::-1]) == ("X2", "channel", 3e-12)
    b = [("X1", "GIDL", 3e-12), ("X2", "channel", 2e-12)]
    assert measure.dominant(b) == ("X1", "GIDL", 3e-12)
    assert measure.dominant(b[::-1]) == ("X1", "GIDL", 3e-12)


def test_thresholds_are_finite_and_positive():
    assert all(math.isfinite(v) and v > 0 for v in THRESHOLDS.values())
    assert measure.HOLDS == (10.0, 100.0)


# ---------------------------------------------------------------- recorded runs

def sections(name: str) -> dict[str, str]:
    """A file written by tests/cases/record_runs.py: session title -> its kept output."""
    out, title = {}, None
    for ln in (CASES / name).read_text().splitlines():
        if ln.startswith("#> "):
            title = ln[3:]
            out[title] = []
        elif not ln.startswith("#"):
            out[title].append(ln)
    return {k: "\n".join(v) for k, v in out.items()}


def recorded(name: str, setup, enumerated) -> dict:
    """{when: (Transient, OpRun, State, Corner)} of a record at one corner, each state's op read
    from its own op deck."""
    parts = sections(name)
    loop = spice.parse_output(parts["loop"], setup.cell, ("STATE",))
    corner = kit.parse_corner(next(iter(loop.lines))[1].split(".")[0])
    picked = [s for s in enumerated[setup.cell][0] if ("STATE", f"{corner.name}.{s.id}") in loop.lines]
    out = {}
    for s in picked:
        deck = spice.parse_output(parts[f"op {s.id}"], setup.cell, ("OP", "TIGHT"))
        ops = results.op_runs(setup, results.read_ops(setup, deck, s, [corner]))
        t = measure.transient(loop.lines[("STATE", f"{corner.name}.{s.id}")], spice.loop_nodes(setup),
                              setup.model.inputs, s.when)
        out[s.when] = (t, ops[(setup.cell, corner.name, s.id)], s, corner)
    return out


def evaluate(setup, t, o, s, corner, gmin: float = 1e-20) -> measure.Measured:
    """The judgement of a recorded state, at the gmin of the options it was recorded with."""
    return measure.evaluate(ids=(setup.cell, corner.name, s.id, s.when), vdd=corner.vdd, tran=t, tran_errors=[],
                            op=o, expected=results.expected_outputs(setup.model, s), devices=setup.subckt.devices,
                            port_volts=results.port_volts(s, corner.vdd), gmin=gmin)


def test_every_dlxtn_2_state_at_tt_is_a_confirmed_op(setups, enumerated):
    runs = recorded("dlxtn_2_tt_10s.txt", setups["dlxtn_2"], enumerated)
    assert len(runs) == 6
    for when, run in runs.items():
        m = evaluate(setups["dlxtn_2"], *run)
        assert m.written_from == "op" and m.currents == run[1].op.currents, when


def test_r14_transient_stopped_short_writes_the_op_it_approaches(setups, enumerated):
    # held 10 us: the currents are still falling towards the op, which is what is written
    setup = setups["dlxtn_2"]
    runs = recorded("dlxtn_2_hold_10us.txt", setup, enumerated)
    moving = 0
    for when, (t, o, s, corner) in runs.items():
        assert t.hold == 1e-5
        moving += measure.move_problem(t) is not None
        m = evaluate(setup, t, o, s, corner)
        assert m.written_from == "op" and m.currents == o.op.currents, when
    assert moving >= 3                          # the transients have not settled


def test_r14_transient_stopped_short_that_stalls_fails(setups, enumerated):
    # the same record, with the transient's t_hold/10 reading set equal to its t_hold reading
    setup = setups["dlxtn_2"]
    t, o, s, corner = recorded("dlxtn_2_hold_10us.txt", setup, enumerated)["D&GATE_N&!Q"]
    assert not measure.agrees(o.op.currents["VPB"], t.currents["VPB"], 1e-3, measure.floor(o.op.currents))
    t.moves = {p: 0.0 for p in measure.PG_PINS}
    with pytest.raises(NotSettled, match="op and transient disagree"):
        evaluate(setup, t, o, s, corner)


def test_round_off_of_opposite_signs_on_a_pin_without_a_path(setups, enumerated):
    # the record's VPB reads round-off in both runs; the op's reading, its sign turned, still passes
    t, o, s, corner = recorded("inv_1_tt_10s.txt", setups["inv_1"], enumerated)["!A"]
    assert max(abs(t.currents["VPB"]), abs(o.op.currents["VPB"])) < measure.THRESHOLDS["floor_amps"]
    if t.currents["VPB"] * o.op.currents["VPB"] > 0:
        for point in (o.op, o.tight):
            point.currents = {**point.currents, "VPB": -point.currents["VPB"]}
    assert t.currents["VPB"] * o.op.currents["VPB"] < 0
    assert evaluate(setups["inv_1"], t, o, s, corner).written_from == "op"


def test_r21_input_current_above_the_floor_is_not_settled(setups, enumerated):
    setup = setups["dfrtp_4"]
    (t, o, s, corner), = recorded("dfrtp_4_reset_b_10us.txt", setup, enumerated).values()
    assert s.when == "!CLK&D&RESET_B&!Q"
    assert "input RESET_B draws" in measure.input_problem(t)
    with pytest.raises(NotSettled):
        evaluate(setup, t, o, s, corner)


def test_r25_trapezoidal_run_is_not_settled(setups, enumerated):
    setup = setups["inv_1"]
    runs = recorded("inv_1_trap_1s.txt", setup, enumerated)
    assert "method=trap" in (CASES / "inv_1_trap_1s.txt").read_text().splitlines()[1]
    for when, (t, o, s, corner) in runs.items():
        assert measure.op_problem(t, o, results.expected_outputs(setup.model, s), VDD), when
        with pytest.raises(NotSettled):
            evaluate(setup, t, o, s, corner)


def test_r62_fallback_at_the_middle_corner_voids_that_corner_alone(setups, enumerated):
    # one op deck of dlxtn_2 D&!GATE_N over ss_100C_1v60, ss_n40C_1v28 and ss_100C_1v40
    setup = setups["dlxtn_2"]
    parts = sections("dlxtn_2_ss_three_corners.txt")
    state = next(s for s in enumerated["dlxtn_2"][0] if s.when == "D&!GATE_N")
    out = spice.parse_output(parts[f"op {state.id}"], "dlxtn_2", ("OP", "TIGHT"))
    corners = [kit.parse_corner(n) for n in ("ss_100C_1v60", "ss_n40C_1v28", "ss_100C_1v40")]
    ops = results.op_runs(setup, results.read_ops(setup, out, state, corners))
    solved = {corner: ops[("dlxtn_2", corner, state.id)].solved for corner in (c.name for c in corners)}
    assert solved == {"ss_100C_1v60": True, "ss_n40C_1v28": False, "ss_100C_1v40": True}
    assert "could not be simulated" in ops[("dlxtn_2", "ss_n40C_1v28", state.id)].note


def test_r62_a_note_after_the_last_marker_belongs_to_that_point(setups, enumerated):
    # the same record with one more fallback note placed after another point's marker
    setup = setups["dlxtn_2"]
    parts = sections("dlxtn_2_ss_three_corners.txt")
    state = next(s for s in enumerated["dlxtn_2"][0] if s.when == "D&!GATE_N")
    corners = [kit.parse_corner(n) for n in ("ss_100C_1v60", "ss_n40C_1v28", "ss_100C_1v40")]
    lines = parts[f"op {state.id}"].splitlines()
    for marker, solved in (("BEGIN ss_100C_1v40", [True, False, False]),
                           ("BEGIN ss_100C_1v60 tight", [False, False, True])):
        at = lines.index(marker) + 1
        noted = lines[:at] + ["Note: Transient op started"] + lines[at:]
        out = spice.parse_output("\n".join(noted), "dlxtn_2", ("OP", "TIGHT"))
        ops = results.op_runs(setup, results.read_ops(setup, out, state, corners))
        assert [ops[("dlxtn_2", c.name, state.id)].solved for c in corners] == solved, marker

def test_r47_cold_states_written_from_op_or_settled_transient(setups, enumerated):
    setup = setups["dlxtn_2"]
    runs = recorded("dlxtn_2_ss_n40C_1v28_10s.txt", setup, enumerated)
    written = {}
    for when, run in runs.items():
        try:
            written[when] = evaluate(setup, *run)
        except NotSettled as exc:
            assert when == "D&GATE_N&Q" and "holds another state" in str(exc), (when, exc)
    by_op = {w for w, m in written.items() if m.written_from == "op"}
    by_tran = {w for w, m in written.items() if m.written_from == "transient"}
    assert by_op and by_tran and len(by_op) + len(by_tran) >= 5
    for when in by_tran:
        m = written[when]
        assert m.currents == m.tran_currents and m.op_note, when
        assert measure.move_problem(runs[when][0]) is None


# At gmin 1e-20 S Newton solves D&GATE_N&Q at ss_n40C_1v28 from its seed onto Q low (2.2e-11 V),
# another state, where at 1e-18 S it fell back and the settled transient was written.
@pytest.mark.xfail(strict=True, raises=NotSettled, reason="dlxtn_2 D&GATE_N&Q at ss_n40C_1v28: the seeded op holds Q low")
def test_r47_every_cold_dlxtn_2_state_written(setups, enumerated):
    setup = setups["dlxtn_2"]
    for when, run in recorded("dlxtn_2_ss_n40C_1v28_10s.txt", setup, enumerated).items():
        evaluate(setup, *run)


def test_transient_still_moving_without_an_op_fails(setups, enumerated):
    setup = setups["dlxtn_2"]
    failed = []
    for when, run in recorded("dlxtn_2_ss_n40C_1v28_10us.txt", setup, enumerated).items():
        t, o, s, corner = run
        if o.solved or measure.move_problem(t) is None:
            continue
        with pytest.raises(NotSettled, match="no op was solved from the seed"):
            evaluate(setup, *run)
        failed.append(when)
    assert failed


def test_each_state_has_an_op_deck_of_its_own(setups, enumerated, tmp_path, monkeypatch):
    # the recorded sessions stand in for ngspice; each op deck's instance is logged to a file,
    # because the pool's workers are other processes
    setup = setups["dlxtn_2"]
    parts = sections("dlxtn_2_ss_n40C_1v28_10s.txt")
    log = tmp_path / "decks.txt"

    def run_deck(deck_text, spinit, run_dir=None):
        if deck_text.startswith("leakwatch state loop"):
            return parts["loop"]
        ids = re.findall(r"^\* (s\d+_\d+): ", deck_text, re.M)
        with open(log, "a") as f:
            f.write(" ".join(ids) + "\n")
        return parts[f"op {ids[0]}"]

    monkeypatch.setattr(spice, "run_deck", run_deck)
    corner = kit.parse_corner("ss_n40C_1v28")
    reachable = enumerated["dlxtn_2"][0]
    pool = spice.Pool(tmp_path, workers=1, progress=False)
    found = results.run_round(pool, [setup], {("dlxtn_2", corner.name): (corner, reachable)}, 10.0,
                              spice.options_text())
    assert sorted(log.read_text().splitlines()) == sorted(s.id for s in reachable)
    solved = {sid for (_c, _n, sid), (_t, _e, o) in found.items() if o.solved}
    assert solved and len(solved) < 6
    for (_c, _n, sid), (_t, _e, o) in found.items():
        assert o.solved or "could not be simulated" in o.note, sid
