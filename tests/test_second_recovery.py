import math
from pathlib import Path

import pytest

from vilscale.check.second import (
    FIGURES, LOAD, RESET_TEMPLATE, Corner, Layout, Pins, SecondError, Simulation, TransientError, render_deck,
    reset_deck_values, sweep,
)

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q"
RELAXED = 600e-12


def layout(kind, criterion="push_out", slew=0.5e-9, fraction=0.1):
    return Layout.of(kind, "rise", CORNER, slew, slew, 1e-12, criterion, fraction)


# levels and rules

def test_reset_kinds_start_with_q_low():
    recovery, removal = layout("recovery_rising"), layout("removal_rising")
    assert (recovery.before, recovery.target, recovery.whole) == (0, 1, False)
    assert (removal.before, removal.target, removal.whole) == (0, 0, True)
    assert recovery.figures == (*FIGURES, "crossing")
    assert removal.figures == (*FIGURES, "highest", "lowest")
    assert layout("setup_rising", "pass_fail").figures == FIGURES


@pytest.mark.parametrize("arguments, message", [
    (("recovery_rising", "fall"), "rise alone"),
    (("removal_rising", "fall"), "rise alone"),
    (("setup_rising", "rise", "pushout"), "not a criterion"),
    (("setup_rising", "rise", "push_out", 0.0), "push-out fraction"),
    (("setup_rising", "rise", "push_out", 1.0), "push-out fraction"),
])
def test_bad_edge_criterion_or_fraction_is_an_error(arguments, message):
    kind, edge, *rest = arguments
    with pytest.raises(SecondError, match=message):
        Layout.of(kind, edge, CORNER, 0.5e-9, 0.5e-9, 1e-12, *rest)


def values(layout, **changes):
    base = {"prepared": 0.01, "final": layout.target * 1.8, "reached": layout.stop,
            "steps": round(layout.stop / layout.max_step) + 40, "highest": 0.05, "lowest": 0.0,
            "crossing": layout.clock_mid + RELAXED}
    return {**base, **changes}


@pytest.mark.parametrize("highest, lowest, passed", [(0.18, 0.0, True), (0.1801, 0.0, False),
                                                     (0.0, -0.18, True), (0.0, -0.1801, False)])
def test_removal_fails_where_q_leaves_its_rail_anywhere(highest, lowest, passed):
    removal = layout("removal_rising")
    assert removal.judge(0, values(removal, highest=highest, lowest=lowest), 1.0).passed is passed


def test_push_out_needs_the_crossing_where_q_reached_its_rail():
    recovery = layout("recovery_rising")
    assert recovery.judge(0, values(recovery), 1.0).delay == pytest.approx(RELAXED)
    with pytest.raises(TransientError, match="no crossing"):
        recovery.judge(0, values(recovery, crossing=-1), 1.0)
    assert recovery.judge(0, values(recovery, final=0.0, crossing=-1), 1.0).delay is None


# sweeps under push-out

def fake(delay_at):
    """A stand-in for ngspice: Q moves where delay_at(skew) gives a delay, and stays where it gives None."""
    levels = []

    def simulate(skews, pitch):
        levels.append((pitch, list(skews)))
        return [Simulation(skew, delay_at(skew) is not None, 0.0, 0, delay_at(skew)) for skew in skews]

    return simulate, levels


def pushed(boundary, direction):
    """Clock-to-Q that reaches exactly 1.1 times the relaxed value at the boundary skew (ps)."""
    def delay_at(skew):
        distance = direction * (boundary - skew)
        if distance < -50:
            return None
        return RELAXED * (1 + 0.1 * math.exp(-distance / 100))
    return delay_at


def test_recovery_sweep_climbs_to_the_push_out_limit():
    simulate, levels = fake(pushed(-87, 1))
    passing, failing, _ = sweep(layout("recovery_rising"), simulate)
    assert (passing, failing) == (-87, -86)
    assert levels[0][1][0] < 0 and levels[0][1][-1] > 0


def test_push_out_limit_itself_passes_and_just_past_it_fails():
    recovery = layout("recovery_rising")
    limit = 1.1 * RELAXED
    for past, expected in ((0.0, (-20, -19)), (1e-18, (-21, -20))):
        delays = {-20: limit + past}

        def delay_at(skew):
            if skew in delays:
                return delays[skew]
            return RELAXED if skew < -20 else 2 * RELAXED

        passing, failing, _ = sweep(recovery, fake(delay_at)[0])
        assert (passing, failing) == expected


def test_pass_fail_ignores_the_push_out():
    simulate, _ = fake(pushed(-87, 1))
    passing, _, _ = sweep(layout("recovery_rising", "pass_fail"), simulate)
    assert passing > -87 + 40


def test_removal_sweep_descends_from_positive_skew():
    removal = layout("removal_rising")

    def simulate(skews, pitch):
        return [Simulation(skew, skew >= 612, 0.0, 0) for skew in skews]

    passing, failing, _ = sweep(removal, simulate)
    assert (passing, failing) == (612, 611)


def test_relaxed_end_without_a_move_is_an_error():
    simulate, _ = fake(lambda skew: None)
    with pytest.raises(SecondError, match="no clock-to-Q to push out"):
        sweep(layout("recovery_rising"), simulate)


# deck

def test_reset_deck_holds_d_high_and_releases_the_reset(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    models = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* stand-in\n")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    for kind, wanted in (("recovery_rising", 1), ("removal_rising", 0)):
        points = layout(kind)
        values = reset_deck_values(Pins.of(netlist), CORNER, netlist, points, LOAD, [-10, 0, 10])
        assert values["crossing_wanted"] == wanted
        deck = render_deck(values, RESET_TEMPLATE)
        assert deck.startswith(f"* vilscale second reset sweep for {CELL} {kind} RESET_B rise")
        assert "Vdata D 0 1.8\n" in deck and "Vlevel level 0 0.0\n" in deck
        assert "Vmove RESET_B level PULSE(0 1.8 " in deck
        assert f"Xdut {PORTS} {CELL}" in deck
        assert "Vclock CLK 0 PWL(0 0.0 " + values["clock_start"] in deck

    pulsed = reset_deck_values(Pins.of(netlist), CORNER, netlist, layout("removal_rising"), LOAD, [0], pulse=True)
    assert render_deck(pulsed, RESET_TEMPLATE).count("Vclock CLK 0 PWL(0 0.0 8.000000000e-10 0.0 8.500000000e-10 1.8 "
                                                     "1.400000000e-09 1.8 1.450000000e-09 0.0 ") == 1
