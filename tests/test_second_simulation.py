import ast
from concurrent.futures import ProcessPoolExecutor, wait
from dataclasses import replace
from pathlib import Path

import pytest

from vilscale.check import second
from vilscale.check.second import (
    LOAD, PICO, STIMULI, Corner, PreparationError, SecondError, Simulation, TransientError, Layout, Pins, boundary,
    deck_values, first_failure, read_level, render_deck, sweep,
)

STAND_IN = Path(__file__).parent / "cases" / "stand_in"
CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
PORTS = "CLK D RESET_B VGND VNB VPB VPWR Q"

# three points of hd dfrtp_1 compared with the bisection
POINTS = [
    ("hold_rising", "fall", 1.5e-9, 1.5e-9),
    ("hold_rising", "rise", 0.01e-9, 0.01e-9),
    ("setup_rising", "fall", 1.5e-9, 1.5e-9),
]


def layout(kind="setup_rising", edge="rise", slew=0.01e-9, max_step=1e-12):
    return Layout.of(kind, edge, CORNER, slew, slew, max_step)


# turns of one level

def test_one_turn_gives_the_first_failure():
    assert first_failure([-30, -20, -10, 0], [True, True, False, False]) == 2
    assert first_failure([0, -10], [True, False]) == 1


@pytest.mark.parametrize("verdicts, message", [
    ([True, True, True], "failing end"),
    ([False, False, False], "passing end"),
    ([False, True, False], "passing end"),
    ([True, False, True], "failing end"),
    ([True, False, True, False], "3 turns"),
])
def test_no_turn_or_more_than_one_is_an_error(verdicts, message):
    with pytest.raises(SecondError, match=message):
        first_failure(list(range(len(verdicts))), verdicts)


# sweep levels

def fake(layout, passes):
    """A stand-in for ngspice that judges each skew (ps) with passes(skew) and records the levels."""
    levels = []

    def simulate(skews, pitch):
        levels.append((pitch, list(skews)))
        return [Simulation(skew, passes(skew), 0.0, 0) for skew in skews]

    return simulate, levels


def test_setup_sweep_climbs_from_negative_skew():
    points = layout("setup_rising", "fall", 1.5e-9)
    simulate, levels = fake(points, lambda skew: skew < -458.6)
    passing, failing, simulations = sweep(points, simulate)
    assert (passing, failing) == (-459, -458)
    assert [pitch for pitch, _ in levels] == [100, 10, 1]
    assert levels[0][1][0] == -3000 and levels[0][1][-1] == 3000
    assert levels[1][1] == [-490, -480, -470, -460, -450, -440, -430, -420, -410]
    assert levels[2][1] == list(range(-459, -450))
    assert len(simulations) == 61 + 9 + 9


def test_hold_sweep_descends_from_positive_skew():
    points = layout("hold_rising", "rise")
    simulate, levels = fake(points, lambda skew: skew > -40.2)
    passing, failing, _ = sweep(points, simulate)
    assert (passing, failing) == (-40, -41)
    assert levels[0][1][0] == 600 and levels[0][1][-1] == -600
    assert levels[1][1] == list(range(-10, -100, -10))
    assert levels[2][1] == list(range(-41, -50, -1))


def test_boundary_on_the_grid_is_the_first_failure():
    simulate, _ = fake(None, lambda skew: skew < -400)
    assert sweep(layout("setup_rising", "rise", 0.5e-9), simulate)[:2] == (-401, -400)


def test_second_turn_inside_a_fine_level_is_an_error():
    simulate, _ = fake(None, lambda skew: skew < -458 or skew == -455)
    with pytest.raises(SecondError, match="3 turns"):
        sweep(layout("setup_rising", "fall", 1.5e-9), simulate)


def test_boundary_beyond_the_span_is_an_error():
    simulate, _ = fake(None, lambda skew: skew < -700)
    with pytest.raises(SecondError, match="passing end -600 ps fails"):
        sweep(layout("setup_rising", "rise"), simulate)


# stimulus

@pytest.mark.parametrize("slew", [0.01e-9, 0.5e-9, 1.5e-9])
@pytest.mark.parametrize("kind", ["setup_rising", "hold_rising"])
def test_preparation_and_window_keep_their_distance(kind, slew):
    points = layout(kind, "fall", slew)
    assert points.clock_start - points.preparation_end >= 5e-9
    assert points.stop - (points.clock_start + points.clock_ramp) >= 3e-9
    earliest = min(points.data_start(-points.span), points.data_start(points.span))
    assert earliest > points.preparation_end
    assert points.data_ramp == pytest.approx(slew / 0.6)


@pytest.mark.parametrize("kind, edge, levels", [
    ("setup_rising", "rise", ("0.0", "0.0", "1.8")),
    ("setup_rising", "fall", ("1.8", "1.8", "-1.8")),
    ("hold_rising", "rise", ("1.8", "0.0", "1.8")),
    ("hold_rising", "fall", ("0.0", "1.8", "-1.8")),
])
def test_data_levels_prepare_the_opposite_of_the_end_value(tmp_path, kind, edge, levels):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    points = layout(kind, edge)
    values = deck_values(Pins.of(netlist), CORNER, netlist, points, LOAD, [-10, 0, 10])
    assert (str(values["captured_level"]), str(values["old_level"]), str(values["swing"])) == levels
    assert points.target + points.before == 1

    deck = render_deck(values)
    assert deck.startswith(f"* vilscale second constraint sweep for {CELL} {kind} D {edge}")
    assert f"Xdut {PORTS} {CELL}" in deck
    assert "Vreset RESET_B 0 PWL(0 0.0 2.000000000e-10 0.0 2.500000000e-10 1.8)" in deck
    assert "Vclock CLK 0 PWL(0 0.0 8.000000000e-10 0.0 8.500000000e-10 1.8\n" in deck
    assert deck.count("tran 1.000000000e-12 ") == 1


def test_deck_needs_every_value_and_no_more(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    values = deck_values(Pins.of(netlist), CORNER, netlist, layout(), LOAD, [0])
    with pytest.raises(SecondError, match="no value for reset_idle"):
        render_deck({name: value for name, value in values.items() if name != "reset_idle"})
    with pytest.raises(SecondError, match="no placeholder for preset"):
        render_deck({**values, "preset": "PRE"})
    with pytest.raises(SecondError, match="deck template not found"):
        render_deck(values, "nokit_constraint.sp")


# stimulus table

def test_table_drives_every_port_once():
    for name, pins in STIMULI.items():
        driven = [pins.clock, pins.data, pins.reset, pins.output, "VGND", "VNB", "VPB", "VPWR"]
        assert sorted(driven) == sorted(pins.ports), name
        assert pins.clock_idle + pins.clock_active == 1 and pins.reset_idle + pins.reset_active == 1, name


def test_method_description_with_a_swapped_pin_leaves_the_stimulus_alone(tmp_path, monkeypatch):
    from vilscale.char import cells
    from vilscale.char.constraints import FlopPins

    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    points = layout("hold_rising", "fall")
    plain = deck_values(Pins.of(netlist), CORNER, netlist, points, LOAD, [-10, 0])

    original = cells.CELLS[CELL]
    swapped = replace(original, flop=replace(original.flop, clocked_on="D"),
                      constraints=(cells.Constraint("CLK", "D"),))
    monkeypatch.setitem(cells.CELLS, CELL, swapped)
    assert FlopPins.of(cells.cell(CELL)).clock == "D"
    assert deck_values(Pins.of(netlist), CORNER, netlist, points, LOAD, [-10, 0]) == plain


def test_only_the_runner_of_the_method_is_imported():
    tree = ast.parse(Path(second.__file__).read_text())
    modules = [node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)]
    modules += [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names]
    assert [module for module in modules if module.split(".")[0] == "vilscale"] == ["vilscale.spice.run"]


@pytest.mark.parametrize("ports", [
    "D CLK RESET_B VGND VNB VPB VPWR Q",
    "CLK D RESET_B VGND VNB VPB Q VPWR",
    "Q CLK D RESET_B VGND VNB VPB VPWR",
])
def test_netlist_ports_in_another_order_are_an_error(tmp_path, ports):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f"* {CELL}\n.subckt {CELL} {ports}\n.ends\n")
    with pytest.raises(SecondError) as caught:
        Pins.of(netlist)
    assert str(caught.value) == (f"{netlist}:2: port order {ports} of {CELL} differs from the stimulus table's "
                                 f"{PORTS}")


def test_ports_on_continuation_lines_are_read(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} CLK D RESET_B\n+ VGND VNB VPB\n+ VPWR Q\nX0 a b c\n.ends\n")
    assert Pins.of(netlist) is STIMULI[CELL]


@pytest.mark.parametrize("name, fields", [
    ("tt_025C_1v80", ("tt", 25.0, 1.8)),
    ("ss_n40C_1v60", ("ss", -40.0, 1.6)),
])
def test_corner_name_gives_section_temperature_and_supply(name, fields):
    corner = Corner.parse(name)
    assert (corner.section, corner.temp, corner.vdd) == fields


@pytest.mark.parametrize("name", ["tt_025C_1v8x", "xx_025C_1v80", "tt_025C_1v80 "])
def test_garbled_corner_name_is_an_error(name):
    with pytest.raises(SecondError, match="not a corner name"):
        Corner.parse(name)


def test_pass_needs_q_within_ten_percent_of_its_rail():
    rise, fall = layout("setup_rising", "rise"), layout("setup_rising", "fall")
    assert rise.passes(1.63) and not rise.passes(1.61)
    assert fall.passes(0.17) and not fall.passes(0.19)


# bad arguments

@pytest.mark.parametrize("change, message", [
    ({"kind": "nochange_rising"}, "not a constraint kind"),
    ({"edge": "high"}, "not a data edge"),
    ({"clock_slew": 0.0}, "clock slew"),
    ({"data_slew": -0.01e-9}, "data slew"),
    ({"data_slew": float("nan")}, "data slew"),
    ({"max_step": 1.001e-12}, "maximum time step"),
    ({"max_step": 0.0}, "maximum time step"),
    ({"load": -1e-15}, "load"),
    ({"corner": "typical"}, "not a corner name"),
])
def test_bad_argument_is_an_error(tmp_path, change, message):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    arguments = dict(kind="setup_rising", edge="rise", clock_slew=0.5e-9, data_slew=0.5e-9)
    arguments.update(change)
    with pytest.raises(SecondError, match=message):
        boundary(netlist, folder=tmp_path, **arguments)


def test_smallest_step_and_slew_are_accepted():
    assert layout(slew=1e-15, max_step=1e-12).max_step == 1e-12


@pytest.mark.parametrize("text, message", [
    (None, "netlist not found"),
    (f".subckt nokit_dff {PORTS}\n.ends\n", "nokit_dff is not in the stimulus table"),
    (".subckt sky130_fd_sc_hd__inv_8 A VGND VNB VPB VPWR Y\n.ends\n", "inv_8 is not in the stimulus table"),
    (f".subckt {CELL} CLK D RESET_B VGND VNB VPB VPWR\n.ends\n", "port order"),
    (f".subckt {CELL} {PORTS} SCE\n.ends\n", "port order"),
    ("* no subcircuit\n", "no .subckt line"),
    ("* cell\n.SUBCKT\n", ":2: .subckt line without a name"),
    (b"\xff\xfe.subckt", "can't read"),
])
def test_missing_or_foreign_netlist_is_an_error(tmp_path, text, message):
    netlist = tmp_path / "cell.spice"
    if isinstance(text, bytes):
        netlist.write_bytes(text)
    elif text is not None:
        netlist.write_text(text)
    with pytest.raises(SecondError, match=message):
        boundary(netlist, "setup_rising", "rise", 0.5e-9, 0.5e-9, tmp_path)


# measurement lines

def echoed(points, changes=()):
    """Result lines of two skews as our deck prints them, the second one changed."""
    lines = []
    for index in range(2):
        lines += [f"vs.point = {index}",
                  f"vs.{index}.prepared = {points.before * 1.8 + 0.01}",
                  f"vs.{index}.final = {points.target * 1.8}",
                  f"vs.{index}.reached = {points.stop:.6e}",
                  f"vs.{index}.steps = {round(points.stop / points.max_step) + 40}",
                  f"Transient analysis time = {1.25 * (index + 1)}"]
    text = "\n".join(lines)
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


def read_echoed(folder, points, text):
    echoes = "".join(f'echo "{line}"\n' for line in text.splitlines())
    deck = f"* second constraint result lines\nR1 a 0 1k\n.control\n{echoes}quit\n.endc\n.end\n"
    return read_level(deck, folder, [-10, -11], points, "level1ps")


def test_result_lines_are_read(tmp_path):
    points = layout()
    level = read_echoed(tmp_path, points, echoed(points))
    assert level.simulations == [Simulation(-10, True, 1.25, 9907), Simulation(-11, True, 1.25, 9907)]
    assert level.cpu > 0


def test_failing_end_value_is_a_verdict(tmp_path):
    points = layout()
    level = read_echoed(tmp_path, points, echoed(points, [("vs.1.final = 1.8", "vs.1.final = 0.9")]))
    assert [simulation.passed for simulation in level.simulations] == [True, False]


@pytest.mark.parametrize("old, new, error, message", [
    ("vs.1.prepared = 0.01", "vs.1.prepared = 0.19", PreparationError, "before the clock edge"),
    ("vs.1.prepared = 0.01", "vs.1.prepared = 1.8", PreparationError, "before the clock edge"),
    ("vs.1.reached = 9.866667e-09", "vs.1.reached = 9.865000e-09", TransientError, "stopped at"),
    ("vs.1.steps = 9907", "vs.1.steps = 9866", TransientError, "time points"),
    ("vs.1.steps = 9907", "vs.1.steps = 9907.5", TransientError, "time points"),
    ("vs.1.final = 1.8", "vs.1.final = 1.8V", SecondError, "not a number"),
    ("vs.1.final = 1.8", "vs.1.final = nan", SecondError, "final is nan"),
    ("vs.1.final = 1.8\n", "", SecondError, "missing"),
    ("vs.1.final = 1.8", "vs.1.final 1.8", SecondError, "unparsed measurement line"),
    ("vs.1.final = 1.8", "vs.1.final = 1.8\nvs.1.final = 1.7", SecondError, "printed twice"),
    ("vs.point = 1", "vs.point = 0", SecondError, "point 0 printed twice"),
    ("vs.1.steps = 9907", "vs.1.steps = 9907\ndoAnalyses: TRAN:  Timestep too small", SecondError,
     "Timestep too small"),
    ("Transient analysis time = 2.5", "", SecondError, "no transient CPU line"),
    ("Transient analysis time = 2.5", "Transient analysis time = 1.0", SecondError, "CPU total"),
    ("Transient analysis time = 2.5", "Transient analysis time = 2.5 s", SecondError, "unparsed CPU line"),
    ("vs.point = 1\n", "", SecondError, "point 1 never ran"),
    ("vs.point = 0", "Transient analysis time = 0.5\nvs.point = 0", SecondError, "out of place"),
])
def test_bad_result_line_is_an_error(tmp_path, old, new, error, message):
    points = layout()
    with pytest.raises(error, match=message):
        read_echoed(tmp_path, points, echoed(points, [(old, new)]))


def test_ngspice_error_is_an_error(tmp_path):
    deck = "* second constraint failing run\nR1 a 0 1k\n.control\nlet x = nothere\nquit\n.endc\n.end\n"
    with pytest.raises(SecondError, match="Error: RHS"):
        read_level(deck, tmp_path, [0], layout(), "level1ps")


def test_ngspice_exit_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(STAND_IN))
    with pytest.raises(SecondError, match="exited with 1: Error: stand-in ngspice"):
        read_echoed(tmp_path, layout(), echoed(layout()))


def test_missing_ngspice_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SecondError, match="ngspice is not on PATH"):
        read_echoed(tmp_path, layout(), echoed(layout()))


def test_missing_models_are_an_error(tmp_path, monkeypatch):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} {PORTS}\n.ends\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(SecondError, match="device models not found"):
        deck_values(Pins.of(netlist), CORNER, netlist, layout(), LOAD, [0])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SecondError, match="PDK_ROOT is not set"):
        deck_values(Pins.of(netlist), CORNER, netlist, layout(), LOAD, [0])


# against the bisection

def compare(netlist, folder, kind, edge, clock_slew, data_slew):
    """Sweep one point, then run the bisection on it, each with its own CPU count, in one worker process."""
    # Import the bisection here, so that the fast tests above still run while
    # its module cannot be imported.
    from vilscale.char import corner
    from vilscale.char.cells import cell
    from vilscale.char.constraints import characterise_constraints
    from vilscale.spice import run

    swept = boundary(netlist, kind, edge, clock_slew, data_slew, folder / "sweep")

    run.reset_usage()
    result = characterise_constraints(cell(CELL), corner.Corner.parse(CORNER.name), corner.Thresholds(), netlist,
                                      [clock_slew], [data_slew], folder / "bisection", load=9.3508e-15,
                                      kinds=(kind,), edges=(edge,))
    value = result.tables[("D", "CLK", kind, edge)][0, 0]
    return swept, swept.cpu, value, list(result.errors), run.USAGE["cpu_s"]


@pytest.fixture(scope="module")
def comparisons(extracted, tmp_path_factory):
    netlist = extracted[CELL]
    with ProcessPoolExecutor(max_workers=3) as pool:
        futures = {point: pool.submit(compare, netlist, tmp_path_factory.mktemp("second"), *point)
                   for point in POINTS}
        wait(futures.values())
    return futures


@pytest.mark.parametrize("point", POINTS, ids=["hold_fall_1.5", "hold_rise_0.01", "setup_fall_1.5"])
def test_bisection_lies_within_a_picosecond_of_the_sweep(comparisons, point):
    swept, sweep_cpu, value, errors, bisection_cpu = comparisons[point].result()
    assert errors == []
    assert abs(swept.failing - swept.passing) == pytest.approx(PICO)
    skew = -value if swept.kind == "setup_rising" else value
    figures = (f"sweep {swept.passing / PICO:.0f}/{swept.failing / PICO:.0f} ps ({sweep_cpu:.0f} s CPU), "
               f"bisection {skew / PICO:.2f} ps ({bisection_cpu:.0f} s CPU)")
    print(figures)
    assert abs(skew - swept.middle) <= PICO, figures


def test_sweep_boundary_holds_when_the_step_halves(extracted, comparisons, tmp_path):
    point = POINTS[1]
    coarse = comparisons[point].result()[0]
    fine = boundary(extracted[CELL], *point, tmp_path / "step0.5", max_step=0.5 * PICO)
    assert coarse.max_step == PICO and fine.max_step == 0.5 * PICO
    assert len(coarse.simulations) == len(fine.simulations)
    assert abs(coarse.middle - fine.middle) <= PICO
