"""Committed constraint tables of a named run, and the fixed subset that is bisected again before they are used.

`vilscale char --constraints-out FILE` keeps the refined tables of a run in a
small JSON file with the run id, the commit and the content hashes of the
constraint deck, the model copy and each netlist. `vilscale char --constraints
FILE` writes those tables instead of refining afresh, once the hashes equal
those of the current inputs and the subset agrees with them.
"""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

from vilscale.char.constraint_grid import OFF_GRID_BOUND, interpolate, off_grid_point, table_name
from vilscale.char.constraints import EDGES, RESET_EDGES, RESET_KINDS
from vilscale.files import FileError, read_text
from vilscale.spice.deck import DECKS
from vilscale.spice.models import content_hash

FORMAT = "vilscale constraint tables 1"
DECK = "constraint.sp"
CORNER_BOUND = 0.2e-12

# one grid corner a table, taken in turn over the tables of a cell
CORNERS = ((0, 0), (0, -1), (-1, 0), (-1, -1))


class CommittedError(Exception):
    pass


def deck_hash():
    """Content hash of the constraint deck's template text."""
    return content_hash(DECKS / DECK)


def expected_keys(cell):
    """Every constraint table the cell's description asks for, in a fixed order."""
    return [(constraint.pin, constraint.related, kind, edge)
            for constraint in cell.constraints for kind in constraint.kinds
            for edge in (RESET_EDGES if kind in RESET_KINDS else EDGES)]


def table_entry(key, table):
    pin, related, kind, edge = key
    return {"kind": kind, "edge": edge, "pin": pin, "related_pin": related,
            "index_1": list(table.index_1), "index_2": list(table.index_2), "values": table.rows()}


def committed_text(run, commit, corner, criterion, pushout_fraction, models_hash, results, netlist_hashes,
                   missed=None):
    """The JSON text of a run's refined tables, results being {cell: RefinedResult}.

    missed, if given, maps a cell to {key: reason} for tables that missed their
    bound; they are kept by key and reason only, so the library leaves them out.
    """
    missed = missed or {}
    data = {
        "format": FORMAT,
        "run": run,
        "commit": commit,
        "corner": corner,
        "criterion": criterion,
        "pushout_fraction": pushout_fraction,
        "deck_sha256": deck_hash(),
        "models_sha256": models_hash,
        "cells": {name: {"netlist_sha256": netlist_hashes[name],
                         "tables": [table_entry(key, table) for key, table in result.tables.items()
                                    if key not in missed.get(name, {})],
                         "missed": [{"kind": key[2], "edge": key[3], "pin": key[0], "related_pin": key[1],
                                     "reason": reason} for key, reason in missed.get(name, {}).items()]}
                  for name, result in results.items()},
    }
    return json.dumps(data, indent=1) + "\n"


@dataclass
class CommittedTable:
    key: tuple
    index_1: list
    index_2: list
    values: list

    @property
    def name(self):
        return table_name(self.key)

    def rows(self):
        return self.values


@dataclass
class Committed:
    path: str
    run: str
    commit: str
    corner: str
    criterion: str
    pushout_fraction: float | None
    deck_sha256: str
    models_sha256: str
    cells: dict = field(default_factory=dict)
    netlists: dict = field(default_factory=dict)
    missed: dict = field(default_factory=dict)


def field_of(data, name, where, path, test, description):
    if not isinstance(data, dict) or name not in data:
        raise CommittedError(f"{path}: no field {where}{name}")
    value = data[name]
    if not test(value):
        raise CommittedError(f"{path}: field {where}{name} is {value!r}, not {description}")
    return value


def is_text(value):
    return isinstance(value, str) and value != ""


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def is_axis(value):
    return (isinstance(value, list) and len(value) >= 2 and all(is_number(item) for item in value)
            and all(low < high for low, high in zip(value, value[1:])))


def read_table(entry, where, path):
    text = lambda name: field_of(entry, name, where, path, is_text, "text")
    kind, pin, related = text("kind"), text("pin"), text("related_pin")
    edge = field_of(entry, "edge", where, path, lambda value: value in EDGES, " or ".join(EDGES))
    index_1 = field_of(entry, "index_1", where, path, is_axis, "an increasing list of at least two numbers")
    index_2 = field_of(entry, "index_2", where, path, is_axis, "an increasing list of at least two numbers")
    shape = f"{len(index_1)} rows of {len(index_2)} numbers"
    values = field_of(entry, "values", where, path,
                      lambda value: isinstance(value, list) and len(value) == len(index_1)
                      and all(isinstance(row, list) and len(row) == len(index_2)
                              and all(is_number(item) for item in row) for row in value), shape)
    return CommittedTable((pin, related, kind, edge), [float(value) for value in index_1],
                          [float(value) for value in index_2], [[float(value) for value in row] for row in values])


def read_committed(path):
    """The committed tables of a file; a garbled file names its line or the field at fault."""
    try:
        text = read_text(path)
    except FileError as error:
        raise CommittedError(str(error)) from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CommittedError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    if field_of(data, "format", "", path, is_text, "text") != FORMAT:
        raise CommittedError(f"{path}: format is {data['format']!r}, not {FORMAT!r}")
    fraction = field_of(data, "pushout_fraction", "", path, lambda value: value is None or is_number(value),
                        "a number or null")
    committed = Committed(
        str(path), *(field_of(data, name, "", path, is_text, "text")
                     for name in ("run", "commit", "corner", "criterion")), fraction,
        field_of(data, "deck_sha256", "", path, is_text, "text"),
        field_of(data, "models_sha256", "", path, is_text, "text"))
    cells = field_of(data, "cells", "", path, lambda value: isinstance(value, dict), "a mapping")
    for cell, entry in cells.items():
        where = f"cells/{cell}/"
        committed.netlists[cell] = field_of(entry, "netlist_sha256", where, path, is_text, "text")
        tables = field_of(entry, "tables", where, path, lambda value: isinstance(value, list), "a list")
        committed.cells[cell] = {}
        for number, item in enumerate(tables):
            table = read_table(item, f"{where}tables/{number}/", path)
            if table.key in committed.cells[cell]:
                raise CommittedError(f"{path}: {where}tables/{number} repeats table {table.name}")
            committed.cells[cell][table.key] = table
        committed.missed[cell] = {}
        for number, item in enumerate(field_of(entry, "missed", where, path, lambda value: isinstance(value, list),
                                               "a list") if "missed" in entry else []):
            at = f"{where}missed/{number}/"
            key = tuple(field_of(item, name, at, path, is_text, "text") for name in ("pin", "related_pin", "kind", "edge"))
            if key in committed.cells[cell] or key in committed.missed[cell]:
                raise CommittedError(f"{path}: {at} repeats table {table_name(key)}")
            committed.missed[cell][key] = field_of(item, "reason", at, path, is_text, "text")
    return committed


def check_inputs(committed, corner, criterion, pushout_fraction, models_hash, netlist_hashes, cells):
    """Every hash, the corner, the criterion and every table of the cells must match before any run."""
    path = committed.path
    if committed.corner != corner:
        raise CommittedError(f"{path}: tables of corner {committed.corner}, not {corner}")
    if (committed.criterion, committed.pushout_fraction) != (criterion, pushout_fraction):
        raise CommittedError(f"{path}: criterion {committed.criterion} with push-out fraction "
                             f"{committed.pushout_fraction}, not {criterion} with {pushout_fraction}")
    inputs = [("constraint deck template", committed.deck_sha256, deck_hash()),
              ("model copy", committed.models_sha256, models_hash)]
    for cell in cells:
        if cell.name not in committed.cells:
            raise CommittedError(f"{path}: no tables of {cell.name}")
        inputs.append((f"netlist of {cell.name}", committed.netlists[cell.name], netlist_hashes[cell.name]))
    for name, held, current in inputs:
        if held != current:
            raise CommittedError(f"{path}: the {name} has changed: committed sha256 {held}, current {current}")
    for cell in cells:
        for key in expected_keys(cell):
            if key not in committed.cells[cell.name] and key not in committed.missed.get(cell.name, {}):
                raise CommittedError(f"{path}: no table {table_name(key)} of {cell.name}")


def subset(cell, tables):
    """The fixed points bisected again: (key, kind of check, related slew, constrained slew, committed value, bound).

    Each table gives one grid corner, the four corners taken in turn over the
    cell's tables in the order of its description, and its off-grid point,
    which is held to the table's interpolation.
    """
    points = []
    for number, key in enumerate(expected_keys(cell)):
        if key not in tables:
            continue
        table = tables[key]
        row, column = CORNERS[number % len(CORNERS)]
        points.append((key, "corner", table.index_1[row], table.index_2[column], table.values[row][column],
                       CORNER_BOUND))
        x, y = off_grid_point(table.index_1, table.index_2)
        points.append((key, "off-grid", x, y, interpolate(table.index_1, table.index_2, table.values, x, y),
                       OFF_GRID_BOUND))
    return points


def check_subset(cell, tables, simulate, workers=2):
    """Bisect the subset again; returns (records, misses), a miss naming the table, point and both values.

    simulate(key, related, constrained, name) returns ({(x, y): seconds},
    [((x, y), message)], record). A point that gives no value is a miss.
    """
    points = subset(cell, tables)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(lambda point: simulate(point[0], [point[2]], [point[3]], point[1].replace("-", "")),
                                 points))
    records, missed = [], []
    for (key, check, x, y, committed, bound), (found, errors, _) in zip(points, outcomes):
        where = f"{table_name(key)} {check} point ({x * 1e9:.4g}, {y * 1e9:.4g}) ns"
        record = {"table": table_name(key), "check": check, "point": [x, y], "committed_ps": round(committed * 1e12, 4),
                  "bound_ps": bound * 1e12}
        if errors or (x, y) not in found:
            message = errors[0][1] if errors else "no value"
            record["error"] = message
            missed.append(f"{where}: no value to compare with the committed {committed * 1e12:.3f} ps: {message}")
        else:
            value = found[(x, y)]
            record.update(simulated_ps=round(value * 1e12, 4), difference_ps=round((value - committed) * 1e12, 4),
                          passed=abs(value - committed) <= bound)
            if not record["passed"]:
                missed.append(f"{where}: simulated {value * 1e12:.3f} ps against committed {committed * 1e12:.3f} ps, "
                              f"{abs(value - committed) * 1e12:.3f} ps apart, past {bound * 1e12:g} ps")
        records.append(record)
    return records, missed
