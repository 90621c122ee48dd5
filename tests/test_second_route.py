import re
import subprocess

import pytest

from leakwatch import kit, measure, results, spice

TT = kit.parse_corner("tt_025C_1v80")

HAND = """nand2_1 {when}: one state, plain DC operating point
.lib "{models}" tt
.include "{netlist}"
.options {options}
.temp 25
VPWR vpwr 0 1.8
VPB vpb 0 1.8
VGND vgnd 0 0
VNB vnb 0 0
VA a 0 {va}
VB b 0 {vb}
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


INV = """inv_1 !A at {corner}: one state, plain DC operating point
.lib "{models}" tt
.include "{netlist}"
.options {options}
.temp {temp}
VPWR vpwr 0 {vdd}
VPB vpb 0 {vdd}
VGND vgnd 0 0
VNB vnb 0 0
VA a 0 0
Xdut a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
.control
set num_threads=1
op
let ivpwr = -i(vpwr)
let ivpb = -i(vpb)
let ivnb = -i(vnb)
let ivgnd = -i(vgnd)
print ivpwr ivpb ivnb ivgnd v(y)
quit
.endc
.end
"""


DFRTP_4 = """dfrtp_4 CLK&D&!RESET_B: one state, plain DC operating point
.lib "{models}" tt
.include "{netlist}"
.options {options}
.temp 25
VPWR vpwr 0 1.8
VPB vpb 0 1.8
VGND vgnd 0 0
VNB vnb 0 0
VCLK clk 0 1.8
VD d 0 1.8
VRESET_B reset_b 0 0
Xdut clk d reset_b vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_4
.control
set num_threads=1
op
let ivpwr = -i(vpwr)
let ivpb = -i(vpb)
let ivnb = -i(vnb)
let ivgnd = -i(vgnd)
print ivpwr ivpb ivnb ivgnd v(q)
quit
.endc
.end
"""


def state_row(folder, cell: str, when: str) -> dict:
    """One state's row of a cell's state table."""
    return next(r for r in results.read_table(folder / f"{cell}.csv").rows.values() if r["when"] == when)


def nand2_row(tt_run, when: str) -> dict:
    """The written run's row of one nand2_1 state."""
    return state_row(tt_run["results"], "nand2_1", when)


@pytest.fixture(scope="module")
def nand2_a_and_b(sky130, tt_run):
    """The written run's A&B row of nand2_1, and its netlist: the kit's layout as extracted."""
    return nand2_row(tt_run, "A&B"), tt_run["build"] / "netlists" / "sky130_fd_sc_hd__nand2_1.spice"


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
    assert float(row["dominant_A"]) == pytest.approx(vals["gidl"], rel=0.01, abs=0)
    assert float(row["I_VPB_A"]) == pytest.approx(2 * vals["ibody"], rel=0.01, abs=0)


@pytest.mark.parametrize("when, va, vb", [("A&B", 1.8, 1.8), ("!A&!B", 0, 0)])
def test_nand2_1_against_a_hand_deck(sky130, tt_run, tmp_path, when, va, vb):
    # A&B is gate-induced drain leakage of the two pfets; !A&!B is the stack of two off nfets,
    # where the junction geometry of the extraction carries most of the state (R33)
    row = nand2_row(tt_run, when)
    netlist = tt_run["build"] / "netlists" / "sky130_fd_sc_hd__nand2_1.spice"
    assert " ad=" in netlist.read_text()
    (tmp_path / ".spiceinit").write_text(sky130.spinit.read_text())
    vals = ngspice_prints(tmp_path / "hand.sp", HAND.format(models=sky130.models, netlist=netlist, when=when,
                                                            va=va, vb=vb, options=spice.options_text()))
    assert vals["v(y)"] < 0.1 if when == "A&B" else vals["v(y)"] > 1.7       # the state meant
    assert row["written_from"] == "op"
    assert float(row["power_W"]) == pytest.approx(vals["power"], rel=0.01, abs=0)
    floor = float(row["floor_A"])
    for pg, key in (("VPWR", "ivpwr"), ("VPB", "ivpb"), ("VNB", "ivnb"), ("VGND", "ivgnd")):
        assert measure.agrees(vals[key], float(row[f"I_{pg}_A"]), 0.01, floor), pg


def test_dfrtp_4_cleared_state_against_a_hand_deck(sky130, tt_run, tmp_path):
    # RESET_B low forces Q low and leaves nothing stored free, so a plain op finds the state
    # without a nodeset
    netlist = tt_run["build"] / "netlists" / "sky130_fd_sc_hd__dfrtp_4.spice"
    assert re.search(r"^\.subckt sky130_fd_sc_hd__dfrtp_4 CLK D RESET_B VGND VNB VPB VPWR Q\s*$",
                     netlist.read_text(), re.M)
    (tmp_path / ".spiceinit").write_text(sky130.spinit.read_text())
    vals = ngspice_prints(tmp_path / "hand.sp", DFRTP_4.format(models=sky130.models, netlist=netlist,
                                                               options=spice.options_text()))
    row = state_row(tt_run["results"], "dfrtp_4", "CLK&D&!RESET_B")
    assert vals["v(q)"] < 0.1
    assert row["written_from"] == "op"
    floor = float(row["floor_A"])
    for pg, key in (("VPWR", "ivpwr"), ("VPB", "ivpb"), ("VNB", "ivnb"), ("VGND", "ivgnd")):
        assert measure.agrees(vals[key], float(row[f"I_{pg}_A"]), 0.01, floor), (pg, vals[key], row[f"I_{pg}_A"])


def test_nand2_1_values_of_the_extraction(tt_run):
    # R33: from the kit's SPICE netlist !A&!B read 0.0587 pW, 77 % of it the default junction
    # current; the extraction reads 0.0177 pW (signoff's own extraction the same)
    assert float(nand2_row(tt_run, "!A&!B")["power_W"]) == pytest.approx(0.0177e-12, rel=0.05, abs=0)
    assert float(nand2_row(tt_run, "A&B")["power_W"]) > 1e-12         # a value, not the floor


@pytest.fixture(scope="module")
def cold(sky130, setups, enumerated, tmp_path_factory):
    """nand2_1 !A&!B and inv_1 !A at the coldest shipped corners: (cell, corner) -> (Transient, OpRun)."""
    corners = {"nand2_1": ("ss_n40C_1v28", "ff_n40C_1v95"), "inv_1": ("ss_n40C_1v28", "tt_n40C_1v80")}
    wanted = {"nand2_1": "!A&!B", "inv_1": "!A"}
    todo = {(cell, c): (kit.parse_corner(c), [s for s in enumerated[cell][0] if s.when == when])
            for cell, when in wanted.items() for c in corners[cell]}
    pool = spice.Pool(tmp_path_factory.mktemp("cold"), progress=False)
    found = results.run_round(pool, [setups[c] for c in wanted], todo, 10.0, spice.options_text())
    out = {}
    for (cell, corner, _sid), (tran, errors, op) in found.items():
        assert not errors
        out[(cell, corner)] = (tran, op)
    return out


@pytest.mark.parametrize("corner", ["ss_n40C_1v28", "ff_n40C_1v95"])
def test_pin_without_a_path_stays_below_the_floor(cold, corner):
    # R28, R35: VPB of nand2_1 !A&!B has no path; at -40 C it reads round-off, which must stay
    # below the floor's absolute part in the transient and in both seeded operating points. The
    # whole state draws about 0.1 fA there (measured), so every pin is round-off at this corner.
    # An op that fell back is never compared, so its reading is left out.
    tran, op = cold[("nand2_1", corner)]
    assert tran.hold == 10.0
    readings = [tran.currents["VPB"], tran.early["VPB"]]
    if op.solved:
        readings += [op.op.currents["VPB"], op.tight.currents["VPB"]]
    for reading in readings:
        assert abs(reading) < measure.THRESHOLDS["floor_amps"], reading


@pytest.mark.parametrize("corner", ["ss_n40C_1v28", "tt_n40C_1v80"])
def test_inv_1_off_nfet_at_minus_40_c(cold, corner):
    # R33: inv_1 !A at -40 C read 10.3 fA on VPWR from the kit's SPICE netlist, whose junctions
    # carry the default saturation current; the extraction's read below 1 fA
    tran, _op = cold[("inv_1", corner)]
    assert 0 < tran.currents["VPWR"] < 1e-15


# ---------------------------------------------------------------- temperature
# inv_1 !A is the off nfet's channel current, which grows by decades from 25 C to 100 C

INV_CORNERS = {"tt_025C_1v80": "results", "tt_100C_1v80": "results_100C"}


@pytest.fixture(scope="module")
def inv_1_by_hand(sky130, tt_run, tmp_path_factory):
    """corner -> the hand deck's prints for inv_1 !A, on the extracted netlist of the written run."""
    netlist = tt_run["build"] / "netlists" / "sky130_fd_sc_hd__inv_1.spice"
    assert re.search(r"^\.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\s*$", netlist.read_text(), re.M)
    out = {}
    for name in INV_CORNERS:
        corner = kit.parse_corner(name)
        run = tmp_path_factory.mktemp(name)
        (run / ".spiceinit").write_text(sky130.spinit.read_text())
        out[name] = ngspice_prints(run / "hand.sp", INV.format(
            corner=name, models=sky130.models, netlist=netlist, options=spice.options_text(),
            temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}"))
    return out


@pytest.mark.parametrize("corner", list(INV_CORNERS))
def test_inv_1_against_a_hand_deck_at_its_temperature(tt_run, inv_1_by_hand, corner):
    vals = inv_1_by_hand[corner]
    row = state_row(tt_run[INV_CORNERS[corner]], "inv_1", "!A")
    assert vals["v(y)"] > 1.7
    assert row["written_from"] == "op"
    floor = float(row["floor_A"])
    for pg, key in (("VPWR", "ivpwr"), ("VPB", "ivpb"), ("VNB", "ivnb"), ("VGND", "ivgnd")):
        assert measure.agrees(vals[key], float(row[f"I_{pg}_A"]), 0.01, floor), (pg, vals[key], row[f"I_{pg}_A"])


def test_inv_1_hand_deck_leaks_ten_times_more_at_100_c(inv_1_by_hand):
    assert inv_1_by_hand["tt_100C_1v80"]["ivpwr"] >= 10 * inv_1_by_hand["tt_025C_1v80"]["ivpwr"] > 0


# ---------------------------------------------------------------- clock gate with the latch closed

SDLCLKP_1 = """sdlclkp_1 {when}: one state, DC operating point with the latch seeded
.lib "{models}" tt
.include "{netlist}"
.options {options}
.temp 25
VPWR vpwr 0 1.8
VPB vpb 0 1.8
VGND vgnd 0 0
VNB vnb 0 0
VCLK clk 0 1.8
VGATE gate 0 1.8
VSCE sce 0 0
Xdut clk gate sce vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__sdlclkp_1
* CLK high closes the latch, so both of its storage nodes are seeded to choose M0.
.nodeset v(xdut.a_464_315#)={m0} v(xdut.a_286_413#)={m0_n}
.control
set num_threads=1
op
let ivpwr = -i(vpwr)
let ivpb = -i(vpb)
let ivnb = -i(vnb)
let ivgnd = -i(vgnd)
print ivpwr ivpb ivnb ivgnd v(gclk) v(xdut.a_464_315#)
quit
.endc
.end
"""


@pytest.mark.parametrize("when, m0", [("CLK&GATE&!SCE&GCLK", 1), ("CLK&GATE&!SCE&!GCLK", 0)])
def test_sdlclkp_1_closed_latch_against_a_hand_deck(sky130, tt_run, tmp_path, when, m0):
    # M0 is a_464_315#, the inverter output of the latch node a_286_413#
    netlist = tt_run["build"] / "netlists" / "sky130_fd_sc_hd__sdlclkp_1.spice"
    text = netlist.read_text()
    assert re.search(r"^\.subckt sky130_fd_sc_hd__sdlclkp_1 CLK GATE SCE VGND VNB VPB VPWR GCLK\s*$", text, re.M)
    assert re.search(r"^X\d+ a_464_315# a_286_413# VPWR VPB sky130_fd_pr__pfet_01v8_hvt ", text, re.M)
    assert re.search(r"^X\d+ a_464_315# a_286_413# VGND VNB sky130_fd_pr__nfet_01v8 ", text, re.M)
    (tmp_path / ".spiceinit").write_text(sky130.spinit.read_text())
    vals = ngspice_prints(tmp_path / "hand.sp", SDLCLKP_1.format(
        when=when, models=sky130.models, netlist=netlist, options=spice.options_text(),
        m0=f"{m0 * 1.8:g}", m0_n=f"{(1 - m0) * 1.8:g}"))
    row = state_row(tt_run["results"], "sdlclkp_1", when)
    assert measure.reached_ok(m0, vals["v(xdut.a_464_315#)"], 1.8)
    assert measure.reached_ok(m0, vals["v(gclk)"], 1.8), vals["v(gclk)"]
    assert row["written_from"] == "op"
    floor = float(row["floor_A"])
    for pg, key in (("VPWR", "ivpwr"), ("VPB", "ivpb"), ("VNB", "ivnb"), ("VGND", "ivgnd")):
        assert measure.agrees(vals[key], float(row[f"I_{pg}_A"]), 0.01, floor), (pg, vals[key], row[f"I_{pg}_A"])
