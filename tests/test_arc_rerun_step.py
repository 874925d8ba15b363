import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from vilscale.check.bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "arc_rerun_step.py"

spec = importlib.util.spec_from_file_location("arc_rerun_step", SCRIPT)
arc_rerun_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(arc_rerun_step)

POINT = {"step": 1.00198e-12, "edge": 5.0099e-11, "output_edge": 4.98448e-11, "reruns": 1}


def test_excess_is_against_the_faster_of_ramp_and_own_output_edge():
    assert arc_rerun_step.excess(POINT, 2.5e-9) == pytest.approx(1.00198e-12 * 50 / 4.98448e-11 - 1)
    assert arc_rerun_step.excess(POINT, 4e-11) == pytest.approx(1.00198e-12 * 50 / 4e-11 - 1)
    assert arc_rerun_step.excess({**POINT, "step": 4.98448e-11 / 50}, 2.5e-9) == pytest.approx(0)


def test_excess_just_either_side_of_the_allowance():
    allowance = arc_rerun_step.ALLOWANCE
    assert not arc_rerun_step.above_rule(allowance)
    assert arc_rerun_step.above_rule(allowance * (1 + 1e-9))
    assert not arc_rerun_step.above_rule(-0.01)


@pytest.mark.parametrize("values, ramp, message", [
    ({key: value for key, value in POINT.items() if key != "output_edge"}, 1e-9, "lack output_edge"),
    ({}, 1e-9, "lack step, edge, output_edge, reruns"),
    ({**POINT, "step": float("nan")}, 1e-9, "step nan"),
    ({**POINT, "output_edge": 0.0}, 1e-9, "output_edge 0.0"),
    ({**POINT, "edge": "5e-11"}, 1e-9, "edge '5e-11'"),
    (POINT, -1e-9, "ramp -1e-09"),
])
def test_garbled_or_missing_figures_fail(values, ramp, message):
    with pytest.raises(BenchError, match=message):
        arc_rerun_step.excess(values, ramp)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_in_either_order(order):
    rows = [{"slew": 1e-9, "excess": 0.0051}, {"slew": 2e-9, "excess": -0.001}]
    assert arc_rerun_step.worst([rows[index] for index in order])["slew"] == 1e-9


def test_no_points_have_no_worst():
    with pytest.raises(BenchError):
        arc_rerun_step.worst([])


def test_study_fails_on_a_missing_copy_or_netlist(tmp_path, model_copy):
    def study(*arguments):
        return subprocess.run([sys.executable, str(SCRIPT), "--run", "case", "--out", str(tmp_path), *arguments],
                              capture_output=True, text=True)

    completed = study("--models", str(tmp_path / "absent.spice"))
    assert completed.returncode == 2 and completed.stderr.startswith("arc_rerun_step: model copy not found")
    completed = study("--models", str(model_copy), "--extracted", str(tmp_path))
    assert completed.returncode == 2 and "netlist not found" in completed.stderr
    assert len(completed.stderr.splitlines()) == 1
    assert not (tmp_path / "case.md").exists()
