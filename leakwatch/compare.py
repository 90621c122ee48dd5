from __future__ import annotations

import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import boolexpr
from .cellmodel import CellModel
from .errors import InputError
from .liberty import unit_value

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "leakwatch.limits.toml"
UC1_CELLS = ("dfbbp_1", "sdfxtp_1", "edfxtp_1", "dlxtn_2", "sdlclkp_1", "dfrtp_4")
RING_CELLS = ("inv_1", "nand2_1")


def locked_limit_pct() -> float:
    """kit_median_limit_pct of the specification's [vars], where the limit is stated once."""
    try:
        return float(tomllib.loads(LIMITS_FILE.read_text())["vars"]["kit_median_limit_pct"])
    except (OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as exc:
        raise InputError(f"no kit_median_limit_pct in {LIMITS_FILE.name}: {exc}") from None


def misses_kit_median(cell: str, median_pct: float, limit_pct: float) -> bool:
    """A cell of use case 1 over the limit; the ring cells' medians are printed, not gated."""
    return cell in UC1_CELLS and median_pct > limit_pct


@dataclass
class StateError:
    state_id: str
    when: str
    kit_when: str
    written_w: float
    kit_w: float

    @property
    def rel(self) -> float:
        return (self.written_w - self.kit_w) / self.kit_w


@dataclass
class CellMedian:
    cell: str
    errors: list

    @property
    def median_pct(self) -> float:
        return 100.0 * statistics.median(abs(e.rel) for e in self.errors)


def shipped_states(group) -> list[tuple[str, float]]:
    out = []
    for lp in group.get_groups("leakage_power"):
        if lp["when"] is None or lp["value"] is None:
            raise InputError("shipped leakage_power group without when or value")
        out.append((str(lp["when"]).strip().strip('"'), float(lp["value"])))
    return out


def kit_median(model: CellModel, reachable: list, written_w: dict, shipped_group,
               shipped_unit: str) -> CellMedian:
    """written_w: state id -> power in W, for every reachable state."""
    missing = [s.when for s in reachable if s.id not in written_w]
    if missing:
        raise InputError(f"{model.name}: no written value for {len(missing)} reachable state(s), "
                         f"first {missing[0]}")
    unit = unit_value(shipped_unit, "W")
    shipped = [(w, v * unit, boolexpr.parse(w)) for w, v in shipped_states(shipped_group)]
    errors = []
    for s in reachable:
        env = model.full_env(dict(s.inputs), dict(s.stored))
        hits = [(w, v) for w, v, e in shipped if e.eval(env)]
        if len(hits) != 1:
            raise InputError(f"{model.name} {s.when}: {len(hits)} shipped when strings cover it, not one")
        kw, kv = hits[0]
        if kv <= 0:
            raise InputError(f"{model.name} {kw}: shipped value {kv} is not positive")
        errors.append(StateError(s.id, s.when, kw, written_w[s.id], kv))
    if not errors:
        raise InputError(f"{model.name}: no written state to compare")
    return CellMedian(model.name, errors)


def worst_and_least(values: dict) -> tuple[str, str]:
    """Keys of the greatest and of the least value; a tie goes to the first key in sort order."""
    if not values:
        raise InputError("no states to rank")
    keys = sorted(values)
    worst = least = keys[0]
    for k in keys[1:]:
        if values[k] > values[worst]:
            worst = k
        if values[k] < values[least]:
            least = k
    return worst, least


# ---------------------------------------------------------------- reports

def cell_report(cm: CellMedian, out_dir: Path, command: str, source: str, limit_pct: float,
                currents: dict, cell_leakage_power: float, impossible: list, breakdown: dict) -> list[Path]:
    """Text table and PNG histogram of one cell's states against the kit: error, per-pin split,
    share of GIDL, dominant device, worst and least state, cell_leakage_power and the plain
    mean; then each impossible combination with its rule."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out_dir.mkdir(parents=True, exist_ok=True)
    power = {e.state_id: e.written_w for e in cm.errors}
    when = {e.state_id: e.when for e in cm.errors}
    worst, least = worst_and_least(power)
    mean = sum(power.values()) / len(power)
    lines = [f"# {cm.cell}: states against the kit's tt_025C_1v80 leakage_power", "",
             f"Made by `{command}`, from {source}.", "",
             f"- median of abs(relative error): {cm.median_pct:.1f} % (the limit for the six cells of "
             f"use case 1 is {limit_pct:g} %)",
             f"- worst state: `{when[worst]}` {power[worst] * 1e12:.4g} pW; least: `{when[least]}` "
             f"{power[least] * 1e12:.4g} pW",
             f"- cell_leakage_power: {cell_leakage_power * 1e12:.4g} pW as written; plain mean of the states "
             f"{mean * 1e12:.4g} pW", "",
             "GIDL is the gate-induced drain and source leakage of all devices (BSIM4 igidl + igisl) as a "
             "share of the current drawn from VPWR and VPB. The dominant device carries the greatest current "
             "of one mechanism (channel of an off device, GIDL, junction). Both come from the state's confirmed "
             "operating point, and the device names are those of the kit's layout as extracted; w is in um. A "
             "state written from its settled transient has no solved operating point to break down.", "",
             "| state | kit when | leakage_power pW | kit pW | error % | I(VPWR) pA | I(VPB) pA | GIDL % "
             "| dominant device | its pA |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for e in sorted(cm.errors, key=lambda e: e.when):
        cur = currents[e.state_id]
        vp, vb = cur["VPWR"], cur["VPB"]
        if e.state_id not in breakdown:
            raise InputError(f"{cm.cell} {e.when}: no row in the state table")
        why = breakdown[e.state_id]
        if why is None:
            gidl, device, amps = "", "none (written from the settled transient)", ""
        else:
            dev, label, mech, current = why["dominant"]
            gidl, device, amps = f"{100 * why['gidl'] / (vp + vb):.0f}", f"{dev} {label} {mech}", f"{current * 1e12:.4g}"
        lines.append(f"| `{e.when}` | `{e.kit_when}` | {e.written_w * 1e12:.4g} | {e.kit_w * 1e12:.4g} | "
                     f"{100 * e.rel:+.1f} | {vp * 1e12:.4g} | {vb * 1e12:.4g} | {gidl} | {device} | {amps} |")
    if impossible:
        lines += ["", f"Impossible combinations ({len(impossible)}, not simulated):", "",
                  "| inputs | stored | rule |", "|---|---|---|"]
        for x in impossible:
            ins = " ".join(f"{k}={v}" for k, v in x.inputs)
            st = " ".join(f"{k}={v}" for k, v in x.stored)
            lines.append(f"| {ins} | {st} | {x.rule} |")
    txt = out_dir / f"kit_median_{cm.cell}.md"
    txt.write_text("\n".join(lines) + "\n")
    png = out_dir / f"kit_median_{cm.cell}.png"
    fig, ax = plt.subplots(figsize=(4.5, 3.0), dpi=80)
    ax.hist([100 * e.rel for e in cm.errors], bins=12, color="#4477aa", edgecolor="black")
    for x in (-limit_pct, limit_pct):
        ax.axvline(x, color="red", ls="--", lw=1)
    ax.set_xlabel("leakage_power against the kit's tt value, %")
    ax.set_ylabel("states")
    ax.set_title(f"{cm.cell}: median |error| {cm.median_pct:.1f} %", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, metadata={"Software": None})
    plt.close(fig)
    return [txt, png]
