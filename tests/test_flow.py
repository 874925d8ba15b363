import json

import pytest

from vilscale.char.arcs import TABLES, ArcResult
from vilscale.char.flow import assemble, kit_grid, prepare
from vilscale.liberty.parser import parse_file

INV = "sky130_fd_sc_hd__inv_8"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
COST = {"cpu_s": 1.0, "wall_s": 1.0, "peak_mb": 30.0, "runs": 1}


def inverter_outcomes(setup):
    inverter = setup.cells[0]
    slews, loads = kit_grid(setup.kit_tree, setup.header.units, inverter).arcs[0]
    result = ArcResult(inverter.arcs[0], slews, loads)
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            result.points[(slew, load)] = {name: (1 + row + column) * 1e-11 for name in TABLES}
    return {
        ("arc", INV, 0): (result, [], COST),
        ("capacitance", INV, 0): ({"A": (19e-15, 18e-15)}, [], COST),
    }


def test_cell_with_an_error_is_left_out_and_the_rest_written(tmp_path):
    setup = prepare([INV, FLOP], "tt_025C_1v80")
    outcomes = inverter_outcomes(setup)
    outcomes[("arc", FLOP, 0)] = (None, ["CLK->Q at slew 1e-11 s: measure cell_rise failed"], COST)
    outcomes[("capacitance", FLOP, 0)] = ({"CLK": (2e-15, 2e-15), "D": (2e-15, 2e-15), "RESET_B": (4e-15, 4e-15)},
                                          [], COST)
    path, report = assemble(setup, outcomes, "test", tmp_path)

    library = parse_file(path)
    assert library.find("cell", INV) is not None
    assert library.find("cell", FLOP) is None
    assert "measure cell_rise failed" in report["left_out"][FLOP][0]
    written = json.loads(path.with_suffix(".report.json").read_text())
    assert list(written["left_out"]) == [FLOP]


def test_job_that_never_ran_leaves_its_cell_out(tmp_path):
    setup = prepare([INV], "tt_025C_1v80")
    outcomes = inverter_outcomes(setup)
    del outcomes[("capacitance", INV, 0)]
    path, report = assemble(setup, outcomes, "test", tmp_path)
    assert "never ran" in report["left_out"][INV][0]
    assert parse_file(path).find("cell", INV) is None


def test_written_tables_keep_the_kit_grid_and_our_values(tmp_path):
    setup = prepare([INV], "tt_025C_1v80")
    path, _ = assemble(setup, inverter_outcomes(setup), "test", tmp_path)
    timing = parse_file(path).find("cell", INV).find("pin", "Y").find("timing")
    values = timing.find("cell_rise").complex("values").rows()
    assert len(values) == 7 and len(values[0]) == 7
    # 1e-11 s is 0.01 in the hd kit's nanoseconds
    assert values[0][0] == pytest.approx(0.01) and values[6][6] == pytest.approx(0.13)


def test_cells_of_two_libraries_are_refused():
    with pytest.raises(Exception, match="one library at a time"):
        prepare([INV, "sky130_fd_sc_hdll__inv_8"], "tt_025C_1v80")


@pytest.mark.parametrize("peaks", [(30.0, 90.0), (90.0, 30.0)])
def test_report_keeps_the_larger_peak_memory_in_either_order(tmp_path, peaks):
    setup = prepare([INV], "tt_025C_1v80")
    outcomes = inverter_outcomes(setup)
    for key, peak in zip((("arc", INV, 0), ("capacitance", INV, 0)), peaks):
        result, errors, _ = outcomes[key]
        outcomes[key] = (result, errors, dict(COST, peak_mb=peak))
    _, report = assemble(setup, outcomes, "test", tmp_path)
    assert report["cells"][INV]["peak_mb"] == 90.0
