"""The short timed path, timed in OpenSTA and simulated in ngspice.

The path's structural Verilog is read once and gives both the SPEF that
OpenSTA reads (one lumped capacitance on every net) and the ngspice netlist of
extracted cells with the same capacitances. OpenSTA reports data arrival at the
capture D pin and the setup and hold slacks, and writes SDF that a second
session reads back. The deck finds the same figures by bisection on the
capture clock edge, and every figure must agree with OpenSTA's within 10%.
"""

import json
import math
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vilscale import __version__
from vilscale.char.cells import netlist_ports
from vilscale.char.corner import Corner, Thresholds
from vilscale.files import check_folder, read_text, write_text
from vilscale.liberty.header import KitHeader
from vilscale.liberty.parser import parse_file
from vilscale.liberty.tree import LibertyError
from vilscale.spice.deck import models_path, render
from vilscale.spice.models import ModelError, check_netlist
from vilscale.spice.run import NgspiceError, run_deck

NET_CAPACITANCE = 5e-15
PERIOD = 2e-9
SLEW = 0.1e-9
TOLERANCE = 0.10
SETTLE = 0.1
DEFAULT_PUSHOUT = 0.10
RESOLUTION = 0.1e-12
MAX_STEPS = 24
DIVISOR = 50
WINDOW_DELAYS = 4

# roles in designs/path_short.v
CLOCK = "clk"
LAUNCH = "launch"
CAPTURE = "capture"
DATA_PORT = "d"
RESET_PORT = "reset_b"
SIDE_LEVELS = {"a2": 1, "b1": 0}
SUPPLIES = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
CRITERIA = ("pass_fail", "push_out")

SECTIONS = ("max rise", "min rise", "max fall", "min fall", "written")
SDF_SECTIONS = ("sdf",)
SECTION = re.compile(r"^== vilscale section (.+)$")
PROBLEM = re.compile(r"^\s*(Warning|Error)\b", re.IGNORECASE)

TESTS = (("setup", "rise"), ("hold", "rise"), ("setup", "fall"), ("hold", "fall"))
STATUS = {
    0: "",
    1: "the capture flop fails at the relaxed end",
    2: "the capture flop still passes at the failing end",
    3: "the capture flop's Q was not at its prepared level before the edge under test",
    4: "Q at the end of the window is not a number or the transient stopped early",
    5: "the bracket is still wider than the resolution after the last bisection step",
}
FIGURES = ("status", "arrival", "boundary", "width", "steps", "simulations", "clock_to_q", "q_edge", "step",
           "window")


class PathError(Exception):
    pass


# structural Verilog

@dataclass
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass
class Design:
    name: str
    ports: dict
    nets: list
    instances: list
    path: str = ""

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise PathError(f"{self.path}: no instance {name}")

    def cells(self):
        return sorted({instance.cell for instance in self.instances})


STATEMENT = re.compile(r"\s*endmodule\b|[^;]*;", re.DOTALL)
IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\(([^)]*)\)$", re.DOTALL)
DECLARATION = re.compile(rf"^(input|output|wire)\s+({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$", re.DOTALL)
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})\s*\)$")


def read_verilog(path):
    """One flat module of cell instances with named connections; anything else is an error with its line."""
    text = read_text(path)
    stripped = re.sub(r"//[^\n]*", "", text)
    design = None
    position = 0
    ended = False
    while position < len(stripped):
        rest = stripped[position:]
        if not rest.strip():
            break
        match = STATEMENT.match(rest)
        line = stripped.count("\n", 0, position + len(rest) - len(rest.lstrip())) + 1
        if match is None or ended:
            raise PathError(f"{path}:{line}: unparsed text after the last statement")
        statement = " ".join(match.group(0).rstrip(";").split())
        position += match.end()
        if statement == "endmodule":
            ended = True
            continue
        if design is None:
            head = MODULE.match(statement)
            if head is None:
                raise PathError(f"{path}:{line}: expected a module header, found {statement[:40]!r}")
            names = [name.strip() for name in head.group(2).split(",") if name.strip()]
            design = Design(head.group(1), {name: None for name in names}, [], [], str(path))
            continue
        declaration = DECLARATION.match(statement)
        if declaration:
            kind = declaration.group(1)
            for name in (name.strip() for name in declaration.group(2).split(",")):
                if kind == "wire":
                    design.nets.append(name)
                elif name not in design.ports:
                    raise PathError(f"{path}:{line}: {kind} {name} is not a port of {design.name}")
                else:
                    design.ports[name] = kind
            continue
        instance = INSTANCE.match(statement)
        if instance is None:
            raise PathError(f"{path}:{line}: unparsed statement {statement[:40]!r}")
        pins = {}
        for part in (part.strip() for part in instance.group(3).split(",")):
            connection = CONNECTION.match(part)
            if connection is None:
                raise PathError(f"{path}:{line}: unparsed connection {part!r}")
            pins[connection.group(1)] = connection.group(2)
        design.instances.append(Instance(instance.group(2), instance.group(1), pins))
    if design is None or not ended:
        raise PathError(f"{path}: no complete module")

    undeclared = [name for name, kind in design.ports.items() if kind is None]
    if undeclared:
        raise PathError(f"{path}: port {undeclared[0]} has no direction")
    known = set(design.nets) | set(design.ports)
    for instance in design.instances:
        for pin, net in instance.pins.items():
            if net not in known:
                raise PathError(f"{path}: {instance.name}/{pin} connects to undeclared net {net}")
    return design


def all_nets(design):
    return list(design.ports) + design.nets


# cells from the Liberty library

@dataclass(frozen=True)
class Pin:
    direction: str
    capacitance: float


def pin_directions(library_path, cells):
    """{cell: {pin: Pin}} for the design's cells, read from the library, capacitance in farads."""
    try:
        library = parse_file(library_path, cells=set(cells))
        units = KitHeader.from_library(library, str(library_path)).units
    except LibertyError as error:
        raise PathError(str(error)) from None
    directions = {}
    for group in library.findall("cell"):
        pins = {}
        for pin in group.findall("pin"):
            direction = pin.attr("direction")
            if direction not in ("input", "output"):
                raise PathError(f"{library_path}: {group.args[0]}/{pin.args[0]} has direction {direction!r}")
            capacitance = 0.0
            if direction == "input":
                try:
                    capacitance = pin.number("capacitance")
                except LibertyError as error:
                    raise PathError(str(error)) from None
                if capacitance is None or not capacitance >= 0:
                    raise PathError(f"{library_path}: {group.args[0]}/{pin.args[0]} has no capacitance")
            pins[pin.args[0]] = Pin(direction, capacitance * units.capacitance)
        directions[group.args[0]] = pins
    missing = [cell for cell in cells if cell not in directions]
    if missing:
        raise PathError(f"{library_path}: no cell {missing[0]}")
    return directions


def connections(design, directions):
    """{net: (driver, loads)}, each an ('port'|'pin', name, instance or None, cell or None) tuple."""
    nets = {net: [None, []] for net in all_nets(design)}
    for port, kind in design.ports.items():
        if kind == "input":
            nets[port][0] = ("port", port, None, None)
        else:
            nets[port][1].append(("port", port, None, None))
    for instance in design.instances:
        pins = directions[instance.cell]
        for pin, net in instance.pins.items():
            if pin not in pins:
                raise PathError(f"{design.path}: {instance.cell} has no pin {pin}")
            end = ("pin", pin, instance.name, instance.cell)
            if pins[pin].direction == "output":
                if nets[net][0] is not None:
                    raise PathError(f"{design.path}: net {net} has two drivers")
                nets[net][0] = end
            else:
                nets[net][1].append(end)
        unconnected = sorted(set(pins) - set(instance.pins))
        if unconnected:
            raise PathError(f"{design.path}: {instance.name}/{unconnected[0]} is not connected")
    for net, (driver, _) in nets.items():
        if driver is None:
            raise PathError(f"{design.path}: net {net} has no driver")
    return {net: (driver, loads) for net, (driver, loads) in nets.items()}


# SPEF

def spef_name(end):
    kind, pin, instance, _ = end
    return pin if kind == "port" else f"{instance}:{pin}"


def spef_text(design, directions, capacitance=NET_CAPACITANCE):
    """SPEF with the capacitance on every net, lumped on its driver pin.

    The OpenSTA on this machine takes a net's SPEF capacitance as already
    holding the pin capacitances of its loads, whether or not -pin_cap_included
    is given, and keeps only what is left above them as wire. So every net gets
    the fixed value plus its loads' pin capacitances from the library, and
    tcl/path.tcl reads the file with -pin_cap_included.
    """
    lines = [
        '*SPEF "IEEE 1481-1998"',
        f'*DESIGN "{design.name}"',
        '*DATE ""',
        '*VENDOR "vilscale"',
        '*PROGRAM "vilscale path"',
        f'*VERSION "{__version__}"',
        '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
        "*DIVIDER /",
        "*DELIMITER :",
        "*BUS_DELIMITER [ ]",
        "*T_UNIT 1 NS",
        "*C_UNIT 1 FF",
        "*R_UNIT 1 OHM",
        "*L_UNIT 1 HENRY",
        "",
    ]
    for net, (driver, loads) in connections(design, directions).items():
        pins = sum(directions[end[3]][end[1]].capacitance for end in loads if end[0] == "pin")
        femtofarads = f"{(capacitance + pins) * 1e15:.6g}"
        lines += [f"*D_NET {net} {femtofarads}", "*CONN"]
        for end in (driver, *loads):
            kind, _, _, cell = end
            if kind == "port":
                direction = "I" if end is driver else "O"
            else:
                direction = "O" if end is driver else "I"
            if kind == "port":
                lines.append(f"*P {spef_name(end)} {direction}")
            else:
                lines.append(f"*I {spef_name(end)} {direction} *D {cell}")
        lines += ["*CAP", f"1 {spef_name(driver)} {femtofarads}", "*END", ""]
    return "\n".join(lines)


# OpenSTA

@dataclass
class StaReport:
    arrival: dict = field(default_factory=dict)
    slack: dict = field(default_factory=dict)


def check_log(text, name, sections):
    """Sections of an sta log; a warning or error line, or a missing or repeated section, is an error."""
    found = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        if PROBLEM.match(line):
            raise PathError(f"{name}:{number}: {line.strip()}")
        match = SECTION.match(line.strip())
        if match:
            current = match.group(1)
            if current not in sections:
                raise PathError(f"{name}:{number}: unknown section {current!r}")
            if current in found:
                raise PathError(f"{name}:{number}: section {current!r} printed twice")
            found[current] = (number, [])
        elif current is not None:
            found[current][1].append(line)
    missing = [section for section in sections if section not in found]
    if missing:
        raise PathError(f"{name}: no section {missing[0]!r}")
    return found


def read_check(section, lines, name, endpoint):
    """Data arrival and slack of the one check in a section's JSON report, in seconds."""
    start, body = lines
    text = "\n".join(body)
    brace = text.find("{")
    if brace < 0:
        raise PathError(f"{name}:{start}: section {section!r} holds no JSON report")
    try:
        report, _ = json.JSONDecoder().raw_decode(text[brace:])
        checks = report["checks"]
        if len(checks) != 1:
            raise PathError(f"{name}:{start}: section {section!r} holds {len(checks)} checks, not one")
        check = checks[0]
        values = {key: float(check[key]) for key in ("data_arrival_time", "slack")}
        path_type, point = check["path_type"], check["endpoint"]
    except (ValueError, KeyError, TypeError, IndexError) as error:
        raise PathError(f"{name}:{start}: section {section!r}: garbled JSON report ({error})") from None
    analysis = section.split()[0]
    if path_type != analysis or point != endpoint:
        raise PathError(f"{name}:{start}: section {section!r} reports a {path_type} check at {point}")
    for key, value in values.items():
        if not math.isfinite(value):
            raise PathError(f"{name}:{start}: section {section!r}: {key} is {value}")
    return values["data_arrival_time"], values["slack"]


TOTAL = re.compile(r"^\s*(\d+)\s+(\d+)\s+(\d+)\s*$")


def read_annotation(text, name):
    """The SDF session's total of annotated arcs; an arc left without a delay is an error."""
    sections = check_log(text, name, SDF_SECTIONS)
    start, body = sections["sdf"]
    totals = [TOTAL.match(line) for line in body]
    totals = [match for match in totals if match]
    if not totals:
        raise PathError(f"{name}:{start}: section 'sdf' has no total of annotated arcs")
    total, annotated, missing = (int(value) for value in totals[-1].groups())
    if total == 0 or missing or annotated != total:
        raise PathError(f"{name}:{start}: the SDF annotates {annotated} of {total} arcs")
    return total


def read_timing(text, name, endpoint):
    sections = check_log(text, name, SECTIONS)
    report = StaReport()
    for section in SECTIONS[:-1]:
        analysis, edge = section.split()
        arrival, slack = read_check(section, sections[section], name, endpoint)
        report.arrival[(analysis, edge)] = arrival
        report.slack[(analysis, edge)] = slack
    return report


def sta_binary():
    path = shutil.which("sta")
    if path is None:
        raise PathError("sta (OpenSTA) is not on PATH")
    return path


def run_sta(settings, log, step):
    """One sta session; returns its log text and the (wall, CPU) seconds it took."""
    env = dict(os.environ, VILSCALE_STEP=step, **settings)
    script = Path(__file__).resolve().parents[2] / "tcl" / "path.tcl"
    if not script.is_file():
        raise PathError(f"{script}: the OpenSTA script is missing")
    began = time.monotonic()
    with open(log, "w") as handle:
        process = subprocess.Popen([sta_binary(), "-no_init", "-no_splash", "-exit", str(script)],
                                   stdout=handle, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
    text = read_text(log)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise PathError(f"{log}: sta exited with {code}")
    return text, time.monotonic() - began, usage.ru_utime + usage.ru_stime


# ngspice

@dataclass
class Setup:
    """What both tools share: the design, corner, library conventions and stimulus."""
    design: Design
    directions: dict
    corner: Corner
    thresholds: Thresholds
    time_unit: float
    criterion: str
    pushout: float
    period: float = PERIOD
    slew: float = SLEW
    capacitance: float = NET_CAPACITANCE


def library_settings(path):
    """Time unit, thresholds, constraint criterion and push-out fraction from a library header."""
    try:
        header = KitHeader.read(path)
        library = parse_file(path, cells=set())
    except LibertyError as error:
        raise PathError(str(error)) from None
    criterion = library.attr("vilscale_constraint_criterion")
    if criterion is None:
        raise PathError(f"{path}: the header has no vilscale_constraint_criterion")
    if criterion not in CRITERIA:
        node = library.attribute("vilscale_constraint_criterion")
        raise PathError(f"{path}:{node.line}: constraint criterion {criterion!r} is not one of {', '.join(CRITERIA)}")
    pushout = DEFAULT_PUSHOUT
    node = library.attribute("vilscale_pushout_fraction")
    if node is not None:
        try:
            pushout = node.number
        except LibertyError as error:
            raise PathError(str(error)) from None
        if not 0 < pushout < 1:
            raise PathError(f"{path}:{node.line}: vilscale_pushout_fraction {pushout!r} is outside (0, 1)")
    return header.units.time, Thresholds.from_header(header), criterion, pushout


def crossing(fraction, ramp, edge):
    """Offset from a ramp's start to its crossing of the threshold fraction."""
    return fraction * ramp if edge == "rise" else (1 - fraction) * ramp


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level}" for time, level in points) + ")"


def stimulus(setup, levels):
    """Sources of the reset, the launch clock and the launch data, which no bisection step moves.

    The launch clock rises at one, two and three periods. Launch data takes
    its second and third levels at the falling clock edges before the second
    and third rising ones.
    """
    thresholds, period = setup.thresholds, setup.period
    rise, fall = thresholds.ramp(setup.slew, "rise"), thresholds.ramp(setup.slew, "fall")
    up = crossing(thresholds.input_rise / 100, rise, "rise")
    down = crossing(thresholds.input_fall / 100, fall, "fall")
    release = period / 4
    reset = [(0, 0), (release, 0), (release + rise, "{vdd}")]
    clock = [(0, 0)]
    for edge in (period, 2 * period, 3 * period):
        middle = edge + period / 2
        clock += [(edge - up, 0), (edge - up + rise, "{vdd}"), (middle - down, "{vdd}"), (middle - down + fall, 0)]
    data = [(0, f"{{{levels[0]}*vdd}}")]
    for index, edge in ((1, period), (2, 2 * period)):
        middle = edge + period / 2
        before, after = levels[index - 1], levels[index]
        ramp = rise if after > before else fall
        offset = up if after > before else down
        data += [(middle - offset, f"{{{before}*vdd}}"), (middle - offset + ramp, f"{{{after}*vdd}}")]
    return pwl(reset), pwl(clock), pwl(data)


def deck_netlist(design, netlists):
    """Instances of the extracted cells; the capture side of the clock gets a node of its own."""
    lines = []
    for instance in design.instances:
        name, ports = netlist_ports(netlists[instance.cell])
        if name != instance.cell:
            raise PathError(f"{netlists[instance.cell]}: holds {name}, not {instance.cell}")
        nodes = []
        for port in ports:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif port in instance.pins:
                net = instance.pins[port]
                if net == CLOCK and instance.name != LAUNCH:
                    net = f"{CLOCK}_capture"
                nodes.append(net)
            else:
                raise PathError(f"{netlists[instance.cell]}: port {port} of {instance.name} is not connected")
        lines.append(f"X{instance.name} {' '.join(nodes)} {instance.cell}")
    return "\n".join(lines)


def deck_values(setup, netlists, test, edge):
    design, thresholds, vdd = setup.design, setup.thresholds, setup.corner.vdd
    models = models_path()
    for path in netlists.values():
        try:
            check_netlist(path, models)
        except ModelError as error:
            raise PathError(str(error)) from None
    rise = thresholds.ramp(setup.slew, "rise")
    fall = thresholds.ramp(setup.slew, "fall")
    capture = design.instance(CAPTURE)

    # launch data levels before the first, second and third launch edges
    new = 1 if edge == "rise" else 0
    levels = (1 - new, new, new) if test == "setup" else (new, 1 - new, new)
    reset, clock, data = stimulus(setup, levels)
    nets = all_nets(design)
    capacitors = [f"C{net} {net} 0 {setup.capacitance:.6e}" for net in nets]
    capacitors.append(f"C{CLOCK}_capture {CLOCK}_capture 0 {setup.capacitance:.6e}")
    sides = [f"V{port} {port} 0 {{{'vdd' if level else 0}}}" for port, level in SIDE_LEVELS.items()]
    data_fraction = (thresholds.input_rise if edge == "rise" else thresholds.input_fall) / 100
    q_rises = levels[1] == 1
    q_fraction = (thresholds.output_rise if q_rises else thresholds.output_fall) / 100
    q_span = ((thresholds.slew_upper_rise - thresholds.slew_lower_rise) if q_rises
              else (thresholds.slew_upper_fall - thresholds.slew_lower_fall)) / 100
    q_first = (thresholds.slew_lower_rise if q_rises else thresholds.slew_upper_fall) / 100
    q_last = (thresholds.slew_upper_rise if q_rises else thresholds.slew_lower_fall) / 100
    return {
        "design": design.name,
        "corner": setup.corner.name,
        "test": test,
        "edge": edge,
        "models": models,
        "section": setup.corner.section,
        "includes": "\n".join(f'.include "{Path(netlists[cell]).resolve()}"' for cell in design.cells()),
        "temp": setup.corner.temp,
        "vdd": vdd,
        "period": f"{setup.period:.6e}",
        "rise": f"{rise:.6e}",
        "fall": f"{fall:.6e}",
        "clock_rise": f"{crossing(thresholds.input_rise / 100, rise, 'rise'):.6e}",
        "clock_fall": f"{crossing(thresholds.input_fall / 100, fall, 'fall'):.6e}",
        "level1": levels[0],
        "level2": levels[1],
        "clock": CLOCK,
        "data_port": DATA_PORT,
        "reset": RESET_PORT,
        "reset_source": reset,
        "clock_source": clock,
        "data_source": data,
        "launch_edge": f"{(2 if test == 'setup' else 3) * setup.period:.6e}",
        "passing": f"{(1 if test == 'setup' else -1) * setup.period / 4:.6e}",
        "failing": f"{(-7 / 8 if test == 'setup' else 1 / 2) * setup.period:.6e}",
        "sides": "\n".join(sides),
        "instances": deck_netlist(design, netlists),
        "capacitors": "\n".join(capacitors),
        "data_net": capture.pins["D"],
        "capture_clock": capture.pins["CLK"],
        "output": capture.pins["Q"],
        "data_mid": f"{data_fraction * vdd:.6g}",
        "data_move": edge,
        "clock_mid": f"{thresholds.input_rise / 100 * vdd:.6g}",
        "q_mid": f"{q_fraction * vdd:.6g}",
        "q_first": f"{q_first * vdd:.6g}",
        "q_last": f"{q_last * vdd:.6g}",
        "q_span": f"{q_span:.6g}",
        "q_move": "rise" if q_rises else "fall",
        "direction": 1 if test == "setup" else -1,
        "pushout": f"{setup.pushout:.6g}" if setup.criterion == "push_out" else "0",
        "settle": SETTLE,
        "divisor": DIVISOR,
        "window_delays": WINDOW_DELAYS,
        "resolution": f"{RESOLUTION:.6e}",
        "max_steps": MAX_STEPS,
    }


@dataclass
class SpiceResult:
    test: str
    edge: str
    arrival: float
    slack: float
    figures: dict


def read_result(test, edge, figures, name):
    status = figures["status"]
    if status != int(status) or int(status) not in STATUS:
        raise PathError(f"{name}: status {status!r} is garbled")
    if int(status):
        raise PathError(f"{name}: {test} with data {edge}: {STATUS[int(status)]}")
    if figures["steps"] > MAX_STEPS:
        raise PathError(f"{name}: {figures['steps']:g} bisection steps is past the limit of {MAX_STEPS}")
    if not 0 <= figures["width"] <= RESOLUTION:
        raise PathError(f"{name}: bracket width {figures['width']:.3e} s is wider than the resolution")
    for figure in ("arrival", "clock_to_q", "step", "window"):
        if not figures[figure] > 0:
            raise PathError(f"{name}: {figure} {figures[figure]!r} is not positive")
    boundary = figures["boundary"]
    slack = -boundary if test == "setup" else boundary
    return SpiceResult(test, edge, figures["arrival"], slack, figures)


def simulate(setup, netlists, folder, jobs=1):
    """{(test, edge): SpiceResult} and the (wall, CPU) seconds of the ngspice part."""
    from vilscale.spice import run as spice_run

    def one(item):
        test, edge = item
        deck = render("path.sp", deck_values(setup, netlists, test, edge))
        name = f"{test}_{edge}"
        try:
            figures = run_deck(deck, Path(folder) / name, expected=FIGURES, name=name)
        except NgspiceError as error:
            raise PathError(str(error)) from None
        return item, read_result(test, edge, figures, str(Path(folder) / name / f"{name}.out"))

    began, cpu = time.monotonic(), spice_run.USAGE["cpu_s"]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(pool.map(one, TESTS))
    return results, time.monotonic() - began, spice_run.USAGE["cpu_s"] - cpu


# comparison

@dataclass(frozen=True)
class Row:
    figure: str
    edge: str
    sta: float
    spice: float

    @property
    def error(self):
        if self.sta == 0:
            return math.inf
        return (self.spice - self.sta) / abs(self.sta)

    @property
    def passed(self):
        return abs(self.error) <= TOLERANCE


def rows(report, results):
    table = []
    for edge in ("rise", "fall"):
        setup, hold = results[("setup", edge)], results[("hold", edge)]
        table.append(Row("arrival max", edge, report.arrival[("max", edge)], setup.arrival))
        table.append(Row("arrival min", edge, report.arrival[("min", edge)], hold.arrival))
        table.append(Row("setup slack", edge, report.slack[("max", edge)], setup.slack))
        table.append(Row("hold slack", edge, report.slack[("min", edge)], hold.slack))
    return table


def worst(table):
    """The row furthest from OpenSTA's figure; the first of equals."""
    return max(table, key=lambda row: abs(row.error))


def table_csv(table):
    lines = ["figure,edge,opensta_ps,ngspice_ps,error,verdict"]
    for row in table:
        lines.append(f"{row.figure},{row.edge},{row.sta * 1e12:.1f},{row.spice * 1e12:.1f},{row.error:.4f},"
                     f"{'pass' if row.passed else 'miss'}")
    return "\n".join(lines) + "\n"


def format_table(table):
    lines = [f"{'figure':<12} {'data':<5} {'OpenSTA ps':>11} {'ngspice ps':>11} {'error':>8}  verdict"]
    for row in table:
        verdict = "pass" if row.passed else f"MISS (bound {TOLERANCE:.0%})"
        lines.append(f"{row.figure:<12} {row.edge:<5} {row.sta * 1e12:>11.1f} {row.spice * 1e12:>11.1f} "
                     f"{row.error:>8.2%}  {verdict}")
    return "\n".join(lines)


# the whole check

def prepare(design_path, late, early, corner_name):
    corner = Corner.parse(corner_name)
    design = read_verilog(design_path)
    for path in (late, early):
        if not Path(path).is_file():
            raise PathError(f"{path}: no such library")
    time_unit, thresholds, criterion, pushout = library_settings(late)
    early_settings = library_settings(early)
    if early_settings[1] != thresholds or early_settings[0] != time_unit:
        raise PathError(f"{early}: thresholds or time unit differ from those of {late}")
    directions = pin_directions(late, design.cells())
    pin_directions(early, design.cells())
    return Setup(design, directions, corner, thresholds, time_unit, criterion, pushout)


def find_netlists(design, extracted):
    netlists = {}
    for cell in design.cells():
        path = Path(extracted) / f"{cell}.spice"
        if not path.is_file():
            raise PathError(f"{path}: no extracted netlist; write it with `vilscale netlist {cell}`")
        netlists[cell] = path
    return netlists


def time_path(setup, design_path, late, early, folder):
    """OpenSTA's figures, with the (wall, CPU) seconds of both sessions."""
    folder = Path(folder)
    spef = folder / f"{setup.design.name}.spef"
    sdf = folder / f"{setup.design.name}.sdf"
    write_text(spef, spef_text(setup.design, setup.directions, setup.capacitance))
    capture = setup.design.instance(CAPTURE)
    cases = [RESET_PORT, "1"] + [str(item) for port, level in SIDE_LEVELS.items() for item in (port, level)]
    settings = {
        "VILSCALE_LATE": str(Path(late).resolve()),
        "VILSCALE_EARLY": str(Path(early).resolve()),
        "VILSCALE_NETLIST": str(Path(design_path).resolve()),
        "VILSCALE_DESIGN": setup.design.name,
        "VILSCALE_SPEF": str(spef.resolve()),
        "VILSCALE_SDF": str(sdf.resolve()),
        "VILSCALE_CLOCK": CLOCK,
        "VILSCALE_PERIOD": f"{setup.period / setup.time_unit:.6g}",
        "VILSCALE_SLEW": f"{setup.slew / setup.time_unit:.6g}",
        "VILSCALE_CASES": " ".join(cases),
        "VILSCALE_ENDPOINT": f"{capture.name}/D",
    }
    sdf.unlink(missing_ok=True)
    timing_log = folder / "sta_timing.log"
    text, wall, cpu = run_sta(settings, timing_log, "timing")
    report = read_timing(text, str(timing_log), f"{capture.name}/D")
    if not sdf.is_file():
        raise PathError(f"{sdf}: write_sdf wrote nothing")
    sdf_log = folder / "sta_sdf.log"
    text, wall_sdf, cpu_sdf = run_sta(settings, sdf_log, "sdf")
    read_annotation(text, str(sdf_log))
    return report, wall + wall_sdf, cpu + cpu_sdf


@dataclass
class Outcome:
    table: list
    sta_seconds: tuple
    spice_seconds: tuple
    criterion: str
    pushout: float

    @property
    def passed(self):
        return all(row.passed for row in self.table)


def check_path(design_path, late, early, corner, extracted, folder, jobs=1):
    """Time the path in OpenSTA and simulate it in ngspice; the table says whether every figure agrees."""
    check_folder(folder)
    setup = prepare(design_path, late, early, corner)
    netlists = find_netlists(setup.design, extracted)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report, sta_wall, sta_cpu = time_path(setup, design_path, late, early, folder)
    results, spice_wall, spice_cpu = simulate(setup, netlists, folder, jobs)
    table = rows(report, results)
    write_text(folder / "path.csv", table_csv(table))
    return Outcome(table, (sta_wall, sta_cpu), (spice_wall, spice_cpu), setup.criterion, setup.pushout)
