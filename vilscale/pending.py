"""The pending list: what is not met or not built yet, a row each.

A row is a key and its reason. Keys of signoff checks are NAME:CHECK or
NAME:CHECK:ITEM; the project's own rows start with `vilscale:`. The accuracy
gates (the kit median, delays and slews between points, the timed paths) are
never waived here, so a row that would stand for one of them is an error.
"""

import re
from dataclasses import dataclass
from pathlib import Path

KEY = re.compile(r"^[A-Za-z0-9_*.-]+(:[A-Za-z0-9_*./\[\]!&-]+){1,2}$")
GATES = ("reference", "arcs")
PROJECT_GATES = ("vilscale:gate:",)


class PendingError(Exception):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: pending list not found")
    data = path.read_bytes()
    try:
        text = data.decode()
    except UnicodeDecodeError as error:
        line = data[:error.start].count(b"\n") + 1
        raise PendingError(f"{path}:{line}: not UTF-8 text") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a row of a key and a reason: {line.strip()!r}")
        rows.append(Row(parts[0], parts[1].strip(), number))
    first = {}
    for row in rows:
        if row.key in first:
            raise PendingError(f"{path}:{row.line}: key {row.key} listed twice, first at line {first[row.key]}")
        first[row.key] = row.line
    return rows


def gate_rows(rows):
    """Rows that would waive an accuracy gate."""
    found = []
    for row in rows:
        parts = row.key.split(":")
        if parts[0] != "vilscale" and parts[1] in GATES:
            found.append(row)
        elif row.key.startswith(PROJECT_GATES):
            found.append(row)
    return found


def check_pending(path):
    rows = read_pending(path)
    waived = gate_rows(rows)
    if waived:
        raise PendingError("accuracy gates may not stand on the pending list: "
                           + ", ".join(f"{row.key} (line {row.line})" for row in waived))
    return rows
