from dataclasses import replace
from pathlib import Path

import pytest

from constraint_model import Model
from vilscale.char.cells import cell
from vilscale.char.constraint_grid import (
    Table, characterise_refined, interpolate, largest_cell, liberty_tables, misses, open_intervals, worst_midpoint,
    worst_row,
)
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.library import Writer
from vilscale.liberty.header import KitHeader
from vilscale.liberty.parser import parse_file

FLOP = cell("sky130_fd_sc_hd__dfrtp_1")
CORNER = Corner.parse("tt_025C_1v80")
INDEX = [0.01e-9, 0.5e-9, 1.5e-9]
PS = 1e-12
NS = 1e-9
SETUP_RISE = ("D", "CLK", "setup_rising", "rise")
HEADER = Path(__file__).parent / "cases" / "library" / "header_ps.lib"


def plane(x, y):
    return 100 * PS + 50 * PS * x / NS - 20 * PS * y / NS


def tent(value, middle, half_width):
    return max(0.0, 1 - abs(value - middle) / half_width)


def refine(formula, **options):
    model = Model(lambda kind, edge, x, y: formula(x, y), keys=(SETUP_RISE,), **options.pop("model", {}))
    result = characterise_refined(FLOP, CORNER, Thresholds(), "netlist", INDEX, INDEX, "unused", constraints=model,
                                  **options)
    return result, result.tables[SETUP_RISE], model


# bilinear lookup

def test_interpolation_inside_the_last_interval_of_both_axes():
    # every corner differs, and the point lies off the grid in both axes
    values = [[1, 2, 4], [3, 5, 8], [7, 11, 20]]
    assert interpolate([0, 1, 3], [0, 2, 5], values, 2, 4) == pytest.approx(12.0)
    assert interpolate([0, 1, 3], [0, 2, 5], values, 0.5, 1) == pytest.approx((1 + 2 + 3 + 5) / 4)


def test_interpolation_past_the_last_value_extrapolates_the_last_interval():
    values = [[1, 2, 4], [3, 5, 8], [7, 11, 20]]
    assert interpolate([0, 1, 3], [0, 2, 5], values, 4, 6) == pytest.approx(30.0)


@pytest.mark.parametrize("index_1, cell_found", [([0, 1, 3], (1, 0)), ([0, 2, 3], (0, 0))])
def test_largest_cell_in_either_order(index_1, cell_found):
    assert largest_cell(index_1, [0, 1]) == cell_found


@pytest.mark.parametrize("rows", [[(0, 1.5, 2), (0, 1.2, 2)], [(0, 1.2, 2), (0, 1.5, 2)]])
def test_worst_row_in_either_order(rows):
    assert worst_row(rows) == pytest.approx(0.5)


# refinement

def test_linear_table_keeps_its_start_grid():
    result, table, model = refine(plane)
    assert result.errors == [] and result.gate_misses == []
    assert (table.index_1, table.index_2) == (INDEX, INDEX)
    assert table.rounds == {"related": 1, "constrained": 1}
    assert worst_midpoint(table) == pytest.approx(0.0, abs=1e-18)
    # the start call, one call a tested interval and the off-grid point
    assert len(model.calls) == 1 + 2 + 2 + 1


@pytest.mark.parametrize("bump, size", [(1.0 * PS, 3), (1.001 * PS, 4)])
def test_midpoint_joins_its_axis_only_past_one_picosecond(bump, size):
    result, table, model = refine(lambda x, y: plane(x, y) + bump * tent(x, 1.0 * NS, 0.5 * NS))
    assert len(table.index_1) == size and table.index_2 == INDEX
    assert result.errors == []
    # the related midpoint 1 ns was bisected at every constrained value in a call of its own
    assert ((1.0 * NS,), tuple(INDEX), (SETUP_RISE,)) in model.calls


@pytest.mark.parametrize("bump, missed", [(2.0 * PS, False), (2.001 * PS, True)])
def test_closing_midpoint_past_two_picoseconds_is_a_miss(bump, missed):
    # the first round splits 0.5 to 1.5 ns at 1 ns, and the closing test finds the second bump at 0.75 ns,
    # which is zero at 0.5, 1 and 1.5 ns and so unseen by the round
    formula = lambda x, y: plane(x, y) + 3 * PS * tent(x, 1.0 * NS, 0.5 * NS) + bump * tent(x, 0.75 * NS, 0.25 * NS)
    result, table, model = refine(formula, max_rounds=1)
    assert len(table.index_1) == 4
    [opened] = [interval for interval in open_intervals(table) if interval.deviation is not None]
    assert (opened.low, opened.high) == pytest.approx((0.5 * NS, 1.0 * NS))
    assert opened.deviation == pytest.approx(bump)
    assert bool(misses(table)) == missed
    assert any("past the 2 ps bound" in error for error in result.errors) == missed


def test_closing_test_measures_the_halves_of_the_last_split_and_adds_no_point():
    result, table, model = refine(lambda x, y: plane(x, y) + 3 * PS * tent(x, 1.0 * NS, 0.5 * NS), max_rounds=1)
    assert table.index_1 == pytest.approx([0.01 * NS, 0.5 * NS, 1.0 * NS, 1.5 * NS]) and table.index_2 == INDEX
    for middle in (0.75 * NS, 1.25 * NS):
        assert ((middle,), tuple(INDEX), (SETUP_RISE,)) in model.calls
    assert [interval for interval in open_intervals(table) if interval.deviation is None] == []
    # the split interval's own 3 ps no longer counts, because both its halves were measured
    assert worst_midpoint(table) == pytest.approx(0.0, abs=1e-18) and result.errors == []


def test_rounds_stop_at_three_per_axis():
    result, table, _ = refine(lambda x, y: plane(x, y) + 200 * PS * (x / NS) ** 0.5)
    # two intervals double at most three times
    assert table.rounds["related"] == 3 and len(table.index_1) <= 17
    assert result.errors and "past the 2 ps bound" in result.errors[0]


def test_point_error_stops_the_table_and_leaves_the_off_grid_check_undone():
    result, table, model = refine(plane, model={"failing": [(SETUP_RISE, INDEX[1], INDEX[1])]})
    assert table.off_grid is None and len(model.calls) == 1
    assert result.errors == ["D/setup_rising/rise: at (0.5, 0.5) ns: Q never made its move"]


# off-grid check

def centre_bump(height):
    return lambda x, y: plane(x, y) + height * tent(x, 1.0 * NS, 0.5 * NS) * tent(y, 1.0 * NS, 0.5 * NS)


@pytest.mark.parametrize("height, passed", [(1.999 * PS, True), (2.001 * PS, False)])
def test_off_grid_point_just_past_two_picoseconds_fails_the_gate(height, passed):
    result, table, _ = refine(centre_bump(height))
    assert table.off_grid["point"] == pytest.approx([1.0 * NS, 1.0 * NS])
    assert table.off_grid["deviation_ps"] == pytest.approx(height / PS, abs=1e-3)
    assert table.off_grid["passed"] == passed
    assert bool(result.gate_misses) != passed
    if not passed:
        [gate] = result.gate_misses
        assert gate["key"] == "vilscale:gate:sky130_fd_sc_hd__dfrtp_1/D/setup_rising/rise"
        assert "2.001 ps apart, past 2 ps" in gate["reason"]


def test_off_grid_point_that_gives_no_value_fails_the_gate():
    result, table, _ = refine(plane, model={"failing": [(SETUP_RISE, 1.0 * NS, 1.0 * NS)]})
    [gate] = result.gate_misses
    assert "could not be bisected, so the check did not run" in gate["reason"]
    assert table.off_grid["error"] == "Q never made its move"


# per-table index in the library

def test_each_table_is_written_on_its_own_index():
    tables = {}
    for edge, index_1 in (("rise", INDEX), ("fall", [0.01e-9, 0.5e-9, 1.0e-9, 1.5e-9])):
        key = ("D", "CLK", "setup_rising", edge)
        tables[key] = Table(key, index_1, INDEX, {(x, y): plane(x, y) for x in index_1 for y in INDEX})
    grouped = liberty_tables(tables)[("D", "CLK", "setup_rising")]
    assert len(grouped["fall"]["index_1"]) == 4 and len(grouped["rise"]["index_1"]) == 3

    header = KitHeader.read(HEADER)
    writer = Writer("test", CORNER, header.units, parse_file(HEADER, cells=set()), HEADER.name, "test")
    for edge in ("rise", "fall"):
        table = grouped[edge]
        group = writer.table("constraint", f"{edge}_constraint", table["index_1"], table["index_2"], table["values"])
        assert group.args == [f"vilscale_constraint_{len(table['index_1'])}x3"]
    assert sorted(writer.templates) == ["vilscale_constraint_3x3", "vilscale_constraint_4x3"]


def test_library_report_gives_the_refinement_and_the_off_grid_point(tmp_path):
    from vilscale.char.arcs import TABLES, ArcResult
    from vilscale.char.flow import assemble, prepare
    from vilscale.report import read_json, render

    model = Model(lambda kind, edge, x, y: plane(x, y) + (1.5 * PS if kind == "hold_rising" else 0.0)
                  * tent(x, 1.0 * NS, 0.5 * NS))
    result = characterise_refined(FLOP, CORNER, Thresholds(), "netlist", INDEX, INDEX, "unused", constraints=model)
    setup = prepare([FLOP.name], CORNER.name)
    # the description narrowed to the clock arc and the D pair, whose jobs this case stands in for
    setup.cells = [replace(setup.cells[0], arcs=FLOP.arcs[:1], constraints=FLOP.constraints[:1], flop=None)]
    cost = {"cpu_s": 1.0, "wall_s": 1.0, "peak_mb": 30.0, "runs": 1}
    arc = ArcResult(FLOP.arcs[0], [1e-11, 1e-9], [1e-15, 1e-14])
    arc.points = {(slew, load): {name: 3e-10 for name in TABLES} for slew in arc.slews for load in arc.loads}
    arc.rounds = {"slew": 0, "load": 0}
    arc.proof = {"point": [1e-11, 1e-15], "divisors": [50, 100], "steps": [1e-13, 5e-14], "difference": 1e-4,
                 "table": "cell_rise"}
    constraint_cost = dict(cost, cpu_s=sum(entry["cpu_s"] for table in result.tables.values()
                                           for entry in table.calls))
    outcomes = {("arc", FLOP.name, 0): (arc, [], cost),
                ("capacitance", FLOP.name, 0): ({pin: (2e-15, 2e-15) for pin in FLOP.inputs}, [], cost),
                ("constraints", FLOP.name, 0): (result, [], constraint_cost)}
    hashes = {"models": "m", "models_sha256": "0123456789abcdef", "netlists_sha256": {FLOP.name: "fedcba9876543210"}}
    path, _ = assemble(setup, outcomes, "test", tmp_path, hashes)

    library = path.read_text()
    assert "vilscale_constraint_4x3" in library and "vilscale_constraint_3x3" in library
    text = render("test", read_json(path.with_suffix(".report.json")), [])
    # the kept midpoint splits the 1.5 ps interval, so the final grid's worst is that of its halves
    assert (f"| {FLOP.name} | D/hold_rising/rise | 3 x 3 | 4 x 3 | 2, 1 | 0.000 | 8 | 50 to 50 | 0.75, 1 | "
            "118.250 | 118.250 |" in text)
    assert f"| {FLOP.name} | D/setup_rising/rise | 3 x 3 | 3 x 3 | 1, 1 | 0.000 | 6 | 50 to 50 | 1, 1 | " in text
