"""SPICE deck templates with @name@ placeholders.

The templates live in decks/. Placeholders are written @name@ because both
`{...}` and `$...` already mean something to ngspice. A placeholder without a
value, or a value without a placeholder, is an error.
"""

import hashlib
import re
from importlib.resources import files
from pathlib import Path

from vilscale.spice.models import COPY_NAME, ModelError, check_netlist

# decks/ ships as the package vilscale.decks, so an installed copy finds its templates too
DECKS = files("vilscale.decks")
PLACEHOLDER = re.compile(r"@([A-Za-z_][A-Za-z0-9_]*)@")


class DeckError(Exception):
    pass


# the cut-down model copy that cell decks load; the flow points it into its build folder
MODELS = Path("build") / "models" / COPY_NAME


def use_models(path):
    """Make cell decks load the model copy at path."""
    global MODELS
    MODELS = Path(path)


def models_path():
    path = Path(MODELS).resolve()
    if not path.is_file():
        raise DeckError(f"model copy not found: {path}; write it with `vilscale models`")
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
    """Placeholders every cell deck shares: the cell, corner, models and netlist.

    A netlist that names a device the model copy lacks is an error naming it.
    """
    models = models_path()
    try:
        check_netlist(netlist, models)
    except ModelError as error:
        raise DeckError(str(error)) from None
    return {
        "cell": cell.name,
        "corner": corner.name,
        "models": models,
        "section": corner.section,
        "netlist": Path(netlist).resolve(),
        "vdd": corner.vdd,
        "temp": corner.temp,
    }
