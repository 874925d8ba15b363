import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vilscale.spice.models import generate, netlist_devices

CELL = "sky130_fd_sc_hd__inv_8"
STAND_IN = Path(__file__).parent / "cases" / "stand_in" / "ngspice"


@pytest.fixture
def failing_build(extracted, tmp_path):
    """A build folder with the netlist and model copy of inv_8, and an ngspice that fails every run."""
    build = tmp_path / "build"
    (build / "extracted").mkdir(parents=True)
    netlist = shutil.copy(extracted[CELL], build / "extracted" / f"{CELL}.spice")
    generate(netlist_devices(netlist), build / "models")

    # copied so that the test does not depend on the checked-out file mode
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    shutil.copy(STAND_IN, bin_folder / "ngspice")
    (bin_folder / "ngspice").chmod(0o755)
    return build, bin_folder


def char(build, bin_folder, pending):
    env = dict(os.environ, PATH=f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run(
        [sys.executable, "-m", "vilscale.cli", "char", CELL, "--corner", "tt_025C_1v80", "--jobs", "1",
         "--build", str(build), "--run", "exits", "--out", str(build.parent / "liberty"), "--pending", str(pending)],
        capture_output=True, text=True, cwd=build.parent, env=env)


def test_left_out_cell_without_a_row_fails(failing_build, tmp_path):
    build, bin_folder = failing_build
    pending = tmp_path / "pending"
    pending.write_text("vilscale:cell:sky130_fd_sc_hd__dfrtp_1  another cell's row\n")

    completed = char(build, bin_folder, pending)
    assert completed.returncode == 1, completed.stdout + completed.stderr
    assert "stand-in ngspice" in completed.stdout
    assert f"vilscale:cell:{CELL}" in completed.stderr


def test_left_out_cell_with_a_row_passes(failing_build, tmp_path):
    build, bin_folder = failing_build
    pending = tmp_path / "pending"
    pending.write_text(f"vilscale:cell:{CELL}  ngspice fails every run\n")

    completed = char(build, bin_folder, pending)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert "stand-in ngspice" in completed.stdout
    assert f"left out vilscale:cell:{CELL} (on {pending})" in completed.stdout
