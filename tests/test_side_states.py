import functools
import json
from dataclasses import replace

import pytest

from vilscale.char.arcs import TABLES, ArcResult, difference, simulate_points
from vilscale.char.cells import Arc, cell, netlist_ports
from vilscale.char.flow import assemble, kit_grid, prepare
from vilscale.char.library import LibraryError, Writer, check_side_states, sdf_state, when_states
from vilscale.liberty.conditions import check_tree
from vilscale.liberty.header import CellGrids
from vilscale.liberty.parser import parse_file, parse_text
from vilscale.liberty.tree import Attribute
from vilscale.liberty.writer import write
from vilscale.pending import read_pending
from vilscale.report import write_report

AOI = "sky130_fd_sc_hd__a21oi_2"
COST = {"cpu_s": 1.0, "wall_s": 1.0, "peak_mb": 30.0, "runs": 1}

# the levels of the side inputs in each group, as the test states them
STATES = {
    "A1": [{"A2": 1, "B1": 0}],
    "A2": [{"A1": 1, "B1": 0}],
    "B1": [{"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}],
}


def results(aoi, slews, loads, value=None):
    """Arc results of the cell on one grid, each group's values set apart by its index."""
    found = []
    for index, arc in enumerate(aoi.arcs):
        result = ArcResult(arc, slews, loads)
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                base = 1e-11 * (1 + index) * (1 + row + column)
                result.points[(slew, load)] = (value(arc, slew, load) if value else
                                               {"cell_rise": base, "cell_fall": 2 * base,
                                                "rise_transition": 3 * base, "fall_transition": 4 * base})
        found.append((arc, result))
    return found


@functools.cache
def kit_setup():
    """The kit's header and cell, read once for the module, because a read costs about two seconds."""
    return prepare([AOI], "tt_025C_1v80")


def write_cell(aoi, arc_results, slews, loads):
    setup = kit_setup()
    writer = Writer("vilscale_test", setup.corner, setup.header.units, setup.kit_tree, setup.kit_path.name, "test")
    capacitance = {pin: (2e-15, 2e-15) for pin in aoi.inputs}
    writer.add_cell(aoi, 8.76, capacitance, arc_results, {}, max(slews), {"Y": max(loads)})
    return writer.library


def output_groups(library):
    return library.find("cell", AOI).find("pin", "Y").findall("timing")


def test_every_group_starts_on_the_kit_s_grid_of_its_related_pin():
    setup = kit_setup()
    aoi = setup.cells[0]
    grids = CellGrids.from_library(setup.kit_tree, AOI)
    for arc, (slews, loads) in zip(aoi.arcs, kit_grid(setup.kit_tree, aoi).arcs):
        kit = grids.grid("Y", arc.related, "cell_rise")
        assert (slews, loads) == (list(kit.index_1), list(kit.index_2))
    assert all(key.when is None for key in grids.tables)


# one point of every state

def test_each_group_holds_its_own_state_s_run(tmp_path, extracted):
    aoi = cell(AOI)
    setup = kit_setup()
    netlist = extracted[AOI]
    _, ports = netlist_ports(netlist)
    grid = kit_grid(setup.kit_tree, aoi)
    point = (grid.arcs[0][0][0], grid.arcs[0][1][0])

    def run(arc, name):
        values, errors = simulate_points(aoi, arc, setup.corner, setup.thresholds, netlist, ports, [point],
                                         tmp_path / name, name)
        assert not errors, errors
        return values[point]

    # every group as written, and each state again from the test's own description
    grouped = results(aoi, [point[0]], [point[1]],
                      value=lambda arc, slew, load: run(arc, f"group{aoi.arcs.index(arc)}"))
    library = parse_text(write(write_cell(aoi, grouped, [point[0]], [point[1]])))
    again = {}
    for related, states in STATES.items():
        for number, state in enumerate(states):
            arc = Arc(related, "Y", "combinational", "negative_unate", states=tuple(sorted(state.items())))
            again[(related, tuple(sorted(state.items())))] = run(arc, f"state{related}{number}")

    written = {}
    for timing in output_groups(library):
        related = timing.attr("related_pin")
        side = [pin for pin in aoi.inputs if pin != related]
        [state] = when_states(timing.attr("when"), side)
        written[(related, state)] = {name: timing.find(name).complex("values").floats()[0] for name in TABLES}
    assert sorted(written) == sorted(again)

    # library units are ns and pF, the runs' are s and F
    noise = 0.0
    for key, values in written.items():
        noise = max(noise, max(difference(values[name], again[key][name] * 1e9) for name in TABLES))
    assert noise < 1e-5
    for key, values in written.items():
        for other in again:
            if other[0] == key[0] and other != key:
                apart = max(difference(values[name], again[other][name] * 1e9) for name in TABLES)
                assert apart > max(noise, 0.01), (key, other, apart)


# the when of each written group maps back to the state simulated

SLEWS = [1e-11, 5e-10]
LOADS = [5e-16, 2e-14]


def test_written_library_states_its_side_states():
    aoi = cell(AOI)
    library = parse_text(write(write_cell(aoi, results(aoi, SLEWS, LOADS), SLEWS, LOADS)))
    groups = output_groups(library)
    assert [(timing.attr("related_pin"), timing.attr("when"), timing.attr("sdf_cond")) for timing in groups] == [
        ("A1", "A2&!B1", "A2==1'b1&&B1==1'b0"),
        ("A2", "A1&!B1", "A1==1'b1&&B1==1'b0"),
        ("B1", "!A1&!A2", "A1==1'b0&&A2==1'b0"),
        ("B1", "!A1&A2", "A1==1'b0&&A2==1'b1"),
        ("B1", "A1&!A2", "A1==1'b1&&A2==1'b0"),
    ]
    assert all(timing.attr("timing_sense") == "negative_unate" for timing in groups)
    assert all(timing.attr("timing_type") == "combinational" for timing in groups)
    assert check_tree(library).count == 2 * len(groups)


def swapped(library, first, second):
    groups = output_groups(library)
    for name in ("when", "sdf_cond"):
        one, other = groups[first].attribute(name), groups[second].attribute(name)
        one.value, other.value = other.value, one.value
    return library


@pytest.mark.parametrize("first, second", [(2, 4), (4, 2), (3, 2)])
def test_swapped_when_is_refused(first, second):
    aoi = cell(AOI)
    arc_results = results(aoi, SLEWS, LOADS)
    library = swapped(write_cell(aoi, arc_results, SLEWS, LOADS), first, second)
    check_tree(library)
    with pytest.raises(LibraryError, match=r"B1: when \"[!A12&]+\" allows .*, but the deck held"):
        check_side_states(aoi, library.find("cell", AOI), [result.arc for _, result in arc_results])


def test_description_that_disagrees_with_the_simulated_state_is_refused():
    aoi = cell(AOI)
    arc_results = results(aoi, SLEWS, LOADS)
    # the description of the second B1 group written with the first group's results
    arc_results[3] = (arc_results[3][0], arc_results[2][1])
    with pytest.raises(LibraryError, match=r"when \"!A1&A2\" allows !A1&A2, but the deck held !A1&!A2"):
        write_cell(aoi, arc_results, SLEWS, LOADS)


def refused(change, match):
    aoi = cell(AOI)
    arc_results = results(aoi, SLEWS, LOADS)
    library = write_cell(aoi, arc_results, SLEWS, LOADS)
    change(output_groups(library))
    with pytest.raises(LibraryError, match=match):
        check_side_states(aoi, library.find("cell", AOI), [result.arc for _, result in arc_results])


def set_value(name, text, index=0):
    def change(groups):
        node = groups[index].attribute(name)
        if text is None:
            groups[index].children.remove(node)
        else:
            node.value = f'"{text}"'
    return change


@pytest.mark.parametrize("name, text, match", [
    ("when", "A2", r"when \"A2\" allows A2&!B1; A2&B1, but the deck held A2&!B1"),
    ("when", "A2&!B1&A1", r"names A1, which is not a side input"),
    ("when", "A2&&!B1", r"an operand is missing"),
    ("when", "A2&(!B1", r"never closed"),
    ("when", "A2&!B1#", r"unexpected '#'"),
    ("when", None, r"lacks its when or sdf_cond"),
    ("sdf_cond", "A2==1'b1&&B1==1'b1", r"does not name the levels held"),
    ("sdf_cond", "A2==1'b1", r"does not name the levels held"),
    ("sdf_cond", "A2==1'b1&B1==1'b0", r"is not of the form"),
    ("sdf_cond", "A2==1'b1&&A2==1'b1", r"names A2 twice"),
    ("sdf_cond", None, r"lacks its when or sdf_cond"),
])
def test_garbled_or_missing_condition_is_refused(name, text, match):
    refused(set_value(name, text), match)


def test_equivalent_when_is_accepted():
    aoi = cell(AOI)
    arc_results = results(aoi, SLEWS, LOADS)
    library = write_cell(aoi, arc_results, SLEWS, LOADS)
    output_groups(library)[0].attribute("when").value = '"(A2 * B1\')"'
    check_side_states(aoi, library.find("cell", AOI), [result.arc for _, result in arc_results])


def test_group_moved_to_another_related_pin_is_refused():
    def change(groups):
        groups[1].attribute("related_pin").value = '"A1"'
    refused(change, r"the arc simulated in its place is A2->Y when A1&!B1")


def test_missing_group_is_refused():
    aoi = cell(AOI)
    arc_results = results(aoi, SLEWS, LOADS)
    library = write_cell(aoi, arc_results, SLEWS, LOADS)
    pin = library.find("cell", AOI).find("pin", "Y")
    pin.children.remove(output_groups(library)[4])
    with pytest.raises(LibraryError, match="4 timing groups on the outputs, but 5 arcs were simulated"):
        check_side_states(aoi, library.find("cell", AOI), [result.arc for _, result in arc_results])


def test_state_that_does_not_sensitise_its_arc_is_refused():
    aoi = cell(AOI)
    blocked = replace(aoi, arcs=(Arc("A1", "Y", "combinational", "negative_unate", states=(("A2", 1), ("B1", 1))),))
    with pytest.raises(LibraryError, match=r"does not let A1 move Y as negative_unate"):
        write_cell(blocked, results(blocked, SLEWS, LOADS), SLEWS, LOADS)


def test_state_written_twice_is_refused():
    aoi = cell(AOI)
    twice = replace(aoi, arcs=aoi.arcs[:3] + aoi.arcs[2:3])
    with pytest.raises(LibraryError, match=r"the state !A1&!A2 is written twice"):
        write_cell(twice, results(twice, SLEWS, LOADS), SLEWS, LOADS)


def test_arc_without_states_takes_no_condition():
    aoi = cell(AOI)
    plain = replace(aoi, arcs=(Arc("B1", "Y", "combinational", "negative_unate"),))
    arc_results = results(plain, SLEWS, LOADS)
    library = write_cell(plain, arc_results, SLEWS, LOADS)
    assert output_groups(library)[0].attribute("when") is None
    output_groups(library)[0].append(Attribute.quoted("when", "!A1&!A2"))
    with pytest.raises(LibraryError, match=r"has a when or sdf_cond, but B1->Y was simulated without side states"):
        check_side_states(plain, library.find("cell", AOI), [result.arc for _, result in arc_results])


def test_sdf_state_reads_the_kit_spelling():
    assert sdf_state("A1==1'b0&&A2==1'b1") == {"A1": 0, "A2": 1}
    assert sdf_state("A1 == 1'B1 && A2 == 1'b0") == {"A1": 1, "A2": 0}


# each group is keyed by its state in the reports

def test_reports_key_each_group_by_its_state(tmp_path):
    setup = kit_setup()
    aoi = setup.cells[0]
    slews, loads = kit_grid(setup.kit_tree, aoi).arcs[0]
    outcomes = {("capacitance", AOI, 0): ({pin: (2e-15, 2e-15) for pin in aoi.inputs}, [], COST)}
    for index, (arc, result) in enumerate(results(aoi, slews, loads)):
        result.rounds = {"slew": 1, "load": 1}
        result.midpoints = {("slew", low, high): 0.2 for low, high in zip(slews, slews[1:])}
        result.midpoints.update({("load", low, high): 0.2 for low, high in zip(loads, loads[1:])})
        result.proof = {"point": [slews[0], loads[0]], "divisors": [50, 100], "steps": [1e-13, 5e-14],
                        "difference": 1e-4, "table": "cell_rise"}
        outcomes[("arc", AOI, index)] = (result, [], COST)
    # the group of B1 at !A1&A2 leaves an interval past the sign-off bound
    outcomes[("arc", AOI, 3)][0].midpoints[("slew", slews[-2], slews[-1])] = 2.5

    hashes = {"models": "sky130.lib.spice", "models_sha256": "0123456789abcdef",
              "netlists_sha256": {AOI: "fedcba9876543210"}}
    path, report = assemble(setup, outcomes, "test", tmp_path, hashes)
    saved = json.loads(path.with_suffix(".report.json").read_text())
    assert list(saved["cells"][AOI]["tables"]) == [
        "A1->Y when A2&!B1", "A2->Y when A1&!B1", "B1->Y when !A1&!A2", "B1->Y when !A1&A2", "B1->Y when A1&!A2"]
    key = f"vilscale:arc:{AOI}/B1-Y/!A1&A2"
    assert [item["key"] for item in saved["left_out_arcs"]] == [key]
    written = [timing.attr("when") for timing in output_groups(parse_file(path))]
    assert written == ["A2&!B1", "A1&!B1", "!A1&!A2", "A1&!A2"]

    text = write_report("test", path.with_suffix(".report.json"), None, None, tmp_path / "run.md")
    assert f"| {AOI} | B1->Y when !A1&A2 | 7 x 7 |" in text
    assert f"| {AOI} | arc3 (B1->Y when !A1&A2) |" in text
    assert f"- {key}: past the sign-off bound" in text

    pending = tmp_path / "pending"
    pending.write_text(f"{key}  the group is past the bound\n")
    assert [row.key for row in read_pending(pending)] == [key]
