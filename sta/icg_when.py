import argparse
import re
import shlex
import subprocess
import sys
import tempfile
from pathlib import Path

from leakwatch import cellmodel, kit, liberty, probability, states

CELL = "sdlclkp_1"
FULL = kit.full_name(CELL)
CORNER = "tt_025C_1v80"
DUTIES = (0.5, 0.9)
HERE = Path(__file__).resolve().parent
KEPT = "## Signoff"                  # the hand-written tail starts here and is kept
LEAKAGE = re.compile(rf"^power: leakage {FULL} \S+ (.+) (\S+) \* (\S+)$")
TOTAL = re.compile(r"^\s*\S+\s+\S+\s+(\S+)\s+\S+\s+gate0$")
MESSAGE = re.compile(r"^(Warning|Error) (\d+): .*?line \d+, (.*)$")
ANNOTATED = re.compile(r"^\s*user (gate0/\S+)$")


# M0 FORM

def m0_form(source: Path, dest: Path) -> int:
    text = source.read_text()
    start = text.index(f'cell ("{FULL}")')
    end = text.find("\n    cell (", start)
    end = len(text) if end < 0 else end
    count = 0

    def swap(match):
        nonlocal count
        count += 1
        return f'when : "{match.group(1).replace("GCLK", "M0")}"'

    cell = re.sub(r'when : "([^"]*GCLK[^"]*)"', swap, text[start:end])
    dest.write_text(text[:start] + cell + text[end:])
    return count


# OPENSTA

def run_sta(sta: str, lib: Path, gate_duty: float, gclk_duty="", m0_duty="") -> dict:
    script = "\n".join([
        f"set liberty {{{lib}}}",
        f"set verilog {{{HERE / 'icg.v'}}}",
        f"set gate_duty {gate_duty}",
        f"set gclk_duty {{{gclk_duty}}}",
        f"set m0_duty {{{m0_duty}}}",
        f"source {{{HERE / 'icg_when.tcl'}}}",
        "exit", ""])
    done = subprocess.run([sta, "-no_init", "-no_splash"], input=script, text=True,
                          capture_output=True, check=True)
    run = {"leakage": None, "duties": [], "gclk": None, "messages": set(), "annotated": []}
    for line in (done.stdout + done.stderr).splitlines():
        if m := LEAKAGE.match(line):
            run["duties"].append((m.group(1), float(m.group(3))))
        elif m := TOTAL.match(line):
            run["leakage"] = float(m.group(1))
        elif line.startswith("gclk_activity "):
            run["gclk"] = line.split()[1:]
        elif m := ANNOTATED.match(line):
            run["annotated"].append(m.group(1))
        elif m := MESSAGE.match(line):
            run["messages"].add(f"{m.group(1)} {m.group(2)}: {m.group(3)}")
    if run["leakage"] is None:
        sys.exit(f"no leakage of gate0 in OpenSTA's output:\n{done.stdout}{done.stderr}")
    return run


# PROJECT SUM

def project_power(model, reachable, lib: Path) -> dict:
    _, cells = liberty.read_library(lib)
    return states.by_state(model, reachable, cells[CELL].power, lib.name, CELL, "leakage_power")


def weighted_sum(model, reachable, power: dict, probs: dict) -> float:
    weight = probability.weights(model, reachable, probs)
    return sum(weight[s.id] * power[s.id] for s in reachable)


# REPORT

def pw(watts: float) -> str:
    return f"{watts * 1e12:.4g}"


def diff(sta_watts: float, project_watts: float) -> str:
    return f"{round(100 * (sta_watts / project_watts - 1), 1) + 0.0:+.1f}"


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--lib", type=Path, required=True, help="characterised tt file, GCLK form")
    parser.add_argument("--out", type=Path, default=Path("reports/sdlclkp_1_when.md"))
    parser.add_argument("--sta", default="sta")
    args = parser.parse_args()
    command = " ".join([".venv/bin/python", sys.argv[0]] + [shlex.quote(a) for a in sys.argv[1:]])

    shipped = kit.read_shipped(kit.open_kit().lib_path(CORNER), [CELL])
    model = cellmodel.build(CELL, shipped.cells[CELL])
    reachable, _ = states.enumerate_states(model)

    with tempfile.TemporaryDirectory() as scratch:
        m0_lib = Path(scratch) / args.lib.name
        swapped = m0_form(args.lib, m0_lib)
        libs = {"GCLK": args.lib, "M0": m0_lib}
        power = {form: project_power(model, reachable, lib) for form, lib in libs.items()}

        plain, pins, p_m0, sums = [], [], {}, {}
        for duty in DUTIES:
            probs = {"CLK": 0.5, "GATE": duty, "SCE": 0.5}
            p_m0[duty] = probability.stored_probability(model, "M0", probs)
            for form in libs:
                sums[form, duty] = weighted_sum(model, reachable, power[form], probs)
                plain.append((form, duty, run_sta(args.sta, libs[form], duty)))
            gclk_own = 0.5 * p_m0[duty]
            pins.append(("GCLK", "GCLK", gclk_own, duty,
                         run_sta(args.sta, libs["GCLK"], duty, gclk_duty=f"{gclk_own:.6g}")))
            pins.append(("GCLK", "GCLK", p_m0[duty], duty,
                         run_sta(args.sta, libs["GCLK"], duty, gclk_duty=f"{p_m0[duty]:.6g}")))
            pins.append(("M0", "M0", p_m0[duty], duty,
                         run_sta(args.sta, libs["M0"], duty, m0_duty=f"{p_m0[duty]:.6g}")))

    # OpenSTA's duty of each state at the first GATE duty
    # OpenSTA prints a duty with two decimals, so each is taken as the nearest multiple of
    # 1/32, which holds every product of 0.25, 0.5 and 0.75. The figure that these duties
    # give is checked against OpenSTA's own before they are written.
    clp = liberty.read_library(args.lib)[1][CELL].cell_leakage_power
    weight = probability.weights(model, reachable, {"CLK": 0.5, "GATE": DUTIES[0], "SCE": 0.5})
    read, duty_sum = {}, {}
    for form, duty, run in plain:
        if duty != DUTIES[0]:
            continue
        for when, value in run["duties"]:
            hits = states.state_for_when(model, reachable, when)
            if len(hits) != 1:
                sys.exit(f"OpenSTA's when {when!r} covers {len(hits)} states")
            read[form, hits[0].id] = round(value * 32) / 32
        duty_sum[form] = sum(v for (f, _), v in read.items() if f == form)
        rebuilt = sum(v * power[form][i] for (f, i), v in read.items() if f == form)
        rebuilt += clp * (1 - duty_sum[form])
        if abs(rebuilt / run["leakage"] - 1) > 1e-4:
            sys.exit(f"{form} form: duties in 1/32 give {rebuilt:.6g} W, OpenSTA {run['leakage']:.6g} W")

    messages = sorted(set().union(*(run["messages"] for *_, run in plain + pins)))

    lines = [
        f"Made by `{command}` from the repository root.",
        "",
        f"# {CELL}: `when` strings with GCLK or M0",
        "",
        f"{CELL} is written with one `leakage_power` group for each of its {len(reachable)} reachable "
        "states. With CLK high the latch M0 holds, so the stored value is named in the `when`, "
        "either through GCLK (GCLK = CLK·M0, the kit's form and the writer's) or through the "
        f"internal pin M0. The M0 file is the characterised file with GCLK replaced by M0 in the "
        f"{swapped} `when` strings of {CELL} and nowhere else.",
        "",
        "OpenSTA 3.1.0 reads one file at a time with `sta/icg.v`, a single instance (gate0), "
        "through `sta/icg_when.tcl`. CLK has a 10 ns clock whose waveform gives it a 0.5 duty, "
        "because OpenSTA refuses an activity on a clock port. GATE and SCE get their duties "
        "from `set_power_activity -input_ports`. The OpenSTA figure is the "
        "instance's leakage from `report_power`. The project's sum is weight × `leakage_power` "
        "over the states read from the same file, with the weights of `leakwatch.probability.weights` "
        "(inputs independent, M0 free with the equilibrium P(GATE|SCE) while CLK is high). "
        f"The written `cell_leakage_power` is {pw(clp)} pW.",
        "",
        "## Leakage of the instance",
        "",
        "| form | GATE duty | OpenSTA pW | project sum pW | difference % |",
        "|---|---|---|---|---|",
    ]
    for form, duty, run in plain:
        lines.append(f"| {form} | {duty} | {pw(run['leakage'])} | {pw(sums[form, duty])} | "
                     f"{diff(run['leakage'], sums[form, duty])} |")

    lines += [
        "",
        "## Weight of each state",
        "",
        f"The table gives, at GATE duty {DUTIES[0]}, the duty that OpenSTA puts on each `when` "
        "against the project's weight of the same state. OpenSTA prints these duties with two "
        "decimals (debug `power` level 2). They are written here as the nearest multiple of 1/32, "
        "and with them the sum of duty × `leakage_power`, plus `cell_leakage_power` times one "
        "less the sum of the duties, gives OpenSTA's figure above to within 0.01 % in both forms.",
        "",
        "| state (GCLK form) | leakage_power pW | project weight | OpenSTA duty, GCLK form | OpenSTA duty, M0 form |",
        "|---|---|---|---|---|",
    ]
    for s in reachable:
        lines.append(f"| `{s.when}` | {pw(power['GCLK'][s.id])} | {weight[s.id]:.5g} | "
                     f"{read['GCLK', s.id]:.5g} | {read['M0', s.id]:.5g} |")
    lines += [
        f"| sum | | {sum(weight.values()):.5g} | {duty_sum['GCLK']:.5g} | {duty_sum['M0']:.5g} |",
        "",
        f"`cell_leakage_power` is therefore added with the weight {1 - duty_sum['GCLK']:.5g} in the "
        f"GCLK form and {1 - duty_sum['M0']:.5g} in the M0 form.",
    ]

    lines += [
        "",
        "## Pin duties",
        "",
        "OpenSTA propagates to GCLK the duty P(CLK)·P(GATE) of a clock gate, while the cell "
        "gives P(CLK)·P(M0).",
        "",
        "| GATE duty | P(M0) | GCLK duty in OpenSTA | P(CLK)·P(M0) |",
        "|---|---|---|---|",
    ]
    for form, duty, run in plain:
        if form == "GCLK":
            lines.append(f"| {duty} | {p_m0[duty]:.4g} | {run['gclk'][1]} ({run['gclk'][2]}) | "
                         f"{0.5 * p_m0[duty]:.4g} |")
    lines += [
        "",
        "`set_power_activity -pins` was then given on GCLK or on M0 of gate0.",
        "",
        "| form | pin | duty set | GATE duty | OpenSTA pW | project sum pW | difference % | GCLK duty after | annotated pins of gate0 |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for form, pin, duty_set, duty, run in pins:
        lines.append(f"| {form} | {pin} | {duty_set:.4g} | {duty} | {pw(run['leakage'])} | "
                     f"{pw(sums[form, duty])} | {diff(run['leakage'], sums[form, duty])} | "
                     f"{run['gclk'][1]} ({run['gclk'][2]}) | {', '.join(run['annotated']) or 'none'} |")
    lines += ["", "OpenSTA's messages over all runs:", ""]
    lines += [f"- {m}" for m in messages] or ["- none"]
    lines.append("")

    tail = ""
    if args.out.exists() and KEPT in args.out.read_text():
        text = args.out.read_text()
        tail = text[text.index(KEPT):]
    args.out.write_text("\n".join(lines) + ("\n" + tail if tail else ""))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
