import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "committed_from_run.py"
spec = importlib.util.spec_from_file_location("committed_from_run", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def output(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text("".join(f"{line}\n" for line in lines))


def test_setup_skews_are_negated_in_row_major_order(tmp_path):
    output(tmp_path, "divisor50.out", ["vs.0.skew = -1e-11", "vs.1.skew = -2e-11", "vs.2.skew = 3e-11",
                                       "vs.3.skew = -4e-11"])
    found = study.read_call(tmp_path, "setup_rising", [1, 2], [10, 20])
    assert found == {(1, 10): 1e-11, (1, 20): 2e-11, (2, 10): -3e-11, (2, 20): 4e-11}


@pytest.mark.parametrize("opposite, held, written", [(-3e-11, -1e-11, -1e-11), (-1e-11, -3e-11, -1e-11)])
def test_hold_searched_both_ways_writes_the_larger_in_either_order(tmp_path, opposite, held, written):
    output(tmp_path, "divisor50.out", ["vs.0.skew = 0", "vs.0.states = 1"])
    output(tmp_path, "divisor50_both.out", [f"vs.0.skew = {opposite}", f"vs.0.held_skew = {held}", "vs.0.states = 2"])
    assert study.read_call(tmp_path, "hold_rising", [1], [10]) == {(1, 10): written}


def test_count_that_differs_from_the_points_asked_for_fails(tmp_path):
    output(tmp_path, "divisor50.out", ["vs.0.skew = 1e-11"])
    with pytest.raises(study.ReplayError, match="1 skews, 2 expected"):
        study.read_call(tmp_path, "removal_rising", [1], [10, 20])


def test_folder_without_output_fails(tmp_path):
    with pytest.raises(study.ReplayError, match="no ngspice output"):
        study.read_call(tmp_path, "removal_rising", [1], [10])


def test_printed_sizes_and_verdicts_are_read_from_the_log(tmp_path):
    log = tmp_path / "char.log"
    log.write_text("x constraints: D/setup_rising/rise refined to 12 x 11, off-grid pass\n"
                   "x constraints: RESET_B/removal_rising/rise refined to 3 x 4, off-grid miss\n")
    assert study.printed(log) == {"D/setup_rising/rise": (12, 11, "pass"), "RESET_B/removal_rising/rise": (3, 4, "miss")}
