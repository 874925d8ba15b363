"""The char stage: one library of kit cells at one corner.

Each cell's arcs, capacitances and constraints are jobs of a process pool, and
each job is one ngspice process in a run folder of its own. A cell with an
error in any job is left out of the library and listed with its message; the
library is written for the other cells.
"""

import json
import multiprocessing
import os
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from vilscale import kit
from vilscale.char import arcs as arc_module
from vilscale.char import pulse_width
from vilscale.char.capacitance import measure_capacitance
from vilscale.char.cells import cell as describe, check_ports, netlist_ports
from vilscale.char.committed import check_inputs, committed_text, read_committed
from vilscale.char.constraint_grid import RefinedResult, liberty_tables, report_entry, table_name
from vilscale.char.corner import Corner, Thresholds
from vilscale.char.library import Writer
from vilscale.check.bench import commit
from vilscale.files import check_folder, write_files, write_text
from vilscale.liberty.header import CellGrids, KitHeader
from vilscale.liberty.parser import parse_file
from vilscale.liberty.writer import write_file
from vilscale.report import progress_line
from vilscale.spice.deck import use_models
from vilscale.spice.models import COPY_NAME, check_netlist, content_hash, copy_sections
from vilscale.spice.run import USAGE, reset_usage, use_slots


ROOT = Path(__file__).resolve().parents[2]


class FlowError(Exception):
    pass


@dataclass
class CommittedCheck:
    tables: dict
    records: list
    misses: list


@dataclass
class Grid:
    arcs: list
    related: list = field(default_factory=list)
    constrained: list = field(default_factory=list)
    max_transition: float = 0.0
    max_capacitance: dict = field(default_factory=dict)
    constraints: list = field(default_factory=list)


def kit_grid(kit_tree, cell):
    """The kit's index values for each arc and constraint of a cell, in SI, and its limits.

    The units are read from the kit tree here, apart from the kit header whose
    units the library writer converts with.
    """
    grids = CellGrids.from_library(kit_tree, cell.name)
    arcs = []
    slews = []
    loads = {}
    try:
        # the kit has one timing group per related pin and no when, so side states share its grid
        for arc in cell.arcs:
            grid = grids.grid(arc.output, arc.related, arc.tables[0], timing_type=arc.timing_type,
                              timing_sense=arc.timing_sense if arc.sequence != "flop" else None)
            arcs.append((list(grid.index_1), list(grid.index_2)))
            slews += grid.index_1
            loads[arc.output] = max(loads.get(arc.output, 0.0), max(grid.index_2))
        related = constrained = []
        pairs = []
        for constraint in cell.constraints:
            grid = grids.grid(constraint.pin, constraint.related, "rise_constraint", timing_type=constraint.kinds[0])
            pairs.append((list(grid.index_1), list(grid.index_2)))
        if pairs:
            related, constrained = pairs[0]
    except LookupError as error:
        raise FlowError(f"{cell.name}: no kit grid to start from: {error}") from None
    # the limits are the ends of our own tables
    return Grid(arcs, related, constrained, max(slews), loads, pairs)


def pulse_index(kit_tree, cell):
    try:
        return pulse_width.kit_index(kit_tree, cell)
    except pulse_width.PulseWidthError as error:
        raise FlowError(str(error)) from None


def constraint_report(result):
    """Per constraint table: its final grid, the start call's step and proofs, the refinement and the off-grid check."""
    return {table.name: report_entry(table) for table in result.tables.values()}


def start_worker(slots, models):
    use_slots(slots)
    use_models(models)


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
    reset_usage()
    wall = time.time()
    try:
        if kind == "arc":
            arc = cell.arcs[index]
            slews, loads = grid.arcs[index]
            result = arc_module.characterise_arc(
                cell, arc, corner, thresholds, netlist, ports, slews, loads, folder / f"arc{index}")
            errors = [f"{arc.label} at slew {slew:.4g} s, load {load:.4g} F: {message}"
                      for (slew, load), message in result.errors]
        elif kind == "capacitance":
            slews, loads = grid.arcs[0]
            middle = {output: loads[len(loads) // 2] for output in cell.outputs}
            slew = slews[len(slews) // 2]
            result, failed = measure_capacitance(cell, corner, thresholds, netlist, ports, middle, slew,
                                                 folder / "capacitance")
            errors = [f"capacitance of {pin}: {message}" for pin, message in failed.items()]
        elif kind == "constraints":
            from vilscale.char.constraint_grid import characterise_refined
            loads = grid.arcs[0][1]
            constraint = cell.constraints[index]
            related, constrained = grid.constraints[index]
            name = "constraints" if index == 0 else f"constraints{index}"
            result = characterise_refined(cell, corner, thresholds, netlist, related, constrained,
                                          folder / name, load=loads[len(loads) // 2], kinds=constraint.kinds,
                                          pin=constraint.pin, criterion=context["criterion"],
                                          fraction=context["fraction"], progress=lambda line: print(line, flush=True))
            errors = list(result.errors)
        elif kind == "committed":
            from vilscale.char.committed import check_subset
            from vilscale.char.constraint_grid import table_simulation
            loads = grid.arcs[0][1]
            tables = context["committed"]
            simulate = table_simulation(cell, corner, thresholds, netlist, folder / "committed",
                                        loads[len(loads) // 2], criterion=context["criterion"],
                                        fraction=context["fraction"])
            records, errors = check_subset(cell, tables, simulate)
            result = CommittedCheck(tables, records, errors)
        elif kind == "pulse_width":
            loads = grid.arcs[0][1]
            from vilscale.char.pulse_grid import characterise_refined_pulse_width
            result = characterise_refined_pulse_width(cell, corner, thresholds, netlist, context["pulse_index"],
                                                      folder / "pulse_width", load=loads[len(loads) // 2],
                                                      progress=lambda line: print(line, flush=True))
            errors = [f"pulse width {kind_name} at {where}: {message}" for kind_name, where, message in result.errors]
        else:
            raise FlowError(f"unknown job {kind}")
    except Exception as error:
        result, errors = None, [f"{kind}: {type(error).__name__}: {error}"]
    return kind, cell_name, index, result, errors, {
        "cpu_s": USAGE["cpu_s"], "wall_s": time.time() - wall, "peak_mb": USAGE["peak_mb"], "runs": USAGE["runs"]}


@dataclass
class Setup:
    library: str
    corner: Corner
    header: KitHeader
    thresholds: Thresholds
    kit_path: Path
    kit_tree: object
    cells: list
    criterion: str = "pass_fail"
    fraction: float | None = None


def prepare(cells, corner_name):
    """The setup of cells that all belong to one kit library."""
    setups = prepare_all(cells, corner_name)
    if len(setups) != 1:
        raise FlowError(f"one library at a time: {', '.join(setup.library for setup in setups)}")
    return setups[0]


def prepare_all(cells, corner_name):
    """One setup a kit library, in the order the libraries first appear among the cells."""
    corner = Corner.parse(corner_name)
    by_library = {}
    for name in cells:
        by_library.setdefault(kit.library_of(name), []).append(name)
    setups = []
    for library, names in by_library.items():
        kit_path = kit.kit_liberty(library, corner.name)
        header = KitHeader.read(kit_path)
        setups.append(Setup(library, corner, header, Thresholds.from_header(header), kit_path,
                            parse_file(kit_path, cells=set(names)), [describe(name) for name in names]))
    return setups


def usable_cores():
    """The cores this process may run on, as nproc counts them, which is the default --jobs."""
    return len(os.sched_getaffinity(0))


def models_command(folder, sections, netlists):
    """The `vilscale models` command that writes the copy into folder again with the given sections."""
    options = " ".join(f"--section {section}" for section in sections)
    return f"vilscale models {options} --out {folder} {' '.join(str(path) for path in netlists)}"


def characterise(cells, corner_name, run, out, jobs=None, build="build", criterion="push_out", fraction=0.10,
                 constraints=None, constraints_out=None):
    """Characterise the cells with at most `jobs` ngspice processes at once (default: one a core we may use).

    Cells of several kit libraries share one pool, and each library is written
    on its own with its kit's header conventions; the result is a list of
    (path, report), one a library. Every input is checked before the first
    ngspice run, and when every job fails nothing is written. constraints
    names a committed constraint file whose tables replace the constraint
    jobs, and constraints_out a file to keep the refined tables in.
    """
    jobs = jobs or usable_cores()
    if jobs < 1:
        raise FlowError(f"--jobs must be at least 1, not {jobs}")
    if criterion not in ("push_out", "pass_fail"):
        raise FlowError(f"--criterion must be push_out or pass_fail, not {criterion!r}")
    if not 0 < fraction < 1:
        raise FlowError(f"--pushout-fraction must lie above 0 and below 1, not {fraction!r}")
    if constraints is not None and constraints_out is not None:
        raise FlowError("--constraints and --constraints-out can't be given together")
    committed = read_committed(constraints) if constraints is not None else None
    setups = prepare_all(cells, corner_name)
    for setup in setups:
        setup.criterion, setup.fraction = criterion, fraction
    check_folder(out)
    made_at = None
    if constraints_out is not None:
        if Path(constraints_out).is_dir():
            raise FlowError(f"{constraints_out}: is a folder, not a file")
        check_folder(Path(constraints_out).parent)
        made_at = commit(ROOT, "vilscale", "decks")
    folder = Path(build) / "runs" / run
    models = (Path(build) / "models" / COPY_NAME).resolve()
    if not models.is_file():
        raise FlowError(f"no model copy at {models}; write it with `vilscale models`")
    netlists = [Path(build) / "extracted" / f"{cell.name}.spice" for setup in setups for cell in setup.cells]
    for netlist in netlists:
        if not netlist.is_file():
            name = netlist.name.removesuffix(".spice")
            raise FlowError(f"{name}: no extracted netlist at {netlist}; run `vilscale netlist {name}` first")

    # the model copy must hold the corner's process section, or every deck fails in ngspice
    sections = copy_sections(models)
    section = setups[0].corner.section
    if section not in sections:
        held = ", ".join(sections) or "none"
        raise FlowError(f"{models}: corner {corner_name} needs section {section}, which the model copy lacks "
                        f"(it holds {held}); write it again with "
                        f"`{models_command(Path(build) / 'models', [*sections, section], netlists)}`")

    hashes = {"models": str(models), "models_sha256": content_hash(models), "netlists_sha256": {}}
    work = []
    for setup, cell in ((setup, cell) for setup in setups for cell in setup.cells):
        netlist = Path(build) / "extracted" / f"{cell.name}.spice"
        check_ports(cell, netlist)
        check_netlist(netlist, models)
        hashes["netlists_sha256"][cell.name] = content_hash(netlist)
        context = {
            "corner": setup.corner, "thresholds": setup.thresholds,
            "grid": kit_grid(setup.kit_tree, cell),
            "netlist": str(netlist.resolve()), "folder": str((folder / cell.name).resolve()),
            "criterion": criterion, "fraction": fraction,
        }
        if cell.constraints and committed is not None:
            work.append(("committed", cell.name, 0, dict(context, committed=committed.cells.get(cell.name))))
        else:
            work += [("constraints", cell.name, index, context) for index in range(len(cell.constraints))]
        if cell.flop:
            work.append(("pulse_width", cell.name, 0, dict(context, pulse_index=pulse_index(setup.kit_tree, cell))))
        work += [("arc", cell.name, index, context) for index in range(len(cell.arcs))]
        work.append(("capacitance", cell.name, 0, context))
    flops = [cell for setup in setups for cell in setup.cells if cell.constraints]
    if committed is not None:
        check_inputs(committed, corner_name, criterion, fraction if criterion == "push_out" else None,
                     hashes["models_sha256"],
                     hashes["netlists_sha256"], flops)

    # the long jobs first, so the short ones fill the slots at the end
    work.sort(key=lambda job: ("constraints", "committed", "pulse_width", "arc", "capacitance").index(job[0]))
    print(f"{len(work)} jobs at {corner_name}, --jobs {jobs} on a CPU affinity of {usable_cores()}", flush=True)
    outcomes = {}
    slots = multiprocessing.BoundedSemaphore(jobs)
    workers = min(jobs, len(work))
    with ProcessPoolExecutor(max_workers=workers, initializer=start_worker, initargs=(slots, models)) as pool:
        inputs = {cell.name: len(cell.inputs) for setup in setups for cell in setup.cells}
        futures = [pool.submit(run_job, job) for job in work]
        for number, future in enumerate(as_completed(futures), start=1):
            outcome = future.result()
            kind, name, index, result, errors, cost = outcome
            outcomes[(kind, name, index)] = (result, errors, cost)
            print(progress_line(outcome, inputs[name], number, len(work)), flush=True)

    if all(outcomes[key][1] for key in (job[:3] for job in work)):
        kind, name, index = work[0][:3]
        raise FlowError(f"every one of the {len(work)} jobs failed, so no library was written; "
                        f"the first, {name} {kind}{index}: {outcomes[(kind, name, index)][1][0]}")

    results = []
    for setup in setups:
        names = {cell.name for cell in setup.cells}
        own = {key: value for key, value in outcomes.items() if key[1] in names}
        own_hashes = dict(hashes, netlists_sha256={name: digest for name, digest in hashes["netlists_sha256"].items()
                                                   if name in names})
        results.append(assemble(setup, own, run, out, own_hashes, jobs, committed))

    if constraints_out is not None:
        refined = {}
        for cell in flops:
            tables = {}
            for index in range(len(cell.constraints)):
                result, errors, _ = outcomes[("constraints", cell.name, index)]
                if errors or result is None:
                    raise FlowError(f"{constraints_out}: not written, because the constraint tables of {cell.name} "
                                    f"have errors: {errors[0] if errors else 'no result'}")
                tables.update(result.tables)
            refined[cell.name] = RefinedResult(cell.name, corner_name, tables)
        write_text(constraints_out, committed_text(run, made_at, corner_name, criterion,
                                                   fraction if criterion == "push_out" else None,
                                                   hashes["models_sha256"], refined, hashes["netlists_sha256"]))
        print(f"wrote {constraints_out}")
    return results


def assemble(setup, outcomes, run, out, hashes=None, jobs=None, committed=None):
    """Write the library of every cell whose jobs all ended without error, and the run's report.

    The report records the cores this process may run on, which the run report quotes.
    """
    library_name = f"vilscale_{setup.library}__{setup.corner.name}"
    writer = Writer(library_name, setup.corner, setup.header.units, setup.kit_tree, setup.kit_path.name, run,
                    setup.criterion, setup.fraction if setup.criterion == "push_out" else None)
    lef = kit.kit_lef(setup.library)
    left_out = {}
    report = {"run": run, "library": library_name, "corner": setup.corner.name, "constraint_criterion": setup.criterion,
              **({"pushout_fraction": setup.fraction} if setup.criterion == "push_out" else {}), **(hashes or {}),
              "cores": usable_cores(), "jobs_at_once": jobs or usable_cores(), "cells": {}, "left_out_arcs": [],
              "gate_misses": []}
    for cell in setup.cells:
        entry = {"cpu_s": 0.0, "peak_mb": 0.0, "ngspice_runs": 0, "jobs": {}, "errors": []}
        report["cells"][cell.name] = entry
        expected = [("arc", cell.name, index) for index in range(len(cell.arcs))] + [("capacitance", cell.name, 0)]
        if cell.constraints and committed is not None:
            expected.append(("committed", cell.name, 0))
        else:
            expected += [("constraints", cell.name, index) for index in range(len(cell.constraints))]
        if cell.flop:
            expected.append(("pulse_width", cell.name, 0))
        for key in expected:
            if key not in outcomes:
                entry["errors"].append(f"{key[0]}: the job never ran")
                continue
            _, job_errors, job_cost = outcomes[key]
            entry["errors"] += job_errors
            entry["cpu_s"] += job_cost["cpu_s"]
            entry["peak_mb"] = round(max(entry["peak_mb"], job_cost["peak_mb"]), 1)
            entry["ngspice_runs"] += job_cost["runs"]
            entry["jobs"][f"{key[0]}{key[2]}"] = {
                "cpu_s": round(job_cost["cpu_s"], 1), "wall_s": round(job_cost["wall_s"], 1),
                "peak_mb": round(job_cost["peak_mb"], 1), "runs": job_cost["runs"]}
        # the total is rounded once, so it stays within rounding of the sum of the rounded job figures
        entry["cpu_s"] = round(entry["cpu_s"], 1)
        report["gate_misses"] += gate_misses(cell, outcomes)
        if entry["errors"]:
            left_out[cell.name] = entry["errors"]
            continue

        grid = kit_grid(setup.kit_tree, cell)
        arc_results = [(arc, outcomes[("arc", cell.name, index)][0]) for index, arc in enumerate(cell.arcs)]
        capacitance = outcomes[("capacitance", cell.name, 0)][0]
        constraints = {}
        if cell.constraints and committed is not None:
            check = outcomes[("committed", cell.name, 0)][0]
            constraints = liberty_tables(check.tables)
            # a table that missed its bound in the committed run takes its whole timing group out
            missed = committed.missed.get(cell.name, {})
            for (pin, related, kind, edge), reason in missed.items():
                constraints.pop((pin, related, kind), None)
                report["left_out_arcs"].append({"key": f"vilscale:arc:{cell.name}/{kind}",
                                                "reason": f"{pin}/{kind}/{edge} in run {committed.run}: {reason}"})
            entry["committed_constraints"] = {
                "file": committed.path, "run": committed.run, "commit": committed.commit, "job": "committed0",
                "sizes": {table.name: [len(table.index_1), len(table.index_2)] for table in check.tables.values()},
                "missed": {table_name(key): reason for key, reason in missed.items()},
                "subset": check.records}
        elif cell.constraints:
            entry["constraint_tables"] = {}
            for index in range(len(cell.constraints)):
                constraint_result = outcomes[("constraints", cell.name, index)][0]
                constraints.update(liberty_tables(constraint_result.tables))
                entry["constraint_tables"].update({name: dict(table, job=f"constraints{index}")
                                                   for name, table in constraint_report(constraint_result).items()})
        entry["tables"] = {}
        kept = []
        for index, (arc, result) in enumerate(arc_results):
            entry["tables"][arc.label] = dict(arc_module.report_entry(result), job=f"arc{index}")
            reason = arc_module.miss_reason(result)
            if reason is None:
                kept.append((arc, result))
            else:
                report["left_out_arcs"].append(
                    {"key": f"vilscale:arc:{cell.name}/{arc.key}", "reason": reason})
        arc_results = kept
        cell_group = writer.add_cell(cell, kit.lef_area(lef, cell.name), capacitance, arc_results, constraints,
                                     grid.max_transition, grid.max_capacitance)
        if cell.flop:
            pulse_result = outcomes[("pulse_width", cell.name, 0)][0]
            writer.add_min_pulse_width(cell_group, pulse_width.tables(pulse_result))
            entry["pulse_width_tables"] = {kind: dict(table, job="pulse_width0")
                                           for kind, table in pulse_width.report(pulse_result).items()}

    out = Path(out)
    path = out / f"{library_name}.lib"
    report["left_out"] = left_out
    text = json.dumps(report, indent=2, default=numpy_list) + "\n"
    write_files([(path, lambda partial: write_file(writer.library, partial)),
                 (out / f"{library_name}.report.json", lambda partial: Path(partial).write_text(text))])
    for name, errors in left_out.items():
        print(f"LEFT OUT {name}: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    return path, report


def gate_misses(cell, outcomes):
    """Accuracy-gate misses of a cell's constraint and pulse-width jobs, as {key, reason}.

    These fail the run whatever is pending.
    """
    found = []
    keys = [("committed", cell.name, 0)] + [("constraints", cell.name, index) for index in range(len(cell.constraints))]
    keys.append(("pulse_width", cell.name, 0))
    for key in keys:
        if key not in outcomes:
            continue
        result = outcomes[key][0]
        if isinstance(result, CommittedCheck):
            found += [{"key": f"vilscale:gate:{cell.name}/committed", "reason": miss} for miss in result.misses]
        else:
            found += list(getattr(result, "gate_misses", []))
    return found


def unlisted(left_out, rows):
    """The left-out items ({key, reason}) whose key has no row on the pending list."""
    keys = {row.key for row in rows}
    return [item for item in left_out if item["key"] not in keys]


def numpy_list(value):
    return value.tolist() if hasattr(value, "tolist") else value
