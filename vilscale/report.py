"""Short run reports (runs/RUN.md) from what a flow run left in build/, and the char stage's progress lines.

Every field of a report JSON is read through `Fields`, which knows the file and the path of the mapping it
holds. A missing field or one of the wrong type stops the report with a ReportError that names both, and
every total the report prints is checked against the figures it is made of.
"""

import json
import math
import os

from vilscale.char.arcs import ABSOLUTE_TOLERANCE, MISS_SHARE, RELATIVE_TOLERANCE, Interval, describe_interval
from vilscale.char.committed import CORNER_BOUND
from vilscale.char.constraint_grid import BOUND, HALF_BOUND, MAX_ROUNDS, OFF_GRID_BOUND
from vilscale.char.constraints import GAP_DELAYS, HISTORY_SHIFT, PROOF_SHIFT, STATES, VERDICT_NAMES
from vilscale.char.pulse_grid import BOUND as PULSE_BOUND
from vilscale.char.pulse_grid import HALF_BOUND as PULSE_HALF_BOUND
from vilscale.char.pulse_grid import MAX_ROUNDS as PULSE_MAX_ROUNDS
from vilscale.char.pulse_grid import OFF_GRID_BOUND as PULSE_OFF_GRID_BOUND
from vilscale.char.pulse_grid import SLEW_RESOLUTION as PULSE_SLEW_RESOLUTION
from vilscale.char.pulse_width import PROOF_SHIFT as PULSE_PROOF_SHIFT
from vilscale.files import FileError, read_text, write_text

# every CPU figure of the report JSON is rounded to 0.1 s, so each is off by at most this much
ROUNDING = 0.05

# capacitance is measured on the rising and the falling edge of every input
EDGES = 2


class ReportError(Exception):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_count(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


KINDS = {
    "number": (is_number, "a number"),
    "count": (is_count, "a count"),
    "text": (lambda value: isinstance(value, str) and value != "", "text"),
    "list": (lambda value: isinstance(value, list), "a list"),
    "mapping": (lambda value: isinstance(value, dict), "a mapping"),
    "share": (lambda value: value is None or is_number(value), "a number or null"),
    "span": (lambda value: value is None or (isinstance(value, list) and len(value) == 2
                                             and all(is_number(item) for item in value)),
             "a pair of numbers or null"),
    "size": (lambda value: isinstance(value, list) and len(value) == 2
             and all(is_count(item) and item > 0 for item in value), "a pair of positive counts"),
    "hash": (lambda value: isinstance(value, str) and len(value) >= 16
             and all(character in "0123456789abcdef" for character in value), "a hex content hash"),
    "axis": (lambda value: value in ("slew", "load"), "slew or load"),
    "verdict": (lambda value: is_number(value) and value in VERDICT_NAMES, "a verdict"),
    "flag": (lambda value: isinstance(value, bool), "true or false"),
}


class Fields:
    """One mapping of a JSON file, with the file and the path that a missing or garbled field is named by."""

    def __init__(self, data, source, path=()):
        self.source = source
        self.path = path
        if not isinstance(data, dict):
            raise ReportError(f"{source}: {self.name() or 'the file'} is not a mapping")
        self.data = data

    def name(self, *keys):
        return "/".join(str(key) for key in self.path + keys)

    def fail(self, key, message):
        return ReportError(f"{self.source}: field {self.name(key)} {message}")

    def get(self, key, kind):
        if key not in self.data:
            raise ReportError(f"{self.source}: no field {self.name(key)}")
        value = self.data[key]
        test, description = KINDS[kind]
        if not test(value):
            raise self.fail(key, f"is {value!r}, not {description}")
        return value

    def has(self, key):
        return key in self.data

    def part(self, key):
        return Fields(self.get(key, "mapping"), self.source, self.path + (key,))

    def parts(self, key):
        """The mappings of a list field, each named by its position."""
        items = self.get(key, "list")
        return [Fields(item, self.source, self.path + (key, number)) for number, item in enumerate(items)]

    def keys(self):
        return list(self.data)


def read_report_text(path):
    try:
        return read_text(path)
    except FileError as error:
        raise ReportError(str(error)) from None


def read_json(path):
    text = read_report_text(path)
    try:
        return Fields(json.loads(text), str(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None


def read_stages(path):
    """Stage lines of stages.tsv as (name, seconds, exit), the CI's `total` line among them."""
    stages = []
    lines = {}
    for number, line in enumerate(read_report_text(path).splitlines(), start=1):
        parts = line.split("\t")
        if len(parts) != 3 or not parts[1].isdigit() or not parts[2].lstrip("-").isdigit():
            raise ReportError(f"{path}:{number}: not a stage line: {line!r}")
        name, seconds, status = parts[0], int(parts[1]), int(parts[2])
        if name == "total" and name in lines:
            raise ReportError(f"{path}:{number}: a second total line")
        if name in lines:
            raise ReportError(f"{path}:{number}: a second stage {name}, after the one on line {lines[name]}; "
                              "the list holds one make run")
        lines[name] = number
        if name == "total" and status != 0:
            raise ReportError(f"{path}:{number}: the total line must end with exit 0, not {status}")
        stages.append((name, seconds, status))
    if not any(name != "total" for name, _, _ in stages):
        raise ReportError(f"{path}: no stage lines")
    return stages


def share(value):
    """Three decimals rounded up, so a share just past 1 or 2 never prints as 1 or 2."""
    return f"{math.ceil(value * 1000 - 1e-9) / 1000:.3f}"


def span(values):
    if values is None:
        return "none"
    low, high = values
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def seconds(value):
    return f"{value:.1f}"


# progress lines of the char stage

def job_name(kind, index):
    return f"arc{index}" if kind == "arc" else kind


def job_points(kind, result, inputs):
    """Points a job finished and the points it was to run, from its result (None when the job raised)."""
    if kind == "arc":
        # points with a full run or a trial run, each counted once
        finished = len(set(result.points) | set(result.trials)) if result is not None else 0
        failed = len({point for point, _ in result.errors}) if result is not None else 0
        return finished, finished + failed
    if kind == "capacitance":
        return (EDGES * len(result) if result is not None else 0), EDGES * inputs
    if kind == "constraints":
        if result is None:
            return 0, 0
        tables = list(result.tables.values())
        return (sum(sum((x, y) in table.values for x in table.index_1 for y in table.index_2) for table in tables),
                sum(len(table.index_1) * len(table.index_2) for table in tables))
    if kind == "committed":
        if result is None:
            return 0, 0
        return sum("simulated_ps" in record for record in result.records), len(result.records)
    if kind == "pulse_width":
        if result is None:
            return 0, 0
        tables = list(result.tables.values())
        return sum(int((table == table).sum()) for table in tables), sum(table.size for table in tables)
    raise ReportError(f"no points for a job of kind {kind!r}")


def progress_line(outcome, inputs, number, jobs):
    """The line printed as a job ends: its points, its ngspice CPU and how far the run has come."""
    kind, cell, index, result, errors, cost = outcome
    finished, planned = job_points(kind, result, inputs)
    state = f"error, {finished} points finished" if errors else f"done, {finished} of {planned} points"
    return (f"{cell} {job_name(kind, index)}: {state}, {cost['cpu_s']:.1f} s CPU, {cost['runs']} ngspice runs; "
            f"job {number} of {jobs}")


# stages

def stage_lines(stages):
    rows = [stage for stage in stages if stage[0] != "total"]
    totals = [seconds for name, seconds, _ in stages if name == "total"]
    added = sum(seconds for _, seconds, _ in rows)
    lines = ["| stage | wall time (s) | exit |", "|---|---|---|"]
    lines += [f"| {name} | {seconds} | {status} |" for name, seconds, status in rows]
    lines.append(f"| sum of stages | {added} | |")
    if not totals:
        return lines + ["", "No CI total was recorded in stages.tsv.", ""]
    total = totals[0]
    lines += [f"| CI total | {total} | 0 |", ""]
    if total == added:
        lines.append("The CI total equals the sum of the stages.")
    else:
        relation = "more" if total > added else "less"
        lines.append(f"The CI total is {abs(total - added)} s {relation} than the sum of the stages.")
    return lines + [""]


# arcs

def step_columns(table):
    """The step divisor and the proof figure of one arc, from its report entry."""
    divisor = table.get("step_divisor", "count")
    proof = table.part("step_proof")
    divisors = proof.get("divisors", "size")
    coarse, fine = divisors
    figure = f"{100 * proof.get('difference', 'number'):.2g}% ({proof.get('table', 'text')}, {coarse} against {fine})"
    if coarse != divisor:
        raise table.fail("step_divisor", f"{divisor} does not match its proof ({coarse} against {fine})")
    return str(divisor), figure


def arc_rows(cell, entry):
    """Rows of the arc table, the intervals left open and the arc of each job, for a cell in the library."""
    jobs = entry.part("jobs")
    tables = entry.part("tables")
    rows, opened, arcs = [], [], {}
    for arc in tables.keys():
        table = tables.part(arc)
        size = table.get("size", "size")
        rounds = table.part("rounds")
        divisor, proof = step_columns(table)
        job = table.get("job", "text")
        arcs[job] = arc
        rows.append(
            f"| {cell} | {arc} | {size[0]} x {size[1]} | "
            f"{rounds.get('slew', 'count')}, {rounds.get('load', 'count')} | "
            f"{share(table.get('worst_midpoint_share_of_bound', 'number'))} | {divisor} | {proof} | "
            f"{table.get('full_points', 'count')}, {table.get('trial_points', 'count')} "
            f"({table.get('trial_failures', 'count')} run again in full) | "
            f"{table.get('intervals_decided_by_trial', 'count')} of "
            f"{table.get('intervals_decided_by_trial', 'count') + table.get('intervals_decided_by_full_runs', 'count')} | "
            f"{seconds(jobs.part(job).get('cpu_s', 'number'))} |")
        for item in table.parts("open_intervals"):
            interval = Interval(item.get("axis", "axis"), item.get("low", "number"), item.get("high", "number"),
                                item.get("share", "share"))
            figure = "untested" if interval.share is None else f"{share(interval.share)} times the bound"
            opened.append(f"- {cell} {arc}, {describe_interval(interval)}: {figure}")
    return rows, opened, arcs


# constraints

def verdicts(pair):
    text = f"{VERDICT_NAMES[pair.get('passing', 'verdict')]}, {VERDICT_NAMES[pair.get('failing', 'verdict')]}"
    if pair.has("held"):
        text += f" and Q held {verdicts(pair.part('held'))}"
    return text


def state_row(cell, name, proof):
    """A hold table's two prior states at its state point, with the criterion each was judged by."""
    state = proof.part("state")
    values = []
    for prior in STATES:
        part = state.part(prior)
        values.append(f"{part.get('value_ps', 'number'):.3f} | {part.get('criterion', 'text')}")
    both = state.get("both_ways", "flag")
    return f"| {cell} | {name} | {state.get('point', 'text')} | {' | '.join(values)} | {'yes' if both else 'no'} |"


def ps(value):
    return "none" if value is None else f"{value:.3f}"


def refinement_rows(cell, name, table):
    """A table's refinement row, its open intervals, and the CPU of each of its calls."""
    refinement = table.part("refinement")
    size = table.get("size", "size")
    start = refinement.get("start_size", "size")
    rounds = refinement.part("rounds")
    for axis, count in zip(("index_1", "index_2"), size):
        if len(refinement.get(axis, "list")) != count:
            raise refinement.fail(axis, f"does not hold the {count} values of the table's size")
    calls = refinement.parts("calls")
    if not calls:
        raise refinement.fail("calls", "is empty")
    cpu = [call.get("cpu_s", "number") for call in calls]
    if not within_rounding(cpu, table.get("cpu_s", "number")):
        raise table.fail("cpu_s", f"is {table.get('cpu_s', 'number')} s, but its calls add up to {sum(cpu):.1f} s")
    divisors = [call.get("divisor", "count") for call in calls]
    off = refinement.part("off_grid")
    point = off.get("point", "span")
    if off.has("error"):
        off_grid = f"not bisected: {off.get('error', 'text')} | | |"
    else:
        off_grid = (f"{ps(off.get('direct_ps', 'number'))} | {ps(off.get('interpolated_ps', 'number'))} | "
                    f"{ps(off.get('deviation_ps', 'number'))} {'pass' if off.get('passed', 'flag') else 'miss'} |")
    row = (f"| {cell} | {name} | {start[0]} x {start[1]} | {size[0]} x {size[1]} | "
           f"{rounds.get('related', 'count')}, {rounds.get('constrained', 'count')} | "
           f"{ps(refinement.get('worst_midpoint_ps', 'number'))} | {len(calls)} | {min(divisors)} to {max(divisors)} | "
           f"{point[0] * 1e9:.4g}, {point[1] * 1e9:.4g} | {off_grid}")
    opened = []
    for item in refinement.parts("open_intervals"):
        deviation = item.get("deviation_ps", "share")
        figure = "untested" if deviation is None else f"{deviation:.3f} ps"
        opened.append(f"- {cell} {name}, {item.get('axis', 'text')} slew {item.get('low', 'number') * 1e9:.4g} to "
                      f"{item.get('high', 'number') * 1e9:.4g} ns: {figure}")
    return row, opened, cpu


def committed_rows(cell, entry):
    """One row per subset point of a cell whose constraint tables came from a committed file."""
    committed = entry.part("committed_constraints")
    sizes = committed.part("sizes")
    source = f"{committed.get('file', 'text')}, run {committed.get('run', 'text')} ({committed.get('commit', 'text')})"
    rows = []
    for record in committed.parts("subset"):
        table = record.get("table", "text")
        size = sizes.get(table, "size")
        point = record.get("point", "span")
        if record.has("error"):
            simulated, verdict = "none", f"miss: {record.get('error', 'text')}"
        else:
            simulated = f"{record.get('simulated_ps', 'number'):.3f}"
            verdict = (f"{record.get('difference_ps', 'number'):+.3f} ps, "
                       f"{'pass' if record.get('passed', 'flag') else 'miss'}")
        rows.append(f"| {cell} | {table} | {size[0]} x {size[1]} | {source} | {record.get('check', 'text')} "
                    f"({point[0] * 1e9:.4g}, {point[1] * 1e9:.4g}) ns | {record.get('committed_ps', 'number'):.3f} | "
                    f"{simulated} | {record.get('bound_ps', 'number'):g} | {verdict} |")
    return rows


def constraint_rows(cell, entry):
    """Rows per constraint table (step and proofs, refinement), per hold state proof, the open intervals,
    and the CPU of every call by job."""
    tables = entry.part("constraint_tables")
    rows, states, refined, opened, by_job = [], [], [], [], {}
    for name in tables.keys():
        table = tables.part(name)
        size = table.get("size", "size")
        proof = table.part("proof")
        attempts = ", ".join(f"{attempt.get('divisor', 'count')}: {verdicts(attempt)}"
                             for attempt in proof.parts("step_attempts"))
        history = verdicts(proof.part("history")) if proof.has("history") else "not run"
        grid = table.get("bisection_steps", "list")
        if len(grid) != size[0] or any(not isinstance(row, list) or len(row) != size[1] for row in grid):
            raise table.fail("bisection_steps", f"is not {size[0]} x {size[1]} like the table")
        steps = [value for row in grid for value in row]
        if not all(is_count(value) for value in steps):
            raise table.fail("bisection_steps", "holds a value that is not a count")
        cpu = table.get("cpu_s", "number")
        row, open_lines, calls = refinement_rows(cell, name, table)
        refined.append(row)
        opened += open_lines
        by_job.setdefault(table.get("job", "text"), []).extend(calls)
        rows.append(
            f"| {cell} | {name} | {size[0]} x {size[1]} | {span(table.get('step_ps', 'span'))} | "
            f"{table.get('divisor', 'count')} | {proof.get('step_point', 'text')} ({attempts or 'not run'}) | "
            f"{proof.get('history_point', 'text')} ({history}) | {span(table.get('clock_to_q_ps', 'span'))} | "
            f"{span(table.get('gap_ps', 'span'))} | {span(table.get('window_ps', 'span'))} | "
            f"{min(steps)} to {max(steps)} | {table.get('transients', 'count')} | {seconds(cpu)} |")
        if name.split("/")[1:2] == ["hold_rising"]:
            states.append(state_row(cell, name, proof))
    return rows, states, refined, opened, by_job


# minimum pulse width

def proof_text(proof):
    """The points that carried a kind's step proof at its final divisor, with their verdicts."""
    attempts = proof.parts("attempts")
    if not attempts:
        raise proof.fail("attempts", "is empty")
    proven = attempts[-1].parts("proven")
    texts = []
    for item in proven:
        failing = item.get("failing", "verdict")
        text = f"{item.get('point', 'text')}: {VERDICT_NAMES[item.get('passing', 'verdict')]}"
        texts.append(text + ("" if item.get("ramp_limited", "flag") else f", {VERDICT_NAMES[failing]}"))
    return "; ".join(texts) or "no point"


def optional_part(fields, key):
    """The mapping of a field that must be present and may be null."""
    if fields.has(key) and fields.data[key] is None:
        return None
    return fields.part(key)


def pulse_refinement_row(cell, kind, table):
    """A kind's refinement and the off-grid check of the table it fills."""
    refinement = table.part("refinement")
    crossover = "none"
    bracket = optional_part(refinement, "crossover_ps")
    if bracket is not None:
        crossover = (f"{bracket.get('low', 'number'):g} to {bracket.get('high', 'number'):g} "
                     f"({bracket.get('halvings', 'count')} halvings)")
    worst = "none tested"
    midpoint = optional_part(refinement, "worst_midpoint")
    if midpoint is not None:
        worst = (f"{midpoint.get('deviation_ps', 'number'):.3f} at {midpoint.get('low_ps', 'number'):g} to "
                 f"{midpoint.get('high_ps', 'number'):g}")

    check = table.part("off_grid")
    if check.get("point", "share") is None:
        off_grid = f"not needed, {check.get('skipped', 'text')} | | | "
    else:
        direct, interpolated, deviation = (check.get(name, "number")
                                           for name in ("direct_ps", "interpolated_ps", "deviation_ps"))
        verdict = "pass" if check.get("passed", "flag") else "miss"
        off_grid = (f"{check.get('point', 'number') * 1e12:.3f} | {direct:.3f} | {interpolated:.3f} | "
                    f"{deviation:.3f} ({verdict})")
    return (f"| {cell} | {kind} | {len(refinement.get('start_ps', 'list'))} | {refinement.get('size', 'count')} | "
            f"{crossover} | {refinement.get('rounds', 'count')} | {worst} | {check.get('table', 'text')} | "
            f"{off_grid} |")


def pulse_rows(cell, entry):
    """One row per pulse-width point, one per kind and one per kind's refinement, and the kinds' CPU by job."""
    tables = entry.part("pulse_width_tables")
    points, kinds, refined, by_job = [], [], [], {}
    for kind in tables.keys():
        table = tables.part(kind)
        slews = table.get("slews_ps", "list")
        columns = {name: table.get(name, "list") for name in ("widths_ps", "ramp_limited", "step_ps",
                                                              "bisection_steps")}
        for name, values in columns.items():
            if len(values) != len(slews):
                raise table.fail(name, f"has {len(values)} entries for {len(slews)} slews")
        for row, slew in enumerate(slews):
            width, limited = columns["widths_ps"][row], columns["ramp_limited"][row]
            if not is_number(slew) or not is_number(width) or not isinstance(limited, bool):
                raise table.fail("widths_ps", f"row {row} is not a slew, a width and a ramp limited flag")
            points.append(f"| {cell} | {kind} | {table.get('pin', 'text')} | {table.get('table', 'text')} | "
                          f"{slew:g} | {width:.3f} | {'ramp_limited' if limited else 'no'} | "
                          f"{columns['step_ps'][row]} | {columns['bisection_steps'][row]} |")
        proof = table.part("proof")
        cpu = table.get("cpu_s", "number")
        by_job.setdefault(table.get("job", "text"), []).append(cpu)
        kinds.append(f"| {cell} | {kind} | {table.get('rule', 'text')} | {table.get('divisor', 'count')} | "
                     f"{proof_text(proof)} | {table.get('transients', 'count')} | {seconds(cpu)} |")
        refined.append(pulse_refinement_row(cell, kind, table))
    return points, kinds, refined, by_job


# cost of each job

def within_rounding(parts, total):
    return abs(sum(parts) - total) <= ROUNDING * (len(parts) + 1) + 1e-9


def cost_lines(cell, entry, arcs, constraint_cpu):
    """Rows of the job table and the sentence that a cell's jobs add up to its totals."""
    jobs = entry.part("jobs")
    rows, cpu, runs, peaks = [], [], [], []
    for name in jobs.keys():
        job = jobs.part(name)
        cpu.append(job.get("cpu_s", "number"))
        runs.append(job.get("runs", "count"))
        peaks.append(job.get("peak_mb", "number"))
        label = f"{name} ({arcs[name]})" if name in arcs else name
        rows.append(f"| {cell} | {label} | {seconds(cpu[-1])} | {seconds(job.get('wall_s', 'number'))} | "
                    f"{peaks[-1]:.1f} | {runs[-1]} |")

    total = entry.get("cpu_s", "number")
    if not within_rounding(cpu, total):
        raise entry.fail("cpu_s", f"is {total} s, but the CPU of its jobs adds up to {sum(cpu):.1f} s")
    if sum(runs) != entry.get("ngspice_runs", "count"):
        raise entry.fail("ngspice_runs", f"is {entry.get('ngspice_runs', 'count')}, "
                                         f"but the runs of its jobs add up to {sum(runs)}")
    if max(peaks, default=0.0) != entry.get("peak_mb", "number"):
        raise entry.fail("peak_mb", f"is {entry.get('peak_mb', 'number')} MB, "
                                    f"but the largest of its jobs is {max(peaks, default=0.0)} MB")

    added = " + ".join(seconds(value) for value in cpu) or "no jobs"
    sentence = f"- {cell}: {added} = {seconds(sum(cpu))} s, against the cell's total of {seconds(total)} s."
    for name, calls in constraint_cpu.items():
        pulse = name.startswith("pulse_width")
        job_cpu = jobs.part(name).get("cpu_s", "number")
        if not within_rounding(calls, job_cpu):
            raise jobs.part(name).fail("cpu_s", f"is {job_cpu} s, but its "
                                                f"{'pulse-width kinds' if pulse else 'constraint tables'} add up to "
                                                f"{sum(calls):.1f} s")
        sentence += (f" Its {len(calls)} {'pulse-width kinds' if pulse else 'constraint runs'} add up to "
                     f"{seconds(sum(calls))} s against "
                     f"{seconds(job_cpu)} s for the {name} job.")
    return rows, sentence


# content hashes

def hash_lines(library, cells):
    lines = ["| input | content hash (SHA-256) |", "|---|---|",
             f"| device model copy | {library.get('models_sha256', 'hash')} |"]
    netlists = library.part("netlists_sha256")
    lines += [f"| extracted netlist of {cell} | {netlists.get(cell, 'hash')} |" for cell in cells]
    return lines + [""]


def machine(run, libraries):
    """The cores and the --jobs of the char run, the same in every library report, each of which must name run."""
    seen = None
    for library in libraries:
        named = library.get("run", "text")
        if named != run:
            raise library.fail("run", f"is {named}, but the report is for run {run}")
        figures = (library.get("cores", "count"), library.get("jobs_at_once", "count"))
        if 0 in figures:
            raise library.fail("cores" if figures[0] == 0 else "jobs_at_once", "is 0")
        if seen is not None and figures != seen[0]:
            raise ReportError(f"{library.source}: cores and jobs at once are {figures[0]} and {figures[1]}, "
                              f"but {seen[1]} gives {seen[0][0]} and {seen[0][1]}")
        seen = figures, library.source
    return seen[0]


def render(run, libraries, stages, signoffs=()):
    """The run report from the libraries' report JSONs, the stage lines and the signoff reports, JSONs as Fields."""
    libraries = libraries if isinstance(libraries, (list, tuple)) else [libraries]
    cores, jobs = machine(run, libraries)
    lines = [
        f"# Run {run}",
        "",
        f"Generated by `vilscale report` from build/ after the run. The char stage ran on {cores} cores "
        f"with at most {jobs} ngspice processes at once.",
        "",
    ]
    if stages:
        lines += stage_lines(stages)
    for library in libraries:
        lines += library_lines(library)
    return signoff_lines(lines, signoffs)


def library_lines(library):
    """The sections of one written library: inputs, arcs, constraints, job costs and what was left out."""
    lines = []
    cells = library.part("cells")
    left_out = library.part("left_out")
    lines += [
        f"Library {library.get('library', 'text')} at {library.get('corner', 'text')}, "
        "characterised from these inputs:",
        "",
    ] + hash_lines(library, cells.keys())

    arc_lines, constrained, held, opened, job_rows, sums = [], [], [], [], [], []
    refined, refined_open, committed = [], [], []
    pulse_points, pulse_kinds, pulse_refined = [], [], []
    for cell in cells.keys():
        entry = cells.part(cell)
        arcs, constraint_cpu = {}, {}
        if not left_out.has(cell):
            rows, open_lines, arcs = arc_rows(cell, entry)
            arc_lines += rows
            opened += open_lines
            if any(name.startswith("constraints") for name in entry.part("jobs").keys()):
                rows, states, refined_rows, open_rows, constraint_cpu = constraint_rows(cell, entry)
                constrained += rows
                held += states
                refined += refined_rows
                refined_open += open_rows
            if any(name.startswith("committed") for name in entry.part("jobs").keys()):
                committed += committed_rows(cell, entry)
            if any(name.startswith("pulse_width") for name in entry.part("jobs").keys()):
                rows, kinds, refined_kinds, pulse_cpu = pulse_rows(cell, entry)
                pulse_points += rows
                pulse_kinds += kinds
                pulse_refined += refined_kinds
                constraint_cpu = {**constraint_cpu, **pulse_cpu}
        rows, sentence = cost_lines(cell, entry, arcs, constraint_cpu)
        job_rows += rows
        sums.append(sentence)

    if arc_lines:
        lines += [
            "| cell | arc | table size | rounds (slew, load) | worst midpoint, share of bound | step divisor | "
            "step proof, largest difference | points with full runs, trials | intervals turned down by trials | "
            "CPU (s) |",
            "|---|---|---|---|---|---|---|---|---|---|",
        ] + arc_lines + [
            "",
            "The worst midpoint is the largest deviation of a simulated midpoint from the linear interpolation "
            "of its neighbours, over the four tables and every row, as a share of the refinement bound "
            f"({100 * RELATIVE_TOLERANCE:g} percent or {ABSOLUTE_TOLERANCE * 1e12:g} ps, whichever is larger). "
            "It is taken over the intervals of the final grid and the intervals still past the bound when the "
            f"rounds ran out. Above {MISS_SHARE:g} a midpoint is past the sign-off bound and the arc is left out. "
            "The step proof compares the four tables at the smallest slew and load with the step of the divisor "
            "and with half of it. A midpoint that is only tested gets a trial run first, and every row of an "
            "interval whose trial reaches 0.4 of the bound is run in full, so the intervals turned down by "
            "trials are those whose every row stayed below that. The CPU is the ngspice CPU of the arc's job.",
            "",
        ]
    else:
        lines += ["No cell is in the library.", ""]
    if constrained:
        lines += [
            "| cell | constraint table | size | step (ps) | step divisor | step proof | history proof | "
            "clock-to-Q (ps) | gap (ps) | window (ps) | bisection steps | transients | CPU (s) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        ] + constrained + [
            "",
            "Each constraint point's step is the fastest of its clock ramp, data ramp and Q's edge over the "
            f"divisor. The step proof runs the two bracket ends, {PROOF_SHIFT * 1e12:g} ps outward, at half the "
            f"step at the point named, and the history proof runs them with the preparation "
            f"{HISTORY_SHIFT * 1e9:g} ns earlier; pass and fail is the proof. The gap between preparation edges "
            f"is {GAP_DELAYS} clock-to-Q delays. A table's CPU counts the ngspice runs of that table alone.",
            "",
        ]
    if refined:
        lines += [
            "| cell | constraint table | start size | final size | rounds (related, constrained) | "
            "worst midpoint (ps) | constraint runs | step divisors | off-grid point (ns) | direct (ps) | "
            "interpolated (ps) | deviation (ps) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ] + refined + [
            "",
            f"A midpoint joins its axis where any row lies more than {HALF_BOUND * 1e12:g} ps off the linear "
            f"interpolation of its neighbours, for at most {MAX_ROUNDS} rounds per axis, and a midpoint still past "
            f"{BOUND * 1e12:g} ps when the rounds run out leaves the cell out. Each constraint run proves its own "
            "step and history, and the step divisors are those of every run of the table. The off-grid point is "
            "the centre of the largest grid cell, bisected directly and held to "
            f"{OFF_GRID_BOUND * 1e12:g} ps of the table's bilinear interpolation, which is an accuracy gate.",
            "",
        ]
        if refined_open:
            lines += ["Constraint intervals left open when the rounds ran out:", ""] + refined_open + [""]
    if committed:
        lines += [
            "| cell | constraint table | size | committed file and run | point | committed (ps) | simulated (ps) | "
            "bound (ps) | difference |",
            "|---|---|---|---|---|---|---|---|---|",
        ] + committed + [
            "",
            "These constraint tables were written from the committed file, whose content hashes of the constraint "
            "deck, the model copy and the netlist equal those of this run. One grid corner a table was bisected "
            f"again and held to {CORNER_BOUND * 1e12:g} ps of the committed value, and the off-grid point to "
            f"{OFF_GRID_BOUND * 1e12:g} ps of the committed table's interpolation.",
            "",
        ]
    if held:
        lines += [
            "| cell | hold table | state point | Q opposite before the edge (ps) | criterion | "
            "Q already at its value (ps) | criterion | run both ways |",
            "|---|---|---|---|---|---|---|---|",
        ] + held + [
            "",
            "Each hold table is searched at its state point with Q prepared opposite to the value it must keep "
            "and with Q already there. Where the second needs the longer hold, every point of the table is "
            "searched both ways, the larger hold is written, and the step and history proofs hold for both "
            "states (\"and Q held\" above).",
            "",
        ]
    if pulse_points:
        lines += [
            "| cell | pulse | pin | table | slew (ps) | minimum width (ps) | ramp limited | step (ps) | "
            "bisection steps |",
            "|---|---|---|---|---|---|---|---|---|",
        ] + pulse_points + [
            "",
            "| cell | pulse | a transient passes when | step divisor | step proof | transients | CPU (s) |",
            "|---|---|---|---|---|---|---|",
        ] + pulse_kinds + [
            "",
            "The width runs between the input's two threshold crossings. A ramp limited point still works at "
            "the shortest full-swing pulse, where the first ramp ends as the second begins, so that width is "
            "written and no failing width exists. The step proof runs the result "
            f"{PULSE_PROOF_SHIFT * 1e12:g} ps wider and the failing end as much narrower at half the step "
            "(pass and fail), and a ramp limited point runs its width alone (pass) and hands the proof on to "
            "the next faster point. Where two pulses fill one table (the reset's low pulse with the clock low and "
            "with it high), each slew takes the larger width.",
            "",
            "| cell | pulse | kit slews | final slews | crossover bracket (ps) | rounds | worst midpoint (ps) | "
            "table | off-grid slew (ps) | direct (ps) | interpolated (ps) | deviation (ps) |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|",
        ] + pulse_refined + [
            "",
            "Where a kind turns from bisected to ramp limited between two kit slews, the slew is bisected on that "
            f"verdict down to a bracket of {PULSE_SLEW_RESOLUTION * 1e12:g} ps, and both ends join the index. "
            f"An interval then gains its midpoint where the midpoint lies more than {PULSE_HALF_BOUND * 1e12:g} ps "
            f"off the line of its ends, for at most {PULSE_MAX_ROUNDS} rounds, and a closing test holds the "
            f"intervals of the last round to {PULSE_BOUND * 1e12:g} ps. Intervals whose ends are both ramp limited "
            "are the full ramp time, which is linear in slew, so they are never tested. The two reset pulses are "
            "run on the union of their indices. The off-grid slew is the centre of the table's widest interval "
            f"whose ends are not both ramp limited, and it must lie within {PULSE_OFF_GRID_BOUND * 1e12:g} ps of "
            "the interpolation.",
            "",
        ]
    lines += [
        "| cell | job | CPU (s) | wall time (s) | peak memory (MB) | ngspice runs |",
        "|---|---|---|---|---|---|",
    ] + job_rows + [
        "",
        "The CPU of a cell's jobs adds up to the cell's total within the rounding of every figure to "
        f"{2 * ROUNDING:g} s, and their ngspice runs add up to the cell's count exactly. The cell's peak memory "
        "is the largest of its jobs.",
        "",
    ] + sums + [""]

    if opened:
        lines += ["Intervals left open when the rounds ran out:", ""] + opened + [""]
    if left_out.keys():
        lines += ["Cells left out:", ""]
        for cell in left_out.keys():
            errors = left_out.get(cell, "list")
            if not errors or not isinstance(errors[0], str):
                raise left_out.fail(cell, "has no error message")
            lines.append(f"- {cell}: {errors[0]}")
        lines.append("")
    gates = library.parts("gate_misses")
    if gates:
        lines += ["Accuracy gates failed:", ""]
        lines += [f"- {item.get('key', 'text')}: {item.get('reason', 'text')}" for item in gates]
        lines.append("")
    left_out_arcs = library.parts("left_out_arcs")
    if left_out_arcs:
        lines += ["Arcs left out:", ""]
        lines += [f"- {item.get('key', 'text')}: {item.get('reason', 'text')}" for item in left_out_arcs]
        lines.append("")
    return lines


def signoff_lines(lines, signoffs):
    """A verdict line and the figures of each `signoff run` report, under its configuration's name."""
    for signoff in signoffs or ():
        verdict = signoff.get("verdict", "text")
        name = signoff.get("name", "text") if signoff.has("name") else signoff.source
        lines += [f"`signoff run` of {name}: {verdict}.", ""]
        figures = signoff.part("figures")
        for name in sorted(figures.keys()):
            lines.append(f"- {name}: {figures.get(name, 'number'):.2f}")
        lines.append("")
    return "\n".join(lines)


def write_report(run, library_reports, stages_path, signoff_reports, out):
    if isinstance(library_reports, (str, os.PathLike)):
        library_reports = [library_reports]
    if isinstance(signoff_reports, (str, os.PathLike)):
        signoff_reports = [signoff_reports]
    library = [read_json(path) for path in library_reports]
    stages = read_stages(stages_path) if stages_path else []
    signoffs = [read_json(path) for path in signoff_reports or ()]
    text = render(run, library, stages, signoffs)
    write_text(out, text)
    return text
