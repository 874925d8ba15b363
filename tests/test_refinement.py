import pytest

from vilscale.char.arcs import (TABLES, ArcResult, Interval, characterise_arc, miss_reason, misses, off_linear,
                                open_intervals, remaining)
from vilscale.char.cells import cell

SLEWS = [0.01e-9, 0.5e-9, 1.5e-9]
LOADS = [0.5e-15, 20e-15, 175e-15]


def synthetic(function):
    """A simulator stand-in that evaluates function(slew, load) for every table."""
    calls = []

    def simulate(points, name, divisor, mode="full", hints=None):
        calls.append((name, list(points)))
        values = {}
        for slew, load in points:
            value = function(slew, load)
            values[(slew, load)] = {table: value * (1 + 0.1 * number) for number, table in enumerate(TABLES)}
            values[(slew, load)]["step"] = 5e-12 / divisor
        return values, {}
    return simulate, calls


def run(function, **options):
    inverter = cell("sky130_fd_sc_hd__inv_8")
    simulate, calls = synthetic(function)
    result = characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None,
                              simulate=simulate, **options)
    return result, calls


def bilinear(slew, load):
    return 20e-12 + 0.3 * slew + 2000 * load + 1e6 * slew * load


def test_bilinear_table_needs_no_midpoint():
    result, calls = run(bilinear)
    assert result.slews == SLEWS and result.loads == LOADS
    assert [name for name, _ in calls] == ["proof50", "proof100", "start", "slew1", "load1"]


def test_written_table_interpolates_off_grid_and_in_last_interval():
    from vilscale.liberty.table import Table
    result, _ = run(bilinear)
    table = Table(result.slews, result.loads, result.table("cell_rise"))
    corners = {table.lookup(slew, load) for slew in (SLEWS[0], SLEWS[-1]) for load in (LOADS[0], LOADS[-1])}
    assert len(corners) == 4
    for slew, load in ((0.2e-9, 7e-15), (1.2e-9, 100e-15), (0.7e-9, 160e-15)):
        assert table.lookup(slew, load) == pytest.approx(bilinear(slew, load), rel=1e-9)


def test_curved_axis_gains_midpoints_up_to_three_rounds():
    result, calls = run(lambda slew, load: 20e-12 + 2e8 * slew ** 2 + 2000 * load)
    assert len(result.slews) > len(SLEWS)
    assert result.loads == LOADS
    assert result.rounds["slew"] <= 3
    assert len(result.slews) <= 2 ** 3 * (len(SLEWS) - 1) + 1


def test_midpoint_rule_limits():
    low, high = {name: 100e-12 for name in TABLES}, {name: 200e-12 for name in TABLES}
    # 2.5% of 150 ps is 3.75 ps: just inside and just outside
    assert not off_linear(low, {name: 153.7e-12 for name in TABLES}, high)[1]
    assert off_linear(low, {name: 153.9e-12 for name in TABLES}, high)[1]
    # where 2.5% is below 1 ps the absolute bound applies
    small_low, small_high = {name: 10e-12 for name in TABLES}, {name: 20e-12 for name in TABLES}
    assert not off_linear(small_low, {name: 15.9e-12 for name in TABLES}, small_high)[1]
    assert off_linear(small_low, {name: 16.1e-12 for name in TABLES}, small_high)[1]


def test_error_point_stops_the_arc():
    inverter = cell("sky130_fd_sc_hd__inv_8")

    def simulate(points, name, divisor, mode="full", hints=None):
        return {}, {points[0]: "measure cell_rise failed"}
    result = characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None,
                              simulate=simulate)
    assert result.errors and "failed" in result.errors[0][1]


def test_remaining_deviation_of_the_final_grid():
    result, _ = run(bilinear)
    worst, untested = remaining(result)
    assert worst == pytest.approx(0.0, abs=1e-9) and untested == 0 and open_intervals(result) == []
    curved, _ = run(lambda slew, load: 20e-12 + 2e8 * slew ** 2 + 2000 * load, max_rounds=1)
    worst, untested = remaining(curved)
    # one round splits the slew intervals whose midpoints missed, and their halves are still untested
    assert untested == 2 * (len(curved.slews) - len(SLEWS))
    split = [interval for interval in open_intervals(curved) if interval.share is not None]
    assert len(split) == len(curved.slews) - len(SLEWS)
    assert worst == max(interval.share for interval in split) > 1.0


def test_output_must_settle_within_ten_percent_of_each_rail():
    from vilscale.char.arcs import settled
    assert settled(1.621, 0.179, 1.8)
    assert not settled(1.619, 0.0, 1.8)
    assert not settled(1.8, 0.181, 1.8)


@pytest.mark.parametrize("ratios", [(0.3, 0.8), (0.8, 0.3)])
def test_remaining_takes_the_worse_interval_in_either_order(ratios):
    inverter = cell("sky130_fd_sc_hd__inv_8")
    result = ArcResult(inverter.arcs[0], SLEWS, LOADS[:2])
    result.midpoints = {("slew", SLEWS[0], SLEWS[1]): ratios[0], ("slew", SLEWS[1], SLEWS[2]): ratios[1],
                        ("load", LOADS[0], LOADS[1]): 0.1}
    assert remaining(result) == (0.8, 0)


@pytest.mark.parametrize("over", TABLES)
def test_any_one_table_past_the_bound_adds_the_midpoint(over):
    low, high = {name: 100e-12 for name in TABLES}, {name: 200e-12 for name in TABLES}
    middle = {name: (153.9e-12 if name == over else 150e-12) for name in TABLES}
    ratios, exceeded = off_linear(low, middle, high)
    assert exceeded and max(ratios, key=ratios.get) == over


def test_curve_still_bending_after_three_rounds_leaves_its_intervals_open():
    result, _ = run(lambda slew, load: 20e-12 + 2e8 * slew ** 2 + 2000 * load)
    assert result.rounds["slew"] == 3
    opened = open_intervals(result)
    parents = [interval for interval in opened if interval.share is not None]
    untested = [interval for interval in opened if interval.share is None]
    # each parent past half the bound has its midpoint in the grid and both halves untested
    assert parents and all(1.0 < interval.share <= 2.0 for interval in parents)
    for parent in parents:
        middle = 0.5 * (parent.low + parent.high)
        assert middle in result.slews
        assert Interval("slew", parent.low, middle, None) in untested
        assert Interval("slew", middle, parent.high, None) in untested
    assert remaining(result) == (max(interval.share for interval in parents), len(untested))
    assert misses(result) == [] and miss_reason(result) is None


def test_midpoint_past_the_sign_off_bound_after_the_last_round_is_a_miss():
    result, _ = run(lambda slew, load: 20e-12 + 3e-6 * slew ** 0.5 + 2000 * load)
    found = misses(result)
    assert found and all(interval.share > 2.0 for interval in found)
    worst, _ = remaining(result)
    assert worst > 2.0 and worst == max(interval.share for interval in found)
    reason = miss_reason(result)
    assert f"{found[0].share:.3f} times the refinement bound" in reason and "after 3 slew" in reason


def split_result(shares):
    """A grid whose two slew intervals were split in the last round with the given midpoint shares."""
    inverter = cell("sky130_fd_sc_hd__inv_8")
    middles = [0.5 * (low + high) for low, high in zip(SLEWS, SLEWS[1:])]
    result = ArcResult(inverter.arcs[0], sorted(SLEWS + middles), LOADS[:2], rounds={"slew": 3, "load": 1})
    result.midpoints = {("slew", SLEWS[0], SLEWS[1]): shares[0], ("slew", SLEWS[1], SLEWS[2]): shares[1],
                        ("load", LOADS[0], LOADS[1]): 0.1}
    return result


@pytest.mark.parametrize("shares", [(2.4, 1.3), (1.3, 2.4)])
def test_worst_open_interval_is_the_larger_in_either_order(shares):
    result = split_result(shares)
    assert remaining(result) == (2.4, 4)
    assert [interval.share for interval in misses(result)] == [2.4]


@pytest.mark.parametrize("share, miss", [(2.001, True), (2.0, False)])
def test_miss_starts_just_past_twice_the_half_bound(share, miss):
    result = split_result((share, 0.5))
    assert bool(misses(result)) is miss


# trial runs of midpoints and the full runs that decide near the bound

MIDDLE = 0.5 * (SLEWS[0] + SLEWS[1])


def bump(share):
    """Relative offset of the first slew midpoint that puts it `share` half bounds off the linear interpolation."""
    relative = share * 0.025
    return relative / (1 - relative)


def two_modes(full_share, trial_share):
    """A simulator stand-in whose trial and full runs put the first slew midpoint at different shares."""
    calls = []

    def simulate(points, name, divisor, mode="full", hints=None):
        calls.append((name, mode, list(points)))
        values = {}
        for slew, load in points:
            offset = (bump(trial_share if mode == "trial" else full_share)) if slew == MIDDLE else 0.0
            value = bilinear(slew, load) * (1 + offset)
            values[(slew, load)] = {table: value * (1 + 0.1 * number) for number, table in enumerate(TABLES)}
            values[(slew, load)].update(step=5e-12 / divisor, mode=mode)
        return values, {}
    inverter = cell("sky130_fd_sc_hd__inv_8")
    result = characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None,
                              simulate=simulate, max_rounds=1)
    return result, calls


def test_trial_just_under_the_full_run_share_decides_alone():
    result, calls = two_modes(full_share=1.5, trial_share=0.399)
    assert [(name, mode) for name, mode, _ in calls] == [
        ("proof50", "full"), ("proof100", "full"), ("start", "full"), ("slew1", "trial"), ("load1", "trial")]
    assert MIDDLE not in result.slews
    assert result.decided[("slew", SLEWS[0], SLEWS[1])] == "trial"
    assert result.midpoints[("slew", SLEWS[0], SLEWS[1])] == pytest.approx(0.399, rel=1e-6)


@pytest.mark.parametrize("full_share, kept", [(1.01, True), (0.99, False)])
def test_trial_at_the_full_run_share_is_decided_by_full_runs(full_share, kept):
    result, calls = two_modes(full_share=full_share, trial_share=0.401)
    full = [points for name, mode, points in calls if name == "slew1full"]
    assert full == [[(MIDDLE, load) for load in LOADS]]
    assert result.decided[("slew", SLEWS[0], SLEWS[1])] == "full"
    assert result.decided[("slew", SLEWS[1], SLEWS[2])] == "trial"
    assert (MIDDLE in result.slews) == kept
    assert result.midpoints[("slew", SLEWS[0], SLEWS[1])] == pytest.approx(full_share, rel=1e-6)


@pytest.mark.parametrize("full_share, trial_share", [(1.5, 0.5), (1.5, 3.0), (0.2, 3.0)])
def test_every_point_of_the_written_grid_carries_a_full_run(full_share, trial_share):
    result, _ = two_modes(full_share, trial_share)
    for slew in result.slews:
        for load in result.loads:
            assert result.points[(slew, load)]["mode"] == "full"
    assert all(values["mode"] == "trial" for values in result.trials.values())
    assert (MIDDLE in result.slews) == (full_share > 1.0)


@pytest.mark.parametrize("full_shares, kept", [
    ({LOADS[0]: 0.1, LOADS[1]: 1.2, LOADS[2]: 0.6}, True),
    ({LOADS[0]: 0.1, LOADS[1]: 0.3, LOADS[2]: 0.6}, False),
])
def test_every_row_of_an_interval_near_the_bound_gets_a_full_run(full_shares, kept):
    # one row's trial reaches the full-run share; another row, below it as a trial, is past the bound in full
    trial_shares = {LOADS[0]: 0.1, LOADS[1]: 0.39, LOADS[2]: 0.5}
    calls = []

    def simulate(points, name, divisor, mode="full", hints=None):
        calls.append((name, list(points)))
        values = {}
        for slew, load in points:
            share = (trial_shares if mode == "trial" else full_shares).get(load, 0.0)
            value = bilinear(slew, load) * (1 + (bump(share) if slew == MIDDLE else 0.0))
            values[(slew, load)] = {table: value for table in TABLES}
            values[(slew, load)].update(step=5e-12 / divisor, mode=mode)
        return values, {}

    inverter = cell("sky130_fd_sc_hd__inv_8")
    result = characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None,
                              simulate=simulate, max_rounds=1)
    assert [points for name, points in calls if name == "slew1full"] == [[(MIDDLE, load) for load in LOADS]]
    assert [points for name, points in calls if name == "slew1fill"] == []
    assert (MIDDLE in result.slews) == kept
    assert result.midpoints[("slew", SLEWS[0], SLEWS[1])] == pytest.approx(max(full_shares.values()), rel=1e-6)
    assert result.decided[("slew", SLEWS[0], SLEWS[1])] == "full"
    assert all(result.points[(slew, load)]["mode"] == "full" for slew in result.slews for load in result.loads)


def failing_at_one_midpoint(fails, message, calls=None):
    """A bilinear stand-in whose run of the first slew midpoint at the middle load fails when fails(mode) is true."""
    def simulate(points, name, divisor, mode="full", hints=None):
        if calls is not None:
            calls.append((name, mode, list(points)))
        values, errors = {}, {}
        for slew, load in points:
            if slew == MIDDLE and load == LOADS[1] and fails(mode):
                errors[(slew, load)] = message
                continue
            values[(slew, load)] = {table: bilinear(slew, load) for table in TABLES}
            values[(slew, load)].update(step=5e-12 / divisor, mode=mode)
        return values, errors

    inverter = cell("sky130_fd_sc_hd__inv_8")
    return characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None,
                            simulate=simulate, max_rounds=1)


@pytest.mark.parametrize("full_fails", [False, True])
def test_failed_trial_is_run_in_full_and_only_a_full_error_counts(full_fails):
    calls = []
    message = "output did not settle within 10% of the rails"
    result = failing_at_one_midpoint(lambda mode: mode == "trial" or full_fails, message, calls)
    assert ("slew1again", "full", [(MIDDLE, LOADS[1])]) in calls
    assert len(result.trial_failures) == 1
    if full_fails:
        assert result.errors == [((MIDDLE, LOADS[1]), message)]
    else:
        assert not result.errors and result.points[(MIDDLE, LOADS[1])]["mode"] == "full"
        assert MIDDLE not in result.slews


@pytest.mark.parametrize("sign", [1, -1])
def test_trial_hints_come_from_the_two_grid_points_beside_it(sign):
    seen = {}

    def simulate(points, name, divisor, mode="full", hints=None):
        if name == "slew1":
            seen.update(hints)
        values = {}
        for slew, load in points:
            values[(slew, load)] = {table: bilinear(slew, load) for table in TABLES}
            # unequal neighbours, so the faster edge and the slower settling must be picked
            values[(slew, load)].update(step=5e-12 / divisor, mode=mode, output_edge=1e-12 * (2 + sign * slew * 1e9),
                                        settle=1e-9 * (2 - sign * slew * 1e9))
        return values, {}

    inverter = cell("sky130_fd_sc_hd__inv_8")
    characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None, simulate=simulate,
                     max_rounds=1)
    for low, high in zip(SLEWS, SLEWS[1:]):
        edge, tail = seen[(0.5 * (low + high), LOADS[2])]
        picked = low if sign > 0 else high
        assert edge == pytest.approx(1e-12 * (2 + sign * picked * 1e9))
        assert tail == pytest.approx(1.2e-9 * (2 - sign * picked * 1e9))


def test_midpoint_turned_down_by_its_trials_never_meets_a_full_run_error():
    # the method as built: a full run of this midpoint would fail, but no full run of it is ever made
    result = failing_at_one_midpoint(lambda mode: mode == "full", "Error: scout output not within 10% of its rails")
    assert not result.errors and MIDDLE not in result.slews
    assert result.decided[("slew", SLEWS[0], SLEWS[1])] == "trial"
