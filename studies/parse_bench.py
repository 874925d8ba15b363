"""Our Liberty reader against OpenSTA's read_liberty on every kit Liberty file, as whole processes.

    python studies/parse_bench.py --run 20261221-parse-bench --pairs 5 --pin 2,3 [--single-line]

Each of the 21 kit files (18 hd, 3 gzipped hdll) is read by both readers in a
warm-up pair and then in counted pairs, and runs/RUN.md gives every file's ratio
of medians in wall time and peak memory. The exit status is 0 when every file
is within the time limit, 1 when one is not and 2 when the study could not run.
"""

import argparse
import datetime
import os
import re
import shlex
import shutil
import sys
import tempfile
from pathlib import Path

from vilscale.check.bench import (GNU_TIME, TASKSET, BenchError, commit, compare, counted_files, cpu_list, cpu_model,
                                  load_average, over, pending_row, positive, shown, single_line, timed_run, verdict,
                                  worst)

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_FOLDER = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
HDLL_FOLDER = PDK_ROOT / "sky130_fd_sc_hdll/nldm"
KIT = ((HD_FOLDER, "*.lib", 18), (HDLL_FOLDER, "*.lib.gz", 3))
SINGLE_LINE_SOURCE = "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"
LIMIT = 2.0
DEFAULT_PIN = "2,3"
OURS = "import sys; from vilscale.liberty import parse_file; parse_file(sys.argv[1])"
RUN_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_.-]*")


def run_name(text):
    if not RUN_NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"not a run name (letters, digits, '_', '.' and '-'): {text}")
    return text


def arguments(argv):
    parser = argparse.ArgumentParser(description="Time our Liberty reader against OpenSTA's read_liberty "
                                                 "on every kit Liberty file.")
    parser.add_argument("--run", type=run_name, required=True, help="run name; the report is runs/RUN.md")
    parser.add_argument("--pairs", type=positive, default=5, help="counted pairs per file after its warm-up "
                                                                   "pair (default 5)")
    parser.add_argument("--pin", type=cpu_list, default=cpu_list(DEFAULT_PIN),
                        help=f"CPUs both readers are pinned to with taskset, as 2,3 or 2-3 (default {DEFAULT_PIN})")
    parser.add_argument("--single-line", action="store_true",
                        help=f"also time {SINGLE_LINE_SOURCE} written on one line, outside the rule")
    parser.add_argument("--out", type=Path, default=ROOT / "runs", help="folder of the report (default runs)")
    return parser.parse_args(argv)


# run facts

def now():
    return datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z")


# measurement

def leader(number):
    """The side that runs first in a pair; the warm-up pair is number 0."""
    return "OpenSTA" if number and number % 2 == 0 else "ours"


def measure(path, pairs, folder, cpus, sta):
    """A warm-up pair, then `pairs` counted pairs with ours first in odd pairs; {side: [Run]}."""
    folder = Path(tempfile.mkdtemp(prefix=f"{path.name}.", dir=folder))
    script = folder / "read_liberty.tcl"
    script.write_text(f"read_liberty {{{path}}}\n")
    commands = {
        "ours": ([sys.executable, "-c", OURS, str(path)], ROOT),
        "OpenSTA": ([sta, "-no_init", "-no_splash", "-exit", str(script)], folder),
    }

    runs = {side: [] for side in commands}
    for number in range(pairs + 1):
        order = [leader(number), *(side for side in commands if side != leader(number))]
        for side in order:
            command, cwd = commands[side]
            run = timed_run(command, folder / f"{side}.{number}.log", cwd=cwd, cpus=cpus)
            if number:
                runs[side].append(run)
        if number:
            ours, theirs = runs["ours"][-1], runs["OpenSTA"][-1]
            print(f"{path.name} pair {number}/{pairs}, {order[0]} first: ours {ours.wall_s:.3f} s "
                  f"{ours.peak_rss_mib:.1f} MiB, OpenSTA {theirs.wall_s:.3f} s {theirs.peak_rss_mib:.1f} MiB",
                  flush=True)
    return runs


# report

def result_rows(results):
    for name, (comparison, _) in results.items():
        time, memory = comparison.time, comparison.memory
        yield (f"| {name} | {time.ours:.3f} | {time.theirs:.3f} | {shown(time.ratio, LIMIT)} | "
               f"{time.pair_least:.2f} to {time.pair_greatest:.2f} | {memory.ours:.1f} | {memory.theirs:.1f} | "
               f"{shown(memory.ratio, LIMIT)} |")


def run_rows(results):
    for name, (_, runs) in results.items():
        for number, (one, other) in enumerate(zip(runs["ours"], runs["OpenSTA"]), 1):
            yield (f"| {name} | {number} | {leader(number)} | {one.wall_s:.3f} | {one.cpu_s:.2f} | "
                   f"{one.peak_rss_mib:.1f} | {other.wall_s:.3f} | {other.cpu_s:.2f} | {other.peak_rss_mib:.1f} |")


RESULT_HEADER = [
    "| file | ours wall (s) | OpenSTA wall (s) | time ratio | pair by pair | ours peak RSS (MiB) "
    "| OpenSTA peak RSS (MiB) | memory ratio |",
    "|---|---|---|---|---|---|---|---|",
]


def report(options, facts, kit, extra, sta):
    comparisons = [comparison for comparison, _ in kit.values()]
    slow = over(comparisons, "time", LIMIT)
    heavy = over(comparisons, "memory", LIMIT)
    slowest, heaviest = worst(comparisons, "time"), worst(comparisons, "memory")
    warnings = sorted({warning for _, runs in [*kit.values(), *extra.values()] for run in runs["OpenSTA"]
                       for warning in run.warnings})
    row = pending_row(comparisons, options.run, len(comparisons), LIMIT)
    cpus = ",".join(map(str, sorted(options.pin)))

    if slow:
        time_text = (f"The rule is not met. {len(slow)} of the {len(comparisons)} files are over the limit: "
                     + ", ".join(f"{comparison.name} ({shown(comparison.time.ratio, LIMIT)})" for comparison in slow)
                     + ".")
    else:
        time_text = (f"The rule is met on every file. The greatest time ratio is "
                     f"{shown(slowest.time.ratio, LIMIT)}, on {slowest.name}.")
    if heavy:
        memory_text = (f"Our peak memory is above {LIMIT:g} times OpenSTA's on {len(heavy)} files, the greatest "
                       f"being {shown(heaviest.memory.ratio, LIMIT)} on {heaviest.name}. The row proposed for "
                       f"the pending list is:")
    else:
        memory_text = (f"Our peak memory is within {LIMIT:g} times OpenSTA's on every file, the greatest ratio "
                       f"being {shown(heaviest.memory.ratio, LIMIT)} on {heaviest.name}.")

    lines = [
        f"# Run {options.run}: Liberty parse benchmark over the kit files",
        "",
        f"Generated by studies/parse_bench.py from {facts['start']} to {facts['end']}, "
        f"at commit {facts['commit']}.",
        "",
        f"The study was run as `{facts['command']}`.",
        "",
        f"Our reader and OpenSTA's `read_liberty` read each of the {len(comparisons)} kit Liberty files as whole "
        f"processes. These are the {KIT[0][2]} hd files {HD_FOLDER}/{KIT[0][1]} and the {KIT[1][2]} gzipped hdll "
        f"files {HDLL_FOLDER}/{KIT[1][1]}. For every file one warm-up pair was run and not counted, then "
        f"{options.pairs} counted pairs, ours first in odd pairs and OpenSTA first in even ones. Wall time is taken "
        f"from the start of a process to its reaping. Peak RSS is the maximum resident set size from GNU time "
        f"(`{GNU_TIME} -v`).",
        "",
        f"The machine has {facts['processors']} processors, model {facts['model']}. Every process was pinned to "
        f"CPUs {cpus} with `{TASKSET} -c {cpus}`. The load average (1, 5 and 15 minutes) was "
        f"{facts['load_start']} at the start and {facts['load_end']} at the end.",
        "",
        "## Results",
        "",
        f"A file meets the rule when the median of our wall times is at most {LIMIT:g} times the median of "
        f"OpenSTA's. The ratios are ours over OpenSTA's, and the pair by pair column gives the least and the "
        f"greatest ratio of wall time within a pair.",
        "",
        *RESULT_HEADER,
        *result_rows(kit),
        "",
        time_text,
        "",
        memory_text,
        "",
        *([f"    {row}", ""] if row else []),
    ]
    if extra:
        comparison, _ = next(iter(extra.values()))
        lines += [
            "## Single-line file",
            "",
            f"The extra case is {SINGLE_LINE_SOURCE} with every line end, the blanks around it and any "
            f"continuation backslash replaced by one space. The library is then a single line of "
            f"{facts['single_line_bytes']:,} bytes. It was written to a temporary folder for this run and "
            f"is not part of the rule. Its time ratio is {shown(comparison.time.ratio, LIMIT)} and its memory "
            f"ratio is {shown(comparison.memory.ratio, LIMIT)}.",
            "",
            *RESULT_HEADER,
            *result_rows(extra),
            "",
        ]
    lines += [
        "## Commands",
        "",
        "Ours ran from the repository root. OpenSTA ran from a temporary folder per file, holding the "
        "one-line script read_liberty.tcl (`read_liberty {FILE}`). Both ran as",
        "",
        f"    {TASKSET} -c {cpus} {GNU_TIME} -v -o REPORT COMMAND",
        "",
        "with these commands:",
        "",
        f"    {shlex.join([sys.executable, '-c', OURS, 'FILE'])}",
        f"    {shlex.join([sta, '-no_init', '-no_splash', '-exit', 'read_liberty.tcl'])}",
        "",
        *([f"OpenSTA printed {len(warnings)} distinct warning lines over its runs:", "",
           *(f"    {warning}" for warning in warnings), ""] if warnings else ["OpenSTA printed no warning.", ""]),
        "## Runs",
        "",
        "| file | pair | first | ours wall (s) | ours CPU (s) | ours peak RSS (MiB) | OpenSTA wall (s) "
        "| OpenSTA CPU (s) | OpenSTA peak RSS (MiB) |",
        "|---|---|---|---|---|---|---|---|---|",
        *run_rows(kit),
        *run_rows(extra),
    ]
    return "\n".join(lines) + "\n", slow, row


def write_report(path, text):
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        partial.unlink(missing_ok=True)
        raise BenchError(f"{path}: cannot write the report: {error.strerror}") from None


def main(argv=None):
    options = arguments(argv)
    sta = shutil.which("sta")
    if sta is None:
        raise BenchError("OpenSTA (sta) is not on PATH")
    for tool in (GNU_TIME, TASKSET):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    if not options.pin <= os.sched_getaffinity(0):
        raise BenchError(f"CPUs {sorted(options.pin - os.sched_getaffinity(0))} are not available to this process")
    paths = [path for folder, pattern, expected in KIT for path in counted_files(folder, pattern, expected)]
    source = HD_FOLDER / SINGLE_LINE_SOURCE
    if options.single_line and source not in paths:
        raise BenchError(f"{source}: the source of the single-line file is not among the kit files")
    try:
        options.out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise BenchError(f"{options.out}: cannot make the report folder: {error.strerror}") from None
    if not os.access(options.out, os.W_OK):
        raise BenchError(f"{options.out}: the report folder is not writable")
    command = ["studies/parse_bench.py", "--run", options.run, "--pairs", str(options.pairs),
               "--pin", ",".join(map(str, sorted(options.pin))), *(["--single-line"] if options.single_line else [])]
    facts = {"start": now(), "commit": commit(ROOT, "vilscale"), "command": shlex.join(command), "processors": os.cpu_count(),
             "model": cpu_model(), "load_start": load_average()}

    kit, extra = {}, {}
    with tempfile.TemporaryDirectory(prefix="parse_bench.") as folder:
        folder = Path(folder)
        for path in paths:
            runs = measure(path, options.pairs, folder, options.pin, sta)
            kit[path.name] = compare(path.name, runs["ours"], runs["OpenSTA"]), runs
        if options.single_line:
            flat = folder / "single_line" / source.name
            flat.parent.mkdir()
            flat.write_text(single_line(source.read_text(errors="surrogateescape")), errors="surrogateescape")
            facts["single_line_bytes"] = flat.stat().st_size
            runs = measure(flat, options.pairs, folder, options.pin, sta)
            extra[f"{source.name} on one line"] = compare(source.name, runs["ours"], runs["OpenSTA"]), runs
    facts["load_end"], facts["end"] = load_average(), now()

    text, slow, row = report(options, facts, kit, extra, sta)
    path = options.out / f"{options.run}.md"
    write_report(path, text)

    for name, (comparison, _) in [*kit.items(), *extra.items()]:
        line, _ = verdict(comparison.time.ratio, LIMIT)
        print(f"{name}: time {line}, memory ratio {shown(comparison.memory.ratio, LIMIT)}")
    if row:
        print(f"proposed pending row: {row}")
    print(f"{len(kit) - len(slow)} of {len(kit)} kit files within {LIMIT:g} times OpenSTA's wall time")
    print(f"report written to {path}")
    return 1 if slow else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"parse_bench: {error}", file=sys.stderr)
        sys.exit(2)
