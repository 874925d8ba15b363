"""The cells we characterise and what their pins do.

Each entry gives the logic of one kit cell as our own description: pin
directions, the output function, the flip-flop group, the delay arcs with the
side states that sensitise them, and the constraint pairs. Port order and
supply names come from the extracted netlist at run time.
"""

from dataclasses import dataclass, field
from pathlib import Path

from vilscale.files import FileError, read_text

SUPPLIES = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}


@dataclass(frozen=True)
class Arc:
    related: str
    output: str
    timing_type: str
    timing_sense: str
    states: tuple = ()
    sequence: str = "combinational"


@dataclass(frozen=True)
class Constraint:
    pin: str
    related: str
    kinds: tuple = ("setup_rising", "hold_rising")


@dataclass(frozen=True)
class Flop:
    clocked_on: str
    next_state: str
    clear: str = ""
    preset: str = ""


@dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: dict
    arcs: tuple
    clocks: tuple = ()
    flop: Flop | None = None
    constraints: tuple = ()
    idle: dict = field(default_factory=dict)


CELLS = {
    "sky130_fd_sc_hd__inv_8": Cell(
        name="sky130_fd_sc_hd__inv_8",
        inputs=("A",),
        outputs={"Y": "(!A)"},
        arcs=(Arc("A", "Y", "combinational", "negative_unate"),),
    ),
    "sky130_fd_sc_hdll__inv_8": Cell(
        name="sky130_fd_sc_hdll__inv_8",
        inputs=("A",),
        outputs={"Y": "(!A)"},
        arcs=(Arc("A", "Y", "combinational", "negative_unate"),),
    ),
    "sky130_fd_sc_hd__dfrtp_1": Cell(
        name="sky130_fd_sc_hd__dfrtp_1",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ"},
        clocks=("CLK",),
        flop=Flop(clocked_on="CLK", next_state="D", clear="!RESET_B"),
        arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", sequence="flop"),),
        constraints=(Constraint("D", "CLK"), Constraint("RESET_B", "CLK", kinds=("recovery_rising", "removal_rising"))),
        idle={"RESET_B": 1},
    ),
}


class CellError(Exception):
    pass


def cell(name):
    if name not in CELLS:
        known = ", ".join(sorted(CELLS))
        raise CellError(f"{name}: no description of this cell (known: {known})")
    return CELLS[name]


def netlist_ports(path):
    """Name and ports of the first subcircuit of a netlist."""
    name, ports, _ = subcircuit(path)
    return name, ports


def subcircuit(path):
    """Name, ports and line number of the first `.subckt` line of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"netlist not found: {path}")
    try:
        text = read_text(path)
    except FileError as error:
        raise CellError(str(error)) from None
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise CellError(f"{path}:{number}: .subckt line without a subcircuit name")
            return words[1], words[2:], number
    raise CellError(f"{path}: no .subckt line")


def check_ports(cell, path):
    """Fail unless the netlist's subcircuit is the cell and has every pin and supply of it as a port."""
    name, ports, number = subcircuit(path)
    if name != cell.name:
        raise CellError(f"{path}:{number}: subcircuit {name}, where {cell.name} was expected")
    missing = [pin for pin in (*cell.inputs, *cell.outputs, *SUPPLIES) if pin not in ports]
    if missing:
        raise CellError(f"{path}:{number}: subcircuit {name} has no port {', '.join(missing)}")
    return ports
