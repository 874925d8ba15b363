import functools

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


def clear_arc():
    [arc] = [arc for arc in cell(FLOP).arcs if arc.timing_type == "clear"]
    return arc


def test_clear_arc_starts_on_the_kit_s_clear_grid():
    setup = kit_setup()
    flop = setup.cells[0]
    grids = CellGrids.from_library(setup.kit_tree, FLOP)
    kit = grids.grid("Q", "RESET_B", "cell_fall", timing_type="clear")
    assert kit_grid(setup.kit_tree, flop).arcs[flop.arcs.index(clear_arc())] == (list(kit.index_1),
                                                                                  list(kit.index_2))
    with pytest.raises(KeyError):
        grids.grid("Q", "RESET_B", "cell_rise", timing_type="clear")


def test_reset_falls_at_the_point_s_ramp_after_q_is_set(tmp_path, extracted, monkeypatch):
    setup = kit_setup()
    flop = setup.cells[0]
    arc = clear_arc()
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

    sources = schedule.sources().splitlines()
    edges = schedule.edges()
    assert [line for line in sources if line.startswith("VRESET_B ")][0].endswith(
        f"'{edges['second']}' {{vdd}} '{edges['second']}+ramp' 0)")
    assert [line for line in sources if line.startswith("VCLK ")][0].endswith(
        f"'{edges['clock_fall']}' {{vdd}} '{edges['clock_fall']}+ramp' 0)")
    assert "VD D 0 1.8" in sources

    # with the clock still high Q falls sooner, so the deck's clock-low state is the slower one
    def clock_high(self):
        lines = original(self).splitlines()
        return "\n".join(f"VCLK CLK 0 pwl(0 0 '{edges['first']}' 0 '{edges['first']}+ramp' {{vdd}})"
                         if line.startswith("VCLK ") else line for line in lines)
    original = Schedule.sources
    monkeypatch.setattr(Schedule, "sources", clock_high)
    values, errors = simulate_points(flop, arc, setup.corner, setup.thresholds, extracted[FLOP], ports, [point],
                                     tmp_path / "high", "high")
    assert not errors, errors
    assert figures["cell_fall"] > values[point]["cell_fall"] * 1.002


@pytest.mark.parametrize("factor, fails", [(0.999, False), (1.001, True)])
def test_preparation_of_three_clock_to_q_delays(factor, fails):
    setup = kit_setup()
    schedule = Schedule(setup.cells[0], clear_arc(), setup.corner, setup.thresholds)
    ramp, tail = 1e-10, 1e-9
    # the clock crosses half way up its ramp, and the reset falls two ramps and three tails after the clock's start
    gap = 1.5 * ramp + 3 * tail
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


def test_clear_group_holds_only_its_fall_tables():
    library, _ = write_flop()
    pin = parse_text(write(library)).find("cell", FLOP).find("pin", "Q")
    [clock, clear] = pin.findall("timing")
    assert clock.attr("timing_type") == "rising_edge"
    assert [group.kind for group in clock.groups()] == ["cell_rise", "rise_transition", "cell_fall",
                                                        "fall_transition"]
    assert (clear.attr("related_pin"), clear.attr("timing_type"), clear.attr("timing_sense")) == (
        "RESET_B", "clear", "positive_unate")
    assert [group.kind for group in clear.groups()] == ["cell_fall", "fall_transition"]
    assert clear.attr("when") is None and clear.attr("sdf_cond") is None


def test_flop_group_with_a_when_is_refused():
    library, arc_results = write_flop()
    group = library.find("cell", FLOP)
    group.find("pin", "Q").findall("timing")[1].append(Attribute.quoted("when", "D"))
    with pytest.raises(LibraryError, match="has a when or sdf_cond, but RESET_B->Q was simulated without side"):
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
