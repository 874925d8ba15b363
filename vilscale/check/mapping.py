"""Mapping of a design onto one of our libraries with Yosys, timed in OpenSTA.

The library is first read with our own reader and must hold an inverter, an
AOI and a flip-flop with an asynchronous clear, judged from the function and
ff groups. Yosys then maps the design with tcl/map.tcl, and OpenSTA times the
mapped netlist with tcl/map_sta.tcl. The check fails on any warning or error
line of either log, on a netlist cell that the library does not hold, on a
line of the netlist or report that it can't read and on a missing report
section, each as one line naming the file and line.
"""

from __future__ import annotations

import itertools
import json
import os
import re
import shutil
import signal
import subprocess
import tempfile
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from vilscale.files import check_folder, read_text, write_files
from vilscale.liberty.parser import parse_file

YOSYS_SCRIPT = "tcl/map.tcl"
STA_SCRIPT = "tcl/map_sta.tcl"
TOOL_TIMEOUT = 600


class MappingError(Exception):
    pass


# Liberty Boolean functions

_TOKEN = re.compile(r"""\s*(?:
      (?P<name> [A-Za-z_][A-Za-z0-9_]*(?:\[[0-9]+\])? )
    | (?P<constant> [01] )
    | (?P<operator> [!'&*|+^()] )
    | (?P<bad> \S )
)""", re.X)


class _Expression:
    """A Liberty function read into nested tuples, with inversion before XOR, AND and OR."""

    def __init__(self, text):
        self.tokens = []
        for match in _TOKEN.finditer(text):
            kind = match.lastgroup
            if kind == "bad":
                raise ValueError(f"unexpected {match.group(kind)!r} at character {match.start(kind) + 1}")
            self.tokens.append((kind, match.group(kind)))
        self.position = 0
        if not self.tokens:
            raise ValueError("empty function")
        self.tree = self.either()
        if self.position < len(self.tokens):
            raise ValueError(f"unexpected {self.tokens[self.position][1]!r} after a complete expression")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def take(self):
        token = self.peek()
        if token[0] is None:
            raise ValueError("the function ends where an operand belongs")
        self.position += 1
        return token

    def either(self):
        node = self.both()
        while self.peek()[1] in ("|", "+"):
            self.take()
            node = ("or", node, self.both())
        return node

    def both(self):
        node = self.differ()
        while True:
            kind, text = self.peek()
            if text in ("&", "*"):
                self.take()
            elif not (kind in ("name", "constant") or text in ("!", "(")):
                return node
            node = ("and", node, self.differ())

    def differ(self):
        node = self.unary()
        while self.peek()[1] == "^":
            self.take()
            node = ("xor", node, self.unary())
        return node

    def unary(self):
        kind, text = self.take()
        if text == "!":
            node = ("not", self.unary())
        elif text == "(":
            node = self.either()
            if self.take()[1] != ")":
                raise ValueError("unbalanced parentheses")
        elif kind == "name":
            node = ("name", text)
        elif kind == "constant":
            node = ("constant", text == "1")
        else:
            raise ValueError(f"unexpected {text!r} where an operand belongs")
        while self.peek()[1] == "'":
            self.take()
            node = ("not", node)
        return node


def _names(node):
    if node[0] == "name":
        return {node[1]}
    if node[0] == "constant":
        return set()
    return set().union(*(_names(part) for part in node[1:]))


def _value(node, values):
    kind = node[0]
    if kind == "name":
        return values[node[1]]
    if kind == "constant":
        return node[1]
    if kind == "not":
        return not _value(node[1], values)
    first, second = _value(node[1], values), _value(node[2], values)
    if kind == "and":
        return first and second
    if kind == "or":
        return first or second
    return first != second


def truth_table(text):
    """The input names of a Liberty function in sorted order and its value for every assignment of them."""
    tree = _Expression(text).tree
    names = sorted(_names(tree))
    rows = {}
    for bits in itertools.product((False, True), repeat=len(names)):
        rows[bits] = _value(tree, dict(zip(names, bits)))
    return names, rows


# Cell roles

INVERTER = "an inverter (function !A of its one input)"
AOI = "an AOI (a complemented OR of an AND term and one more input, as !(A1&A2 | B1))"
CLEAR_FLOP = "a flip-flop with an asynchronous clear (an ff group with clear)"


def _is_inverter(names, rows):
    return len(names) == 1 and all(rows[bits] == (not bits[0]) for bits in rows)


def _is_aoi(names, rows):
    for single in range(len(names)):
        term = [index for index in range(len(names)) if index != single]
        if len(term) < 2:
            continue
        if all(rows[bits] == (not (all(bits[index] for index in term) or bits[single])) for bits in rows):
            return True
    return False


@dataclass
class Roles:
    path: str
    cells: list[str]
    inverters: list[str] = field(default_factory=list)
    aois: list[str] = field(default_factory=list)
    clear_flops: list[str] = field(default_factory=list)
    time_unit: str = ""

    def missing(self):
        wanted = ((self.inverters, INVERTER), (self.aois, AOI), (self.clear_flops, CLEAR_FLOP))
        return [name for found, name in wanted if not found]


def _combinational_role(cell):
    inputs = {pin.name for pin in cell.findall("pin") if pin.attr("direction") == "input"}
    outputs = [pin for pin in cell.findall("pin") if pin.attr("direction") == "output"]
    if len(outputs) != 1 or cell.find("latch") is not None:
        return None
    node = outputs[0].attribute("function")
    if node is None:
        return None
    try:
        names, rows = truth_table(node.string)
    except ValueError as error:
        raise node.error(f"cell {cell.name}: function {node.string!r} can't be read: {error}") from None
    if set(names) != inputs:
        return None
    return function_role(names, rows)


def function_role(names, rows):
    """The role of a function whose truth table reads each of the names: "inverter", "aoi" or None."""
    if _is_inverter(names, rows):
        return "inverter"
    if _is_aoi(names, rows):
        return "aoi"
    return None


def library_roles(path):
    """Read a Liberty file and sort its cells into inverters, AOIs and flops with a clear."""
    library = parse_file(path)
    roles = Roles(str(path), [cell.name for cell in library.findall("cell")],
                  time_unit=library.attr("time_unit") or "")
    for cell in library.findall("cell"):
        flop = cell.find("ff")
        if flop is not None:
            if flop.attribute("clear") is not None:
                roles.clear_flops.append(cell.name)
            continue
        role = _combinational_role(cell)
        if role == "inverter":
            roles.inverters.append(cell.name)
        elif role == "aoi":
            roles.aois.append(cell.name)
    return roles


def check_library(path):
    """The roles of a library that can be mapped onto, or a MappingError naming what it lacks."""
    roles = library_roles(path)
    missing = roles.missing()
    if missing:
        listed = missing[0] if len(missing) == 1 else ", ".join(missing[:-1]) + " and " + missing[-1]
        raise MappingError(f"{path}: the library lacks {listed}, so the design is not mapped")
    return roles


# Log lines

_YOSYS_FAILURE = re.compile(r"\b(warning|error)\b|cannot be used|\bfailed\b", re.I)
_STA_FAILURE = re.compile(r"\b(warning|error)\b", re.I)


def failure_lines(path, pattern, text=None):
    """Every line of a log that the pattern marks, as 'FILE:LINE: text'."""
    text = read_text(path) if text is None else text
    return [f"{path}:{number}: {line.strip()}" for number, line in enumerate(text.splitlines(), 1)
            if pattern.search(line)]


def yosys_failures(path, text=None):
    return failure_lines(path, _YOSYS_FAILURE, text)


def sta_failures(path, text=None):
    return failure_lines(path, _STA_FAILURE, text)


# Mapped netlist

_IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
_NETLIST_LINES = {
    "skip": re.compile(r"^\s*(?:/\*.*\*/)?\s*$"),
    "module": re.compile(rf"^\s*module\s+{_IDENTIFIER}\s*\(.*\);\s*$"),
    "declaration": re.compile(r"^\s*(?:input|output|inout|wire)\b[^;]*;\s*$"),
    "assign": re.compile(r"^\s*assign\s+(?P<left>[^=]+?)\s*=\s*(?P<right>[^;]+?)\s*;\s*$"),
    "end": re.compile(r"^\s*endmodule\s*$"),
    "instance": re.compile(rf"^\s*(?P<type>{_IDENTIFIER})\s+{_IDENTIFIER}\s*(?:/\*.*?\*/)?\s*\(\s*$"),
}
_PIN = re.compile(r"^\s*\.[A-Za-z_][A-Za-z0-9_]*\([^()]*\),?\s*$")
_CLOSE = re.compile(r"^\s*\);\s*$")
_LOGIC = re.compile(r"[~!&|^?+*/<>-]")


def netlist_cells(path, library_cells, text=None):
    """Count the cell instances of a Yosys netlist and list every line that fails the check."""
    text = read_text(path) if text is None else text
    library_cells = set(library_cells)
    counts = Counter()
    failures = []
    inside = False
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if inside:
            if _CLOSE.match(line):
                inside = False
            elif not _PIN.match(line):
                failures.append(f"{where}: can't read this line of a cell instance: {line.strip()}")
            continue

        kind = next((kind for kind, pattern in _NETLIST_LINES.items() if pattern.match(line)), None)
        if kind is None:
            failures.append(f"{where}: can't read this line: {line.strip()}")
        elif kind == "assign":
            right = _NETLIST_LINES["assign"].match(line).group("right")
            if _LOGIC.search(re.sub(r"\d+'[bhdo][0-9a-fA-FxzXZ_]+", "", right)):
                failures.append(f"{where}: logic outside the library's cells: {line.strip()}")
        elif kind == "instance":
            inside = True
            cell = _NETLIST_LINES["instance"].match(line).group("type")
            cell = cell[1:] if cell.startswith("\\") else cell
            counts[cell] += 1
            if cell.startswith("$"):
                failures.append(f"{where}: {cell} is a Yosys internal cell, not a cell of the library")
            elif cell not in library_cells:
                failures.append(f"{where}: {cell} is not a cell of the library")
    if inside:
        failures.append(f"{path}: the last cell instance is never closed")
    if not counts:
        failures.append(f"{path}: no cell instance in the netlist")
    return counts, failures


# Timing report

@dataclass
class WorstPath:
    startpoint: str
    endpoint: str
    arrival: float
    required: float
    slack: float
    met: bool


_SECTIONS = {
    "startpoint": re.compile(r"^Startpoint:\s+(?P<value>\S+)"),
    "endpoint": re.compile(r"^Endpoint:\s+(?P<value>\S+)"),
    "path type": re.compile(r"^Path Type:\s+(?P<value>max)\s*$"),
    "data arrival time": re.compile(r"^\s*(?P<value>-?[0-9.]+)\s+data arrival time\s*$"),
    "data required time": re.compile(r"^\s*(?P<value>-?[0-9.]+)\s+data required time\s*$"),
    "slack": re.compile(r"^\s*(?P<value>-?[0-9.]+)\s+slack \((?P<verdict>MET|VIOLATED)\)\s*$"),
}


def worst_path(path, text=None):
    """The first path of a report_checks report, and every line that fails the check."""
    text = read_text(path) if text is None else text
    found = {}
    for line in text.splitlines():
        for name, pattern in _SECTIONS.items():
            match = pattern.match(line)
            if match and name not in found:
                found[name] = match
    failures = [f"{path}: no {name} line in the report" for name in _SECTIONS if name not in found]
    if failures:
        return None, failures

    slack = found["slack"]
    result = WorstPath(found["startpoint"]["value"], found["endpoint"]["value"],
                       float(found["data arrival time"]["value"]), float(found["data required time"]["value"]),
                       float(slack["value"]), slack["verdict"] == "MET")
    if not result.met:
        failures.append(f"{path}: the worst path from {result.startpoint} to {result.endpoint} "
                        f"fails setup with a slack of {slack['value']}")
    return result, failures


# Tool runs

@dataclass
class Result:
    roles: Roles
    failures: list[str] = field(default_factory=list)
    cells: Counter = field(default_factory=Counter)
    path: WorstPath | None = None
    versions: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    written: list = field(default_factory=list)

    def summary(self):
        return {
            "library": self.roles.path,
            "time_unit": self.roles.time_unit,
            "passed": not self.failures,
            "failures": self.failures,
            "cells": dict(sorted(self.cells.items())),
            "worst_path": None if self.path is None else vars(self.path),
            "versions": self.versions,
            "wall_seconds": self.seconds,
        }


def _tool(name):
    found = shutil.which(name)
    if found is None:
        raise MappingError(f"{name}: not found on PATH, so the mapping can't be checked")
    return found


def _version(command):
    try:
        completed = subprocess.run(command, capture_output=True, text=True, timeout=TOOL_TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise MappingError(f"{command[0]}: can't give its version: {error}") from None
    lines = (completed.stdout + completed.stderr).strip().splitlines()
    if completed.returncode != 0 or not lines:
        raise MappingError(f"{command[0]}: can't give its version (exit {completed.returncode})")
    return lines[0].strip()


def _run(command, log, environment, label):
    """Run a tool with its standard output and error into one log; the exit status and wall time."""
    start = time.monotonic()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=environment,
                                       start_new_session=True)
        except OSError as error:
            raise MappingError(f"{command[0]}: can't run: {error.strerror}") from None
        try:
            status = process.wait(timeout=TOOL_TIMEOUT)
        except subprocess.TimeoutExpired:
            # Yosys runs ABC as a child of its own, so the whole session goes
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            return f"{label} did not end within {TOOL_TIMEOUT} s", time.monotonic() - start
    message = None if status == 0 else f"{label} ended with exit status {status}"
    return message, time.monotonic() - start


def map_design(liberty, design, top, sdc, out, yosys_script=YOSYS_SCRIPT, sta_script=STA_SCRIPT):
    """Map, time and check one design on one library, and write the netlist, both logs and map.json into out."""
    for path in (design, sdc, yosys_script, sta_script):
        read_text(path)
    check_folder(out)
    roles = check_library(liberty)
    yosys, sta = _tool("yosys"), _tool("sta")

    out = Path(out)
    result = Result(roles)
    result.versions = {"yosys": _version([yosys, "-V"]), "sta": _version([sta, "-version"])}
    netlist_name, yosys_name, sta_name = f"{top}.mapped.v", "yosys.log", "sta.log"
    final = {name: out / name for name in (netlist_name, yosys_name, sta_name)}
    out.mkdir(parents=True, exist_ok=True)

    # ABC leaves its temporary folders behind when it fails, and it keeps a
    # converted copy of the library in a cache under the temporary folder. We
    # give Yosys a temporary folder of its own and remove it afterwards.
    with tempfile.TemporaryDirectory(prefix=".map.", dir=out) as work:
        work = Path(work)
        environment = dict(os.environ, TMPDIR=str(work), MAP_LIBERTY=str(Path(liberty).resolve()),
                           MAP_DESIGN=str(Path(design).resolve()), MAP_TOP=top,
                           MAP_NETLIST=str(work / netlist_name), MAP_SDC=str(Path(sdc).resolve()))
        produced = [yosys_name]

        status, result.seconds["yosys"] = _run([yosys, "-c", str(yosys_script)], work / yosys_name,
                                               environment, "Yosys")
        result.failures += yosys_failures(final[yosys_name], read_text(work / yosys_name))
        if status:
            result.failures.append(f"{final[yosys_name]}: {status}")
        elif not (work / netlist_name).is_file():
            result.failures.append(f"{final[yosys_name]}: Yosys wrote no netlist")
        else:
            produced.append(netlist_name)
            result.cells, failures = netlist_cells(final[netlist_name], roles.cells,
                                                   read_text(work / netlist_name))
            result.failures += failures

        if netlist_name in produced:
            produced.append(sta_name)
            status, result.seconds["sta"] = _run([sta, "-no_init", "-no_splash", "-exit", str(sta_script)],
                                                 work / sta_name, environment, "OpenSTA")
            text = read_text(work / sta_name)
            result.failures += sta_failures(final[sta_name], text)
            if status:
                result.failures.append(f"{final[sta_name]}: {status}")
            result.path, failures = worst_path(final[sta_name], text)
            result.failures += failures

        outputs = [(final[name], lambda target, name=name: shutil.copyfile(work / name, target))
                   for name in produced]
        outputs.append((out / "map.json",
                        lambda target: Path(target).write_text(json.dumps(result.summary(), indent=2) + "\n")))
        result.written = write_files(outputs)

    # Outputs of an earlier run that this one did not make
    for name in (netlist_name, sta_name):
        if name not in produced:
            final[name].unlink(missing_ok=True)
    return result

