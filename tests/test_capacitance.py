import pytest

from vilscale.char.capacitance import capacitance_by_rc_delay, measure_capacitance
from vilscale.char.cells import cell, netlist_ports
from vilscale.char.corner import Corner, Thresholds
from vilscale.spice.deck import DeckError

INV = "sky130_fd_sc_hd__inv_8"


def test_charge_method_agrees_with_rc_delay(extracted, tmp_path):
    inverter = cell(INV)
    corner = Corner.parse("tt_025C_1v80")
    _, ports = netlist_ports(extracted[INV])
    loads = {"Y": 0.0227538e-12}
    charge, errors = measure_capacitance(inverter, corner, Thresholds(), extracted[INV], ports, loads,
                                         0.1224745e-9, tmp_path / "charge")
    assert not errors
    rise, fall = charge["A"]
    second = capacitance_by_rc_delay(inverter, corner, extracted[INV], ports, "A", loads, 20e3, tmp_path / "rc")
    assert second == pytest.approx(rise, rel=0.15)
    assert 5e-15 < rise < 50e-15 and 5e-15 < fall < 50e-15


def test_missing_netlist_fails(tmp_path):
    inverter = cell(INV)
    corner = Corner.parse("tt_025C_1v80")
    with pytest.raises(DeckError, match="absent.spice: can't read"):
        measure_capacitance(inverter, corner, Thresholds(), tmp_path / "absent.spice", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                            {"Y": 1e-15}, 0.1e-9, tmp_path / "charge")
