"""Shared fixtures: the kit, and the shipped tt Liberty read once."""
from __future__ import annotations

from pathlib import Path

import pytest

from leakwatch import cellmodel, kit, states

FIXTURES = Path(__file__).parent / "fixtures"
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
def lib_listing():
    return (FIXTURES / "lib_listing.txt").read_text().split()
