import importlib.util
from pathlib import Path

import numpy as np
import pytest

from vilscale.char.committed import CommittedTable
from vilscale.char.constraints import ConstraintResult

SCRIPT = Path(__file__).resolve().parents[1] / "studies" / "criteria_compare.py"
spec = importlib.util.spec_from_file_location("criteria_compare", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

PS = 1e-12
KEY = ("D", "CLK", "setup_rising", "rise")


def test_each_start_point_meets_its_refined_value_and_the_difference_is_push_out_minus_pass_fail():
    # the refined table holds a midpoint row between the start rows, which the comparison skips
    refined = CommittedTable(KEY, [1e-11, 2e-10, 5e-10], [1e-11, 5e-10],
                             [[70 * PS, 180 * PS], [40 * PS, 140 * PS], [1 * PS, 100 * PS]])
    start = ConstraintResult("flop", "tt", [1e-11, 5e-10], [1e-11, 5e-10])
    start.tables[KEY] = np.array([[46 * PS, 153 * PS], [-14 * PS, 85 * PS]])
    rows = study.compare({KEY: refined}, start)
    assert [row[:3] for row in rows] == [("D/setup_rising/rise", 1e-11, 1e-11), ("D/setup_rising/rise", 1e-11, 5e-10),
                                         ("D/setup_rising/rise", 5e-10, 1e-11), ("D/setup_rising/rise", 5e-10, 5e-10)]
    assert [row[5] for row in rows] == pytest.approx([24.0, 27.0, 15.0, 15.0])


def test_start_point_missing_from_the_refined_table_fails():
    refined = CommittedTable(KEY, [1e-11, 5e-10], [1e-11], [[70 * PS], [1 * PS]])
    start = ConstraintResult("flop", "tt", [1e-11, 5e-10], [2e-11])
    start.tables[KEY] = np.array([[46 * PS], [-14 * PS]])
    with pytest.raises(ValueError):
        study.compare({KEY: refined}, start)


def test_table_missed_in_the_campaign_is_left_out_of_the_rows():
    start = ConstraintResult("flop", "tt", [1e-11], [1e-11])
    start.tables[KEY] = np.array([[46 * PS]])
    assert study.compare({}, start) == []
