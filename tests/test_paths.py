import re
import subprocess
from pathlib import Path

import pytest

from vilscale import cli
from vilscale.check import paths
from vilscale.check.paths import PathError, Row

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
DESIGN = ROOT / "designs" / "path_short.v"
SMALL = CASES / "small.lib"
CELLS = ["sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_8"]


@pytest.fixture(autouse=True)
def model_copy_kept(monkeypatch):
    """`vilscale path` points the decks at its --models copy; the session's copy is restored after each test."""
    from vilscale.spice import deck
    monkeypatch.setattr(deck, "MODELS", deck.MODELS)


def timing_log():
    return (CASES / "timing.log").read_text()


# design and SPEF

def test_design_is_read_with_every_instance():
    design = paths.read_verilog(DESIGN)
    assert design.name == "path_short"
    assert design.cells() == CELLS
    assert design.instance("capture").pins == {"CLK": "capture_clock", "D": "data", "RESET_B": "reset_b", "Q": "q"}
    assert design.ports["q"] == "output"


def test_garbled_verilog_names_its_line(tmp_path):
    path = tmp_path / "bad.v"
    path.write_text("module top (a);\n  input a;\n  sky130_fd_sc_hd__inv_8 one (.A(a) .Y(b));\nendmodule\n")
    with pytest.raises(PathError, match=r"bad.v:3: unparsed connection"):
        paths.read_verilog(path)


def test_spef_has_one_capacitance_per_net_on_its_driver():
    design = paths.read_verilog(DESIGN)
    text = paths.spef_text(design, paths.pin_directions(SMALL, design.cells()), 5e-15)
    nets = [line.split()[1] for line in text.splitlines() if line.startswith("*D_NET")]
    assert sorted(nets) == sorted(paths.all_nets(design))
    assert text.count("*CAP\n") == len(nets)
    # 5 fF and the pin capacitances of the loads (inv_8 A 20 fF, dfrtp_1 CLK 2 fF)
    assert "*D_NET launch_q 25\n*CONN\n*I launch:Q O *D sky130_fd_sc_hd__dfrtp_1\n" in text
    assert "*CAP\n1 launch:Q 25\n*END" in text
    assert "*CAP\n1 clk 27\n*END" in text
    assert "*P q O\n*CAP\n1 capture:Q 5\n*END" in text


def test_sta_sees_five_femtofarads_of_wire_on_every_net(tmp_path):
    design = paths.read_verilog(DESIGN)
    spef = tmp_path / "path.spef"
    spef.write_text(paths.spef_text(design, paths.pin_directions(SMALL, design.cells()), 5e-15))
    script = tmp_path / "nets.tcl"
    nets = paths.all_nets(design)
    script.write_text(f"read_liberty {SMALL}\nread_verilog {DESIGN}\nlink_design path_short\n"
                      f"read_spef -pin_cap_included {spef}\n"
                      + "".join(f"report_net -digits 5 {net}\n" for net in nets))
    completed = subprocess.run([paths.sta_binary(), "-no_init", "-no_splash", "-exit", str(script)],
                               capture_output=True, text=True)
    wires = re.findall(r"Wire capacitance: (\S+)", completed.stdout)
    assert wires == ["0.00500"] * len(nets), completed.stdout


# OpenSTA

def test_sta_times_the_small_library_and_reads_its_sdf_back(tmp_path):
    setup = paths.prepare(DESIGN, SMALL, SMALL, "tt_025C_1v80")
    report, _, _ = paths.time_path(setup, DESIGN, SMALL, SMALL, tmp_path)
    # clock-to-Q, then the inverter and the AOI with the opposite edges; latency 0.09 ns
    assert report.arrival[("max", "rise")] == pytest.approx(0.54e-9)
    assert report.arrival[("min", "fall")] == pytest.approx(0.46e-9)
    assert report.slack[("max", "rise")] == pytest.approx(2e-9 + 0.09e-9 - 0.1e-9 - 0.54e-9)
    assert report.slack[("min", "fall")] == pytest.approx(0.46e-9 - 0.09e-9 + 0.1e-9)
    assert (tmp_path / "path_short.sdf").is_file()


def test_timing_log_gives_every_figure():
    report = paths.read_timing(timing_log(), "timing.log", "capture/D")
    assert report.arrival == pytest.approx({("max", "rise"): 5.4e-10, ("min", "rise"): 5.4e-10,
                                            ("max", "fall"): 4.6e-10, ("min", "fall"): 4.6e-10})
    assert report.slack[("min", "rise")] == pytest.approx(5e-10)


def test_garbled_json_report_fails():
    text = timing_log().replace('"slack": 5.000e-10', '"slack": 5.0x0e-10', 1)
    with pytest.raises(PathError, match="garbled JSON report"):
        paths.read_timing(text, "timing.log", "capture/D")


def test_missing_report_section_fails():
    text = timing_log().replace("== vilscale section min fall\n", "")
    with pytest.raises(PathError, match="no section 'min fall'"):
        paths.read_timing(text, "timing.log", "capture/D")


def test_written_section_is_required_too():
    text = timing_log().replace("== vilscale section written", "")
    with pytest.raises(PathError, match="no section 'written'"):
        paths.read_timing(text, "timing.log", "capture/D")


@pytest.mark.parametrize("line", ["Warning 1140: small.lib line 1, library path_small already exists.",
                                  "Error 515: path.tcl line 1, positional arguments not supported."])
def test_warning_or_error_line_fails(line):
    lines = timing_log().splitlines()
    lines.insert(3, line)
    with pytest.raises(PathError, match=r"timing.log:4: (Warning|Error)"):
        paths.read_timing("\n".join(lines), "timing.log", "capture/D")


def test_check_at_another_pin_fails():
    text = timing_log().replace('"endpoint": "capture/D"', '"endpoint": "launch/D"', 1)
    with pytest.raises(PathError, match="reports a max check at launch/D"):
        paths.read_timing(text, "timing.log", "capture/D")


def test_sdf_session_needs_every_arc_annotated():
    text = (CASES / "sdf.log").read_text()
    assert paths.read_annotation(text, "sdf.log") == 21
    short = text.replace("21          21           0", "21          20           1")
    with pytest.raises(PathError, match="annotates 20 of 21 arcs"):
        paths.read_annotation(short, "sdf.log")
    with pytest.raises(PathError, match="no total"):
        paths.read_annotation("== vilscale section sdf\n", "sdf.log")


# comparison

@pytest.mark.parametrize("spice, passed", [(1099.9, True), (1100.1, False), (900.1, True), (899.9, False)])
def test_bound_is_ten_percent_both_ways(spice, passed):
    assert Row("setup slack", "rise", 1000e-12, spice * 1e-12).passed is passed


def test_negative_sta_figure_keeps_the_sign_of_the_error():
    row = Row("hold slack", "fall", -100e-12, -120e-12)
    assert row.error == pytest.approx(-0.2)
    assert not row.passed


def test_worst_row_in_both_orders():
    small = Row("arrival max", "rise", 600e-12, 610e-12)
    large = Row("hold slack", "fall", 500e-12, 440e-12)
    assert paths.worst([small, large]) is large
    assert paths.worst([large, small]) is large


def test_one_miss_fails_the_table():
    table = [Row("arrival max", "rise", 600e-12, 610e-12), Row("hold slack", "fall", 500e-12, 560e-12)]
    outcome = paths.Outcome(table, (0, 0), (0, 0), "pass_fail", 0.1)
    assert not outcome.passed
    assert "MISS" in paths.format_table(table).splitlines()[2]


def test_zero_sta_figure_is_a_miss():
    assert not Row("hold slack", "rise", 0.0, 1e-12).passed


# ngspice results

FIGURES = {"status": 0, "arrival": 6e-10, "boundary": -1.3e-9, "width": 9e-14, "steps": 14, "simulations": 16,
           "clock_to_q": 3.9e-10, "q_edge": 8e-11, "step": 1.7e-12, "window": 2.4e-9}


def test_result_signs_setup_and_hold_slack():
    assert paths.read_result("setup", "rise", FIGURES, "deck").slack == pytest.approx(1.3e-9)
    held = dict(FIGURES, boundary=5e-10)
    assert paths.read_result("hold", "rise", held, "deck").slack == pytest.approx(5e-10)


@pytest.mark.parametrize("change, message", [
    ({"status": 2}, "still passes at the failing end"),
    ({"status": 5}, "wider than the resolution after the last bisection step"),
    ({"status": 7}, "status 7 is garbled"),
    ({"steps": 25}, "past the limit of 24"),
    ({"width": 1.1e-13}, "wider than the resolution"),
    ({"arrival": 0.0}, "arrival 0.0 is not positive"),
])
def test_failed_search_is_an_error(change, message):
    with pytest.raises(PathError, match=message):
        paths.read_result("setup", "fall", dict(FIGURES, **change), "deck")


# library header

def header_library(tmp_path, lines):
    text = SMALL.read_text().replace('  vilscale_constraint_criterion : "pass_fail";\n', "".join(lines))
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


def test_criterion_and_pushout_fraction_from_the_header(tmp_path):
    assert paths.library_settings(SMALL)[2:] == ("pass_fail", 0.1)
    path = header_library(tmp_path, ['  vilscale_constraint_criterion : "push_out";\n',
                                     "  vilscale_pushout_fraction : 0.2;\n"])
    assert paths.library_settings(path)[2:] == ("push_out", 0.2)


@pytest.mark.parametrize("lines, message", [
    ([], "has no vilscale_constraint_criterion"),
    (['  vilscale_constraint_criterion : "nokit";\n'], "'nokit' is not one of"),
    (['  vilscale_constraint_criterion : "push_out";\n', "  vilscale_pushout_fraction : 1.5;\n"],
     "outside"),
])
def test_bad_header_fails(tmp_path, lines, message):
    with pytest.raises(PathError, match=message):
        paths.library_settings(header_library(tmp_path, lines))


# deck and command

def test_deck_renders_with_the_capture_clock_apart(tmp_path, extracted):
    fake = tmp_path / "sky130_fd_sc_hd__a21oi_2.spice"
    fake.write_text(".subckt sky130_fd_sc_hd__a21oi_2 A1 A2 B1 VGND VNB VPB VPWR Y\n"
                    "X0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n")
    netlists = {**extracted, "sky130_fd_sc_hd__a21oi_2": fake}
    setup = paths.prepare(DESIGN, SMALL, SMALL, "tt_025C_1v80")
    deck = paths.render("path.sp", paths.deck_values(setup, netlists, "hold", "fall"))
    assert "@" not in deck.replace('"', "")
    assert "Xclock_inv_1 clk_capture 0 0 vpwr vpwr clock_inverted sky130_fd_sc_hd__inv_8" in deck
    assert "Xlaunch clk d reset_b 0 0 vpwr vpwr launch_q sky130_fd_sc_hd__dfrtp_1" in deck
    assert "let direction = -1" in deck


def test_command_exits_one_on_a_miss(monkeypatch, capsys):
    table = [Row("arrival max", "rise", 600e-12, 610e-12), Row("setup slack", "fall", 1000e-12, 1150e-12)]
    outcome = paths.Outcome(table, (0.1, 0.1), (10.0, 9.0), "push_out", 0.1)
    monkeypatch.setattr(paths, "check_path", lambda *arguments, **options: outcome)
    assert cli.main(["path", "--late", "late.lib", "--early", "early.lib"]) == 1
    captured = capsys.readouterr()
    assert "setup slack with data fall is +15.00% off" in captured.err
    assert "push_out (f = 0.1)" in captured.out
    outcome.table = table[:1]
    assert cli.main(["path", "--late", "late.lib", "--early", "early.lib"]) == 0


def test_command_names_a_missing_library(tmp_path, capsys):
    status = cli.main(["path", "--late", str(tmp_path / "none.lib"), "--early", str(SMALL), "--out", str(tmp_path)])
    assert status == 2
    assert "none.lib: no such library" in capsys.readouterr().err


def test_missing_sta_fails(tmp_path, monkeypatch):
    setup = paths.prepare(DESIGN, SMALL, SMALL, "tt_025C_1v80")
    monkeypatch.setattr(paths.shutil, "which", lambda name: None)
    with pytest.raises(PathError, match="sta .OpenSTA. is not on PATH"):
        paths.time_path(setup, DESIGN, SMALL, SMALL, tmp_path)


def test_out_that_is_a_file_fails_before_any_run(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    status = cli.main(["path", "--late", str(SMALL), "--early", str(SMALL), "--out", str(blocker)])
    assert status == 2
    assert "is a file, not a folder" in capsys.readouterr().err


def test_table_csv_has_a_row_per_figure():
    table = [Row("arrival max", "rise", 600e-12, 610e-12), Row("hold slack", "fall", 500e-12, 560e-12)]
    assert paths.table_csv(table).splitlines()[1:] == ["arrival max,rise,600.0,610.0,0.0167,pass",
                                                       "hold slack,fall,500.0,560.0,0.1200,miss"]


def test_text_after_endmodule_fails(tmp_path):
    path = tmp_path / "two.v"
    path.write_text("module top (a);\n  input a;\nendmodule\nmodule other (b);\n")
    with pytest.raises(PathError, match=r"two.v:4: unparsed text after the last statement"):
        paths.read_verilog(path)
