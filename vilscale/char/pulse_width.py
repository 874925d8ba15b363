"""Minimum pulse width of a flop's clock and reset, found by bisection.

The search lives in decks/pulse_width.sp: one ngspice process walks the points
of one kind, and each point bisects the pulse width (the time between the
input's two threshold crossings) from a passing wide pulse down toward the
shortest full-swing pulse. A point whose shortest full-swing pulse still works
has no failing width, so that width is written and the point is marked ramp
limited. The reset's low pulse is searched with the clock low and with it
high, and its table takes the larger width. Python fills the deck's vectors,
reads the results and halves the step, at most twice, until the step proof
holds.
"""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vilscale.char.cells import netlist_ports
from vilscale.liberty.header import CellGrids
from vilscale.liberty.tree import LibertyError
from vilscale.spice.deck import cell_values, render
from vilscale.spice.run import NgspiceError, run_points, thread_cpu

DEFAULT_LOAD = 0.0093508e-12
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

# pass-fail criterion and stimulus
SETTLE = 0.1
START = 50e-12
GAP_DELAYS = 3
WINDOW_DELAYS = 4

# scout, whose gap, window and width allowance double while Q fails to move
SCOUT_GAP = 0.5e-9
SCOUT_WIDTH = 1e-9
SCOUT_WINDOW = 2e-9
SCOUT_STEP = 5e-12
MAX_SCOUT_DOUBLINGS = 3

# step rule and its proof
DIVISOR = 50
MAX_HALVINGS = 2
PROOF_SHIFT = 0.2e-12

# bisection
RESOLUTION = 0.1e-12
MAX_STEPS = 24
MAX_DOUBLINGS = 3

FIGURES = ("width", "bracket", "limit", "ramp_limited", "steps", "simulations", "doublings", "scout_doublings",
           "status", "delay", "q_edge", "gap", "window", "step", "proved", "step_passing", "step_failing")
COUNTS = ("ramp_limited", "steps", "simulations", "doublings", "scout_doublings", "status", "proved")
NOT_RUN = -9
VERDICT_NAMES = {1: "pass", 0: "fail", -1: "Q not prepared", -2: "no judgement", NOT_RUN: "not run"}

STATUS = {
    0: "",
    1: "the passing end still fails after the last doubling",
    2: "the failing end still passes after the last doubling",
    3: "Q was not at its prepared level when the pulse started",
    4: "Q at the end of the window is not a number or the transient stopped early",
    5: "the bracket is still wider than the resolution after the last bisection step",
    6: "the relaxed width still failed after the last doubling of the scout window",
}

END_RULE = f"Q within {SETTLE:.0%} of the rail it must reach at the end of the window"
HOLD_RULE = (f"{END_RULE}, and never more than {SETTLE:.0%} of the supply toward it from the start of the "
             "pulse to the start of its second edge")


class PulseWidthError(Exception):
    pass


@dataclass(frozen=True)
class Kind:
    """One pulse: the pin it is on, its level, Q before and after, and the Liberty table it fills."""

    name: str
    number: int
    role: str
    level: int
    prepared: int
    target: int
    rule: str
    table: str


KINDS = {
    "clock_high": Kind("clock_high", 1, "clock", 1, 0, 1, END_RULE, "rise_constraint"),
    "clock_low": Kind("clock_low", 2, "clock", 0, 0, 1, HOLD_RULE, "fall_constraint"),
    "reset_low": Kind("reset_low", 3, "reset", 0, 1, 0, END_RULE, "fall_constraint"),
    "reset_low_clock_high": Kind("reset_low_clock_high", 4, "reset", 0, 1, 0, END_RULE, "fall_constraint"),
}


@dataclass(frozen=True)
class Pins:
    clock: str
    data: str
    reset: str
    output: str

    @classmethod
    def of(cls, cell):
        flop = cell.flop
        if flop is None:
            raise PulseWidthError(f"{cell.name}: not a flop")
        if not flop.clear.startswith("!"):
            raise PulseWidthError(f"{cell.name}: the deck needs an active-low clear, not {flop.clear!r}")
        if len(cell.outputs) != 1:
            raise PulseWidthError(f"{cell.name}: the deck needs one output, not {len(cell.outputs)}")
        return cls(flop.clocked_on, flop.next_state, flop.clear[1:], next(iter(cell.outputs)))

    def pin(self, kind):
        return self.clock if KINDS[kind].role == "clock" else self.reset


@dataclass(frozen=True)
class Limits:
    max_doublings: int = MAX_DOUBLINGS
    max_steps: int = MAX_STEPS
    resolution: float = RESOLUTION
    proof_shift: float = PROOF_SHIFT
    max_halvings: int = MAX_HALVINGS
    max_scout_doublings: int = MAX_SCOUT_DOUBLINGS
    scout_gap: float = SCOUT_GAP
    scout_width: float = SCOUT_WIDTH
    scout_window: float = SCOUT_WINDOW


@dataclass(frozen=True)
class Point:
    kind: str
    row: int
    slew: float

    @property
    def name(self):
        return f"{self.kind}.{self.row}"


@dataclass(frozen=True)
class Pulse:
    """The two ramps of a pulse and where each crosses its threshold, as fractions of the ramp."""

    first: float
    second: float
    first_fraction: float
    second_fraction: float

    @property
    def limit(self):
        """The shortest full-swing width: the first ramp ends where the second begins."""
        return (1 - self.first_fraction) * self.first + self.second_fraction * self.second


def pulse(kind, slew, thresholds):
    if not slew > 0:
        raise PulseWidthError(f"{kind}: slew {slew!r} is not positive")
    rise = thresholds.ramp(slew, "rise")
    fall = thresholds.ramp(slew, "fall")
    rise_fraction = thresholds.input_rise / 100.0
    fall_fraction = 1.0 - thresholds.input_fall / 100.0
    if KINDS[kind].level == 1:
        return Pulse(rise, fall, rise_fraction, fall_fraction)
    return Pulse(fall, rise, fall_fraction, rise_fraction)


def kit_index(kit_tree, cell):
    """{kind: slews} in seconds, the index of each of the cell's own min_pulse_width tables in the kit."""
    pins = Pins.of(cell)
    try:
        grids = CellGrids.from_library(kit_tree, cell.name)
    except LibertyError as error:
        raise PulseWidthError(f"{cell.name}: no kit index: {error}") from None
    index = {}
    for kind, description in KINDS.items():
        pin = pins.pin(kind)
        try:
            grid = grids.grid(pin, pin, description.table, timing_type="min_pulse_width")
        except LookupError as error:
            raise PulseWidthError(f"{cell.name}: no kit index for {kind}: {error}") from None
        if grid.variable_1 != "related_pin_transition" or grid.index_2:
            raise PulseWidthError(f"{cell.name}: the kit's {description.table} of {pin} is not indexed by "
                                  "related_pin_transition alone")
        index[kind] = list(grid.index_1)
    return index


def tables(result):
    """{(pin, table kind): (slews, widths)} for the library writer.

    Where two kinds fill one table (the reset's low pulse with the clock low
    and with it high), each slew takes the larger width.
    """
    written = {}
    for kind, widths in result.tables.items():
        key = (result.pins[kind], KINDS[kind].table)
        slews = result.index[kind]
        if key in written:
            if written[key][0] != slews:
                raise PulseWidthError(f"{kind}: its slews differ from those of the other kind of {key[0]} "
                                      f"{key[1]}")
            widths = np.maximum(written[key][1], widths)
        written[key] = (slews, np.asarray(widths, dtype=float))
    return {key: (slews, [float(width) for width in widths]) for key, (slews, widths) in written.items()}


def report(result):
    """Per kind: its pin, rule, divisor and proof, each point's width and whether it is ramp limited."""
    entries = {}
    for kind, widths in result.tables.items():
        details = result.details[kind]
        record = result.proofs[kind]
        entries[kind] = {
            "pin": result.pins[kind],
            "table": KINDS[kind].table,
            "rule": KINDS[kind].rule,
            "slews_ps": [round(slew * 1e12, 3) for slew in result.index[kind]],
            "widths_ps": [round(width * 1e12, 3) if width == width else None for width in widths],
            "ramp_limited": list(result.ramp_limited[kind]),
            "divisor": record["divisor"],
            "proof": record,
            "delay_ps": [round(value * 1e12, 1) if value == value else None for value in details["delay"]],
            "step_ps": [round(value * 1e12, 4) if value == value else None for value in details["step"]],
            "bisection_steps": [int(value) if value == value else None for value in details["steps"]],
            "transients": int(np.nansum(details["simulations"])),
            "cpu_s": record.get("cpu_s"),
            "wall_s": round(result.seconds[kind], 1),
        }
        if kind in result.refinement:
            entries[kind]["refinement"] = result.refinement[kind]
        name = f"{result.pins[kind]}/{KINDS[kind].table}"
        if name in result.off_grid:
            entries[kind]["off_grid"] = dict(result.off_grid[name], table=name)
    return entries


def number(value):
    return f"{value:.9e}"


def compose(name, values):
    """A vector of the values; a trailing zero keeps one-point tables from becoming scalars, which can't be indexed."""
    return f"compose {name} values " + " ".join(number(value) for value in [*values, 0.0]) + "\n"


def walk_order(points):
    """The points from the slowest slew down, so that the first proof lands where the step is coarsest."""
    return sorted(points, key=lambda point: (-point.slew, point.row))


def points_lines(points, thresholds, fixed=None, prove=True):
    columns = {name: [] for name in ("first_all", "second_all", "afirst_all", "bsecond_all", "limit_all",
                                     "prove_all", "fixed_all", "fixed_passing_all", "fixed_failing_all")}
    for position, point in enumerate(points):
        shape = pulse(point.kind, point.slew, thresholds)
        columns["first_all"].append(shape.first)
        columns["second_all"].append(shape.second)
        columns["afirst_all"].append(shape.first_fraction)
        columns["bsecond_all"].append(shape.second_fraction)
        columns["limit_all"].append(shape.limit)
        columns["prove_all"].append(1 if prove and position == 0 else 0)
        columns["fixed_all"].append(0 if fixed is None else 1)
        columns["fixed_passing_all"].append(0.0 if fixed is None else fixed[0])
        columns["fixed_failing_all"].append(0.0 if fixed is None else fixed[1])
        if fixed is not None and not fixed[0] > fixed[1] >= shape.limit:
            raise PulseWidthError(f"{point.name}: bracket {fixed[0]:.4e} to {fixed[1]:.4e} s must run from a wider "
                                  f"passing end down to at least the shortest full-swing width {shape.limit:.4e} s")
    return "".join(compose(name, values) for name, values in columns.items())


def q_values(kind, corner, thresholds):
    """Q's delay threshold, its first and last slew threshold and its move, and the slew span of that move."""
    vdd = corner.vdd
    t = thresholds
    if KINDS[kind].target:
        return (t.output_rise / 100 * vdd, t.slew_lower_rise / 100 * vdd, t.slew_upper_rise / 100 * vdd,
                "rise", (t.slew_upper_rise - t.slew_lower_rise) / 100)
    return (t.output_fall / 100 * vdd, t.slew_upper_fall / 100 * vdd, t.slew_lower_fall / 100 * vdd,
            "fall", (t.slew_upper_fall - t.slew_lower_fall) / 100)


def deck_values(cell, pins, corner, thresholds, netlist, load, kind, points, divisor, limits, fixed=None,
                prove=True):
    subckt, ports = netlist_ports(netlist)
    if subckt != cell.name:
        raise PulseWidthError(f"{netlist}: holds {subckt}, not {cell.name}")
    driven = {pins.clock, pins.data, pins.reset, pins.output, *SUPPLIES} | set(cell.idle)
    if driven != set(ports):
        raise PulseWidthError(f"{netlist}: ports {' '.join(ports)} do not match {' '.join(sorted(driven))}")
    idle = "\n".join(f"V{pin} {pin} 0 {{{'vdd' if level else 0}}}"
                     for pin, level in sorted(cell.idle.items()) if pin not in (pins.reset, pins.clock, pins.data))
    q_mid, q_first, q_last, q_move, span = q_values(kind, corner, thresholds)
    description = KINDS[kind]
    return {
        **cell_values(cell, corner, netlist),
        "kind": kind,
        "pin": pins.pin(kind),
        "idle": idle,
        "reset": pins.reset,
        "clock": pins.clock,
        "data": pins.data,
        "ports": " ".join(ports),
        "output": pins.output,
        "load": number(load),
        "kind_number": description.number,
        "prepared": description.prepared,
        "target": description.target,
        "settle": SETTLE,
        "span": number(span),
        "start": number(START),
        "divisor": divisor,
        "resolution": number(limits.resolution),
        "max_steps": limits.max_steps,
        "max_doublings": limits.max_doublings,
        "proof_shift": number(limits.proof_shift),
        "scout_gap": number(limits.scout_gap),
        "scout_width": number(limits.scout_width),
        "scout_window": number(limits.scout_window),
        "scout_step": number(SCOUT_STEP),
        "max_scout_doublings": limits.max_scout_doublings,
        "gap_delays": GAP_DELAYS,
        "window_delays": WINDOW_DELAYS,
        "q_mid": f"{q_mid:.6g}",
        "q_first": f"{q_first:.6g}",
        "q_last": f"{q_last:.6g}",
        "q_move": q_move,
        "points": points_lines(points, thresholds, fixed, prove),
        "npoints": len(points),
    }


@dataclass
class PointResult:
    width: float = math.nan
    figures: dict = field(default_factory=dict)
    message: str = ""

    def __getitem__(self, name):
        return self.figures[name]

    @property
    def ramp_limited(self):
        return bool(self.figures.get("ramp_limited"))


def read_point(figures, point, limits):
    """The point's result from its printed figures; a figure that is missing or out of range is an error."""
    values = {}
    for figure in FIGURES:
        if figure not in figures:
            raise PulseWidthError(f"{point.name}: no {figure} line")
        values[figure] = figures[figure]
    for figure in COUNTS:
        value = values[figure]
        if not math.isfinite(value) or value != int(value) or value < 0:
            raise PulseWidthError(f"{point.name}: {figure} {value!r} is not a count")
        values[figure] = int(value)
    for figure in ("step_passing", "step_failing"):
        if values[figure] not in VERDICT_NAMES:
            raise PulseWidthError(f"{point.name}: {figure} {values[figure]!r} is not a verdict")
        values[figure] = int(values[figure])
    if values["status"] not in STATUS:
        raise PulseWidthError(f"{point.name}: no status {values['status']}")
    for figure, limit in (("steps", limits.max_steps), ("doublings", limits.max_doublings),
                          ("scout_doublings", limits.max_scout_doublings)):
        if values[figure] > limit:
            raise PulseWidthError(f"{point.name}: {values[figure]} {figure} is past the limit of {limit}")
    if values["ramp_limited"] not in (0, 1) or values["proved"] not in (0, 1):
        raise PulseWidthError(f"{point.name}: ramp_limited {values['ramp_limited']} or proved {values['proved']} "
                              "is not a flag")

    message = STATUS[values["status"]]
    if message:
        return PointResult(math.nan, values, f"{point.name}: {message}")
    width, limit = values["width"], values["limit"]
    if not limit > 0 or not width >= limit * (1 - 1e-9):
        raise PulseWidthError(f"{point.name}: width {width!r} s is below the shortest full-swing width {limit!r} s")
    if values["ramp_limited"]:
        if abs(width - limit) > limit * 1e-9:
            raise PulseWidthError(f"{point.name}: a ramp limited point reports {width!r} s, not its limit {limit!r} s")
    elif not 0 <= values["bracket"] <= limits.resolution:
        raise PulseWidthError(f"{point.name}: bracket {values['bracket']!r} s is not within the resolution but the "
                              "point reports no error")
    for figure in ("delay", "q_edge", "gap", "window", "step"):
        if not values[figure] > 0:
            raise PulseWidthError(f"{point.name}: {figure} {values[figure]!r} is not positive")
    return PointResult(width, values)


def run_table(deck, folder, points, limits, name="pulse_width"):
    """{point: PointResult} from one ngspice process, the points given in the deck's order.

    An error inside one point's part of the log is that point's error alone.
    A run that fails as a whole is an error of every point.
    """
    expected = {index: FIGURES for index in range(len(points))}
    try:
        outcome = run_points(deck, folder, expected, name=name)
    except NgspiceError as error:
        return {point: PointResult(message=str(error)) for point in points}
    results = {}
    for index, point in enumerate(points):
        figures, errors = outcome[index]
        try:
            if errors:
                raise PulseWidthError(f"{point.name}: {'; '.join(errors)}")
            results[point] = read_point(figures, point, limits)
        except PulseWidthError as error:
            results[point] = PointResult(message=str(error))
    return results


def proof_record(points, results):
    """The proven points in walk order with their verdicts, and what went wrong, if anything.

    A ramp limited point proves its width alone (pass), and the proof moves on
    to the next point, as it does past a point with an error; a point with a
    failing width proves both bracket ends (pass, fail) and ends the proof.
    """
    proven = []
    problems = []
    for point in walk_order(points):
        result = results[point]
        if result.message:
            continue
        if not result["proved"]:
            break
        entry = {"point": point.name, "ramp_limited": result.ramp_limited,
                 "passing": result["step_passing"], "failing": result["step_failing"]}
        proven.append(entry)
        wanted = (1, NOT_RUN) if result.ramp_limited else (1, 0)
        if (entry["passing"], entry["failing"]) != wanted:
            problems.append(f"{point.name}: the proof at half the step gave "
                            f"{VERDICT_NAMES[entry['passing']]} and {VERDICT_NAMES[entry['failing']]} where "
                            f"{' and '.join(VERDICT_NAMES[verdict] for verdict in wanted)} were needed")
        if not result.ramp_limited:
            break
    if not problems and not proven:
        problems.append("no point carried the step proof")
    return proven, "; ".join(problems)


def prove_table(simulate, points, limits):
    """Simulate a kind at the step divisor that its step proof accepts.

    simulate(divisor) returns {point: PointResult}. The kind starts at a
    fiftieth of the fastest edge, and where the proof fails the divisor
    doubles, at most limits.max_halvings times. After that, or when the point
    that carries the proof gives no result, every point of the kind is an
    error. Returns (results, record).
    """
    halving = 0
    attempts = []
    while True:
        divisor = DIVISOR * 2 ** halving
        results = simulate(divisor)
        proven, message = proof_record(points, results)
        attempts.append({"divisor": divisor, "proven": proven})
        if message and halving < limits.max_halvings and proven:
            halving += 1
            continue
        break
    record = {"divisor": divisor, "attempts": attempts}
    if message:
        record["error"] = message
        for point, result in results.items():
            if not result.message:
                result.message = f"{point.name}: step not proven at divisor {divisor}: {message}"
                result.width = math.nan
    return results, record


@dataclass
class PulseWidthResult:
    cell: str
    corner: str
    pins: dict = field(default_factory=dict)
    index: dict = field(default_factory=dict)
    tables: dict = field(default_factory=dict)
    ramp_limited: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    proofs: dict = field(default_factory=dict)
    details: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    refinement: dict = field(default_factory=dict)
    off_grid: dict = field(default_factory=dict)
    gate_misses: list = field(default_factory=list)
    seconds_total: float = 0.0


DETAILS = ("delay", "q_edge", "gap", "window", "step", "steps", "simulations", "doublings", "scout_doublings")


def characterise_pulse_width(cell, corner, thresholds, netlist, index, folder, load=DEFAULT_LOAD, limits=None,
                             kinds=tuple(KINDS), fixed=None, workers=3, simulate=None, progress=None):
    """Minimum pulse width of each kind at each slew of index[kind], in seconds.

    fixed, if given, is a (passing, failing) width pair that every point's
    bisection starts from. simulate, if given, stands in for ngspice:
    simulate(kind, points, divisor) returns {point: PointResult}. progress, if
    given, gets a line as each kind ends.
    """
    pins = Pins.of(cell)
    limits = limits or Limits()
    jobs = []
    for kind in kinds:
        if kind not in KINDS:
            raise PulseWidthError(f"{kind}: not one of {', '.join(KINDS)}")
        slews = [float(slew) for slew in index[kind]]
        points = walk_order([Point(kind, row, slew) for row, slew in enumerate(slews)])
        for point in points:
            pulse(kind, point.slew, thresholds)
        jobs.append((kind, slews, points))
    if simulate is None:
        netlist_ports(netlist)

    def run(job):
        kind, _, points = job

        def one(divisor):
            if simulate is not None:
                return simulate(kind, points, divisor)
            deck = render("pulse_width.sp", deck_values(cell, pins, corner, thresholds, netlist, load, kind, points,
                                                        divisor, limits, fixed=fixed))
            return run_table(deck, Path(folder) / kind, points, limits, name=f"divisor{divisor}")

        began, cpu = time.monotonic(), thread_cpu()
        results, record = prove_table(one, points, limits)
        # the unrounded figure lets the refined job add its calls up and round once
        record["cpu_unrounded_s"] = thread_cpu() - cpu
        record["cpu_s"] = round(record["cpu_unrounded_s"], 1)
        if progress is not None:
            failed = sum(1 for result in results.values() if result.message)
            progress(f"{cell.name} pulse width: {kind} done, {len(results) - failed} of {len(points)} points, "
                     f"{record['cpu_s']:.1f} s CPU")
        return kind, results, record, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        finished = list(pool.map(run, jobs))

    result = PulseWidthResult(cell.name, corner.name)
    for (kind, slews, _), (_, outcome, record, seconds) in zip(jobs, finished):
        table = np.full(len(slews), math.nan)
        limited = [False] * len(slews)
        details = {name: np.full(len(slews), math.nan) for name in DETAILS}
        for point, point_result in outcome.items():
            for name in DETAILS:
                if name in point_result.figures:
                    details[name][point.row] = point_result[name]
            if point_result.message:
                result.errors.append((kind, point.row, point_result.message))
            else:
                table[point.row] = point_result.width
                limited[point.row] = point_result.ramp_limited
        result.pins[kind] = pins.pin(kind)
        result.index[kind] = slews
        result.tables[kind] = table
        result.ramp_limited[kind] = limited
        result.proofs[kind] = record
        result.details[kind] = details
        result.seconds[kind] = seconds
    return result
