"""Constraint tables refined by axis midpoints, and the off-grid check of each table.

Every table starts on the kit's index and is refined on its own from then on.
A round tests the midpoint of every untested interval of one axis at every
value of the other axis, and keeps it where any row lies more than 1 ps off
the linear interpolation of its neighbours; the axes take turns for at most
three rounds each. When the rounds run out, a closing test measures the
midpoints of the intervals the last round made, at every row, and adds no
point, so every interval of the written table has a measured deviation and
one past 2 ps makes the table a miss. The off-grid check then bisects the centre of the table's
largest grid cell directly and holds it to 2 ps of the table's bilinear
interpolation.
"""

import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from vilscale.char.constraints import DEFAULT_LOAD, characterise_constraints

HALF_BOUND = 1e-12
BOUND = 2e-12
OFF_GRID_BOUND = 2e-12
MAX_ROUNDS = 3
AXES = ("related", "constrained")


class GridError(Exception):
    pass


def table_name(key):
    pin, _, kind, edge = key
    return f"{pin}/{kind}/{edge}"


# bilinear lookup

def axis_interval(axis, value):
    """Lower index of the interval used for value; the end intervals also serve values beyond the axis."""
    if len(axis) < 2:
        raise GridError(f"an axis of {len(axis)} values has no interval")
    if value <= axis[0]:
        return 0
    if value >= axis[-1]:
        return len(axis) - 2
    low = 0
    while axis[low + 1] < value:
        low += 1
    return low


def interpolate(index_1, index_2, values, x, y):
    """Bilinear interpolation of a table at (x, y), with linear extrapolation past its ends, as OpenSTA reads it."""
    i = axis_interval(index_1, x)
    j = axis_interval(index_2, y)
    dx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    dy = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - dx) * (1 - dy) * values[i][j] + dx * (1 - dy) * values[i + 1][j]
            + (1 - dx) * dy * values[i][j + 1] + dx * dy * values[i + 1][j + 1])


def largest_cell(index_1, index_2):
    """(i, j) of the grid cell of largest area; the first in row order where two are equal.

    Areas within a part in 1e9 count as equal, because the differences of
    index values such as 1.5 ns - 1 ns and 1 ns - 0.5 ns are rounded apart.
    """
    best, found = -1.0, None
    for i in range(len(index_1) - 1):
        for j in range(len(index_2) - 1):
            area = (index_1[i + 1] - index_1[i]) * (index_2[j + 1] - index_2[j])
            if area > best * (1 + 1e-9):
                best, found = area, (i, j)
    if found is None:
        raise GridError(f"a {len(index_1)} x {len(index_2)} table has no grid cell")
    return found


def off_grid_point(index_1, index_2):
    i, j = largest_cell(index_1, index_2)
    return 0.5 * (index_1[i] + index_1[i + 1]), 0.5 * (index_2[j] + index_2[j + 1])


# refinement

class Interval(NamedTuple):
    axis: str
    low: float
    high: float
    deviation: float | None


def worst_row(rows):
    """The largest deviation from the linear interpolation over an interval's rows, each a (low, middle, high)."""
    return max(abs(middle - 0.5 * (low + high)) for low, middle, high in rows)


@dataclass
class Table:
    key: tuple
    index_1: list
    index_2: list
    values: dict = field(default_factory=dict)
    rounds: dict = field(default_factory=lambda: {axis: 0 for axis in AXES})
    midpoints: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    calls: list = field(default_factory=list)
    details: dict = field(default_factory=dict)
    off_grid: dict | None = None
    closing: set = field(default_factory=set)

    @property
    def name(self):
        return table_name(self.key)

    def rows(self):
        return [[self.values[(x, y)] for y in self.index_2] for x in self.index_1]

    def index(self, axis):
        return self.index_1 if axis == "related" else self.index_2


def open_intervals(table):
    """Intervals left open when the rounds ran out, related axis first.

    An interval of the final grid that was never tested has no deviation. A
    tested interval past the half bound whose halves were not both tested
    keeps the deviation of its own midpoint.
    """
    found = []
    for axis in AXES:
        values = table.index(axis)
        for low, high in zip(values, values[1:]):
            if (axis, low, high) not in table.midpoints:
                found.append(Interval(axis, low, high, None))
    for (axis, low, high), deviation in table.midpoints.items():
        middle = 0.5 * (low + high)
        halves = ((axis, low, middle), (axis, middle, high))
        if deviation > HALF_BOUND and any(half not in table.midpoints for half in halves):
            found.append(Interval(axis, low, high, deviation))
    return sorted(found, key=lambda interval: (AXES.index(interval.axis), interval.low, interval.high))


def worst_midpoint(table):
    """The largest deviation over the tested intervals of the final grid and the open ones."""
    deviations = [table.midpoints[(axis, low, high)]
                  for axis in AXES for low, high in zip(table.index(axis), table.index(axis)[1:])
                  if (axis, low, high) in table.midpoints]
    deviations += [interval.deviation for interval in open_intervals(table) if interval.deviation is not None]
    return max(deviations, default=0.0)


def misses(table):
    return [interval for interval in open_intervals(table)
            if interval.deviation is not None and interval.deviation > BOUND]


def describe_interval(interval):
    return f"{interval.axis} slew {interval.low * 1e9:.4g} to {interval.high * 1e9:.4g} ns"


def miss_reason(table):
    """Why the table makes its cell a miss, or None when no open midpoint is past the bound."""
    found = misses(table)
    if not found:
        return None
    parts = [f"{describe_interval(interval)} midpoint {interval.deviation * 1e12:.3f} ps off the linear "
             "interpolation" for interval in found]
    return (f"{table.name}: past the {BOUND * 1e12:g} ps bound after {table.rounds['related']} related and "
            f"{table.rounds['constrained']} constrained rounds: " + "; ".join(parts))


def refine_table(table, simulate, max_rounds=MAX_ROUNDS, workers=1):
    """Add axis midpoints to a table whose start grid is in table.values.

    simulate(key, related, constrained, name) returns ({(x, y): seconds},
    [((x, y), message)], record) for the cross product of the two lists. Each
    untested interval of a round is one call, so the calls of a round can run
    side by side.
    """
    tested = {axis: set() for axis in AXES}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for round_number in range(1, max_rounds + 1):
            inserted = False
            for axis in AXES:
                values = table.index(axis)
                intervals = [(low, high) for low, high in zip(values, values[1:]) if (low, high) not in tested[axis]]
                if not intervals:
                    continue
                table.rounds[axis] = round_number

                # one call a tested interval, its midpoint at every value of the other axis
                def call(interval, axis=axis, round_number=round_number):
                    middle = 0.5 * (interval[0] + interval[1])
                    related, constrained = ([middle], table.index_2) if axis == "related" else (table.index_1, [middle])
                    return simulate(table.key, list(related), list(constrained),
                                    f"{axis}{round_number}_{interval[0] * 1e12:.1f}ps")

                for found, errors, record in pool.map(call, intervals):
                    table.values.update(found)
                    table.details.update(record.pop("details", {}))
                    table.errors += errors
                    table.calls.append(record)
                if table.errors:
                    return table

                # keep the midpoints past the half bound
                added = []
                others = table.index(AXES[1 - AXES.index(axis)])
                place = (lambda value, other: (value, other)) if axis == "related" else \
                    (lambda value, other: (other, value))
                for low, high in intervals:
                    tested[axis].add((low, high))
                    middle = 0.5 * (low + high)
                    deviation = worst_row([tuple(table.values[place(value, other)] for value in (low, middle, high))
                                           for other in others])
                    table.midpoints[(axis, low, high)] = deviation
                    if deviation > HALF_BOUND:
                        added.append(middle)
                if added:
                    inserted = True
                    merged = sorted(set(values) | set(added))
                    if axis == "related":
                        table.index_1 = merged
                    else:
                        table.index_2 = merged
            if not inserted:
                return table

        # closing test of the intervals the last round made, measured but never split
        for axis in AXES:
            values = table.index(axis)
            intervals = [(low, high) for low, high in zip(values, values[1:]) if (low, high) not in tested[axis]]
            if not intervals:
                continue

            def close(interval, axis=axis):
                middle = 0.5 * (interval[0] + interval[1])
                related, constrained = ([middle], table.index_2) if axis == "related" else (table.index_1, [middle])
                return simulate(table.key, list(related), list(constrained),
                                f"{axis}_closing_{interval[0] * 1e12:.1f}ps")

            closing = {}
            for interval, (found, errors, record) in zip(intervals, pool.map(close, intervals)):
                closing[interval] = found
                table.details.update(record.pop("details", {}))
                table.errors += errors
                table.calls.append(record)
            if table.errors:
                return table
            others = table.index(AXES[1 - AXES.index(axis)])
            place = (lambda value, other: (value, other)) if axis == "related" else (lambda value, other: (other, value))
            for (low, high), found in closing.items():
                middle = 0.5 * (low + high)
                known = {**table.values, **found}
                table.midpoints[(axis, low, high)] = worst_row(
                    [tuple(known[place(value, other)] for value in (low, middle, high)) for other in others])
                table.closing.add((axis, low, high))
    return table


def check_off_grid(table, simulate):
    """Bisect the centre of the largest grid cell directly and compare it with the table's interpolation."""
    x, y = off_grid_point(table.index_1, table.index_2)
    found, errors, record = simulate(table.key, [x], [y], "offgrid")
    record.pop("details", None)
    table.calls.append(record)
    entry = {"point": [x, y], "bound_ps": OFF_GRID_BOUND * 1e12}
    if errors or (x, y) not in found:
        message = errors[0][1] if errors else "no value"
        entry["error"] = message
        table.off_grid = entry
        return (f"{table.name}: off-grid point ({x * 1e9:.4g}, {y * 1e9:.4g}) ns could not be bisected, so the "
                f"check did not run: {message}")
    direct = found[(x, y)]
    expected = interpolate(table.index_1, table.index_2, table.rows(), x, y)
    deviation = direct - expected
    entry.update(direct_ps=round(direct * 1e12, 4), interpolated_ps=round(expected * 1e12, 4),
                 deviation_ps=round(deviation * 1e12, 4), passed=abs(deviation) <= OFF_GRID_BOUND)
    table.off_grid = entry
    if entry["passed"]:
        return None
    return (f"{table.name}: off-grid point ({x * 1e9:.4g}, {y * 1e9:.4g}) ns bisected at {direct * 1e12:.3f} ps "
            f"against {expected * 1e12:.3f} ps interpolated, {abs(deviation) * 1e12:.3f} ps apart, past "
            f"{OFF_GRID_BOUND * 1e12:g} ps")


# the constraint job

@dataclass
class RefinedResult:
    cell: str
    corner: str
    tables: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    gate_misses: list = field(default_factory=list)
    seconds: float = 0.0


def call_record(result, key, related, constrained, name):
    """What one call of characterise_constraints proved and cost for one table."""
    proof = result.proofs[key]
    return {"name": name, "related": list(related), "constrained": list(constrained),
            "divisor": proof["divisor"], "proof": proof, "transients": int(result.simulations[key].sum()),
            "cpu_s": proof.get("cpu_s", 0.0), "wall_s": round(result.seconds[key], 1),
            "step_ps": finite_span(result.details[key]["step"], 1e12)}


def finite_span(array, scale):
    finite = [value * scale for value in array.ravel() if value == value]
    return [round(min(finite), 4), round(max(finite), 4)] if finite else None


def split_result(result, key, related, constrained, details=None):
    """A call's values and errors keyed by slew pair, for one table; details, if given, gets each point's figures."""
    values, errors = {}, []
    table = result.tables[key]
    for row, x in enumerate(related):
        for column, y in enumerate(constrained):
            if table[row, column] == table[row, column]:
                values[(x, y)] = float(table[row, column])
            if details is not None:
                figures = {name: float(array[row, column]) for name, array in result.details[key].items()}
                figures["bisection_steps"] = int(result.steps[key][row, column])
                details[(x, y)] = figures
    for error_key, (row, column), message in result.errors:
        if error_key == key:
            errors.append(((related[row], constrained[column]), message))
    return values, errors


def table_simulation(cell, corner, thresholds, netlist, folder, load, run=None, criterion=None, fraction=None):
    """simulate(key, related, constrained, name) for one table, each call in a folder of its own."""
    run = run or characterise_constraints
    judged = {name: value for name, value in (("criterion", criterion), ("fraction", fraction)) if value is not None}

    def simulate(key, related, constrained, name):
        pin, _, kind, edge = key
        result = run(cell, corner, thresholds, netlist, related, constrained,
                     Path(folder) / table_name(key).replace("/", "_") / name, load=load, kinds=(kind,),
                     edges=(edge,), workers=1, pin=pin, **judged)
        if key not in result.tables:
            raise GridError(f"{table_name(key)}: the constraint run returned "
                            f"{', '.join(map(table_name, result.tables)) or 'no table'}")
        details = {}
        values, errors = split_result(result, key, related, constrained, details)
        record = call_record(result, key, related, constrained, name)
        record["details"] = details
        return values, errors, record

    return simulate


def characterise_refined(cell, corner, thresholds, netlist, related_index, constrained_index, folder,
                         load=DEFAULT_LOAD, workers=2, max_rounds=MAX_ROUNDS, progress=None, constraints=None,
                         kinds=None, edges=None, pin=None, criterion=None, fraction=None):
    """Every constraint table of the cell on the kit's index, refined, then checked off the grid.

    constraints, if given, stands in for characterise_constraints with the same
    signature (tests pass a model of the cell here). kinds and edges, if
    given, narrow the start call to those tables.
    """
    run = constraints or characterise_constraints
    folder = Path(folder)
    began = time.monotonic()
    narrowed = {name: value for name, value in (("kinds", kinds), ("edges", edges), ("pin", pin),
                                                ("criterion", criterion), ("fraction", fraction)) if value is not None}
    start = run(cell, corner, thresholds, netlist, related_index, constrained_index, folder / "start", load=load,
                workers=workers, progress=progress, **narrowed)
    outcome = RefinedResult(cell.name, corner.name)
    for key in start.tables:
        table = Table(key, list(start.related_index), list(start.constrained_index))
        values, errors = split_result(start, key, table.index_1, table.index_2, table.details)
        table.values.update(values)
        table.errors += errors
        table.calls.append(call_record(start, key, table.index_1, table.index_2, "start"))
        outcome.tables[key] = table

    simulate = table_simulation(cell, corner, thresholds, netlist, folder, load, run, criterion, fraction)
    def finish(table):
        if not table.errors:
            refine_table(table, simulate, max_rounds, workers)
        gate = None
        if not table.errors:
            gate = check_off_grid(table, simulate)
        if progress is not None:
            progress(f"{cell.name} constraints: {table.name} refined to {len(table.index_1)} x {len(table.index_2)}, "
                     f"off-grid {'not run' if table.off_grid is None else 'miss' if gate else 'pass'}")
        return table, gate

    with ThreadPoolExecutor(max_workers=max(1, len(outcome.tables))) as pool:
        finished = list(pool.map(finish, list(outcome.tables.values())))

    for table, gate in finished:
        for (x, y), message in table.errors:
            outcome.errors.append(f"{table.name}: at ({x * 1e9:.4g}, {y * 1e9:.4g}) ns: {message}")
        reason = miss_reason(table) if not table.errors else None
        if reason:
            outcome.errors.append(reason)
        if gate:
            outcome.errors.append(gate)
            outcome.gate_misses.append({"key": f"vilscale:gate:{cell.name}/{table.name}", "reason": gate})
    outcome.seconds = time.monotonic() - began
    return outcome


def liberty_tables(tables):
    """Constraint tables by (pin, related pin, timing type) from tables by key, each edge with its own index."""
    grouped = {}
    for (pin, related, kind, edge), table in tables.items():
        grouped.setdefault((pin, related, kind), {})[edge] = {
            "index_1": list(table.index_1), "index_2": list(table.index_2), "values": table.rows()}
    return grouped


def detail_span(table, name, scale=1.0):
    finite = [table.details[(x, y)][name] * scale for x in table.index_1 for y in table.index_2
              if (x, y) in table.details and table.details[(x, y)][name] == table.details[(x, y)][name]]
    return [round(min(finite), 4), round(max(finite), 4)] if finite else None


def report_entry(table):
    """One table's entry in the run's JSON report: the start call's proofs, the final grid and the refinement."""
    start = table.calls[0]
    return {
        "size": [len(table.index_1), len(table.index_2)],
        "divisor": start["divisor"],
        "step_ps": detail_span(table, "step", 1e12),
        "proof": start["proof"],
        "clock_to_q_ps": detail_span(table, "clock_to_q", 1e12),
        "q_edge_ps": detail_span(table, "q_edge", 1e12),
        "gap_ps": detail_span(table, "gap", 1e12),
        "window_ps": detail_span(table, "window", 1e12),
        "bisection_steps": [[table.details.get((x, y), {}).get("bisection_steps", 0) for y in table.index_2]
                            for x in table.index_1],
        "transients": sum(call["transients"] for call in table.calls),
        "cpu_s": round(sum(call["cpu_s"] for call in table.calls), 1),
        "wall_s": round(sum(call["wall_s"] for call in table.calls), 1),
        "refinement": {
            "start_size": [len(start["related"]), len(start["constrained"])],
            "index_1": list(table.index_1),
            "index_2": list(table.index_2),
            "rounds": dict(table.rounds),
            "worst_midpoint_ps": round(worst_midpoint(table) * 1e12, 4),
            "open_intervals": [
                {"axis": interval.axis, "low": interval.low, "high": interval.high,
                 "deviation_ps": None if interval.deviation is None else round(interval.deviation * 1e12, 4)}
                for interval in open_intervals(table)],
            "off_grid": table.off_grid,
            "calls": [{"name": call["name"], "points": len(call["related"]) * len(call["constrained"]),
                       "divisor": call["divisor"], "transients": call["transients"], "cpu_s": call["cpu_s"]}
                      for call in table.calls],
        },
    }
