from __future__ import annotations

import dataclasses
import json
import re

import pytest

from leakwatch import cache, kit, measure, results, sections, spice
from leakwatch.errors import CouldNotRun, InputError

TT = kit.parse_corner("tt_025C_1v80")
HOT = kit.parse_corner("tt_100C_1v80")


@pytest.fixture
def logged(monkeypatch, tmp_path):
    """spice.run_deck that writes, for each session it runs, the deck's kind and its blocks or
    instances to a file (the pool's workers are other processes), and can cut a loop
    session's output short after a number of blocks, for its first `cut["times"]` loop sessions."""
    log = tmp_path / "sessions.txt"
    cut = {"after": None, "times": 0}
    real = spice.run_deck

    def run_deck(deck_text, spinit, run_dir=None):
        loop = deck_text.startswith("leakwatch state loop")
        names = re.findall(r"^echo BEGIN (\S+)$", deck_text, re.M) if loop else \
            re.findall(r"^\* (s\d+_\d*): ", deck_text, re.M)
        earlier = len(sessions("loop"))
        with open(log, "a") as f:
            f.write(("loop " if loop else "op ") + " ".join(names) + "\n")
        text = real(deck_text, spinit, run_dir)
        if loop and cut["after"] is not None and earlier < cut["times"]:
            # a session that dies inside block after+1, just past its BEGIN line
            begins = [m.end() for m in re.finditer(r"^BEGIN .*$", text, re.M)]
            text = text[:begins[cut["after"]]] + "\n"
        return text

    def sessions(kind: str) -> list[list[str]]:
        if not log.exists():
            return []
        return [ln.split()[1:] for ln in log.read_text().splitlines() if ln.split()[0] == kind]

    monkeypatch.setattr(spice, "run_deck", run_deck)
    return cut, sessions, log


def run(setup, corners, store, tmp_path, states=None):
    wanted = states or [s for s in results.states.enumerate_states(setup.model)[0]]
    todo = {(setup.cell, c.name): (c, wanted) for c in corners}
    pool = spice.Pool(tmp_path, workers=1, progress=False)
    return results.run_round(pool, [setup], todo, 10.0, spice.options_text(), store)


def currents(found) -> dict:
    return {key: tran.currents for key, (tran, _errors, _op) in found.items()}


# ---------------------------------------------------------------- hits and misses

def test_second_run_reads_every_block_and_runs_nothing(setups, tmp_path, logged):
    _cut, sessions, _log = logged
    store = cache.Cache(tmp_path / "cache")
    first = run(setups["inv_1"], [TT], store, tmp_path)
    assert len(list((tmp_path / "cache").glob("*.json"))) == 2
    assert len(sessions("loop")) == 1 and sessions("op") == [["s0_"], ["s1_"]]      # an op deck a state
    second = run(setups["inv_1"], [TT], store, tmp_path)
    assert len(sessions("loop")) == 1 and len(sessions("op")) == 2
    assert currents(second) == currents(first)
    for key, (_t, _e, op) in second.items():
        assert op.solved and op.op.currents == first[key][2].op.currents


def test_one_more_corner_runs_only_that_corners_states(setups, tmp_path, logged):
    _cut, sessions, _log = logged
    store = cache.Cache(tmp_path / "cache")
    run(setups["inv_1"], [TT], store, tmp_path)
    run(setups["inv_1"], [TT, HOT], store, tmp_path)
    loops = sessions("loop")
    assert len(loops) == 2
    assert loops[1] and all(tag.startswith("tt_100C_1v80.") for tag in loops[1])
    assert len(sessions("op")) == 4


def test_same_netlist_elsewhere_reads_the_cache(setups, tmp_path, logged):
    _cut, sessions, _log = logged
    store = cache.Cache(tmp_path / "cache")
    setup = setups["inv_1"]
    run(setup, [TT], store, tmp_path)
    moved = tmp_path / "elsewhere" / setup.netlist.name
    moved.parent.mkdir()
    moved.write_text(setup.netlist.read_text())
    run(dataclasses.replace(setup, netlist=moved), [TT], store, tmp_path)
    assert len(sessions("loop")) == 1


def test_changed_threshold_runs_again(setups, tmp_path, logged, monkeypatch):
    _cut, sessions, _log = logged
    store = cache.Cache(tmp_path / "cache")
    run(setups["inv_1"], [TT], store, tmp_path)
    monkeypatch.setitem(measure.THRESHOLDS, "approach_ratio", 0.4)
    run(setups["inv_1"], [TT], store, tmp_path)
    assert len(sessions("loop")) == 2


def test_changed_netlist_runs_again(setups, tmp_path, logged):
    _cut, sessions, _log = logged
    store = cache.Cache(tmp_path / "cache")
    setup = setups["inv_1"]
    run(setup, [TT], store, tmp_path)
    netlist = tmp_path / "inv_1.spice"
    netlist.write_text(setup.netlist.read_text().replace("\n.ends", "\n* one more line\n.ends"))
    run(dataclasses.replace(setup, netlist=netlist), [TT], store, tmp_path)
    assert len(sessions("loop")) == 2


def test_changed_include_file_runs_again(setups, sky130, tmp_path, logged):
    # a model library whose tt section reads the kit's and one more file, which then gains a comment
    _cut, sessions, _log = logged
    store = cache.Cache(tmp_path / "cache")
    extra = tmp_path / "extra.spice"
    extra.write_text("* nothing yet\n")
    models = tmp_path / "models.spice"
    models.write_text(f'.lib tt\n.lib "{sky130.models}" tt\n.include "{extra}"\n.endl tt\n')
    setup = dataclasses.replace(setups["inv_1"], library=models)
    run(setup, [TT], store, tmp_path)
    assert extra in sections.section_files(models, "tt") and sky130.models in sections.section_files(models, "tt")
    extra.write_text("* one more line\n")
    run(setup, [TT], store, tmp_path)
    assert len(sessions("loop")) == 2


def test_included_files_follow_lib_and_include_lines(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "top.spice").write_text('.lib tt\n.include "sub/a.spice"\n.lib other.spice ss\n.endl tt\n')
    (tmp_path / "sub" / "a.spice").write_text(".inc b.spice\n")
    (tmp_path / "sub" / "b.spice").write_text("* leaf\n")
    (tmp_path / "other.spice").write_text("* other\n")
    found = {p.relative_to(tmp_path).as_posix() for p in cache.included_files(tmp_path / "top.spice")}
    assert found == {"top.spice", "sub/a.spice", "sub/b.spice", "other.spice"}
    before = cache.files_digest(cache.included_files(tmp_path / "top.spice"))
    (tmp_path / "sub" / "b.spice").write_text("* leaf, changed\n")
    assert cache.files_digest(cache.included_files(tmp_path / "top.spice")) != before
    (tmp_path / "sub" / "b.spice").unlink()
    with pytest.raises(InputError, match="b.spice"):
        cache.included_files(tmp_path / "top.spice")


# ---------------------------------------------------------------- sessions that die

def test_killed_session_keeps_its_finished_states(setups, tmp_path, logged):
    # nand2_1's session dies inside its third block, once; the restart runs the last two only
    cut, sessions, _log = logged
    cut.update(after=2, times=1)
    store = cache.Cache(tmp_path / "cache")
    found = run(setups["nand2_1"], [TT], store, tmp_path)
    loops = sessions("loop")
    assert len(loops) == 2
    assert len(loops[0]) == 4 and loops[1] == loops[0][2:]
    assert all(tran is not None and not errors for tran, errors, _op in found.values())
    assert len(list((tmp_path / "cache").glob("*.json"))) == 4


def test_session_that_keeps_dying_fails_by_name_and_caches_nothing(setups, tmp_path, logged):
    cut, sessions, _log = logged
    cut.update(after=1, times=99)
    store = cache.Cache(tmp_path / "cache")
    with pytest.raises(CouldNotRun, match=r"nand2_1 \(tt, STATE deck\) ended without its END line 3 times") as exc:
        run(setups["nand2_1"], [TT], store, tmp_path)
    assert "unfinished; the first:" in str(exc.value)
    loops = sessions("loop")
    assert [len(ln) for ln in loops] == [4, 3, 2]
    assert not list((tmp_path / "cache").glob("*.json"))


# ---------------------------------------------------------------- entries

def test_unreadable_entry_is_a_miss_that_runs_again_and_is_replaced(setups, tmp_path, logged, capfd):
    _cut, sessions, _log = logged
    store = cache.Cache(tmp_path / "cache")
    run(setups["inv_1"], [TT], store, tmp_path)
    entry = sorted((tmp_path / "cache").glob("*.json"))[0]
    good = entry.read_text()
    bad_entries = (good[: len(good) // 2], json.dumps({**json.loads(good), "key": "0" * 64}),
                   json.dumps({k: v for k, v in json.loads(good).items() if k != "op"}),
                   json.dumps({**json.loads(good), "state_line": None, "errors": []}), "\udcff not json")
    for k, bad in enumerate(bad_entries):
        entry.write_text(bad, errors="surrogateescape")
        capfd.readouterr()
        run(setups["inv_1"], [TT], store, tmp_path)
        assert f"note: cache entry {entry} does not parse" in capfd.readouterr().err
        assert len(sessions("loop")) == 2 + k                 # the one block again, not both
        assert len(sessions("loop")[-1]) == 1
        # the same block again, alone in its loop session and with an op deck of its own as before
        assert json.loads(entry.read_text()) == json.loads(good)


def test_no_cache_reads_nothing_and_writes_fresh_entries(setups, tmp_path, logged):
    _cut, sessions, _log = logged
    run(setups["inv_1"], [TT], cache.Cache(tmp_path / "cache"), tmp_path)
    entries = sorted((tmp_path / "cache").glob("*.json"))
    for path in entries:
        path.write_text(json.dumps({**json.loads(path.read_text()), "hold": -1.0}))   # marked, still readable
    run(setups["inv_1"], [TT], cache.Cache(tmp_path / "cache", read=False), tmp_path)
    assert len(sessions("loop")) == 2
    assert sorted((tmp_path / "cache").glob("*.json")) == entries
    assert all(json.loads(path.read_text())["hold"] == 10.0 for path in entries)


def test_error_line_of_a_state_is_cached_as_its_failure(setups, tmp_path, monkeypatch):
    # an ngspice error inside a block names that state: its entry keeps the error, not a value
    real = spice.run_deck

    def run_deck(deck_text, spinit, run_dir=None):
        text = real(deck_text, spinit, run_dir)
        if deck_text.startswith("leakwatch state loop"):
            first = re.search(r"^BEGIN (\S+)$", text, re.M)
            text = text[:first.end()] + "\ndoAnalyses: TRAN:  Timestep too small" + text[first.end():]
        return text

    monkeypatch.setattr(spice, "run_deck", run_deck)
    store = cache.Cache(tmp_path / "cache")
    found = run(setups["inv_1"], [TT], store, tmp_path)
    failed = [key for key, (tran, errors, _op) in found.items() if errors]
    assert len(failed) == 1 and found[failed[0]][0] is None
    entries = [json.loads(p.read_text()) for p in (tmp_path / "cache").glob("*.json")]
    assert sorted(bool(e["errors"]) for e in entries) == [False, True]
    assert any("Timestep too small" in e for entry in entries for e in entry["errors"])
