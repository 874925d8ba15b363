"""Minimum pulse width tables refined around the ramp-limited corner, and their off-grid check.

A kind starts on the kit's slews. Where its points turn from bisected to ramp
limited, the slew is bisected on that verdict until the bracket is narrower
than 2 ps, and both ends join the index. Intervals whose ends are not both
ramp limited then gain midpoints as the constraint tables do, on one axis, and
every written table is checked at the centre of its widest such interval.
"""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vilscale.char.pulse_width import (
    DEFAULT_LOAD, DETAILS, KINDS, Pins, PointResult, PulseWidthResult, characterise_pulse_width,
)

HALF_BOUND = 1e-12
BOUND = 2e-12
OFF_GRID_BOUND = 2e-12
MAX_ROUNDS = 3
MAX_SLEW_HALVINGS = 10
SLEW_RESOLUTION = 2e-12


class GridError(Exception):
    pass


def ns(slew):
    return f"{slew * 1e9:.6g} ns"


@dataclass
class KindTable:
    """One kind's points by slew, the calls that made them and what refinement found."""

    kind: str
    points: dict = field(default_factory=dict)
    start: list = field(default_factory=list)
    calls: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    crossover: dict | None = None
    midpoints: dict = field(default_factory=dict)
    closing: set = field(default_factory=set)
    rounds: int = 0

    @property
    def index(self):
        return sorted(self.points)

    def width(self, slew):
        return self.points[slew].width

    def limited(self, slew):
        return self.points[slew].ramp_limited

    def intervals(self):
        index = self.index
        return list(zip(index, index[1:]))

    def both_limited(self, low, high):
        return self.limited(low) and self.limited(high)


def measure(table, simulate, slews, name):
    """{slew: PointResult} of one call; a point's error becomes an error of the kind."""
    results, record = simulate(table.kind, list(slews), name)
    table.calls.append(record)
    for slew in slews:
        result = results.get(slew)
        if result is None:
            table.errors.append((ns(slew), "no result"))
        elif result.message:
            table.errors.append((ns(slew), result.message))
    return results


# crossover

def verdict_change(table):
    """(low, high) of the one adjacent pair of the index whose verdicts differ, or None when all agree."""
    pairs = [(low, high) for low, high in table.intervals() if table.limited(low) != table.limited(high)]
    if not pairs:
        return None
    if len(pairs) > 1:
        raise GridError(f"{table.kind}: the ramp-limited verdict changes {len(pairs)} times along the slews "
                        f"({', '.join(f'{ns(low)} to {ns(high)}' for low, high in pairs)})")
    return pairs[0]


def find_crossover(table, simulate, max_halvings=MAX_SLEW_HALVINGS, resolution=SLEW_RESOLUTION):
    """Bisect the slew where the verdict changes and add both ends of the final bracket to the index."""
    try:
        pair = verdict_change(table)
    except GridError as error:
        table.errors.append(("crossover", str(error)))
        return
    if pair is None:
        return

    low, high = pair
    low_result, high_result = table.points[low], table.points[high]
    halvings = 0
    while high - low > resolution:
        if halvings == max_halvings:
            table.errors.append(("crossover", f"the slew bracket {ns(low)} to {ns(high)} is still wider than "
                                              f"{resolution * 1e12:g} ps after {max_halvings} halvings"))
            return
        middle = 0.5 * (low + high)
        results = measure(table, simulate, [middle], f"crossover{halvings + 1}")
        if table.errors:
            return
        halvings += 1
        if results[middle].ramp_limited == low_result.ramp_limited:
            low, low_result = middle, results[middle]
        else:
            high, high_result = middle, results[middle]

    table.points[low] = low_result
    table.points[high] = high_result
    table.crossover = {"low": low, "high": high, "halvings": halvings}


# midpoint refinement

def deviation(table, low, high, middle_width):
    return abs(middle_width - 0.5 * (table.width(low) + table.width(high)))


def refine(table, simulate, max_rounds=MAX_ROUNDS):
    """Add the midpoints that lie more than the half bound off the line of their ends.

    Intervals whose ends are both ramp limited are never tested, because the
    width there is the full ramp time, which is linear in slew.
    """
    tested = set()
    for round_number in range(1, max_rounds + 1):
        intervals = [(low, high) for low, high in table.intervals()
                     if (low, high) not in tested and not table.both_limited(low, high)]
        if not intervals:
            return
        table.rounds = round_number
        results = measure(table, simulate, [0.5 * (low + high) for low, high in intervals], f"round{round_number}")
        if table.errors:
            return

        added = {}
        for low, high in intervals:
            middle = 0.5 * (low + high)
            tested.add((low, high))
            table.midpoints[(low, high)] = deviation(table, low, high, results[middle].width)
            if table.midpoints[(low, high)] > HALF_BOUND:
                added[middle] = results[middle]
        if not added:
            return
        table.points.update(added)

    # closing test of the intervals the last round made, measured but never split
    intervals = [(low, high) for low, high in table.intervals()
                 if (low, high) not in tested and not table.both_limited(low, high)]
    if not intervals:
        return
    results = measure(table, simulate, [0.5 * (low + high) for low, high in intervals], "closing")
    if table.errors:
        return
    for low, high in intervals:
        table.midpoints[(low, high)] = deviation(table, low, high, results[0.5 * (low + high)].width)
        table.closing.add((low, high))


def final_deviations(table):
    """{(low, high): deviation} of the tested intervals of the final index."""
    return {interval: table.midpoints[interval] for interval in table.intervals() if interval in table.midpoints}


def worst_midpoint(table):
    """(interval, deviation) of the largest tested deviation of the final index, or None when none was tested."""
    found = final_deviations(table)
    if not found:
        return None
    interval = max(found, key=lambda key: (found[key], -key[0]))
    return interval, found[interval]


def miss_reason(table):
    """Why the kind makes its cell a miss, or None when no tested midpoint is past the bound."""
    found = [(interval, value) for interval, value in final_deviations(table).items() if value > BOUND]
    if not found:
        return None
    parts = [f"slew {ns(low)} to {ns(high)} midpoint {value * 1e12:.3f} ps off the linear interpolation"
             for (low, high), value in found]
    return (f"{table.kind}: past the {BOUND * 1e12:g} ps bound after {table.rounds} rounds: " + "; ".join(parts))


def merge_indices(tables, simulate):
    """Give kinds that fill one table the same index by running each kind's missing slews."""
    slews = sorted(set().union(*(table.points for table in tables)))
    for table in tables:
        missing = [slew for slew in slews if slew not in table.points]
        if missing:
            results = measure(table, simulate, missing, "merge")
            if not table.errors:
                table.points.update({slew: results[slew] for slew in missing})


# off-grid check

def linear(index, values, x):
    """Linear interpolation of a table at x, with linear extrapolation past its ends."""
    if len(index) < 2:
        raise GridError(f"a table of {len(index)} slews has no interval")
    low = 0
    while low < len(index) - 2 and index[low + 1] < x:
        low += 1
    fraction = (x - index[low]) / (index[low + 1] - index[low])
    return (1 - fraction) * values[low] + fraction * values[low + 1]


def widest_interval(index, limited):
    """(low, high) of the widest interval whose ends are not both ramp limited; the first where two are equal.

    Widths within a part in 1e9 count as equal, because differences such as
    1.5 ns - 1 ns and 1 ns - 0.5 ns are rounded apart. None when every
    interval has both ends ramp limited.
    """
    best, found = -1.0, None
    for position in range(len(index) - 1):
        if limited[position] and limited[position + 1]:
            continue
        span = index[position + 1] - index[position]
        if span > best * (1 + 1e-9):
            best, found = span, (index[position], index[position + 1])
    return found


def written_table(tables):
    """(index, widths, limited) of a table filled by kinds of one index, the larger width at each slew."""
    index = tables[0].index
    for table in tables[1:]:
        if table.index != index:
            raise GridError(f"{table.kind}: its slews differ from those of {tables[0].kind}")
    widths = [max(table.width(slew) for table in tables) for slew in index]
    limited = [all(table.limited(slew) for table in tables) for slew in index]
    return index, widths, limited


def check_off_grid(name, tables, simulate):
    """Bisect the centre of the written table's widest interval directly and compare it with the interpolation.

    Returns (entry, gate), gate being None on a pass and the reason otherwise.
    """
    index, widths, limited = written_table(tables)
    if len(index) < 2:
        raise GridError(f"{name}: a table of {len(index)} slews has no interval to check")
    interval = widest_interval(index, limited)
    if interval is None:
        return {"point": None, "bound_ps": OFF_GRID_BOUND * 1e12,
                "skipped": "every interval has both ends ramp limited, so the table is the full ramp time"}, None

    centre = 0.5 * (interval[0] + interval[1])
    entry = {"point": centre, "bound_ps": OFF_GRID_BOUND * 1e12}
    direct = -math.inf
    for table in tables:
        results, record = simulate(table.kind, [centre], "offgrid")
        table.calls.append(record)
        result = results.get(centre)
        if result is None or result.message:
            message = result.message if result is not None else "no result"
            entry["error"] = message
            return entry, (f"{name}: off-grid slew {ns(centre)} could not be bisected, so the check did not run: "
                           f"{message}")
        direct = max(direct, result.width)

    expected = linear(index, widths, centre)
    difference = direct - expected
    entry.update(direct_ps=round(direct * 1e12, 4), interpolated_ps=round(expected * 1e12, 4),
                 deviation_ps=round(difference * 1e12, 4), passed=abs(difference) <= OFF_GRID_BOUND)
    if entry["passed"]:
        return entry, None
    return entry, (f"{name}: off-grid slew {ns(centre)} bisected at {direct * 1e12:.3f} ps against "
                   f"{expected * 1e12:.3f} ps interpolated, {abs(difference) * 1e12:.3f} ps apart, past "
                   f"{OFF_GRID_BOUND * 1e12:g} ps")


# the pulse-width job

def kind_simulation(cell, corner, thresholds, netlist, folder, load, limits=None, run=None):
    """simulate(kind, slews, name) for one kind, each call in a folder of its own."""
    run = run or characterise_pulse_width

    def simulate(kind, slews, name):
        result = run(cell, corner, thresholds, netlist, {kind: slews}, Path(folder) / kind / name, load=load,
                     limits=limits, kinds=(kind,), workers=1)
        outcome = {slew: point_of(result, kind, row) for row, slew in enumerate(slews)}
        proof = result.proofs[kind]
        record = {"name": name, "slews": list(slews), "divisor": proof["divisor"], "proof": proof,
                  "transients": int(np.nansum(result.details[kind]["simulations"])),
                  "cpu_s": proof.get("cpu_s", 0.0), "cpu_unrounded_s": proof.get("cpu_unrounded_s", proof.get("cpu_s", 0.0)),
                  "wall_s": round(result.seconds[kind], 1)}
        return outcome, record

    return simulate


def point_of(result, kind, row):
    """One row of a PulseWidthResult as a PointResult."""
    figures = {name: float(values[row]) for name, values in result.details[kind].items()}
    figures["ramp_limited"] = int(result.ramp_limited[kind][row])
    messages = [message for found, place, message in result.errors if found == kind and place == row]
    width = math.nan if messages else float(result.tables[kind][row])
    return PointResult(width, figures, "; ".join(messages))


def groups(tables, pins):
    """The kinds of each written table, by (pin, table kind)."""
    found = {}
    for kind in tables:
        found.setdefault((pins[kind], KINDS[kind].table), []).append(kind)
    return found


def refinement_entry(table):
    worst = worst_midpoint(table)
    return {
        "start_ps": [round(slew * 1e12, 4) for slew in table.start],
        "size": len(table.points),
        "rounds": table.rounds,
        "crossover_ps": None if table.crossover is None else {
            "low": round(table.crossover["low"] * 1e12, 4), "high": round(table.crossover["high"] * 1e12, 4),
            "halvings": table.crossover["halvings"]},
        "worst_midpoint": None if worst is None else {
            "low_ps": round(worst[0][0] * 1e12, 4), "high_ps": round(worst[0][1] * 1e12, 4),
            "deviation_ps": round(worst[1] * 1e12, 4)},
        "untested": "intervals with both ends ramp limited are the full ramp time, linear in slew, and never tested",
        "calls": [{"name": call["name"], "points": len(call["slews"]), "divisor": call["divisor"],
                   "transients": call["transients"], "cpu_s": call["cpu_s"]} for call in table.calls],
    }


def characterise_refined_pulse_width(cell, corner, thresholds, netlist, index, folder, load=DEFAULT_LOAD,
                                     limits=None, kinds=tuple(KINDS), workers=2, progress=None, simulate=None,
                                     max_rounds=MAX_ROUNDS, max_halvings=MAX_SLEW_HALVINGS):
    """Every pulse-width kind on the kit's index, its crossover found, refined, merged and checked off the grid.

    simulate, if given, stands in for kind_simulation: simulate(kind, slews,
    name) returns ({slew: PointResult}, record). The kinds of one written table
    end on one index, the union of their refined indices.
    """
    pins = Pins.of(cell)
    simulate = simulate or kind_simulation(cell, corner, thresholds, netlist, folder, load, limits)
    began = time.monotonic()
    tables = {kind: KindTable(kind, start=sorted(float(slew) for slew in index[kind])) for kind in kinds}

    def first(table):
        results = measure(table, simulate, table.start, "start")
        table.points.update({slew: results.get(slew, PointResult(message="no result")) for slew in table.start})
        if not table.errors:
            find_crossover(table, simulate, max_halvings)
        if not table.errors:
            refine(table, simulate, max_rounds)
        if progress is not None:
            progress(f"{cell.name} pulse width: {table.kind} refined to {len(table.points)} slews"
                     f"{', with errors' if table.errors else ''}")
        return table

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        list(pool.map(first, tables.values()))

    result = PulseWidthResult(cell.name, corner.name)
    written = groups(tables, {kind: pins.pin(kind) for kind in tables})

    def second(key):
        members = [tables[kind] for kind in written[key]]
        if any(table.errors for table in members):
            return key, None, None
        merge_indices(members, simulate)
        if any(table.errors for table in members):
            return key, None, None
        return (key,) + check_off_grid(f"{key[0]}/{key[1]}", members, simulate)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        checked = list(pool.map(second, written))

    for key, entry, gate in checked:
        if entry is not None:
            result.off_grid[f"{key[0]}/{key[1]}"] = dict(entry, kinds=written[key])
        if gate:
            result.errors.append((written[key][0], "off-grid", gate))
            result.gate_misses.append({"key": f"vilscale:gate:{cell.name}/{key[0]}/{key[1]}/min_pulse_width",
                                       "reason": gate})
    for kind, table in tables.items():
        fill(result, table, pins.pin(kind))
    result.seconds_total = time.monotonic() - began
    return result


def fill(result, table, pin):
    """The kind's final points, proof, cost and refinement in the result."""
    kind = table.kind
    for where, message in table.errors:
        result.errors.append((kind, where, message))
    reason = miss_reason(table) if not table.errors else None
    if reason:
        result.errors.append((kind, "refinement", reason))
    slews = table.index
    points = [table.points[slew] for slew in slews]
    result.pins[kind] = pin
    result.index[kind] = slews
    result.tables[kind] = np.array([point.width if not point.message else math.nan
                                    for point in points])
    result.ramp_limited[kind] = [point.ramp_limited for point in points]
    result.details[kind] = {name: np.array([point.figures.get(name, math.nan)
                                            for point in points], dtype=float) for name in DETAILS}
    result.proofs[kind] = dict(table.calls[0]["proof"], cpu_s=round(sum(call.get("cpu_unrounded_s", call["cpu_s"]) for call in table.calls), 1))
    result.seconds[kind] = sum(call["wall_s"] for call in table.calls)
    result.refinement[kind] = refinement_entry(table)
