from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

from leakwatch import cli, spice

CASES = Path(__file__).parent / "cases"


def written(*folders: Path) -> list[Path]:
    """Every Liberty file or report, whole or temporary, under the folders a run may write."""
    return [p for f in folders if f.exists() for p in f.rglob("*") if p.suffix in (".lib", ".tmp", ".md", ".png")]


def fails_with_one_line(capsys, argv: list[str], *names: str) -> str:
    status = cli.main(argv)
    err = capsys.readouterr().err
    assert status == 2, err
    lines = [ln for ln in err.strip().splitlines() if not ln.startswith("[leakwatch] ")]
    assert len(lines) == 1, err
    assert lines[0].startswith("leakwatch: ")
    for n in names:
        assert n in lines[0], (n, lines[0])
    return lines[0]


@pytest.fixture
def folders(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path / "build", tmp_path / "out"


def characterize(folders, *extra: str) -> list[str]:
    build, out = folders
    return ["characterize", "--corner", "tt_025C_1v80", "--build", str(build), "--out", str(out), "--jobs", "1", *extra]


# ---------------------------------------------------------------- characterize

def test_unknown_cell(capsys, folders):
    fails_with_one_line(capsys, characterize(folders, "--cell", "nocell_1"), "nocell_1")
    assert written(*folders) == []


def test_unknown_kit(capsys, folders):
    fails_with_one_line(capsys, characterize(folders, "--kit", "nokit", "--cell", "inv_1"), "nokit")
    assert written(*folders) == []


def test_corner_name_that_does_not_parse(capsys, folders):
    fails_with_one_line(capsys, characterize(folders, "--corner", "tt_25C_1v80", "--cell", "inv_1"), "tt_25C_1v80")
    assert written(*folders) == []


def test_unknown_option(capsys, folders):
    fails_with_one_line(capsys, characterize(folders, "--cells", "inv_1"), "--cells")


def test_missing_netlist(capsys, folders, tmp_path, monkeypatch):
    real = Path(os.environ["PDK_ROOT"]) / "sky130A"
    fake = tmp_path / "pdk" / "sky130A"
    combined = fake / "libs.tech" / "combined"
    hd = fake / "libs.ref" / "sky130_fd_sc_hd"
    for d in (combined, hd / "lib", hd / "lef"):
        d.mkdir(parents=True)
    for name in ("sky130.lib.spice", "spinit"):
        (combined / name).symlink_to(real / "libs.tech" / "combined" / name)
    for lib in (real / "libs.ref" / "sky130_fd_sc_hd" / "lib").iterdir():
        (hd / "lib" / lib.name).symlink_to(lib)
    (hd / "lef" / "sky130_fd_sc_hd.lef").symlink_to(real / "libs.ref" / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))      # everything but spice/
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1"), "sky130_fd_sc_hd.spice")
    assert written(*folders) == []


def test_probability_out_of_range(capsys, folders):
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1", "--probability", "A=1.5"), "A=1.5")


def test_probability_of_a_pin_no_cell_has(capsys, folders):
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1", "--probability", "NOPIN=0.5"), "NOPIN")


def test_truncated_ngspice_output(capsys, folders, monkeypatch):
    def run_deck(deck_text, spinit, run_dir=None):
        # the first block begins, and its STATE line stops inside a value
        tag = re.search(r"^echo BEGIN (\S+)$", deck_text, re.M).group(1)
        corner, state = tag.split(".")
        return f"BEGIN {tag}\nSTATE inv_1 {corner} {state} hold=10 tend=10 i_vpwr=1.2E-\n"

    monkeypatch.setattr(spice, "run_deck", run_deck)       # before the pool forks
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1"), "inv_1", "without its END line")
    build, out = folders
    assert written(build, out) == []
    assert not (build / "results").exists()


def test_garbled_ngspice_line(capsys, folders, monkeypatch):
    def run_deck(deck_text, spinit, run_dir=None):
        tag = re.search(r"^echo BEGIN (\S+)$", deck_text, re.M).group(1)
        corner, state = tag.split(".")
        return f"BEGIN {tag}\nSTATE inv_1 {corner} {state} hold=10 tend=ten\nEND\n"

    monkeypatch.setattr(spice, "run_deck", run_deck)
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1"), "tend=ten")
    assert written(*folders) == []


def test_ngspice_error_outside_every_block(capsys, folders, monkeypatch):
    # an error before the first block (a model card that did not load, say) is never ignored,
    # even where the session ends and every block prints its line
    real = spice.run_deck

    def run_deck(deck_text, spinit, run_dir=None):
        return "Error: unknown model type sky130_fd_pr__nokit\n" + real(deck_text, spinit, run_dir)

    monkeypatch.setattr(spice, "run_deck", run_deck)
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1"), "inv_1", "outside its blocks",
                        "unknown model type")
    assert written(*folders) == []


# ---------------------------------------------------------------- kit-median

def kit_median(tmp_path, characterised: Path, released: Path | None = None, results: Path | None = None):
    return ["kit-median", "--limit-pct", "25", "--characterised", str(characterised),
            "--released", str(released or characterised), "--results", str(results or tmp_path / "no_results"),
            "--reports", str(tmp_path / "reports")]


def test_kit_median_garbled_when(capsys, folders, tmp_path):
    fails_with_one_line(capsys, kit_median(tmp_path, CASES / "inv_1_garbled_when.lib"), "A&&",
                        "inv_1_garbled_when.lib", "sky130_fd_sc_hd__inv_1")
    assert written(tmp_path / "reports") == []


def test_kit_median_missing_library(capsys, folders, tmp_path):
    fails_with_one_line(capsys, kit_median(tmp_path, tmp_path / "nothing_here.lib"), "nothing_here.lib")
    assert written(tmp_path / "reports") == []


def test_kit_median_library_without_leakage_power_unit(capsys, folders, tmp_path):
    text = (CASES / "inv_1_garbled_when.lib").read_text()
    unit = '    leakage_power_unit : "1nW";\n'
    assert unit in text
    lib = tmp_path / "no_unit.lib"
    lib.write_text(text.replace(unit, "").replace('"A&&"', '"A"'))
    fails_with_one_line(capsys, kit_median(tmp_path, lib), "leakage_power_unit")
    assert written(tmp_path / "reports") == []


def test_kit_median_without_the_limit(capsys, folders, tmp_path):
    argv = kit_median(tmp_path, CASES / "inv_1_garbled_when.lib")
    del argv[1:3]
    fails_with_one_line(capsys, argv, "--limit-pct")


def test_kit_median_without_the_state_tables(capsys, folders, tmp_path, tt_run):
    fails_with_one_line(capsys, kit_median(tmp_path, tt_run["characterised"], tt_run["released"]), "state table")
    assert written(tmp_path / "reports") == []


# ---------------------------------------------------------------- corners, counts and limits (R39, R41)

@pytest.mark.parametrize("corner, names", [("tt_025C_9v99", ["9.99 V", "1.28 to 1.95 V"]),
                                           ("tt_025C_1v27", ["1.27 V", "1.28 to 1.95 V"]),
                                           ("tt_025C_1v96", ["1.96 V", "1.28 to 1.95 V"]),
                                           ("tt_200C_1v80", ["200 C", "-40 to 125 C"]),
                                           ("tt_126C_1v80", ["126 C", "-40 to 125 C"]),
                                           ("ss_n41C_1v28", ["-41 C", "-40 to 125 C"])])
def test_corner_outside_the_shipped_box(capsys, folders, corner, names):
    fails_with_one_line(capsys, characterize(folders, "--corner", corner, "--cell", "inv_1"), corner, *names)
    build, out = folders
    assert not build.exists() and not out.exists()          # no deck, no netlist


@pytest.mark.parametrize("argv, name", [
    (["--jobs", "0"], "--jobs"), (["--jobs", "-1"], "--jobs"),
    (["--limit-pct", "0"], "--limit-pct"), (["--limit-pct", "-5"], "--limit-pct")])
def test_count_or_limit_that_is_not_positive(capsys, folders, argv, name):
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1", *argv), name)


@pytest.mark.parametrize("limit", ["0", "-5"])
def test_kit_median_limit_that_is_not_positive(capsys, folders, tmp_path, limit):
    argv = kit_median(tmp_path, CASES / "inv_1_garbled_when.lib")
    argv[2] = limit
    fails_with_one_line(capsys, argv, "--limit-pct", limit)


def test_pdk_root_without_the_kit_names_the_path(capsys, folders, tmp_path, monkeypatch):
    empty = tmp_path / "empty_pdk"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1"), str(empty))


def test_empty_pdk_root(capsys, folders, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    fails_with_one_line(capsys, characterize(folders, "--cell", "inv_1"), "PDK_ROOT is empty")


def test_transient_past_its_count_of_time_points_fails_by_name(capsys, folders, monkeypatch):
    # inv_1 takes about 100 time points a state; a limit of 20 stops every transient
    monkeypatch.setattr(spice, "MAX_POINTS", 20)
    assert cli.main(characterize(folders, "--cell", "inv_1")) == 1
    out = capsys.readouterr().out
    assert out.strip().splitlines()[-1].startswith("not written: inv_1 at tt_025C_1v80")
    build, _out = folders
    table = (build / "results" / "tt_025C_1v80" / "inv_1.csv").read_text()
    assert table.count("the transient stopped at its limit of 20 time points (inv_1, section tt, state s") == 2
    # the cell's own failures come before the line about the other cells' missing tables
    lines = out.splitlines()
    failed = [k for k, ln in enumerate(lines) if ln.startswith("failed: ngspice failed: inv_1 ")]
    missing = [k for k, ln in enumerate(lines) if ln.startswith("not written: both files at tt_025C_1v80")]
    assert len(failed) == 2 and len(missing) == 1 and max(failed) < missing[0]


# ---------------------------------------------------------------- folders that cannot be written (R57)

def test_build_folder_that_cannot_be_made_is_one_line(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "plain_file").write_text("not a folder\n")
    build = tmp_path / "plain_file" / "build"
    line = fails_with_one_line(capsys, ["characterize", "--corner", "tt_025C_1v80", "--build", str(build),
                                        "--out", str(tmp_path / "out"),
                                        "--cell", "inv_1", "--jobs", "1"], str(tmp_path / "plain_file"))
    assert line.endswith("not written: inv_1")
    assert not (tmp_path / "out").exists()


def test_reports_folder_that_cannot_be_made_is_one_line(capsys, tmp_path, tt_run):
    (tmp_path / "plain_file").write_text("not a folder\n")
    argv = ["kit-median", "--limit-pct", "25", "--characterised", str(tt_run["characterised"]),
            "--released", str(tt_run["released"]), "--results", str(tt_run["results"]),
            "--reports", str(tmp_path / "plain_file" / "reports")]
    fails_with_one_line(capsys, argv, str(tmp_path / "plain_file"))


def test_make_passes_jobs_on():
    root = Path(__file__).resolve().parent.parent
    dry = subprocess.run(["make", "-n", "-C", str(root), "characterize", "JOBS=3"], capture_output=True, text=True,
                         check=True).stdout
    assert "leakwatch characterize --jobs 3" in dry
    dry = subprocess.run(["make", "-n", "-C", str(root), "characterize"], capture_output=True, text=True,
                         check=True).stdout
    assert "--jobs" not in dry
