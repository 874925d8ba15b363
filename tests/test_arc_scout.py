import pytest

from vilscale.char.arcs import TABLES, simulate_points
from vilscale.char.cells import cell, netlist_ports
from vilscale.char.corner import Corner, Thresholds
from vilscale.spice import run as spice_run

INV = "sky130_fd_sc_hd__inv_8"

# at 0.5 ns and 290 fF the inverter's output needs more than 0.4 ns after the
# input ramp to reach 90% of the supply, and less than 0.8 ns
POINT = (0.5e-9, 290.03e-15)


def simulate(extracted, folder, scout_tail):
    inverter = cell(INV)
    _, ports = netlist_ports(extracted[INV])
    return simulate_points(inverter, inverter.arcs[0], Corner.parse("tt_025C_1v80"), Thresholds(), extracted[INV],
                           ports, [POINT], folder, "scout", scout_tail=scout_tail)


def test_short_scout_tail_doubles_once_and_gives_the_long_tail_values(extracted, tmp_path):
    short, errors = simulate(extracted, tmp_path / "short", 0.4e-9)
    assert not errors
    assert short[POINT]["scout_tail"] == pytest.approx(0.8e-9)
    long, errors = simulate(extracted, tmp_path / "long", 4e-9)
    assert not errors and long[POINT]["scout_tail"] == pytest.approx(4e-9)
    for table in TABLES:
        assert short[POINT][table] == pytest.approx(long[POINT][table], rel=0.005)


def test_scout_still_unsettled_after_three_doublings_is_an_error(extracted, tmp_path):
    values, errors = simulate(extracted, tmp_path / "tiny", 1e-12)
    assert not values
    assert "not within 10% of its rails" in errors[POINT] and "tail of 8e-12 s" in errors[POINT]


SCOUT = "Error: scout output not within 10% of its rails at the end of each phase with a tail of 8e-12 s (3 doublings)"


@pytest.mark.parametrize("extra", ["", "doAnalyses: TRAN:  Timestep too small\n"])
def test_unsettled_scout_is_reported_by_its_own_message_and_other_errors_kept(tmp_path, monkeypatch, extracted, extra):
    def ngspice(deck_path, folder, log_path):
        log_path.write_text(f"vs.point = 0\n{extra}{SCOUT}\n")
        return 0
    monkeypatch.setattr(spice_run, "_ngspice", ngspice)
    inverter = cell(INV)
    values, errors = simulate_points(inverter, inverter.arcs[0], Corner.parse("tt_025C_1v80"), Thresholds(),
                                     extracted[INV], ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
                                     [POINT], tmp_path / "run", "fake")
    assert not values
    assert errors[POINT].startswith(SCOUT) and "missing" not in errors[POINT]
    assert ("Timestep too small" in errors[POINT]) is bool(extra)
