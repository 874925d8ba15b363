import json

import pytest

from vilscale.report import ReportError, read_stages, write_report

LIBRARY = {
    "library": "vilscale_sky130_fd_sc_hd__tt_025C_1v80", "corner": "tt_025C_1v80", "left_out": {},
    "cells": {"sky130_fd_sc_hd__inv_8": {
        "cpu_s": 246.6, "peak_mb": 85.7, "ngspice_runs": 8, "errors": [],
        "tables": {"A->Y": {"size": [11, 15], "rounds": {"slew": 3, "load": 3},
                            "worst_midpoint_share_of_bound": 0.978, "untested_intervals": 0}}}},
}


def test_report_lists_stages_tables_and_verdict(tmp_path):
    (tmp_path / "lib.json").write_text(json.dumps(LIBRARY))
    (tmp_path / "stages.tsv").write_text("pytest\t87\t0\ncharacterise\t900\t0\n")
    (tmp_path / "signoff.json").write_text(json.dumps({"verdict": "PASS", "figures": {"kit_median": 5.79}}))
    text = write_report("20261220-sample", tmp_path / "lib.json", tmp_path / "stages.tsv", tmp_path / "signoff.json",
                        tmp_path / "run.md")
    assert "| total | 987 | |" in text
    assert "| sky130_fd_sc_hd__inv_8 | A->Y | 11 x 15 | 3, 3 | 0.978 |" in text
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
