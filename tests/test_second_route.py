import csv
import re
import subprocess

import pytest

from leakwatch import kit, measure, results, spice

TT = kit.parse_corner("tt_025C_1v80")

HAND = """nand2_1 A&B: one state, plain DC operating point
.lib "{models}" tt
.include "{netlist}"
.options {options}
.temp 25
VPWR vpwr 0 1.8
VPB vpb 0 1.8
VGND vgnd 0 0
VNB vnb 0 0
VA a 0 1.8
VB b 0 1.8
Xdut a b vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand2_1
.control
set num_threads=1
op
let ivpwr = -i(vpwr)
let ivpb = -i(vpb)
let ivnb = -i(vnb)
let ivgnd = -i(vgnd)
let power = 1.8 * (ivpwr + ivpb)
print ivpwr ivpb ivnb ivgnd power v(y)
quit
.endc
.end
"""


ONE_PFET = """pfet_01v8_hvt w=1 l=0.15 off, its low end at 0 V: one device of nand2_1's A&B
.lib "{models}" tt
.options {options}
.temp 25
VHI hi 0 1.8
VBODY body 0 1.8
VLO lo 0 0
Xp lo hi hi body sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.control
set num_threads=1
op
let gidl = abs(@m.xp.msky130_fd_pr__pfet_01v8_hvt[igidl]) + abs(@m.xp.msky130_fd_pr__pfet_01v8_hvt[igisl])
let ibody = -i(vbody)
print gidl ibody
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def nand2_a_and_b(sky130, tt_run):
    """The written run's A&B row of nand2_1, and its netlist."""
    with open(tt_run["results"] / "nand2_1.csv", newline="") as f:
        row = next(r for r in csv.DictReader(f) if r["when"] == "A&B")
    return row, tt_run["build"] / "netlists" / "sky130_fd_sc_hd__nand2_1.spice"


def ngspice_prints(deck, text: str) -> dict:
    deck.write_text(text)
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                         timeout=120).stdout
    return {k: float(v) for k, v in re.findall(r"^(\S+) = ([-0-9.eE+]+)$", out, re.M)}


def test_nand2_1_dominant_device_against_one_device(sky130, nand2_a_and_b, tmp_path):
    row, _netlist = nand2_a_and_b
    (tmp_path / ".spiceinit").write_text(sky130.spinit.read_text())
    vals = ngspice_prints(tmp_path / "one_pfet.sp", ONE_PFET.format(models=sky130.models,
                                                                    options=spice.options_text()))
    assert (row["dominant_device"], row["dominant_mechanism"]) in {("X0", "GIDL"), ("X1", "GIDL")}
    assert float(row["dominant_A"]) == pytest.approx(vals["gidl"], rel=0.01)
    assert float(row["I_VPB_A"]) == pytest.approx(2 * vals["ibody"], rel=0.01)


def test_nand2_1_a_and_b_against_a_hand_deck(sky130, nand2_a_and_b, tmp_path):
    row, netlist = nand2_a_and_b
    (tmp_path / ".spiceinit").write_text(sky130.spinit.read_text())
    vals = ngspice_prints(tmp_path / "hand.sp", HAND.format(models=sky130.models, netlist=netlist,
                                                            options=spice.options_text()))
    assert vals["v(y)"] < 0.1                    # Y low: the state meant
    assert float(row["power_W"]) == pytest.approx(vals["power"], rel=0.01)
    assert float(row["power_W"]) > 1e-12         # a value, not the floor
    floor = float(row["floor_A"])
    for pg, key in (("VPWR", "ivpwr"), ("VPB", "ivpb"), ("VNB", "ivnb"), ("VGND", "ivgnd")):
        assert measure.agrees(vals[key], float(row[f"I_{pg}_A"]), 0.01, floor), pg


@pytest.mark.parametrize("corner", ["tt_n40C_1v28", "tt_n40C_1v80"])
def test_pin_without_a_path_stays_below_the_floor(sky130, models, enumerated, tmp_path, corner):
    # R28: VPB of nand2_1 !A&!B has no path; at -40 C it reads round-off, which must stay below
    # the floor's absolute part in the transient and in the seeded operating point
    c = kit.parse_corner(corner)
    setup = spice.setup_cell(sky130, models["nand2_1"], tmp_path)
    state = next(s for s in enumerated["nand2_1"][0] if s.when == "!A&!B")
    pool = spice.Pool(tmp_path, workers=1, progress=False)
    found = results.run_round(pool, [setup], {("nand2_1", c.name): (c, [state])}, 10.0, spice.options_text())
    tran, errors, op, op_errors = found[("nand2_1", c.name, state.id)]
    assert not errors and not op_errors
    for reading in (tran.currents["VPB"], op.currents["VPB"]):
        assert abs(reading) < measure.THRESHOLDS["floor_amps"], reading
    assert abs(tran.currents["VPWR"]) > 10 * measure.THRESHOLDS["floor_amps"]    # the state carries current
