import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from vilscale.char.cells import CellError, cell
from vilscale.char.constraints import (
    DIVISOR, ConstraintError, Limits, Point, PointResult, characterise_constraints, proof_points, read_point,
    run_table, state_point, table_points,
)
from vilscale.char.corner import Corner, Thresholds

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
THRESHOLDS = Thresholds()
SLEW = 0.5e-9
KEY = ("D", "CLK", "setup_rising", "rise")


@pytest.fixture(scope="module")
def netlist(extracted):
    return extracted[CELL]


def characterise(netlist, folder, **options):
    options.setdefault("kinds", ("setup_rising",))
    options.setdefault("edges", ("rise",))
    return characterise_constraints(cell(CELL), CORNER, THRESHOLDS, netlist, [SLEW], [SLEW], folder, **options)


@pytest.fixture(scope="module")
def bisection(netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("bisection")
    return characterise(netlist, folder, kinds=("setup_rising", "hold_rising"), edges=("rise", "fall"), workers=3)


# The cases below each run one setup point of their own. They run side by
# side, three ngspice processes at a time, and the tests read their results.
NEEDS_FOUR = (-0.6e-9, -0.54e-9)
CASES = {
    "one_side": dict(kinds=("setup_rising", "hold_rising"), bracket=(-2e-9, -1e-9), limits=Limits(max_doublings=0)),
    "three_doublings": dict(bracket=NEEDS_FOUR, limits=Limits(max_doublings=3)),
    "four_doublings": dict(bracket=NEEDS_FOUR, limits=Limits(max_doublings=4)),
    "proof_inward": dict(limits=Limits(proof_shift=-0.15e-12, max_halvings=0)),
    "scout_three": dict(limits=Limits(scout_window=0.1e-9)),
    "scout_four": dict(limits=Limits(scout_window=0.05e-9)),
}


@pytest.fixture(scope="module")
def cases(netlist, bisection, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cases")
    skew = -bisection.tables[KEY][0, 0]
    # A single-stage bracket of 1.44 ps around the boundary needs exactly
    # four halvings to reach 0.09 ps, within the 0.1 ps resolution.
    bracket = (skew - 0.72e-12 + 0.05e-12, skew + 0.72e-12 + 0.05e-12)
    todo = dict(CASES)
    for max_steps in (3, 4):
        todo[f"steps_{max_steps}"] = dict(bracket=bracket, limits=Limits(coarse_step=0.0, max_steps=max_steps,
                                                                          max_halvings=0))
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(characterise, netlist, folder / name, **options) for name, options in todo.items()}
        return {name: future.result() for name, future in futures.items()}


# real transients at 0.5 ns slews

def test_tables_are_signed_as_liberty_wants(bisection):
    assert bisection.errors == []
    for edge in ("rise", "fall"):
        setup = bisection.tables[("D", "CLK", "setup_rising", edge)][0, 0]
        hold = bisection.tables[("D", "CLK", "hold_rising", edge)][0, 0]
        assert setup > 0 > hold
        assert setup + hold >= 0


def test_step_gap_and_window_follow_the_measured_clock_to_q(bisection):
    ramp = THRESHOLDS.ramp(SLEW, "rise")
    for key, details in bisection.details.items():
        delay, edge = details["clock_to_q"][0, 0], details["q_edge"][0, 0]
        assert 0.2e-9 < delay < 1e-9 and 30e-12 < edge < 300e-12
        assert details["step"][0, 0] == pytest.approx(min(ramp, edge) / DIVISOR, rel=1e-4)
        assert details["gap"][0, 0] == pytest.approx(3 * delay, rel=1e-4)
        assert details["window"][0, 0] == pytest.approx(ramp + 4 * (delay + edge), rel=1e-4)
        assert bisection.proofs[key]["divisor"] == DIVISOR
        assert bisection.proofs[key]["step_attempts"] == [{"divisor": DIVISOR, "passing": 1, "failing": 0}]
        assert bisection.proofs[key]["history"] == {"passing": 1, "failing": 0}


def test_two_stages_count_their_steps_apart(bisection):
    for key, details in bisection.details.items():
        coarse, fine = details["coarse_steps"][0, 0], details["steps"][0, 0]
        # a 5 ps step is coarser than the point's own, so the coarse stage runs
        assert 10 <= coarse <= 24
        # 0.4 ps widened by 0.55 ps each side is 1.5 ps, four halvings to 0.1 ps
        assert fine == 4
        # a hold table's only point is its state point, searched in both states
        held_coarse, held_fine = details["held_coarse_steps"][0, 0], details["held_steps"][0, 0]
        if key[2] == "hold_rising":
            assert 10 <= held_coarse <= 24 and held_fine == 4
        else:
            assert held_coarse == held_fine == 0
        assert bisection.steps[key][0, 0] == coarse + fine + held_coarse + held_fine


def test_bracket_on_one_side_without_doubling_is_an_error(cases):
    # Every skew below -1 ns passes setup and fails hold.
    result = cases["one_side"]
    messages = {key[2]: message for key, index, message in result.errors}
    assert "failing end still passes" in messages["setup_rising"]
    assert "passing end still fails" in messages["hold_rising"]
    for table in result.tables.values():
        assert math.isnan(table[0, 0])


def test_doubling_limit(cases, bisection):
    # The failing end moves from -0.54 ns to -0.48, -0.36, -0.12 and 0.36 ns,
    # so the fourth doubling is the first to straddle the boundary.
    assert -0.12e-9 <= -bisection.tables[KEY][0, 0] < 0
    short, enough = cases["three_doublings"], cases["four_doublings"]
    assert len(short.errors) == 1 and "after the last doubling" in short.errors[0][2]
    assert math.isnan(short.tables[KEY][0, 0])
    assert enough.errors == []
    assert enough.tables[KEY][0, 0] == pytest.approx(bisection.tables[KEY][0, 0], abs=0.2e-12)


def test_step_limit(cases, bisection):
    assert Limits().max_steps == 24
    failed, passed = cases["steps_3"], cases["steps_4"]
    assert len(failed.errors) == 1 and "still wider than the resolution" in failed.errors[0][2]
    assert math.isnan(failed.tables[KEY][0, 0])
    assert passed.errors == []
    assert passed.details[KEY]["steps"][0, 0] == 4 and passed.details[KEY]["coarse_steps"][0, 0] == 0
    assert passed.tables[KEY][0, 0] == pytest.approx(bisection.tables[KEY][0, 0], abs=0.2e-12)


def test_proof_ends_moved_past_the_boundary_fail(cases):
    # Moving the proof's ends 0.15 ps inward instead of 0.2 ps outward puts one
    # of them across the boundary, which is what a boundary that moved by more
    # than 0.2 ps at half the step looks like.
    result = cases["proof_inward"]
    assert len(result.errors) == 1
    assert "step not proven after 0 halvings" in result.errors[0][2]
    attempt = result.proofs[KEY]["step_attempts"][0]
    assert (attempt["passing"], attempt["failing"]) != (1, 0)


def test_scout_window_doubles_at_most_three_times(cases, bisection):
    # Q needs about 0.6 ns after the clock to settle, so a 0.1 ns scout window
    # needs three doublings and a 0.05 ns one needs four.
    assert cases["scout_three"].errors == []
    assert cases["scout_three"].details[KEY]["scout_doublings"][0, 0] == 3
    assert cases["scout_three"].tables[KEY][0, 0] == pytest.approx(bisection.tables[KEY][0, 0], abs=0.5e-12)
    failed = cases["scout_four"]
    assert len(failed.errors) == 1 and "last doubling of the scout window" in failed.errors[0][2]


def test_missing_or_foreign_netlist_fails(tmp_path):
    with pytest.raises(CellError):
        characterise(tmp_path / "absent.spice", tmp_path)
    foreign = tmp_path / "foreign.spice"
    foreign.write_text(".subckt nokit_dff CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(ConstraintError):
        characterise(foreign, tmp_path)


# the step proof's halvings, with a stand-in for ngspice

def stand_in(boundaries, history=(1, 0), shift=0.2e-12, held=-66e-12):
    """A simulator whose setup boundary at divisor D is boundaries[D] and whose proof runs at 2 D.

    Each point's bisection ends 0.05 ps below its boundary, and the proof's
    ends sit shift outward from the 0.1 ps bracket, as in the deck. With Q
    already at its value, a hold table's state point ends held from that.
    """
    calls = []

    def simulate(kind, edge, points, divisor, both):
        calls.append(divisor)
        boundary = boundaries[divisor]
        half_step = boundaries.get(2 * divisor, boundary)
        passing, failing = boundary - 0.05e-12, boundary + 0.05e-12
        probe = state_point(points)
        results = {}
        for point in points:
            figures = dict(steps=4, coarse_steps=12, simulations=22, clock_to_q=4e-10, q_edge=1e-10, gap=1.2e-9,
                           window=2e-9, step=2e-12 * DIVISOR / divisor,
                           step_passing=int(passing - shift < half_step), step_failing=int(failing + shift < half_step),
                           history_passing=history[0], history_failing=history[1],
                           states=2 if both or point == probe else 1, state=0, held_skew=passing + held,
                           held_steps=4, held_coarse_steps=12)
            results[point] = PointResult(passing, figures)
        return results
    return simulate, calls


def run_stand_in(simulate):
    return characterise_constraints(cell(CELL), CORNER, THRESHOLDS, None, [0.01e-9, 1.5e-9], [0.01e-9, 1.5e-9],
                                    None, simulate=simulate)


@pytest.mark.parametrize("moves, divisor", [
    ((0.0, 0.0, 0.0, 0.0), 50),
    ((0.4e-12, 0.0, 0.0, 0.0), 100),
    ((0.4e-12, 0.4e-12, 0.0, 0.0), 200),
])
def test_step_halves_until_proven(moves, divisor):
    boundaries = {}
    value = 300e-12
    for number, move in enumerate(moves):
        boundaries[DIVISOR * 2 ** number] = value
        value += move
    simulate, calls = stand_in(boundaries)
    result = run_stand_in(simulate)
    assert result.errors == []
    assert sorted(set(calls)) == [DIVISOR * 2 ** number for number in range(moves.index(0.0) + 1)]
    for record in result.proofs.values():
        assert record["divisor"] == divisor
    assert result.tables[KEY][0, 0] == pytest.approx(-(boundaries[divisor] - 0.05e-12))


def test_step_still_unproven_after_two_halvings_is_an_error():
    # The step point is a hold table's state point too, so there the prior
    # state is unproven and every point of the table is an error.
    boundaries = {50: 300e-12, 100: 300.4e-12, 200: 300.8e-12, 400: 301.2e-12}
    simulate, calls = stand_in(boundaries)
    result = run_stand_in(simulate)
    assert sorted(set(calls)) == [50, 100, 200]
    assert len(result.errors) == 2 + 2 * 4
    for key, where, message in result.errors:
        assert "step not proven after 2 halvings" in message
        if key[2] == "setup_rising":
            assert where == (1, 1)
            assert math.isnan(result.tables[key][1, 1]) and not math.isnan(result.tables[key][0, 0])
        else:
            assert where == (1, 1) or "prior state unproven" in message
            assert np.isnan(result.tables[key]).all()


@pytest.mark.parametrize("move, proven", [(0.24e-12, True), (0.26e-12, False), (-0.24e-12, True), (-0.26e-12, False)])
def test_proof_limit_is_the_bracket_and_its_shift(move, proven):
    # The bracket ends sit 0.05 ps either side of the boundary and the proof
    # moves them 0.2 ps outward, so a move of 0.25 ps at half the step is the
    # limit in either direction.
    simulate, _ = stand_in({50: 300e-12, 100: 300e-12 + move, 200: 300e-12 + move, 400: 300e-12 + move})
    result = run_stand_in(simulate)
    divisors = {record["divisor"] for record in result.proofs.values()}
    assert divisors == ({50} if proven else {100})


def test_history_dependence_is_an_error_of_its_point():
    simulate, _ = stand_in({50: 300e-12}, history=(1, 1))
    result = run_stand_in(simulate)
    assert len(result.errors) == 4
    for key, where, message in result.errors:
        assert where == (0, 0) and "preparation 2 ns earlier" in message
    for record in result.proofs.values():
        assert record["history"] == {"passing": 1, "failing": 1}


@pytest.mark.parametrize("order", [1, -1])
def test_proof_points_in_either_order(order):
    points = table_points("setup_rising", "rise", [0.01e-9, 0.5e-9, 1.5e-9][::order], [0.02e-9, 1.2e-9][::order])
    step, history = proof_points(points)
    assert (step.related_slew, step.constrained_slew) == (1.5e-9, 1.2e-9)
    assert (history.related_slew, history.constrained_slew) == (0.01e-9, 0.02e-9)


# result lines

RESULT = """\
vs.{index}.skew = -8.48389E-11
vs.{index}.width = 6.10352E-14
vs.{index}.steps = 4
vs.{index}.coarse_steps = 12
vs.{index}.simulations = 26
vs.{index}.doublings = 0
vs.{index}.scout_doublings = 0
vs.{index}.status = 0
vs.{index}.clock_to_q = 4.1E-10
vs.{index}.q_edge = 1.1E-10
vs.{index}.gap = 1.23E-09
vs.{index}.window = 2.9E-09
vs.{index}.step = 2.2E-12
vs.{index}.step_passing = 1
vs.{index}.step_failing = 0
vs.{index}.history_passing = -9
vs.{index}.history_failing = -9
vs.{index}.states = 1
vs.{index}.state = 0
vs.{index}.held_skew = 0
vs.{index}.held_width = 0
vs.{index}.held_steps = 0
vs.{index}.held_coarse_steps = 0
vs.{index}.held_doublings = 0
vs.{index}.held_step_passing = -9
vs.{index}.held_step_failing = -9
vs.{index}.held_history_passing = -9
vs.{index}.held_history_failing = -9
"""
POINTS = [Point("setup_rising", "rise", 0, column, SLEW, SLEW) for column in range(2)]


def read_echoed(folder, second):
    """Run a deck that only echoes the result lines of two points, the second as given."""
    lines = ["vs.point = 0", *RESULT.format(index=0).splitlines(), "vs.point = 1", *second.splitlines()]
    echoes = "".join(f'echo "{line}"\n' for line in lines)
    deck = f"* constraint result lines\nR1 a 0 1k\n.control\n{echoes}quit\n.endc\n.end\n"
    return run_table(deck, folder, POINTS, Limits())


def test_result_lines_are_read(tmp_path):
    results = read_echoed(tmp_path, RESULT.format(index=1))
    for point in POINTS:
        result = results[point]
        assert result.skew == -8.48389e-11 and result.message == ""
        assert result["steps"] == 4 and result["step_passing"] == 1 and result["history_failing"] == -9


@pytest.mark.parametrize("old, new", [
    ("steps = 4", "steps = 25"),
    ("coarse_steps = 12", "coarse_steps = 25"),
    ("steps = 4", "steps = 2.5"),
    ("status = 0", "status = 9"),
    ("status = 0", "status = 5"),
    ("skew = -8.48389E-11", "skew = -8.48389E-11ps"),
    ("skew = -8.48389E-11", "skew = nan"),
    ("width = 6.10352E-14", "width = -6.10352E-14"),
    ("width = 6.10352E-14", "width = 1.10352E-13"),
    ("scout_doublings = 0", "scout_doublings = 4"),
    ("step = 2.2E-12", "step = 0"),
    ("step_passing = 1", "step_passing = 7"),
    ("history_passing = -9", "history_passing = 0.5"),
    ("vs.1.history_failing = -9\n", ""),
    ("vs.1.clock_to_q = 4.1E-10\n", ""),
])
def test_garbled_or_missing_result_line_is_an_error(tmp_path, old, new):
    second = RESULT.format(index=1)
    assert old in second
    results = read_echoed(tmp_path, second.replace(old, new))
    assert results[POINTS[0]].message == ""
    assert math.isnan(results[POINTS[1]].skew) and results[POINTS[1]].message


def test_read_point_keeps_an_error_status_as_the_message():
    figures = {line.split(" = ")[0].split(".")[-1]: float(line.split(" = ")[1])
               for line in RESULT.format(index=0).splitlines()}
    figures["status"] = 1
    result = read_point(figures, POINTS[0], Limits())
    assert math.isnan(result.skew) and "passing end still fails" in result.message
    assert np.isfinite(result["clock_to_q"])


def test_progress_gets_a_line_as_each_table_ends():
    simulate, _ = stand_in({DIVISOR: 300e-12, 2 * DIVISOR: 300e-12})
    lines = []
    characterise_constraints(cell(CELL), CORNER, THRESHOLDS, None, [0.01e-9, 1.5e-9], [0.01e-9, 1.5e-9], None,
                             simulate=simulate, progress=lines.append)
    assert len(lines) == 4
    assert all(line.startswith(f"{CELL} constraints: ") and "table done, 4 of 4 points" in line for line in lines)
    assert {" ".join(line.split()[2:4]) for line in lines} == {
        "setup_rising rise", "setup_rising fall", "hold_rising rise", "hold_rising fall"}
