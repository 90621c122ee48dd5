from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from leakwatch import cache, cli, kit, measure, results, sections, sequences, spice
from tests.test_uc1_cells import state as cell_state

TT = kit.parse_corner("tt_025C_1v80")
TT_HOT = kit.parse_corner("tt_100C_1v80")
SS_COLD = kit.parse_corner("ss_n40C_1v28")
SS_HOT = kit.parse_corner("ss_100C_1v60")
HOLD = measure.HOLDS[0]
ONE_STATE = {"dfbbp_1": "!CLK&!D&!RESET_B&SET_B", "sdfxtp_1": "CLK&D&SCD&SCE&!Q", "edfxtp_1": "CLK&!D&DE&Q",
             "dlxtn_2": "!D&!GATE_N", "sdlclkp_1": "CLK&GATE&!SCE&GCLK", "dfrtp_4": "CLK&D&RESET_B&!Q",
             "inv_1": "!A", "nand2_1": "!A&!B"}


def state_lines(sky130, setup, blocks, folder: Path, models: Path | None = None) -> dict:
    """{block tag: the STATE line's text after its tag} of one loop session."""
    deck = spice.loop_deck(setup, blocks[0].corner.process, blocks, spice.options_text(), models=models)
    text = spice.run_deck(deck, sky130.spinit, folder)
    out = spice.parse_output(text, setup.cell, ("STATE",))
    assert out.ended and not out.errors, out.errors
    lines = {ln.split()[2] + "." + ln.split()[3]: ln.split(None, 4)[4] for ln in text.splitlines()
             if ln.startswith("STATE ")}
    assert set(lines) == {b.tag for b in blocks}
    return lines


def block(setup, corner, when: str, enumerated) -> spice.Block:
    s = cell_state(enumerated, setup.cell, when)
    return spice.Block(corner, s, sequences.plan(setup.model, s), HOLD)


# ---------------------------------------------------------------- one section of the model library (R48)

def test_section_copy_holds_the_block_with_absolute_paths(sky130, tmp_path):
    copy = sections.section_copy(sky130.models, "ss", tmp_path)
    assert copy.parent.parent == tmp_path / "models" and copy.name == "ss.lib.spice"
    text = copy.read_text()
    assert text.startswith(".lib ss\n") and text.rstrip().endswith(".endl ss")
    includes = [ln.split(None, 1)[1].strip('"') for ln in text.splitlines() if ln.startswith(".include")]
    assert includes and all(Path(p).is_absolute() and Path(p).is_file() for p in includes)
    assert "parameters_fet_ss.spice" in text and "parameters_fet_tt.spice" not in text
    # written once: a second call leaves the file as it was
    stamp = copy.stat().st_mtime_ns
    assert sections.section_copy(sky130.models, "ss", tmp_path) == copy and copy.stat().st_mtime_ns == stamp


def test_two_model_libraries_keep_separate_copies(sky130, tmp_path):
    other = tmp_path / "kit" / "sky130.lib.spice"
    other.parent.mkdir()
    other.write_text(f'* another library\n.lib tt\n.lib "{sky130.models}" tt\n.endl tt\n')
    mine, theirs = (sections.section_copy(lib, "tt", tmp_path) for lib in (sky130.models, other))
    assert mine != theirs and mine.parent != theirs.parent
    assert "continuous/parameters_fet_tt.spice" in mine.read_text() and str(sky130.models) in theirs.read_text()


def test_missing_section_or_library_fails_by_name(sky130, tmp_path):
    from leakwatch.errors import InputError
    with pytest.raises(InputError, match="no section nokit"):
        sections.section_copy(sky130.models, "nokit", tmp_path)
    with pytest.raises(InputError, match="missing model library"):
        sections.section_digest(tmp_path / "none.lib.spice", "tt")


def test_one_state_of_every_cell_equals_the_whole_library(sky130, setups, enumerated, tmp_path):
    # every printed digit of the STATE line: currents at t_hold and t_hold/10, inputs, nodes
    for cell, when in ONE_STATE.items():
        setup = setups[cell]
        b = [block(setup, TT, when, enumerated)]
        whole = state_lines(sky130, setup, b, tmp_path / f"{cell}_whole", models=sky130.models)
        copied = state_lines(sky130, setup, b, tmp_path / f"{cell}_copy")
        assert copied == whole, cell


# ---------------------------------------------------------------- one session a cell and section

def test_block_after_another_corners_block_equals_a_fresh_deck(sky130, setups, enumerated, tmp_path):
    setup = setups["dlxtn_2"]
    late = [block(setup, SS_HOT, "D&GATE_N&!Q", enumerated), block(setup, SS_COLD, "D&GATE_N&!Q", enumerated),
            block(setup, SS_HOT, "!D&!GATE_N", enumerated)]
    both = state_lines(sky130, setup, late, tmp_path / "both")
    for b in late:
        assert state_lines(sky130, setup, [b], tmp_path / b.tag)[b.tag] == both[b.tag], b.tag


def test_state_value_does_not_depend_on_what_the_cache_held(setups, enumerated, tmp_path):
    # dlxtn_2 at two tt corners: empty cache, then one state's entry at the first corner gone
    # (its op deck then holds the second corner's neighbour no more), then at the second
    setup = setups["dlxtn_2"]
    wanted = enumerated["dlxtn_2"][0]
    todo = {("dlxtn_2", c.name): (c, wanted) for c in (TT, TT_HOT)}
    store = cache.Cache(tmp_path / "cache")

    def run() -> dict:
        pool = spice.Pool(tmp_path, workers=2, progress=False)
        found = results.run_round(pool, [setup], todo, HOLD, spice.options_text(), store)
        return {key: (tran.currents, op.op.currents if op.op else None, op.note) for key, (tran, _e, op) in found.items()}

    first = run()
    entries = {}
    for path in (tmp_path / "cache").glob("*.json"):
        entry = json.loads(path.read_text())
        entries[(entry["corner"], entry["state"])] = path
    target = cell_state(enumerated, "dlxtn_2", "D&GATE_N&Q")
    for corner in (TT, TT_HOT):
        entries[(corner.name, target.id)].unlink()
        again = run()
        assert again == first, corner.name
    assert all(op is not None and note is None for _t, op, note in first.values())


# ---------------------------------------------------------------- copies of the project (R66)

def test_copy_of_the_build_elsewhere_reuses_every_entry(tt_run, tmp_path, monkeypatch):
    copy = tmp_path / "elsewhere" / "build"
    shutil.copytree(tt_run["build"] / "cache", copy / "cache")

    def no_session(*args, **kwargs):
        raise AssertionError("a session ran: a cache entry was missed")

    monkeypatch.setattr(spice, "run_deck", no_session)
    monkeypatch.chdir(tmp_path)
    argv = ["characterize", "--corner", TT.name, "--build", str(copy), "--out", str(tmp_path / "lib"), "--jobs", "2"]
    assert cli.main(argv) == 0
    name = cli.lib_name(TT.name)
    for kind in ("characterised", "released"):
        built = (tmp_path / "lib" / kind / name).read_text().split("\n", 1)[1]
        assert built == tt_run["lib"].joinpath(kind, name).read_text().split("\n", 1)[1]


def test_write_rewrites_both_files_from_the_tables_alone(tt_run, tmp_path, monkeypatch, capsys):
    copy = tmp_path / "build"
    shutil.copytree(tt_run["build"] / "results", copy / "results")
    monkeypatch.setattr(spice, "run_deck", lambda *a, **k: pytest.fail("write ran a session"))
    assert cli.main(["write", "--corner", TT.name, "--build", str(copy), "--out", str(tmp_path / "lib")]) == 0
    name = cli.lib_name(TT.name)
    for kind in ("characterised", "released"):
        text = (tmp_path / "lib" / kind / name).read_text()
        assert text.startswith("/* Generated by `leakwatch write --corner tt_025C_1v80")
        assert text.split("\n", 1)[1] == tt_run["lib"].joinpath(kind, name).read_text().split("\n", 1)[1]
    # a corner with no tables is named, and nothing of it is written
    assert cli.main(["write", "--corner", TT_HOT.name, "--build", str(copy), "--out", str(tmp_path / "lib")]) == 1
    assert "state tables not present and current" in capsys.readouterr().out
    assert not (tmp_path / "lib" / "characterised" / cli.lib_name(TT_HOT.name)).exists()


def test_write_leaves_out_a_cell_with_a_failed_state_and_exits_0(tt_run, tmp_path, capsys):
    # inv_1's !A marked failed in a copy of its table: the files leave inv_1 out and say why
    copy = tmp_path / "build"
    shutil.copytree(tt_run["build"] / "results", copy / "results")
    table = copy / "results" / TT.name / "inv_1.csv"
    lines = table.read_text().splitlines()
    header = next(k for k, ln in enumerate(lines) if ln.startswith("cell,"))
    columns = lines[header].split(",")
    row = next(k for k, ln in enumerate(lines) if ln.startswith(f"inv_1,{TT.name},s0_,"))
    lines[row] = ",".join(["inv_1", TT.name, "s0_", "!A"] + [""] * (len(columns) - 5) + ["state not reached: made up"])
    table.write_text("\n".join(lines) + "\n")
    assert cli.main(["write", "--corner", TT.name, "--build", str(copy), "--out", str(tmp_path / "lib")]) == 0
    out = capsys.readouterr().out
    assert "left out: sky130_fd_sc_hd__inv_1: 1 state(s) failed; first: state not reached: made up" in out
    for kind in ("characterised", "released"):
        assert 'cell ("sky130_fd_sc_hd__inv_1")' not in (tmp_path / "lib" / kind / cli.lib_name(TT.name)).read_text()


# ---------------------------------------------------------------- signoff's leakage items below the floor

BELOW_ABSTOL = [("inv_1", "ss_n40C_1v40", "!A"), ("inv_1", "ss_n40C_1v44", "!A"), ("nand2_1", "ff_n40C_1v76", "!A&!B"),
                ("nand2_1", "ss_n40C_1v28", "!A&!B"), ("nand2_1", "ss_n40C_1v40", "A&!B"),
                ("nand2_1", "ss_n40C_1v40", "!A&B")]


def test_ring_states_that_signoff_compares_lie_at_abstol(setups, tmp_path):
    # the states of the 'tool:' rows on signoff/pending, simulated twice with no cache: each
    # draws less than twice abstol (1e-16 A) from the supply, a tenth of the 1 fA floor, and
    # the two runs agree within the floor
    corners = sorted({kit.parse_corner(c) for _cell, c, _w in BELOW_ABSTOL}, key=lambda c: c.name)
    abstol = spice.option_value("abstol")
    found = []
    for k in range(2):
        pool = spice.Pool(tmp_path / f"run{k}", workers=2, progress=False)
        found.append(results.characterize(pool, [setups["inv_1"], setups["nand2_1"]], corners))
    for cell, corner, when in BELOW_ABSTOL:
        first, second = (run[(cell, corner)] for run in found)
        sid = next(s.id for s in first.reachable if s.when == when)
        a, b = first.measured[sid], second.measured[sid]
        assert 0 < a.supply_current < 2 * abstol, (cell, corner, when, a.supply_current)
        for pin in measure.PG_PINS:
            assert abs(a.currents[pin] - b.currents[pin]) <= measure.floor(a.currents), (cell, corner, when, pin)
