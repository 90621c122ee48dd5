from __future__ import annotations

import json
import os
import re
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from leakwatch import cli, spice

POLLS = 20                  # looks for what the killed run left, 0.1 s apart
WAITS = 3000                # looks for the first cell's entries, 0.05 s apart


def group_processes(group: int) -> dict[int, str]:
    """pid -> command name of every live process in a process group (a zombie has ended)."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if int(fields[2]) == group and fields[0] != "Z":
            found[int(entry.name)] = name
    return found


def entries_by_cell(folder: Path) -> dict[str, set]:
    out: dict[str, set] = {}
    for path in folder.glob("*.json"):
        entry = json.loads(path.read_text())
        out.setdefault(entry["cell"], set()).add(f"{entry['corner']}.{entry['state']}")
    return out


@pytest.mark.parametrize("sig", [signal.SIGKILL, signal.SIGTERM])
def test_killed_run_keeps_the_first_cells_entries_and_leaves_no_process(tmp_path, monkeypatch, enumerated, sig):
    # One worker, so inv_1's two op decks end before dfbbp_1's twenty, one after another.
    argv = ["characterize", "--corner", "tt_025C_1v80", "--cell", "inv_1", "--cell", "dfbbp_1", "--jobs", "1",
            "--build", str(tmp_path / "build"), "--out", str(tmp_path / "lib")]
    run = subprocess.Popen([sys.executable, "-m", "leakwatch", *argv], cwd=tmp_path, start_new_session=True,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    cache = tmp_path / "build" / "cache"
    for _ in range(WAITS):
        if cache.exists() and len(entries_by_cell(cache).get("inv_1", ())) == 2:
            break
        assert run.poll() is None, "the run ended before inv_1's entries were written"
        time.sleep(0.05)
    else:
        pytest.fail("inv_1's two entries never appeared")
    # the worker starts its sessions one after another, so wait for the next ngspice of the run
    for _ in range(WAITS):
        if "ngspice" in group_processes(run.pid).values():
            break
        time.sleep(0.01)
    assert "ngspice" in group_processes(run.pid).values()
    os.kill(run.pid, sig)
    run.wait()
    kept = entries_by_cell(cache)

    for _ in range(POLLS):
        left = group_processes(run.pid)
        if not left:
            break
        time.sleep(0.1)
    assert left == {}
    assert len(kept["inv_1"]) == 2 and len(kept.get("dfbbp_1", ())) < 20
    if sig != signal.SIGKILL:
        return

    # the rerun simulates the dfbbp_1 states that have no entry, and nothing else
    log = tmp_path / "sessions.txt"
    real = spice.run_deck

    def run_deck(deck_text, spinit, run_dir=None):
        cell = re.match(r"leakwatch (?:state loop|op check): (\S+) ", deck_text).group(1)
        kind = "loop" if deck_text.startswith("leakwatch state loop") else "op"
        blocks = re.findall(r"^echo BEGIN (\S+\.\S+)$", deck_text, re.M) if kind == "loop" else \
            [f"tt_025C_1v80.{s}" for s in re.findall(r"^\* (s\d+_\d*): ", deck_text, re.M)]
        with open(log, "a") as f:
            f.write(f"{kind} {cell} {' '.join(blocks)}\n")
        return real(deck_text, spinit, run_dir)

    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(spice, "run_deck", run_deck)
    assert cli.main(argv) == 1                  # no library: the other six cells have no table
    ran = [line.split() for line in log.read_text().splitlines()]
    assert {cell for _kind, cell, *_blocks in ran} == {"dfbbp_1"}
    loops = {tag for kind, _cell, *blocks in ran if kind == "loop" for tag in blocks}
    assert loops == {f"tt_025C_1v80.{s.id}" for s in enumerated["dfbbp_1"][0]} - kept.get("dfbbp_1", set())
