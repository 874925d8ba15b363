import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from vilscale.char.cells import CellError, cell
from vilscale.char.constraints import (
    ConstraintError, Point, Stimulus, characterise_constraints, run_table, sweep_point,
)
from vilscale.char.corner import Corner, Thresholds

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
THRESHOLDS = Thresholds()
SLEW = 0.5e-9
CONFIG = f"""\
kind = "models"
kit = "sky130hd"
[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
lib = ["build/lib/*.lib"]
[library]
cells = ["{CELL}"]
parasitics = "c"
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH, so the extracted netlist cannot be made")
    root = tmp_path_factory.mktemp("extract")
    (root / "signoff").mkdir()
    (root / "signoff" / "c.toml").write_text(CONFIG)
    subprocess.run(["signoff", "extract", "signoff/c.toml"], cwd=root, check=True)
    path = root / "build" / "extracted" / f"{CELL}.spice"
    assert path.is_file()
    return path


def characterise(netlist, folder, **options):
    options.setdefault("kinds", ("setup_rising",))
    options.setdefault("edges", ("rise",))
    return characterise_constraints(cell(CELL), CORNER, THRESHOLDS, netlist, [SLEW], [SLEW], folder, **options)


def boundary_by_sweep(netlist, folder, kind, edge):
    """Last passing skew of a coarse sweep over the whole bracket and a fine one inside its crossing."""
    point = Point(kind, edge, 0, 0, SLEW, SLEW)
    stimulus = Stimulus(point, CORNER, THRESHOLDS)
    passing, failing = stimulus.bracket(0.5e-9)
    for level, count in (("coarse", 81), ("fine", 101)):
        skews = np.linspace(passing, failing, count)
        verdicts = sweep_point(cell(CELL), CORNER, THRESHOLDS, netlist, point, skews, folder / f"{kind}_{level}")
        turns = [index for index in range(1, count) if verdicts[index] != verdicts[index - 1]]
        assert verdicts[0] and not verdicts[-1] and len(turns) == 1, verdicts
        passing, failing = skews[turns[0] - 1], skews[turns[0]]
    return passing, failing


@pytest.fixture(scope="module")
def bisection(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bisection")
    return characterise(netlist, folder, kinds=("setup_rising", "hold_rising"), edges=("rise", "fall"))


@pytest.fixture(scope="module")
def sweeps(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sweep")
    cases = [("setup_rising", "rise"), ("hold_rising", "fall")]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = pool.map(lambda case: boundary_by_sweep(netlist, folder, *case), cases)
        return dict(zip(cases, found))


@pytest.mark.parametrize("kind, edge", [("setup_rising", "rise"), ("hold_rising", "fall")])
def test_bisection_agrees_with_sweep(bisection, sweeps, kind, edge):
    assert bisection.errors == []
    value = bisection.tables[("D", "CLK", kind, edge)][0, 0]
    skew = -value if kind == "setup_rising" else value
    passing, failing = sweeps[(kind, edge)]
    assert abs(failing - passing) < 1e-12
    assert abs(skew - passing) <= 1e-12
    assert 0 < bisection.steps[("D", "CLK", kind, edge)][0, 0] <= 24


def test_tables_are_signed_as_liberty_wants(bisection):
    for edge in ("rise", "fall"):
        setup = bisection.tables[("D", "CLK", "setup_rising", edge)][0, 0]
        hold = bisection.tables[("D", "CLK", "hold_rising", edge)][0, 0]
        assert setup > 0 > hold
        assert setup + hold >= 0


def test_bracket_on_one_side_without_doubling_is_an_error(netlist, tmp_path):
    # Every skew below -1 ns passes setup and fails hold.
    result = characterise(netlist, tmp_path, kinds=("setup_rising", "hold_rising"),
                          bracket=(-2e-9, -1e-9), max_doublings=0)
    messages = {key[2]: message for key, index, message in result.errors}
    assert "failing end still passes" in messages["setup_rising"]
    assert "passing end still fails" in messages["hold_rising"]
    for table in result.tables.values():
        assert math.isnan(table[0, 0])


def test_doubling_limit(netlist, tmp_path):
    # The failing end moves from -0.54 ns to -0.48, -0.36, -0.12 and 0.36 ns,
    # so the fourth doubling is the first to straddle the boundary.
    needs_four = (-0.6e-9, -0.54e-9)
    short = characterise(netlist, tmp_path / "three", bracket=needs_four, max_doublings=3)
    enough = characterise(netlist, tmp_path / "four", bracket=needs_four, max_doublings=4, max_steps=5)
    assert len(short.errors) == 1 and "after the last doubling" in short.errors[0][2]
    assert math.isnan(short.tables[("D", "CLK", "setup_rising", "rise")][0, 0])
    assert enough.errors == []
    assert enough.steps[("D", "CLK", "setup_rising", "rise")][0, 0] == 5
    assert enough.simulations[("D", "CLK", "setup_rising", "rise")][0, 0] == 2 + 4 + 5
    value = enough.tables[("D", "CLK", "setup_rising", "rise")][0, 0]
    assert -0.12e-9 <= -value < 0


RESULT = """\
vs.{index}.skew = -8.48389E-11
vs.{index}.width = 6.10352E-14
vs.{index}.steps = 24
vs.{index}.simulations = 26
vs.{index}.doublings = 0
vs.{index}.status = 0
"""
POINTS = [Point("setup_rising", "rise", 0, column, SLEW, SLEW) for column in range(2)]


def read_echoed(folder, second):
    """Run a deck that only echoes the result lines of two points, the second as given."""
    lines = ["vs.point = 0", *RESULT.format(index=0).splitlines(), "vs.point = 1", *second.splitlines()]
    echoes = "".join(f'echo "{line}"\n' for line in lines)
    deck = f"* constraint result lines\nR1 a 0 1k\n.control\n{echoes}quit\n.endc\n.end\n"
    return run_table(deck, folder, POINTS, max_steps=24)


def test_result_lines_are_read(tmp_path):
    results = read_echoed(tmp_path, RESULT.format(index=1))
    assert results[POINTS[0]] == results[POINTS[1]] == (-8.48389e-11, 24, 26, "")


@pytest.mark.parametrize("old, new", [
    ("steps = 24", "steps = 25"),
    ("steps = 24", "steps = 2.5"),
    ("status = 0", "status = 9"),
    ("skew = -8.48389E-11", "skew = -8.48389E-11ps"),
    ("skew = -8.48389E-11", "skew = nan"),
    ("width = 6.10352E-14", "width = -6.10352E-14"),
    ("vs.1.doublings = 0\n", ""),
])
def test_garbled_or_missing_result_line_is_an_error(tmp_path, old, new):
    second = RESULT.format(index=1)
    assert old in second
    results = read_echoed(tmp_path, second.replace(old, new))
    assert results[POINTS[0]] == (-8.48389e-11, 24, 26, "")
    skew, steps, simulations, message = results[POINTS[1]]
    assert math.isnan(skew) and message


def test_time_step_resolves_fastest_edge():
    for related, constrained in ((0.01e-9, 1.5e-9), (1.5e-9, 0.01e-9), (0.5e-9, 0.5e-9)):
        stimulus = Stimulus(Point("hold_rising", "fall", 0, 0, related, constrained), CORNER, THRESHOLDS)
        fastest = min(THRESHOLDS.ramp(related, "rise"), THRESHOLDS.ramp(constrained, "fall"))
        assert stimulus.step <= fastest / 50
        assert stimulus.prep_ramp >= fastest


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(CellError):
        characterise(tmp_path / "absent.spice", tmp_path)
    foreign = tmp_path / "foreign.spice"
    foreign.write_text(".subckt nokit_dff CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(ConstraintError):
        characterise(foreign, tmp_path)
