"""Setup, hold, recovery and removal of a flip-flop by a plain skew sweep, as a second simulation.

We sweep the skew of one constraint point on a fixed grid, first every 100 ps
over a span wide enough for any boundary of the cell, then every 10 ps and
every 1 ps inside the pass-to-fail interval of the level above. Each level is
one ngspice run of our own deck, which walks its skews by altering only the
constrained move (D, or the release of the reset), with the same fine maximum
time step at every level. A level must turn from pass to fail exactly once,
and every transient must prepare Q, reach its stop time and print all its
figures, or the point is an error. Under push-out a transient whose Q moves
also needs a clock-to-Q within 1 + f times that of the sweep's most relaxed
skew, and removal needs Q within 10% of its rail over the whole window.

The pins, their levels and the port order come from our own stimulus table
(STIMULI), and a netlist whose ports are not in that order is refused. The
corner parser, the slew conversion and the deck renderer are our own as well.
The sweep still shares with the bisection the extracted netlist, the kit's
device models (the full section here, the cut-down copy there), ngspice, the
method's runner (vilscale.spice.run, which writes the deck and its .spiceinit,
runs ngspice on one thread, scans the log for error lines and parses the
printed figures), the 20 and 80 percent slew thresholds of the kit's Liberty
header, the load on Q that the caller passes to both, and the pass rule of Q
within 10% of its rail. The runner is kept because the tests of the model
copy run every kind of deck, ours included, through it.
"""

import math
import os
import re
from dataclasses import dataclass
from importlib.resources import files
from pathlib import Path
from typing import NamedTuple

from vilscale.spice.run import NgspiceError, run_points, thread_cpu

TEMPLATE = "second_constraint.sp"
RESET_TEMPLATE = "second_recovery.sp"
KINDS = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising")
RESET_KINDS = ("recovery_rising", "removal_rising")
EARLY_KINDS = ("setup_rising", "recovery_rising")
EDGES = ("rise", "fall")
FIGURES = ("prepared", "final", "reached", "steps")
CRITERIA = ("pass_fail", "push_out")

PICO = 1e-12
PITCHES = (100, 10, 1)
MAX_STEP = 1e-12
LOAD = 9.3508e-15
MARGIN = 0.1

# A slew is the time from 20 to 80 percent of the rail at a derate of 1, so a
# straight ramp over the full swing lasts the slew over 0.6.
SLEW_SPAN = 0.6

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

# corner name and deck
MODELS = Path("sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
PLACEHOLDER = re.compile(r"@([A-Za-z_]\w*)@")
CORNER_NAME = re.compile(r"^(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d+)$")

POINT = re.compile(r"^vs\.point = (\d+)$")
CPU_LINE = re.compile(r"^Transient analysis time = (\S+)$")


class SecondError(ValueError):
    pass


class PreparationError(SecondError):
    pass


class TransientError(SecondError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    vdd: float

    @classmethod
    def parse(cls, name):
        match = CORNER_NAME.match(name)
        if not match:
            raise SecondError(f"{name}: not a corner name of the form tt_025C_1v80")
        section, minus, degrees, volts, decimals = match.groups()
        temp = -float(degrees) if minus else float(degrees)
        return cls(name, section, temp, float(f"{volts}.{decimals}"))


@dataclass(frozen=True)
class Pins:
    """Stimulus of one flip-flop, with levels as logic values."""

    cell: str
    ports: tuple
    clock: str
    clock_idle: int
    clock_active: int
    data: str
    reset: str
    reset_active: int
    reset_idle: int
    output: str

    @classmethod
    def of(cls, netlist):
        path, line, name, ports = subcircuit(netlist)
        if name not in STIMULI:
            raise SecondError(f"{path}:{line}: {name} is not in the stimulus table of the second simulation "
                              f"(known: {', '.join(sorted(STIMULI))})")
        pins = STIMULI[name]
        if ports != pins.ports:
            raise SecondError(f"{path}:{line}: port order {' '.join(ports)} of {name} differs from the "
                              f"stimulus table's {' '.join(pins.ports)}")
        return pins


# Written out from the kit's SPICE and Liberty views of each cell, never taken
# from the method's cell descriptions, so that a wrong pin or polarity there
# can't hide in both simulations. The pass rule assumes that Q follows D.
STIMULI = {
    "sky130_fd_sc_hd__dfrtp_1": Pins(
        cell="sky130_fd_sc_hd__dfrtp_1",
        ports=("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"),
        clock="CLK", clock_idle=0, clock_active=1,
        data="D",
        reset="RESET_B", reset_active=0, reset_idle=1,
        output="Q",
    ),
}


def subcircuit(netlist):
    """Path, line number, name and ports of the first .subckt of a netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise SecondError(f"netlist not found: {path}")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise SecondError(f"{path}: can't read: {error}") from None

    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        for following in lines[index + 1:]:
            if not following.startswith("+"):
                break
            words += following[1:].split()
        if len(words) < 2:
            raise SecondError(f"{path}:{index + 1}: .subckt line without a name")
        return path, index + 1, words[1], tuple(words[2:])
    raise SecondError(f"{path}: no .subckt line")


@dataclass(frozen=True)
class Layout:
    """Times and levels of one constraint point, in seconds and volts.

    For recovery and removal the data ramp is the reset's release.
    """

    kind: str
    edge: str
    vdd: float
    clock_ramp: float
    data_ramp: float
    span: int
    max_step: float
    criterion: str = "pass_fail"
    fraction: float = 0.0

    @classmethod
    def of(cls, kind, edge, corner, clock_slew, data_slew, max_step, criterion="pass_fail", fraction=0.1):
        if kind not in KINDS:
            raise SecondError(f"{kind}: not a constraint kind ({', '.join(KINDS)})")
        if edge not in EDGES or (kind in RESET_KINDS and edge != "rise"):
            raise SecondError(f"{edge}: not a data edge ({', '.join(EDGES)}; rise alone for {kind})")
        if criterion not in CRITERIA:
            raise SecondError(f"{criterion}: not a criterion ({', '.join(CRITERIA)})")
        if criterion == "push_out" and not (isinstance(fraction, float) and 0 < fraction < 1):
            raise SecondError(f"push-out fraction {fraction!r}: must lie above 0 and below 1")
        for name, slew in (("clock slew", clock_slew), ("data slew", data_slew)):
            if not (math.isfinite(slew) and slew > 0):
                raise SecondError(f"{name} {slew!r}: must be a positive number of seconds")
        if not (math.isfinite(max_step) and 0 < max_step <= MAX_STEP):
            raise SecondError(f"maximum time step {max_step!r}: must be positive and at most 1 ps")

        clock_ramp = clock_slew / SLEW_SPAN
        data_ramp = data_slew / SLEW_SPAN
        reach = (clock_ramp + data_ramp) / 2 + SPAN_MARGIN
        span = PITCHES[0] * math.ceil(round(reach / PICO, 3) / PITCHES[0])
        return cls(kind, edge, corner.vdd, clock_ramp, data_ramp, span, max_step, criterion,
                   fraction if criterion == "push_out" else 0.0)

    @property
    def on_reset(self):
        return self.kind in RESET_KINDS

    @property
    def whole(self):
        """Removal passes where Q stays at its rail, so it is judged over the whole window."""
        return self.kind == "removal_rising"

    @property
    def figures(self):
        extra = ()
        if self.whole:
            extra = ("highest", "lowest")
        elif self.criterion == "push_out":
            extra = ("crossing",)
        return FIGURES + extra

    # logic values of the constrained pin after its move, of Q at the end and of Q before the edge
    @property
    def new(self):
        return 1 if self.edge == "rise" else 0

    @property
    def target(self):
        if self.on_reset:
            return 1 if self.kind == "recovery_rising" else 0
        return self.new if self.kind == "setup_rising" else 1 - self.new

    @property
    def before(self):
        return 0 if self.on_reset else 1 - self.target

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

    def stays(self, highest, lowest):
        level = self.target * self.vdd
        return max(highest - level, level - lowest) <= MARGIN * self.vdd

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
        if self.whole:
            return Simulation(skew, self.stays(values["highest"], values["lowest"]), cpu, int(steps))
        passed = self.passes(final)
        delay = None
        if self.criterion == "push_out" and passed:
            crossing = values["crossing"]
            if not crossing > self.clock_start:
                raise TransientError(f"skew {skew} ps: Q reached its rail but no crossing after the clock edge "
                                     f"was measured ({crossing!r})")
            delay = crossing - self.clock_mid
        return Simulation(skew, passed, cpu, int(steps), delay)


@dataclass(frozen=True)
class Simulation:
    skew: int
    passed: bool
    cpu: float
    steps: int
    delay: float | None = None


class Level(NamedTuple):
    simulations: list
    cpu: float


@dataclass(frozen=True)
class Boundary:
    """Last passing and first failing skew of a point, in seconds, with every simulation behind them.

    cpu is the CPU time of the ngspice processes of every level, model loading included.
    """

    kind: str
    edge: str
    clock_slew: float
    data_slew: float
    passing: float
    failing: float
    max_step: float
    simulations: tuple
    cpu: float

    @property
    def middle(self):
        return (self.passing + self.failing) / 2

    @property
    def value(self):
        return -self.middle if self.kind in EARLY_KINDS else self.middle


def number(value):
    return f"{value:.9e}"


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SecondError("PDK_ROOT is not set")
    path = Path(root) / MODELS
    if not path.is_file():
        raise SecondError(f"device models not found: {path}")
    return path


def deck_values(pins, corner, netlist, layout, load, skews):
    vdd = layout.vdd
    starts = [number(layout.data_start(skew)) for skew in skews]
    return {
        "cell": pins.cell,
        "kind": layout.kind,
        "edge": layout.edge,
        "corner": corner.name,
        "models": models_path(),
        "section": corner.section,
        "netlist": Path(netlist).resolve(),
        "temp": corner.temp,
        "vdd": vdd,
        "ports": " ".join(pins.ports),
        "clock": pins.clock,
        "clock_idle": pins.clock_idle * vdd,
        "clock_active": pins.clock_active * vdd,
        "data": pins.data,
        "reset": pins.reset,
        "reset_active": pins.reset_active * vdd,
        "reset_idle": pins.reset_idle * vdd,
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
        **q_values(layout),
    }


def q_values(layout):
    """Q's rail at the end, the margin around it and the crossing that gives clock-to-Q, in volts."""
    vdd = layout.vdd
    return {
        "target_level": layout.target * vdd,
        "margin_level": MARGIN * vdd,
        "half": vdd / 2,
        "q_move": "rise" if layout.target else "fall",
        "crossing_wanted": 0 if layout.whole else 1,
    }


def reset_deck_values(pins, corner, netlist, layout, load, skews, pulse=False):
    """Values of the recovery and removal deck: D high, the reset asserted until its release under test.

    With pulse, the clock makes one pulse while the reset is asserted, at the
    times of the setup and hold deck's capture edge.
    """
    vdd = layout.vdd
    starts = [number(layout.data_start(skew)) for skew in skews]
    idle, active = pins.clock_idle * vdd, pins.clock_active * vdd
    times = (CAPTURE, CAPTURE + PREP_RAMP, REOPEN, REOPEN + PREP_RAMP)
    levels = (idle, active, active, idle)
    clock_pulse = "".join(f"{number(at)} {level} " for at, level in zip(times, levels)) if pulse else ""
    return {
        "cell": pins.cell,
        "kind": layout.kind,
        "corner": corner.name,
        "models": models_path(),
        "section": corner.section,
        "netlist": Path(netlist).resolve(),
        "temp": corner.temp,
        "vdd": vdd,
        "ports": " ".join(pins.ports),
        "clock": pins.clock,
        "clock_idle": pins.clock_idle * vdd,
        "clock_active": pins.clock_active * vdd,
        "data": pins.data,
        "data_level": vdd,
        "reset": pins.reset,
        "reset_active": pins.reset_active * vdd,
        "reset_swing": (pins.reset_idle - pins.reset_active) * vdd,
        "output": pins.output,
        "load": number(load),
        "clock_start": number(layout.clock_start),
        "clock_end": number(layout.clock_start + layout.clock_ramp),
        "clock_pulse": clock_pulse,
        "reset_ramp": number(layout.data_ramp),
        "first_start": starts[0],
        "starts": " ".join(starts),
        "stop": number(layout.stop),
        "max_step": number(layout.max_step),
        **q_values(layout),
    }


def render_deck(values, template=TEMPLATE):
    """The deck template with every @name@ replaced; a placeholder or a value left over is an error."""
    path = files("vilscale.decks") / template
    if not path.is_file():
        raise SecondError(f"deck template not found: {path}")
    text = path.read_text()
    names = set(PLACEHOLDER.findall(text))
    missing = sorted(names - values.keys())
    unused = sorted(values.keys() - names)
    if missing:
        raise SecondError(f"{template}: no value for {', '.join(missing)}")
    if unused:
        raise SecondError(f"{template}: no placeholder for {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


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
    expected = {index: layout.figures for index in range(len(skews))}
    began = thread_cpu()
    try:
        results = run_points(deck, folder, expected, name=name)
    except NgspiceError as error:
        raise SecondError(str(error)) from None

    log = Path(folder) / f"{name}.out"
    for index, skew in enumerate(skews):
        errors = results[index][1]
        if errors:
            raise SecondError(f"{log}: skew {skew} ps: {errors[0]}")
    cpu = transient_cpu(log.read_text(errors="replace"), len(skews))
    simulations = [layout.judge(skew, results[index][0], cpu[index]) for index, skew in enumerate(skews)]
    return Level(simulations, thread_cpu() - began)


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
    """Last passing and first failing skew (ps) and every simulation, from simulate(skews, pitch).

    Under push-out the most relaxed skew of the first level gives the
    clock-to-Q that every other passing transient is held to.
    """
    direction = 1 if layout.kind in EARLY_KINDS else -1
    count = layout.span // PITCHES[0]
    skews = [direction * PITCHES[0] * index for index in range(-count, count + 1)]
    simulations = list(simulate(skews, PITCHES[0]))
    limit = None
    if layout.criterion == "push_out" and not layout.whole:
        relaxed = simulations[0].delay
        if relaxed is None:
            raise SecondError(f"the most relaxed skew {skews[0]} ps fails, so there is no clock-to-Q to push out")
        limit = (1 + layout.fraction) * relaxed

    def verdicts(level):
        return [simulation.passed and (limit is None or simulation.delay <= limit) for simulation in level]

    failing = first_failure(skews, verdicts(simulations))
    passing, failing = skews[failing - 1], skews[failing]

    for pitch in PITCHES[1:]:
        inner = [passing + direction * pitch * index for index in range(1, abs(failing - passing) // pitch)]
        level = list(simulate(inner, pitch))
        simulations += level
        skews = [passing, *inner, failing]
        index = first_failure(skews, [True, *verdicts(level), False])
        passing, failing = skews[index - 1], skews[index]
    return passing, failing, simulations


def boundary(netlist, kind, edge, clock_slew, data_slew, folder, load=LOAD, corner="tt_025C_1v80",
             max_step=MAX_STEP, criterion="pass_fail", fraction=0.1, pulse=False):
    """Boundary of one point against the clock by a skew sweep: D for setup and hold, the reset otherwise.

    data_slew is the slew of the constrained pin, which is the reset for
    recovery and removal. pulse gives the clock one pulse while the reset is
    asserted, for recovery and removal.
    """
    pins = Pins.of(netlist)
    corner = Corner.parse(corner)
    layout = Layout.of(kind, edge, corner, clock_slew, data_slew, max_step, criterion, fraction)
    if not (math.isfinite(load) and load >= 0):
        raise SecondError(f"load {load!r}: must be a capacitance of zero or more farads")

    cpu = []

    def simulate(skews, pitch):
        if layout.on_reset:
            deck = render_deck(reset_deck_values(pins, corner, netlist, layout, load, skews, pulse),
                               RESET_TEMPLATE)
        else:
            deck = render_deck(deck_values(pins, corner, netlist, layout, load, skews))
        level = read_level(deck, folder, skews, layout, name=f"level{pitch}ps")
        cpu.append(level.cpu)
        return level.simulations

    passing, failing, simulations = sweep(layout, simulate)
    return Boundary(kind, edge, clock_slew, data_slew, passing * PICO, failing * PICO, max_step,
                    tuple(simulations), sum(cpu))
