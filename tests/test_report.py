import copy
import json

import pytest

from vilscale.files import FileError
from vilscale.report import Fields, ReportError, read_stages, render, share, write_report

INV = "sky130_fd_sc_hd__inv_8"
FLOP = "sky130_fd_sc_hd__dfrtp_1"
RUN = "20261220-sample"
PROOF = {"point": [1e-11, 5e-16], "divisors": [100, 200], "steps": [7.8e-14, 3.9e-14],
         "difference": 0.0031, "table": "cell_fall"}
LIBRARY = {
    "run": RUN, "cores": 2, "jobs_at_once": 2,
    "library": "vilscale_sky130_fd_sc_hd__tt_025C_1v80", "corner": "tt_025C_1v80", "left_out": {},
    "left_out_arcs": [], "gate_misses": [], "models": "/build/models/sky130.lib.spice", "models_sha256": "0123456789abcdef",
    "netlists_sha256": {INV: "fedcba9876543210"},
    "cells": {INV: {
        "cpu_s": 217.4, "peak_mb": 86.5, "ngspice_runs": 10, "errors": [],
        "jobs": {"arc0": {"cpu_s": 213.5, "wall_s": 424.5, "peak_mb": 86.5, "runs": 8},
                 "capacitance0": {"cpu_s": 3.9, "wall_s": 3.9, "peak_mb": 30.2, "runs": 2}},
        "tables": {"A->Y": {"size": [11, 15], "rounds": {"slew": 3, "load": 3},
                            "worst_midpoint_share_of_bound": 0.978, "untested_intervals": 0,
                            "open_intervals": [], "step_divisor": 100, "step_proof": PROOF, "job": "arc0",
                            "full_points": 190, "trial_points": 374, "trial_failures": 1,
                            "intervals_decided_by_trial": 20, "intervals_decided_by_full_runs": 16}}}},
}


def library(**table):
    changed = copy.deepcopy(LIBRARY)
    changed["cells"][INV]["tables"]["A->Y"].update(table)
    return changed


def fields(data):
    return Fields(data, "lib.json")


def report_of(tmp_path, data):
    (tmp_path / "lib.json").write_text(json.dumps(data))
    return write_report(RUN, tmp_path / "lib.json", None, None, tmp_path / "run.md")


def test_report_lists_stages_tables_hashes_and_verdict(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    (tmp_path / "stages.tsv").write_text("pytest\t87\t0\ncharacterise\t900\t0\ntotal\t1000\t0\n")
    (tmp_path / "signoff.json").write_text(json.dumps({"verdict": "PASS", "figures": {"kit_median": 5.79}}))
    text = write_report(RUN, tmp_path / "lib.json", tmp_path / "stages.tsv", tmp_path / "signoff.json",
                        tmp_path / "run.md")
    assert "| sum of stages | 987 | |" in text and "| CI total | 1000 | 0 |" in text
    assert "The CI total is 13 s more than the sum of the stages." in text
    assert "| device model copy | 0123456789abcdef |" in text
    assert f"| extracted netlist of {INV} | fedcba9876543210 |" in text
    assert (f"| {INV} | A->Y | 11 x 15 | 3, 3 | 0.978 | 100 | 0.31% (cell_fall, 100 against 200) | "
            "190, 374 (1 run again in full) | 20 of 36 | 213.5 |" in text)
    assert "signoff.json: PASS." in text and "- kit_median: 5.79" in text


@pytest.mark.parametrize("lines, expected", [
    ("pytest\t87\t0\n", "No CI total was recorded"),
    ("pytest\t87\t0\ntotal\t87\t0\n", "The CI total equals the sum of the stages."),
    ("pytest\t87\t0\ntotal\t86\t0\n", "The CI total is 1 s less than the sum of the stages."),
])
def test_stage_sum_against_the_ci_total(tmp_path, lines, expected):
    (tmp_path / "stages.tsv").write_text(lines)
    text = render(RUN, fields(LIBRARY), read_stages(tmp_path / "stages.tsv"), None)
    assert "| sum of stages | 87 | |" in text and expected in text


@pytest.mark.parametrize("lines, message", [
    ("pytest\t87\t0\ncharacterise 900 0\n", ":2: not a stage line"),
    ("pytest\t87\t0\ntotal\t90\t0\ntotal\t91\t0\n", ":3: a second total line"),
    ("pytest\t87\t0\ntotal\t90\t1\n", ":2: the total line must end with exit 0"),
    ("total\t90\t0\n", "no stage lines"),
    ("", "no stage lines"),
])
def test_garbled_stage_lines_fail(tmp_path, lines, message):
    (tmp_path / "stages.tsv").write_text(lines)
    with pytest.raises(ReportError, match=message):
        read_stages(tmp_path / "stages.tsv")


@pytest.mark.parametrize("lines, message", [
    ("pytest\t87\t0\ncharacterise\t900\t0\npytest\t88\t0\n",
     ":3: a second stage pytest, after the one on line 1"),
    ("setup\t20\t0\npytest\t87\t0\nsetup\t21\t0\npytest\t86\t0\ntotal\t300\t0\n",
     ":3: a second stage setup, after the one on line 1"),
])
def test_stage_named_twice_fails(tmp_path, lines, message):
    (tmp_path / "stages.tsv").write_text(lines)
    with pytest.raises(ReportError, match=f"stages.tsv{message}"):
        read_stages(tmp_path / "stages.tsv")


def test_undecodable_stage_list_names_its_line(tmp_path):
    (tmp_path / "stages.tsv").write_bytes(b"pytest\t87\t0\n\xff\t1\t0\n")
    with pytest.raises(ReportError, match=r"stages.tsv:2: not UTF-8 text$"):
        read_stages(tmp_path / "stages.tsv")


def test_report_of_another_run_fails(tmp_path):
    with pytest.raises(ReportError, match=f"lib.json: field run is {RUN}, but the report is for run 20261221-sample$"):
        render("20261221-sample", fields(LIBRARY), [], None)


def test_cores_come_from_the_library_report():
    changed = copy.deepcopy(LIBRARY)
    changed.update(cores=5, jobs_at_once=3)
    text = render(RUN, fields(changed), [], None)
    assert "The char stage ran on 5 cores with at most 3 ngspice processes at once." in text


@pytest.mark.parametrize("field, value, message", [
    ("cores", None, "no field cores$"),
    ("jobs_at_once", None, "no field jobs_at_once$"),
    ("cores", 0, "field cores is 0$"),
    ("cores", "two", "field cores is 'two', not a count$"),
])
def test_missing_or_garbled_core_count_fails(field, value, message):
    changed = copy.deepcopy(LIBRARY)
    if value is None:
        del changed[field]
    else:
        changed[field] = value
    with pytest.raises(ReportError, match=message):
        render(RUN, fields(changed), [], None)


@pytest.mark.parametrize("cores", [(2, 4), (4, 2)])
def test_library_reports_of_other_core_counts_fail(cores):
    first, second = copy.deepcopy(LIBRARY), copy.deepcopy(LIBRARY)
    first["cores"], second["cores"] = cores
    with pytest.raises(ReportError, match=f"second.json: cores and jobs at once are {cores[1]} and 2, "
                                          f"but first.json gives {cores[0]} and 2$"):
        render(RUN, [Fields(first, "first.json"), Fields(second, "second.json")], [], None)


def test_out_that_is_a_folder_fails_and_leaves_nothing_behind(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    (tmp_path / "run.md").mkdir()
    with pytest.raises(FileError, match=f"{tmp_path / 'run.md'}: is a folder, not a file$"):
        write_report(RUN, tmp_path / "lib.json", None, None, tmp_path / "run.md")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lib.json", "run.md"]
    assert not any((tmp_path / "run.md").iterdir())


def test_out_below_a_file_fails(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    (tmp_path / "runs").write_text("")
    with pytest.raises(FileError, match=f"{tmp_path / 'runs' / 'x.md'}: {tmp_path / 'runs'} is a file, not a folder$"):
        write_report(RUN, tmp_path / "lib.json", None, None, tmp_path / "runs" / "x.md")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["lib.json", "runs"]


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ReportError, match="absent.json: can't read: No such file or directory$"):
        write_report(RUN, tmp_path / "absent.json", None, None, tmp_path / "run.md")
    (tmp_path / "lib.json").write_text("{not json")
    with pytest.raises(ReportError, match="not JSON"):
        write_report(RUN, tmp_path / "lib.json", None, None, tmp_path / "run.md")
    (tmp_path / "lib.json").write_text("[]")
    with pytest.raises(ReportError, match="is not a mapping"):
        write_report(RUN, tmp_path / "lib.json", None, None, tmp_path / "run.md")


def without(path):
    """The library without the field at path, a list of keys."""
    changed = copy.deepcopy(LIBRARY)
    mapping = changed
    for key in path[:-1]:
        mapping = mapping[key]
    del mapping[path[-1]]
    return changed


@pytest.mark.parametrize("path", [
    ["models_sha256"],
    ["netlists_sha256"],
    ["netlists_sha256", INV],
    ["library"],
    ["left_out"],
    ["left_out_arcs"],
    ["cells", INV, "tables"],
    ["cells", INV, "jobs"],
    ["cells", INV, "cpu_s"],
    ["cells", INV, "jobs", "arc0"],
    ["cells", INV, "jobs", "capacitance0", "runs"],
    ["cells", INV, "tables", "A->Y", "size"],
    ["cells", INV, "tables", "A->Y", "job"],
    ["cells", INV, "tables", "A->Y", "rounds", "load"],
    ["cells", INV, "tables", "A->Y", "open_intervals"],
    ["cells", INV, "tables", "A->Y", "worst_midpoint_share_of_bound"],
])
def test_missing_field_names_the_file_and_the_field(tmp_path, path):
    with pytest.raises(ReportError, match=f"lib.json: no field {'/'.join(path)}$"):
        report_of(tmp_path, without(path))


@pytest.mark.parametrize("path, value", [
    (["models_sha256"], "not a hash"),
    (["models_sha256"], "0123"),
    (["cells", INV, "tables", "A->Y", "size"], [11]),
    (["cells", INV, "tables", "A->Y", "size"], [11, 0]),
    (["cells", INV, "jobs", "arc0", "cpu_s"], "fast"),
    (["cells", INV, "tables", "A->Y", "open_intervals"], [{"axis": "time", "low": 1, "high": 2, "share": None}]),
])
def test_garbled_field_names_the_file_and_the_field(tmp_path, path, value):
    changed = copy.deepcopy(LIBRARY)
    mapping = changed
    for key in path[:-1]:
        mapping = mapping[key]
    mapping[path[-1]] = value
    with pytest.raises(ReportError, match=f"lib.json: field {'/'.join(path)}"):
        report_of(tmp_path, changed)


def test_signoff_without_a_verdict_names_its_file(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    (tmp_path / "signoff.json").write_text(json.dumps({"figures": {}}))
    with pytest.raises(ReportError, match="signoff.json: no field verdict"):
        write_report(RUN, tmp_path / "lib.json", None, tmp_path / "signoff.json", tmp_path / "run.md")


def test_left_out_cell_needs_no_tables():
    changed = without(["cells", INV, "tables"])
    changed["left_out"] = {INV: ["capacitance: the job never ran"]}
    text = render(RUN, fields(changed), [], None)
    assert f"- {INV}: capacitance: the job never ran" in text
    assert f"| {INV} | arc0 | 213.5 | 424.5 | 86.5 | 8 |" in text


@pytest.mark.parametrize("value, printed", [(0.978, "0.978"), (1.0, "1.000"), (1.0004, "1.001"),
                                            (2.0, "2.000"), (2.0002, "2.001"), (37.25, "37.250")])
def test_share_is_never_printed_below_its_value(value, printed):
    assert share(value) == printed


def test_open_intervals_and_left_out_arcs_are_listed():
    opened = [{"axis": "slew", "low": 0.5e-9, "high": 1.5e-9, "share": 2.4},
              {"axis": "load", "low": 20e-15, "high": 175e-15, "share": None}]
    characterisation = library(worst_midpoint_share_of_bound=2.4, open_intervals=opened)
    characterisation["left_out_arcs"] = [{"key": f"vilscale:arc:{INV}/A-Y", "reason": "past"}]
    text = render(RUN, fields(characterisation), [], None)
    assert "| 3, 3 | 2.400 |" in text
    assert f"- {INV} A->Y, slew 0.5 to 1.5 ns: 2.400 times the bound" in text
    assert f"- {INV} A->Y, load 20 to 175 fF: untested" in text
    assert f"- vilscale:arc:{INV}/A-Y: past" in text


@pytest.mark.parametrize("table, message", [
    ({"step_proof": None}, "field cells/.*/A->Y/step_proof is None"),
    ({"step_proof": {"divisors": [50, 100], "table": "cell_rise"}}, "no field cells/.*/A->Y/step_proof/difference"),
    ({"step_divisor": None}, "field cells/.*/A->Y/step_divisor is None"),
    ({"step_divisor": 50}, "A->Y/step_divisor 50 does not match its proof"),
])
def test_missing_or_mismatched_step_proof_fails(table, message):
    with pytest.raises(ReportError, match=message):
        render(RUN, fields(library(**table)), [], None)


def test_each_job_has_its_own_row_and_the_cell_sum():
    text = render(RUN, fields(LIBRARY), [], None)
    assert f"| {INV} | arc0 (A->Y) | 213.5 | 424.5 | 86.5 | 8 |" in text
    assert f"| {INV} | capacitance0 | 3.9 | 3.9 | 30.2 | 2 |" in text
    assert f"- {INV}: 213.5 + 3.9 = 217.4 s, against the cell's total of 217.4 s." in text


@pytest.mark.parametrize("total, fails", [(217.4, False), (217.54, False), (217.56, True), (217.24, True)])
def test_cell_cpu_must_match_its_jobs_within_rounding(total, fails):
    # two jobs and the total, each off by up to 0.05 s, allow 0.15 s
    changed = copy.deepcopy(LIBRARY)
    changed["cells"][INV]["cpu_s"] = total
    if fails:
        with pytest.raises(ReportError, match=f"lib.json: field cells/{INV}/cpu_s is {total} s"):
            render(RUN, fields(changed), [], None)
    else:
        render(RUN, fields(changed), [], None)


def test_cell_runs_must_be_the_sum_of_its_jobs():
    changed = copy.deepcopy(LIBRARY)
    changed["cells"][INV]["ngspice_runs"] = 11
    with pytest.raises(ReportError, match="ngspice_runs is 11, but the runs of its jobs add up to 10"):
        render(RUN, fields(changed), [], None)


@pytest.mark.parametrize("peaks", [(86.5, 30.2), (30.2, 86.5)])
def test_cell_peak_must_be_the_larger_of_its_jobs_in_either_order(peaks):
    changed = copy.deepcopy(LIBRARY)
    for name, peak in zip(("arc0", "capacitance0"), peaks):
        changed["cells"][INV]["jobs"][name]["peak_mb"] = peak
    render(RUN, fields(changed), [], None)
    changed["cells"][INV]["peak_mb"] = 30.2
    with pytest.raises(ReportError, match="peak_mb is 30.2 MB, but the largest of its jobs is 86.5 MB"):
        render(RUN, fields(changed), [], None)


CONSTRAINT = {
    "size": [3, 3], "divisor": 100, "step_ps": [0.1667, 1.98], "clock_to_q_ps": [402.4, 617.5],
    "q_edge_ps": [116.0, 199.0], "gap_ps": [1207.2, 1852.5], "window_ps": [2090.2, 5698.5],
    "bisection_steps": [[15, 16, 15], [15, 15, 16], [16, 15, 16]], "transients": 190, "cpu_s": 231.4, "wall_s": 240.0,
    "proof": {"divisor": 100, "step_point": "hold_rising.fall.2.2", "history_point": "hold_rising.fall.0.0",
              "step_attempts": [{"divisor": 50, "passing": 1, "failing": 1},
                                {"divisor": 100, "passing": 1, "failing": 0}],
              "history": {"passing": 1, "failing": 0}, "cpu_s": 231.4,
              "state": {"point": "hold_rising.fall.2.2", "both_ways": False,
                        "opposite": {"value_ps": -466.0, "criterion": "Q within 10% of the kept rail at the end"},
                        "held": {"value_ps": -532.5, "criterion": "Q within 10% of the kept rail throughout"}}},
    "refinement": {"start_size": [3, 3], "index_1": [1e-11, 5e-10, 1.5e-9], "index_2": [1e-11, 5e-10, 1.5e-9],
                   "rounds": {"related": 1, "constrained": 1}, "worst_midpoint_ps": 0.612, "open_intervals": [],
                   "off_grid": {"point": [1e-09, 1e-09], "bound_ps": 2.0, "direct_ps": -410.2,
                                "interpolated_ps": -409.1, "deviation_ps": -1.1, "passed": True},
                   "calls": [{"name": "start", "points": 9, "divisor": 100, "transients": 190, "cpu_s": 231.4}]},
    "job": "constraints0",
}


def flop_library(**table):
    """The inverter's entry with a constraint job of two tables, the second one given by table."""
    changed = copy.deepcopy(LIBRARY)
    entry = changed["cells"][INV]
    other = copy.deepcopy(CONSTRAINT)
    other.update(table)
    other["refinement"]["calls"][0]["cpu_s"] = other["cpu_s"]
    for axis, count in zip(("index_1", "index_2"), other["size"]):
        other["refinement"][axis] = [1e-11 * (1 + number) for number in range(count)]
    entry["constraint_tables"] = {"D/hold_rising/fall": copy.deepcopy(CONSTRAINT), "D/hold_rising/rise": other}
    job = round(CONSTRAINT["cpu_s"] + other["cpu_s"], 1)
    entry["jobs"]["constraints0"] = {"cpu_s": job, "wall_s": 250.0, "peak_mb": 40.0, "runs": 4}
    entry["cpu_s"] = round(entry["cpu_s"] + job, 1)
    entry["ngspice_runs"] += 4
    return changed


def test_constraint_tables_give_step_proofs_and_cost():
    text = render(RUN, fields(flop_library(cpu_s=200.0)), [], None)
    assert (f"| {INV} | D/hold_rising/fall | 3 x 3 | 0.1667 to 1.98 | 100 | "
            "hold_rising.fall.2.2 (50: pass, pass, 100: pass, fail) | hold_rising.fall.0.0 (pass, fail) | "
            "402.4 to 617.5 | 1207 to 1852 | 2090 to 5698 | 15 to 16 | 190 | 231.4 |") in text
    assert f"| {INV} | D/hold_rising/rise | 3 x 3 |" in text and "| 190 | 200.0 |" in text
    assert "Its 2 constraint runs add up to 431.4 s against 431.4 s for the constraints0 job." in text
    assert "0.2 ps outward" in text and "2 ns earlier" in text and "is 3 clock-to-Q delays" in text


def test_constraint_table_size_comes_from_the_table():
    steps = [[15, 16, 15, 16, 15], [15, 15, 16, 16, 15], [16, 15, 16, 15, 15], [15, 15, 15, 15, 15]]
    text = render(RUN, fields(flop_library(size=[4, 5], bisection_steps=steps)), [], None)
    assert f"| {INV} | D/hold_rising/rise | 4 x 5 |" in text
    assert f"| {INV} | D/hold_rising/fall | 3 x 3 |" in text


def test_bisection_steps_of_another_size_than_the_table_fail():
    with pytest.raises(ReportError, match="bisection_steps is not 4 x 3 like the table"):
        render(RUN, fields(flop_library(size=[4, 3])), [], None)


@pytest.mark.parametrize("job, fails", [(431.4, False), (431.55, False), (431.56, True), (431.24, True)])
def test_constraint_tables_must_add_up_to_their_job_within_rounding(job, fails):
    # two tables and the job, each off by up to 0.05 s, allow 0.15 s
    changed = flop_library(cpu_s=200.0)
    entry = changed["cells"][INV]
    entry["cpu_s"] = round(entry["cpu_s"] - entry["jobs"]["constraints0"]["cpu_s"] + job, 2)
    entry["jobs"]["constraints0"]["cpu_s"] = job
    if fails:
        with pytest.raises(ReportError, match=f"field cells/{INV}/jobs/constraints0/cpu_s is {job} s"):
            render(RUN, fields(changed), [], None)
    else:
        render(RUN, fields(changed), [], None)


def test_cell_with_a_constraint_job_and_no_constraint_tables_fails():
    changed = flop_library()
    del changed["cells"][INV]["constraint_tables"]
    with pytest.raises(ReportError, match=f"no field cells/{INV}/constraint_tables$"):
        render(RUN, fields(changed), [], None)


@pytest.mark.parametrize("missing", ["proof", "step_ps", "bisection_steps", "cpu_s", "size", "job"])
def test_constraint_table_without_a_field_fails(missing):
    changed = flop_library()
    del changed["cells"][INV]["constraint_tables"]["D/hold_rising/fall"][missing]
    with pytest.raises(ReportError, match=f"no field cells/{INV}/constraint_tables/D/hold_rising/fall/{missing}$"):
        render(RUN, fields(changed), [], None)


def test_constraint_table_with_a_garbled_verdict_fails():
    changed = flop_library()
    changed["cells"][INV]["constraint_tables"]["D/hold_rising/fall"]["proof"]["history"] = {
        "passing": 7, "failing": 0}
    with pytest.raises(ReportError, match="proof/history/passing is 7, not a verdict"):
        render(RUN, fields(changed), [], None)


def test_every_signoff_configuration_is_reported(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    names = {"sample": "PASS", "sample_hd": "FAIL", "sample_hdll": "PASS"}
    paths = []
    for name, verdict in names.items():
        paths.append(tmp_path / f"{name}.json")
        paths[-1].write_text(json.dumps({"name": name, "verdict": verdict, "figures": {}}))
    text = write_report(RUN, tmp_path / "lib.json", None, paths, tmp_path / "run.md")
    for name, verdict in names.items():
        assert f"`signoff run` of {name}: {verdict}." in text


def test_second_signoff_report_without_a_verdict_fails(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    (tmp_path / "first.json").write_text(json.dumps({"name": "sample", "verdict": "PASS", "figures": {}}))
    (tmp_path / "second.json").write_text(json.dumps({"name": "sample_hd", "figures": {}}))
    with pytest.raises(ReportError, match="second.json: no field verdict"):
        write_report(RUN, tmp_path / "lib.json", None, [tmp_path / "first.json", tmp_path / "second.json"],
                     tmp_path / "run.md")


def test_gate_misses_are_listed():
    changed = copy.deepcopy(LIBRARY)
    changed["gate_misses"] = [{"key": f"vilscale:gate:{INV}/D/setup_rising/rise", "reason": "2.100 ps apart"}]
    text = render(RUN, fields(changed), [], None)
    assert f"Accuracy gates failed:\n\n- vilscale:gate:{INV}/D/setup_rising/rise: 2.100 ps apart\n" in text


def test_library_report_without_its_gate_list_fails():
    changed = copy.deepcopy(LIBRARY)
    del changed["gate_misses"]
    with pytest.raises(ReportError, match="no field gate_misses$"):
        render(RUN, fields(changed), [], None)


@pytest.mark.parametrize("missing", ["refinement", "off_grid", "calls"])
def test_constraint_table_without_its_refinement_fails(missing):
    changed = flop_library()
    table = changed["cells"][INV]["constraint_tables"]["D/hold_rising/fall"]
    if missing == "refinement":
        del table["refinement"]
    else:
        del table["refinement"][missing]
    with pytest.raises(ReportError, match=f"no field cells/{INV}/constraint_tables/D/hold_rising/fall/.*{missing}$"):
        render(RUN, fields(changed), [], None)
