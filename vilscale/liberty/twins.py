"""Replacement of missing cells by their twins.

sky130_fd_sc_hd__X and sky130_fd_sc_hdll__X are twins. A cell that a library
should hold but does not (the kit has no such cell, or `signoff extract`
refused its layout) is replaced by its twin, or else by the cell of the twin's
library with the same function and pins at the nearest drive, the lower drive
on a tie. The replacement keeps its own name and is listed.
"""

from __future__ import annotations

import csv
import os
import re
from dataclasses import dataclass

from .tree import Group, LibertyError

PAIRS = {"sky130_fd_sc_hd": "sky130_fd_sc_hdll", "sky130_fd_sc_hdll": "sky130_fd_sc_hd"}
_NAME = re.compile(r"^(?P<library>[A-Za-z0-9_]+?)__(?P<base>[A-Za-z0-9_]+?)_(?P<drive>\d+)$")
COLUMNS = ("missing", "replacement", "rule", "reason")


class TwinError(LibertyError):
    pass


@dataclass(frozen=True)
class Replacement:
    missing: str
    replacement: str
    rule: str
    reason: str


def split_name(cell: str) -> tuple[str, str, int]:
    """Library, base and drive of a kit cell name, e.g. ("sky130_fd_sc_hd", "a21oi", 2)."""
    match = _NAME.match(cell)
    if match is None:
        raise TwinError(f"{cell}: not a kit cell name of the form LIBRARY__BASE_DRIVE")
    return match.group("library"), match.group("base"), int(match.group("drive"))


def twin(cell: str) -> str:
    library, base, drive = split_name(cell)
    if library not in PAIRS:
        raise TwinError(f"{cell}: library {library} has no twin library ({', '.join(PAIRS)})")
    return f"{PAIRS[library]}__{base}_{drive}"


def signature(cell: Group) -> tuple:
    """Pins, directions and output functions of a cell, the part that a replacement must share."""
    pins = []
    for group in cell.groups():
        if group.kind in ("pin", "bus", "bundle"):
            function = (group.attr("function") or "").replace(" ", "")
            pins.append((group.kind, tuple(group.args), group.attr("direction") or "", function))
    if not pins:
        raise TwinError(f"cell {cell.name} has no pins", cell.file, cell.line)
    return tuple(sorted(pins))


def replacement(missing: str, cells: dict[str, Group], reference: Group | None = None,
                reason: str = "") -> Replacement:
    """The replacement of one missing cell among `cells`.

    `reference` is the missing cell's own description where one exists (for
    instance the kit's Liberty of a cell whose layout was refused), and the
    replacement must match its pins and functions. Without one, the nearest
    drive of the same base sets the pins and functions that a farther drive
    must match.
    """
    name = twin(missing)
    why = reason or f"no {missing} in the library"
    if name in cells:
        if reference is not None and signature(cells[name]) != signature(reference):
            raise TwinError(f"{missing}: its twin {name} has other pins or functions")
        return Replacement(missing, name, "twin", why)

    library, base, drive = split_name(missing)
    candidates = []
    for cell in cells:
        try:
            other_library, other_base, other_drive = split_name(cell)
        except TwinError:
            continue
        if other_library == PAIRS[library] and other_base == base:
            candidates.append((abs(other_drive - drive), other_drive, cell))
    if not candidates:
        raise TwinError(f"{missing}: neither its twin {name} nor another drive of {base} in "
                        f"{PAIRS[library]} is at hand, so it has no replacement")
    candidates.sort()
    wanted = signature(reference) if reference is not None else signature(cells[candidates[0][2]])
    matching = [entry for entry in candidates if signature(cells[entry[2]]) == wanted]
    if not matching:
        raise TwinError(f"{missing}: no drive of {base} in {PAIRS[library]} has its pins and functions")
    return Replacement(missing, matching[0][2], "nearest drive", why)


def resolve(wanted: list[str], cells: dict[str, Group], refused: dict[str, str] | None = None,
            references: dict[str, Group] | None = None) -> list[Replacement]:
    """A replacement for every wanted cell that `cells` lacks, in the order wanted."""
    refused = refused or {}
    references = references or {}
    rows = []
    for cell in wanted:
        if cell in cells and cell not in refused:
            continue
        reason = refused.get(cell, "")
        if reason:
            reason = f"layout refused by signoff extract: {reason}"
        rows.append(replacement(cell, {name: group for name, group in cells.items() if name not in refused},
                                references.get(cell), reason))
    return rows


def write_csv(rows: list[Replacement], path: str | os.PathLike) -> None:
    """twins.csv: one row per replacement, with the header row even when there is none."""
    try:
        with open(path, "w", newline="") as handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(COLUMNS)
            for row in rows:
                writer.writerow([row.missing, row.replacement, row.rule, row.reason])
    except OSError as error:
        raise TwinError(f"cannot write the twins list: {error.strerror}", os.fspath(path)) from None


def read_csv(path: str | os.PathLike) -> list[Replacement]:
    """Rows of a twins.csv, each checked against the twin rules."""
    filename = os.fspath(path)
    try:
        with open(filename, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TwinError(f"cannot read the twins list: {error}", filename) from None
    header = lines[0] if lines else None
    if header is None or tuple(header) != COLUMNS:
        raise TwinError(f"twins list has the header {header}, expected {', '.join(COLUMNS)}", filename, 1)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise TwinError(f"row has {len(fields)} fields, expected {len(COLUMNS)}", filename, number)
        row = Replacement(*fields)
        problem = _row_problem(row)
        if problem is not None:
            raise TwinError(problem, filename, number)
        rows.append(row)
    return rows


def _row_problem(row: Replacement) -> str | None:
    try:
        library, base, _ = split_name(row.missing)
        other_library, other_base, _ = split_name(row.replacement)
        name = twin(row.missing)
    except TwinError as error:
        return error.message
    if row.rule == "twin":
        return None if row.replacement == name else f"{row.replacement} is not the twin of {row.missing}"
    if row.rule == "nearest drive":
        if other_library != PAIRS[library] or other_base != base:
            return f"{row.replacement} is no drive of {base} in {PAIRS[library]}"
        return None
    return f"rule {row.rule}, expected twin or nearest drive"
