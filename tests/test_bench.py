from __future__ import annotations

import pytest

from leakwatch import bench, kit, measure, sequences, spice
from leakwatch.errors import CouldNotRun

TT = kit.parse_corner("tt_025C_1v80")


def figures(**change) -> bench.CellFigures:
    f = bench.CellFigures("dfrtp_4", TT.name, states=12, second_holds=0, failed=0, loop_cpu_s=9.0, op_cpu_s=3.0,
                          loads=2, model_load_s=6.0, fresh_cpu_s=[7.0, 8.0], ngspice_peak_kib=80 * 1024,
                          worker_peak_kib=60 * 1024)
    for k, v in change.items():
        setattr(f, k, v)
    return f


def test_figures_by_hand():
    f = figures()
    assert f.states_per_core_second == pytest.approx(12 / 12.0, rel=1e-6, abs=0)
    assert f.loop_per_state_s == pytest.approx(9.0 / 12, rel=1e-6, abs=0)
    assert f.fresh_per_state_s == pytest.approx(7.5, rel=1e-6, abs=0)
    assert f.fresh_per_state_s / f.loop_per_state_s == pytest.approx(10.0, rel=1e-6, abs=0)


def runs(tt_wall: float) -> list[bench.LibraryRun]:
    return [bench.LibraryRun("tt library of eight cells, empty cache", tt_wall, 30.0, 300 * 1024, 0),
            bench.LibraryRun("all 16 shipped corners again, cache full", 12.5, None, 200 * 1024, 1)]


def test_report_names_its_command_and_every_row():
    text = bench.report([figures(), figures(cell="inv_1", states=2, loop_cpu_s=8.0)], 0.9, (0.21, 5.9), runs(18.3),
                        2, 4, "leakwatch bench --jobs 2")
    assert "Made by `leakwatch bench --jobs 2`" in text
    assert "| dfrtp_4 | tt_025C_1v80 | 12 | 0 | 0 | 1 | 1 | 6 | 0.75 | 7.5 | 10 | 80 |" in text
    assert "| inv_1 | tt_025C_1v80 | 2 |" in text
    assert "| tt library of eight cells, empty cache | 18.3 | 30 | yes | 0 |" in text
    assert "| all 16 shipped corners again, cache full | 12.5 |  |  | 1 |" in text
    assert "peaked at 300 MiB" in text and "0.21 s of one core with the section's copy, 5.9 s" in text
    reversed_runs = bench.report([figures()], 0.9, (0.21, 5.9), runs(18.3)[::-1], 2, 4, "leakwatch bench")
    assert "peaked at 300 MiB" in reversed_runs


@pytest.mark.parametrize("wall, within", [(30.0, "yes"), (30.1, "no")])
def test_budget_just_past(wall, within):
    text = bench.report([figures()], 0.9, (0.2, 6.0), runs(wall), 2, 4, "leakwatch bench")
    assert f"| tt library of eight cells, empty cache | {wall:.1f} | 30 | {within} | 0 |" in text


def test_empty_deck_loads_and_runs_nothing(setups, enumerated):
    setup = setups["dfrtp_4"]
    state = enumerated["dfrtp_4"][0][0]
    deck = spice.loop_deck(setup, "tt", [spice.Block(TT, state, sequences.plan(setup.model, state), measure.HOLDS[0])],
                           spice.options_text())
    empty = bench.empty_deck(deck)
    assert ".lib " in empty and ".include " in empty and "echo END" in empty and "Xdut " in empty
    assert "tran " not in empty and "BEGIN" not in empty
    with pytest.raises(CouldNotRun):
        bench.empty_deck(empty)
