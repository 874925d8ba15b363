"""SPICE deck templates with @name@ placeholders.

The templates live in decks/. Placeholders are written @name@ because both
`{...}` and `$...` already mean something to ngspice. A placeholder without a
value, or a value without a placeholder, is an error.
"""

import hashlib
import os
import re
from pathlib import Path

DECKS = Path(__file__).resolve().parents[2] / "decks"
PLACEHOLDER = re.compile(r"@([A-Za-z_][A-Za-z0-9_]*)@")


class DeckError(Exception):
    pass


def models_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise DeckError(f"device models not found: {path}")
    return path


def render(template, values):
    path = DECKS / template
    if not path.is_file():
        raise DeckError(f"deck template not found: {path}")
    text = path.read_text()
    names = set(PLACEHOLDER.findall(text))
    missing = sorted(names - values.keys())
    unused = sorted(values.keys() - names)
    if missing:
        raise DeckError(f"{template}: no value for {', '.join(missing)}")
    if unused:
        raise DeckError(f"{template}: no placeholder for {', '.join(unused)}")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def deck_hash(text):
    return hashlib.sha256(text.encode()).hexdigest()[:16]


def si(value):
    return f"{value:.6e}"


def cell_values(cell, corner, netlist):
    """Placeholders every cell deck shares: the cell, corner, models and netlist."""
    return {
        "cell": cell.name,
        "corner": corner.name,
        "models": models_path(),
        "section": corner.section,
        "netlist": Path(netlist).resolve(),
        "vdd": corner.vdd,
        "temp": corner.temp,
    }
