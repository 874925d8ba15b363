import json
import os
import shutil
import subprocess

import pytest
from conftest import ROOT
from kit_files import HD_TT

from vilscale.check.mapping import (AOI, CLEAR_FLOP, INVERTER, MappingError, check_library, function_role, library_roles,
                                    map_design, netlist_cells, sta_failures, truth_table, worst_path,
                                    yosys_failures)
from vilscale.cli import main
from vilscale.liberty.parser import parse_file
from vilscale.liberty.subset import subset
from vilscale.liberty.tree import LibertyError
from vilscale.liberty.writer import write_file

CASES = ROOT / "tests" / "cases" / "mapping"
DESIGN = ROOT / "designs" / "counter.v"
SDC = ROOT / "designs" / "counter.sdc"
SCRIPTS = {"yosys_script": ROOT / "tcl" / "map.tcl", "sta_script": ROOT / "tcl" / "map_sta.tcl"}
SAMPLE_CELLS = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__dfrtp_1"]


# Functions

def aoi_table():
    return truth_table("!((A1&A2) | B1)")


@pytest.mark.parametrize("text", [
    "(!A1&!B1) | (!A2&!B1)",
    "!(A1 A2 + B1)",
    "(A1*A2+B1)'",
    "!B1 & !(A1 & A2)",
])
def test_every_spelling_of_the_aoi_has_its_truth_table(text):
    assert truth_table(text) == aoi_table()


def test_inversion_binds_before_xor_and_and_before_or():
    names, rows = truth_table("!A^B&C|D")
    for (a, b, c, d), value in rows.items():
        assert value == ((((not a) != b) and c) or d)


@pytest.mark.parametrize("text", ["!(A1&", "A1 & & A2", "A1 $ A2", "", "(A1))", "A1 !"])
def test_a_function_that_cannot_be_read_is_refused(text):
    with pytest.raises(ValueError):
        truth_table(text)


@pytest.mark.parametrize("text, role", [
    ("!A", "inverter"),
    ("A'", "inverter"),
    ("A", None),
    ("(!A1&!B1) | (!A2&!B1)", "aoi"),
    ("!(A1&A2&A3 | B1)", "aoi"),
    ("!(A | B)", None),
    ("!(A & B)", None),
    ("!(A1&A2&B1)", None),
    ("!(A1 | A2 | B1)", None),
    ("!((A1 | A2) & B1)", None),
    ("!(A1&A2 | B1&B2)", None),
    ("(A1&A2) | B1", None),
    ("1", None),
])
def test_a_function_is_an_inverter_an_aoi_or_neither(text, role):
    assert function_role(*truth_table(text)) == role


# Library roles

def test_the_complete_case_has_each_role_and_no_decoy():
    roles = check_library(CASES / "complete.lib")
    assert (roles.inverters, roles.aois, roles.clear_flops) == (["mc_inv_1"], ["mc_a21oi_1"], ["mc_dfrtp_1"])


@pytest.mark.parametrize("case, lacking", [
    ("no_inverter", INVERTER),
    ("no_aoi", AOI),
    ("no_clear", CLEAR_FLOP),
])
def test_a_library_lacking_a_role_is_refused_naming_it(case, lacking):
    path = CASES / f"{case}.lib"
    with pytest.raises(MappingError) as caught:
        check_library(path)
    assert str(caught.value) == f"{path}: the library lacks {lacking}, so the design is not mapped"


def test_decoys_take_no_role():
    assert library_roles(CASES / "no_inverter.lib").inverters == []
    assert library_roles(CASES / "no_aoi.lib").aois == []
    assert library_roles(CASES / "no_clear.lib").clear_flops == []


def test_a_library_lacking_every_role_names_all_three(tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text('library ("empty") {\n    time_unit : "1ns";\n}\n')
    with pytest.raises(MappingError) as caught:
        check_library(path)
    assert str(caught.value) == (f"{path}: the library lacks {INVERTER}, {AOI} and {CLEAR_FLOP}, "
                                 "so the design is not mapped")


def test_garbled_libraries_name_file_and_line():
    with pytest.raises(LibertyError, match=r"garbled\.lib:61: file ends inside group"):
        check_library(CASES / "garbled.lib")
    with pytest.raises(LibertyError, match=r"bad_function\.lib:52: cell mc_a21oi_1: function .* can't be read"):
        check_library(CASES / "bad_function.lib")


@pytest.mark.parametrize("case", ["no_aoi", "garbled"])
def test_the_command_refuses_a_library_before_yosys_runs(case, tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "map"
    assert main(["map", str(CASES / f"{case}.lib"), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith(f"vilscale map: error: {CASES / case}.lib")
    assert not out.exists()


def test_a_missing_design_is_named(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    missing = tmp_path / "nodesign.v"
    assert main(["map", str(CASES / "complete.lib"), "--design", str(missing), "--out", str(tmp_path / "map")]) == 2
    assert capsys.readouterr().err == f"vilscale map: error: {missing}: can't read: No such file or directory\n"


def test_an_out_that_is_a_file_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    out = tmp_path / "map"
    out.write_text("")
    assert main(["map", str(CASES / "complete.lib"), "--out", str(out)]) == 2
    assert capsys.readouterr().err == f"vilscale map: error: {out}: is a file, not a folder\n"


# Logs

CLEAN_YOSYS = """5. Executing ABC pass (technology mapping using ABC).
ABC: + &nf
Found and reported 0 problems.
"""


def test_a_clean_yosys_log_has_no_failure():
    assert yosys_failures("yosys.log", CLEAN_YOSYS) == []


@pytest.mark.parametrize("line", [
    "Warning: Wire counter.q is used but has no driver.",
    "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").",
    "Library with only 2 cell classes cannot be used.",
    "ERROR: ABC failed with status B",
    "ABC: Error: Current library is not available.",
    "Reading SCL library from file \"x.lib\" has failed.",
])
def test_each_yosys_failure_is_one_line_naming_its_place(line):
    assert yosys_failures("yosys.log", CLEAN_YOSYS + line + "\n") == [f"yosys.log:4: {line}"]


def test_a_sta_warning_or_error_is_named():
    text = "Startpoint: a\nWarning: counter.mapped.v line 12, module x not found.\nError: unknown port.\n"
    assert sta_failures("sta.log", text) == ["sta.log:2: Warning: counter.mapped.v line 12, module x not found.",
                                            "sta.log:3: Error: unknown port."]


# Netlist

NETLIST = """/* Generated by Yosys */

module counter(clk, q);
  input clk;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  sky130_fd_sc_hd__inv_8 _1_ (
    .A(q[0]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(1'h1)
  );
  assign q[1] = 1'h0;
endmodule
"""
LIBRARY_CELLS = SAMPLE_CELLS


def test_a_netlist_of_library_cells_is_counted():
    counts, failures = netlist_cells("n.v", LIBRARY_CELLS, NETLIST)
    assert failures == []
    assert counts == {"sky130_fd_sc_hd__inv_8": 1, "sky130_fd_sc_hd__dfrtp_1": 1}


@pytest.mark.parametrize("old, new, failure", [
    ("sky130_fd_sc_hd__inv_8 _1_ (", "\\$_NOT_  _1_  /* _5_ */ (",
     "n.v:8: $_NOT_ is a Yosys internal cell, not a cell of the library"),
    ("sky130_fd_sc_hd__inv_8 _1_ (", "sky130_fd_sc_hd__nand2_1 _1_ (",
     "n.v:8: sky130_fd_sc_hd__nand2_1 is not a cell of the library"),
    ("assign q[1] = 1'h0;", "assign q[1] = ~_0_;", "n.v:18: logic outside the library's cells: assign q[1] = ~_0_;"),
    ("assign q[1] = 1'h0;", "always @(posedge clk)", "n.v:18: can't read this line: always @(posedge clk)"),
    ("    .Y(_0_)", "    .Y(_0_) .B(x)", "n.v:10: can't read this line of a cell instance: .Y(_0_) .B(x)"),
])
def test_each_netlist_failure_names_its_line(old, new, failure):
    counts, failures = netlist_cells("n.v", LIBRARY_CELLS, NETLIST.replace(old, new))
    assert failures == [failure]


def test_a_netlist_without_cells_fails():
    text = "module counter(clk);\n  input clk;\nendmodule\n"
    assert netlist_cells("n.v", LIBRARY_CELLS, text)[1] == ["n.v: no cell instance in the netlist"]


# Timing report

REPORT = """Startpoint: _129_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _126_ (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: max

   Delay     Time   Description
-----------------------------------------------------------
   0.413    0.413 ^ _129_/Q (sky130_fd_sc_hd__dfrtp_1)
            1.989   data arrival time

  -0.116    9.884   library setup time
            9.884   data required time
-----------------------------------------------------------
            9.884   data required time
           -1.989   data arrival time
-----------------------------------------------------------
            7.894   slack (MET)
"""


def test_the_worst_path_is_read():
    path, failures = worst_path("sta.log", REPORT)
    assert failures == []
    assert (path.startpoint, path.endpoint, path.arrival, path.required, path.slack, path.met) == \
        ("_129_", "_126_", 1.989, 9.884, 7.894, True)


@pytest.mark.parametrize("line, name", [
    ("Startpoint: _129_ (rising edge-triggered flip-flop clocked by clk)", "startpoint"),
    ("Path Type: max", "path type"),
    ("            9.884   data required time", "data required time"),
    ("            7.894   slack (MET)", "slack"),
])
def test_a_missing_report_section_fails(line, name):
    text = REPORT.replace(line + "\n", "")
    assert worst_path("sta.log", text) == (None, [f"sta.log: no {name} line in the report"])


def test_no_paths_found_fails_on_every_section():
    path, failures = worst_path("sta.log", "No paths found.\n")
    assert path is None and len(failures) == 6


def test_a_slack_just_below_zero_fails_and_zero_passes():
    violated = REPORT.replace("7.894   slack (MET)", "-0.001   slack (VIOLATED)")
    assert worst_path("sta.log", violated)[1] == [
        "sta.log: the worst path from _129_ to _126_ fails setup with a slack of -0.001"]
    assert worst_path("sta.log", REPORT.replace("7.894   slack (MET)", "0.000   slack (MET)"))[1] == []


# The design

def test_the_counter_resets_loads_counts_and_wraps(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    program = tmp_path / "counter.vvp"
    subprocess.run(["iverilog", "-g2005", "-o", str(program), str(DESIGN), str(CASES / "counter_tb.v")],
                   check=True, capture_output=True, text=True)
    completed = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0
    assert "counter_tb: PASS" in completed.stdout.splitlines(), completed.stdout


# Yosys and OpenSTA on kit cells

@pytest.fixture(scope="module")
def kit_cells(tmp_path_factory):
    """The kit's hd tables of the sample cells and of nand2_1 and buf_1, written outside the repository."""
    if not HD_TT.is_file():
        pytest.fail(f"kit Liberty not found: {HD_TT}")
    extra = ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__buf_1"]
    library = parse_file(HD_TT, cells=SAMPLE_CELLS + extra)
    folder = tmp_path_factory.mktemp("kit_cells")
    paths = {}
    # subset cuts the tree in place, so the wider library is written first
    for name, cells in (("wider", SAMPLE_CELLS + extra), ("sample", SAMPLE_CELLS)):
        paths[name] = folder / f"{name}.lib"
        write_file(subset(library, cells), paths[name])
    return paths


@pytest.fixture(scope="module")
def wider_map(kit_cells, tmp_path_factory):
    out = tmp_path_factory.mktemp("wider") / "map"
    return out, map_design(kit_cells["wider"], DESIGN, "counter", SDC, out, **SCRIPTS)


def test_the_counter_maps_and_times_on_a_library_with_three_logic_classes(wider_map):
    out, result = wider_map
    assert result.failures == []
    assert result.cells["sky130_fd_sc_hd__dfrtp_1"] == 8
    assert set(result.cells) <= set(result.roles.cells)
    assert result.path.met and result.path.arrival > 0
    summary = json.loads((out / "map.json").read_text())
    assert summary["passed"] and summary["cells"] == dict(sorted(result.cells.items()))
    assert sorted(path.name for path in out.iterdir()) == ["counter.mapped.v", "map.json", "sta.log", "yosys.log"]


def test_the_mapped_counter_passes_the_testbench(kit_cells, wider_map, tmp_path):
    out, _ = wider_map
    models = tmp_path / "cells.v"
    subprocess.run(["yosys", "-q", "-p", f"read_liberty {kit_cells['wider']}; write_verilog -noattr {models}"],
                   check=True, capture_output=True, text=True, env=dict(os.environ, TMPDIR=str(tmp_path)))
    program = tmp_path / "mapped.vvp"
    subprocess.run(["iverilog", "-g2005", "-o", str(program), str(out / "counter.mapped.v"), str(models),
                    str(CASES / "counter_tb.v")], check=True, capture_output=True, text=True)
    completed = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=60)
    assert "counter_tb: PASS" in completed.stdout.splitlines(), completed.stdout


def test_abc_refuses_the_sample_cells_and_the_check_fails(kit_cells, tmp_path):
    out = tmp_path / "map"
    result = map_design(kit_cells["sample"], DESIGN, "counter", SDC, out, **SCRIPTS)
    log = out / "yosys.log"
    assert any(line.startswith(f"{log}:") and line.endswith("Library with only 2 cell classes cannot be used.")
               for line in result.failures)
    assert result.failures[-1] == f"{log}: Yosys ended with exit status 1"
    assert result.path is None
    assert sorted(path.name for path in out.iterdir()) == ["map.json", "yosys.log"]
    assert json.loads((out / "map.json").read_text())["passed"] is False


def test_a_missing_tool_fails_before_anything_is_written(kit_cells, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "nothing"))
    out = tmp_path / "map"
    with pytest.raises(MappingError, match=r"^yosys: not found on PATH"):
        map_design(kit_cells["wider"], DESIGN, "counter", SDC, out, **SCRIPTS)
    assert not out.exists()


def fake_tools(folder, yosys_body):
    """A yosys and an sta on PATH that give a version and otherwise run the given shell lines."""
    folder.mkdir()
    for name, body in (("yosys", yosys_body), ("sta", "exit 0")):
        tool = folder / name
        tool.write_text(f'#!/bin/sh\ncase "$1" in -V|-version) echo "{name} fake"; exit 0;; esac\n{body}\n')
        tool.chmod(0o755)
    return folder


@pytest.mark.parametrize("body, failure", [
    ("sleep 5", "Yosys did not end within 0.5 s"),
    ("echo done", "Yosys wrote no netlist"),
    ("echo 'Warning: made up'; exit 3", "Yosys ended with exit status 3"),
])
def test_a_yosys_run_that_fails_is_named(body, failure, tmp_path, monkeypatch):
    import vilscale.check.mapping
    monkeypatch.setattr(vilscale.check.mapping, "TOOL_TIMEOUT", 0.5)
    monkeypatch.setenv("PATH", f"{fake_tools(tmp_path / 'bin', body)}:/usr/bin:/bin")
    out = tmp_path / "map"
    result = map_design(CASES / "complete.lib", DESIGN, "counter", SDC, out, **SCRIPTS)
    assert result.failures[-1] == f"{out / 'yosys.log'}: {failure}"
    assert result.cells == {} and result.path is None
