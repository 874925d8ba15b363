import gzip
import re

import pytest

from vilscale.liberty import CellGrids, KitHeader, LibertyError, parse_text
from vilscale.liberty.header import THRESHOLDS

from kit_files import HD_TT, HDLL_TT, SMALL


def small_with(tmp_path, old, new):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / "case.lib"
    path.write_text(text.replace(old, new))
    return path


# Expected kit values come from a plain text scan of the kit file, so that no
# kit number is copied into the repository.

def scanned(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    return float(match.group(1))


def scanned_list(text, name):
    match = re.search(rf'{name}\("([^"]*)"\)', text)
    return [float(item) for item in match.group(1).split(",")]


# Headers

def test_small_header():
    header = KitHeader.read(SMALL)
    assert header.name == "vilscale_small"
    assert header.delay_model == "table_lookup"
    assert header.units.time == 1e-9
    assert header.input_threshold_pct_rise == 50.0
    assert header.slew_lower_threshold_pct_fall == 20.0
    assert header.slew_upper_threshold_pct_rise == 80.0
    assert header.slew_derate_from_library == 1.0
    assert (header.nom_process, header.nom_voltage, header.nom_temperature) == (1.0, 1.8, 25.0)
    assert header.default_operating_conditions == "typical"
    conditions = header.operating_conditions["typical"]
    assert (conditions.voltage, conditions.process, conditions.temperature) == (1.8, 1.0, 25.0)
    assert conditions.tree_type == "balanced_tree"
    assert header.voltage_map == {"VPWR": 1.8, "VGND": 0.0}


@pytest.mark.usefixtures("kit")
def test_kit_header_hd():
    header = KitHeader.read(HD_TT)
    text = HD_TT.read_text()[:20000]
    assert header.name == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.delay_model == "table_lookup"
    for name in THRESHOLDS + ("slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature"):
        assert getattr(header, name) == scanned(text, name), name
    assert header.units.time == 1e-9
    assert header.units.capacitance == 1e-12
    assert header.default_operating_conditions in header.operating_conditions
    maps = re.findall(r'voltage_map\("(\w+)", ([-0-9.]+)\)', text)
    assert header.voltage_map == {name: float(value) for name, value in maps}


@pytest.mark.usefixtures("kit")
def test_kit_header_hdll_gzipped():
    header = KitHeader.read(HDLL_TT)
    text = gzip.decompress(HDLL_TT.read_bytes()).decode()[:20000]
    assert header.name == "sky130_fd_sc_hdll__tt_025C_1v80"
    # hdll states its own slew derating, so the Liberty default must not show up
    assert header.slew_derate_from_library == scanned(text, "slew_derate_from_library")
    assert header.slew_derate_from_library != 1.0


def test_unknown_unit_fails(tmp_path):
    path = small_with(tmp_path, 'time_unit : "1ns"', 'time_unit : "1nsec"')
    with pytest.raises(LibertyError, match=r"case.lib:6: time_unit: unknown unit '1nsec'"):
        KitHeader.read(path)


def test_missing_thresholds_fail(tmp_path):
    text = SMALL.read_text()
    stripped = re.sub(r"^\s*\w+_threshold_pct_\w+ : .*\n", "", text, flags=re.M)
    path = tmp_path / "case.lib"
    path.write_text(stripped)
    with pytest.raises(LibertyError, match="case.lib:2: library has no input_threshold_pct_rise"):
        KitHeader.read(path)


@pytest.mark.parametrize("name", THRESHOLDS)
def test_each_threshold_is_required(tmp_path, name):
    line = re.search(rf"^ *{name} : .*\n", SMALL.read_text(), re.M).group(0)
    with pytest.raises(LibertyError, match=f"no {name}"):
        KitHeader.read(small_with(tmp_path, line, ""))


def test_threshold_limits(tmp_path):
    line = "output_threshold_pct_rise : 50.0;"
    assert KitHeader.read(small_with(tmp_path, line, line.replace("50.0", "100.0"))).output_threshold_pct_rise == 100
    with pytest.raises(LibertyError, match="outside 0 to 100"):
        KitHeader.read(small_with(tmp_path, line, line.replace("50.0", "100.5")))
    with pytest.raises(LibertyError, match="outside 0 to 100"):
        KitHeader.read(small_with(tmp_path, line, line.replace("50.0", "-0.5")))


def test_slew_thresholds_must_be_ordered(tmp_path):
    line = "slew_lower_threshold_pct_fall : 20.0;"
    assert KitHeader.read(small_with(tmp_path, line, line.replace("20.0", "79.9"))).slew_lower_threshold_pct_fall == 79.9
    with pytest.raises(LibertyError, match="slew_lower_threshold_pct_fall 80.0 is not below"):
        KitHeader.read(small_with(tmp_path, line, line.replace("20.0", "80.0")))


def test_slew_derate_limits(tmp_path):
    anchor = "    nom_process : 1.0;\n"
    for value, accepted in (("0.5", True), ("1.0", True), ("1.01", False), ("0", False)):
        path = small_with(tmp_path, anchor, anchor + f"    slew_derate_from_library : {value};\n")
        if accepted:
            assert KitHeader.read(path).slew_derate_from_library == float(value)
        else:
            with pytest.raises(LibertyError, match="slew_derate_from_library"):
                KitHeader.read(path)


def test_unknown_default_operating_conditions_fail(tmp_path):
    path = small_with(tmp_path, 'default_operating_conditions : "typical"', 'default_operating_conditions : "fast"')
    with pytest.raises(LibertyError, match="names fast"):
        KitHeader.read(path)


def test_voltage_map_given_twice_fails(tmp_path):
    path = small_with(tmp_path, 'voltage_map("VGND", 0.0);', 'voltage_map("VPWR", 0.0);')
    with pytest.raises(LibertyError, match="VPWR is given twice"):
        KitHeader.read(path)


# Cell grids

def test_small_cell_grids():
    grids = KitHeader.cell_grids(SMALL, "small_inv")
    rise = grids.grid("Y", "A", "cell_rise")
    assert rise.template == "delay_3x3"
    assert (rise.variable_1, rise.variable_2) == ("input_net_transition", "total_output_net_capacitance")
    assert rise.index_1 == pytest.approx((1e-11, 1e-10, 1e-9), rel=1e-12)
    assert rise.index_2 == pytest.approx((1e-15, 1e-14, 1e-13), rel=1e-12)
    # cell_fall has no index of its own and takes the template one
    assert grids.grid("Y", "A", "cell_fall").index_2 == rise.index_2
    assert grids.max_capacitance == pytest.approx({"Y": 1e-13}, rel=1e-12)


def test_small_constraint_grids():
    grids = KitHeader.cell_grids(SMALL, "small_dff")
    setup = grids.grid("D", "CLK", "rise_constraint", "setup_rising")
    assert setup.shape == (2, 2)
    assert setup.index_1 == pytest.approx((5e-11, 5e-10), rel=1e-12)
    assert grids.grid("Q", "CLK", "cell_rise").shape == ()
    with pytest.raises(LookupError, match="setup_rising; hold_rising"):
        grids.grid("D", "CLK", "rise_constraint")
    with pytest.raises(KeyError, match="no fall_constraint"):
        grids.grid("D", "CLK", "fall_constraint")


def test_arcs_told_apart_by_timing_sense():
    arc = '            timing () {\n                related_pin : "A";\n'
    extra = arc + '                timing_sense : "positive_unate";\n                cell_rise (scalar) { values("0.1"); }\n            }\n'
    assert arc in SMALL.read_text()
    text = SMALL.read_text().replace(arc, extra + arc)
    grids = CellGrids.from_library(parse_text(text), "small_inv")
    assert grids.grid("Y", "A", "cell_rise", timing_sense="positive_unate").shape == ()
    assert grids.grid("Y", "A", "cell_rise", timing_sense="negative_unate").shape == (3, 3)
    with pytest.raises(LookupError, match="timing_sense"):
        grids.grid("Y", "A", "cell_rise")


def test_cell_grid_errors(tmp_path):
    with pytest.raises(LibertyError, match="small.lib.*has no cell absent"):
        KitHeader.cell_grids(SMALL, "absent")
    path = small_with(tmp_path, 'variable_2 : "total_output_net_capacitance";', 'variable_2 : "output_net_length";')
    with pytest.raises(LibertyError, match="case.lib:.*output_net_length"):
        KitHeader.cell_grids(path, "small_inv")
    path = small_with(tmp_path, 'cell_rise ("delay_3x3")', 'cell_rise ("delay_9x9")')
    with pytest.raises(LibertyError, match="delay_9x9"):
        KitHeader.cell_grids(path, "small_inv")


@pytest.mark.usefixtures("kit")
def test_kit_inverter_grids():
    grids = KitHeader.cell_grids(HD_TT, "sky130_fd_sc_hd__inv_8")
    rise = grids.grid("Y", "A", "cell_rise")
    assert rise.shape == (7, 7)
    assert rise.variable_2 == "total_output_net_capacitance"

    text = HD_TT.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__inv_8")'):]
    table = cell[cell.index("cell_rise ("):]
    assert rise.index_1 == pytest.approx([value * 1e-9 for value in scanned_list(table, "index_1")], rel=1e-12)
    assert rise.index_2 == pytest.approx([value * 1e-12 for value in scanned_list(table, "index_2")], rel=1e-12)
    # loads run from below a femtofarad to above a picofarad
    assert rise.index_2[0] < 1e-15 and rise.index_2[-1] > 1e-12
    assert grids.max_capacitance["Y"] == pytest.approx(scanned(cell, "max_capacitance") * 1e-12, rel=1e-12)
    assert set(key.table for key in grids.tables) == {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}


@pytest.mark.usefixtures("kit")
def test_kit_flop_constraint_grids():
    grids = KitHeader.cell_grids(HD_TT, "sky130_fd_sc_hd__dfxtp_1")
    setup = grids.grid("D", "CLK", "rise_constraint", "setup_rising")
    assert (setup.variable_1, setup.variable_2) == ("related_pin_transition", "constrained_pin_transition")
    text = HD_TT.read_text()
    cell = text[text.index('cell ("sky130_fd_sc_hd__dfxtp_1")'):]
    pin = cell[cell.index('pin ("D")'):]
    table = pin[pin.index("rise_constraint ("):]
    assert setup.index_1 == pytest.approx([value * 1e-9 for value in scanned_list(table, "index_1")], rel=1e-12)
    assert len(setup.index_2) == len(scanned_list(table, "index_2"))
    with pytest.raises(LookupError, match="several"):
        grids.grid("D", "CLK", "rise_constraint")
