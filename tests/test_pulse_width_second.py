import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "pulse_width_second.py"

spec = importlib.util.spec_from_file_location("pulse_width_second", SCRIPT)
second = importlib.util.module_from_spec(spec)
spec.loader.exec_module(second)

PS = 1e-12


def test_sweep_lies_on_whole_pitches_around_the_width():
    widths = second.sweep_widths(151.005 * PS)
    assert len(widths) == 11
    assert widths[0] == pytest.approx(142 * PS) and widths[-1] == pytest.approx(162 * PS)
    assert all(later - earlier == pytest.approx(2 * PS) for earlier, later in zip(widths, widths[1:]))


def test_bracket_is_the_last_fail_and_the_first_pass():
    widths = [148 * PS, 150 * PS, 152 * PS, 154 * PS]
    assert second.bracket(widths, [False, False, True, True]) == (150 * PS, 152 * PS)


@pytest.mark.parametrize("verdicts", [
    [True, True, True, True],
    [False, False, False, False],
    [False, True, False, True],
    [True, True, False, False],
])
def test_sweep_that_does_not_turn_once_from_fail_to_pass_is_an_error(verdicts):
    with pytest.raises(second.SweepError, match="turn once"):
        second.bracket([148 * PS, 150 * PS, 152 * PS, 154 * PS], verdicts)


def test_verdicts_that_do_not_match_the_widths_are_an_error():
    with pytest.raises(second.SweepError, match="3 verdicts for 4 widths"):
        second.bracket([148 * PS, 150 * PS, 152 * PS, 154 * PS], [False, True, True])


@pytest.mark.parametrize("q_end, passes", [(1.621, True), (1.619, False), (1.8, True), (0.0, False)])
def test_q_passes_within_a_tenth_of_the_supply(q_end, passes):
    assert second.verdict(q_end, 1.8) is passes


def test_deck_holds_a_flop_and_a_clock_per_width(tmp_path):
    widths = second.sweep_widths(151 * PS)
    text = second.deck_text(tmp_path / "flop.spice", tmp_path / "models.lib", widths, 1.8, 25)
    assert text.count(f" {second.FLOP}\n") == len(widths)
    assert text.count("\nVclock") == len(widths)
    assert f'echo "vs.q_{len(widths) - 1} = $&end{len(widths) - 1}"' in text


def test_netlist_in_another_port_order_is_refused(tmp_path):
    netlist = tmp_path / "flop.spice"
    netlist.write_text(f".subckt {second.FLOP} D CLK RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(second.SweepError, match="was expected"):
        second.check_ports(netlist)
