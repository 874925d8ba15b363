import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import vilscale.char.flow
from vilscale.cli import main
from vilscale.spice.models import generate, netlist_devices
from vilscale.spice.run import NgspiceError, run_deck, run_points

CELL = "sky130_fd_sc_hd__inv_8"
STAND_IN = Path(__file__).parent / "cases" / "stand_in"


def stand_in(tmp_path, name="ngspice"):
    """A bin folder whose ngspice is the named stand-in, copied so the checked-out file mode does not matter."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    shutil.copy(STAND_IN / name, bin_folder / "ngspice")
    (bin_folder / "ngspice").chmod(0o755)
    return bin_folder


@pytest.fixture
def failing_build(extracted, tmp_path):
    """A build folder with the netlist and model copy (section tt) of inv_8, and an ngspice that fails every run."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    netlist = shutil.copy(extracted[CELL], build / "extracted" / f"{CELL}.spice")
    generate(netlist_devices(netlist), build / "models")
    return build, stand_in(tmp_path)


def char(build, bin_folder, *options, affinity=None):
    pending = build.parent / "pending"
    pending.write_text("")
    env = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run(
        [sys.executable, "-m", "vilscale.cli", "char", CELL, "--build", str(build), "--run", "exits",
         "--out", str(build.parent / "liberty"), "--pending", str(pending), *options],
        capture_output=True, text=True, cwd=build.parent, env=env,
        preexec_fn=(lambda: os.sched_setaffinity(0, affinity)) if affinity else None)


# Every job failing

def test_every_job_failing_writes_nothing_and_names_the_first_error(failing_build):
    build, bin_folder = failing_build
    completed = char(build, bin_folder, "--jobs", "1")
    assert completed.returncode == 2, completed.stdout + completed.stderr
    [line] = completed.stderr.splitlines()
    assert "every one of the 2 jobs failed, so no library was written" in line
    assert line.endswith("Error: stand-in ngspice, no simulation was run")
    assert not (build.parent / "liberty").exists()


# Inputs checked before any run

def test_corner_whose_section_the_copy_lacks_names_the_models_command(failing_build):
    build, bin_folder = failing_build
    completed = char(build, bin_folder, "--corner", "ff_n40C_1v95", "--jobs", "1")
    assert completed.returncode == 2, completed.stdout + completed.stderr
    [line] = completed.stderr.splitlines()
    assert "corner ff_n40C_1v95 needs section ff, which the model copy lacks (it holds tt)" in line
    assert (f"`vilscale models --section tt --section ff --out {build}/models "
            f"{build}/extracted/{CELL}.spice`") in line
    assert "stand-in" not in completed.stdout and not (build / "runs").exists()


def test_bare_subckt_line_is_named_before_any_run(failing_build):
    build, bin_folder = failing_build
    netlist = build / "extracted" / f"{CELL}.spice"
    netlist.write_text("* garbled\n.subckt\n.ends\n")
    completed = char(build, bin_folder, "--jobs", "1")
    assert completed.returncode == 2, completed.stdout + completed.stderr
    assert completed.stderr == f"vilscale char: error: {netlist}:2: .subckt line without a subcircuit name\n"
    assert not (build / "runs").exists()


def test_subckt_without_a_pin_of_the_cell_is_named(failing_build):
    build, bin_folder = failing_build
    netlist = build / "extracted" / f"{CELL}.spice"
    netlist.write_text(f"* garbled\n.subckt {CELL} A VGND VNB VPB VPWR\n.ends\n")
    completed = char(build, bin_folder, "--jobs", "1")
    assert completed.returncode == 2, completed.stdout + completed.stderr
    assert f"{netlist}:2: subcircuit {CELL} has no port Y" in completed.stderr


def test_out_that_is_a_file_fails_before_any_run(failing_build):
    build, bin_folder = failing_build
    (build.parent / "liberty").write_text("")
    completed = char(build, bin_folder, "--jobs", "1")
    assert completed.returncode == 2, completed.stdout + completed.stderr
    assert completed.stderr.endswith("liberty: is a file, not a folder\n")
    assert not (build / "runs").exists()


# Job count

def test_default_job_count_follows_the_cpu_affinity(failing_build):
    build, bin_folder = failing_build
    cpu = min(os.sched_getaffinity(0))
    completed = char(build, bin_folder, affinity={cpu})
    assert completed.stdout.splitlines()[0] == "2 jobs at tt_025C_1v80, --jobs 1 on a CPU affinity of 1"


# Runner errors

def test_runner_names_the_first_error_line(model_copy, tmp_path):
    # ngspice's last line here is only "fatal error in ngspice"
    deck = f'* missing section\n.lib "{model_copy}" ff\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n'
    with pytest.raises(NgspiceError, match="section definition ff not found$"):
        run_deck(deck, tmp_path / "deck")


def test_point_that_never_ran_names_the_cause_that_stopped_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", f"{stand_in(tmp_path, 'ngspice_points')}{os.pathsep}{os.environ['PATH']}")
    results = run_points("* stand-in\n.end\n", tmp_path / "deck", {0: ["delay"], 1: ["delay"], 2: ["delay"]})
    assert results[0] == ({"delay": 1e-10}, [])
    assert results[1][1][0] == "Error: the cause that stopped point 1"
    assert results[2] == ({}, ["point 2 never ran (Error: the cause that stopped point 1)"])


# Left-out cells against the pending list

@pytest.fixture
def left_out(monkeypatch, tmp_path):
    """char with a stub flow that leaves inv_8 out; returns the pending list path."""
    def characterise(cells, corner, run, out, jobs=None, build="build", **options):
        report = {"left_out": {CELL: ["arc: NgspiceError: no simulation was run"]}, "left_out_arcs": []}
        return [(tmp_path / "library.lib", report)]

    monkeypatch.setattr(vilscale.char.flow, "characterise", characterise)
    return tmp_path / "pending"


def test_left_out_cell_without_a_row_fails(left_out, capsys):
    left_out.write_text("vilscale:cell:sky130_fd_sc_hd__dfrtp_1  another cell's row\n")
    assert main(["char", CELL, "--pending", str(left_out)]) == 1
    assert f"vilscale:cell:{CELL}" in capsys.readouterr().err


def test_left_out_cell_with_a_row_passes(left_out, capsys):
    left_out.write_text(f"vilscale:cell:{CELL}  ngspice fails every run\n")
    assert main(["char", CELL, "--pending", str(left_out)]) == 0
    assert f"left out vilscale:cell:{CELL} (on {left_out})" in capsys.readouterr().out
