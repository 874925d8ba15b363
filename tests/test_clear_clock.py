"""The clear arc of hd dfrtp_1 in every clock and data level at the reset's fall.

Each row of tests/cases/clear_clock/cases.csv is simulated with the test's own
deck (fixed edge times, a 1 ps step) and compared with the clear group of the
committed hd library whose `when` allows the row's levels. signoff's
`[[rebuilt]]` holds that library to the one CI has just built. The deck shares
with the characterisation only the extracted netlist, the model copy, ngspice
and its runner, and the thresholds read from the library's header.
"""

import csv
from pathlib import Path

import pytest

from vilscale.char.library import Expression
from vilscale.char.cells import netlist_ports
from vilscale.liberty.parser import parse_file
from vilscale.liberty.table import Table
from vilscale.liberty.units import Units
from vilscale.spice.run import run_deck

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "clear_clock"
LIBRARY = ROOT / "examples" / "vilscale_sky130_fd_sc_hd__tt_025C_1v80.lib"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
VDD = 1.8
LEVELS = {"high": 1, "low": 0}

# the specification's accuracy rule: 5% or 2 ps, whichever is larger
RELATIVE, ABSOLUTE = 0.05, 2e-12

# the deck's last rising clock edge and the reset's fall, in seconds
LAST_EDGE = 1.55e-9
RESET_FALL = LAST_EDGE + 1.5e-9


def rows():
    with open(CASES / "cases.csv", newline="") as handle:
        return list(csv.DictReader(handle))


def library():
    tree = parse_file(LIBRARY)
    header = {name: float(tree.attr(name)) for name in (
        "input_threshold_pct_fall", "output_threshold_pct_fall", "slew_lower_threshold_pct_fall",
        "slew_upper_threshold_pct_fall", "slew_derate_from_library")}
    return tree, header, Units.from_library(tree)


def clear_groups(tree, clock, data):
    """The clear groups of Q whose when allows the clock and data levels."""
    pin = tree.find("cell", FLOP).find("pin", "Q")
    found = []
    for timing in pin.findall("timing"):
        if timing.attr("timing_type") != "clear":
            continue
        when = timing.attr("when")
        if when is None or Expression(when).value({"CLK": clock, "D": data}):
            found.append(timing)
    return found


def simulate(folder, netlist, models, clock, data, slew, load, header):
    ramp = slew * header["slew_derate_from_library"] / (
        (header["slew_upper_threshold_pct_fall"] - header["slew_lower_threshold_pct_fall"]) / 100)
    _, ports = netlist_ports(netlist)
    values = {
        "cell": FLOP, "clock_state": "high" if clock else "low", "data_state": "high" if data else "low",
        "models": models, "netlist": netlist, "ports": " ".join(ports), "load": f"{load:.6e}",
        "reset_fall": f"{RESET_FALL:.6e}", "reset_low": f"{RESET_FALL + ramp:.6e}",
        "clock_end": f"{VDD * clock}",
        "data_end": f"{VDD * data}", "stop": f"{RESET_FALL + ramp + 2e-9:.6e}",
        "delay_level": f"{header['input_threshold_pct_fall'] / 100 * VDD:.6g}",
        "upper_level": f"{header['slew_upper_threshold_pct_fall'] / 100 * VDD:.6g}",
        "lower_level": f"{header['slew_lower_threshold_pct_fall'] / 100 * VDD:.6g}",
    }
    text = (CASES / "clear.sp").read_text()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    assert "@" not in text.split("\n", 1)[1], "a placeholder of clear.sp has no value"
    return run_deck(text, folder, ("prepared", "cell_fall", "fall_transition", "final"), name="clear")


def test_levels_of_the_test_deck_come_from_the_library_header():
    _, header, _ = library()
    assert header["input_threshold_pct_fall"] == header["output_threshold_pct_fall"]


@pytest.mark.parametrize("row", rows(), ids=lambda row: "-".join(row.values()))
def test_clear_group_holds_in_every_clock_and_data_level(row, tmp_path, extracted, model_copy):
    clock, data = LEVELS[row["clock"]], LEVELS[row["data"]]
    slew, load = float(row["reset_slew_ns"]) * 1e-9, float(row["load_ff"]) * 1e-15
    tree, header, units = library()
    groups = clear_groups(tree, clock, data)
    assert len(groups) == 1, f"{len(groups)} clear groups allow CLK={clock} D={data}"

    figures = simulate(tmp_path, extracted[FLOP], model_copy, clock, data, slew, load, header)
    assert figures["prepared"] > 0.9 * VDD, "Q was not set before the reset's fall"
    assert figures["final"] < 0.1 * VDD, "Q did not fall to its rail"

    errors = []
    for name in ("cell_fall", "fall_transition"):
        table = Table.from_group(groups[0].find(name))
        expected = table.lookup(slew / units.time, load / units.capacitance) * units.time
        measured = figures[name] / (header["slew_derate_from_library"] if name == "fall_transition" else 1)
        bound = max(RELATIVE * measured, ABSOLUTE)
        if abs(expected - measured) > bound:
            errors.append(f"{name}: table {expected * 1e12:.2f} ps, ngspice {measured * 1e12:.2f} ps "
                          f"({100 * (expected / measured - 1):+.1f}%)")
    assert not errors, "; ".join(errors)
