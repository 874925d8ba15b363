"""Extracted netlists of kit cells through `signoff extract`."""

import functools
import shutil
import subprocess
from pathlib import Path

from vilscale.files import check_folder, read_text
from vilscale.kit import LIBRARIES, KitError, kit_lef, library_of


class NetlistError(Exception):
    pass


@functools.lru_cache(maxsize=None)
def kit_cells(library):
    """Names of the cells a kit library holds, from the MACRO statements of its LEF."""
    return frozenset(line.split()[1] for line in read_text(kit_lef(library)).splitlines()
                     if line.startswith("MACRO ") and len(line.split()) > 1)


def extract(cells, config, out="build/extracted"):
    """Run `signoff extract` with parasitics = "c" and return {cell: path}."""
    # signoff extract reports a cell of an unknown library as a refused layout, so name it here first
    unknown = []
    for cell in cells:
        try:
            library_of(cell)
        except KitError:
            unknown.append(cell)
    if unknown:
        raise NetlistError(f"unknown kit library for {', '.join(unknown)}; "
                           f"the installed libraries are {', '.join(LIBRARIES)}")

    # signoff extract reports a misspelt cell as a refused layout too
    missing = [cell for cell in cells if cell not in kit_cells(library_of(cell))]
    if missing:
        raise NetlistError("; ".join(f"{cell}: no such cell in {library_of(cell)} "
                                     f"(no MACRO in {kit_lef(library_of(cell))})" for cell in missing))

    if shutil.which("signoff") is None:
        raise NetlistError("signoff is not on PATH; it is needed to extract the kit layouts")
    if not Path(config).is_file():
        raise NetlistError(f"signoff configuration not found: {config}")
    out = Path(out)
    check_folder(out)
    completed = subprocess.run(["signoff", "extract", str(config), *cells, "--to", str(out)],
                               capture_output=True, text=True)
    output = completed.stdout + completed.stderr

    refused = {}
    for line in output.splitlines():
        words = line.split(None, 2)
        if len(words) >= 2 and words[0] == "FAIL":
            refused[words[1].rstrip(":")] = words[2] if len(words) > 2 else line
    if refused:
        raise NetlistError("; ".join(f"{cell}: layout refused by signoff extract: {message}"
                                     for cell, message in refused.items()))
    if completed.returncode != 0:
        raise NetlistError(f"signoff extract exited with {completed.returncode}: {output.strip()}")

    paths = {}
    for cell in cells:
        path = out / f"{cell}.spice"
        if not path.is_file():
            raise NetlistError(f"{cell}: signoff extract wrote no {path}")
        paths[cell] = path
    return paths
