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

    @property
    def tables(self):
        """The tables the arc's timing group holds; a clear arc only makes its output fall."""
        if self.sequence == "clear":
            return ("cell_fall", "fall_transition")
        return ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

    @property
    def when(self):
        """The side state as a Liberty Boolean expression ("A2&!B1"), or None without one."""
        if not self.states:
            return None
        return "&".join(pin if level else f"!{pin}" for pin, level in self.states)

    @property
    def sdf_cond(self):
        """The side state in the kit's SDF spelling ("A2==1'b1&&B1==1'b0"), or None without one."""
        if not self.states:
            return None
        return "&&".join(f"{pin}==1'b{1 if level else 0}" for pin, level in self.states)

    @property
    def label(self):
        """Related pin, output and side state, e.g. "B1->Y when !A1&A2"."""
        text = f"{self.related}->{self.output}"
        return text if self.when is None else f"{text} when {self.when}"

    @property
    def key(self):
        """The arc's part of a pending key, e.g. "B1-Y/!A1&A2"."""
        text = f"{self.related}-{self.output}"
        return text if self.when is None else f"{text}/{self.when}"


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
    "sky130_fd_sc_hd__a21oi_2": Cell(
        name="sky130_fd_sc_hd__a21oi_2",
        inputs=("A1", "A2", "B1"),
        outputs={"Y": "(!((A1&A2)|B1))"},
        arcs=(
            Arc("A1", "Y", "combinational", "negative_unate", states=(("A2", 1), ("B1", 0))),
            Arc("A2", "Y", "combinational", "negative_unate", states=(("A1", 1), ("B1", 0))),
            Arc("B1", "Y", "combinational", "negative_unate", states=(("A1", 0), ("A2", 0))),
            Arc("B1", "Y", "combinational", "negative_unate", states=(("A1", 0), ("A2", 1))),
            Arc("B1", "Y", "combinational", "negative_unate", states=(("A1", 1), ("A2", 0))),
        ),
    ),
    "sky130_fd_sc_hd__nand2_1": Cell(
        name="sky130_fd_sc_hd__nand2_1",
        inputs=("A", "B"),
        outputs={"Y": "(!(A&B))"},
        arcs=(
            Arc("A", "Y", "combinational", "negative_unate", states=(("B", 1),)),
            Arc("B", "Y", "combinational", "negative_unate", states=(("A", 1),)),
        ),
    ),
    "sky130_fd_sc_hd__buf_1": Cell(
        name="sky130_fd_sc_hd__buf_1",
        inputs=("A",),
        outputs={"X": "(A)"},
        arcs=(Arc("A", "X", "combinational", "positive_unate"),),
    ),
    "sky130_fd_sc_hd__dfrtp_1": Cell(
        name="sky130_fd_sc_hd__dfrtp_1",
        inputs=("CLK", "D", "RESET_B"),
        outputs={"Q": "IQ"},
        clocks=("CLK",),
        flop=Flop(clocked_on="CLK", next_state="D", clear="!RESET_B"),
        arcs=(
            Arc("CLK", "Q", "rising_edge", "non_unate", sequence="flop"),
            Arc("RESET_B", "Q", "clear", "positive_unate", states=(("CLK", 0),), sequence="clear"),
            Arc("RESET_B", "Q", "clear", "positive_unate", states=(("CLK", 1),), sequence="clear"),
        ),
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
