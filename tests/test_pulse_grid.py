import math

import pytest

from vilscale.char.cells import cell
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.pulse_grid import (
    GridError, KindTable, characterise_refined_pulse_width, check_off_grid, find_crossover, linear, miss_reason,
    refine, widest_interval, worst_midpoint,
)
from vilscale.char.pulse_width import KINDS, PointResult, pulse, report, tables

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
THRESHOLDS = Thresholds()
KIT = [0.01e-9, 0.5e-9, 1.5e-9]


def ramp(slew):
    return pulse("clock_high", slew, THRESHOLDS).limit


def flop_width(slew, base=150e-12, slope=0.1):
    """A width that meets the full ramp near 0.09 ns, above which the point is ramp limited."""
    bisected = base + slope * slew
    return (ramp(slew), True) if ramp(slew) >= bisected else (bisected, False)


def point(width, limited):
    return PointResult(width, {"ramp_limited": int(limited), "steps": 12.0, "simulations": 15.0,
                               "delay": 1e-10, "step": 1e-12})


class StandIn:
    """simulate(kind, slews, name) from model(kind, slew, name, table), recording every call."""

    def __init__(self, model, tables=None):
        self.model = model
        self.tables = tables or {}
        self.calls = []

    def __call__(self, kind, slews, name):
        self.calls.append((kind, name, list(slews)))
        found = {slew: point(*self.model(kind, slew, name, self.tables.get(kind))) for slew in slews}
        return found, {"name": name, "slews": list(slews), "divisor": 50,
                       "proof": {"divisor": 50, "attempts": []}, "transients": 15 * len(slews), "cpu_s": 1.0,
                       "wall_s": 1.0}


def start_table(model, slews=KIT, kind="clock_high"):
    table = KindTable(kind, start=sorted(slews))
    simulate = StandIn(model, {kind: table})
    results, _ = simulate(kind, table.start, "start")
    table.points.update(results)
    simulate.calls.clear()
    return table, simulate


def neighbours(table, slew):
    index = table.index
    low = max(value for value in index if value < slew)
    high = min(value for value in index if value > slew)
    return low, high


def offset_model(offsets, base=lambda slew: (150e-12 + 0.1 * slew, False)):
    """The mean of a midpoint's table neighbours plus offsets[name]; start points follow base."""
    def model(kind, slew, name, table):
        if name == "start":
            return base(slew)
        low, high = neighbours(table, slew)
        mean = 0.5 * (table.width(low) + table.width(high))
        return mean + offsets.get(name, 0.0), False
    return model


# crossover

@pytest.mark.parametrize("reverse", [False, True])
def test_crossover_brackets_the_verdict_change_in_either_order(reverse):
    def model(kind, slew, name, table):
        width, limited = flop_width(slew)
        return (width, not limited) if reverse else (width, limited)

    table, simulate = start_table(model)
    find_crossover(table, simulate)
    assert not table.errors
    low, high = table.crossover["low"], table.crossover["high"]
    corner = 150e-12 / (1 / 0.6 - 0.1)
    assert low < corner < high and high - low <= 2e-12
    assert table.limited(low) == reverse and table.limited(high) != reverse
    assert table.index == sorted([*KIT, low, high])
    assert table.crossover["halvings"] == len(simulate.calls) == 8


def test_crossover_past_ten_halvings_is_an_error():
    table, simulate = start_table(lambda kind, slew, name, table: flop_width(slew), slews=[0.01e-9, 5e-9])
    find_crossover(table, simulate)
    assert len(simulate.calls) == 10
    assert table.crossover is None
    assert table.errors and "still wider than 2 ps after 10 halvings" in table.errors[0][1]


def test_verdict_that_changes_twice_is_an_error():
    def model(kind, slew, name, table):
        return 3e-10, slew == 0.5e-9

    table, simulate = start_table(model)
    find_crossover(table, simulate)
    assert "changes 2 times" in table.errors[0][1] and not simulate.calls


@pytest.mark.parametrize("limited", [True, False])
def test_uniform_verdict_has_no_crossover(limited):
    table, simulate = start_table(lambda kind, slew, name, table: (ramp(slew) if limited else 1e-10 + slew, limited))
    find_crossover(table, simulate)
    assert table.crossover is None and not simulate.calls and not table.errors


# midpoint refinement

@pytest.mark.parametrize("offset, joins", [(1.001e-12, True), (1e-12, False)])
def test_midpoint_joins_only_past_one_picosecond(offset, joins):
    table, simulate = start_table(offset_model({"round1": offset}), slews=[0.01e-9, 0.5e-9])
    refine(table, simulate)
    assert (0.255e-9 in table.points) == joins
    assert table.rounds == (2 if joins else 1)


@pytest.mark.parametrize("offset, miss", [(2.001e-12, True), (1.999e-12, False)])
def test_closing_midpoint_past_two_picoseconds_is_a_miss(offset, miss):
    offsets = {"round1": 1.5e-12, "round2": 1.5e-12, "round3": 1.5e-12, "closing": offset}
    table, simulate = start_table(offset_model(offsets), slews=[0.01e-9, 0.5e-9])
    refine(table, simulate)
    assert [call[1] for call in simulate.calls] == ["round1", "round2", "round3", "closing"]
    assert len(table.points) == 9 and len(table.closing) == 8
    assert (miss_reason(table) is not None) == miss
    assert worst_midpoint(table)[1] == pytest.approx(offset, abs=1e-18)


def test_intervals_with_both_ends_ramp_limited_are_never_tested():
    table, simulate = start_table(lambda kind, slew, name, table: (ramp(slew), True))
    refine(table, simulate)
    assert not simulate.calls and table.rounds == 0 and worst_midpoint(table) is None


def test_table_without_a_ramp_limited_point_tests_every_interval():
    table, simulate = start_table(offset_model({}))
    refine(table, simulate)
    assert simulate.calls == [("clock_high", "round1", [0.255e-9, 1e-9])]
    assert miss_reason(table) is None and worst_midpoint(table)[1] < 1e-15


# off-grid check

def test_interpolation_in_the_last_interval_and_beyond():
    index, values = [1.0, 2.0, 4.0], [10.0, 20.0, 60.0]
    assert linear(index, values, 3.0) == 40.0
    assert linear(index, values, 5.0) == 80.0
    assert linear(index, values, 1.5) == 15.0
    with pytest.raises(GridError):
        linear([1.0], [10.0], 1.0)


@pytest.mark.parametrize("index, expected", [([0.0, 1.0, 3.0], (1.0, 3.0)), ([0.0, 2.0, 3.0], (0.0, 2.0)),
                                             ([0.0, 1.0, 2.0], (0.0, 1.0))])
def test_widest_interval_takes_the_first_of_equal_widths(index, expected):
    assert widest_interval(index, [False, False, False]) == expected


def test_widest_interval_skips_both_ends_ramp_limited():
    assert widest_interval([0.0, 1.0, 3.0], [False, True, True]) == (0.0, 1.0)
    assert widest_interval([0.0, 1.0, 3.0], [True, True, True]) is None


@pytest.mark.parametrize("deviation, passed", [(1.999e-12, True), (2.001e-12, False), (-2.001e-12, False)])
def test_off_grid_deviation_past_two_picoseconds_fails(deviation, passed):
    def model(kind, slew, name, table):
        if name == "offgrid":
            return linear(table.index, [table.width(value) for value in table.index], slew) + deviation, False
        return 150e-12 + 0.1 * slew, False

    table, simulate = start_table(model)
    entry, gate = check_off_grid("CLK/rise_constraint", [table], simulate)
    assert entry["point"] == pytest.approx(1e-9)
    assert entry["passed"] == passed and (gate is None) == passed
    assert entry["deviation_ps"] == pytest.approx(deviation * 1e12, abs=1e-4)


def test_off_grid_of_a_fully_ramp_limited_table_is_recorded_as_not_needed():
    table, simulate = start_table(lambda kind, slew, name, table: (ramp(slew), True))
    entry, gate = check_off_grid("CLK/rise_constraint", [table], simulate)
    assert gate is None and entry["point"] is None and "ramp limited" in entry["skipped"]
    assert not simulate.calls


def test_off_grid_of_a_one_slew_table_is_an_error():
    table, simulate = start_table(lambda kind, slew, name, table: (ramp(slew), True), slews=[0.5e-9])
    with pytest.raises(GridError, match="1 slews has no interval"):
        check_off_grid("CLK/rise_constraint", [table], simulate)


def test_off_grid_point_that_fails_is_a_gate_miss():
    def model(kind, slew, name, table):
        return (math.nan, False) if name == "offgrid" else (150e-12 + 0.1 * slew, False)

    table, simulate = start_table(model)
    original = simulate.__call__

    def failing(kind, slews, name):
        found, record = original(kind, slews, name)
        if name == "offgrid":
            found = {slew: PointResult(message="Q at the end of the window is not a number") for slew in slews}
        return found, record

    entry, gate = check_off_grid("CLK/rise_constraint", [table], failing)
    assert "could not be bisected" in gate and "error" in entry


# the job

def job(model, index=None, **options):
    simulate = StandIn(model)
    result = characterise_refined_pulse_width(cell(CELL), CORNER, THRESHOLDS, None,
                                              index or {kind: KIT for kind in KINDS}, "unused", simulate=simulate,
                                              workers=1, **options)
    return result, simulate


def test_job_refines_the_corner_and_gives_the_reset_kinds_one_index():
    def model(kind, slew, name, table):
        base = 150e-12 if kind != "reset_low" else 300e-12
        return flop_width(slew, base)

    result, _ = job(model)
    assert not result.errors and not result.gate_misses
    assert result.index["reset_low"] == result.index["reset_low_clock_high"]
    assert len(result.index["reset_low"]) > len(result.index["clock_high"])
    assert result.refinement["clock_high"]["crossover_ps"]["halvings"] == 8
    written = tables(result)
    slews, widths = written[("RESET_B", "fall_constraint")]
    assert widths == [max(flop_width(slew, 150e-12)[0], flop_width(slew, 300e-12)[0]) for slew in slews]
    assert set(result.off_grid) == {"CLK/rise_constraint", "CLK/fall_constraint", "RESET_B/fall_constraint"}
    assert all(entry["passed"] for entry in result.off_grid.values())
    entries = report(result)
    assert entries["clock_high"]["cpu_s"] == sum(call["cpu_s"] for call in result.refinement["clock_high"]["calls"])


def test_off_grid_miss_is_a_gate_miss_of_the_job():
    def model(kind, slew, name, table):
        width, limited = flop_width(slew)
        return (width + 3e-12 if name == "offgrid" and kind == "clock_low" else width), limited

    result, _ = job(model)
    assert [miss["key"] for miss in result.gate_misses] == [
        f"vilscale:gate:{CELL}/CLK/fall_constraint/min_pulse_width"]
    assert any(where == "off-grid" for _, where, _ in result.errors)


def test_point_error_is_an_error_of_its_kind_alone():
    def model(kind, slew, name, table):
        return (math.nan, False) if kind == "clock_low" and slew == 1.5e-9 else flop_width(slew)

    simulate = StandIn(model)

    def failing(kind, slews, name):
        found, record = simulate(kind, slews, name)
        for slew, result in found.items():
            if math.isnan(result.width):
                result.message = f"{kind}.{slew}: the passing end still fails after the last doubling"
        return found, record

    result = characterise_refined_pulse_width(cell(CELL), CORNER, THRESHOLDS, None, {kind: KIT for kind in KINDS},
                                              "unused", simulate=failing, workers=1)
    assert {kind for kind, _, _ in result.errors} == {"clock_low"}
    assert "CLK/fall_constraint" not in result.off_grid and "CLK/rise_constraint" in result.off_grid


def test_call_that_returns_no_result_for_a_slew_is_an_error():
    simulate = StandIn(lambda kind, slew, name, table: flop_width(slew))

    def short(kind, slews, name):
        found, record = simulate(kind, slews, name)
        return ({} if name == "round1" else found), record

    result = characterise_refined_pulse_width(cell(CELL), CORNER, THRESHOLDS, None, {"clock_high": KIT}, "unused",
                                              kinds=("clock_high",), simulate=short, workers=1)
    assert result.errors and all(message == "no result" for _, _, message in result.errors)
    assert not result.off_grid


def test_flow_counts_pulse_width_gate_misses():
    from types import SimpleNamespace
    from vilscale.char.flow import gate_misses
    miss = {"key": f"vilscale:gate:{CELL}/CLK/rise_constraint/min_pulse_width", "reason": "off"}
    outcomes = {("pulse_width", CELL, 0): (SimpleNamespace(gate_misses=[miss]), ["off"], {})}
    assert gate_misses(cell(CELL), outcomes) == [miss]


class UnroundedStandIn(StandIn):
    def __call__(self, kind, slews, name):
        found, record = super().__call__(kind, slews, name)
        # each call rounds to 0.0 s, while its ngspice CPU was 0.04 s
        return found, dict(record, cpu_s=0.0, cpu_unrounded_s=0.04)


def test_kind_cpu_adds_its_calls_before_rounding():
    def model(kind, slew, name, table):
        return flop_width(slew, 150e-12)

    simulate = UnroundedStandIn(model)
    result = characterise_refined_pulse_width(cell(CELL), CORNER, THRESHOLDS, None, {"clock_high": KIT}, "unused",
                                              simulate=simulate, workers=1, kinds=("clock_high",))
    calls = [entry for entry in simulate.calls if entry[0] == "clock_high"]
    assert len(calls) > 2
    assert result.proofs["clock_high"]["cpu_s"] == round(0.04 * len(calls), 1)
