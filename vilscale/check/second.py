"""Setup and hold of a flip-flop by a plain skew sweep, as a second simulation.

We sweep the skew of one constraint point on a fixed grid, first every 100 ps
over a span wide enough for any boundary of the cell, then every 10 ps and
every 1 ps inside the pass-to-fail interval of the level above. Each level is
one ngspice run of our own deck, which walks its skews by altering only the
data move, with the same fine maximum time step at every level. A level must
turn from pass to fail exactly once, and every transient must prepare Q, reach
its stop time and print all its figures, or the point is an error.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from vilscale.char.cells import CellError, cell, netlist_ports
from vilscale.char.corner import Corner, CornerError, Thresholds
from vilscale.spice.deck import DeckError, render
from vilscale.spice.models import kit_models
from vilscale.spice.run import NgspiceError, run_points

TEMPLATE = "second_constraint.sp"
KINDS = ("setup_rising", "hold_rising")
EDGES = ("rise", "fall")
RAILS = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
FIGURES = ("prepared", "final", "reached", "steps")

PICO = 1e-12
PITCHES = (100, 10, 1)
MAX_STEP = 1e-12
LOAD = 9.3508e-15
MARGIN = 0.1

# preparation times, set for the nominal supply
PREP_RAMP = 50e-12
RELEASE = 0.2e-9
CAPTURE = 0.8e-9
REOPEN = 1.4e-9
SETTLE = 1.8e-9

# edge under test
QUIET = 5e-9
CLEARANCE = 0.5e-9
SPAN_MARGIN = 0.5e-9
WINDOW = 3e-9

POINT = re.compile(r"^vs\.point = (\d+)$")
CPU_LINE = re.compile(r"^Transient analysis time = (\S+)$")


class SecondError(ValueError):
    pass


class PreparationError(SecondError):
    pass


class TransientError(SecondError):
    pass


@dataclass(frozen=True)
class Pins:
    cell: str
    ports: tuple
    clock: str
    data: str
    clear: str
    output: str

    @classmethod
    def of(cls, netlist):
        try:
            name, ports = netlist_ports(netlist)
            description = cell(name)
        except CellError as error:
            raise SecondError(str(error)) from None

        flop = description.flop
        if flop is None or not description.constraints:
            raise SecondError(f"{name}: not a flip-flop with a constraint pair")
        if not flop.clear.startswith("!"):
            raise SecondError(f"{name}: no active-low clear to prepare Q with")
        outputs = [pin for pin, function in description.outputs.items() if function == "IQ"]
        if len(outputs) != 1:
            raise SecondError(f"{name}: expected one output that follows the flop, found {outputs}")

        pins = cls(name, tuple(ports), flop.clocked_on, description.constraints[0].pin, flop.clear[1:], outputs[0])
        known = {*description.inputs, *description.outputs, *RAILS}
        unknown = [port for port in ports if port not in known]
        absent = [pin for pin in (pins.clock, pins.data, pins.clear, pins.output) if pin not in ports]
        if unknown or absent:
            raise SecondError(f"{netlist}: ports {ports} do not match {name} (unknown {unknown}, absent {absent})")
        return pins


@dataclass(frozen=True)
class Layout:
    """Times and levels of one constraint point, in seconds and volts."""

    kind: str
    edge: str
    vdd: float
    clock_ramp: float
    data_ramp: float
    span: int
    max_step: float

    @classmethod
    def of(cls, kind, edge, corner, clock_slew, data_slew, max_step):
        if kind not in KINDS:
            raise SecondError(f"{kind}: not a constraint kind ({', '.join(KINDS)})")
        if edge not in EDGES:
            raise SecondError(f"{edge}: not a data edge ({', '.join(EDGES)})")
        for name, slew in (("clock slew", clock_slew), ("data slew", data_slew)):
            if not (math.isfinite(slew) and slew > 0):
                raise SecondError(f"{name} {slew!r}: must be a positive number of seconds")
        if not (math.isfinite(max_step) and 0 < max_step <= MAX_STEP):
            raise SecondError(f"maximum time step {max_step!r}: must be positive and at most 1 ps")

        thresholds = Thresholds()
        clock_ramp = thresholds.ramp(clock_slew, "rise")
        data_ramp = thresholds.ramp(data_slew, edge)
        reach = (clock_ramp + data_ramp) / 2 + SPAN_MARGIN
        span = PITCHES[0] * math.ceil(round(reach / PICO, 3) / PITCHES[0])
        return cls(kind, edge, corner.vdd, clock_ramp, data_ramp, span, max_step)

    # logic values of D after its move, of Q at the end and of Q before the edge
    @property
    def new(self):
        return 1 if self.edge == "rise" else 0

    @property
    def target(self):
        return self.new if self.kind == "setup_rising" else 1 - self.new

    @property
    def before(self):
        return 1 - self.target

    @property
    def preparation_end(self):
        return SETTLE + PREP_RAMP

    # edge under test
    @property
    def clock_start(self):
        quiet = self.preparation_end + QUIET
        clear = self.preparation_end + CLEARANCE + self.span * PICO + self.data_ramp / 2 - self.clock_ramp / 2
        return max(quiet, clear)

    @property
    def clock_mid(self):
        return self.clock_start + self.clock_ramp / 2

    @property
    def stop(self):
        return self.clock_start + self.clock_ramp + WINDOW

    def data_start(self, skew):
        return self.clock_mid + skew * PICO - self.data_ramp / 2

    def passes(self, final):
        return abs(final - self.target * self.vdd) <= MARGIN * self.vdd

    def judge(self, skew, values, cpu):
        prepared, final, reached, steps = (values[name] for name in FIGURES)
        if steps != int(steps) or steps < self.stop / self.max_step:
            raise TransientError(f"skew {skew} ps: {steps} time points, fewer than "
                                 f"{self.stop:.4e} s at a maximum step of {self.max_step:.2e} s")
        if abs(reached - self.stop) > self.max_step / 2:
            raise TransientError(f"skew {skew} ps: transient stopped at {reached:.6e} s, not {self.stop:.6e} s")
        if abs(prepared - self.before * self.vdd) > MARGIN * self.vdd:
            raise PreparationError(f"skew {skew} ps: Q is {prepared:.4g} V before the clock edge, "
                                   f"not within {MARGIN:.0%} of {self.before * self.vdd:g} V")
        return Simulation(skew, self.passes(final), cpu, int(steps))


@dataclass(frozen=True)
class Simulation:
    skew: int
    passed: bool
    cpu: float
    steps: int


@dataclass(frozen=True)
class Boundary:
    """Last passing and first failing skew of a point, in seconds, with every simulation behind them."""

    kind: str
    edge: str
    clock_slew: float
    data_slew: float
    passing: float
    failing: float
    max_step: float
    simulations: tuple

    @property
    def middle(self):
        return (self.passing + self.failing) / 2

    @property
    def value(self):
        return -self.middle if self.kind == "setup_rising" else self.middle

    @property
    def cpu(self):
        return sum(simulation.cpu for simulation in self.simulations)


def number(value):
    return f"{value:.9e}"


def deck_values(pins, corner, netlist, layout, load, skews):
    vdd = layout.vdd
    starts = [number(layout.data_start(skew)) for skew in skews]
    return {
        "cell": pins.cell,
        "kind": layout.kind,
        "edge": layout.edge,
        "corner": corner.name,
        # the kit's full section, so the second simulation shares no model copy with the method
        "models": kit_models(),
        "section": corner.section,
        "netlist": Path(netlist).resolve(),
        "temp": corner.temp,
        "vdd": vdd,
        "ports": " ".join(pins.ports),
        "clock": pins.clock,
        "data": pins.data,
        "clear": pins.clear,
        "output": pins.output,
        "load": number(load),
        "release": number(RELEASE),
        "released": number(RELEASE + PREP_RAMP),
        "capture": number(CAPTURE),
        "captured": number(CAPTURE + PREP_RAMP),
        "reopen": number(REOPEN),
        "reopened": number(REOPEN + PREP_RAMP),
        "clock_start": number(layout.clock_start),
        "clock_end": number(layout.clock_start + layout.clock_ramp),
        "settle": number(SETTLE),
        "settled": number(layout.preparation_end),
        "captured_level": layout.before * vdd,
        "old_level": (1 - layout.new) * vdd,
        "swing": (2 * layout.new - 1) * vdd,
        "data_ramp": number(layout.data_ramp),
        "first_start": starts[0],
        "starts": " ".join(starts),
        "stop": number(layout.stop),
        "max_step": number(layout.max_step),
    }


def transient_cpu(text, count):
    """CPU seconds of each transient, from the running totals that `rusage trantime` prints."""
    totals = {}
    current = None
    for line in text.splitlines():
        stripped = line.strip()
        match = POINT.match(stripped)
        if match:
            current = int(match.group(1))
            continue
        match = CPU_LINE.match(stripped)
        if match:
            if current is None or current in totals:
                raise SecondError(f"transient CPU line out of place: {stripped!r}")
            try:
                totals[current] = float(match.group(1))
            except ValueError:
                raise SecondError(f"point {current}: unparsed CPU line: {stripped!r}") from None
        elif stripped.startswith("Transient analysis time"):
            raise SecondError(f"point {current}: unparsed CPU line: {stripped!r}")

    missing = [point for point in range(count) if point not in totals]
    if missing:
        raise SecondError(f"no transient CPU line for point(s) {missing}")
    cpu = []
    previous = 0.0
    for point in range(count):
        if not (math.isfinite(totals[point]) and totals[point] >= previous):
            raise SecondError(f"point {point}: transient CPU total {totals[point]!r} after {previous!r}")
        cpu.append(totals[point] - previous)
        previous = totals[point]
    return cpu


def read_level(deck, folder, skews, layout, name):
    """Run one level's deck and judge each of its skews (ps) in order."""
    expected = {index: FIGURES for index in range(len(skews))}
    try:
        results = run_points(deck, folder, expected, name=name)
    except NgspiceError as error:
        raise SecondError(str(error)) from None

    log = Path(folder) / f"{name}.out"
    cpu = transient_cpu(log.read_text(errors="replace"), len(skews))
    simulations = []
    for index, skew in enumerate(skews):
        values, errors = results[index]
        if errors:
            raise SecondError(f"{log}: skew {skew} ps: {errors[0]}")
        simulations.append(layout.judge(skew, values, cpu[index]))
    return simulations


def first_failure(skews, verdicts):
    """Index of the first failing skew of a level ordered from its passing end."""
    if not verdicts[0]:
        raise SecondError(f"the passing end {skews[0]} ps fails")
    if verdicts[-1]:
        raise SecondError(f"the failing end {skews[-1]} ps passes")
    turns = [index for index in range(1, len(verdicts)) if verdicts[index] != verdicts[index - 1]]
    if len(turns) != 1:
        shown = ", ".join(f"{skews[index - 1]}/{skews[index]} ps" for index in turns)
        raise SecondError(f"{len(turns)} turns between pass and fail ({shown}), exactly one is allowed")
    return turns[0]


def sweep(layout, simulate):
    """Last passing and first failing skew (ps) and every simulation, from simulate(skews, pitch)."""
    direction = 1 if layout.kind == "setup_rising" else -1
    count = layout.span // PITCHES[0]
    skews = [direction * PITCHES[0] * index for index in range(-count, count + 1)]
    simulations = list(simulate(skews, PITCHES[0]))
    failing = first_failure(skews, [simulation.passed for simulation in simulations])
    passing, failing = skews[failing - 1], skews[failing]

    for pitch in PITCHES[1:]:
        inner = [passing + direction * pitch * index for index in range(1, abs(failing - passing) // pitch)]
        level = list(simulate(inner, pitch))
        simulations += level
        skews = [passing, *inner, failing]
        index = first_failure(skews, [True, *(simulation.passed for simulation in level), False])
        passing, failing = skews[index - 1], skews[index]
    return passing, failing, simulations


def boundary(netlist, kind, edge, clock_slew, data_slew, folder, load=LOAD, corner="tt_025C_1v80",
             max_step=MAX_STEP):
    """Boundary of one setup_rising or hold_rising point of D against CLK, found by a skew sweep."""
    pins = Pins.of(netlist)
    try:
        corner = Corner.parse(corner)
    except CornerError as error:
        raise SecondError(str(error)) from None
    layout = Layout.of(kind, edge, corner, clock_slew, data_slew, max_step)
    if not (math.isfinite(load) and load >= 0):
        raise SecondError(f"load {load!r}: must be a capacitance of zero or more farads")

    def simulate(skews, pitch):
        try:
            deck = render(TEMPLATE, deck_values(pins, corner, netlist, layout, load, skews))
        except DeckError as error:
            raise SecondError(str(error)) from None
        return read_level(deck, folder, skews, layout, name=f"level{pitch}ps")

    passing, failing, simulations = sweep(layout, simulate)
    return Boundary(kind, edge, clock_slew, data_slew, passing * PICO, failing * PICO, max_step, tuple(simulations))
