from __future__ import annotations

from pathlib import Path

import pytest

from leakwatch import cellmodel, cli, kit, spice, states

FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"
CELLS = ("dfbbp_1", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "sdlclkp_1", "dfrtp_4", "inv_1", "nand2_1")


@pytest.fixture(scope="session")
def sky130():
    return kit.open_kit()


@pytest.fixture(scope="session")
def shipped_tt(sky130):
    return kit.read_shipped(sky130.lib_path("tt_025C_1v80"), list(CELLS))


@pytest.fixture(scope="session")
def models(shipped_tt):
    return {name: cellmodel.build(name, shipped_tt.cells[name]) for name in CELLS}


@pytest.fixture(scope="session")
def enumerated(models):
    """cell -> (reachable, impossible)."""
    return {name: states.enumerate_states(m) for name, m in models.items()}


@pytest.fixture(scope="session")
def setups(sky130, models, tmp_path_factory):
    """cell -> CellSetup on the kit's layout of all eight cells, extracted once."""
    build = tmp_path_factory.mktemp("setups")
    return {s.cell: s for s in spice.setup_cells(sky130, [models[c] for c in CELLS], build)}


@pytest.fixture(scope="session")
def lib_listing():
    return (FIXTURES / "lib_listing.txt").read_text().split()


@pytest.fixture(scope="session")
def tt_run(tmp_path_factory):
    """`leakwatch characterize` of the built cells at tt_025C_1v80, then of inv_1 alone at
    tt_100C_1v80: its build folder, both tt_025C_1v80 files and the state tables of each corner.
    The second run writes no library, because the other cells have no table at 100 C."""
    top = tmp_path_factory.mktemp("tt_run")
    argv = ["characterize", "--corner", "tt_025C_1v80", "--build", str(top / "build"), "--out", str(top / "lib"),
            "--jobs", "2"]
    assert cli.main(argv) == 0
    assert cli.main(argv + ["--cell", "inv_1", "--corner", "tt_100C_1v80"]) == 1
    name = cli.lib_name("tt_025C_1v80")
    return {"build": top / "build", "lib": top / "lib", "characterised": top / "lib" / "characterised" / name,
            "released": top / "lib" / "released" / name,
            "results": top / "build" / "results" / "tt_025C_1v80",
            "results_100C": top / "build" / "results" / "tt_100C_1v80"}
