import math
from pathlib import Path

import numpy as np
import pytest

from vilscale.char.cells import cell
from vilscale.char.constraints import (
    CRITERIA, ConstraintError, Limits, PointResult, characterise_constraints, read_point, table_points,
)
from vilscale.char.corner import Corner, Thresholds

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
THRESHOLDS = Thresholds()
SLEWS = [0.01e-9, 0.5e-9, 1.5e-9]
FALL = ("D", "CLK", "hold_rising", "fall")
FLOP = Path(__file__).parent / "cases" / "hold_state" / "flop.spice"
HELD = "with Q already at the value it must keep"

# the independent sweep's values at hold D fall, 0.5 and 1.5 ns
OPPOSITE, ALREADY = -466e-12, -532.5e-12


# prior states with a stand-in for ngspice

def stand_in(opposite, held, steps=None, histories=None, searched=None, failed=None):
    """A simulator whose hold point (row, column) ends at opposite(row, column) and, with Q held, held(row, column).

    steps[(divisor, both)] and histories[both] are the held state's proof
    verdicts; the opposite state's are always pass and fail. searched(point,
    both) says whether the held state ran, by default where the deck runs it.
    failed names a point whose search ends in an error.
    """
    calls = []

    def simulate(kind, edge, points, divisor, both):
        calls.append((kind, divisor, both))
        step_point = max(points, key=lambda point: (point.related_slew, point.constrained_slew))
        results = {}
        for point in points:
            ran = both or (kind == "hold_rising" and point == step_point)
            if searched is not None:
                ran = searched(point, both)
            held_step = (steps or {}).get((divisor, both), (1, 0)) if both else (-9, -9)
            held_history = (histories or {}).get(both, (1, 0)) if both else (-9, -9)
            figures = dict(steps=4, coarse_steps=12, simulations=40, clock_to_q=4e-10, q_edge=1e-10, gap=1.2e-9,
                           window=2e-9, step=2e-12, step_passing=1, step_failing=0, history_passing=1,
                           history_failing=0, states=2 if ran else 1, state=0,
                           held_skew=held(point.row, point.column) if ran else 0.0, held_steps=4 if ran else 0,
                           held_coarse_steps=12 if ran else 0, held_step_passing=held_step[0],
                           held_step_failing=held_step[1], held_history_passing=held_history[0],
                           held_history_failing=held_history[1])
            result = PointResult(opposite(point.row, point.column), figures)
            if failed == (point.row, point.column):
                result = PointResult(message=f"{point.name}: the passing end still fails after the last doubling",
                                     figures=figures)
            results[point] = result
        return results
    return simulate, calls


def run(simulate, kinds=("hold_rising",), edges=("fall",)):
    return characterise_constraints(cell(CELL), CORNER, THRESHOLDS, None, SLEWS, SLEWS, None, kinds=kinds,
                                    edges=edges, simulate=simulate)


def flat(value):
    return lambda row, column: value


def grid(function):
    return np.array([[function(row, column) for column in range(3)] for row in range(3)])


def test_other_state_with_the_shorter_hold_leaves_the_table_one_way():
    simulate, calls = stand_in(flat(OPPOSITE), flat(ALREADY))
    result = run(simulate)
    assert result.errors == []
    assert calls == [("hold_rising", 50, False)]
    assert (result.tables[FALL] == OPPOSITE).all()
    assert result.proofs[FALL]["state"] == {
        "point": "hold_rising.fall.2.2", "both_ways": False,
        "opposite": {"value_ps": -466.0, "criterion": CRITERIA["opposite"]},
        "held": {"value_ps": -532.5, "criterion": CRITERIA["held"]}}


def test_states_swapped_fail_the_proof_and_the_table_runs_both_ways():
    simulate, calls = stand_in(flat(ALREADY), flat(OPPOSITE))
    result = run(simulate)
    assert result.errors == []
    assert calls == [("hold_rising", 50, False), ("hold_rising", 50, True)]
    assert (result.tables[FALL] == OPPOSITE).all()
    state = result.proofs[FALL]["state"]
    assert state["both_ways"] is True
    assert (state["opposite"]["value_ps"], state["held"]["value_ps"]) == (-532.5, -466.0)


@pytest.mark.parametrize("order", [1, -1])
def test_every_point_of_a_table_run_both_ways_takes_the_larger_hold(order):
    # The state point (2, 2) needs the longer hold with Q held, and elsewhere
    # the larger value alternates between the states, in either order.
    def opposite(row, column):
        if (row, column) == (2, 2):
            return -550e-12
        return -500e-12 + order * (-1) ** (row + column) * 20e-12

    def held(row, column):
        if (row, column) == (2, 2):
            return -480e-12
        return -500e-12 - order * (-1) ** (row + column) * 20e-12

    simulate, calls = stand_in(opposite, held)
    result = run(simulate)
    assert result.errors == []
    assert calls[-1] == ("hold_rising", 50, True)
    assert np.allclose(result.tables[FALL], np.maximum(grid(opposite), grid(held)), rtol=0, atol=1e-18)
    assert np.allclose(result.tables[FALL], -480e-12, rtol=0, atol=1e-18)


@pytest.mark.parametrize("difference, both", [(0.0, False), (0.01e-12, True), (-0.01e-12, False)])
def test_equal_holds_at_the_state_point_leave_the_table_one_way(difference, both):
    simulate, calls = stand_in(flat(OPPOSITE), flat(OPPOSITE + difference))
    result = run(simulate)
    assert result.errors == []
    assert result.proofs[FALL]["state"]["both_ways"] is both
    assert len(calls) == (2 if both else 1)
    assert (result.tables[FALL] == max(OPPOSITE, OPPOSITE + difference)).all()


def test_step_proof_of_the_held_state_halves_the_step_when_run_both_ways():
    simulate, calls = stand_in(flat(ALREADY), flat(OPPOSITE), steps={(50, True): (0, 0)})
    result = run(simulate)
    assert result.errors == []
    assert calls == [("hold_rising", 50, False), ("hold_rising", 50, True), ("hold_rising", 100, True)]
    record = result.proofs[FALL]
    assert record["divisor"] == 100
    assert record["step_attempts"][1] == {"divisor": 50, "passing": 1, "failing": 0,
                                          "held": {"passing": 0, "failing": 0}}


def test_step_proof_of_the_held_state_that_never_holds_is_an_error():
    steps = {(divisor, True): (1, 1) for divisor in (50, 100, 200)}
    simulate, _ = stand_in(flat(ALREADY), flat(OPPOSITE), steps=steps)
    result = run(simulate)
    messages = [message for _, _, message in result.errors]
    assert any("step not proven after 2 halvings" in message and HELD in message for message in messages)
    assert np.isnan(result.tables[FALL]).all()


def test_history_proof_of_the_held_state_must_hold_when_run_both_ways():
    simulate, _ = stand_in(flat(ALREADY), flat(OPPOSITE), histories={True: (1, 1)})
    result = run(simulate)
    assert len(result.errors) == 1
    _, where, message = result.errors[0]
    assert where == (0, 0) and "preparation 2 ns earlier" in message and HELD in message
    assert result.proofs[FALL]["history"] == {"passing": 1, "failing": 0, "held": {"passing": 1, "failing": 1}}


@pytest.mark.parametrize("searched, failed, unproven", [(lambda point, both: False, None, 9), (None, (2, 2), 8)])
def test_state_point_without_both_values_fails_the_table(searched, failed, unproven):
    simulate, _ = stand_in(flat(OPPOSITE), flat(ALREADY), searched=searched, failed=failed)
    result = run(simulate)
    assert len(result.errors) == 9
    assert np.isnan(result.tables[FALL]).all()
    assert "error" in result.proofs[FALL]["state"] and "held" not in result.proofs[FALL]["state"]
    assert sum("prior state unproven" in message for _, _, message in result.errors) == unproven


def test_point_of_a_table_run_both_ways_with_one_state_is_an_error():
    simulate, _ = stand_in(flat(ALREADY), flat(OPPOSITE),
                           searched=lambda point, both: both and (point.row, point.column) != (1, 0)
                           or (point.row, point.column) == (2, 2))
    result = run(simulate)
    assert [(where, "searched one" in message) for _, where, message in result.errors] == [((1, 0), True)]
    assert math.isnan(result.tables[FALL][1, 0]) and result.tables[FALL][0, 0] == OPPOSITE


def test_setup_tables_search_one_prior_state():
    simulate, calls = stand_in(flat(-300e-12), flat(-200e-12), searched=lambda point, both: False)
    result = run(simulate, kinds=("setup_rising",), edges=("rise", "fall"))
    assert result.errors == []
    assert {both for _, _, both in calls} == {False}
    assert all("state" not in record for record in result.proofs.values())


# figures of the held state as the deck prints them

FIGURES = dict(skew=-4.66e-10, width=6e-14, steps=4, coarse_steps=12, simulations=40, doublings=0,
               scout_doublings=0, status=0, clock_to_q=4.1e-10, q_edge=1.1e-10, gap=1.23e-9, window=2.9e-9,
               step=2.2e-12, step_passing=1, step_failing=0, history_passing=-9, history_failing=-9, states=2,
               state=1, held_skew=-5.325e-10, held_width=6e-14, held_steps=4, held_coarse_steps=12,
               held_doublings=0, held_step_passing=-9, held_step_failing=-9, held_history_passing=-9,
               held_history_failing=-9)
POINT = table_points("hold_rising", "fall", [0.5e-9], [1.5e-9])[0]


def test_held_figures_are_read():
    result = read_point(dict(FIGURES), POINT, Limits())
    assert result.message == "" and result.skew == -4.66e-10 and result.held == -5.325e-10
    result = read_point(dict(FIGURES, states=1, state=0, held_skew=0.0, held_width=0.0), POINT, Limits())
    assert result.message == "" and math.isnan(result.held)


@pytest.mark.parametrize("name, value", [
    ("states", 3), ("states", 0), ("state", 2), ("held_skew", math.nan), ("held_width", -1e-14),
    ("held_width", 1.1e-13), ("held_steps", 25), ("held_coarse_steps", 2.5), ("held_step_passing", 7),
    ("held_history_failing", None),
])
def test_garbled_or_missing_held_figure_is_an_error(name, value):
    figures = dict(FIGURES)
    if value is None:
        del figures[name]
    else:
        figures[name] = value
    with pytest.raises(ConstraintError, match=name if value is not None else f"no {name} line"):
        read_point(figures, POINT, Limits())


def test_state_with_one_search_is_no_held_state():
    with pytest.raises(ConstraintError, match="states searched"):
        read_point(dict(FIGURES, states=1, state=1), POINT, Limits())


def test_error_of_the_held_search_names_the_state():
    result = read_point(dict(FIGURES, status=1), POINT, Limits())
    assert result.message == f"{HELD}: the passing end still fails after the last doubling"
    assert math.isnan(result.skew)
    result = read_point(dict(FIGURES, status=1, state=0), POINT, Limits())
    assert result.message == "the passing end still fails after the last doubling"


# the deck on a stand-in flop of controlled sources

def flop(tmp_path, glitch=0.0, low="3k", high="1k"):
    path = tmp_path / "flop.spice"
    text = FLOP.read_text()
    assert ".param glitch=0 rlow=3k rhigh=1k" in text
    path.write_text(text.replace(".param glitch=0 rlow=3k rhigh=1k",
                                 f".param glitch={glitch} rlow={low} rhigh={high}"))
    return path


def characterise_flop(netlist, folder, constrained):
    return characterise_constraints(cell(CELL), CORNER, THRESHOLDS, netlist, [0.1e-9], constrained, folder,
                                    kinds=("hold_rising",), workers=2)


@pytest.mark.parametrize("glitch, fails", [(0.11, True), (0.09, False)])
def test_glitch_that_recovers_fails_the_hold_past_a_tenth_of_the_rail(tmp_path, glitch, fails):
    # The glitch is on Q whatever the skew, from 180 to 220 ps after the
    # clock, long after Q settles, and gone by the end of the window.
    result = characterise_flop(flop(tmp_path, glitch, "1k", "1k"), tmp_path / "run", [0.2e-9])
    if fails:
        assert len(result.errors) == 2
        for _, _, message in result.errors:
            assert f"{HELD}: the passing end still fails after the last doubling" in message
        return
    assert result.errors == []
    for key, record in result.proofs.items():
        state = record["state"]
        assert state["opposite"]["criterion"] == CRITERIA["opposite"]
        assert state["held"]["criterion"] == CRITERIA["held"]
        assert result.tables[key][0, 0] == pytest.approx(
            max(state["opposite"]["value_ps"], state["held"]["value_ps"]) * 1e-12, abs=1e-15)


@pytest.mark.parametrize("low, high, both_ways", [
    ("3k", "1k", {"rise": False, "fall": True}),
    ("1k", "3k", {"rise": True, "fall": False}),
])
def test_deck_runs_both_ways_where_q_held_needs_the_longer_hold(tmp_path, low, high, both_ways):
    # The data path is faster while Q is high, and a faster path needs a
    # longer hold. With D falling Q must keep its high, so with rhigh below
    # rlow the held state is the worse there and the opposite one with D
    # rising. Swapping the two swaps the tables.
    result = characterise_flop(flop(tmp_path, 0.0, low, high), tmp_path / "run", [0.05e-9, 0.2e-9])
    assert result.errors == []
    for edge, both in both_ways.items():
        key = ("D", "CLK", "hold_rising", edge)
        state = result.proofs[key]["state"]
        assert state["point"] == f"hold_rising.{edge}.0.1"
        assert state["both_ways"] is both
        opposite, held = state["opposite"]["value_ps"], state["held"]["value_ps"]
        assert (held > opposite + 5) if both else (opposite > held + 5)
        assert result.tables[key][0, 1] == pytest.approx(max(opposite, held) * 1e-12, abs=1e-15)
        if both:
            assert "held" in result.proofs[key]["history"]
            assert result.proofs[key]["step_attempts"][-1]["held"] == {"passing": 1, "failing": 0}
