from __future__ import annotations

import itertools

import pytest

from leakwatch import sequences
from leakwatch.sequences import RAMP_S, STEP_S, Plan
from tests.conftest import CELLS

VDD = 1.8
MAX_STEPS = 16


def all_plans(models, enumerated):
    for cell, (r, _) in enumerated.items():
        m = models[cell]
        for s in r:
            yield m, s, sequences.plan(m, s)


def test_steps_and_ramp_are_the_architecture_figures():
    assert STEP_S == 50e-9
    assert RAMP_S == 100e-12


@pytest.mark.parametrize("cell", CELLS)
def test_plan_reaches_target_from_every_powerup(models, enumerated, cell):
    m = models[cell]
    for s in enumerated[cell][0]:
        p = sequences.plan(m, s)
        target_stored = tuple(v for _, v in s.stored)
        assert p.state_id == s.id
        assert p.vectors[-1] == tuple(v for _, v in s.inputs), s.when
        assert p.steps <= MAX_STEPS, (s.when, p.steps)
        for powerup in itertools.product((0, 1), repeat=len(m.stored_vars)):
            assert sequences.simulate(m, p, powerup) == target_stored, (s.when, powerup)


def test_plan_starts_low_and_changes_one_input_per_step(models, enumerated):
    for m, s, p in all_plans(models, enumerated):
        assert p.vectors[0] == tuple(0 for _ in m.inputs)
        for a, b in zip(p.vectors, p.vectors[1:]):
            assert sum(x != y for x, y in zip(a, b)) == 1, (s.when, p.vectors)
        assert p.steps == len(p.vectors) - 1
        assert p.end_time == pytest.approx(p.steps * STEP_S + RAMP_S, rel=1e-6, abs=0)


def test_free_state_is_written_by_an_edge(models, enumerated):
    # dfrtp_4 with Q=1: the only way to a stored 1 is a rising CLK with D high and RESET_B high
    m = models["dfrtp_4"]
    r, _ = enumerated["dfrtp_4"]
    s = next(s for s in r if s.when == "!CLK&!D&RESET_B&Q")
    p = sequences.plan(m, s)
    names = m.inputs
    edges = [(a, b) for a, b in zip(p.vectors, p.vectors[1:])
             if a[names.index("CLK")] == 0 and b[names.index("CLK")] == 1]
    assert edges
    a, b = edges[-1]
    assert b[names.index("D")] == 1 and b[names.index("RESET_B")] == 1


def test_dfrtp_4_plans_write_q_by_a_capture_or_a_clear(models, enumerated):
    m = models["dfrtp_4"]
    clk, d, reset_b = (m.inputs.index(pin) for pin in ("CLK", "D", "RESET_B"))
    for s in enumerated["dfrtp_4"][0]:
        p = sequences.plan(m, s)
        iq = dict(s.stored)["IQ"]
        assert [sequences.simulate(m, p, (start,)) for start in (0, 1)] == [(iq,), (iq,)], s.when
        if not dict(s.inputs)["RESET_B"]:
            continue

        # last write by a clear or a rising CLK
        writes = []
        for k, vec in enumerate(p.vectors):
            if not vec[reset_b]:
                writes.append((k, 0))
            elif k and vec[clk] and not p.vectors[k - 1][clk]:
                writes.append((k, p.vectors[k - 1][d]))
        assert writes, s.when
        last, value = writes[-1]
        assert value == iq, (s.when, p.vectors)

        # final CLK level set while D holds the stored value
        moves = [k for k in range(1, len(p.vectors)) if p.vectors[k][clk] != p.vectors[k - 1][clk]]
        if moves and moves[-1] >= last:
            assert p.vectors[moves[-1]][d] == iq, (s.when, p.vectors)


def test_powerup_set_holds_every_free_value(models):
    m = models["dlxtn_2"]
    # GATE_N low: the latch is open and D=0 forces IQ=0
    assert sequences.powerup_set(m, {"D": 0, "GATE_N": 0}) == frozenset({(0,)})
    # GATE_N high: closed latch, IQ unknown
    assert sequences.powerup_set(m, {"D": 0, "GATE_N": 1}) == frozenset({(0,), (1,)})


def check_pwl(pts, vdd):
    times = [t for t, _ in pts]
    assert times[0] == 0.0
    assert all(b > a for a, b in zip(times, times[1:])), times
    assert all(v in (0.0, vdd) for _, v in pts)
    assert len(pts) >= 2


def test_pwl_points_of_a_plan():
    p = Plan("s_test", ((0, 0), (1, 0), (1, 1), (0, 1)))
    a = sequences.pwl_points(p, 0, VDD)
    assert a == [(0.0, 0.0),
                 (1 * STEP_S, 0.0), (1 * STEP_S + RAMP_S, VDD),
                 (3 * STEP_S, VDD), (3 * STEP_S + RAMP_S, 0.0)]
    b = sequences.pwl_points(p, 1, VDD)
    assert b == [(0.0, 0.0), (2 * STEP_S, 0.0), (2 * STEP_S + RAMP_S, VDD)]
    check_pwl(a, VDD)
    check_pwl(b, VDD)


def test_pwl_points_of_every_plan(models, enumerated):
    for m, s, p in all_plans(models, enumerated):
        for i, pin in enumerate(m.inputs):
            pts = sequences.pwl_points(p, i, VDD)
            check_pwl(pts, VDD)
            assert pts[0] == (0.0, p.vectors[0][i] * VDD)
            assert pts[-1][1] == dict(s.inputs)[pin] * VDD
            changes = [k for k in range(1, len(p.vectors)) if p.vectors[k][i] != p.vectors[k - 1][i]]
            ramps = [(pts[j][0], pts[j + 1][0]) for j in range(1, len(pts) - 1, 2)]
            assert ramps == [(k * STEP_S, k * STEP_S + RAMP_S) for k in changes]


def test_pwl_points_of_a_plan_with_no_steps():
    p = Plan("s00_0", ((0, 0),))
    assert p.steps == 0
    pts = sequences.pwl_points(p, 0, VDD)
    assert len(pts) == 2
    check_pwl(pts, VDD)
    assert pts[0] == (0.0, 0.0) and pts[1][1] == 0.0


def test_pwl_points_at_another_supply():
    p = Plan("s_test", ((0,), (1,)))
    assert sequences.pwl_points(p, 0, 1.28) == [(0.0, 0.0), (STEP_S, 0.0), (STEP_S + RAMP_S, 1.28)]
