import numpy as np
import pytest

from vilscale.liberty import LibertyError, Units, parse_text
from vilscale.liberty.units import capacitance_factor, unit_factor

HEADER = """library (units) {
  time_unit : "%s";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit(%s);
}
"""


def units_of(time="1ns", capacitance='1, "pf"'):
    return Units.from_library(parse_text(HEADER % (time, capacitance)))


@pytest.mark.parametrize("attribute, text, factor", [
    ("time_unit", "1ns", 1e-9),
    ("time_unit", "1ps", 1e-12),
    ("time_unit", "10ps", 1e-11),
    ("time_unit", "100ps", 1e-10),
    ("time_unit", "1us", 1e-6),
    ("voltage_unit", "1V", 1.0),
    ("voltage_unit", "1mV", 1e-3),
    ("current_unit", "1mA", 1e-3),
    ("current_unit", "1uA", 1e-6),
    ("leakage_power_unit", "1nW", 1e-9),
    ("leakage_power_unit", "10pW", 1e-11),
    ("leakage_power_unit", "1uW", 1e-6),
    ("pulling_resistance_unit", "1kohm", 1e3),
    ("pulling_resistance_unit", "100ohm", 1e2),
])
def test_unit_factors(attribute, text, factor):
    assert unit_factor(attribute, text) == pytest.approx(factor, rel=1e-12)


def test_capacitance_factors():
    assert capacitance_factor("1", "pf") == pytest.approx(1e-12, rel=1e-12)
    assert capacitance_factor("1.0000000000", "ff") == pytest.approx(1e-15, rel=1e-12)
    assert capacitance_factor("10", "ff") == pytest.approx(1e-14, rel=1e-12)


@pytest.mark.parametrize("attribute, text", [
    ("time_unit", "2ns"),
    ("time_unit", "1000ns"),
    ("time_unit", "1xs"),
    ("time_unit", "1Ns"),
    ("time_unit", "ns"),
    ("time_unit", "1 ohm"),
    ("voltage_unit", "1v"),
    ("pulling_resistance_unit", "1Mohm"),
])
def test_unknown_units_fail_naming_the_text(attribute, text):
    with pytest.raises(LibertyError) as caught:
        unit_factor(attribute, text)
    assert repr(text) in str(caught.value)


@pytest.mark.parametrize("multiplier, unit", [("1", "nf"), ("0", "pf"), ("-1", "pf"), ("one", "pf")])
def test_bad_capacitive_load_unit_fails(multiplier, unit):
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        capacitance_factor(multiplier, unit)


def test_units_from_header():
    units = units_of("10ps", '1, "ff"')
    assert units.time == pytest.approx(1e-11, rel=1e-12)
    assert units.capacitance == pytest.approx(1e-15, rel=1e-12)
    assert units.voltage == 1.0
    assert units.current == pytest.approx(1e-3)
    assert units.leakage_power == pytest.approx(1e-9)
    assert units.resistance == pytest.approx(1e3)


def test_unknown_unit_in_header_names_text_and_line():
    with pytest.raises(LibertyError, match=r":2: time_unit: unknown unit '1fortnight'"):
        units_of("1fortnight")


def test_defaults_and_required_units():
    units = Units.from_library(parse_text('library (x) {\n  leakage_power_unit : "1nW";\n'
                                          '  capacitive_load_unit(1, pf);\n}\n'))
    assert (units.time, units.voltage, units.current, units.resistance) == (1e-9, 1.0, 1e-3, 1e3)
    with pytest.raises(LibertyError, match="no capacitive_load_unit"):
        Units.from_library(parse_text('library (x) {\n  leakage_power_unit : "1nW";\n}\n'))
    with pytest.raises(LibertyError, match="no leakage_power_unit"):
        Units.from_library(parse_text("library (x) {\n  capacitive_load_unit(1, pf);\n}\n"))
    with pytest.raises(LibertyError, match="needs a multiplier"):
        Units.from_library(parse_text('library (x) {\n  leakage_power_unit : "1nW";\n'
                                      "  capacitive_load_unit(pf);\n}\n"))


def test_si_conversion():
    units = units_of()
    # 1.5 * 1e-9 would give 1.5000000000000002e-09; the conversion must not
    assert units.to_si("time", 1.5) == 1.5e-9
    assert units.from_si("time", 1.5e-9) == 1.5
    assert units.to_si("capacitance", 0.25) == 0.25e-12
    assert units.to_si("resistance", 2.0) == 2000.0
    assert units.from_si("resistance", 2000.0) == 2.0
    loads = units.to_si("capacitance", np.array([0.001, 0.01]))
    np.testing.assert_allclose(loads, [1e-15, 1e-14], rtol=1e-15)
    np.testing.assert_allclose(units.from_si("capacitance", loads), [0.001, 0.01], rtol=1e-15)
    with pytest.raises(ValueError, match="unknown quantity"):
        units.to_si("length", 1.0)
