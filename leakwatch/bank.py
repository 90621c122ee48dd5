from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import cellmodel, probability, states
from . import kit as kitmod
from .errors import CouldNotRun, InputError

LIMIT_PCT = 1.0
CLOCK_DUTY = 0.5            # create_clock's own waveform
_INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+\\?(\S+)\s*\((.*?)\);", re.M | re.S)
_PIN = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
_CONSTANT = re.compile(r"^1'[hb]([01])$")


@dataclass
class Duties:
    ports: dict             # input port -> duty
    clocks: list            # clock ports, at CLOCK_DUTY


def read_duties(path: Path) -> Duties:
    """`port duty` lines, or `port 0.5 clock`; anything else is bad input."""
    if not path.exists():
        raise InputError(f"missing duties file {path}")
    ports, clocks = {}, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            duty = float(words[1])
        except (IndexError, ValueError):
            raise InputError(f"{path.name}:{number}: expected `port duty`: {line.strip()}") from None
        if len(words) > 3 or (len(words) == 3 and words[2] != "clock") or not 0.0 <= duty <= 1.0:
            raise InputError(f"{path.name}:{number}: expected `port duty` with 0 <= duty <= 1: {line.strip()}")
        if len(words) == 3:
            if duty != CLOCK_DUTY:
                raise InputError(f"{path.name}:{number}: a clock's duty is its waveform's, {CLOCK_DUTY}")
            clocks.append(words[0])
        if words[0] in ports:
            raise InputError(f"{path.name}:{number}: {words[0]} twice")
        ports[words[0]] = duty
    return Duties(ports, clocks)


@dataclass
class Instance:
    name: str
    cell: str               # short name
    pins: dict              # pin -> net, as written


def read_netlist(path: Path) -> list[Instance]:
    """The kit cells of a structural netlist written by Yosys."""
    if not path.exists():
        raise InputError(f"missing netlist {path}")
    text = path.read_text()
    out = []
    for m in _INSTANCE.finditer(text):
        pins = dict(_PIN.findall(m.group(3)))
        if not pins:
            raise InputError(f"{path.name}: instance {m.group(2)} has no pin connection that parses")
        out.append(Instance(m.group(2), kitmod.short_name(m.group(1)), pins))
    if not out:
        raise InputError(f"{path.name} holds no kit cell")
    return out


@dataclass
class InstanceSum:
    instance: Instance
    probabilities: dict     # input pin -> P(1)
    power: float            # W, the weighted sum of its states
    registers: dict         # output pin -> P(1) of the stored value it shows


def instance_sum(inst: Instance, model: cellmodel.CellModel, written, duties: Duties, where: str) -> InstanceSum:
    """Weighted sum of one instance's written states (architecture §8.1), each input at its
    port's duty or at its constant's level."""
    probs = {}
    for pin in model.inputs:
        net = inst.pins.get(pin)
        if net is None:
            raise InputError(f"{where}: {inst.name} ({inst.cell}) leaves input {pin} open")
        constant = _CONSTANT.match(net)
        if constant:
            probs[pin] = float(constant.group(1))
        elif net in duties.ports:
            probs[pin] = duties.ports[net]
        else:
            raise InputError(f"{where}: {inst.name} ({inst.cell}) input {pin} is on {net}, which is no port "
                             "with a duty and no constant")
    reachable = states.enumerate_states(model)[0]
    power = states.by_state(model, reachable, written.power, where, written.name, "leakage_power")
    weights = probability.weights(model, reachable, probs)
    registers = {}
    for st in model.storage:
        if st.kind == "statetable":
            continue                    # a clock gate's latch shows through GCLK = CLK & M0
        pin, inverted = states.show_pin(model, st.var)
        share = probability.stored_probability(model, st.var, probs)
        registers[pin] = 1.0 - share if inverted else share
    return InstanceSum(inst, probs, sum(weights[s.id] * power[s.id] for s in reachable), registers)


def pin_duties(sums: list[InstanceSum]) -> dict[str, float]:
    """`instance/pin` -> duty that OpenSTA must take as the project does: register outputs and
    inputs tied to a constant."""
    out = {}
    for s in sums:
        for pin, share in s.registers.items():
            out[f"{s.instance.name}/{pin}"] = share
        for pin, net in s.instance.pins.items():
            if _CONSTANT.match(net):
                out[f"{s.instance.name}/{pin}"] = s.probabilities[pin]
    return out


def duties_tcl(duties: Duties, pins: dict[str, float]) -> str:
    inputs = " ".join(f"{port} {duty:.9g}" for port, duty in duties.ports.items() if port not in duties.clocks)
    return (f"set clocks {{{' '.join(duties.clocks)}}}\n"
            f"set input_duties {{{inputs}}}\n"
            f"set pin_duties {{{' '.join(f'{pin} {duty:.9g}' for pin, duty in pins.items())}}}\n")


# ---------------------------------------------------------------- the tools

def run_tool(argv: list[str], cwd: Path, env: dict, what: str, log: Path) -> str:
    exe = shutil.which(argv[0])
    if exe is None:
        raise CouldNotRun(f"{argv[0]} is not on PATH")
    proc = subprocess.run([exe, *argv[1:]], cwd=cwd, env={**os.environ, **env}, capture_output=True, text=True,
                          check=False, stdin=subprocess.DEVNULL)
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        last = (proc.stderr.strip().splitlines() or proc.stdout.strip().splitlines() or ["no output"])[-1]
        raise CouldNotRun(f"{what} exited {proc.returncode}: {last}")
    return proc.stdout + proc.stderr


@dataclass
class StaPower:
    total: float                    # W, leakage of the design
    instances: dict                 # instance -> W
    pins: list                      # (pin, OpenSTA's own duty, the duty set or None)


_TOTAL = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$", re.M)
_ROW = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)
_PIN_LINE = re.compile(r"^pin (\S+) opensta (\S+) (?:set (\S+)|kept)$", re.M)


def read_sta(text: str, instances: list[str]) -> StaPower:
    """OpenSTA's report_power (design, then per instance) and the pin lines of bank_power.tcl."""
    total = _TOTAL.search(text)
    if total is None:
        raise InputError("the OpenSTA log holds no report_power Total line")
    try:
        leakage = float(total.group(3))
        per = {}
        for m in _ROW.finditer(text):
            if m.group(5) in instances:
                per[m.group(5)] = float(m.group(3))
        pins = [(m.group(1), float(m.group(2)), float(m.group(3)) if m.group(3) else None)
                for m in _PIN_LINE.finditer(text)]
    except ValueError as exc:
        raise InputError(f"the OpenSTA log does not parse: {exc}") from None
    missing = sorted(set(instances) - set(per))
    if missing:
        raise InputError(f"the OpenSTA log has no leakage for {', '.join(missing)}")
    return StaPower(leakage, per, pins)


def difference_pct(sta: float, own: float) -> float:
    """OpenSTA's figure against the project's, signed, in %."""
    if own <= 0:
        raise InputError(f"the project's own sum is {own!r} W, not a leakage")
    return 100.0 * (sta - own) / own


def within(sta: float, own: float) -> bool:
    return abs(difference_pct(sta, own)) <= LIMIT_PCT
