import re
from pathlib import Path

import pytest

from vilscale.char.capacitance import capacitance_by_rc_delay, measure_capacitance
from vilscale.char.arcs import simulate_points
from vilscale.char.cells import cell, netlist_ports
from vilscale.char.constraints import characterise_constraints
from vilscale.char.corner import Corner, Thresholds
from vilscale.check.second import LOAD, MAX_STEP, TEMPLATE, Layout, Pins, deck_values, read_level
from vilscale.spice import run as runner
from vilscale.spice.deck import DeckError, cell_values, render, use_models
from vilscale.spice.models import (ModelError, check_netlist, content_hash, expand, generate, kit_models,
                                   netlist_devices)

CASES = Path(__file__).parent / "cases" / "models"
INV = "sky130_fd_sc_hd__inv_8"
FLOP = "sky130_fd_sc_hd__dfrtp_1"


# generator on a made-up library

def copy_text(tmp_path, devices, sections=("tt",)):
    return generate(devices, tmp_path, source=CASES / "kit.lib.spice", sections=sections).read_text()


def test_copy_keeps_parameters_in_order_and_only_the_devices_reached(tmp_path):
    text = copy_text(tmp_path, ["nokit__nfet"])
    assert text.index("corner_switch=1") < text.index("nokit_vth = 0.4") < text.index(".option scale=1.0u")
    assert "+ nokit_tox = 4.1" in text
    assert ".subckt nokit__nfet" in text
    assert ".model nokit__core.0" in text and ".model nokit__core.1" in text and "+ vth0 = {nokit_vth}" in text
    for absent in ("nokit__pfet", "nokit__unused", "nokit__ucore", "nokit__pcore", "corner_switch=2"):
        assert absent not in text


def test_copy_follows_a_subcircuit_into_the_next(tmp_path):
    text = copy_text(tmp_path, ["nokit__pfet"])
    assert ".subckt nokit__pfet_inner" in text and ".model nokit__pcore.0" in text
    assert "nokit__core" not in text


def test_copy_writes_each_section_asked_for(tmp_path):
    text = copy_text(tmp_path, ["nokit__nfet"], sections=("tt", "ss"))
    assert re.search(r"^\.lib tt$.*corner_switch=1.*^\.endl tt$", text, re.S | re.M)
    assert re.search(r"^\.lib ss$.*corner_switch=2.*^\.endl ss$", text, re.S | re.M)


@pytest.mark.parametrize("devices, sections, message", [
    (["nokit__absent"], ("tt",), "define no nokit__absent"),
    (["nokit__nfet"], ("ff",), "no section ff"),
    ([], ("tt",), "no devices"),
])
def test_missing_device_or_section_is_an_error(tmp_path, devices, sections, message):
    with pytest.raises(ModelError, match=message):
        copy_text(tmp_path, devices, sections)


@pytest.mark.parametrize("text, message", [
    (".lib tt\n.include \"self.spice\"\n.endl tt\n", "included again"),
    (".lib tt\n.include \"absent.spice\"\n.endl tt\n", "can't read"),
    ("+ orphan = 1\n.lib tt\n.endl tt\n", "continuation line"),
    (".lib tt\n.subckt open d g\n.endl tt\n", "has no .ends"),
    (".lib tt\n.ends\n.endl tt\n", ".ends without"),
    (".lib tt\n.func f(x) x\n.endl tt\n", "doesn't know how to keep"),
    (".lib tt\nR1 a b 1\n.endl tt\n", "doesn't know how to keep"),
])
def test_garbled_library_is_an_error(tmp_path, text, message):
    path = tmp_path / "self.spice"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        generate(["nokit__nfet"], tmp_path / "out", source=path)


def test_netlist_devices_and_a_device_the_copy_lacks(tmp_path):
    netlist = tmp_path / "nokit__cell.spice"
    netlist.write_text(".subckt nokit__cell A Y VDD VSS\nX0 Y A VSS VSS nokit__nfet w=1 l=0.15\n"
                       "X1 Y A VDD VDD nokit__pfet w=1 l=0.15\n.ends\n")
    assert netlist_devices(netlist) == ["nokit__nfet", "nokit__pfet"]
    copy = generate(["nokit__nfet"], tmp_path / "copy", source=CASES / "kit.lib.spice")
    with pytest.raises(ModelError, match="names nokit__pfet, which the model copy .* lacks"):
        check_netlist(netlist, copy)
    check_netlist(netlist, generate(["nokit__nfet", "nokit__pfet"], tmp_path / "both", source=CASES / "kit.lib.spice"))


@pytest.mark.parametrize("line, message", [
    ("X0 w=1 l=0.15\n", "instance without a subcircuit name"),
    (None, "can't read"),
])
def test_garbled_or_missing_netlist_is_an_error(tmp_path, line, message):
    netlist = tmp_path / "nokit__cell.spice"
    if line is not None:
        netlist.write_text(".subckt nokit__cell A Y\n" + line + ".ends\n")
    with pytest.raises(ModelError, match=message):
        netlist_devices(netlist)


def test_deck_for_a_device_the_copy_lacks_is_an_error(tmp_path, extracted, model_copy):
    copy = generate(["sky130_fd_pr__nfet_01v8"], tmp_path)
    use_models(copy)
    try:
        with pytest.raises(DeckError, match="sky130_fd_pr__pfet_01v8_hvt"):
            cell_values(cell(INV), Corner.parse("tt_025C_1v80"), extracted[INV])
    finally:
        use_models(model_copy)


def test_content_hash_follows_the_bytes(tmp_path):
    first, second = tmp_path / "a", tmp_path / "b"
    first.write_text("x")
    second.write_text("y")
    assert content_hash(first) != content_hash(second)
    with pytest.raises(ModelError, match="can't hash"):
        content_hash(tmp_path / "absent")


def test_kit_section_reads_every_include():
    statements = expand(kit_models(), "tt")
    assert len(statements) > 2000
    assert any(statement.words[:2] == [".subckt", "sky130_fd_pr__nfet_01v8"] for statement in statements)


# one point of every deck kind with the kit's full section and with the copy

LIB_LINE = re.compile(r'^\.lib "([^"]+)" (\S+)$', re.M)


@pytest.fixture
def both_models(monkeypatch, model_copy, tmp_path):
    """Runs every deck with the copy and with the kit's full section and records both results."""
    original = runner._run
    pairs = []

    def run_both(deck, folder, name):
        assert len(LIB_LINE.findall(deck)) == 1, "a deck must load its models with one .lib line"
        results = {}
        for label, models, where in (("kit", kit_models(), Path(folder) / "kit"), ("copy", Path(model_copy), folder)):
            text = LIB_LINE.sub(lambda match: f'.lib "{models}" {match.group(2)}', deck)
            results[label] = original(text, where, name)
        pairs.append((name, *(measured(results[label][2]) for label in ("kit", "copy"))))
        return results["copy"]

    monkeypatch.setattr(runner, "_run", run_both)
    return pairs


def measured(log):
    return [line.strip() for line in log.splitlines() if line.strip().startswith("vs.")]


def same(pairs):
    assert pairs
    for name, kit, copy in pairs:
        assert kit, f"{name}: no measurement lines"
        assert kit == copy, name


def test_arc_deck(both_models, extracted, tmp_path):
    inverter = cell(INV)
    _, ports = netlist_ports(extracted[INV])
    values, errors = simulate_points(inverter, inverter.arcs[0], Corner.parse("tt_025C_1v80"), Thresholds(),
                                     extracted[INV], ports, [(0.1e-9, 20e-15)], tmp_path / "arc", "point")
    assert not errors and values
    same(both_models)


def test_capacitance_decks(both_models, extracted, tmp_path):
    inverter = cell(INV)
    corner = Corner.parse("tt_025C_1v80")
    _, ports = netlist_ports(extracted[INV])
    charge, errors = measure_capacitance(inverter, corner, Thresholds(), extracted[INV], ports, {"Y": 20e-15},
                                         0.1e-9, tmp_path / "charge")
    assert not errors and charge
    capacitance_by_rc_delay(inverter, corner, extracted[INV], ports, "A", {"Y": 20e-15}, 20e3, tmp_path / "rc")
    assert [name for name, _, _ in both_models] == ["capacitance", "capacitance_rc"]
    same(both_models)


def test_constraint_deck(both_models, extracted, tmp_path):
    flop = cell(FLOP)
    result = characterise_constraints(flop, Corner.parse("tt_025C_1v80"), Thresholds(), extracted[FLOP],
                                      [1.5e-9], [1.5e-9], tmp_path / "constraint", kinds=("setup_rising",),
                                      edges=("rise",), workers=1)
    assert not result.errors
    same(both_models)


def test_second_constraint_deck(both_models, extracted, tmp_path):
    corner = Corner.parse("tt_025C_1v80")
    layout = Layout.of("setup_rising", "rise", corner, 1.5e-9, 1.5e-9, MAX_STEP)
    skews = [-600, -400]
    deck = render(TEMPLATE, deck_values(Pins.of(extracted[FLOP]), corner, extracted[FLOP], layout, LOAD, skews))
    read_level(deck, tmp_path / "second", skews, layout, "level")
    same(both_models)


def test_ring_probe_deck(both_models, model_copy, extracted, tmp_path):
    from vilscale.spice.run import run_deck
    corner = Corner.parse("tt_025C_1v80")
    stages = 5
    deck = render("ring_probe.sp", {
        "cell": INV, "corner": corner.name, "models": model_copy, "section": corner.section,
        "netlist": Path(extracted[INV]).resolve(), "vdd": corner.vdd, "temp": corner.temp,
        "stages": "\n".join(f"X{index} n{index} VGND VGND VPWR VPWR n{(index + 1) % stages} {INV}"
                            for index in range(stages)),
        "step": "1e-12", "stop": "3e-9", "half": corner.vdd / 2, "low": 0.2 * corner.vdd, "high": 0.8 * corner.vdd,
    })
    figures = run_deck(deck, tmp_path / "ring", expected=["period", "edge"], name="ring")
    assert figures["period"] > 0 and figures["edge"] > 0
    same(both_models)
