"""One setup point of hd dfrtp_1 by bisection against a plain skew sweep over the same bracket."""

import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from vilscale.char.cells import cell
from vilscale.char.constraints import Point, characterise_constraints, sweep_verdicts
from vilscale.char.corner import Corner, Thresholds

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
SLEW = 1.5e-9
LOAD = 9.3508e-15
PICO = 1e-12

# The slowest ramps give the coarsest step and so the cheapest transients.
# The bracket holds the push-out boundary (near -150 ps) with room on both
# sides, and the sweep covers it every 10 ps.
BRACKET = (-220e-12, -80e-12)
PITCH = 10e-12
SAYS = "setup bisection disagrees with the skew sweep"


def test_bisected_setup_lies_between_the_last_pass_and_the_first_fail(extracted, tmp_path):
    flop = cell(CELL)
    netlist = extracted[CELL]
    count = round((BRACKET[1] - BRACKET[0]) / PITCH)
    skews = [BRACKET[0] + index * PITCH for index in range(count + 1)]
    point = Point("setup_rising", "rise", 0, 0, SLEW, SLEW)

    with ThreadPoolExecutor(max_workers=2) as pool:
        bisection = pool.submit(characterise_constraints, flop, CORNER, Thresholds(), netlist, [SLEW], [SLEW],
                                tmp_path / "bisection", load=LOAD, bracket=BRACKET, kinds=("setup_rising",),
                                edges=("rise",), workers=1, criterion="push_out")
        sweep = pool.submit(sweep_verdicts, flop, CORNER, Thresholds(), netlist, point, skews, tmp_path / "sweep",
                            load=LOAD, criterion="push_out")
        result, verdicts = bisection.result(), [verdict for verdict, _ in sweep.result()]

    # the sweep must turn from pass to fail exactly once inside the bracket
    turns = [index for index in range(1, len(verdicts)) if verdicts[index] != verdicts[index - 1]]
    assert verdicts[0] == 1 and verdicts[-1] == 0 and len(turns) == 1, f"sweep verdicts {verdicts}"
    last_pass, first_fail = skews[turns[0] - 1], skews[turns[0]]

    setup = result.tables[("D", "CLK", "setup_rising", "rise")][0, 0]
    bisected = -setup
    inside = not math.isnan(bisected) and last_pass <= bisected <= first_fail
    if not inside:
        pytest.fail(f"{SAYS}: bisection gave {bisected / PICO:.2f} ps ({result.errors or 'no error'}), "
                    f"the sweep passes at {last_pass / PICO:.0f} ps and fails at {first_fail / PICO:.0f} ps")
