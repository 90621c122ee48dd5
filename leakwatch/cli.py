from __future__ import annotations

import argparse
import os
import shlex
import sys
from pathlib import Path

from . import bank as bankmod
from . import bench, cellmodel, compare, liberty, measure, probability, results, spice, study, verify
from . import characterize as run
from .characterize import BUILT_CELLS, CHARACTERISED, REFERENCE, RELEASED, built_cells, lib_name
from . import kit as kitmod
from . import states as statesmod
from .errors import CouldNotRun, InputError, RunFailure

CHARACTERISED_TT = f"build/lib/{CHARACTERISED}/{lib_name(REFERENCE)}"   # the bank maps from it


def command_line(name: str, argv) -> str:
    return "leakwatch " + " ".join(shlex.quote(a) for a in [name] + list(argv))


def cell_models(kit, cells) -> dict[str, cellmodel.CellModel]:
    """Each cell's function model, from the groups of the kit's tt file read once."""
    shipped = kitmod.read_shipped(kit.lib_path(REFERENCE), list(cells))
    return {c: cellmodel.build(c, shipped.cells[c]) for c in cells}


# ---------------------------------------------------------------- characterize

def characterize(args, argv) -> int:
    kit = kitmod.open_kit(args.kit)
    corners, shipped, skipped = run.asked_corners(kit, args.corner)
    cells = built_cells(args.cell)
    limit = args.limit_pct if args.limit_pct is not None else compare.locked_limit_pct()
    print(f"kit: {len(shipped)} shipped corners; skipped, not a corner name: {', '.join(skipped) or 'none'}")
    build = Path(args.build)
    lib = run.open_library(kit, build)
    probs = probability.cell_probabilities(args.probability, {c: lib.models[c] for c in cells})
    need = list(dict.fromkeys([kitmod.parse_corner(REFERENCE)] + corners))
    run.simulate(lib, cells, need, probs, build, args.jobs, read_cache=not args.no_cache)
    unwritten, _corners = run.write(lib, corners, shipped, limit, build, Path(args.out),
                                    command_line("characterize", argv), cells)
    return _unwritten(unwritten)


def write_command(args, argv) -> int:
    """Exit 1 only where a corner's files could not be written; a cell left out of a corner's
    files for a failed state is a result of the tables, which the files' notes name."""
    kit = kitmod.open_kit(args.kit)
    corners, shipped, _skipped = run.asked_corners(kit, args.corner)
    limit = args.limit_pct if args.limit_pct is not None else compare.locked_limit_pct()
    lib = run.open_library(kit, Path(args.build))
    _unwritten_cells, skipped = run.write(lib, corners, shipped, limit, Path(args.build), Path(args.out),
                                          command_line("write", argv), [])
    if skipped:
        print(f"not written: {', '.join(skipped)}")
        return 1
    return 0


def _unwritten(unwritten: dict) -> int:
    if unwritten:
        print("not written: " + "; ".join(f"{cell} at {', '.join(where)}" for cell, where in unwritten.items()))
        return 1
    return 0


# ---------------------------------------------------------------- kit-median

def _state_table(folder: Path, cell: str) -> tuple[dict[str, dict | None], int]:
    """(state id -> the device breakdown (GIDL current, dominant device) of one cell's run, the
    count of failed states). A state written from its settled transient has no solved op to
    break down, so its breakdown is None."""
    table = results.read_table(folder / f"{cell}.csv")
    out, failed = {}, 0
    for sid, r in table.rows.items():
        if r["failure"]:
            failed += 1
            continue
        if r["written_from"] not in measure.WRITTEN_FROM:
            raise InputError(f"{table.path} does not parse: {r['state']} written from {r['written_from']!r}")
        if r["written_from"] == "transient":
            out[sid] = None
            continue
        try:
            out[sid] = {"gidl": float(r["GIDL_A"]),
                        "dominant": (r["dominant_device"], r["dominant_model"], r["dominant_mechanism"],
                                     float(r["dominant_A"]))}
        except ValueError:
            raise InputError(f"{table.path} does not parse: a number of {r['state']}") from None
    return out, failed


def _medians(path: Path, cells: dict, shipped) -> dict[str, tuple]:
    """cell -> (CellMedian, model, reachable, impossible, power, currents, cell_leakage_power) for
    every cell that liberty.read_library read from a written file."""
    out = {}
    for cell, rc in cells.items():
        model = cellmodel.build(cell, shipped.cells[cell])
        reachable, impossible = statesmod.enumerate_states(model)
        power = statesmod.by_state(model, reachable, rc.power, path.name, rc.name, "leakage_power")
        currents = statesmod.by_state(model, reachable, rc.currents, path.name, rc.name, "leakage_current")
        cm = compare.kit_median(model, reachable, power, shipped.cells[cell], shipped.header["leakage_power_unit"])
        out[cell] = (cm, model, reachable, impossible, power, currents, rc.cell_leakage_power)
    return out


def kit_median(args, argv) -> int:
    kit = kitmod.open_kit(args.kit)
    characterised, released = Path(args.characterised), Path(args.released)
    read = {p: liberty.read_library(p)[1] for p in (characterised, released)}
    if not read[characterised]:
        raise InputError(f"{characterised} holds no cell")
    extra = sorted(set(read[released]) - set(read[characterised]))
    if extra:
        raise InputError(f"{released} holds {', '.join(extra)}, which {characterised} lacks")
    shipped = kitmod.read_shipped(kit.lib_path(REFERENCE), list(dict.fromkeys([*read[characterised], *read[released]])))

    medians = _medians(characterised, read[characterised], shipped)
    in_released = _medians(released, read[released], shipped)

    # Every cell of the configuration is in the characterised file, or its state table says why
    # not: the reports are never made from part of the library.
    tables = {cell: _state_table(Path(args.results), cell) for cell in BUILT_CELLS}
    partial = [cell for cell in BUILT_CELLS if cell not in read[characterised] and not tables[cell][1]]
    if partial:
        raise InputError(f"{characterised} lacks {', '.join(partial)}, whose state tables show no failure: "
                         "a file of part of the library")
    command = command_line("kit-median", argv)
    found = []
    for cell, (cm, _model, reachable, impossible, power, currents, clp) in medians.items():
        found.append((cm, power, currents, clp, impossible, tables[cell][0], {s.id: s.when for s in reachable}))
    gated = [c for c in in_released if c in compare.UC1_CELLS]
    over = [f"{c} ({in_released[c][0].median_pct:.1f} %)" for c in gated
            if compare.misses_kit_median(c, in_released[c][0].median_pct, args.limit_pct)]

    # everything is read: the reports
    reports = Path(args.reports)
    lines = ["# Kit median at tt_025C_1v80", "", f"Made by `{command}`.", "",
             "Every state of the characterised file against the kit's tt leakage_power of the shipped `when` "
             "that covers it. The limit applies to the six cells of use case 1; the ring cells' medians are "
             "printed, not gated.", "",
             "| cell | median % | worst state | pW | least state | pW | released |", "|---|---|---|---|---|---|---|"]
    for cm, power, currents, clp, impossible, breakdown, when in found:
        compare.cell_report(cm, reports, command, characterised.name, args.limit_pct, currents, clp,
                            impossible, breakdown)
        worst, least = compare.worst_and_least(power)
        lines.append(f"| {cm.cell} | {cm.median_pct:.1f} | `{when[worst]}` | {power[worst] * 1e12:.4g} | "
                     f"`{when[least]}` | {power[least] * 1e12:.4g} | {'yes' if cm.cell in in_released else 'no'} |")
        print(f"{cm.cell}_median_pct = {cm.median_pct:.3f}")
    lines += ["", f"Recomputed from the released file: {len(gated)} cell(s) of use case 1, {len(over)} over the "
              f"{args.limit_pct:g} % limit{': ' + ', '.join(over) if over else ''}."]
    (reports / "kit_median.md").write_text("\n".join(lines) + "\n")
    print(f"released_over_limit = {len(over)}")
    return 0


# ---------------------------------------------------------------- verify and weighted mean

def _written_file(kit, path: Path, wanted: list[str] | None):
    """A written file read whole and checked: its corner, its cells, and every cell's model,
    reachable states and written values, each `when` parsed back into a state."""
    header, cells = liberty.read_library(path)
    if not cells:
        raise InputError(f"{path} holds no cell")
    missing = [c for c in (wanted or []) if c not in cells]
    if missing:
        raise InputError(f"{path} lacks {', '.join(missing)}")
    name = str(header.get("default_operating_conditions", "")).strip().strip('"')
    corner = kitmod.check_corner(kitmod.parse_corner(name), kitmod.list_corners(kit)[0])
    try:
        volts, temp = float(header["nom_voltage"]), float(header["nom_temperature"])
    except (KeyError, ValueError):
        raise InputError(f"{path.name}: header lacks nom_voltage or nom_temperature") from None
    if abs(volts - corner.vdd) > 1e-9 or abs(temp - corner.temp) > 1e-9:
        raise InputError(f"{path.name}: header says {volts:g} V, {temp:g} C; its corner {corner.name} does not")
    unknown = [c for c in cells if c not in BUILT_CELLS]
    if unknown:
        raise InputError(f"{path.name} holds {', '.join(unknown)}, which is not a built cell")
    models = cell_models(kit, cells)
    read = {}
    for cell, rc in cells.items():
        model = models[cell]
        reachable = statesmod.enumerate_states(model)[0]
        read[cell] = (model, reachable, *verify.written_states(model, reachable, rc, path.name), rc)
    return corner, read


def verify_command(args, argv) -> int:
    kit = kitmod.open_kit(args.kit)
    path = Path(args.lib)
    corner, read = _written_file(kit, path, args.cell)
    if args.cell:
        read = {cell: read[cell] for cell in dict.fromkeys(args.cell)}

    # every state again, with no cache entry read or written
    build = Path(args.build)
    setups = spice.setup_cells(kit, [model for model, *_rest in read.values()], build)
    pool = spice.Pool(build, workers=args.jobs)
    runs = results.characterize(pool, setups, [corner], store=None)
    comparisons = []
    for cell, (model, reachable, power, currents, _rc) in read.items():
        run = runs[(cell, corner.name)]
        if run.failures:
            sid, why = next(iter(run.failures.items()))
            raise CouldNotRun(f"verify could not run {cell} {next(s.when for s in reachable if s.id == sid)} "
                              f"at {corner.name}: {why}")
        for s in reachable:
            comparisons += verify.state_comparisons(cell, s.when, power[s.id], currents[s.id], run.measured[s.id])
    misses = [c for c in comparisons if not c.passed]
    top = verify.worst(comparisons)
    for c in sorted(misses, key=lambda c: -c.ratio)[:20]:
        print(f"miss: {c.cell} {c.when} {c.pin}: written {c.written:.6g}, direct {c.direct:.6g}, "
              f"{c.ratio:.3g} times the allowed difference")
    print(f"worst: {top.cell} {top.when} {top.pin}: written {top.written:.6g}, direct {top.direct:.6g}")
    print(f"compared = {len(comparisons)}")
    print(f"worst_ratio = {top.ratio:.4g}")
    print(f"misses = {len(misses)}")
    return 1 if misses and not args.bench else 0


def weighted_mean_command(args, argv) -> int:
    kit = kitmod.open_kit(args.kit)
    path = Path(args.lib)
    _corner, read = _written_file(kit, path, None)
    given = liberty.header_probabilities(path)
    for cell, pins in given.items():
        if cell not in read:
            raise InputError(f"{path.name}: its header gives input probabilities of {cell}, which it does not hold")
        odd = sorted(set(pins) - set(read[cell][0].inputs))
        if odd:
            raise InputError(f"{path.name}: its header gives {cell} a probability of {', '.join(odd)}, not an input")
    checks = [verify.weighted_mean(model, reachable, power, rc.cell_leakage_power, given.get(cell, {}))
              for cell, (model, reachable, power, _currents, rc) in read.items()]
    misses = [c for c in checks if not c.passed]
    top = verify.worst_mean(checks)
    for c in misses:
        print(f"miss: {c.cell}: cell_leakage_power {c.written:.6g} W, weighted sum {c.recomputed:.6g} W")
    print(f"worst: {top.cell}: cell_leakage_power {top.written:.6g} W, weighted sum {top.recomputed:.6g} W")
    print(f"worst_pct = {100 * top.relative:.4g}")
    print(f"misses = {len(misses)}")
    return 1 if misses and not args.bench else 0


# ---------------------------------------------------------------- OpenSTA bank

def _bank_sums(kit, netlist: Path, duties, cells: dict, lib: Path) -> list:
    instances = bankmod.read_netlist(netlist)
    unknown = sorted({f"{i.cell} ({i.name})" for i in instances if i.cell not in cells})
    if unknown:
        raise InputError(f"{netlist.name} holds {', '.join(unknown)}, which {lib.name} lacks")
    models = cell_models(kit, sorted({i.cell for i in instances}))
    return [bankmod.instance_sum(i, models[i.cell], cells[i.cell], duties, netlist.name) for i in instances]


def _bank_sta(sums: list, duties, netlist: Path, top: str, lib: Path, build: Path, name: str) -> bankmod.StaPower:
    tcl = build / f"{name}_duties.tcl"
    tcl.parent.mkdir(parents=True, exist_ok=True)
    tcl.write_text(bankmod.duties_tcl(duties, bankmod.pin_duties(sums)))
    env = {"LEAKWATCH_LIB": str(lib.resolve()), "LEAKWATCH_NETLIST": str(netlist.resolve()), "LEAKWATCH_TOP": top,
           "LEAKWATCH_DUTIES": str(tcl.resolve())}
    text = bankmod.run_tool(["sta", "-no_init", "-exit", str(spice.ROOT / "sta" / "bank_power.tcl")], build, env,
                            f"OpenSTA on {netlist.name}", build / f"{name}_sta.txt")
    return bankmod.read_sta(text, [s.instance.name for s in sums])


def bank_command(args, argv) -> int:
    kit = kitmod.open_kit(args.kit)
    lib, build = spice.ROOT / CHARACTERISED_TT, Path(args.build)
    if not lib.exists():
        raise InputError(f"missing Liberty {CHARACTERISED_TT}: the bank maps from the characterised tt file")
    _header, cells = liberty.read_library(lib)
    duties = bankmod.read_duties(Path(args.duties))
    icg_duties = bankmod.read_duties(Path(args.icg_duties))

    # map, then both sums with the same duties
    mapped = spice.ROOT / "build" / "bank" / "bank_mapped.v"
    mapped.parent.mkdir(parents=True, exist_ok=True)
    bankmod.run_tool(["yosys", "-q", "-s", "sta/bank.ys"], spice.ROOT, {}, "Yosys on sta/bank.ys",
                     build / "yosys.txt")
    sums = _bank_sums(kit, mapped, duties, cells, lib)
    sta = _bank_sta(sums, duties, mapped, "bank", lib, build, "bank")
    own = sum(s.power for s in sums)
    icg_netlist = spice.ROOT / "sta" / "icg.v"
    icg_sums = _bank_sums(kit, icg_netlist, icg_duties, cells, lib)
    icg = _bank_sta(icg_sums, icg_duties, icg_netlist, "icg", lib, build, "icg")
    icg_own = sum(s.power for s in icg_sums)

    for pin, opensta, duty in sta.pins:
        print(f"pin {pin}: OpenSTA's own duty {opensta:g}" + (f", set to {duty:g}" if duty is not None else ", kept"))
    for s in sums:
        print(f"instance {s.instance.name} {s.instance.cell}: OpenSTA {sta.instances[s.instance.name] * 1e12:.4f} pW, "
              f"own {s.power * 1e12:.4f} pW")
    print(f"icg {icg_sums[0].instance.cell}: OpenSTA {icg.total * 1e12:.4f} pW, own {icg_own * 1e12:.4f} pW, "
          f"{bankmod.difference_pct(icg.total, icg_own):+.2f} %, not gated: OpenSTA gives GCLK the clock gate's "
          "duty and takes it as independent of CLK, although GCLK = CLK & M0")
    print(f"opensta_pW = {sta.total * 1e12:.6g}")
    print(f"own_pW = {own * 1e12:.6g}")
    print(f"icg_difference_pct = {abs(bankmod.difference_pct(icg.total, icg_own)):.4g}")
    print(f"difference_pct = {abs(bankmod.difference_pct(sta.total, own)):.4g}")
    return 0


# ---------------------------------------------------------------- options study

def study_command(args, argv) -> int:
    kit = kitmod.open_kit(args.kit)
    cells = built_cells(args.cell)
    build = Path(args.build)
    lib = run.open_library(kit, build)
    rows = study.run([lib.setups[c] for c in cells], build, args.jobs, lib.options)
    report = Path(args.report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(study.report(rows, command_line("options-study", argv), lib.options))
    failed = sum(len(r.failed) for group in rows for r in group)
    moved = sum(len(r.moved) for group in rows for r in group)
    print(f"wrote {report}")
    print(f"failed = {failed}")
    print(f"moved = {moved}")
    return 1 if failed or moved else 0


# ---------------------------------------------------------------- bench

def bench_command(args, argv) -> int:
    kit = kitmod.open_kit(args.kit)
    shipped_corners, _skipped = kitmod.list_corners(kit)
    corners = list(dict.fromkeys(kitmod.check_corner(kitmod.parse_corner(c), shipped_corners)
                                 for c in (args.corner or bench.BENCH_CORNERS)))
    cells = built_cells(args.cell)
    models = list(cell_models(kit, cells).values())
    workers = args.jobs or len(os.sched_getaffinity(0))
    figures = bench.bench(kit, lambda build: {s.cell: s for s in spice.setup_cells(kit, models, build)}, cells,
                          corners, workers, args.sample, Path(args.report), command_line("bench", argv))
    for f in figures:
        print(f"{f.cell}_{f.corner}_states_per_core_second = {f.states_per_core_second:.4g}")
    print(f"wrote {args.report}")
    return 0


# ---------------------------------------------------------------- main

class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise InputError(message)


def _positive(kind):
    def parse(text: str):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
        if not value > 0:
            raise argparse.ArgumentTypeError(f"{text!r} is not positive")
        return value
    return parse


# signoff takes a bench that exits other than 0 as one that gave no figure, so a bench run
# exits 0 on a miss and leaves the verdict to the figure it prints.
BENCH_HELP = "exit 0 on a miss, for a signoff bench that judges the printed figures (default: exit 1 on a miss)"


def main(argv: list[str] | None = None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    ap = _Parser(prog="leakwatch", description="Per-state leakage of sky130 hd cells in ngspice, written as Liberty.")
    sub = ap.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    ch = sub.add_parser("characterize", help="simulate every reachable state and write both libraries per corner")
    ch.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    ch.add_argument("--corner", action="append",
                    help=f"e.g. {REFERENCE} (repeatable; default every shipped corner); {REFERENCE} is always run")
    ch.add_argument("--cell", action="append", help="short cell name, e.g. dlxtn_2 (repeatable)")
    ch.add_argument("--probability", action="append",
                    help="CELL:PIN=P, the probability that a cell's input is 1; a bare PIN=P applies to every "
                         "cell of the run with that input (repeatable)")
    ch.add_argument("--limit-pct", type=_positive(float), default=None,
                    help="kit median limit (default: kit_median_limit_pct of signoff/leakwatch.limits.toml)")
    ch.add_argument("--jobs", type=_positive(int), default=None, help="workers (default: one a core)")
    ch.add_argument("--no-cache", action="store_true", help="simulate every state again, reading no cache entry and writing fresh ones")
    ch.add_argument("--build", default="build")
    ch.add_argument("--out", default="build/lib")
    wr = sub.add_parser("write", help="write both libraries of each corner again from the state tables alone")
    wr.add_argument("--corner", action="append", help="a corner (repeatable; default every shipped corner)")
    wr.add_argument("--limit-pct", type=_positive(float), default=None,
                    help="kit median limit (default: kit_median_limit_pct of signoff/leakwatch.limits.toml)")
    wr.add_argument("--build", default="build")
    wr.add_argument("--out", default="build/lib")
    wr.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    km = sub.add_parser("kit-median", help="kit median of the characterised and the released tt file")
    km.add_argument("--limit-pct", type=_positive(float), required=True)
    km.add_argument("--characterised", default=CHARACTERISED_TT)
    km.add_argument("--released", default=f"build/lib/{RELEASED}/{lib_name(REFERENCE)}")
    km.add_argument("--results", default=f"build/results/{REFERENCE}", help="the state tables, one a cell")
    km.add_argument("--reports", default="reports")
    km.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    ve = sub.add_parser("verify", help="simulate every state of a written file again and compare")
    ve.add_argument("--lib", default=CHARACTERISED_TT)
    ve.add_argument("--cell", action="append",
                    help="a cell the file must hold, and the only ones simulated (repeatable; default every cell)")
    ve.add_argument("--jobs", type=_positive(int), default=None, help="workers (default: one a core)")
    ve.add_argument("--build", default="build/verify")
    ve.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    ve.add_argument("--bench", action="store_true", help=BENCH_HELP)
    wm = sub.add_parser("weighted-mean", help="cell_leakage_power against the weighted sum of the file's states")
    wm.add_argument("--lib", default=CHARACTERISED_TT)
    wm.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    wm.add_argument("--bench", action="store_true", help=BENCH_HELP)
    bk = sub.add_parser("bank", help="OpenSTA's leakage of the register bank against the project's own sum")
    bk.add_argument("--duties", default="sta/bank_duties.txt")
    bk.add_argument("--icg-duties", default="sta/icg_duties.txt")
    bk.add_argument("--build", default="build/bank")
    bk.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    st = sub.add_parser("options-study", help="every state at each section's coldest, lowest and hottest, highest "
                                               "point, under the chosen options and each tolerance divided by ten")
    st.add_argument("--cell", action="append", help="short cell name (default: every built cell; repeatable)")
    st.add_argument("--jobs", type=_positive(int), default=None, help="workers (default: one a core)")
    st.add_argument("--build", default="build/study")
    st.add_argument("--report", default="reports/options_study.md")
    st.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    be = sub.add_parser("bench", help="states per core-second, model load and the loop against fresh processes")
    be.add_argument("--corner", action="append", help=f"default {' and '.join(bench.BENCH_CORNERS)} (repeatable)")
    be.add_argument("--cell", action="append", help="short cell name (default: every built cell; repeatable)")
    be.add_argument("--jobs", type=_positive(int), default=None, help="workers (default: one a core)")
    be.add_argument("--sample", type=_positive(int), default=4, help="states of each cell run in fresh processes")
    be.add_argument("--report", default="reports/bench.md")
    be.add_argument("--kit", default=kitmod.DEFAULT_KIT)
    args = None
    try:
        args = ap.parse_args(argv)
        if args.cmd == "characterize":
            return characterize(args, argv[1:])
        if args.cmd == "options-study":
            return study_command(args, argv[1:])
        if args.cmd == "write":
            return write_command(args, argv[1:])
        if args.cmd == "bench":
            return bench_command(args, argv[1:])
        if args.cmd == "bank":
            return bank_command(args, argv[1:])
        if args.cmd == "verify":
            return verify_command(args, argv[1:])
        if args.cmd == "weighted-mean":
            return weighted_mean_command(args, argv[1:])
        return kit_median(args, argv[1:])
    except (InputError, CouldNotRun) as exc:
        print(f"leakwatch: {exc}", file=sys.stderr)
        return 2
    except OSError as exc:
        # a folder that cannot be written, a full disk: the path, and what was not written
        where = f"{exc.filename}: {exc.strerror}" if exc.filename else str(exc)
        unwritten = ""
        if args is not None and args.cmd == "characterize":
            unwritten = "; not written: " + ", ".join(built_cells(args.cell))
        print(f"leakwatch: {where}{unwritten}", file=sys.stderr)
        return 2
    except RunFailure as exc:
        print(f"leakwatch: {exc}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
