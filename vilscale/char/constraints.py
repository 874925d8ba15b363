"""Setup, hold, recovery and removal of a flop against its clock, found by bisection.

The search lives in decks/constraint.sp: one ngspice process walks the points
of one table, and each point bisects the skew (constrained edge minus clock
edge, both at the input threshold) between a passing and a failing end. Under
pass-fail a transient passes when Q ends its window within 10% of the rail it
must reach, and under push-out its clock-to-Q must also stay within 1 + f
times the relaxed value. Where a correct capture makes no edge on Q, Q must
stay within 10% of its rail over the whole window instead. Python fills the
deck's vectors, reads the results and decides the table's step, which halves
at most twice until the step proof holds. A hold table also searches one point
with Q already at the value it must keep, and where that needs the longer hold
the whole table runs in both prior states.
"""

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from vilscale.char.cells import netlist_ports
from vilscale.spice.deck import cell_values, render
from vilscale.spice.run import NgspiceError, run_points, thread_cpu

DEFAULT_LOAD = 0.0093508e-12
KINDS = ("setup_rising", "hold_rising")
RESET_KINDS = ("recovery_rising", "removal_rising")
EDGES = ("rise", "fall")

# Only the release of the reset is constrained, so its tables have one edge.
RESET_EDGES = ("rise",)

# kinds that pass at very negative skew and are written as minus the skew
EARLY_KINDS = ("setup_rising", "recovery_rising")

CRITERION_NAMES = ("push_out", "pass_fail")
PUSHOUT_FRACTION = 0.10
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

# pass-fail criterion and stimulus
SETTLE = 0.1
START = 50e-12
GAP_DELAYS = 3
WINDOW_DELAYS = 4
HISTORY_SHIFT = 2e-9
NEIGHBOUR_FRACTION = 0.1

# scout, whose gap, window and skew allowance double while Q fails to move
SCOUT_GAP = 0.5e-9
SCOUT_WINDOW = 2e-9
SCOUT_ALLOWANCE = 0.5e-9
SCOUT_STEP = 5e-12
MAX_SCOUT_DOUBLINGS = 3

# step rule and its proof
DIVISOR = 50
MAX_HALVINGS = 2
PROOF_SHIFT = 0.2e-12

# bisection
COARSE_STEP = 5e-12
COARSE_WIDTH = 0.4e-12
WIDEN = 0.55e-12
RESOLUTION = 0.1e-12
MAX_STEPS = 24
MAX_DOUBLINGS = 3

FIGURES = ("skew", "width", "steps", "coarse_steps", "simulations", "doublings", "scout_doublings", "status",
           "clock_to_q", "q_edge", "gap", "window", "step",
           "step_passing", "step_failing", "history_passing", "history_failing",
           "states", "state", "held_skew", "held_width", "held_steps", "held_coarse_steps", "held_doublings",
           "held_step_passing", "held_step_failing", "held_history_passing", "held_history_failing")
COUNTS = ("steps", "coarse_steps", "simulations", "doublings", "scout_doublings", "status",
          "states", "state", "held_steps", "held_coarse_steps", "held_doublings")
VERDICTS = ("step_passing", "step_failing", "history_passing", "history_failing",
            "held_step_passing", "held_step_failing", "held_history_passing", "held_history_failing")
NOT_RUN = -9

# prior states of Q before the edge under test, and what each must do to pass
# under pass-fail
STATES = ("opposite", "held")
CRITERIA = {
    "opposite": f"Q within {SETTLE:.0%} of the kept rail at the end of the window",
    "held": f"Q within {SETTLE:.0%} of the kept rail over the whole window",
}


def check_criterion(criterion, fraction):
    if criterion not in CRITERION_NAMES:
        raise ConstraintError(f"criterion {criterion!r}: not one of {', '.join(CRITERION_NAMES)}")
    if criterion == "push_out" and not (isinstance(fraction, (int, float)) and 0 < fraction < 1):
        raise ConstraintError(f"push-out fraction {fraction!r}: must be a number above 0 and below 1")


def criterion_text(criterion, fraction, whole):
    """What a transient must do to pass, for a search where Q moves (whole False) or must stay (whole True)."""
    if whole:
        return CRITERIA["held"]
    if criterion == "push_out":
        return (f"push-out: {CRITERIA['opposite']}, clock-to-Q at most {1 + fraction:g} times its value "
                "at the relaxed skew")
    return CRITERIA["opposite"]
HELD = "with Q already at the value it must keep"

STATUS = {
    0: "",
    1: "the passing end still fails after the last doubling",
    2: "the failing end still passes after the last doubling",
    3: "Q was not at its prepared level before the clock edge",
    4: "Q at the end of the window is not a number or the transient stopped early",
    5: "the bracket is still wider than the resolution after the last bisection step",
    6: "Q never made its move at the relaxed skew after the last doubling of the scout window",
}
VERDICT_NAMES = {1: "pass", 0: "fail", -1: "Q not prepared", -2: "no judgement", NOT_RUN: "not run"}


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


@dataclass(frozen=True)
class Limits:
    max_doublings: int = MAX_DOUBLINGS
    max_steps: int = MAX_STEPS
    resolution: float = RESOLUTION
    coarse_step: float = COARSE_STEP
    coarse_width: float = COARSE_WIDTH
    widen: float = WIDEN
    proof_shift: float = PROOF_SHIFT
    history_shift: float = HISTORY_SHIFT
    max_halvings: int = MAX_HALVINGS
    max_scout_doublings: int = MAX_SCOUT_DOUBLINGS
    scout_gap: float = SCOUT_GAP
    scout_window: float = SCOUT_WINDOW


class Levels:
    """Levels and threshold fractions of one table, shared by all its points."""

    def __init__(self, kind, edge, corner, thresholds, criterion="pass_fail", fraction=PUSHOUT_FRACTION):
        if kind not in KINDS + RESET_KINDS:
            raise ConstraintError(f"{kind}: not one of {', '.join(KINDS + RESET_KINDS)}")
        edges = RESET_EDGES if kind in RESET_KINDS else EDGES
        if edge not in edges:
            raise ConstraintError(f"{edge}: not one of {', '.join(edges)} for {kind}")
        check_criterion(criterion, fraction)
        self.kind = kind
        self.edge = edge
        self.criterion = criterion
        self.fraction = fraction
        self.vdd = corner.vdd
        self.thresholds = thresholds
        self.clock_fraction = thresholds.input_rise / 100.0
        if edge == "rise":
            self.data_fraction = thresholds.input_rise / 100.0
        else:
            self.data_fraction = 1.0 - thresholds.input_fall / 100.0

        # levels in units of vdd; the scout's Q moves from prepared to its target,
        # and the control script sets D's prepared level to Q's before every transient
        self.on_reset = kind in RESET_KINDS
        if self.on_reset:
            self.data_before = self.data_after = 1
            self.prepared = self.data_prepared = 0
            self.target = 1 if kind == "recovery_rising" else 0
            self.scout_target = 1
        else:
            self.data_after = 1 if edge == "rise" else 0
            self.data_before = 1 - self.data_after
            self.target = self.data_after if kind == "setup_rising" else self.data_before
            self.prepared = 1 - self.target
            self.data_prepared = self.prepared
            self.scout_target = self.target

        # setup and recovery pass below the boundary, hold and removal above it
        self.direction = 1 if kind in EARLY_KINDS else -1

        # Removal passes where Q stays low through the clock edge, so its
        # scout runs at recovery's relaxed skew to see Q move.
        self.scout_sign = -1 if self.on_reset else -self.direction
        self.whole = kind == "removal_rising"

    def criterion_text(self, held=False):
        return criterion_text(self.criterion, self.fraction, self.whole or held)

    def ramps(self, point):
        for slew in (point.related_slew, point.constrained_slew):
            if not slew > 0:
                raise ConstraintError(f"{point.name}: slew {slew!r} is not positive")
        return self.thresholds.ramp(point.related_slew, "rise"), self.thresholds.ramp(point.constrained_slew, self.edge)

    def q_values(self):
        """Q's delay threshold, its first and last slew threshold, and the move's direction."""
        vdd = self.vdd
        t = self.thresholds
        if self.scout_target:
            return (t.output_rise / 100 * vdd, t.slew_lower_rise / 100 * vdd, t.slew_upper_rise / 100 * vdd,
                    "rise", (t.slew_upper_rise - t.slew_lower_rise) / 100)
        return (t.output_fall / 100 * vdd, t.slew_upper_fall / 100 * vdd, t.slew_lower_fall / 100 * vdd,
                "fall", (t.slew_upper_fall - t.slew_lower_fall) / 100)


def number(value):
    return f"{value:.9e}"


def compose(name, values):
    """A vector of the values; a trailing zero keeps one-point tables from becoming scalars, which can't be indexed.

    Each entry is set on a line of its own, because ngspice reads a list such
    as `compose v values -2e-09 -2.2e-10` as one difference.
    """
    values = [*values, 0.0]
    lines = [f"let {name} = vector({len(values)}) * 0"]
    lines += [f"let {name}[{index}] = {number(value)}" for index, value in enumerate(values)]
    return "\n".join(lines) + "\n"


def neighbour(row, column):
    if column > 0:
        return row, column - 1
    if row > 0:
        return row - 1, column
    return None


def proof_points(points):
    """The step proof runs where the slower input ramp is slowest, the history proof where the faster is fastest.

    The step of a point is set by its fastest edge, so the point whose faster
    ramp is slowest has the coarsest step. The point with the fastest ramps has
    the shortest preparation gap.
    """
    step = max(points, key=lambda point: (min(point.related_slew, point.constrained_slew),
                                          max(point.related_slew, point.constrained_slew), point.row, point.column))
    history = min(points, key=lambda point: (max(point.related_slew, point.constrained_slew),
                                             min(point.related_slew, point.constrained_slew), point.row, point.column))
    return step, history


def state_point(points):
    """The point of a hold table that is also searched with Q already at its value, or None for setup.

    It is the step proof's point, so that a table run both ways proves its
    step where both states were searched from the start.
    """
    if points[0].kind != "hold_rising":
        return None
    return proof_points(points)[0]


def worse(opposite, held):
    """The hold skew to write: the larger of the two states', the opposite state's where they are equal."""
    return held if held > opposite else opposite


def points_lines(points, levels, fixed=None, sweep=(), prove=True):
    """The deck's per-point vectors."""
    index = {(point.row, point.column): position for position, point in enumerate(points)}
    step_point, history_point = proof_points(points) if prove else (None, None)
    probe = state_point(points) if prove else None
    columns = {name: [] for name in ("rclk_all", "rdata_all", "slew_all", "neighbour_all", "change_all",
                                     "fixed_all", "fixed_passing_all", "fixed_failing_all",
                                     "prove_step_all", "prove_history_all", "prove_state_all")}
    for point in points:
        clock_ramp, data_ramp = levels.ramps(point)
        columns["rclk_all"].append(clock_ramp)
        columns["rdata_all"].append(data_ramp)
        columns["slew_all"].append(max(point.related_slew, point.constrained_slew))
        other = neighbour(point.row, point.column)
        if other is None or other not in index:
            columns["neighbour_all"].append(-1)
            columns["change_all"].append(0.0)
        else:
            near = points[index[other]]
            columns["neighbour_all"].append(index[other])
            columns["change_all"].append(abs(point.related_slew - near.related_slew)
                                         + abs(point.constrained_slew - near.constrained_slew))
        columns["fixed_all"].append(0 if fixed is None else 1)
        columns["fixed_passing_all"].append(0.0 if fixed is None else fixed[0])
        columns["fixed_failing_all"].append(0.0 if fixed is None else fixed[1])
        columns["prove_step_all"].append(1 if point == step_point else 0)
        columns["prove_history_all"].append(1 if point == history_point else 0)
        columns["prove_state_all"].append(1 if point == probe else 0)
    lines = [compose(name, values) for name, values in columns.items()]
    lines.append(compose("sweep_skews", list(sweep) or [0.0]))
    return "".join(lines)


def deck_values(cell, pins, corner, thresholds, netlist, load, levels, points, divisor, limits,
                fixed=None, sweep=(), prove=True, both=False):
    if both and levels.kind != "hold_rising":
        raise ConstraintError(f"{levels.kind}: only a hold table is searched in both prior states")
    subckt, ports = netlist_ports(netlist)
    if subckt != cell.name:
        raise ConstraintError(f"{netlist}: holds {subckt}, not {cell.name}")
    driven = {pins.clock, pins.data, pins.reset, pins.output, *SUPPLIES} | set(cell.idle)
    if driven != set(ports):
        raise ConstraintError(f"{netlist}: ports {' '.join(ports)} do not match {' '.join(sorted(driven))}")

    idle = "\n".join(f"V{pin} {pin} 0 {{{'vdd' if level else 0}}}"
                     for pin, level in sorted(cell.idle.items()) if pin != pins.reset)
    q_mid, q_first, q_last, q_move, span = levels.q_values()
    return {
        **cell_values(cell, corner, netlist),
        "kind": levels.kind,
        "constrained": pins.reset if levels.on_reset else pins.data,
        "edge": levels.edge,
        "idle": idle,
        "reset": pins.reset,
        "clock": pins.clock,
        "data": pins.data,
        "ports": " ".join(ports),
        "output": pins.output,
        "load": number(load),
        "cfrac": number(levels.clock_fraction),
        "dfrac": number(levels.data_fraction),
        "dprep": levels.data_prepared,
        "dbefore": levels.data_before,
        "dafter": levels.data_after,
        "direction": levels.direction,
        "target": levels.target,
        "prepared": levels.prepared,
        "rule": int(levels.whole),
        "on_reset": int(levels.on_reset),
        "scout_sign": levels.scout_sign,
        "scout_target": levels.scout_target,
        "pushout": number(levels.fraction if levels.criterion == "push_out" else 0.0),
        "both": int(both),
        "settle": SETTLE,
        "span": number(span),
        "start": number(START),
        "divisor": divisor,
        "coarse": number(limits.coarse_step),
        "coarse_width": number(limits.coarse_width),
        "widen": number(limits.widen),
        "resolution": number(limits.resolution),
        "max_steps": limits.max_steps,
        "max_doublings": limits.max_doublings,
        "proof_shift": number(limits.proof_shift),
        "history_shift": number(limits.history_shift),
        "scout_gap": number(limits.scout_gap),
        "scout_step": number(SCOUT_STEP),
        "scout_window": number(limits.scout_window),
        "scout_allowance": number(SCOUT_ALLOWANCE),
        "max_scout_doublings": limits.max_scout_doublings,
        "gap_delays": GAP_DELAYS,
        "window_delays": WINDOW_DELAYS,
        "neighbour_fraction": NEIGHBOUR_FRACTION,
        "q_mid": f"{q_mid:.6g}",
        "q_first": f"{q_first:.6g}",
        "q_last": f"{q_last:.6g}",
        "q_move": q_move,
        "points": points_lines(points, levels, fixed, sweep, prove),
        "nsweep": len(sweep),
        "npoints": len(points),
    }


@dataclass
class PointResult:
    skew: float = math.nan
    figures: dict = field(default_factory=dict)
    message: str = ""

    def __getitem__(self, name):
        return self.figures[name]

    @property
    def held(self):
        """The skew found with Q already at its value, or nan where that state was not searched."""
        if self.message or self.figures.get("states") != 2:
            return math.nan
        return self.figures["held_skew"]


def read_point(figures, point, limits):
    """One point's result from its printed figures; a garbled figure raises ConstraintError."""
    values = {}
    for figure in FIGURES:
        if figure not in figures:
            raise ConstraintError(f"{point.name}: no {figure} line")
        values[figure] = figures[figure]
    for figure in COUNTS:
        value = values[figure]
        if not math.isfinite(value) or value != int(value) or value < 0:
            raise ConstraintError(f"{point.name}: {figure} {value!r} is not a count")
        values[figure] = int(value)
    for figure in VERDICTS:
        if values[figure] not in VERDICT_NAMES:
            raise ConstraintError(f"{point.name}: {figure} {values[figure]!r} is not a verdict")
        values[figure] = int(values[figure])
    if values["status"] not in STATUS:
        raise ConstraintError(f"{point.name}: no status {values['status']}")
    for figure in ("steps", "coarse_steps"):
        if values[figure] > limits.max_steps:
            raise ConstraintError(f"{point.name}: {values[figure]} {figure} is past the limit of {limits.max_steps}")
    if values["scout_doublings"] > limits.max_scout_doublings:
        raise ConstraintError(f"{point.name}: {values['scout_doublings']} scout doublings is past the limit")
    for figure in ("held_steps", "held_coarse_steps"):
        if values[figure] > limits.max_steps:
            raise ConstraintError(f"{point.name}: {values[figure]} {figure} is past the limit of {limits.max_steps}")
    if values["states"] not in (1, 2) or values["state"] >= values["states"]:
        raise ConstraintError(f"{point.name}: {values['states']} states searched, the last {values['state']}, "
                              "is garbled")
    for prefix in ("", "held_"):
        skew, width = values[f"{prefix}skew"], values[f"{prefix}width"]
        if not math.isfinite(skew) or not width >= 0:
            raise ConstraintError(f"{point.name}: {prefix}skew {skew!r} or {prefix}width {width!r} is garbled")

    result = PointResult(values["skew"], values, STATUS[values["status"]])
    if result.message:
        if values["state"] == 1:
            result.message = f"{HELD}: {result.message}"
        result.skew = math.nan
        return result
    searched = ("", "held_") if values["states"] == 2 else ("",)
    for prefix in searched:
        if values[f"{prefix}width"] > limits.resolution:
            raise ConstraintError(f"{point.name}: {prefix}width {values[f'{prefix}width']:.3e} s is wider than "
                                  "the resolution but the point reports no error")
    for figure in ("clock_to_q", "q_edge", "gap", "window", "step"):
        if not values[figure] > 0:
            raise ConstraintError(f"{point.name}: {figure} {values[figure]!r} is not positive")
    return result


def proof_message(result, prefix, shift, both=False):
    """Empty when the two bracket ends kept their verdicts (pass, fail), else what happened.

    With both, the ends of the search with Q already at its value must keep
    theirs too.
    """
    states = [(prefix, "")]
    if both:
        states.append((f"held_{prefix}", f"{HELD}, "))
    messages = []
    for state, name in states:
        passing, failing = result[f"{state}_passing"], result[f"{state}_failing"]
        if (passing, failing) != (1, 0):
            messages.append(f"{name}the bracket ends {shift * 1e12:g} ps outward gave {VERDICT_NAMES[passing]} and "
                            f"{VERDICT_NAMES[failing]} where pass and fail were needed")
    return "; ".join(messages)


def verdict_pair(result, prefix, both):
    pair = {"passing": result[f"{prefix}_passing"], "failing": result[f"{prefix}_failing"]}
    if both:
        pair["held"] = {"passing": result[f"held_{prefix}_passing"], "failing": result[f"held_{prefix}_failing"]}
    return pair


def run_table(deck, folder, points, limits, name="constraint"):
    """{point: PointResult} from one ngspice process.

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
                raise ConstraintError(f"{point.name}: {'; '.join(errors)}")
            results[point] = read_point(figures, point, limits)
        except ConstraintError as error:
            results[point] = PointResult(message=str(error))
    return results


def prove_table(simulate, points, limits, criteria=None):
    """Simulate a table at the step divisor that its step proof accepts, in both prior states where needed.

    simulate(divisor, both) returns {point: PointResult}. The table starts at
    a fiftieth of the fastest edge; where the step proof fails, the divisor
    doubles, at most limits.max_halvings times, and after that the proof point
    is an error. A hold table whose state point needs the longer hold with Q
    already at its value is run again at the same divisor in both states, and
    every point takes the worse. The history proof has no second chance: a
    failure is an error of its point. criteria, if given, names the rule of
    each prior state in the record. Returns (results, divisor, proof record).
    """
    step_point, history_point = proof_points(points)
    probe = state_point(points)
    both = False
    halving = 0
    attempts = []
    while True:
        divisor = DIVISOR * 2 ** halving
        results = simulate(divisor, both)
        proof = results[step_point]
        if proof.message:
            break
        attempts.append({"divisor": divisor, **verdict_pair(proof, "step", both)})
        message = proof_message(proof, "step", limits.proof_shift, both)
        if message and halving < limits.max_halvings:
            halving += 1
            continue
        if message:
            proof.message = (f"{step_point.name}: step not proven after {limits.max_halvings} halvings "
                             f"(divisor {divisor}): {message}")
            proof.skew = math.nan
            break
        if probe is not None and not both and results[probe].held > results[probe].skew:
            both = True
            continue
        break

    record = {"divisor": divisor, "step_point": step_point.name, "step_attempts": attempts,
              "history_point": history_point.name}
    if probe is not None:
        record["state"] = state_record(results, probe, both, criteria)
    if both:
        for point, result in results.items():
            if result.message:
                continue
            if result["states"] != 2:
                result.message = f"{point.name}: the table runs in both prior states, but this point searched one"
                result.skew = math.nan
            else:
                result.skew = worse(result.skew, result.held)

    history = results[history_point]
    if not history.message:
        record["history"] = verdict_pair(history, "history", both)
        message = proof_message(history, "history", limits.proof_shift, both)
        if message:
            history.message = f"{history_point.name}: preparation 2 ns earlier: {message}"
            history.skew = math.nan
    return results, divisor, record


def state_record(results, probe, both, criteria=None):
    """Both states' values at the state point, with the criterion of each.

    A state point without both values leaves the table's prior state
    unproven, so every point of the table is then an error.
    """
    result = results[probe]
    record = {"point": probe.name, "both_ways": both}
    if result.message or result["states"] != 2:
        message = result.message or "Q already at its value was not searched"
        record["error"] = message
        for point, other in results.items():
            if not other.message:
                other.message = f"{probe.name}: prior state unproven: {message}"
                other.skew = math.nan
        return record
    for state, skew in zip(STATES, (result.skew, result.held)):
        record[state] = {"value_ps": round(skew * 1e12, 3), "criterion": (criteria or CRITERIA)[state]}
    return record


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
    proofs: dict = field(default_factory=dict)
    details: dict = field(default_factory=dict)


def table_points(kind, edge, related_index, constrained_index):
    return [Point(kind, edge, row, column, related, constrained)
            for row, related in enumerate(related_index)
            for column, constrained in enumerate(constrained_index)]


DETAILS = ("clock_to_q", "q_edge", "gap", "window", "step", "steps", "coarse_steps", "simulations", "scout_doublings",
           "held_steps", "held_coarse_steps")


def characterise_constraints(cell, corner, thresholds, netlist, related_index, constrained_index, folder,
                             load=DEFAULT_LOAD, limits=None, bracket=None, kinds=KINDS, edges=None, workers=2,
                             simulate=None, progress=None, pin=None, criterion="pass_fail",
                             fraction=PUSHOUT_FRACTION):
    """Constraint tables of one constrained pin of the cell, in seconds and signed as Liberty wants.

    pin is the constrained pin (default the data pin); for the reset pin,
    kinds must be recovery and removal, whose tables have the rising edge
    only. edges defaults to the edges the pin's kinds allow. criterion is
    "pass_fail" or "push_out", with fraction f of the latter. bracket, if
    given, is a (passing end, failing end) skew pair that every point starts
    from instead of its own bracket or its neighbour's result. simulate, if
    given, stands in for ngspice: simulate(kind, edge, points, divisor, both)
    returns {point: PointResult}. progress, if given, gets a line as each
    table ends.
    """
    pins = FlopPins.of(cell)
    limits = limits or Limits()
    check_criterion(criterion, fraction)
    pin = pin or pins.data
    pairs = [constraint for constraint in cell.constraints if constraint.pin == pin]
    if not pairs or pairs[0].related != pins.clock:
        raise ConstraintError(f"{cell.name}: no constraint of {pin} against {pins.clock}")
    if pin not in (pins.data, pins.reset):
        raise ConstraintError(f"{cell.name}: the deck drives {pins.data} or {pins.reset} as the constrained pin, "
                              f"not {pin}")
    related_index = [float(value) for value in related_index]
    constrained_index = [float(value) for value in constrained_index]

    jobs = []
    for kind in kinds:
        if kind not in pairs[0].kinds:
            raise ConstraintError(f"{cell.name}: {kind} is not a constraint of {pin}")
        if (kind in RESET_KINDS) != (pin == pins.reset):
            raise ConstraintError(f"{cell.name}: {kind} is not searched on {pin} by the deck")
        for edge in edges or (RESET_EDGES if kind in RESET_KINDS else EDGES):
            levels = Levels(kind, edge, corner, thresholds, criterion, fraction)
            points = table_points(kind, edge, related_index, constrained_index)
            for point in points:
                levels.ramps(point)
            jobs.append((kind, edge, levels, points))
    if simulate is None:
        netlist_ports(netlist)

    def run(job):
        kind, edge, levels, points = job

        def one(divisor, both):
            if simulate is not None:
                return simulate(kind, edge, points, divisor, both)
            table_folder = Path(folder) / f"{kind}_{edge}"
            deck = render("constraint.sp", deck_values(cell, pins, corner, thresholds, netlist, load, levels,
                                                       points, divisor, limits, fixed=bracket, both=both))
            name = f"divisor{divisor}_both" if both else f"divisor{divisor}"
            return run_table(deck, table_folder, points, limits, name=name)

        began, cpu = time.monotonic(), thread_cpu()
        criteria = {"opposite": levels.criterion_text(), "held": levels.criterion_text(held=True)}
        results, _, record = prove_table(one, points, limits, criteria)
        record["cpu_s"] = round(thread_cpu() - cpu, 1)
        record["criterion"] = levels.criterion
        if levels.criterion == "push_out":
            record["pushout_fraction"] = levels.fraction
        record["rule"] = levels.criterion_text()
        if progress is not None:
            failed = sum(1 for result in results.values() if result.message)
            progress(f"{cell.name} constraints: {kind} {edge} table done, {len(results) - failed} of {len(points)} "
                     f"points, {record['cpu_s']:.1f} s CPU")
        return kind, edge, results, record, time.monotonic() - began

    with ThreadPoolExecutor(max_workers=workers) as pool:
        finished = list(pool.map(run, jobs))

    result = ConstraintResult(cell.name, corner.name, related_index, constrained_index)
    shape = (len(related_index), len(constrained_index))
    for kind, edge, outcome, record, seconds in finished:
        key = (pin, pins.clock, kind, edge)
        table = np.full(shape, math.nan)
        steps = np.zeros(shape, dtype=int)
        simulations = np.zeros(shape, dtype=int)
        details = {name: np.full(shape, math.nan) for name in DETAILS}
        for point, point_result in outcome.items():
            where = (point.row, point.column)
            for name in DETAILS:
                if name in point_result.figures:
                    details[name][where] = point_result[name]
            if point_result.figures:
                steps[where] = (point_result["steps"] + point_result["coarse_steps"]
                                + point_result["held_steps"] + point_result["held_coarse_steps"])
                simulations[where] = point_result["simulations"]
            if point_result.message:
                result.errors.append((key, where, point_result.message))
            else:
                skew = point_result.skew
                table[where] = -skew if kind in EARLY_KINDS else skew
        result.tables[key] = table
        result.steps[key] = steps
        result.simulations[key] = simulations
        result.seconds[key] = seconds
        result.proofs[key] = record
        result.details[key] = details
    return result


def sweep_verdicts(cell, corner, thresholds, netlist, point, skews, folder, load=DEFAULT_LOAD, limits=None,
                   criterion="pass_fail", fraction=PUSHOUT_FRACTION):
    """(verdict, clock-to-Q) at each skew from plain transients after the point's scout, in seconds.

    The verdict is 1 for pass and 0 for fail under the given criterion;
    clock-to-Q is -1 where the transient did not pass. Any other verdict, or a
    scout that failed, is an error.
    """
    pins = FlopPins.of(cell)
    limits = limits or Limits()
    levels = Levels(point.kind, point.edge, corner, thresholds, criterion, fraction)
    skews = [float(skew) for skew in skews]
    if not skews:
        raise ConstraintError(f"{point.name}: no skew to sweep")
    deck = render("constraint.sp", deck_values(cell, pins, corner, thresholds, netlist, load, levels, [point],
                                               DIVISOR, limits, sweep=skews, prove=False))
    names = [f"{figure}_{index}" for index in range(len(skews)) for figure in ("verdict", "clock_to_q")]
    outcome = run_points(deck, folder, {0: (*FIGURES, *names)}, name="sweep")
    figures, errors = outcome[0]
    if errors:
        raise ConstraintError(f"{point.name}: {'; '.join(errors)}")
    status = int(figures["status"])
    if status:
        raise ConstraintError(f"{point.name}: {STATUS.get(status, status)}")
    verdicts = []
    for index, skew in enumerate(skews):
        verdict = figures[f"verdict_{index}"]
        if verdict not in (0, 1):
            raise ConstraintError(f"{point.name}: at skew {skew:.4e} s the transient gave "
                                  f"{VERDICT_NAMES.get(verdict, verdict)}")
        verdicts.append((int(verdict), figures[f"clock_to_q_{index}"]))
    return verdicts


def clock_to_q(cell, corner, thresholds, netlist, point, skews, folder, load=DEFAULT_LOAD, limits=None):
    """Clock-to-Q delay of the edge under test at each skew, in seconds, from plain transients.

    The delay runs from the clock's input threshold to Q's output threshold in
    the direction Q must move. A skew at which Q does not make that move is an
    error, because no delay exists there.
    """
    if point.kind != "setup_rising":
        raise ConstraintError(f"{point.name}: clock-to-Q is taken on setup points, where Q moves to the new value")
    delays = []
    for skew, (verdict, delay) in zip(skews, sweep_verdicts(cell, corner, thresholds, netlist, point, skews, folder,
                                                            load, limits)):
        if verdict != 1:
            raise ConstraintError(f"{point.name}: at skew {skew:.4e} s Q gave {VERDICT_NAMES[verdict]}, "
                                  "so no clock-to-Q delay exists")
        delays.append(delay)
    return delays
