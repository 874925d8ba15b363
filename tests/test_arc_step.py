import pytest

from vilscale.char.arcs import TABLES, characterise_arc, simulate_points, step_error
from vilscale.char.cells import cell, netlist_ports
from vilscale.char.corner import Corner, Thresholds
from vilscale.spice import run as spice_run

INV = "sky130_fd_sc_hd__inv_8"
SLEWS = [0.5e-9, 0.01e-9, 1.5e-9]
LOADS = [20e-15, 175e-15, 0.5e-15]
FASTEST = (0.01e-9, 0.5e-15)


def stepped(offsets):
    """A stand-in whose tables move off a bilinear value by offsets[divisor][table] (a relative share)."""
    calls = []

    def simulate(points, name, divisor, mode="full", hints=None):
        calls.append((name, divisor, list(points)))
        values = {}
        for slew, load in points:
            base = 20e-12 + 0.3 * slew + 2000 * load
            shifts = offsets.get(divisor, {})
            values[(slew, load)] = {table: base * (1 + shifts.get(table, 0.0)) for table in TABLES}
            values[(slew, load)]["step"] = 5e-12 / divisor
        return values, {}
    return simulate, calls


def every(share):
    return {table: share for table in TABLES}


def characterise(offsets):
    inverter = cell(INV)
    simulate, calls = stepped(offsets)
    result = characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None,
                              simulate=simulate)
    return result, calls


@pytest.mark.parametrize("offsets, divisor", [
    ({}, 50),
    ({50: every(0.0049)}, 50),
    ({50: every(0.0051)}, 100),
    ({50: every(0.02), 100: every(0.0051)}, 200),
])
def test_step_halves_until_the_proof_point_agrees_with_half_the_step(offsets, divisor):
    result, calls = characterise(offsets)
    assert not result.errors
    assert result.divisor == divisor
    proofs = [call for call in calls if call[0].startswith("proof")]
    assert [call[1] for call in proofs] == [50 * 2 ** number for number in range(len(proofs))]
    assert all(call[2] == [FASTEST] for call in proofs)
    assert result.proof["point"] == list(FASTEST)
    assert result.proof["divisors"] == [divisor, 2 * divisor]
    assert result.proof["steps"] == [5e-12 / divisor, 5e-12 / (2 * divisor)]
    assert result.proof["difference"] <= 0.005
    # the rest of the grid runs at the proven divisor and the proof point is not simulated again
    rest = [call for call in calls if not call[0].startswith("proof")]
    assert rest and all(call[1] == divisor for call in rest)
    assert all(FASTEST not in call[2] for call in rest)


def test_step_not_proven_after_two_halvings_is_an_error_of_the_proof_point():
    result, calls = characterise({50: every(0.04), 100: every(0.02), 200: every(0.0051)})
    assert [call[1] for call in calls] == [50, 100, 200, 400]
    assert len(result.errors) == 1
    point, message = result.errors[0]
    assert point == FASTEST
    assert "divisor 200" in message and "divisor 400" in message and "0.51%" in message
    assert result.proof is None and not result.points


@pytest.mark.parametrize("table", TABLES)
def test_one_table_alone_past_the_limit_halves_the_step(table):
    result, _ = characterise({50: {table: 0.0051}})
    assert result.divisor == 100
    first, _ = characterise({50: {table: 0.0049}})
    assert first.divisor == 50 and first.proof["table"] == table


@pytest.mark.parametrize("shares", [(0.004, 0.0045), (0.0045, 0.004)])
def test_proof_keeps_the_larger_difference_in_either_order(shares):
    result, _ = characterise({50: {"cell_rise": shares[0], "fall_transition": shares[1]}})
    larger = "cell_rise" if shares[0] > shares[1] else "fall_transition"
    assert result.proof["table"] == larger
    assert result.proof["difference"] == pytest.approx(0.0045)


def test_failed_proof_run_is_an_error_of_the_proof_point():
    inverter = cell(INV)

    def simulate(points, name, divisor, mode="full", hints=None):
        if divisor == 100:
            return {}, {points[0]: "measure tr_fall failed"}
        return stepped({})[0](points, name, divisor)
    result = characterise_arc(inverter, inverter.arcs[0], None, None, None, None, SLEWS, LOADS, None,
                              simulate=simulate)
    assert result.errors == [(FASTEST, "step proof at divisor 100: measure tr_fall failed")]


FIGURES = {"edge": 1.0e-11, "step": 2.0e-13}


@pytest.mark.parametrize("figures, error", [
    (FIGURES, None),
    (dict(FIGURES, step=2.00004e-13), "step"),
    (dict(FIGURES, step=0.0), "step"),
    (dict(FIGURES, edge=1.6668e-11), "input ramp"),
    (dict(FIGURES, edge=-1e-11), "input ramp"),
])
def test_printed_step_must_keep_the_step_rule(figures, error):
    message = step_error(figures, 1.6667e-11, 50)
    assert (message is None) if error is None else (error in message)


def fake_log(text):
    """An ngspice stand-in that writes text as its log and exits 0."""
    def ngspice(deck_path, folder, log_path):
        log_path.write_text(text)
        return 0
    return ngspice


GOOD = """vs.point = 0
vs.0.cell_rise = 1.83813E-11
vs.0.cell_fall = 1.09495E-11
vs.0.rise_slew = 1.17435E-11
vs.0.fall_slew = 4.66524E-12
vs.0.high_end = 1.8
vs.0.low_end = 4.62876E-09
vs.0.edge = 7.7754E-12
vs.0.step = 1.55501E-13
vs.0.scout_tail = 4.000000e-09
vs.0.scout_edge = 9.1E-12
vs.0.reruns = 1
vs.0.tail = 3.5e-10
"""


@pytest.mark.parametrize("step, error", [
    ("vs.0.step = 1.55501E-13\n", None),
    ("", "missing: vs.0.step"),
    ("vs.0.step = 1.555.01E-13\n", "not a number"),
    ("vs.0.step =\n", "unparsed"),
    ("vs.0.step = nan\n", "nan"),
])
def test_missing_or_garbled_step_is_an_error_of_its_point(tmp_path, monkeypatch, extracted, step, error):
    monkeypatch.setattr(spice_run, "_ngspice", fake_log(GOOD.replace("vs.0.step = 1.55501E-13\n", step)))
    inverter = cell(INV)
    values, errors = simulate_points(inverter, inverter.arcs[0], Corner.parse("tt_025C_1v80"), Thresholds(),
                                     extracted[INV], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                                     [FASTEST], tmp_path / "run", "fake")
    if error is None:
        assert not errors and values[FASTEST]["step"] == 1.55501e-13
    else:
        assert not values and error in errors[FASTEST]


def test_trial_run_that_breaks_the_step_rule_gets_its_finer_rerun_and_its_own_check(tmp_path, monkeypatch, extracted):
    from vilscale.char import arcs
    # a first step three times coarser than the rule allows, so the run must not stand alone
    monkeypatch.setattr(arcs, "TRIAL_MARGIN", 3.0)
    inverter = cell(INV)
    _, ports = netlist_ports(extracted[INV])
    point = (0.5e-9, 20e-15)
    values, errors = simulate_points(inverter, inverter.arcs[0], Corner.parse("tt_025C_1v80"), Thresholds(),
                                     extracted[INV], ports, [point], tmp_path / "trial", "trial", mode="trial")
    assert "vs.0.reruns = 1" in (tmp_path / "trial" / "trial.out").read_text()
    # the rerun's own edges come out a little faster again, so the trial is refused and goes to a full run
    assert not values and "above its own fastest edge" in errors[point]


@pytest.mark.parametrize("step, error", [(2.0e-12, False), (2.0001e-12, True)])
def test_own_step_check_is_against_the_run_own_fastest_edge(step, error):
    from vilscale.char.arcs import own_step_error
    # the output's full edge of 0.1 ns over 50 allows 2 ps, with a 2e-5 allowance for printed digits
    figures = {"step": step * (1 + 2e-5 * error), "rise_slew": 0.06e-9, "fall_slew": 0.09e-9}
    message = own_step_error(figures, 1e-9, 50, (0.6, 0.6))
    assert (message is not None) == error


def test_unknown_run_mode_is_an_error(tmp_path, extracted):
    inverter = cell(INV)
    with pytest.raises(ValueError, match="unknown run mode"):
        simulate_points(inverter, inverter.arcs[0], Corner.parse("tt_025C_1v80"), Thresholds(), extracted[INV],
                        ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], [FASTEST], tmp_path / "run", "x", mode="guess")


@pytest.mark.parametrize("name, point, tail, settles", [
    ("sky130_fd_sc_hd__dfrtp_1", (0.01e-9, 175e-15), 2e-12, False),
    (INV, (1.5e-9, 175e-15), 3e-9, True),
])
def test_trial_takes_its_tail_from_the_hint_and_must_settle(tmp_path, extracted, name, point, tail, settles):
    chosen = cell(name)
    _, ports = netlist_ports(extracted[name])
    corner = Corner.parse("tt_025C_1v80")
    # a 2 ps hint is raised to the floor of 0.2 ns, still shorter than the flop's clock-to-Q and Q edge
    values, errors = simulate_points(chosen, chosen.arcs[0], corner, Thresholds(), extracted[name], ports,
                                     [point], tmp_path / "trial", "trial", mode="trial",
                                     hints={point: (300e-12, tail)})
    if settles:
        assert not errors and values[point]["scout_tail"] == 0
        full, _ = simulate_points(chosen, chosen.arcs[0], corner, Thresholds(), extracted[name], ports, [point],
                                  tmp_path / "full", "full")
        for table in TABLES:
            assert values[point][table] == pytest.approx(full[point][table], rel=0.005)
    else:
        assert point in errors and not values


def test_settle_check_at_the_end_of_a_long_run(tmp_path, extracted):
    # at a 0.47 us ramp and 290 fF the stop time, passed through a six-digit string, fell 1e-12 s short of
    # the settle check's time, so its measure failed; the margin now grows with the run's length
    inverter = cell(INV)
    _, ports = netlist_ports(extracted[INV])
    point = (4.705183e-07 * 0.6, 2.9003e-13)
    values, errors = simulate_points(inverter, inverter.arcs[0], Corner.parse("tt_025C_1v80"), Thresholds(),
                                     extracted[INV], ports, [point], tmp_path / "long", "long")
    assert not errors, errors
    assert set(values[point]) >= set(TABLES)
