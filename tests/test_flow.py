import functools
import json
import os
import time
from types import SimpleNamespace

import numpy as np
import pytest

from vilscale.char import flow
from vilscale.char.arcs import TABLES, ArcResult
from vilscale.char.cells import cell as describe
from vilscale.char.constraint_grid import Table
from vilscale.char.flow import FlowError, assemble, kit_grid, prepare
from vilscale.files import FileError
from vilscale.liberty.parser import parse_file
from vilscale.report import ReportError, progress_line, write_report
from vilscale.spice.models import COPY_NAME

INV = "sky130_fd_sc_hd__inv_8"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
COST = {"cpu_s": 1.0, "wall_s": 1.0, "peak_mb": 30.0, "runs": 1}


def inverter_outcomes(setup):
    inverter = setup.cells[0]
    slews, loads = kit_grid(setup.kit_tree, inverter).arcs[0]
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


def test_job_figures_and_the_cell_total_are_written_per_job(tmp_path):
    setup = prepare([INV], "tt_025C_1v80")
    outcomes = inverter_outcomes(setup)
    for key, peak in zip((("arc", INV, 0), ("capacitance", INV, 0)), (30.04, 90.06)):
        result, errors, _ = outcomes[key]
        outcomes[key] = (result, errors, {"cpu_s": 1.04, "wall_s": 2.0, "peak_mb": peak, "runs": 3})
    _, report = assemble(setup, outcomes, "test", tmp_path)
    entry = report["cells"][INV]
    assert entry["jobs"]["arc0"] == {"cpu_s": 1.0, "wall_s": 2.0, "peak_mb": 30.0, "runs": 3}
    assert entry["jobs"]["capacitance0"]["peak_mb"] == 90.1
    # rounded once from 2.08 s, where rounding after each job would give 2.0 s
    assert entry["cpu_s"] == 2.1 and entry["ngspice_runs"] == 6 and entry["peak_mb"] == 90.1
    assert entry["tables"]["A->Y"]["job"] == "arc0"


def test_report_reads_what_assemble_writes_and_needs_the_content_hashes(tmp_path):
    setup = prepare([INV], "tt_025C_1v80")
    hashes = {"models": "sky130.lib.spice", "models_sha256": "0123456789abcdef",
              "netlists_sha256": {INV: "fedcba9876543210"}}
    outcomes = inverter_outcomes(setup)
    result = outcomes[("arc", INV, 0)][0]
    result.rounds = {"slew": 1, "load": 1}
    result.proof = {"point": [result.slews[0], result.loads[0]], "divisors": [result.divisor, 2 * result.divisor],
                    "steps": [1.5e-13, 7.5e-14], "difference": 9e-5, "table": "fall_transition"}
    path, _ = assemble(setup, outcomes, "test", tmp_path / "with", hashes)
    text = write_report("test", path.with_suffix(".report.json"), None, None, tmp_path / "run.md")
    assert f"| {INV} | A->Y | 7 x 7 |" in text and f"| {INV} | arc0 (A->Y) | 1.0 | 1.0 | 30.0 | 1 |" in text
    assert f"- {INV}: 1.0 + 1.0 = 2.0 s, against the cell's total of 2.0 s." in text

    path, _ = assemble(setup, inverter_outcomes(setup), "test", tmp_path / "without")
    with pytest.raises(ReportError, match=r"\.report\.json: no field models_sha256"):
        write_report("test", path.with_suffix(".report.json"), None, None, tmp_path / "run.md")


def arc_result(cell, index, grid, failed=()):
    arc = describe(cell).arcs[index]
    slews, loads = grid
    result = ArcResult(arc, slews, loads)
    result.points = {(slew, load): {} for slew in slews for load in loads if (slew, load) not in failed}
    result.errors = [(point, "no crossing") for point in failed]
    return result


def constraint_result(nan=False):
    index = [1e-11, 5e-10, 1.5e-9]
    tables = {}
    for kind, edge in (("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"),
                       ("hold_rising", "fall")):
        table = Table(("D", "CLK", kind, edge), index, index, {(x, y): 1e-10 for x in index for y in index})
        tables[table.key] = table
    if nan:
        del tables[("D", "CLK", "hold_rising", "fall")].values[(index[2], index[2])]
    return SimpleNamespace(tables=tables)


@pytest.mark.parametrize("outcome, inputs, line", [
    (("arc", INV, 0, arc_result(INV, 0, ([1e-11, 2e-11, 3e-11], [1e-15, 2e-15])), [], COST), 1,
     f"{INV} arc0: done, 6 of 6 points, 1.0 s CPU, 1 ngspice runs; job 2 of 7"),
    (("arc", INV, 0, arc_result(INV, 0, ([1e-11, 2e-11], [1e-15]), failed=[(2e-11, 1e-15)]), ["no crossing"], COST),
     1, f"{INV} arc0: error, 1 points finished, 1.0 s CPU, 1 ngspice runs; job 2 of 7"),
    (("capacitance", FLOP, 0, {"CLK": (1e-15, 1e-15), "D": (2e-15, 2e-15), "RESET_B": (3e-15, 3e-15)}, [], COST), 3,
     f"{FLOP} capacitance: done, 6 of 6 points, 1.0 s CPU, 1 ngspice runs; job 2 of 7"),
    (("capacitance", FLOP, 0, {"CLK": (1e-15, 1e-15)}, ["capacitance of D: no charge"], COST), 3,
     f"{FLOP} capacitance: error, 2 points finished, 1.0 s CPU, 1 ngspice runs; job 2 of 7"),
    (("constraints", FLOP, 0, constraint_result(), [], dict(COST, cpu_s=891.94)), 3,
     f"{FLOP} constraints: done, 36 of 36 points, 891.9 s CPU, 1 ngspice runs; job 2 of 7"),
    (("constraints", FLOP, 0, constraint_result(nan=True), ["hold fall: at (2, 2): no pass"], COST), 3,
     f"{FLOP} constraints: error, 35 points finished, 1.0 s CPU, 1 ngspice runs; job 2 of 7"),
    (("constraints", FLOP, 0, None, ["constraints: ConstraintError: no bracket"], COST), 3,
     f"{FLOP} constraints: error, 0 points finished, 1.0 s CPU, 1 ngspice runs; job 2 of 7"),
])
def test_progress_line_gives_points_cpu_and_jobs_done(outcome, inputs, line):
    assert progress_line(outcome, inputs, 2, 7) == line


def test_progress_line_of_an_unknown_job_fails():
    with pytest.raises(ReportError, match="'nokit'"):
        progress_line(("nokit", INV, 0, None, [], COST), 1, 1, 1)


# the job submitted first ends last
DELAYS = {"constraints": 1.1, "pulse_width": 0.8, "arc": 0.5, "capacitance": 0.0}


def stand_in(job):
    """A job without ngspice, as run_job returns it."""
    kind, name, index, context = job
    delay = DELAYS[kind] + (0.2 * index if kind == "arc" else 0.0)
    time.sleep(delay)
    if kind == "arc":
        result = arc_result(name, index, context["grid"].arcs[index])
    elif kind == "capacitance":
        result = {pin: (1e-15, 1e-15) for pin in describe(name).inputs}
    elif kind == "pulse_width":
        result = SimpleNamespace(tables={kind: np.full(3, 1e-10) for kind in ("clock_high", "clock_low", "reset_low",
                                                                 "reset_low_clock_high")})
    else:
        result = constraint_result()
    return kind, name, index, result, [], dict(COST, cpu_s=delay + 0.25)


def stand_in_build(tmp_path):
    """A build folder with a model copy of section tt and a netlist of the flop, neither of which ngspice reads."""
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / COPY_NAME).write_text("* stand-in model copy\n.lib tt\n.endl tt\n")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{FLOP}.spice").write_text(
        f"* stand-in netlist\n.subckt {FLOP} CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    return tmp_path


def test_progress_lines_come_in_the_order_the_jobs_end(tmp_path, monkeypatch, capsys):
    build = stand_in_build(tmp_path)
    monkeypatch.setattr(flow, "run_job", stand_in)
    monkeypatch.setattr(flow, "assemble", lambda setup, outcomes, *arguments: outcomes)

    [outcomes] = flow.characterise([FLOP], "tt_025C_1v80", "test", tmp_path / "lib", jobs=7, build=build)
    assert sorted(outcomes) == [("arc", FLOP, 0), ("arc", FLOP, 1), ("arc", FLOP, 2), ("capacitance", FLOP, 0),
                                ("constraints", FLOP, 0), ("constraints", FLOP, 1), ("pulse_width", FLOP, 0)]
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        f"7 jobs at tt_025C_1v80, --jobs 7 on a CPU affinity of {len(os.sched_getaffinity(0))}",
        f"{FLOP} capacitance: done, 6 of 6 points, 0.2 s CPU, 1 ngspice runs; job 1 of 7",
        f"{FLOP} arc0: done, 49 of 49 points, 0.8 s CPU, 1 ngspice runs; job 2 of 7",
        f"{FLOP} arc1: done, 49 of 49 points, 0.9 s CPU, 1 ngspice runs; job 3 of 7",
        f"{FLOP} pulse_width: done, 12 of 12 points, 1.1 s CPU, 1 ngspice runs; job 4 of 7",
        f"{FLOP} arc2: done, 49 of 49 points, 1.1 s CPU, 1 ngspice runs; job 5 of 7",
        f"{FLOP} constraints: done, 36 of 36 points, 1.4 s CPU, 1 ngspice runs; job 6 of 7",
        f"{FLOP} constraints: done, 36 of 36 points, 1.4 s CPU, 1 ngspice runs; job 7 of 7",
    ]


def failing(job):
    kind, name, index, _ = job
    return kind, name, index, None, [f"{kind}: NgspiceError: stand-in"], COST


def test_every_job_failing_writes_no_library(tmp_path, monkeypatch):
    build = stand_in_build(tmp_path)
    monkeypatch.setattr(flow, "run_job", failing)
    with pytest.raises(FlowError, match=f"every one of the 7 jobs failed, so no library was written; "
                                        f"the first, {FLOP} constraints0: constraints: NgspiceError: stand-in$"):
        flow.characterise([FLOP], "tt_025C_1v80", "test", tmp_path / "lib", jobs=1, build=build)
    assert not (tmp_path / "lib").exists()


def some_failing(failed, job):
    return failing(job) if job[0] in failed else stand_in(job)


@pytest.mark.parametrize("failed", [("arc", "capacitance"), ("capacitance", "constraints")])
def test_one_job_ending_without_error_writes_the_library(tmp_path, monkeypatch, failed):
    build = stand_in_build(tmp_path)
    monkeypatch.setattr(flow, "run_job", functools.partial(some_failing, failed))
    [(path, report)] = flow.characterise([FLOP], "tt_025C_1v80", "test", tmp_path / "lib", jobs=3, build=build)
    assert path.is_file() and list(report["left_out"]) == [FLOP]


def test_report_records_the_cores_and_jobs_of_the_run(tmp_path):
    setup = prepare([INV], "tt_025C_1v80")
    path, report = assemble(setup, inverter_outcomes(setup), "test", tmp_path, jobs=3)
    written = json.loads(path.with_suffix(".report.json").read_text())
    assert written["cores"] == report["cores"] == len(os.sched_getaffinity(0))
    assert written["jobs_at_once"] == 3


def test_library_that_can_not_be_written_leaves_nothing_behind(tmp_path):
    setup = prepare([INV], "tt_025C_1v80")
    (tmp_path / "lib").mkdir()
    blocked = tmp_path / "lib" / "vilscale_sky130_fd_sc_hd__tt_025C_1v80.report.json"
    blocked.mkdir()
    with pytest.raises(FileError, match=f"{blocked}: is a folder, not a file$"):
        assemble(setup, inverter_outcomes(setup), "test", tmp_path / "lib")
    assert [path.name for path in (tmp_path / "lib").iterdir()] == [blocked.name]
