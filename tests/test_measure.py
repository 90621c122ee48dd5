from __future__ import annotations

import math
from pathlib import Path

import pytest

from leakwatch import measure, results, spice
from leakwatch.errors import InputError, RunFailure
from leakwatch.measure import THRESHOLDS, NotSettled

CASES = Path(__file__).parent / "cases"
VDD = 1.8
EPS = 1e-9          # volts


def one_line(exc) -> bool:
    msg = str(exc.value)
    return bool(msg) and "\n" not in msg


# ---------------------------------------------------------------- result lines

GOOD = ("STATE dlxtn_2 tt_025C_1v80 s01_1 hold=10 tend=10 t_early=1 t_end=10 i_vpwr=1.25E-12 "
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
DEVICES = [("XM1", "q", "a", "VGND", "VNB", "sky130_fd_pr__nfet_01v8")]
PORTS = {"VPWR": VDD, "VPB": VDD, "VGND": 0.0, "VNB": 0.0, "D": 0.0}


def tran(**change) -> measure.Transient:
    t = measure.Transient(10.0, 10.0, {"VPWR": I_VPWR, "VPB": I_VPB, "VNB": 0.0, "VGND": -SUPPLY},
                          {p: 0.0 for p in measure.PG_PINS}, {"D": 0.0}, {"q": VDD, "a": 0.5},
                          {"q": 0.0, "a": 0.0})
    for k, v in change.items():
        setattr(t, k, v)
    return t


def op(**change) -> measure.OpPoint:
    o = measure.OpPoint({"VPWR": I_VPWR, "VPB": I_VPB, "VNB": 0.0, "VGND": -SUPPLY}, {"q": VDD},
                        {("XM1", p): 0.0 for p in measure.DEVICE_PARAMS})
    o.devices.update({("XM1", "id"): 2e-12, ("XM1", "igidl"): 1e-12, ("XM1", "ibd"): -1e-15})
    for k, v in change.items():
        setattr(o, k, v)
    return o


def judge(t=None, o=None, gmin=1e-18, expected=None):
    return measure.evaluate(ids=("dlxtn_2", "tt_025C_1v80", "s01_1", "!D&GATE_N&Q"), vdd=VDD,
                            tran=t or tran(), tran_errors=[], op=o or op(), op_errors=[],
                            expected=expected or {"q": 1}, devices=DEVICES, port_volts=PORTS, gmin=gmin)


def test_good_state():
    m = judge()
    assert m.power_w == pytest.approx(VDD * SUPPLY)
    assert m.floor == pytest.approx(1e-3 * SUPPLY)
    assert m.gmin_bound == pytest.approx(1e-18 * VDD)
    assert m.extra["dominant"] == ("XM1", "channel", 2e-12)      # gate a at 0.5 V: off


# reached
@pytest.mark.parametrize("rail, volts, ok", [(1, 0.9 * VDD + EPS, True), (1, 0.9 * VDD - EPS, False),
                                             (0, 0.1 * VDD - EPS, True), (0, 0.1 * VDD + EPS, False)])
def test_reached_just_past_ten_percent(rail, volts, ok):
    t = tran(volts={"q": volts, "a": 0.5})
    o = op(outputs={"q": rail * VDD})
    if ok:
        judge(t, o, expected={"q": rail})
    else:
        with pytest.raises(RunFailure, match=r"state not reached: dlxtn_2 !D&GATE_N&Q .* Q=") as exc:
            judge(t, o, expected={"q": rail})
        assert not isinstance(exc.value, NotSettled)


# the slope test
@pytest.mark.parametrize("move", [1e-6 * 0.99, -1e-6 * 0.99])
def test_node_move_just_below(move):
    assert measure.slope_problem(tran(node_moves={"q": 0.0, "a": move})) is None


@pytest.mark.parametrize("move", [1e-6 * 1.01, -1e-6 * 1.01])
def test_node_move_just_past(move):
    with pytest.raises(NotSettled, match="node a moved"):
        judge(tran(node_moves={"q": 0.0, "a": move}))


@pytest.mark.parametrize("moves, worst", [((2e-6, 3e-6), "a"), ((3e-6, 2e-6), "q"),
                                          ((-3e-6, 2e-6), "q"), ((2e-6, -3e-6), "a")])
def test_slope_names_the_node_that_moved_most(moves, worst):
    why = measure.slope_problem(tran(node_moves={"q": moves[0], "a": moves[1]}))
    assert why.startswith(f"node {worst} moved")


def test_current_move_just_past_a_tenth_of_a_percent():
    # VGND is the largest current: its bound is 0.1 % of itself, which is also the floor
    for factor, bad in ((0.99, False), (1.01, True)):
        t = tran(moves={"VPWR": 0.0, "VPB": 0.0, "VNB": 0.0, "VGND": factor * 1e-3 * SUPPLY})
        assert (measure.slope_problem(t) is not None) is bad


def test_small_pin_moves_within_the_floor():
    # VNB carries nothing; it may move by up to the floor, 1e-3 of the largest pg current
    bound = 1e-3 * SUPPLY
    assert measure.slope_problem(tran(moves={"VPWR": 0.0, "VPB": 0.0, "VNB": 0.99 * bound, "VGND": 0.0})) is None
    assert "I(VNB)" in measure.slope_problem(tran(moves={"VPWR": 0.0, "VPB": 0.0, "VNB": 1.01 * bound, "VGND": 0.0}))


# the floor
def test_floor_relative_part():
    assert measure.floor({"VPWR": 1e-12, "VPB": -3e-12, "VNB": 0.0, "VGND": 2e-12}) == pytest.approx(3e-15)


def test_floor_absolute_part():
    assert THRESHOLDS["floor_amps"] == 2e-16
    assert measure.floor({"VPWR": 1e-14, "VPB": 0.0, "VNB": 0.0, "VGND": -1e-14}) == 2e-16


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_agreement_just_past_the_absolute_floor(factor, ok):
    assert measure.agrees(1e-17, 1e-17 + factor * 2e-16, 1e-3, 2e-16) is ok
    assert measure.agrees(1e-17 + factor * 2e-16, 1e-17, 1e-3, 2e-16) is ok


def test_idle_pin_reading_round_off_of_opposite_signs_passes():
    # R23: VNB of a fA state reads +6.9e-18 A at t_hold and -4.2e-17 A in the operating point
    small = {"VPWR": 3.26e-14, "VPB": 0.0, "VNB": 6.9e-18, "VGND": -3.26e-14 - 6.9e-18}
    o = op(currents={**small, "VNB": -4.2e-17, "VGND": -3.26e-14 + 4.2e-17})
    assert measure.op_problem(tran(currents=small), o, {"q": 1}, VDD) is None


def test_idle_pin_just_past_the_floor_fails():
    small = {"VPWR": 3.26e-14, "VPB": 0.0, "VNB": 6.9e-18, "VGND": -3.26e-14 - 6.9e-18}
    o = op(currents={**small, "VNB": 6.9e-18 - 1.01 * 2e-16})
    assert "I(VNB)" in measure.op_problem(tran(currents=small), o, {"q": 1}, VDD)


# the op comparison
@pytest.mark.parametrize("pin", ["VPB", "VGND"])
def test_op_agreement_just_past_a_tenth_of_a_percent(pin):
    t = tran()
    for factor, bad in ((0.99, False), (1.01, True)):
        # the bound is the larger of 0.1 % of the pin and the floor (0.1 % of the largest pin)
        step = factor * 1e-3 * SUPPLY
        o = op(currents={**t.currents, pin: t.currents[pin] + step})
        assert (measure.op_problem(t, o, {"q": 1}, VDD) is not None) is bad


def test_op_holding_another_state_is_not_settled():
    with pytest.raises(NotSettled, match="another state"):
        judge(o=op(outputs={"q": 0.0}))


# KCL
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_kcl_just_past_the_floor(factor, ok):
    resid = factor * 1e-3 * SUPPLY
    cur = {"VPWR": I_VPWR, "VPB": I_VPB, "VNB": resid, "VGND": -SUPPLY}
    assert measure.kcl(cur)[0] is ok
    if not ok:
        with pytest.raises(RunFailure, match="KCL"):
            judge(tran(currents=cur), op(currents=cur))


def test_kcl_absolute_floor():
    cur = {"VPWR": 1e-15, "VPB": 0.0, "VNB": 0.0, "VGND": -1e-15}
    assert measure.kcl({**cur, "VNB": 1.99e-16})[0]
    assert not measure.kcl({**cur, "VNB": 2.01e-16})[0]


# input current
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_input_current_just_past_the_floor(factor, ok):
    t = tran(inputs={"D": -factor * 1e-3 * SUPPLY})
    if ok:
        judge(t)
    else:
        with pytest.raises(NotSettled, match="input D draws"):
            judge(t)


# gmin bound: gmin x V(q) against 0.1 % of the supply current
@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_gmin_bound_just_past(factor, ok):
    gmin = factor * 1e-3 * SUPPLY / VDD
    if ok:
        assert judge(gmin=gmin).gmin_bound == pytest.approx(factor * 1e-3 * SUPPLY)
    else:
        with pytest.raises(RunFailure, match="gmin bound exceeded"):
            judge(gmin=gmin)


def test_gmin_bound_unknown_node():
    with pytest.raises(InputError, match="nowhere"):
        measure.gmin_bound(1e-18, [("XM1", "nowhere", "a", "VGND", "VNB", "nfet")], {"vgnd": 0.0, "vnb": 0.0})


# failures are named, never numbers
def test_ngspice_error_names_cell_and_state():
    with pytest.raises(RunFailure) as exc:
        measure.evaluate(ids=("dlxtn_2", "tt_025C_1v80", "s01_1", "!D&GATE_N&Q"), vdd=VDD,
                         tran=None, tran_errors=["doAnalyses: TRAN:  Timestep too small"], op=None,
                         op_errors=[], expected={"q": 1}, devices=DEVICES, port_volts=PORTS, gmin=1e-18)
    assert "dlxtn_2 !D&GATE_N&Q" in str(exc.value) and "Timestep too small" in str(exc.value)


def test_stopped_early():
    with pytest.raises(RunFailure, match="stopped early"):
        judge(tran(tend=5.0))


def test_missing_field_is_bad_input():
    f = measure.parse_line(GOOD, "STATE", "dlxtn_2")
    with pytest.raises(InputError, match="iin_d"):
        measure.transient(f, [], ["D"], "dlxtn_2 s01_1")


def test_hold_sampled_elsewhere_is_bad_input():
    f = measure.parse_line(GOOD.replace("t_early=1", "t_early=2"), "STATE", "dlxtn_2")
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

def recorded(name: str, setup):
    """{state id: (Transient, OpPoint)} of a file written by tests/cases/record_runs.py."""
    lines = [ln for ln in (CASES / name).read_text().splitlines() if not ln.startswith("#")]
    out = {}
    for ln in lines:
        kind = ln.split()[0]
        f = measure.parse_line(ln, kind, setup.cell)
        if kind == "STATE":
            t = measure.transient(f, spice.loop_nodes(setup), setup.model.inputs, f["state"])
            out.setdefault(f["state"], [None, None])[0] = t
        else:
            out.setdefault(f["state"], [None, None])[1] = measure.op_point(f, setup.outputs, setup.subckt.devices,
                                                                          f["state"])
    return out


@pytest.fixture(scope="module")
def setups(sky130, models, tmp_path_factory):
    build = tmp_path_factory.mktemp("setups")
    return {c: spice.setup_cell(sky130, models[c], build) for c in ("dlxtn_2", "dfrtp_4", "inv_1")}


def test_r14_transient_stopped_short_fails_the_op_comparison(setups, enumerated):
    setup = setups["dlxtn_2"]
    runs = recorded("dlxtn_2_hold_10us.txt", setup)
    assert len(runs) == 6
    for s in enumerated["dlxtn_2"][0]:
        t, o = runs[s.id]
        assert t.hold == 1e-5
        why = measure.op_problem(t, o, results.expected_outputs(setup.model, s), VDD)
        assert why and "seeded operating point" in why, s.when


def test_r21_input_current_above_the_floor_is_not_settled(setups, enumerated):
    setup = setups["dfrtp_4"]
    (t, o), = recorded("dfrtp_4_reset_b_10us.txt", setup).values()
    assert "input RESET_B draws" in measure.input_problem(t)
    s = next(s for s in enumerated["dfrtp_4"][0] if s.when == "!CLK&D&RESET_B&!Q")
    with pytest.raises(NotSettled):
        measure.evaluate(ids=("dfrtp_4", "tt_025C_1v80", s.id, s.when), vdd=VDD, tran=t,
                         tran_errors=[], op=o, op_errors=[], expected=results.expected_outputs(setup.model, s),
                         devices=setup.subckt.devices, port_volts=results.port_volts(s, VDD), gmin=1e-18)


def test_r25_trapezoidal_run_fails_the_op_comparison(setups, enumerated):
    setup = setups["inv_1"]
    runs = recorded("inv_1_trap_1s.txt", setup)
    assert "method=trap" in (CASES / "inv_1_trap_1s.txt").read_text().splitlines()[1]
    for s in enumerated["inv_1"][0]:
        t, o = runs[s.id]
        assert "seeded operating point" in measure.op_problem(t, o, results.expected_outputs(setup.model, s), VDD)
