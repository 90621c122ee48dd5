from __future__ import annotations

import subprocess
from pathlib import Path

import pytest

from leakwatch import bank, cli, liberty
from leakwatch.errors import InputError

ROOT = Path(__file__).resolve().parent.parent

TWO = """module two (a, b, y, z);
  input a, b;
  output y, z;
  sky130_fd_sc_hd__inv_1 i0 (.A(a), .Y(y));
  sky130_fd_sc_hd__nand2_1 n0 (.A(a), .B(1'h1), .Y(z));
endmodule
"""


def duties_file(tmp_path, text: str) -> bank.Duties:
    path = tmp_path / "duties.txt"
    path.write_text(text)
    return bank.read_duties(path)


@pytest.fixture(scope="module")
def written(tt_run):
    return liberty.read_library(tt_run["characterised"])[1]


@pytest.fixture(scope="module")
def mapped(tt_run, tmp_path_factory):
    """sta/bank.v mapped by sta/bank.ys onto the written characterised tt file."""
    folder = tmp_path_factory.mktemp("bank")
    script = (ROOT / "sta" / "bank.ys").read_text().replace(cli.CHARACTERISED_TT, str(tt_run["characterised"])) \
        .replace("build/bank/bank_mapped.v", str(folder / "bank_mapped.v"))
    (folder / "bank.ys").write_text(script)
    subprocess.run(["yosys", "-q", "-s", str(folder / "bank.ys")], cwd=ROOT, check=True, capture_output=True)
    return folder / "bank_mapped.v"


# ---------------------------------------------------------------- the project's own sum

@pytest.mark.parametrize("duty", [0.5, 0.9])
def test_own_sum_by_hand(sky130, written, tmp_path, duty):
    # inv_1 at P(A) = duty; nand2_1 with B tied high, so only A&B and !A&B weigh
    netlist = tmp_path / "two.v"
    netlist.write_text(TWO)
    d = duties_file(tmp_path, f"a {duty}\nb 0.5\n")
    sums = {s.instance.name: s for s in cli._bank_sums(sky130, netlist, d, written, Path("x.lib"))}
    inv, nand = written["inv_1"].power, written["nand2_1"].power
    assert sums["i0"].power == pytest.approx(duty * inv["A"] + (1 - duty) * inv["!A"], rel=1e-12, abs=0)
    assert sums["n0"].power == pytest.approx(duty * nand["A&B"] + (1 - duty) * nand["!A&B"], rel=1e-12, abs=0)
    assert bank.pin_duties(list(sums.values())) == {"n0/B": 1.0}


@pytest.mark.parametrize("sta, ok", [(1.02, False), (0.98, False), (1.009, True), (0.991, True)])
def test_difference_either_side(sta, ok):
    assert bank.within(sta * 100e-12, 100e-12) is ok


def test_register_duties_are_the_equilibrium(sky130, written, mapped):
    d = bank.read_duties(ROOT / "sta" / "bank_duties.txt")
    sums = {s.instance.cell: s for s in cli._bank_sums(sky130, mapped, d, written, Path("x.lib"))}
    assert sums["sdfxtp_1"].registers == {"Q": pytest.approx(0.1 * 0.2 + 0.9 * 0.5, rel=1e-6, abs=0)}     # SCE ? SCD : D
    assert sums["edfxtp_1"].registers == {"Q": pytest.approx(0.5, rel=1e-6, abs=0)}                       # P(D), whatever DE
    assert sums["dlxtn_2"].registers == {"Q": pytest.approx(0.5, rel=1e-6, abs=0)}


# ---------------------------------------------------------------- the bank in OpenSTA

def test_every_dfflibmap_cell_mapped_from_the_characterised_file(tt_run, mapped):
    cells = sorted(i.cell for i in bank.read_netlist(mapped))
    assert cells == sorted(["dfrtp_4", "dfrtp_4", "edfxtp_1", "dlxtn_2", "dfbbp_1", "sdfxtp_1", "inv_1", "nand2_1"])
    tied = [i for i in bank.read_netlist(mapped) if i.pins.get("RESET_B") == "1'h1"]
    assert len(tied) == 1                                             # the plain flop
    assert "dlxtn_2" not in liberty.read_library(tt_run["released"])[1]


def test_bank_within_one_percent_and_a_duty_on_one_side_fails(sky130, written, mapped, tt_run, tmp_path):
    d = bank.read_duties(ROOT / "sta" / "bank_duties.txt")
    sums = cli._bank_sums(sky130, mapped, d, written, tt_run["characterised"])
    own = sum(s.power for s in sums)
    sta = cli._bank_sta(sums, d, mapped, "bank", tt_run["characterised"], tmp_path / "same", "bank")
    assert bank.within(sta.total, own), bank.difference_pct(sta.total, own)
    # the tied RESET_B of the plain flop, which OpenSTA takes at 0.5, is set to 1
    assert [(own_duty, duty) for pin, own_duty, duty in sta.pins if pin.endswith("/RESET_B")] == [(0.5, 1.0)]

    # D at 0.95 for OpenSTA alone
    changed = bank.Duties({**d.ports, "d": 0.95}, d.clocks)
    other = cli._bank_sta(sums, changed, mapped, "bank", tt_run["characterised"], tmp_path / "other", "bank")
    assert not bank.within(other.total, own), bank.difference_pct(other.total, own)


# ---------------------------------------------------------------- bad input

def test_cell_the_file_lacks_fails_by_name(sky130, written, tmp_path):
    netlist = tmp_path / "buf.v"
    netlist.write_text(TWO.replace("sky130_fd_sc_hd__inv_1 i0", "sky130_fd_sc_hd__buf_1 i0"))
    d = duties_file(tmp_path, "a 0.5\nb 0.5\n")
    with pytest.raises(InputError, match=r"buf_1 \(i0\)"):
        cli._bank_sums(sky130, netlist, d, written, Path("x.lib"))


def test_input_on_a_net_without_a_duty_fails_by_name(sky130, written, tmp_path):
    netlist = tmp_path / "two.v"
    netlist.write_text(TWO)
    with pytest.raises(InputError, match="i0 .* input A is on a"):
        cli._bank_sums(sky130, netlist, duties_file(tmp_path, "b 0.5\n"), written, Path("x.lib"))


def test_missing_liberty_fails_by_name(monkeypatch, capsys):
    monkeypatch.setattr(cli, "CHARACTERISED_TT", "build/lib/characterised/nothing_here.lib")
    assert cli.main(["bank"]) == 2
    assert "nothing_here.lib" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["", "Total 0 0 leak 0 100.0%", "OpenSTA 3.1.0\nError: cannot read\n"])
def test_opensta_log_that_does_not_parse_fails(text):
    with pytest.raises(InputError, match="OpenSTA log"):
        bank.read_sta(text, ["i0"])


@pytest.mark.parametrize("text", ["d", "d x", "d 1.5", "d 0.5 wire", "clk 0.3 clock", "d 0.5\nd 0.4"])
def test_garbled_duties_fail(tmp_path, text):
    with pytest.raises(InputError):
        duties_file(tmp_path, text + "\n")
