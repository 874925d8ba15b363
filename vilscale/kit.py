"""Where the installed kits keep their Liberty files and LEF."""

import os
import re
from pathlib import Path

LIBRARIES = {
    "sky130_fd_sc_hd": {
        "liberty": "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib",
        "lef": "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef",
    },
    "sky130_fd_sc_hdll": {
        "liberty": "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz",
        "lef": "sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef",
    },
}


class KitError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def library_of(cell):
    prefix = cell.split("__")[0]
    if "__" not in cell or prefix not in LIBRARIES:
        raise KitError(f"{cell}: not a cell of an installed kit library ({', '.join(LIBRARIES)})")
    return prefix


def kit_liberty(library, corner):
    if library not in LIBRARIES:
        raise KitError(f"{library}: no such kit library here ({', '.join(LIBRARIES)})")
    path = pdk_root() / LIBRARIES[library]["liberty"].format(corner=corner)
    if not path.is_file():
        raise KitError(f"{library} ships no Liberty for {corner}: {path} not found")
    return path


def kit_lef(library):
    if library not in LIBRARIES:
        raise KitError(f"{library}: no such kit library here ({', '.join(LIBRARIES)})")
    path = pdk_root() / LIBRARIES[library]["lef"]
    if not path.is_file():
        raise KitError(f"{library}: LEF not found: {path}")
    return path


def lef_area(path, cell):
    """Cell area in square micrometres from the SIZE statement of its MACRO."""
    inside = False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == ["MACRO", cell]:
            inside = True
        elif inside and words[:1] == ["END"] and words[1:2] == [cell]:
            break
        elif inside and words[:1] == ["SIZE"]:
            match = re.match(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", line.strip())
            if not match:
                raise KitError(f"{path}: unreadable SIZE of {cell}: {line.strip()}")
            return float(match.group(1)) * float(match.group(2))
    raise KitError(f"{path}: no MACRO {cell} with a SIZE")
