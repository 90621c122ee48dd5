from __future__ import annotations

import re

import pytest

from leakwatch import bank, cli, liberty, measure, verify
from leakwatch.errors import InputError

VDD = 1.8
PG = ("VPWR", "VPB", "VNB", "VGND")


def direct(vpwr: float, vpb: float, vnb: float = 0.0) -> measure.Measured:
    """A direct run's state with these pg currents, VGND closing KCL."""
    cur = {"VPWR": vpwr, "VPB": vpb, "VNB": vnb, "VGND": -(vpwr + vpb + vnb)}
    return measure.Measured("inv_1", "tt_025C_1v80", "s1_", "A", VDD, 10.0, 100, "op", cur, cur, cur, cur, cur, "",
                            measure.floor(cur), 0.0, 0.0)


def compare(d: measure.Measured, power: float | None = None, **pins) -> dict:
    """pin -> Comparison of a written state equal to `d` but for the values given."""
    currents = {**d.currents, **pins}
    out = verify.state_comparisons("inv_1", "A", d.power_w if power is None else power, currents, d)
    return {c.pin: c for c in out}


# ---------------------------------------------------------------- the bounds

@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_power_just_past_five_percent(factor, ok):
    d = direct(10e-12, 50e-12)                   # 108 pW
    for sign in (1, -1):
        assert compare(d, power=d.power_w * (1 + sign * factor * 0.05))["power"].passed is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_power_just_past_one_picowatt(factor, ok):
    # 15 pW: 5 % is 0.75 pW, so 1 pW bounds it, inside 10 % (1.5 pW)
    d = direct(1e-12, 15e-12 / VDD - 1e-12)
    assert d.power_w == pytest.approx(15e-12, rel=1e-6, abs=0)
    for sign in (1, -1):
        assert compare(d, power=d.power_w + sign * factor * 1e-12)["power"].passed is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_power_below_twenty_picowatts_just_past_ten_percent(factor, ok):
    # 5 pW: max(5 %, 1 pW) would allow 1 pW; 10 % holds it to 0.5 pW
    d = direct(1e-12, 5e-12 / VDD - 1e-12)
    for sign in (1, -1):
        assert compare(d, power=d.power_w * (1 + sign * factor * 0.10))["power"].passed is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_pin_just_past_five_percent(factor, ok):
    d = direct(10e-12, 50e-12)
    for sign in (1, -1):
        assert compare(d, VPB=50e-12 * (1 + sign * factor * 0.05))["VPB"].passed is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_pin_just_past_one_picowatt_over_vdd(factor, ok):
    # VPWR 5 pA of a 108 pW state: 5 % is 0.25 pA, 1 pW / VDD 0.556 pA
    d = direct(5e-12, 55e-12)
    assert compare(d, VPWR=5e-12 + factor * 1e-12 / VDD)["VPWR"].passed is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_pin_of_a_fifteen_picowatt_state_just_past_ten_percent(factor, ok):
    # 15 pW lies below the 20 pW cut, so VPWR (1 pA) is held to 10 % (0.1 pA) and not to
    # 1 pW / VDD (0.556 pA), which a cut at 10 pW would allow
    d = direct(1e-12, 15e-12 / VDD - 1e-12)
    assert measure.floor(d.currents) < 0.1 * 0.1e-12
    for sign in (1, -1):
        assert compare(d, VPWR=1e-12 * (1 + sign * factor * 0.10))["VPWR"].passed is ok


@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_pin_within_the_floor_passes(factor, ok):
    # a 1.6 pW state: VNB carries round-off, held within the floor of 1e-15 A and nothing else
    d = direct(0.5e-12, 0.4e-12, vnb=1e-19)
    assert measure.floor(d.currents) == 1e-15
    assert compare(d, VNB=1e-19 + factor * 1e-15)["VNB"].passed is ok


def test_swapped_vpwr_and_vpb_fail_with_the_same_power():
    d = direct(0.39e-12, 4.39e-12)
    got = compare(d, VPWR=4.39e-12, VPB=0.39e-12)
    assert got["power"].passed
    assert not got["VPWR"].passed and not got["VPB"].passed


def test_sign_of_a_pin_is_compared():
    d = direct(10e-12, 50e-12)
    assert not compare(d, VGND=60e-12)["VGND"].passed


def test_worst_in_both_orders():
    d = direct(10e-12, 50e-12)
    small = compare(d, VPB=50e-12 * 1.02)["VPB"]
    large = compare(d, VPWR=10e-12 * 1.2)["VPWR"]
    assert verify.worst([small, large]) is large
    assert verify.worst([large, small]) is large
    assert large.ratio > 1 > small.ratio


# ---------------------------------------------------------------- weighted mean

@pytest.mark.parametrize("factor, ok", [(0.99, True), (1.01, False)])
def test_weighted_mean_just_past_a_tenth_of_a_percent(factor, ok):
    for sign in (1, -1):
        check = verify.MeanCheck("inv_1", 1e-12 * (1 + sign * factor * 1e-3), 1e-12)
        assert check.passed is ok


def test_worst_mean_in_both_orders():
    a, b = verify.MeanCheck("a", 1.002, 1.0), verify.MeanCheck("b", 1.0005, 1.0)
    assert verify.worst_mean([a, b]) is a and verify.worst_mean([b, a]) is a


# ---------------------------------------------------------------- commands on written files

def run(capsys, *argv) -> tuple[int, str, str]:
    status = cli.main(list(argv))
    got = capsys.readouterr()
    return status, got.out, got.err


def figures(text: str) -> dict:
    return {k: float(v) for k, v in re.findall(r"^(\w+) = ([-0-9.eE+inf]+)$", text, re.M)}


def test_weighted_mean_of_the_written_file(tt_run, capsys):
    status, out, _err = run(capsys, "weighted-mean", "--lib", str(tt_run["characterised"]))
    assert status == 0
    assert figures(out)["misses"] == 0 and figures(out)["worst_pct"] < 0.01


@pytest.mark.parametrize("factor, misses", [(1.00099, 0), (1.00101, 1)])
def test_weighted_mean_catches_a_cell_just_past(tt_run, tmp_path, capsys, factor, misses):
    text = tt_run["characterised"].read_text()
    start = text.index('cell ("sky130_fd_sc_hd__dfrtp_4")')
    m = re.compile(r"cell_leakage_power : ([-0-9.eE+]+);").search(text, start)
    bad = text[:m.start(1)] + f"{float(m.group(1)) * factor:.9g}" + text[m.end(1):]
    path = tmp_path / "x.lib"
    path.write_text(bad)
    status, out, _err = run(capsys, "weighted-mean", "--lib", str(path))
    assert status == (1 if misses else 0) and figures(out)["misses"] == misses
    if misses:
        assert "miss: dfrtp_4" in out
    # as a signoff bench it prints the same figures and leaves the verdict to them
    status, out, _err = run(capsys, "weighted-mean", "--bench", "--lib", str(path))
    assert status == 0 and figures(out)["misses"] == misses


@pytest.mark.parametrize("edit, name", [
    (lambda t: t.replace('when : "!A&B";', 'when : "!A&&B";', 1), "!A&&B"),
    (lambda t: re.sub(r'\n\s*pg_current \("VNB"\) \{\s*value : [-0-9.eE+]+;\s*\}', "", t, count=1), "VNB"),
])
@pytest.mark.parametrize("command", ["verify", "weighted-mean"])
def test_garbled_written_file_fails_by_name(tt_run, tmp_path, capsys, edit, name, command):
    text = tt_run["released"].read_text()
    bad = edit(text)
    assert bad != text
    path = tmp_path / "bad.lib"
    path.write_text(bad)
    extra = ["--build", str(tmp_path / "b")] if command == "verify" else []
    status, out, err = run(capsys, command, "--lib", str(path), *extra)
    assert status == 2 and name in err and "misses" not in out
    assert not (tmp_path / "b").exists()


def test_verify_fails_by_name_on_a_missing_cell(tt_run, tmp_path, capsys):
    status, out, err = run(capsys, "verify", "--lib", str(tt_run["released"]), "--cell", "dfbbp_1",
                           "--build", str(tmp_path / "b"))
    assert status == 2 and "lacks dfbbp_1" in err and not (tmp_path / "b").exists()


def test_verify_of_the_released_file(tt_run, tmp_path, capsys):
    status, out, _err = run(capsys, "verify", "--lib", str(tt_run["released"]), "--build", str(tmp_path / "b"),
                            "--jobs", "2")
    got = figures(out)
    assert status == 0 and got["misses"] == 0 and got["compared"] == 5 * (2 + 4)
    assert got["worst_ratio"] < 0.1


def test_verify_of_one_cell_simulates_that_cell_alone(tt_run, tmp_path, capsys):
    status, out, _err = run(capsys, "verify", "--lib", str(tt_run["characterised"]), "--cell", "inv_1",
                            "--build", str(tmp_path / "b"), "--jobs", "1")
    assert status == 0 and figures(out)["compared"] == 5 * 2
    assert [p.name for p in (tmp_path / "b" / "netlists").glob("*.spice")] == ["sky130_fd_sc_hd__inv_1.spice"]


def test_verify_catches_an_inverted_pin(tt_run, tmp_path, capsys):
    # nand2_1's A&B and !A&B written under each other's when
    text = tt_run["released"].read_text()
    bad = text.replace('when : "A&B";', 'when : "@";').replace('when : "!A&B";', 'when : "A&B";') \
        .replace('when : "@";', 'when : "!A&B";')
    path = tmp_path / "swapped.lib"
    path.write_text(bad)
    status, out, _err = run(capsys, "verify", "--lib", str(path), "--build", str(tmp_path / "b"), "--jobs", "2")
    got = figures(out)
    assert status == 1 and got["misses"] >= 4
    assert re.search(r"^worst: nand2_1 (A&B|!A&B) ", out, re.M)


def test_nothing_compared_fails():
    with pytest.raises(InputError):
        verify.worst([])
    with pytest.raises(InputError):
        verify.worst_mean([])


# ---------------------------------------------------------------- one when a state (R50)

def doubled_nand2_1(text: str) -> str:
    """nand2_1 with a `B&A` group of each kind, at a large value, placed before its `A&B` group."""
    body = text.index('cell ("sky130_fd_sc_hd__nand2_1")')
    for group in ("leakage_power", "leakage_current"):
        m = re.compile(group + r' \(\) \{\s*when : "A&B";.*?\n        \}\n', re.S).search(text, body)
        copy = m.group(0).replace('"A&B"', '"B&A"')
        copy = re.sub(r"value : [-0-9.eE+]+;", "value : 0.5;", copy, count=1)
        text = text[:m.start()] + copy + text[m.start():]
    return text


@pytest.mark.parametrize("command", ["verify", "weighted-mean", "kit-median"])
def test_two_whens_of_one_state_fail_every_reader(tt_run, tmp_path, capsys, command):
    path = tmp_path / "doubled.lib"
    path.write_text(doubled_nand2_1(tt_run["characterised"].read_text()))
    argv = {"verify": ["verify", "--lib", str(path), "--build", str(tmp_path / "b")],
            "weighted-mean": ["weighted-mean", "--lib", str(path)],
            "kit-median": ["kit-median", "--limit-pct", "25", "--characterised", str(path), "--released", str(path),
                           "--results", str(tt_run["results"]), "--reports", str(tmp_path / "reports")]}[command]
    status, out, err = run(capsys, *argv)
    assert status == 2 and err.count("\n") == 1, err
    assert "doubled.lib" in err and "nand2_1" in err and "'B&A'" in err and "'A&B'" in err
    assert not (tmp_path / "b").exists() and not (tmp_path / "reports").exists()


def test_two_whens_of_one_state_fail_the_bank(sky130, tt_run, tmp_path):
    path = tmp_path / "doubled.lib"
    path.write_text(doubled_nand2_1(tt_run["characterised"].read_text()))
    netlist = tmp_path / "one.v"
    netlist.write_text("module one (a, b, y);\n  input a, b;\n  output y;\n"
                       "  sky130_fd_sc_hd__nand2_1 n0 (.A(a), .B(b), .Y(y));\nendmodule\n")
    (tmp_path / "duties.txt").write_text("a 0.5\nb 0.5\n")
    with pytest.raises(InputError, match=r"nand2_1 leakage_power when 'A&B' covers the state of when 'B&A' again"):
        cli._bank_sums(sky130, netlist, bank.read_duties(tmp_path / "duties.txt"), liberty.read_library(path)[1], path)


def test_a_state_without_its_groups_fails_every_reader(tt_run, tmp_path, capsys):
    # nand2_1 without either group of A&B
    text = tt_run["characterised"].read_text()
    body = text.index('cell ("sky130_fd_sc_hd__nand2_1")')
    for group in ("leakage_power", "leakage_current"):
        m = re.compile(group + r' \(\) \{\s*when : "A&B";.*?\n        \}\n', re.S).search(text, body)
        text = text[:m.start()] + text[m.end():]
    path = tmp_path / "short.lib"
    path.write_text(text)
    for argv in (["weighted-mean", "--lib", str(path)], ["verify", "--lib", str(path), "--build", str(tmp_path / "b")]):
        status, _out, err = run(capsys, *argv)
        assert status == 2 and err.count("\n") == 1
        assert "short.lib" in err and "nand2_1 has no leakage_power for the reachable state A&B" in err
    assert not (tmp_path / "b").exists()
