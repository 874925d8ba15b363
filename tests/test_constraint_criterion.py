import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from vilscale.char.cells import cell
from vilscale.char.constraints import (
    CRITERIA, PUSHOUT_FRACTION, ConstraintError, FlopPins, Levels, Point, PointResult, characterise_constraints,
    check_criterion, compose, criterion_text, deck_values, table_points,
)
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.library import LibraryError, Writer
from vilscale.cli import main
from vilscale.liberty.header import KitHeader
from vilscale.liberty.merge import MergeError, merge
from vilscale.liberty.parser import parse_file, parse_text
from vilscale.liberty.writer import write

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
THRESHOLDS = Thresholds()
LIBRARY_CASES = Path(__file__).parent / "cases" / "library"
LIBERTY_CASES = Path(__file__).parent / "cases" / "liberty"
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q"


# criterion and fraction

@pytest.mark.parametrize("fraction, valid", [
    (0.10, True), (1e-9, True), (0.999, True), (0.0, False), (1.0, False), (-0.1, False), (math.nan, False),
    ("0.1", False), (None, False),
])
def test_pushout_fraction_lies_above_zero_and_below_one(fraction, valid):
    if valid:
        check_criterion("push_out", fraction)
    else:
        with pytest.raises(ConstraintError, match="push-out fraction"):
            check_criterion("push_out", fraction)


def test_pass_fail_ignores_the_fraction_and_other_names_are_refused():
    check_criterion("pass_fail", None)
    for name in ("pushout", "push-out", "", None):
        with pytest.raises(ConstraintError, match="criterion"):
            check_criterion(name, PUSHOUT_FRACTION)


def test_rule_texts_name_the_criterion():
    assert criterion_text("pass_fail", 0.1, False) == CRITERIA["opposite"]
    assert "1.1 times" in criterion_text("push_out", 0.1, False)
    assert "1.25 times" in criterion_text("push_out", 0.25, False)
    assert criterion_text("push_out", 0.1, True) == CRITERIA["held"]


# levels of the reset's tables

def test_recovery_and_removal_levels():
    recovery = Levels("recovery_rising", "rise", CORNER, THRESHOLDS, "push_out", 0.1)
    removal = Levels("removal_rising", "rise", CORNER, THRESHOLDS, "push_out", 0.1)
    for levels in (recovery, removal):
        assert levels.on_reset and levels.prepared == 0 and levels.scout_target == 1 and levels.scout_sign == -1
        assert (levels.data_prepared, levels.data_before, levels.data_after) == (0, 1, 1)
        assert levels.q_values()[3] == "rise"
    assert (recovery.direction, recovery.target, recovery.whole) == (1, 1, False)
    assert (removal.direction, removal.target, removal.whole) == (-1, 0, True)
    assert removal.criterion_text() == CRITERIA["held"]
    assert "push-out" in recovery.criterion_text()


def test_reset_tables_have_the_rising_edge_only():
    for kind in ("recovery_rising", "removal_rising"):
        with pytest.raises(ConstraintError, match="not one of rise for"):
            Levels(kind, "fall", CORNER, THRESHOLDS)
    with pytest.raises(ConstraintError, match="not one of"):
        Levels("nochange_rising", "rise", CORNER, THRESHOLDS)


def test_data_tables_keep_their_levels_and_scout():
    setup = Levels("setup_rising", "fall", CORNER, THRESHOLDS)
    hold = Levels("hold_rising", "fall", CORNER, THRESHOLDS)
    assert (setup.scout_sign, setup.target, setup.prepared, setup.whole) == (-1, 0, 1, False)
    assert (hold.scout_sign, hold.target, hold.prepared, hold.whole) == (1, 1, 0, False)
    assert not setup.on_reset and setup.scout_target == setup.target


def test_deck_values_carry_the_criterion(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    flop = cell(CELL)
    pins = FlopPins.of(flop)

    def values(kind, criterion, fraction=0.1):
        levels = Levels(kind, "rise", CORNER, THRESHOLDS, criterion, fraction)
        points = table_points(kind, "rise", [0.5e-9], [0.5e-9])
        return deck_values(flop, pins, CORNER, THRESHOLDS, netlist, 9e-15, levels, points, 50, _limits())

    assert float(values("setup_rising", "pass_fail")["pushout"]) == 0
    assert float(values("setup_rising", "push_out", 0.2)["pushout"]) == pytest.approx(0.2)
    removal = values("removal_rising", "push_out")
    assert (removal["rule"], removal["on_reset"], removal["scout_target"], removal["constrained"]) == (1, 1, 1,
                                                                                                         "RESET_B")
    assert (removal["dprep"], removal["dbefore"], removal["dafter"]) == (0, 1, 1)
    setup = values("setup_rising", "push_out")
    assert (setup["rule"], setup["on_reset"], setup["constrained"]) == (0, 0, "D")


def _limits():
    from vilscale.char.constraints import Limits
    return Limits()


# pins and kinds

def stand_in(skew):
    def simulate(kind, edge, points, divisor, both):
        figures = dict(steps=4, coarse_steps=12, simulations=22, clock_to_q=4e-10, q_edge=1e-10, gap=1.2e-9,
                       window=2e-9, step=2e-12, step_passing=1, step_failing=0, history_passing=1,
                       history_failing=0, states=2 if kind == "hold_rising" else 1, state=0,
                       held_skew=skew - 1e-12, held_steps=0, held_coarse_steps=0)
        return {point: PointResult(skew, dict(figures)) for point in points}
    return simulate


def characterise(**options):
    return characterise_constraints(cell(CELL), CORNER, THRESHOLDS, None, [0.01e-9, 1.5e-9], [0.01e-9, 1.5e-9],
                                    None, **options)


def test_recovery_is_written_as_minus_the_skew_and_removal_as_the_skew():
    result = characterise(simulate=stand_in(-120e-12), pin="RESET_B", kinds=("recovery_rising", "removal_rising"),
                          criterion="push_out")
    assert sorted(result.tables) == [("RESET_B", "CLK", "recovery_rising", "rise"),
                                     ("RESET_B", "CLK", "removal_rising", "rise")]
    assert np.allclose(result.tables[("RESET_B", "CLK", "recovery_rising", "rise")], 120e-12)
    assert np.allclose(result.tables[("RESET_B", "CLK", "removal_rising", "rise")], -120e-12)
    recovery = result.proofs[("RESET_B", "CLK", "recovery_rising", "rise")]
    removal = result.proofs[("RESET_B", "CLK", "removal_rising", "rise")]
    assert recovery["criterion"] == removal["criterion"] == "push_out"
    assert recovery["pushout_fraction"] == 0.1
    assert "push-out" in recovery["rule"] and removal["rule"] == CRITERIA["held"]


def test_pass_fail_tables_record_no_fraction():
    result = characterise(simulate=stand_in(-120e-12), kinds=("setup_rising",), edges=("rise",))
    record = result.proofs[("D", "CLK", "setup_rising", "rise")]
    assert record["criterion"] == "pass_fail" and "pushout_fraction" not in record


def test_hold_state_record_names_the_push_out_rule():
    result = characterise(simulate=stand_in(-120e-12), kinds=("hold_rising",), edges=("rise",),
                          criterion="push_out", fraction=0.2)
    state = result.proofs[("D", "CLK", "hold_rising", "rise")]["state"]
    assert "1.2 times" in state["opposite"]["criterion"] and state["held"]["criterion"] == CRITERIA["held"]


@pytest.mark.parametrize("options, message", [
    (dict(pin="RESET_B", kinds=("setup_rising",)), "setup_rising is not a constraint of RESET_B"),
    (dict(kinds=("recovery_rising",)), "recovery_rising is not a constraint of D"),
    (dict(pin="Q"), "no constraint of Q"),
    (dict(pin="RESET_B", kinds=("recovery_rising",), edges=("fall",)), "not one of rise"),
    (dict(criterion="pushout"), "criterion 'pushout'"),
    (dict(criterion="push_out", fraction=1.0), "push-out fraction 1.0"),
])
def test_wrong_pin_kind_edge_or_criterion_is_refused(options, message):
    with pytest.raises(ConstraintError, match=message):
        characterise(simulate=stand_in(0.0), **options)


# deck vectors

def test_deck_vectors_keep_every_negative_entry(tmp_path):
    values = [-2e-9, -2.2e-10, 1e-12, -1.4e-10]
    deck = "* vector check\nR1 a 0 1k\n.control\n" + compose("skews", values)
    deck += "".join(f'let entry = skews[{index}]\necho "entry {index} = $&entry"\n' for index in range(len(values) + 1))
    deck += "quit\n.endc\n.end\n"
    (tmp_path / "vector.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "vector.sp"], cwd=tmp_path, capture_output=True, text=True,
                               timeout=60)
    entries = [float(line.split("=")[1]) for line in completed.stdout.splitlines() if line.startswith("entry ")]
    assert entries == pytest.approx([*values, 0.0], rel=1e-6)


# library header

def library_text(criterion, fraction=None):
    header_path = LIBRARY_CASES / "header_ps.lib"
    header = KitHeader.read(header_path)
    writer = Writer("vilscale_test", CORNER, header.units, parse_file(header_path, cells=set()), header_path.name,
                    "test", criterion, fraction)
    return write(writer.library)


def test_header_defines_read_back():
    library = parse_text(library_text("push_out", 0.1))
    defines = {tuple(node.args) for node in library.children if type(node).__name__ == "Define"}
    assert ("vilscale_constraint_criterion", "library", "string") in defines
    assert ("vilscale_pushout_fraction", "library", "float") in defines
    assert library.attr("vilscale_constraint_criterion") == "push_out"
    assert library.number("vilscale_pushout_fraction") == pytest.approx(0.1)


def test_pass_fail_library_states_no_fraction():
    library = parse_text(library_text("pass_fail"))
    assert library.attr("vilscale_constraint_criterion") == "pass_fail"
    assert library.attribute("vilscale_pushout_fraction") is None


@pytest.mark.parametrize("criterion, fraction", [("pushout", 0.1), ("push_out", None), ("push_out", 1.0),
                                                 ("push_out", 0.0)])
def test_writer_refuses_a_bad_criterion_or_fraction(criterion, fraction):
    with pytest.raises(LibraryError):
        library_text(criterion, fraction)


def test_reset_timing_groups_hold_the_rise_constraint_only():
    header_path = LIBRARY_CASES / "header_ps.lib"
    header = KitHeader.read(header_path)
    writer = Writer("vilscale_test", CORNER, header.units, parse_file(header_path, cells=set()), header_path.name,
                    "test", "push_out", 0.1)
    flop = cell(CELL)
    table = {"index_1": [0.01e-9, 1.5e-9], "index_2": [0.01e-9, 1.5e-9], "values": [[1e-10, 2e-10], [3e-10, 4e-10]]}
    constraints = {("RESET_B", "CLK", "recovery_rising"): {"rise": table},
                   ("D", "CLK", "setup_rising"): {"rise": table, "fall": table}}
    group = writer.add_cell(flop, 20.0, {pin: (2e-15, 2e-15) for pin in flop.inputs}, [], constraints, 1.5e-9,
                            {"Q": 0.1e-12})
    reset = group.find("pin", "RESET_B").find("timing")
    assert reset.attr("timing_type") == "recovery_rising" and reset.attr("related_pin") == "CLK"
    assert reset.find("rise_constraint") is not None and reset.find("fall_constraint") is None
    data = group.find("pin", "D").find("timing")
    assert data.find("rise_constraint") is not None and data.find("fall_constraint") is not None


# merge

def merge_case(path, criterion, fraction):
    text = path.read_text()
    old = 'vilscale_constraint_criterion : "pass_fail";'
    assert text.count(old) == 1
    new = f'vilscale_constraint_criterion : "{criterion}";'
    if fraction is not None:
        new += f"\n    vilscale_pushout_fraction : {fraction};"
    return parse_text(text.replace(old, new), filename=path.name)


@pytest.mark.parametrize("one, two, what, shown", [
    (("push_out", "0.1"), ("pass_fail", None), "vilscale_constraint_criterion", ("push_out", "pass_fail")),
    (("pass_fail", None), ("push_out", "0.1"), "vilscale_constraint_criterion", ("pass_fail", "push_out")),
    (("push_out", "0.1"), ("push_out", "0.2"), "vilscale_pushout_fraction", ("0.1", "0.2")),
    (("push_out", "0.2"), ("push_out", "0.1"), "vilscale_pushout_fraction", ("0.2", "0.1")),
    (("push_out", "0.1"), ("push_out", "0.100000001"), "vilscale_pushout_fraction", ("0.1", "0.100000001")),
])
def test_merge_refuses_a_different_criterion_or_fraction(one, two, what, shown):
    first = merge_case(LIBERTY_CASES / "merge_hd.lib", *one)
    second = merge_case(LIBERTY_CASES / "merge_hdll.lib", *two)
    with pytest.raises(MergeError, match=rf"{what} differs \(merge_hd: {shown[0]}, merge_hdll: {shown[1]}\)"):
        merge(first, second)


def test_merge_takes_equal_fractions_and_ignores_one_under_pass_fail():
    library, _ = merge(merge_case(LIBERTY_CASES / "merge_hd.lib", "push_out", "0.1"),
                       merge_case(LIBERTY_CASES / "merge_hdll.lib", "push_out", "0.1000000000001"))
    assert library.number("vilscale_pushout_fraction") == pytest.approx(0.1)
    merge(merge_case(LIBERTY_CASES / "merge_hd.lib", "pass_fail", "0.1"),
          merge_case(LIBERTY_CASES / "merge_hdll.lib", "pass_fail", None))


@pytest.mark.parametrize("fraction, message", [(None, "states no vilscale_pushout_fraction"),
                                               ("abc", "is not a number"), ("1.0", "is not a number")])
def test_merge_refuses_a_missing_or_garbled_fraction(fraction, message):
    first = merge_case(LIBERTY_CASES / "merge_hd.lib", "push_out", "0.1")
    second = merge_case(LIBERTY_CASES / "merge_hdll.lib", "push_out", fraction)
    with pytest.raises(MergeError, match=message):
        merge(first, second)


# char options

@pytest.mark.parametrize("options", [["--pushout-fraction", "0"], ["--pushout-fraction", "1"],
                                     ["--pushout-fraction", "1.0001"], ["--pushout-fraction", "ten"],
                                     ["--criterion", "pushout"]])
def test_char_refuses_a_bad_criterion_or_fraction(options, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(["char", "sky130_fd_sc_hd__inv_8", *options])
    assert stopped.value.code == 2
    assert options[0] in capsys.readouterr().err


def test_kit_grid_has_a_grid_for_each_constraint_pair(kit):
    from vilscale.char import flow
    setup = flow.prepare([CELL], "tt_025C_1v80")
    grid = flow.kit_grid(setup.kit_tree, setup.cells[0])
    assert [constraint.pin for constraint in setup.cells[0].constraints] == ["D", "RESET_B"]
    assert len(grid.constraints) == 2
    for related, constrained in grid.constraints:
        assert related == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])
        assert constrained == pytest.approx([0.01e-9, 0.5e-9, 1.5e-9])
    assert (grid.related, grid.constrained) == grid.constraints[0]
