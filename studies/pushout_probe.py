"""Clock-to-Q of hd dfrtp_1 at its pass-fail setup time against a relaxed skew (second review, case 3).

Run from the project root after `vilscale netlist sky130_fd_sc_hd__dfrtp_1`:
    python studies/pushout_probe.py RUN
It bisects one setup point with the pass-fail criterion, then measures the
clock-to-Q delay at the passing end of that bisection and at a skew of -2 ns.
"""

import sys
from pathlib import Path

from vilscale.char.cells import cell
from vilscale.char.constraints import Point, characterise_constraints, clock_to_q
from vilscale.char.corner import Corner, Thresholds

FLOP = "sky130_fd_sc_hd__dfrtp_1"
SLEW = 0.5e-9
LOAD = 9.3508e-15


def main(run):
    flop = cell(FLOP)
    corner = Corner.parse("tt_025C_1v80")
    thresholds = Thresholds()
    netlist = Path("build/extracted") / f"{FLOP}.spice"
    folder = Path("build/runs") / run
    result = characterise_constraints(flop, corner, thresholds, netlist, [SLEW], [SLEW], folder / "bisection",
                                      load=LOAD, kinds=("setup_rising",), edges=("rise",), workers=1)
    if result.errors:
        raise SystemExit(f"bisection failed: {result.errors}")
    setup = float(result.tables[("D", "CLK", "setup_rising", "rise")][0, 0])
    point = Point("setup_rising", "rise", 0, 0, SLEW, SLEW)
    relaxed, boundary = clock_to_q(flop, corner, thresholds, netlist, point, [-2e-9, -setup], folder / "probe",
                                   load=LOAD)
    print(f"setup_time_ps = {setup * 1e12:.2f}")
    print(f"clock_to_q_relaxed_ps = {relaxed * 1e12:.2f}")
    print(f"clock_to_q_at_setup_ps = {boundary * 1e12:.2f}")
    print(f"push_out = {boundary / relaxed:.3f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "pushout-probe")
