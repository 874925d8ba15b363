"""How far a full run's step can end above a fiftieth of its own final edges.

    python studies/arc_rerun_step.py --run 20261221-arc-rerun-step

The delay deck reruns a point once at a finer step when its output edges turn
out faster than the edge its step was set from, and it does not check the
rerun's edges again. We run every point of the kit's grid of each sample arc
in full, as the char flow does, and report each point whose step ends above a
fiftieth of its own fastest edge, and by how much.
"""

import argparse
import datetime
import math
import os
import sys
import tempfile
from pathlib import Path

from vilscale.check.bench import BenchError, commit
from vilscale.char import flow
from vilscale.char.arcs import STEP_DIVISOR, simulate_points
from vilscale.char.cells import netlist_ports
from vilscale.spice.deck import use_models
from vilscale.spice.models import ModelError, check_netlist, content_hash
from vilscale.spice.run import USAGE, reset_usage

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hdll__inv_8")
CORNER = "tt_025C_1v80"
NEEDED = ("step", "edge", "output_edge", "reruns")

# the deck prints its figures with six digits, and the flow's step checks allow this much for it
ALLOWANCE = 2e-5


def excess(values, ramp, divisor=STEP_DIVISOR):
    """How far a point's step lies above its own fastest edge over the divisor, as a fraction (negative below)."""
    missing = [name for name in NEEDED if name not in values]
    if missing:
        raise BenchError(f"point figures lack {', '.join(missing)}")
    for name, value in (("ramp", ramp), *((name, values[name]) for name in NEEDED[:3])):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"{name} {value!r} is not a positive number")
    own = min(ramp, values["output_edge"])
    return values["step"] * divisor / own - 1


def above_rule(value):
    return value > ALLOWANCE


def worst(rows):
    """The row with the greatest excess; the first one wins a tie."""
    if not rows:
        raise BenchError("no points to pick the worst of")
    return max(rows, key=lambda row: row["excess"])


def arguments(argv):
    parser = argparse.ArgumentParser(description="Step of full runs against their own final edges.")
    parser.add_argument("--run", required=True, help="run id; the report is runs/RUN.md")
    parser.add_argument("--cells", nargs="+", default=list(CELLS), help="cells whose first arc is run")
    parser.add_argument("--models", type=Path, default=ROOT / "build/models/sky130.lib.spice")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build/extracted",
                        help="folder of the extracted netlists")
    parser.add_argument("--out", type=Path, default=ROOT / "runs", help="folder of the report (default runs)")
    return parser.parse_args(argv)


def run_cell(cell_name, options, folder):
    netlist = (options.extracted / f"{cell_name}.spice").resolve()
    if not netlist.is_file():
        raise BenchError(f"netlist not found: {netlist}")
    try:
        check_netlist(netlist, options.models)
        setup = flow.prepare([cell_name], CORNER)
    except (ModelError, flow.FlowError) as error:
        raise BenchError(str(error)) from None
    cell = setup.cells[0]
    arc = cell.arcs[0]
    slews, loads = flow.kit_grid(setup.kit_tree, cell).arcs[0]
    points = [(slew, load) for slew in slews for load in loads]
    _, ports = netlist_ports(netlist)

    reset_usage()
    values, errors = simulate_points(cell, arc, setup.corner, setup.thresholds, str(netlist), ports, points,
                                     folder / cell_name, "grid")
    if errors:
        (slew, load), message = sorted(errors.items())[0]
        raise BenchError(f"{cell_name} at slew {slew:.4g} s, load {load:.4g} F: {message}")
    rows = []
    for slew, load in points:
        found = values[(slew, load)]
        rows.append({"slew": slew, "load": load, "reruns": found["reruns"], "step": found["step"],
                     "edge": found["edge"], "own": min(setup.thresholds.ramp(slew, "rise"), found["output_edge"]),
                     "excess": excess(found, setup.thresholds.ramp(slew, "rise"))})
    return {"cell": cell_name, "arc": f"{arc.related}->{arc.output}", "size": (len(slews), len(loads)),
            "rows": rows, "cpu_s": USAGE["cpu_s"], "netlist_sha256": content_hash(netlist)}


def report(options, facts, results):
    summary = []
    details = []
    for result in results:
        reruns = [row for row in result["rows"] if row["reruns"]]
        above = [row for row in result["rows"] if above_rule(row["excess"])]
        top = worst(result["rows"])
        summary.append(
            f"| {result['cell']} | {result['arc']} | {result['size'][0]} x {result['size'][1]} | {len(reruns)} | "
            f"{len(above)} | {100 * top['excess']:.3g}% at {top['slew'] * 1e9:.4g} ns, "
            f"{top['load'] * 1e15:.4g} fF | {result['cpu_s']:.1f} | {result['netlist_sha256']} |")
        details += [
            f"| {result['cell']} | {row['slew'] * 1e9:.4g} | {row['load'] * 1e15:.4g} | {row['edge'] * 1e12:.6g} | "
            f"{row['own'] * 1e12:.6g} | {row['step'] * 1e12:.6g} | {100 * row['excess']:.3g}% |"
            for row in above
        ]
    lines = [
        f"# Run {options.run}: step of full runs against their own final edges",
        "",
        f"Generated by studies/arc_rerun_step.py on {facts['date']}, at commit {facts['commit']}.",
        "",
        f"Every point of the kit's grid of each cell's first arc ran in full at {CORNER}, as the char flow runs "
        f"a grid point (a scout, the measured run and at most one finer rerun), all points of a cell in one "
        f"ngspice process on one thread, with the step divisor {STEP_DIVISOR}. A point's own fastest edge is the "
        f"faster of its input ramp and the full output edges of its final run. The excess is its step times "
        f"{STEP_DIVISOR} over that edge, minus one, and a point is above the rule when its excess is more than "
        f"{ALLOWANCE:g}, the allowance that the flow's step checks make for the six printed digits. The deck "
        f"compares a run's edges with its step only before the rerun, so a point without a rerun meets the rule "
        f"and only a rerun can end above it.",
        "",
        f"The model copy was {options.models} (content hash {content_hash(options.models)}). The machine has "
        f"{facts['processors']} processors, and the study ran {facts['pinning']}.",
        "",
        "| cell | arc | points | points rerun | points above the rule | largest excess | CPU (s) | netlist hash |",
        "|---|---|---|---|---|---|---|---|",
        *summary,
        "",
        "## Points above the rule",
        "",
        "| cell | slew (ns) | load (fF) | edge the step was set from (ps) | own fastest edge (ps) | step (ps) | excess |",
        "|---|---|---|---|---|---|---|",
        *details,
    ]
    if not details:
        lines += ["", "No point ended above the rule."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    options = arguments(argv)
    options.models = options.models.resolve()
    if not options.models.is_file():
        raise BenchError(f"model copy not found: {options.models}")
    use_models(options.models)
    affinity = sorted(os.sched_getaffinity(0))
    facts = {"date": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"), "commit": commit(ROOT, "vilscale", "decks", "studies/arc_rerun_step.py"),
             "processors": os.cpu_count(),
             "pinning": (f"pinned to CPUs {','.join(map(str, affinity))}" if len(affinity) < os.cpu_count()
                         else "not pinned")}

    with tempfile.TemporaryDirectory(prefix="arc_rerun_step.") as folder:
        results = []
        for cell_name in options.cells:
            results.append(run_cell(cell_name, options, Path(folder)))
            rows = results[-1]["rows"]
            top = worst(rows)
            print(f"{cell_name}: {sum(1 for row in rows if row['reruns'])} of {len(rows)} points rerun, "
                  f"largest excess {100 * top['excess']:.3g}%", flush=True)
    text = report(options, facts, results)

    # the report appears whole or not at all
    options.out.mkdir(parents=True, exist_ok=True)
    path = options.out / f"{options.run}.md"
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)
    print(f"report written to {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"arc_rerun_step: {error}", file=sys.stderr)
        sys.exit(2)
