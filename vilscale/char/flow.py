"""The char stage: one library of kit cells at one corner.

Each cell's arcs, capacitances and constraints are jobs of a process pool, and
each job is one ngspice process in a run folder of its own. A cell with an
error in any job is left out of the library and listed with its message; the
library is written for the other cells.
"""

import json
import os
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from vilscale import kit
from vilscale.char import arcs as arc_module
from vilscale.char.capacitance import measure_capacitance
from vilscale.char.cells import cell as describe, netlist_ports
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.library import Writer
from vilscale.liberty.header import CellGrids, KitHeader
from vilscale.liberty.parser import parse_file
from vilscale.liberty.writer import write_file


class FlowError(Exception):
    pass


@dataclass
class Grid:
    arcs: list
    related: list = field(default_factory=list)
    constrained: list = field(default_factory=list)
    max_transition: float = 0.0
    max_capacitance: dict = field(default_factory=dict)


def kit_grid(kit_tree, units, cell):
    """The kit's index values for each arc and constraint of a cell, in SI, and its limits."""
    grids = CellGrids.from_library(kit_tree, cell.name, units)
    arcs = []
    slews = []
    loads = {}
    try:
        for arc in cell.arcs:
            grid = grids.grid(arc.output, arc.related, "cell_rise", timing_type=arc.timing_type,
                              timing_sense=arc.timing_sense if arc.sequence != "flop" else None)
            arcs.append((list(grid.index_1), list(grid.index_2)))
            slews += grid.index_1
            loads[arc.output] = max(loads.get(arc.output, 0.0), max(grid.index_2))
        related = constrained = []
        for constraint in cell.constraints:
            grid = grids.grid(constraint.pin, constraint.related, "rise_constraint", timing_type=constraint.kinds[0])
            related, constrained = list(grid.index_1), list(grid.index_2)
    except LookupError as error:
        raise FlowError(f"{cell.name}: no kit grid to start from: {error}") from None
    # the limits are the ends of our own tables
    return Grid(arcs, related, constrained, max(slews), loads)


def run_job(job):
    """One ngspice job; runs in a worker process."""
    kind, cell_name, index, context = job
    cell = describe(cell_name)
    corner = context["corner"]
    thresholds = context["thresholds"]
    grid = context["grid"]
    netlist = context["netlist"]
    _, ports = netlist_ports(netlist)
    folder = Path(context["folder"])
    started = time.process_time()
    wall = time.time()
    try:
        if kind == "arc":
            arc = cell.arcs[index]
            slews, loads = grid.arcs[index]
            result = arc_module.characterise_arc(
                cell, arc, corner, thresholds, netlist, ports, slews, loads, folder / f"arc{index}")
            errors = [f"{arc.related}->{arc.output} at slew {slew:.4g} s, load {load:.4g} F: {message}"
                      for (slew, load), message in result.errors]
        elif kind == "capacitance":
            slews, loads = grid.arcs[0]
            middle = {output: loads[len(loads) // 2] for output in cell.outputs}
            slew = slews[len(slews) // 2]
            result, failed = measure_capacitance(cell, corner, thresholds, netlist, ports, middle, slew,
                                                 folder / "capacitance")
            errors = [f"capacitance of {pin}: {message}" for pin, message in failed.items()]
        elif kind == "constraints":
            from vilscale.char.constraints import characterise_constraints
            result = characterise_constraints(cell, corner, thresholds, netlist, grid.related, grid.constrained,
                                              folder / "constraints")
            errors = [f"{key}: at {point}: {message}" for key, point, message in result.errors]
        else:
            raise FlowError(f"unknown job {kind}")
    except Exception as error:
        result, errors = None, [f"{kind}: {type(error).__name__}: {error}"]
    ngspice_cpu = _children_cpu()
    return kind, cell_name, index, result, errors, {
        "cpu_s": time.process_time() - started + ngspice_cpu, "wall_s": time.time() - wall}


def _children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def characterise(cells, corner_name, run, out, jobs=None, build="build"):
    corner = Corner.parse(corner_name)
    names = list(cells)
    libraries = {kit.library_of(name) for name in names}
    if len(libraries) != 1:
        raise FlowError(f"one library at a time: {', '.join(sorted(libraries))}")
    library = libraries.pop()
    kit_path = kit.kit_liberty(library, corner.name)
    header = KitHeader.read(kit_path)
    thresholds = Thresholds.from_header(header)
    kit_tree = parse_file(kit_path, cells=set(names))
    descriptions = [describe(name) for name in names]

    folder = Path(build) / "runs" / run
    work = []
    for cell in descriptions:
        netlist = Path(build) / "extracted" / f"{cell.name}.spice"
        if not netlist.is_file():
            raise FlowError(f"{cell.name}: no extracted netlist at {netlist}; run `vilscale netlist {cell.name}` first")
        context = {
            "corner": corner, "thresholds": thresholds, "grid": kit_grid(kit_tree, header.units, cell),
            "netlist": str(netlist.resolve()), "folder": str((folder / cell.name).resolve()),
        }
        if cell.constraints:
            work.append(("constraints", cell.name, 0, context))
        work += [("arc", cell.name, index, context) for index in range(len(cell.arcs))]
        work.append(("capacitance", cell.name, 0, context))

    outcomes = {}
    workers = jobs or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=workers) as pool:
        for kind, name, index, result, errors, cost in pool.map(run_job, work):
            outcomes[(kind, name, index)] = (result, errors, cost)
            state = "error" if errors else "done"
            print(f"{name} {kind}{'' if kind != 'arc' else index}: {state}, "
                  f"{cost['wall_s']:.0f} s wall", flush=True)

    library_name = f"vilscale_{library}__{corner.name}"
    writer = Writer(library_name, corner, header.units, kit_tree, kit_path.name, run)
    lef = kit.kit_lef(library)
    left_out = {}
    report = {"run": run, "library": library_name, "corner": corner.name, "cells": {}}
    for cell in descriptions:
        errors = []
        cost = {"cpu_s": 0.0, "wall_s": 0.0}
        for key, (result, job_errors, job_cost) in outcomes.items():
            if key[1] == cell.name:
                errors += job_errors
                cost["cpu_s"] += job_cost["cpu_s"]
                cost["wall_s"] = max(cost["wall_s"], job_cost["wall_s"])
        entry = {"cpu_s": round(cost["cpu_s"], 1), "wall_s": round(cost["wall_s"], 1), "errors": errors}
        report["cells"][cell.name] = entry
        if errors:
            left_out[cell.name] = errors
            continue
        grid = kit_grid(kit_tree, header.units, cell)
        arc_results = [(arc, outcomes[("arc", cell.name, index)][0]) for index, arc in enumerate(cell.arcs)]
        capacitance = outcomes[("capacitance", cell.name, 0)][0]
        constraints = {}
        if cell.constraints:
            constraint_result = outcomes[("constraints", cell.name, 0)][0]
            constraints = constraint_result.liberty_tables()
            entry["constraint_steps"] = constraint_result.steps_summary()
        entry["tables"] = {
            f"{arc.related}->{arc.output}": {
                "size": [len(result.slews), len(result.loads)],
                "rounds": result.rounds,
                "worst_midpoint_s": {name: value for name, value in result.worst_midpoint.items()},
            } for arc, result in arc_results
        }
        writer.add_cell(cell, kit.lef_area(lef, cell.name), capacitance, arc_results, constraints,
                        grid.max_transition, grid.max_capacitance)

    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{library_name}.lib"
    write_file(writer.library, path)
    report["left_out"] = left_out
    (out / f"{library_name}.report.json").write_text(json.dumps(report, indent=2) + "\n")
    for name, errors in left_out.items():
        print(f"LEFT OUT {name}: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    return path, report
