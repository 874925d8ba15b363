import pytest

from vilscale.spice.measure import MeasurementError, parse_measurements

LOG = """\
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
d1                  =  8.603437e-11 targ=  2.693677e-10 trig=  1.833333e-10
vs.0.cell_rise = 1.83823e-11
vs.0.cell_fall = 1.09494E-11
"""


def test_lines_of_name_and_value_are_read():
    values = parse_measurements(LOG, expected=["vs.0.cell_rise", "vs.0.cell_fall"], prefix="vs.")
    assert values == {"vs.0.cell_rise": 1.83823e-11, "vs.0.cell_fall": 1.09494e-11}


def test_missing_line_fails():
    with pytest.raises(MeasurementError, match="missing: vs.0.rise_slew"):
        parse_measurements(LOG, expected=["vs.0.cell_rise", "vs.0.rise_slew"], prefix="vs.")


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        parse_measurements(LOG + "vs.0.rise_slew = 1.2e-1x\n", prefix="vs.")


def test_garbled_line_with_our_prefix_fails():
    with pytest.raises(MeasurementError, match="unparsed"):
        parse_measurements(LOG + "vs.0.rise_slew =\n", prefix="vs.")


def test_nan_fails():
    with pytest.raises(MeasurementError, match="nan"):
        parse_measurements("vs.0.cell_rise = nan\n", prefix="vs.")


def test_same_name_with_two_values_fails_in_both_orders():
    for first, second in (("1e-11", "2e-11"), ("2e-11", "1e-11")):
        with pytest.raises(MeasurementError, match="twice"):
            parse_measurements(f"vs.a = {first}\nvs.a = {second}\n", prefix="vs.")
