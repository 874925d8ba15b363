"""Setup and hold of a flop's data pin against its clock, found by bisection.

Every point bisects the skew (data edge minus clock edge, both at the input
threshold) between a passing and a failing end, and a transient passes when Q
ends its window within 10% of the rail of the value it must hold. The
bisection runs inside the ngspice control script with one process per table,
so the models load once for all points of a table. A second deck sweeps the
skew without any bisection logic, which lets the tests check the first.
"""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vilscale.char.cells import netlist_ports
from vilscale.spice.deck import cell_values, render
from vilscale.spice.run import NgspiceError, run_deck, run_points

DEFAULT_LOAD = 0.0093508e-12
SETTLE = 0.1
START = 50e-12
STEPS_PER_EDGE = 50
KINDS = ("setup_rising", "hold_rising")
EDGES = ("rise", "fall")
FIGURES = ("skew", "width", "steps", "simulations", "doublings", "status")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

STATUS = {
    0: "",
    1: "the passing end still fails after the last doubling",
    2: "the failing end still passes after the last doubling",
    3: "Q was not at its prepared level before the clock edge",
    4: "Q at the end of the window is not a number or the transient stopped early",
}


class ConstraintError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    kind: str
    edge: str
    row: int
    column: int
    related_slew: float
    constrained_slew: float

    @property
    def name(self):
        return f"{self.kind}.{self.edge}.{self.row}.{self.column}"

    @property
    def tag(self):
        return f"{self.row}_{self.column}"


@dataclass(frozen=True)
class FlopPins:
    clock: str
    data: str
    reset: str
    output: str

    @classmethod
    def of(cls, cell):
        if cell.flop is None or not cell.constraints:
            raise ConstraintError(f"{cell.name}: not a flop with a constraint pair")
        constraint = cell.constraints[0]
        clear = cell.flop.clear
        if not clear.startswith("!"):
            raise ConstraintError(f"{cell.name}: the deck needs an active-low clear, not {clear!r}")
        return cls(constraint.related, constraint.pin, clear[1:], next(iter(cell.outputs)))


class Stimulus:
    """Times and levels of one point's transient, shared by the bisection and the sweep."""

    def __init__(self, point, corner, thresholds):
        if point.kind not in KINDS:
            raise ConstraintError(f"{point.kind}: not one of {', '.join(KINDS)}")
        if point.edge not in EDGES:
            raise ConstraintError(f"{point.edge}: not one of {', '.join(EDGES)}")
        for slew in (point.related_slew, point.constrained_slew):
            if not slew > 0:
                raise ConstraintError(f"{point.name}: slew {slew!r} is not positive")
        self.point = point
        self.vdd = corner.vdd

        # ramps and threshold crossings
        self.clock_ramp = thresholds.ramp(point.related_slew, "rise")
        self.data_ramp = thresholds.ramp(point.constrained_slew, point.edge)
        self.clock_fraction = thresholds.input_rise / 100.0
        if point.edge == "rise":
            self.data_fraction = thresholds.input_rise / 100.0
        else:
            self.data_fraction = 1.0 - thresholds.input_fall / 100.0

        # levels in units of vdd
        self.data_after = 1 if point.edge == "rise" else 0
        self.data_before = 1 - self.data_after
        self.target = self.data_after if point.kind == "setup_rising" else self.data_before
        self.prepared = 1 - self.target

        # The earlier clock edge captures the opposite of the value Q must end
        # at, so that Q makes a transition in every passing case. Preparation
        # edges are no faster than the point's own, which keeps the step limit
        # set by the edges under test.
        self.prep_ramp = min(self.clock_ramp, self.data_ramp)
        margin = corner.tail / 8
        self.release = START
        self.capture = self.release + self.prep_ramp + margin
        self.drop = self.capture + self.prep_ramp + margin
        self.move = self.drop
        self.ready = self.drop + self.prep_ramp + margin
        self.step = self.prep_ramp / STEPS_PER_EDGE

        # Q resolves late near the boundary, so the window leaves half the
        # tail after the whole clock ramp.
        self.window = corner.tail / 2 + self.clock_ramp

        # setup passes below the boundary, hold above it
        self.direction = 1.0 if point.kind == "setup_rising" else -1.0

    @property
    def clock_lead(self):
        return self.ready + self.clock_fraction * self.clock_ramp

    @property
    def data_lead(self):
        return self.ready + self.data_fraction * self.data_ramp

    def clock_time(self, skew):
        """Clock crossing at which both the clock ramp and the data ramp start after the preparation."""
        return max(self.clock_lead, self.data_lead - skew)

    def params(self):
        return {
            "rclk": self.clock_ramp,
            "rdata": self.data_ramp,
            "rprep": self.prep_ramp,
            "cfrac": self.clock_fraction,
            "dfrac": self.data_fraction,
            "dprep": self.prepared,
            "dbefore": self.data_before,
            "dafter": self.data_after,
            "release": self.release,
            "capture": self.capture,
            "drop": self.drop,
            "move": self.move,
        }

    def passes(self, q_end):
        return abs(q_end - self.target * self.vdd) <= SETTLE * self.vdd

    def is_prepared(self, q_before):
        return abs(q_before - self.prepared * self.vdd) <= SETTLE * self.vdd

    def bracket(self, allowance):
        """(passing end, failing end), each three times the larger slew plus the allowance from the clock."""
        half = 3 * max(self.point.related_slew, self.point.constrained_slew) + allowance
        return -self.direction * half, self.direction * half


def number(value):
    return f"{value:.9e}"


def neighbour(row, column):
    if column > 0:
        return row, column - 1
    if row > 0:
        return row - 1, column
    return None


def neighbour_half_width(point, related_index, constrained_index, corner):
    """Half-width of the bracket centred on the result of the point's neighbour."""
    row, column = neighbour(point.row, point.column)
    change = (abs(related_index[point.row] - related_index[row])
              + abs(constrained_index[point.column] - constrained_index[column]))
    return 0.5 * change + 50e-12 * corner.delay_scale


def alter_lines(stimulus):
    return "".join(f"alterparam {name} = {number(value)}\n" for name, value in stimulus.params().items())


def transient_lines(stimulus, output, indent):
    """One transient at the skew held in vector `skew`.

    It leaves `verdict` at 1 for a pass, 0 for a fail, -1 for a Q that was not
    prepared and -2 for a result that cannot be judged.
    """
    vdd = stimulus.vdd
    settle = SETTLE * vdd
    lines = [
        f"let tclk = {number(stimulus.data_lead)} - skew",
        f"if tclk lt {number(stimulus.clock_lead)}",
        f"  let tclk = {number(stimulus.clock_lead)}",
        "end",
        f"let tstop = tclk + {number(stimulus.window)}",
        f"let tpre = tclk - {number(stimulus.clock_fraction * stimulus.clock_ramp)}",
        "alterparam skew = $&skew",
        "alterparam tclk = $&tclk",
        "reset",
        f"tran {number(stimulus.step)} $&tstop 0 {number(stimulus.step)}",
        "let simulations = simulations + 1",
        f"meas tran qpre find v({output}) at=$&tpre",
        f"let qend = v({output})[length(v({output})) - 1]",
        "let tend = time[length(time) - 1]",
        "let verdict = -2",
        # A nan fails every comparison, which leaves the verdict at -2.
        f"if tend ge tstop * 0.9999 and qend gt {-vdd:g} and qend lt {2 * vdd:g}",
        "  let verdict = 0",
        f"  if abs(qend - {stimulus.target * vdd:g}) le {settle:g}",
        "    let verdict = 1",
        "  end",
        f"  if abs(qpre - {stimulus.prepared * vdd:g}) gt {settle:g}",
        "    let verdict = -1",
        "  end",
        "end",
        "destroy all",
    ]
    return "".join(indent + line + "\n" for line in lines)


def point_script(index, point, stimulus, output, start, limits, centre=None):
    """Control lines of one point: find a bracket that straddles the boundary, then bisect it.

    start is the (passing end, failing end) pair and limits is (max_doublings,
    max_steps, resolution). centre, if given, is a neighbour's (row, column)
    and a half-width, and a bracket of that half-width around the neighbour's
    result replaces start when that result exists.
    """
    max_doublings, max_steps, resolution = limits
    direction = number(stimulus.direction)
    lines = [f"* {point.name}\n", f'echo "vs.point = {index}"\n', alter_lines(stimulus)]
    lines.append(f"let passing = {number(start[0])}\nlet failing = {number(start[1])}\n")
    if centre is not None:
        (row, column), half = centre
        other = f"{row}_{column}"
        lines.append(
            f"if found_{other} eq 1\n"
            f"  let passing = bound_{other} - {direction} * {number(half)}\n"
            f"  let failing = bound_{other} + {direction} * {number(half)}\n"
            "end\n"
        )

    # Phase 0 checks the passing end, phase 1 the failing end, phase 2
    # bisects and phase 3 ends the loop. The phases are handled in reverse
    # order so that a phase entered in this pass waits for the next transient.
    # An end on the wrong side moves outward by the bracket's width.
    lines.append(
        "let phase = 0\n"
        "let steps = 0\n"
        "let simulations = 0\n"
        "let doublings = 0\n"
        "let status = 0\n"
        "while phase lt 3\n"
        "  if phase eq 0\n    let skew = passing\n  end\n"
        "  if phase eq 1\n    let skew = failing\n  end\n"
        "  if phase eq 2\n    let skew = (passing + failing) / 2\n  end\n"
    )
    lines.append(transient_lines(stimulus, output, "  "))
    lines.append(
        "  let width = abs(failing - passing)\n"
        "  if verdict lt 0\n"
        "    let status = 4\n"
        "    if verdict eq -1\n      let status = 3\n    end\n"
        "    let phase = 3\n"
        "  end\n"
        "  if phase eq 2\n"
        "    if verdict eq 1\n      let passing = skew\n    else\n      let failing = skew\n    end\n"
        "    let steps = steps + 1\n"
        "  end\n"
        "  if phase eq 1\n"
        "    if verdict eq 0\n      let phase = 2\n"
        "    else\n"
        f"      if doublings ge {max_doublings}\n        let status = 2\n        let phase = 3\n"
        f"      else\n        let failing = failing + {direction} * width\n"
        "        let doublings = doublings + 1\n      end\n"
        "    end\n"
        "  end\n"
        "  if phase eq 0\n"
        "    if verdict eq 1\n      let phase = 1\n"
        "    else\n"
        f"      if doublings ge {max_doublings}\n        let status = 1\n        let phase = 3\n"
        f"      else\n        let passing = passing - {direction} * width\n"
        "        let doublings = doublings + 1\n      end\n"
        "    end\n"
        "  end\n"
        "  let width = abs(failing - passing)\n"
        "  if phase eq 2\n"
        f"    if width le {number(resolution)} or steps ge {max_steps}\n      let phase = 3\n    end\n"
        "  end\n"
        "end\n"
        "if status eq 0\n"
        f"  let bound_{point.tag} = passing\n"
        f"  let found_{point.tag} = 1\n"
        "end\n"
    )
    vectors = ("passing", "width", "steps", "simulations", "doublings", "status")
    for figure, vector in zip(FIGURES, vectors):
        lines.append(f'echo "vs.{index}.{figure} = $&{vector}"\n')
    return "".join(lines)


def script_header(points):
    """Vectors made before the first analysis live in the const plot and survive `destroy all`."""
    names = ["passing", "failing", "skew", "tclk", "tstop", "tpre", "qend", "tend", "verdict",
             "width", "phase", "steps", "simulations", "doublings", "status"]
    lines = [f"let {name} = 0\n" for name in names]
    for point in points:
        lines.append(f"let bound_{point.tag} = 0\nlet found_{point.tag} = 0\n")
    return "".join(lines)


def deck_values(cell, pins, corner, netlist, load, script):
    subckt, ports = netlist_ports(netlist)
    if subckt != cell.name:
        raise ConstraintError(f"{netlist}: holds {subckt}, not {cell.name}")
    driven = {pins.clock, pins.data, pins.reset, pins.output, *SUPPLIES} | set(cell.idle)
    if driven != set(ports):
        raise ConstraintError(f"{netlist}: ports {' '.join(ports)} do not match {' '.join(sorted(driven))}")

    idle = "\n".join(f"V{pin} {pin} 0 {{{'vdd' if level else 0}}}"
                     for pin, level in sorted(cell.idle.items()) if pin != pins.reset)
    return {
        **cell_values(cell, corner, netlist),
        "idle": idle,
        "reset": pins.reset,
        "clock": pins.clock,
        "data": pins.data,
        "ports": " ".join(ports),
        "output": pins.output,
        "load": number(load),
        "script": script,
    }


def read_point(figures, point, max_steps):
    """(skew, steps, simulations, message) from the figures of one point; message is empty for a result."""
    values = {}
    for figure in FIGURES:
        if figure not in figures:
            raise ConstraintError(f"{point.name}: no {figure} line")
        values[figure] = figures[figure]
    for figure in FIGURES[2:]:
        value = values[figure]
        if not math.isfinite(value) or value != int(value) or value < 0:
            raise ConstraintError(f"{point.name}: {figure} {value!r} is not a count")
    status = int(values["status"])
    if status not in STATUS:
        raise ConstraintError(f"{point.name}: no status {status}")
    if values["steps"] > max_steps:
        raise ConstraintError(f"{point.name}: {values['steps']:g} steps is past the limit of {max_steps}")
    if not math.isfinite(values["skew"]) or not values["width"] >= 0:
        raise ConstraintError(f"{point.name}: skew {values['skew']!r} or width {values['width']!r} is garbled")
    return values["skew"], int(values["steps"]), int(values["simulations"]), STATUS[status]


def run_table(deck, folder, points, max_steps, name="constraint"):
    """{point: (skew, steps, simulations, message)} from one ngspice process.

    An error inside one point's part of the log is that point's error alone.
    A run that fails as a whole is an error of every point.
    """
    expected = {index: FIGURES for index in range(len(points))}
    try:
        outcome = run_points(deck, folder, expected, name=name)
    except NgspiceError as error:
        return {point: (math.nan, 0, 0, str(error)) for point in points}
    results = {}
    for index, point in enumerate(points):
        figures, errors = outcome[index]
        try:
            if errors:
                raise ConstraintError(f"{point.name}: {'; '.join(errors)}")
            results[point] = read_point(figures, point, max_steps)
        except ConstraintError as error:
            results[point] = (math.nan, 0, 0, str(error))
    return results


@dataclass
class ConstraintResult:
    cell: str
    corner: str
    related_index: list
    constrained_index: list
    tables: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)
    steps: dict = field(default_factory=dict)
    simulations: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)


def table_points(kind, edge, related_index, constrained_index):
    return [Point(kind, edge, row, column, related, constrained)
            for row, related in enumerate(related_index)
            for column, constrained in enumerate(constrained_index)]


def characterise_constraints(cell, corner, thresholds, netlist, related_index, constrained_index, folder,
                             load=DEFAULT_LOAD, max_doublings=3, max_steps=24, resolution=0.1e-12,
                             allowance=None, bracket=None, kinds=KINDS, edges=EDGES, workers=2):
    """Setup and hold tables of the cell's constraint pair, in seconds and signed as Liberty wants.

    bracket, if given, is a (passing end, failing end) skew pair that every
    point starts from instead of its own bracket or its neighbour's result.
    """
    pins = FlopPins.of(cell)
    if allowance is None:
        allowance = 0.5e-9 * corner.delay_scale
    related_index = [float(value) for value in related_index]
    constrained_index = [float(value) for value in constrained_index]
    limits = (max_doublings, max_steps, resolution)

    jobs = []
    for kind in kinds:
        if kind not in cell.constraints[0].kinds:
            raise ConstraintError(f"{cell.name}: {kind} is not a constraint of {pins.data}")
        for edge in edges:
            points = table_points(kind, edge, related_index, constrained_index)
            script = [script_header(points)]
            for index, point in enumerate(points):
                stimulus = Stimulus(point, corner, thresholds)
                other = neighbour(point.row, point.column)
                if bracket is not None:
                    start, centre = bracket, None
                elif other is None:
                    start, centre = stimulus.bracket(allowance), None
                else:
                    half = neighbour_half_width(point, related_index, constrained_index, corner)
                    start, centre = stimulus.bracket(allowance), (other, half)
                script.append(point_script(index, point, stimulus, pins.output, start, limits, centre))
            deck = render("constraint.sp", deck_values(cell, pins, corner, netlist, load, "".join(script)))
            jobs.append((kind, edge, points, deck))

    def run(job):
        kind, edge, points, deck = job
        began = time.monotonic()
        outcome = run_table(deck, Path(folder) / f"{kind}_{edge}", points, max_steps)
        return kind, edge, outcome, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=workers) as pool:
        finished = list(pool.map(run, jobs))

    result = ConstraintResult(cell.name, corner.name, related_index, constrained_index)
    shape = (len(related_index), len(constrained_index))
    for kind, edge, outcome, seconds in finished:
        key = (pins.data, pins.clock, kind, edge)
        table = np.full(shape, math.nan)
        steps = np.zeros(shape, dtype=int)
        simulations = np.zeros(shape, dtype=int)
        for point, (skew, point_steps, point_simulations, message) in outcome.items():
            steps[point.row, point.column] = point_steps
            simulations[point.row, point.column] = point_simulations
            if message:
                result.errors.append((key, (point.row, point.column), message))
            else:
                table[point.row, point.column] = -skew if kind == "setup_rising" else skew
        result.tables[key] = table
        result.steps[key] = steps
        result.simulations[key] = simulations
        result.seconds[key] = seconds
    return result


def fixed_skew_lines(stimulus, skew):
    """One transient at a skew given in the script, with no bisection around it."""
    clock = stimulus.clock_time(skew)
    return (
        f"alterparam skew = {number(skew)}\n"
        f"alterparam tclk = {number(clock)}\n"
        "reset\n"
        f"tran {number(stimulus.step)} {number(clock + stimulus.window)} 0 {number(stimulus.step)}\n"
    )


def sweep_script(stimulus, output, skews):
    lines = [alter_lines(stimulus)]
    for index, skew in enumerate(skews):
        before = stimulus.clock_time(skew) - stimulus.clock_fraction * stimulus.clock_ramp
        lines.append(
            fixed_skew_lines(stimulus, skew) +
            f"meas tran qpre find v({output}) at={number(before)}\n"
            f"let qend = v({output})[length(v({output})) - 1]\n"
            "let tend = time[length(time) - 1]\n"
            f'echo "vs.{index}.q_before = $&qpre"\n'
            f'echo "vs.{index}.q_end = $&qend"\n'
            f'echo "vs.{index}.end = $&tend"\n'
            "destroy all\n"
        )
    return "".join(lines)


def sweep_point(cell, corner, thresholds, netlist, point, skews, folder, load=DEFAULT_LOAD):
    """Pass (True) or fail (False) at each skew, one plain transient each and no bisection."""
    pins = FlopPins.of(cell)
    stimulus = Stimulus(point, corner, thresholds)
    skews = [float(skew) for skew in skews]
    script = sweep_script(stimulus, pins.output, skews)
    deck = render("constraint.sp", deck_values(cell, pins, corner, netlist, load, script))
    expected = [f"{index}.{figure}" for index in range(len(skews)) for figure in ("q_before", "q_end", "end")]
    figures = run_deck(deck, folder, expected=expected, name="sweep")

    verdicts = []
    for index, skew in enumerate(skews):
        stop = stimulus.clock_time(skew) + stimulus.window
        if figures[f"{index}.end"] < stop * 0.9999:
            raise ConstraintError(f"{point.name}: the transient at skew {skew:.4e} stopped early")
        if not stimulus.is_prepared(figures[f"{index}.q_before"]):
            raise ConstraintError(f"{point.name}: {STATUS[3]} at skew {skew:.4e}")
        verdicts.append(stimulus.passes(figures[f"{index}.q_end"]))
    return verdicts


def clock_to_q(cell, corner, thresholds, netlist, point, skews, folder, load=DEFAULT_LOAD):
    """Clock-to-Q delay of the edge under test at each skew, in seconds, from plain transients.

    The delay runs from the clock's input threshold to Q's output threshold in
    the direction Q must move. A skew at which Q does not make that move is an
    error, because no delay exists there.
    """
    pins = FlopPins.of(cell)
    stimulus = Stimulus(point, corner, thresholds)
    if point.kind != "setup_rising":
        raise ConstraintError(f"{point.name}: clock-to-Q is taken on setup points, where Q moves to the new value")
    vdd = corner.vdd
    clock_level = thresholds.input_rise / 100 * vdd
    if stimulus.target:
        direction, level = "rise", thresholds.output_rise / 100 * vdd
    else:
        direction, level = "fall", thresholds.output_fall / 100 * vdd
    lines = [alter_lines(stimulus)]
    for index, skew in enumerate(skews):
        start = stimulus.clock_time(skew) - stimulus.clock_fraction * stimulus.clock_ramp
        lines.append(
            fixed_skew_lines(stimulus, skew) +
            f"meas tran delay trig v({pins.clock}) val={clock_level:g} rise=2 "
            f"targ v({pins.output}) val={level:g} {direction}=1 td={number(start)}\n"
            f'echo "vs.{index}.clock_to_q = $&delay"\n'
            "destroy all\n"
        )
    deck = render("constraint.sp", deck_values(cell, pins, corner, netlist, load, "".join(lines)))
    figures = run_deck(deck, folder, expected=[f"{index}.clock_to_q" for index in range(len(skews))],
                       name="clock_to_q")
    return [figures[f"{index}.clock_to_q"] for index in range(len(skews))]
