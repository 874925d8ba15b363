"""The committed constraint file of a campaign run, rebuilt from the run's own folders without ngspice.

Run from the root of the campaign's checkout:
    python studies/committed_from_run.py RUN LOG OUT
`vilscale char --constraints-out` refuses to write its file when a table of
the cell misses, which made run 20261221-campaign keep nothing of its six
refined tables. This replays the refinement of every table with the
product's own refine_table, reading each call's bisected skews from the
call's folder instead of running it, checks each final size and off-grid
verdict against the lines the run printed (LOG), and writes the tables with
the missed ones kept by key and reason.
"""

import re
import sys
from pathlib import Path

from vilscale.char import flow
from vilscale.char.committed import committed_text
from vilscale.char.constraint_grid import (
    OFF_GRID_BOUND, RefinedResult, Table, interpolate, miss_reason, off_grid_point, refine_table, table_name,
)
from vilscale.char.constraints import EDGES, RESET_EDGES, RESET_KINDS
from vilscale.check.bench import commit
from vilscale.spice.models import content_hash

FLOP = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"
CRITERION, FRACTION = "push_out", 0.10
SIGN = {"setup_rising": -1, "recovery_rising": -1, "hold_rising": 1, "removal_rising": 1}


class ReplayError(Exception):
    pass


def read_call(folder, kind, related, constrained):
    """{(x, y): value} of one call, from the last run in its folder (a halved step or a both-ways run)."""
    files = sorted(Path(folder).glob("divisor*.out"), key=lambda path: (len(path.stem), path.stem))
    if not files:
        raise ReplayError(f"{folder}: no ngspice output")
    text = files[-1].read_text()
    figures = {(int(index), name): float(value)
               for index, name, value in re.findall(r"^vs\.(\d+)\.(skew|held_skew|states) = (\S+)", text, re.M)}
    points = [(x, y) for x in related for y in constrained]
    if sum(name == "skew" for _, name in figures) != len(points):
        raise ReplayError(f"{files[-1]}: {sum(name == 'skew' for _, name in figures)} skews, {len(points)} expected")
    found = {}
    for index, point in enumerate(points):
        skew = figures[(index, "skew")]
        # a hold point searched both ways writes the larger of its two holds
        if kind == "hold_rising" and figures.get((index, "states")) == 2:
            skew = max(skew, figures[(index, "held_skew")])
        found[point] = SIGN[kind] * skew
    return found


def replay(root, job, key, index_1, index_2):
    pin, _, kind, edge = key
    table = Table(key, list(index_1), list(index_2))
    table.values.update(read_call(Path(root) / job / "start" / f"{kind}_{edge}", kind, index_1, index_2))
    folder = Path(root) / job / table_name(key).replace("/", "_")

    def simulate(key, related, constrained, name):
        return read_call(folder / name / f"{kind}_{edge}", kind, related, constrained), [], {"cpu_s": 0.0}

    refine_table(table, simulate)
    x, y = off_grid_point(table.index_1, table.index_2)
    direct = read_call(folder / "offgrid" / f"{kind}_{edge}", kind, [x], [y])[(x, y)]
    deviation = direct - interpolate(table.index_1, table.index_2, table.rows(), x, y)
    return table, abs(deviation) <= OFF_GRID_BOUND, deviation


def printed(log):
    """{table name: (rows, columns, off-grid verdict)} from the run's progress lines."""
    return {name: (int(rows), int(columns), verdict) for name, rows, columns, verdict in
            re.findall(r"constraints: (\S+) refined to (\d+) x (\d+), off-grid (\w+)", Path(log).read_text())}


def main(run, log, out):
    setup = flow.prepare([FLOP], CORNER)
    cell = setup.cells[0]
    grid = flow.kit_grid(setup.kit_tree, cell)
    lines = printed(log)
    root = Path("build/runs") / run / FLOP
    tables, missed = {}, {}
    for index, constraint in enumerate(cell.constraints):
        related, constrained = grid.constraints[index]
        job = "constraints" if index == 0 else f"constraints{index}"
        for kind in constraint.kinds:
            for edge in RESET_EDGES if kind in RESET_KINDS else EDGES:
                key = (constraint.pin, constraint.related, kind, edge)
                table, passed, deviation = replay(root, job, key, related, constrained)
                if lines.get(table.name) != (len(table.index_1), len(table.index_2), "pass" if passed else "miss"):
                    raise ReplayError(f"{table.name}: replayed {len(table.index_1)} x {len(table.index_2)}, "
                                      f"off-grid {'pass' if passed else 'miss'}, but the run printed "
                                      f"{lines.get(table.name)}")
                reason = miss_reason(table)
                print(f"{table.name}: {len(table.index_1)} x {len(table.index_2)}, off-grid {deviation * 1e12:+.3f} ps"
                      + (f", {reason}" if reason else ""))
                tables[key] = table
                if reason:
                    missed[key] = reason.split(": ", 1)[1]
    netlist = Path("build/extracted") / f"{FLOP}.spice"
    text = committed_text(run, commit(Path("."), "vilscale", "decks"), CORNER, CRITERION, FRACTION,
                          content_hash(Path("build/models/sky130.lib.spice")),
                          {FLOP: RefinedResult(FLOP, CORNER, tables)}, {FLOP: content_hash(netlist)},
                          missed={FLOP: missed})
    Path(out).write_text(text)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (ReplayError, OSError) as error:
        sys.exit(f"committed_from_run: {error}")
