from __future__ import annotations

import pytest

from leakwatch import kit
from leakwatch.errors import InputError

TT_HEADER = """library ("sky130_fd_sc_hd__tt_025C_1v80") {
    default_operating_conditions : "tt_025C_1v80";
    voltage_unit : "1V";
    operating_conditions ("tt_025C_1v80") {
        voltage : %s;
        process : 1.0;
        temperature : %s;
        tree_type : "balanced_tree";
    }
"""
CELL = """    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.75;
    }
}
"""


def one_line(exc) -> bool:
    msg = str(exc.value)
    return bool(msg) and "\n" not in msg


# ---------------------------------------------------------------- corners from names

def test_listing_fixture_is_the_kit_folder(lib_listing):
    assert len(lib_listing) == 18
    assert sum(n.endswith("_ccsnoise.lib") for n in lib_listing) == 2


def test_classify_lib_names(lib_listing):
    corners, skipped = kit.classify_lib_names(lib_listing)
    assert len(corners) == 16
    assert skipped == ["sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib",
                       "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"]
    # the ccsnoise files carry corner names that are corners already: nothing doubles
    assert "ff_n40C_1v95" in corners and "ss_n40C_1v60" in corners
    assert {c.process for c in corners.values()} == {"tt", "ff", "ss"}
    assert {c.temp for c in corners.values()} == {-40.0, 25.0, 100.0}
    assert sorted({c.vdd for c in corners.values()}) == [1.28, 1.35, 1.40, 1.44, 1.56, 1.60, 1.65,
                                                         1.76, 1.80, 1.95]
    for name, c in corners.items():
        assert c.name == name


def test_classify_skips_near_misses():
    names = ["sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__tt_025C_1v80.lib.gz",
             "sky130_fd_sc_hd__sf_025C_1v80.lib", "sky130_fd_sc_hdll__tt_025C_1v80.lib", "README"]
    corners, skipped = kit.classify_lib_names(names)
    assert list(corners) == ["tt_025C_1v80"]
    assert len(skipped) == 4


def test_list_corners_of_the_kit(sky130):
    corners, skipped = kit.list_corners(sky130)
    assert len(corners) == 16
    assert all(n.endswith("_ccsnoise.lib") for n in skipped) and len(skipped) == 2


# ---------------------------------------------------------------- corner names

@pytest.mark.parametrize("name, process, temp, vdd", [
    ("tt_025C_1v80", "tt", 25.0, 1.8),
    ("ss_n40C_1v28", "ss", -40.0, 1.28),
    ("ff_100C_1v95", "ff", 100.0, 1.95),
    ("sf_100C_1v65", "sf", 100.0, 1.65),
    ("fs_n40C_1v60", "fs", -40.0, 1.60),
])
def test_parse_corner(name, process, temp, vdd):
    c = kit.parse_corner(name)
    assert (c.process, c.temp) == (process, temp)
    assert c.vdd == pytest.approx(vdd, abs=1e-12)
    assert c.name == name


def test_corner_name_round_trip(lib_listing):
    corners, _ = kit.classify_lib_names(lib_listing)
    for name in corners:
        assert kit.parse_corner(name).name == name


@pytest.mark.parametrize("name", ["tt_25C_1v80", "xx_025C_1v80", "tt_025C_180", "", "tt_025C_1v8",
                                  "tt_025c_1v80", "tt_-40C_1v28", " tt_025C_1v80", None])
def test_corner_name_that_does_not_parse(name):
    with pytest.raises(InputError) as exc:
        kit.parse_corner(name)
    assert one_line(exc)


def test_corner_name_with_trailing_newline_does_not_parse():
    # a name read from a file line keeps its newline; `$` in the pattern lets it through
    with pytest.raises(InputError):
        kit.parse_corner("tt_025C_1v80\n")


# ---------------------------------------------------------------- the kit, cells and area

def test_open_kit_unknown_name():
    with pytest.raises(InputError) as exc:
        kit.open_kit("nokit")
    assert "nokit" in str(exc.value) and one_line(exc)


def test_open_kit_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT"):
        kit.open_kit()


def test_unknown_cell_subckt(sky130):
    with pytest.raises(InputError) as exc:
        kit.subckt_text(sky130, "nocell_1")
    assert "nocell_1" in str(exc.value) and one_line(exc)


def test_unknown_cell_area(sky130):
    with pytest.raises(InputError) as exc:
        kit.cell_area(sky130, "nocell_1")
    assert "nocell_1" in str(exc.value) and one_line(exc)


def test_cell_area_from_lef_size(sky130):
    assert kit.cell_area(sky130, "dfrtp_4") == pytest.approx(10.58 * 2.72, rel=1e-12, abs=0)
    assert kit.cell_area(sky130, "sky130_fd_sc_hd__dfrtp_4") == kit.cell_area(sky130, "dfrtp_4")


def test_subckt_text_is_the_cell(sky130):
    text = kit.subckt_text(sky130, "dlxtn_2")
    sub = kit.parse_subckt(text)
    assert sub.name == "sky130_fd_sc_hd__dlxtn_2"
    assert {"D", "GATE_N", "Q", "VPWR", "VGND", "VPB", "VNB"} <= set(sub.ports)


# ---------------------------------------------------------------- headers

def test_header_conditions_real_tt(sky130):
    path = sky130.lib_path("tt_025C_1v80")
    name, v, t = kit.header_conditions(kit.read_header_text(path), path.name)
    assert name == "tt_025C_1v80"
    assert (v, t) == (1.8, 25.0)


def test_header_conditions_made_up():
    assert kit.header_conditions(TT_HEADER % ("1.60", "-40.0"), "made-up") == ("tt_025C_1v80", 1.6, -40.0)


def test_header_without_operating_conditions():
    head = 'library ("x") {\n    default_operating_conditions : "tt_025C_1v80";\n    voltage_unit : "1V";\n'
    with pytest.raises(InputError, match="operating_conditions") as exc:
        kit.header_conditions(head, "made-up")
    assert one_line(exc)


def test_header_operating_conditions_without_voltage():
    head = 'library ("x") {\n  operating_conditions ("tt_025C_1v80") {\n    temperature : 25;\n  }\n'
    with pytest.raises(InputError, match="voltage"):
        kit.header_conditions(head, "made-up")


def fake_kit(tmp_path, files: dict) -> kit.Kit:
    k = kit.Kit("nokit", tmp_path)
    libdir = k.hd / "lib"
    libdir.mkdir(parents=True)
    for name, text in files.items():
        (libdir / name).write_text(text)
    return k


def test_list_corners_cross_check_voltage(tmp_path):
    k = fake_kit(tmp_path, {"sky130_fd_sc_hd__tt_025C_1v80.lib": TT_HEADER % ("1.60", "25.0") + CELL})
    with pytest.raises(InputError, match="1.6") as exc:
        kit.list_corners(k)
    assert one_line(exc)


def test_list_corners_cross_check_temperature(tmp_path):
    k = fake_kit(tmp_path, {"sky130_fd_sc_hd__tt_025C_1v80.lib": TT_HEADER % ("1.80", "100.0") + CELL})
    with pytest.raises(InputError):
        kit.list_corners(k)


def test_list_corners_agreeing_header(tmp_path):
    text = TT_HEADER % ("1.80", "25.0") + CELL
    k = fake_kit(tmp_path, {"sky130_fd_sc_hd__tt_025C_1v80.lib": text,
                            "sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib": text})
    corners, skipped = kit.list_corners(k)
    assert list(corners) == ["tt_025C_1v80"]
    assert skipped == ["sky130_fd_sc_hd__tt_025C_1v80_ccsnoise.lib"]


# ---------------------------------------------------------------- shipped Liberty

def test_read_shipped_header_and_cells(shipped_tt):
    assert shipped_tt.operating_conditions["name"] == "tt_025C_1v80"
    assert shipped_tt.operating_conditions["voltage"] == 1.8
    assert set(shipped_tt.cells) == {"dfbbp_1", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "sdlclkp_1", "dfrtp_4",
                                     "inv_1", "nand2_1"}


def test_read_shipped_missing_path(tmp_path):
    with pytest.raises(InputError) as exc:
        kit.read_shipped(tmp_path / "sky130_fd_sc_hd__tt_025C_1v80.lib", ["inv_1"])
    assert one_line(exc)


def test_read_shipped_unknown_cell(tmp_path):
    p = tmp_path / "made_up.lib"
    p.write_text(TT_HEADER % ("1.80", "25.0") + CELL)
    with pytest.raises(InputError, match="nocell_1"):
        kit.read_shipped(p, ["nocell_1"])


GARBLED = {
    "header": 'library (x) {\n  delay_model : : ;;; ((\n  cell ("sky130_fd_sc_hd__inv_1") {\n  area : 1;\n  }\n}\n',
    "cell body": 'library (x) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n  area :: 1 (( ;\n  }\n}\n',
    "unbalanced braces": 'library (x) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n  area : 1;\n',
    "no cell group": 'library (x) {\n  delay_model : table_lookup;\n}\n',
    "unterminated string": 'library (x) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n  pin (A) { direction : "input ; }\n',
    "unterminated comment": 'library (x) {\n  cell ("sky130_fd_sc_hd__inv_1") {\n  /* never closed\n',
    "cell without a body": 'library (x) {\n  cell ("sky130_fd_sc_hd__inv_1")\n',
}


@pytest.mark.parametrize("what", list(GARBLED))
def test_read_shipped_garbled(tmp_path, what):
    p = tmp_path / "garbled.lib"
    p.write_text(GARBLED[what])
    with pytest.raises(InputError) as exc:
        kit.read_shipped(p, ["inv_1"])
    assert one_line(exc)


@pytest.mark.parametrize("name", ["tt_125C_1v95", "sf_n40C_1v28", "fs_110C_1v85", "ff_125C_1v28"])
def test_corner_at_the_edge_of_the_box_of_direct_runs(name):
    # -40 to 125 C (the device models' range) and 1.28 to 1.95 V; outside, tests/test_cli.py
    corner = kit.parse_corner(name)
    assert kit.check_corner(corner, {}) == corner
