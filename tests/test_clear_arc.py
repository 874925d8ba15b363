import dataclasses
import functools
import re

import pytest

from vilscale.char.arcs import ArcResult, Schedule, characterise_arc, preparation_error, simulate_points
from vilscale.char.cells import cell, netlist_ports
from vilscale.char.flow import kit_grid, prepare
from vilscale.char.library import LibraryError, Writer, check_side_states
from vilscale.liberty.header import CellGrids
from vilscale.liberty.parser import parse_text
from vilscale.liberty.tree import Attribute
from vilscale.liberty.writer import write

FLOP = "sky130_fd_sc_hd__dfrtp_1"
SLEWS = [1e-11, 5e-10, 1.5e-9]
LOADS = [5e-16, 2e-14, 1.7e-13]


@functools.cache
def kit_setup():
    """The kit's header and cell, read once for the module, because a read costs about two seconds."""
    return prepare([FLOP], "tt_025C_1v80")


def clear_arcs():
    """The clear arcs of the flop, the clock low at the reset's fall first."""
    return [arc for arc in cell(FLOP).arcs if arc.timing_type == "clear"]


def clear_arc(clock=0):
    [arc] = [arc for arc in clear_arcs() if dict(arc.states) == {"CLK": clock}]
    return arc


def test_one_clear_arc_per_clock_level():
    arcs = clear_arcs()
    assert [(arc.when, arc.sdf_cond) for arc in arcs] == [("!CLK", "CLK==1'b0"), ("CLK", "CLK==1'b1")]
    assert [arc.label for arc in arcs] == ["RESET_B->Q when !CLK", "RESET_B->Q when CLK"]


@pytest.mark.parametrize("clock", [0, 1])
def test_clear_arc_starts_on_the_kit_s_clear_grid(clock):
    setup = kit_setup()
    flop = setup.cells[0]
    grids = CellGrids.from_library(setup.kit_tree, FLOP)
    kit = grids.grid("Q", "RESET_B", "cell_fall", timing_type="clear")
    assert kit_grid(setup.kit_tree, flop).arcs[flop.arcs.index(clear_arc(clock))] == (list(kit.index_1),
                                                                                       list(kit.index_2))
    with pytest.raises(KeyError):
        grids.grid("Q", "RESET_B", "cell_rise", timing_type="clear")


def source(schedule, pin):
    [line] = [line for line in schedule.sources().splitlines() if line.startswith(f"V{pin} ")]
    return line


@pytest.mark.parametrize("clock", [0, 1])
def test_reset_falls_at_the_point_s_ramp_after_q_is_set(clock, tmp_path, extracted):
    setup = kit_setup()
    flop = setup.cells[0]
    arc = clear_arc(clock)
    slews, loads = kit_grid(setup.kit_tree, flop).arcs[flop.arcs.index(arc)]
    _, ports = netlist_ports(extracted[FLOP])
    point = (slews[0], loads[0])
    values, errors = simulate_points(flop, arc, setup.corner, setup.thresholds, extracted[FLOP], ports, [point],
                                     tmp_path, "clear")
    assert not errors, errors
    figures = values[point]

    # Q rose on the clock edge and fell on the reset, both within the window
    assert 0 < figures["cell_fall"] < figures["cell_rise"]
    assert figures["fall_transition"] > 0
    ramp = setup.thresholds.ramp(point[0], "rise")
    schedule = Schedule(flop, arc, setup.corner, setup.thresholds)
    assert preparation_error(schedule, ramp, figures["tail"], figures["cell_rise"],
                             setup.thresholds.input_rise / 100) is None

    edges = schedule.edges()
    assert source(schedule, "RESET_B").endswith(f"'{edges['second']}' {{vdd}} '{edges['second']}+ramp' 0)")
    assert source(schedule, "D") == "VD D 0 1.8"


def test_clock_holds_its_state_s_level_when_the_reset_falls():
    setup = kit_setup()
    flop = setup.cells[0]
    low, high = (Schedule(flop, clear_arc(clock), setup.corner, setup.thresholds) for clock in (0, 1))
    edges = low.edges()
    pulse = (f"VCLK CLK 0 pwl(0 0 '{edges['first']}' 0 '{edges['first']}+ramp' {{vdd}} "
             f"'{edges['clock_fall']}' {{vdd}} '{edges['clock_fall']}+ramp' 0")
    assert source(low, "CLK") == pulse + ")"
    assert edges["capture"] == edges["first"]

    # with the clock high, Q is already high at the clock's last edge
    again = high.edges()
    assert again["capture"] == f"{edges['clock_fall']}+ramp+tail"
    assert source(high, "CLK") == pulse + f" '{again['capture']}' 0 '{again['capture']}+ramp' {{vdd}})"
    assert again["second"] == f"{again['capture']}+ramp+3*tail"


def test_clear_arc_without_a_clock_level_is_refused():
    setup = kit_setup()
    arc = dataclasses.replace(clear_arc(), states=())
    with pytest.raises(ValueError, match="must give the level of CLK"):
        Schedule(setup.cells[0], arc, setup.corner, setup.thresholds).sources()


@pytest.mark.parametrize("clock, gap_in_ramps, gap_in_tails", [(0, 1.5, 3), (1, 0.5, 3)])
@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_preparation_of_three_clock_to_q_delays(clock, gap_in_ramps, gap_in_tails, factor, fails):
    setup = kit_setup()
    schedule = Schedule(setup.cells[0], clear_arc(clock), setup.corner, setup.thresholds)
    ramp, tail = 1e-10, 1e-9
    # the clock crosses half way up its last rising ramp; with the clock low the reset falls two
    # ramps and three tails after that ramp starts, and with it high one ramp and three tails
    gap = gap_in_ramps * ramp + gap_in_tails * tail
    message = preparation_error(schedule, ramp, tail, factor * gap / 3, 0.5)
    assert (message is not None) == fails
    if fails:
        assert "less than three clock-to-Q delays" in message


def clear_result(arc):
    result = ArcResult(arc, SLEWS, LOADS)
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            base = 1e-10 * (1 + row + column)
            result.points[(slew, load)] = {"cell_rise": 3 * base, "cell_fall": base,
                                           "rise_transition": 0.5 * base, "fall_transition": 0.4 * base}
    return result


def write_flop():
    setup = kit_setup()
    flop = setup.cells[0]
    writer = Writer("vilscale_test", setup.corner, setup.header.units, setup.kit_tree, setup.kit_path.name, "test")
    arc_results = [(arc, clear_result(arc)) for arc in flop.arcs]
    capacitance = {pin: (2e-15, 2e-15) for pin in flop.inputs}
    writer.add_cell(flop, 25.02, capacitance, arc_results, {}, max(SLEWS), {"Q": max(LOADS)})
    return writer.library, arc_results


def test_clear_groups_hold_only_their_fall_tables_and_their_clock_level():
    library, _ = write_flop()
    pin = parse_text(write(library)).find("cell", FLOP).find("pin", "Q")
    [clock, *clears] = pin.findall("timing")
    assert clock.attr("timing_type") == "rising_edge"
    assert [group.kind for group in clock.groups()] == ["cell_rise", "rise_transition", "cell_fall",
                                                        "fall_transition"]
    assert clock.attr("when") is None and clock.attr("sdf_cond") is None
    for clear in clears:
        assert (clear.attr("related_pin"), clear.attr("timing_type"), clear.attr("timing_sense")) == (
            "RESET_B", "clear", "positive_unate")
        assert [group.kind for group in clear.groups()] == ["cell_fall", "fall_transition"]
    assert [(clear.attr("when"), clear.attr("sdf_cond")) for clear in clears] == [
        ("!CLK", "CLK==1'b0"), ("CLK", "CLK==1'b1")]


def test_clock_arc_with_a_when_is_refused():
    library, arc_results = write_flop()
    group = library.find("cell", FLOP)
    group.find("pin", "Q").findall("timing")[0].append(Attribute.quoted("when", "D"))
    with pytest.raises(LibraryError, match="has a when or sdf_cond, but CLK->Q was simulated without side"):
        check_side_states(cell(FLOP), group, [result.arc for _, result in arc_results])


@pytest.mark.parametrize("index, when, sdf_cond, message", [
    (1, "CLK", "CLK==1'b0", "when \"CLK\" allows CLK&!D; CLK&D, but the deck held !CLK"),
    (2, "!CLK", "CLK==1'b1", "when \"!CLK\" allows !CLK&!D; !CLK&D, but the deck held CLK"),
    (2, "CLK", "CLK==1'b0", "sdf_cond \"CLK==1'b0\" does not name the levels held in the deck, CLK"),
    (2, "CLK&D", "CLK==1'b1", "when \"CLK&D\" allows CLK&D, but the deck held CLK"),
])
def test_clear_group_with_the_other_clock_level_is_refused(index, when, sdf_cond, message):
    library, arc_results = write_flop()
    group = library.find("cell", FLOP)
    timing = group.find("pin", "Q").findall("timing")[index]
    for name, value in (("when", when), ("sdf_cond", sdf_cond)):
        timing.children = [child for child in timing.children if getattr(child, "name", None) != name]
        timing.append(Attribute.quoted(name, value))
    with pytest.raises(LibraryError, match=re.escape(message)):
        check_side_states(cell(FLOP), group, [result.arc for _, result in arc_results])


# the step proof and the refinement judge the fall tables only

def stand_in(rise_off_linear=0.0, rise_off_step=0.0):
    """Simulated values whose fall tables are linear, with Q's rise off the line or off at the coarse step."""
    def simulate(points, name, divisor, mode="full", hints=None):
        values = {}
        for slew, load in points:
            base = 1e-10 + slew + 1e3 * load
            rise = 3 * base * (1 + rise_off_linear * (slew / 1.5e-9) ** 2)
            if divisor == 50:
                rise *= 1 + rise_off_step
            values[(slew, load)] = {"cell_rise": rise, "cell_fall": base, "rise_transition": 0.5 * rise,
                                    "fall_transition": 0.4 * base, "step": 1e-13}
        return values, {}
    return simulate


@pytest.mark.parametrize("sequence, kept", [("clear", 0), ("flop", 1)])
def test_q_rise_off_the_line_adds_no_midpoint_to_the_clear_arc(sequence, kept):
    setup = kit_setup()
    flop = setup.cells[0]
    arc = [arc for arc in flop.arcs if arc.sequence == sequence][0]
    result = characterise_arc(flop, arc, setup.corner, setup.thresholds, None, None, [1e-11, 1.5e-9],
                              [5e-16, 1.7e-13], None, max_rounds=1, simulate=stand_in(rise_off_linear=0.5))
    assert not result.errors
    assert len(result.slews) == 2 + kept


@pytest.mark.parametrize("sequence, divisor", [("clear", 50), ("flop", 100)])
def test_q_rise_off_at_the_coarse_step_passes_the_clear_arc_s_proof(sequence, divisor):
    setup = kit_setup()
    flop = setup.cells[0]
    arc = [arc for arc in flop.arcs if arc.sequence == sequence][0]
    result = characterise_arc(flop, arc, setup.corner, setup.thresholds, None, None, [1e-11, 1.5e-9],
                              [5e-16, 1.7e-13], None, max_rounds=0, simulate=stand_in(rise_off_step=0.01))
    assert not result.errors
    assert result.divisor == divisor
