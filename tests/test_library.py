from pathlib import Path

import pytest

from vilscale.char.arcs import ArcResult
from vilscale.char.cells import cell
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.library import LibraryError, Writer
from vilscale.liberty.header import KitHeader
from vilscale.liberty.parser import parse_file, parse_text
from vilscale.liberty.table import Table
from vilscale.liberty.writer import write

CASES = Path(__file__).parent / "cases" / "library"
SLEWS = [10e-12, 500e-12]
LOADS = [1e-15, 20e-15]


def inverter_library(header_path):
    header = KitHeader.read(header_path)
    kit_tree = parse_file(header_path, cells=set())
    writer = Writer("vilscale_test", Corner.parse("tt_025C_1v80"), header.units, kit_tree, header_path.name, "test")
    inverter = cell("sky130_fd_sc_hd__inv_8")
    result = ArcResult(inverter.arcs[0], SLEWS, LOADS)
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            base = 10e-12 * (1 + row) + 1e-12 * column
            result.points[(slew, load)] = {"cell_rise": base, "cell_fall": 2 * base,
                                           "rise_transition": 3 * base, "fall_transition": 4 * base}
    writer.add_cell(inverter, 11.26, {"A": (19e-15, 18e-15)}, [(inverter.arcs[0], result)], {},
                    max(SLEWS), {"Y": max(LOADS)})
    return parse_text(write(writer.library))


def table_of(library, name):
    pin = library.find("cell", "sky130_fd_sc_hd__inv_8").find("pin", "Y")
    return Table.from_group(pin.find("timing").find(name))


def test_values_are_written_in_the_header_units():
    library = inverter_library(CASES / "header_ps.lib")
    cell_rise = table_of(library, "cell_rise")
    # 20 ps at slew 500 ps and load 1 fF, written in ps with indices in ps and fF
    assert cell_rise.lookup(500.0, 1.0) == pytest.approx(20.0)
    assert table_of(library, "fall_transition").lookup(10.0, 20.0) == pytest.approx(44.0)
    pin = library.find("cell", "sky130_fd_sc_hd__inv_8").find("pin", "A")
    assert float(pin.attr("rise_capacitance")) == pytest.approx(19.0)
    assert float(pin.attr("fall_capacitance")) == pytest.approx(18.0)


def test_header_conventions_are_the_kit_header_s():
    library = inverter_library(CASES / "header_ps.lib")
    assert library.attr("time_unit") == "1ps"
    assert library.attr("slew_derate_from_library") == "0.75"
    assert library.complex("capacitive_load_unit").strings[1].strip('"') == "ff"


def test_header_without_thresholds_fails(tmp_path):
    text = (CASES / "header_ps.lib").read_text().replace("    input_threshold_pct_rise : 50.0;\n", "")
    path = tmp_path / "no_threshold.lib"
    path.write_text(text)
    with pytest.raises(Exception, match="input_threshold_pct_rise"):
        inverter_library(path)


def test_table_shape_must_match_its_index():
    header = KitHeader.read(CASES / "header_ps.lib")
    writer = Writer("x", Corner.parse("tt_025C_1v80"), header.units, parse_file(CASES / "header_ps.lib"),
                    "header_ps.lib", "test")
    with pytest.raises(LibraryError, match="shape"):
        writer.table("delay", "cell_rise", [1, 2], [1, 2, 3], [[1, 2, 3]])


def test_rise_and_fall_thresholds_drawn_as_one_ramp():
    thresholds = Thresholds(derate=0.75)
    # 20 to 80 percent is 0.6 of the swing, so a 0.1 ns slew at derate 0.75 is a 125 ps ramp
    assert thresholds.ramp(0.1e-9, "rise") == pytest.approx(125e-12)
