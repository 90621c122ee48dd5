from __future__ import annotations

from dataclasses import dataclass

from . import measure, probability, states
from .errors import InputError

POWER_RELATIVE = 0.05
POWER_ABSOLUTE_W = 1e-12
SMALL_POWER_W = 20e-12          # below it, every figure is held within 10 % as well
SMALL_RELATIVE = 0.10
WEIGHTED_MEAN_RELATIVE = 1e-3


@dataclass
class Comparison:
    cell: str
    when: str
    pin: str                # "power", or a pg pin
    written: float          # W, or A signed into the cell
    direct: float
    bound: float            # the allowed difference
    floor: float = 0.0      # a pin whose difference lies within it passes

    @property
    def difference(self) -> float:
        return abs(self.written - self.direct)

    @property
    def allowed(self) -> float:
        return max(self.bound, self.floor)

    @property
    def ratio(self) -> float:
        """The difference over what is allowed: above 1 is a miss."""
        if self.allowed > 0:
            return self.difference / self.allowed
        return 0.0 if self.difference == 0 else float("inf")

    @property
    def passed(self) -> bool:
        return self.difference <= self.allowed


def state_comparisons(cell: str, when: str, power: float, currents: dict, direct: measure.Measured) -> list[Comparison]:
    """Power within max(5 %, 1 pW) and each pg current within max(5 %, 1 pW / VDD), both within
    10 % where the direct power is below 20 pW; a pin within the direct state's floor passes."""
    small = abs(direct.power_w) < SMALL_POWER_W

    def bound(value: float, absolute: float) -> float:
        allowed = max(POWER_RELATIVE * abs(value), absolute)
        return min(allowed, SMALL_RELATIVE * abs(value)) if small else allowed

    out = [Comparison(cell, when, "power", power, direct.power_w, bound(direct.power_w, POWER_ABSOLUTE_W))]
    floor = measure.floor(direct.currents)
    for pin in measure.PG_PINS:
        if pin not in currents:
            raise InputError(f"{cell} when {when!r} has no pg_current {pin}")
        value = direct.currents[pin]
        out.append(Comparison(cell, when, pin, currents[pin], value, bound(value, POWER_ABSOLUTE_W / direct.vdd), floor))
    return out


def worst(comparisons: list[Comparison]) -> Comparison:
    """The comparison of greatest ratio; a tie goes to the first in (cell, when, pin) order."""
    if not comparisons:
        raise InputError("nothing was compared")
    best = None
    for c in sorted(comparisons, key=lambda c: (c.cell, c.when, c.pin)):
        if best is None or c.ratio > best.ratio:
            best = c
    return best


def written_states(model, reachable: list, cell, where: str) -> tuple[dict, dict]:
    """({state id: W}, {state id: {pg: A}}) of a read cell; every reachable state must have
    exactly one `when` of each group."""
    power = states.by_state(model, reachable, cell.power, where, cell.name, "leakage_power")
    currents = states.by_state(model, reachable, cell.currents, where, cell.name, "leakage_current")
    return power, currents


# ---------------------------------------------------------------- weighted mean

@dataclass
class MeanCheck:
    cell: str
    written: float          # cell_leakage_power, W
    recomputed: float       # the sum of weight x state power

    @property
    def relative(self) -> float:
        if self.recomputed == 0:
            return 0.0 if self.written == 0 else float("inf")
        return abs(self.written - self.recomputed) / abs(self.recomputed)

    @property
    def passed(self) -> bool:
        return self.relative <= WEIGHTED_MEAN_RELATIVE


def weighted_mean(model, reachable: list, power: dict, written: float, given: dict) -> MeanCheck:
    weights = probability.weights(model, reachable, given)
    return MeanCheck(model.name, written, sum(weights[s.id] * power[s.id] for s in reachable))


def worst_mean(checks: list[MeanCheck]) -> MeanCheck:
    if not checks:
        raise InputError("no cell was checked")
    best = None
    for c in sorted(checks, key=lambda c: c.cell):
        if best is None or c.relative > best.relative:
            best = c
    return best
