import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from vilscale.char.cells import cell
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.library import LibraryError, Writer
from vilscale.char.pulse_width import (
    END_RULE, HOLD_RULE, KINDS, NOT_RUN, Limits, Point, PointResult, PulseWidthError,
    characterise_pulse_width, kit_index, prove_table, pulse, read_point, run_table, walk_order,
)
from vilscale.liberty.header import KitHeader
from vilscale.liberty.parser import parse_file, parse_text
from vilscale.liberty.tree import Group
from vilscale.liberty.writer import write

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
THRESHOLDS = Thresholds()
FAST, SLOW = 0.01e-9, 1.5e-9
CASES = Path(__file__).parent / "cases" / "pulse_width"


def flop(folder, glitch=0.0):
    """The stand-in flop of controlled sources, with a glitch of glitch times the supply after each clock fall."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "flop.spice"
    text = (CASES / "flop.spice").read_text()
    assert ".param glitch=0\n" in text
    path.write_text(text.replace(".param glitch=0\n", f".param glitch={glitch}\n"))
    return path


def characterise(netlist, folder, kind, slews, **options):
    return characterise_pulse_width(cell(CELL), CORNER, THRESHOLDS, netlist, {kind: slews}, folder, kinds=(kind,),
                                    **options)


def limit(kind, slew):
    return pulse(kind, slew, THRESHOLDS).limit


# The stand-in runs side by side, two ngspice processes at a time. Every
# case that needs a result at the fast slew first takes it from "high".
@pytest.fixture(scope="module")
def runs(tmp_path_factory, extracted):
    folder = tmp_path_factory.mktemp("pulse_width")
    netlist = flop(folder / "plain")
    todo = {
        "high": (netlist, "clock_high", [SLOW, FAST], {}),
        "low": (flop(folder / "glitch_09", 0.09), "clock_low", [FAST], {}),
        "low_glitch": (flop(folder / "glitch_11", 0.11), "clock_low", [FAST], dict(limits=Limits(
            max_scout_doublings=0))),
        "high_glitch": (flop(folder / "glitch_30", 0.3), "clock_high", [FAST], dict(limits=Limits(
            resolution=2e-12))),
        "steps_8": (netlist, "clock_high", [FAST], dict(limits=Limits(resolution=2e-12, max_steps=8))),
        "reset": (netlist, "reset_low", [FAST], {}),
        "reset_high": (netlist, "reset_low_clock_high", [FAST], {}),
        "cell": (extracted[CELL], "clock_high", [SLOW], {}),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(characterise, path, folder / name, kind, slews, workers=1, **options)
                   for name, (path, kind, slews, options) in todo.items()}
        results = {name: future.result() for name, future in futures.items()}

    # brackets whose passing end reaches the width on the fourth doubling: from the
    # shortest full-swing width, it moves out by 1, 2, 4 and 8 times the first bracket
    width = results["high"].tables["clock_high"][1]
    shortest = limit("clock_high", FAST)
    first = (width - shortest) / 12
    more = {f"doublings_{count}": (netlist, "clock_high", [FAST], dict(
        fixed=(shortest + first, shortest), limits=Limits(max_doublings=count, resolution=5e-12)))
        for count in (3, 4)}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(characterise, path, folder / name, kind, slews, workers=1, **options)
                   for name, (path, kind, slews, options) in more.items()}
        results.update({name: future.result() for name, future in futures.items()})
    return results


# the stand-in flop

def test_slow_point_is_ramp_limited(runs):
    result = runs["high"]
    assert result.errors == []
    assert result.tables["clock_high"][0] == pytest.approx(limit("clock_high", SLOW), rel=1e-5)
    assert result.ramp_limited["clock_high"] == [True, False]


def test_fast_point_has_a_failing_width_above_the_shortest_pulse(runs):
    result = runs["high"]
    width = result.tables["clock_high"][1]
    assert width > limit("clock_high", FAST) + 20e-12
    # the slow point proves its width alone and hands the proof on to the fast one
    proven = result.proofs["clock_high"]["attempts"][-1]["proven"]
    assert [(item["point"], item["passing"], item["failing"]) for item in proven] == [
        ("clock_high.0", 1, NOT_RUN), ("clock_high.1", 1, 0)]
    assert result.details["clock_high"]["step"][1] == pytest.approx(limit("clock_high", FAST) / 50, rel=1e-4)


def test_reset_pulse_has_a_failing_width(runs):
    result = runs["reset"]
    assert result.errors == []
    assert result.tables["reset_low"][0] > limit("reset_low", FAST) + 20e-12
    assert result.ramp_limited["reset_low"] == [False]


def test_reset_pulse_with_the_clock_high_has_a_failing_width(runs):
    result = runs["reset_high"]
    assert result.errors == []
    assert result.tables["reset_low_clock_high"][0] > limit("reset_low_clock_high", FAST) + 20e-12


def test_clock_low_fails_past_a_tenth_of_the_rail_between_its_edges(runs):
    # The glitch follows every fast clock fall, so at 0.11 of the supply no
    # width passes and the scout fails; at 0.09 the search ends as usual.
    assert KINDS["clock_low"].rule == HOLD_RULE
    assert runs["low"].errors == []
    assert runs["low"].tables["clock_low"][0] > limit("clock_low", FAST)
    (_, _, message), = runs["low_glitch"].errors
    assert "the relaxed width still failed after the last doubling of the scout window" in message
    assert math.isnan(runs["low_glitch"].tables["clock_low"][0])


def test_clock_high_judges_the_end_of_the_window_alone(runs):
    # A glitch of 0.3 of the supply after the clock's fall recovers before the end.
    assert KINDS["clock_high"].rule == KINDS["reset_low"].rule == END_RULE
    assert runs["high_glitch"].errors == []
    assert runs["high_glitch"].tables["clock_high"][0] > limit("clock_high", FAST) + 20e-12


def test_bracket_that_never_straddles_is_an_error(runs):
    (_, _, message), = runs["doublings_3"].errors
    assert "the passing end still fails after the last doubling" in message
    assert math.isnan(runs["doublings_3"].tables["clock_high"][0])
    assert runs["doublings_4"].errors == []
    assert runs["doublings_4"].tables["clock_high"][0] == pytest.approx(runs["high"].tables["clock_high"][1],
                                                                        abs=5e-12)


def test_bisection_past_its_step_limit_is_an_error(runs):
    # 1 ns from the scout's width down to the shortest pulse takes 9 halvings to 2 ps
    assert runs["high_glitch"].details["clock_high"]["steps"][0] == 9
    (_, _, message), = runs["steps_8"].errors
    assert "the bracket is still wider than the resolution after the last bisection step" in message


def test_extracted_cell_is_ramp_limited_at_the_slowest_slew(runs):
    result = runs["cell"]
    assert result.errors == []
    assert result.ramp_limited["clock_high"] == [True]
    assert result.tables["clock_high"][0] == pytest.approx(limit("clock_high", SLOW), rel=1e-5)


# deck output

def figures(**changes):
    values = dict(width=1.5e-10, bracket=0.08e-12, limit=1.6667e-11, ramp_limited=0, steps=14, simulations=19,
                  doublings=0, scout_doublings=0, status=0, delay=3.8e-10, q_edge=2e-10, gap=1.1e-9, window=2.3e-9,
                  step=3.3e-13, proved=1, step_passing=1, step_failing=0)
    values.update(changes)
    return values


POINT = Point("clock_high", 0, FAST)


def test_point_reads_its_figures():
    result = read_point(figures(), POINT, Limits())
    assert result.width == 1.5e-10 and not result.ramp_limited


@pytest.mark.parametrize("changes, message", [
    (dict(steps=25), "25 steps is past the limit of 24"),
    (dict(doublings=4), "4 doublings is past the limit of 3"),
    (dict(status=7), "no status 7"),
    (dict(ramp_limited=2), "is not a flag"),
    (dict(step_failing=3), "is not a verdict"),
    (dict(steps=1.5), "is not a count"),
    (dict(bracket=0.11e-12), "is not within the resolution"),
    (dict(width=1e-11), "below the shortest full-swing width"),
    (dict(ramp_limited=1), "not its limit"),
    (dict(delay=0.0), "delay 0.0 is not positive"),
])
def test_garbled_figures_are_errors(changes, message):
    with pytest.raises(PulseWidthError, match=message):
        read_point(figures(**changes), POINT, Limits())


def test_missing_figure_is_an_error():
    values = figures()
    del values["q_edge"]
    with pytest.raises(PulseWidthError, match="no q_edge line"):
        read_point(values, POINT, Limits())


def test_search_error_is_the_point_error():
    result = read_point(figures(status=1, width=0.0), POINT, Limits())
    assert result.message == "clock_high.0: the passing end still fails after the last doubling"
    assert math.isnan(result.width)


def test_garbled_deck_output_is_an_error_of_the_point(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(CASES / "ngspice_garbled", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    results = run_table("* stand-in\n.end\n", tmp_path / "deck", [POINT], Limits())
    assert "vs.0.width is not a number: '1.5e-10ps'" in results[POINT].message
    assert math.isnan(results[POINT].width)


# step proof and point order

def proven_result(point, width, ramp_limited, proved, verdicts):
    values = figures(width=width, limit=limit(point.kind, point.slew), ramp_limited=int(ramp_limited),
                     proved=int(proved), step_passing=verdicts[0], step_failing=verdicts[1])
    return PointResult(width, values)


def stand_in(verdicts):
    """A simulator whose fast point carries the step proof with verdicts[divisor]."""
    calls = []

    def simulate(divisor):
        calls.append(divisor)
        slow, fast = walk_order([Point("clock_high", 0, FAST), Point("clock_high", 1, SLOW)])
        return {slow: proven_result(slow, limit("clock_high", SLOW), True, True, (1, NOT_RUN)),
                fast: proven_result(fast, 1.5e-10, False, True, verdicts.get(divisor, (1, 0)))}

    return simulate, calls


def test_walk_starts_at_the_slowest_slew_in_either_order():
    for slews in ([FAST, SLOW], [SLOW, FAST]):
        points = [Point("clock_high", row, slew) for row, slew in enumerate(slews)]
        assert walk_order(points)[0].slew == SLOW


def test_failed_step_proof_halves_the_step():
    simulate, calls = stand_in({50: (1, 1)})
    points = walk_order([Point("clock_high", 0, FAST), Point("clock_high", 1, SLOW)])
    results, record = prove_table(simulate, points, Limits())
    assert calls == [50, 100]
    assert record["divisor"] == 100 and "error" not in record
    assert all(not result.message for result in results.values())


def test_step_not_proven_after_two_halvings_is_an_error_of_every_point():
    simulate, calls = stand_in({50: (1, 1), 100: (0, 0), 200: (1, 1)})
    points = walk_order([Point("clock_high", 0, FAST), Point("clock_high", 1, SLOW)])
    results, record = prove_table(simulate, points, Limits())
    assert calls == [50, 100, 200]
    for result in results.values():
        assert "step not proven at divisor 200" in result.message and math.isnan(result.width)


def test_bracket_below_the_shortest_pulse_is_refused(extracted, tmp_path):
    shortest = limit("clock_high", FAST)
    with pytest.raises(PulseWidthError, match="shortest full-swing width"):
        characterise(extracted[CELL], tmp_path, "clock_high", [FAST], fixed=(shortest + 1e-12, shortest - 1e-13))


# kit index and Liberty

def test_kit_index_is_the_three_slews_of_each_group(kit):
    from kit_files import KIT_FILES
    path = next(path for path in KIT_FILES if "sky130_fd_sc_hd__tt_025C_1v80" in path.name)
    index = kit_index(parse_file(path, cells={CELL}), cell(CELL))
    assert index == {kind: pytest.approx([0.01e-9, 0.5e-9, 1.5e-9]) for kind in KINDS}


def test_kit_without_a_min_pulse_width_group_is_an_error():
    library = parse_text('library (nokit) { time_unit : "1ns"; leakage_power_unit : "1nW"; '
                         'capacitive_load_unit (1, pf); '
                         f'cell ("{CELL}") {{ pin (CLK) {{ direction : input; }} }} }}')
    with pytest.raises(PulseWidthError, match="no kit index for clock_high"):
        kit_index(library, cell(CELL))


def test_library_holds_a_min_pulse_width_group_on_each_pulsed_pin():
    header_path = Path(__file__).parent / "cases" / "library" / "header_ps.lib"
    header = KitHeader.read(header_path)
    writer = Writer("vilscale_test", CORNER, header.units, parse_file(header_path, cells=set()), header_path.name,
                    "test")
    group = Group("cell", [CELL], [Group("pin", ["CLK"]), Group("pin", ["RESET_B"])])
    writer.library.append(group)
    slews = [0.01e-9, 1.5e-9]
    writer.add_min_pulse_width(group, {("CLK", "rise_constraint"): (slews, [151e-12, 2.5e-9]),
                                       ("CLK", "fall_constraint"): (slews, [175e-12, 2.5e-9]),
                                       ("RESET_B", "fall_constraint"): (slews, [173e-12, 2.5e-9])})
    tree = parse_text(write(writer.library))
    template = tree.find("lu_table_template", "vilscale_pulse_width_2")
    assert template.attr("variable_1") == "related_pin_transition" and template.attr("variable_2") is None
    clock = tree.find("cell", CELL).find("pin", "CLK").find("timing")
    assert clock.attr("related_pin") == "CLK" and clock.attr("timing_type") == "min_pulse_width"
    assert clock.find("rise_constraint").complex("values").floats() == pytest.approx([151, 2500])
    assert clock.find("fall_constraint").complex("values").floats() == pytest.approx([175, 2500])
    reset = tree.find("cell", CELL).find("pin", "RESET_B").find("timing")
    assert reset.attr("related_pin") == "RESET_B" and reset.find("rise_constraint") is None
    assert reset.find("fall_constraint").complex("index_1").floats() == pytest.approx([10, 1500])


def test_pulse_on_a_pin_the_cell_lacks_is_an_error():
    header_path = Path(__file__).parent / "cases" / "library" / "header_ps.lib"
    header = KitHeader.read(header_path)
    writer = Writer("vilscale_test", CORNER, header.units, parse_file(header_path, cells=set()), header_path.name,
                    "test")
    group = Group("cell", [CELL], [Group("pin", ["CLK"])])
    with pytest.raises(LibraryError, match="no pin RESET_B"):
        writer.add_min_pulse_width(group, {("RESET_B", "fall_constraint"): ([1e-11], [1.7e-10])})


# run report

def pulse_entry():
    import numpy as np
    from vilscale.char import pulse_width
    result = pulse_width.PulseWidthResult(CELL, CORNER.name)
    for kind in KINDS:
        result.pins[kind] = "CLK" if kind.startswith("clock") else "RESET_B"
        result.index[kind] = [FAST, SLOW]
        result.tables[kind] = np.array([151e-12, limit(kind, SLOW)])
        result.ramp_limited[kind] = [False, True]
        result.details[kind] = {name: np.array([1e-12, 4e-12]) for name in pulse_width.DETAILS}
        result.details[kind].update(steps=np.array([14.0, 0.0]), simulations=np.array([19.0, 3.0]))
        result.proofs[kind] = {"divisor": 50, "cpu_s": 10.0, "attempts": [{"divisor": 50, "proven": [
            {"point": f"{kind}.1", "ramp_limited": True, "passing": 1, "failing": NOT_RUN},
            {"point": f"{kind}.0", "ramp_limited": False, "passing": 1, "failing": 0}]}]}
        result.seconds[kind] = 12.0
        result.refinement[kind] = {
            "start_ps": [10.0, 500.0, 1500.0], "size": 2, "rounds": 1,
            "crossover_ps": {"low": 94.2188, "high": 96.1328, "halvings": 8},
            "worst_midpoint": {"low_ps": 10.0, "high_ps": 94.2188, "deviation_ps": 0.412}}
    for name in ("CLK/rise_constraint", "CLK/fall_constraint", "RESET_B/fall_constraint"):
        result.off_grid[name] = {"point": 52.1e-12, "bound_ps": 2.0, "direct_ps": 155.2, "interpolated_ps": 155.6,
                                 "deviation_ps": -0.4, "passed": True}
    tables = {kind: dict(table, job="pulse_width0") for kind, table in pulse_width.report(result).items()}
    return {"cpu_s": 40.0, "peak_mb": 50.0, "ngspice_runs": 3, "errors": [], "pulse_width_tables": tables,
            "jobs": {"pulse_width0": {"cpu_s": 40.0, "wall_s": 36.0, "peak_mb": 50.0, "runs": 3}}}


def pulse_rows_of(entry):
    import json
    from vilscale.report import Fields, pulse_rows
    return pulse_rows(CELL, Fields(json.loads(json.dumps(entry)), "lib.json", ("cells", CELL)))


def test_run_report_marks_the_ramp_limited_points():
    points, kinds, refined, by_job = pulse_rows_of(pulse_entry())
    assert len(points) == 8 and len(kinds) == 4
    assert points[0] == f"| {CELL} | clock_high | CLK | rise_constraint | 10 | 151.000 | no | 1.0 | 14 |"
    assert points[1] == f"| {CELL} | clock_high | CLK | rise_constraint | 1500 | 2500.000 | ramp_limited | 4.0 | 0 |"
    assert "clock_high.1: pass; clock_high.0: pass, fail" in kinds[0]
    assert by_job == {"pulse_width0": [10.0] * 4}


def test_run_report_gives_the_refinement_and_the_off_grid_check():
    refined = pulse_rows_of(pulse_entry())[2]
    assert refined[0] == (f"| {CELL} | clock_high | 3 | 2 | 94.2188 to 96.1328 (8 halvings) | 1 | 0.412 at 10 to "
                          "94.2188 | CLK/rise_constraint | 52.100 | 155.200 | 155.600 | -0.400 (pass) |")
    assert "RESET_B/fall_constraint" in refined[3]


def test_run_report_of_a_table_without_an_interval_to_check_says_so():
    entry = pulse_entry()
    table = entry["pulse_width_tables"]["clock_low"]
    table["off_grid"] = {"point": None, "bound_ps": 2.0, "skipped": "every interval has both ends ramp limited",
                         "table": "CLK/fall_constraint"}
    table["refinement"].update(crossover_ps=None, worst_midpoint=None)
    row = pulse_rows_of(entry)[2][1]
    assert "| none | 1 | none tested |" in row and "not needed, every interval has both ends ramp limited" in row


@pytest.mark.parametrize("field", ["refinement", "off_grid"])
def test_run_report_without_the_refinement_or_off_grid_fails(field):
    from vilscale.report import ReportError
    entry = pulse_entry()
    del entry["pulse_width_tables"]["clock_high"][field]
    with pytest.raises(ReportError, match=f"no field cells/{CELL}/pulse_width_tables/clock_high/{field}"):
        pulse_rows_of(entry)


def test_run_report_with_a_garbled_off_grid_deviation_fails():
    from vilscale.report import ReportError
    entry = pulse_entry()
    entry["pulse_width_tables"]["reset_low"]["off_grid"]["deviation_ps"] = "small"
    with pytest.raises(ReportError, match="deviation_ps is 'small', not a number"):
        pulse_rows_of(entry)


def test_run_report_without_its_pulse_width_section_fails():
    from vilscale.report import ReportError
    entry = pulse_entry()
    del entry["pulse_width_tables"]
    with pytest.raises(ReportError, match="no field cells/sky130_fd_sc_hd__dfrtp_1/pulse_width_tables"):
        pulse_rows_of(entry)


def test_run_report_with_a_short_width_list_fails():
    from vilscale.report import ReportError
    entry = pulse_entry()
    entry["pulse_width_tables"]["reset_low"]["widths_ps"].pop()
    with pytest.raises(ReportError, match="widths_ps has 1 entries for 2 slews"):
        pulse_rows_of(entry)


def test_progress_line_counts_the_widths():
    from types import SimpleNamespace
    import numpy as np
    from vilscale.report import progress_line
    result = SimpleNamespace(tables={kind: np.array([1e-10, math.nan, 2e-10]) for kind in KINDS})
    line = progress_line(("pulse_width", CELL, 0, result, ["a point failed"], {"cpu_s": 180.6, "runs": 3}), 3, 2, 4)
    assert line == f"{CELL} pulse_width: error, 8 points finished, 180.6 s CPU, 3 ngspice runs; job 2 of 4"


@pytest.mark.parametrize("clock_low, clock_high", [(173e-12, 299e-12), (299e-12, 173e-12)])
def test_reset_table_takes_the_larger_width_of_the_two_clock_levels(clock_low, clock_high):
    import numpy as np
    from vilscale.char import pulse_width
    result = pulse_width.PulseWidthResult(CELL, CORNER.name)
    for kind, first in (("reset_low", clock_low), ("reset_low_clock_high", clock_high)):
        result.pins[kind] = "RESET_B"
        result.index[kind] = [FAST, SLOW]
        result.tables[kind] = np.array([first, 2.5e-9])
    assert pulse_width.tables(result) == {("RESET_B", "fall_constraint"): ([FAST, SLOW], [299e-12, 2.5e-9])}
    result.tables["reset_low"][1] = math.nan
    assert math.isnan(pulse_width.tables(result)[("RESET_B", "fall_constraint")][1][1])
