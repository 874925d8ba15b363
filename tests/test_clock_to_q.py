import pytest

from vilscale.char.arcs import simulate_points
from vilscale.char.cells import cell, netlist_ports
from vilscale.char.constraints import ConstraintError, Point, clock_to_q
from vilscale.char.corner import Corner, Thresholds

FLOP = "sky130_fd_sc_hd__dfrtp_1"
SLEW = 0.5e-9
LOAD = 9.3508e-15


def test_relaxed_clock_to_q_agrees_with_the_arc_deck(extracted, tmp_path):
    flop = cell(FLOP)
    corner = Corner.parse("tt_025C_1v80")
    netlist = extracted[FLOP]
    _, ports = netlist_ports(netlist)
    arc, errors = simulate_points(flop, flop.arcs[0], corner, Thresholds(), netlist, ports, [(SLEW, LOAD)],
                                  tmp_path / "arc", "one")
    assert not errors
    rise = clock_to_q(flop, corner, Thresholds(), netlist, Point("setup_rising", "rise", 0, 0, SLEW, SLEW),
                      [-2e-9], tmp_path / "rise", load=LOAD)[0]
    fall = clock_to_q(flop, corner, Thresholds(), netlist, Point("setup_rising", "fall", 0, 0, SLEW, SLEW),
                      [-2e-9], tmp_path / "fall", load=LOAD)[0]
    assert rise == pytest.approx(arc[(SLEW, LOAD)]["cell_rise"], rel=0.02)
    assert fall == pytest.approx(arc[(SLEW, LOAD)]["cell_fall"], rel=0.02)


def test_skew_where_q_never_moves_fails(extracted, tmp_path):
    flop = cell(FLOP)
    point = Point("setup_rising", "rise", 0, 0, SLEW, SLEW)
    with pytest.raises(ConstraintError, match="no clock-to-Q delay exists"):
        clock_to_q(flop, Corner.parse("tt_025C_1v80"), Thresholds(), extracted[FLOP], point, [1e-9],
                   tmp_path / "late", load=LOAD)


def test_hold_points_are_refused(extracted, tmp_path):
    point = Point("hold_rising", "rise", 0, 0, SLEW, SLEW)
    with pytest.raises(ConstraintError, match="setup points"):
        clock_to_q(cell(FLOP), Corner.parse("tt_025C_1v80"), Thresholds(), extracted[FLOP], point, [1e-9],
                   tmp_path / "hold", load=LOAD)
