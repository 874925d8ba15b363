import copy
import json

import pytest

from vilscale.report import ReportError, read_stages, render, share, write_report

PROOF = {"point": [1e-11, 5e-16], "divisors": [100, 200], "steps": [7.8e-14, 3.9e-14],
         "difference": 0.0031, "table": "cell_fall"}
LIBRARY = {
    "library": "vilscale_sky130_fd_sc_hd__tt_025C_1v80", "corner": "tt_025C_1v80", "left_out": {},
    "left_out_arcs": [],
    "cells": {"sky130_fd_sc_hd__inv_8": {
        "cpu_s": 246.6, "peak_mb": 85.7, "ngspice_runs": 8, "errors": [],
        "tables": {"A->Y": {"size": [11, 15], "rounds": {"slew": 3, "load": 3},
                            "worst_midpoint_share_of_bound": 0.978, "untested_intervals": 0,
                            "open_intervals": [], "step_divisor": 100, "step_proof": PROOF}}}},
}


def library(**table):
    changed = copy.deepcopy(LIBRARY)
    changed["cells"]["sky130_fd_sc_hd__inv_8"]["tables"]["A->Y"].update(table)
    return changed


def test_report_lists_stages_tables_and_verdict(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    (tmp_path / "stages.tsv").write_text("pytest\t87\t0\ncharacterise\t900\t0\n")
    (tmp_path / "signoff.json").write_text(json.dumps({"verdict": "PASS", "figures": {"kit_median": 5.79}}))
    text = write_report("20261220-sample", tmp_path / "lib.json", tmp_path / "stages.tsv", tmp_path / "signoff.json",
                        tmp_path / "run.md")
    assert "| total | 987 | |" in text
    assert ("| sky130_fd_sc_hd__inv_8 | A->Y | 11 x 15 | 3, 3 | 0.978 | 100 | 0.31% (cell_fall, 100 against 200) |"
            in text)
    assert "verdict: PASS" in text


def test_garbled_stage_line_fails(tmp_path):
    (tmp_path / "stages.tsv").write_text("pytest\t87\t0\ncharacterise 900 0\n")
    with pytest.raises(ReportError, match=":2:"):
        read_stages(tmp_path / "stages.tsv")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        write_report("x", tmp_path / "absent.json", None, None, tmp_path / "run.md")
    (tmp_path / "lib.json").write_text("{not json")
    with pytest.raises(ReportError, match="not JSON"):
        write_report("x", tmp_path / "lib.json", None, None, tmp_path / "run.md")


@pytest.mark.parametrize("value, printed", [(0.978, "0.978"), (1.0, "1.000"), (1.0004, "1.001"),
                                            (2.0, "2.000"), (2.0002, "2.001"), (37.25, "37.250")])
def test_share_is_never_printed_below_its_value(value, printed):
    assert share(value) == printed


def test_open_intervals_and_left_out_arcs_are_listed():
    opened = [{"axis": "slew", "low": 0.5e-9, "high": 1.5e-9, "share": 2.4},
              {"axis": "load", "low": 20e-15, "high": 175e-15, "share": None}]
    characterisation = library(worst_midpoint_share_of_bound=2.4, open_intervals=opened)
    characterisation["left_out_arcs"] = [{"key": "vilscale:arc:sky130_fd_sc_hd__inv_8/A-Y", "reason": "past"}]
    text = render("x", characterisation, [], None, 8)
    assert "| 3, 3 | 2.400 |" in text
    assert "- sky130_fd_sc_hd__inv_8 A->Y, slew 0.5 to 1.5 ns: 2.400 times the bound" in text
    assert "- sky130_fd_sc_hd__inv_8 A->Y, load 20 to 175 fF: untested" in text
    assert "- vilscale:arc:sky130_fd_sc_hd__inv_8/A-Y: past" in text


@pytest.mark.parametrize("table", [
    {"step_proof": None},
    {"step_proof": {"divisors": [50, 100], "table": "cell_rise"}},
    {"step_divisor": None},
    {"step_divisor": 50},
])
def test_missing_or_mismatched_step_proof_fails(table):
    with pytest.raises(ReportError, match="A->Y"):
        render("x", library(**table), [], None, 8)


CONSTRAINT = {
    "size": [3, 3], "divisor": 100, "step_ps": [0.1667, 1.98], "clock_to_q_ps": [402.4, 617.5],
    "q_edge_ps": [116.0, 199.0], "gap_ps": [1207.2, 1852.5], "window_ps": [2090.2, 5698.5],
    "bisection_steps": [[15, 16, 15], [15, 15, 16], [16, 15, 16]], "transients": 190, "cpu_s": 231.4, "wall_s": 240.0,
    "proof": {"divisor": 100, "step_point": "hold_rising.fall.2.2", "history_point": "hold_rising.fall.0.0",
              "step_attempts": [{"divisor": 50, "passing": 1, "failing": 1},
                                {"divisor": 100, "passing": 1, "failing": 0}],
              "history": {"passing": 1, "failing": 0}, "cpu_s": 231.4},
}


def flop_library(**table):
    changed = copy.deepcopy(LIBRARY)
    entry = copy.deepcopy(CONSTRAINT)
    entry.update(table)
    changed["cells"]["sky130_fd_sc_hd__inv_8"]["constraint_tables"] = {"D/hold_rising/fall": entry}
    return changed


def test_constraint_tables_give_step_proofs_and_cost():
    text = render("run", flop_library(), [], None, 2)
    assert ("| sky130_fd_sc_hd__inv_8 | D/hold_rising/fall | 3 x 3 | 0.1667 to 1.98 | 100 | "
            "hold_rising.fall.2.2 (50: pass, pass, 100: pass, fail) | hold_rising.fall.0.0 (pass, fail) | "
            "402.4 to 617.5 | 1207 to 1852 | 2090 to 5698 | 15 to 16 | 190 | 231.4 |") in text


@pytest.mark.parametrize("missing", ["proof", "step_ps", "bisection_steps", "cpu_s"])
def test_constraint_table_without_a_field_fails(missing):
    changed = flop_library()
    del changed["cells"]["sky130_fd_sc_hd__inv_8"]["constraint_tables"]["D/hold_rising/fall"][missing]
    with pytest.raises(ReportError, match="constraint table entry without"):
        render("run", changed, [], None, 2)


def test_constraint_table_with_a_garbled_verdict_fails():
    changed = flop_library()
    changed["cells"]["sky130_fd_sc_hd__inv_8"]["constraint_tables"]["D/hold_rising/fall"]["proof"]["history"] = {
        "passing": 7, "failing": 0}
    with pytest.raises(ReportError, match="constraint table entry without"):
        render("run", changed, [], None, 2)
