"""CPU time of one 31-stage inverter-ring transient (second review, case 4).

Run from the project root after `signoff extract signoff/sample.toml sky130_fd_sc_hd__inv_1`
and `vilscale models build/extracted/sky130_fd_sc_hd__inv_1.spice`:
    python studies/ring_probe.py RUN
Run 20261220-ring-probe was made before the model copy, with the kit's full
section, so its CPU includes 5.4 to 5.5 s of model loading.
A coarse run (5 ps step) finds the period and the 20-80 edge of a stage, and
a second run repeats it with a step of a fiftieth of that edge's full swing,
as the characterisation decks do. Each run covers 3 periods of settling and 5
measured periods; CPU time is that of the ngspice process, model loading
included.
"""

import sys
from pathlib import Path

from vilscale.char.corner import Corner
from vilscale.spice.deck import models_path, render
from vilscale.spice.run import USAGE, reset_usage, run_deck

CELL = "sky130_fd_sc_hd__inv_1"
STAGES = 31


def probe(corner, netlist, step, stop, folder):
    stages = "\n".join(f"X{index} n{index} VGND VGND VPWR VPWR n{(index + 1) % STAGES} {CELL}"
                       for index in range(STAGES))
    deck = render("ring_probe.sp", {
        "cell": CELL, "corner": corner.name, "models": models_path(), "section": corner.section,
        "netlist": Path(netlist).resolve(), "vdd": corner.vdd, "temp": corner.temp, "stages": stages,
        "step": f"{step:.4e}", "stop": f"{stop:.4e}", "half": corner.vdd / 2,
        "low": 0.2 * corner.vdd, "high": 0.8 * corner.vdd,
    })
    reset_usage()
    figures = run_deck(deck, folder, expected=["period", "edge"], name="ring")
    return figures, USAGE["cpu_s"]


def main(run):
    corner = Corner.parse("tt_025C_1v80")
    netlist = Path("build/extracted") / f"{CELL}.spice"
    folder = Path("build/runs") / run
    coarse, coarse_cpu = probe(corner, netlist, 5e-12, 30e-9, folder / "coarse")
    step = coarse["edge"] / 0.6 / 50
    stop = 9 * coarse["period"]
    fine, fine_cpu = probe(corner, netlist, step, stop, folder / "fine")
    print(f"period_ns = {fine['period'] * 1e9:.4f}")
    print(f"edge_20_80_ps = {fine['edge'] * 1e12:.2f}")
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"cpu_s_coarse_step = {coarse_cpu:.1f}")
    print(f"cpu_s_fine_step = {fine_cpu:.1f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "ring-probe")
