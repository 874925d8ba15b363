"""Time ngspice loading the kit's model section against the cut-down copy that `vilscale models` writes.

    python studies/model_load.py --run 20261221-model-load --runs 9 --pin 6,7

Each load is a whole ngspice process on one thread that reads one model file
and hd inv_8's extracted netlist and solves one operating point. The kit's
section and the copy run in turn, one warm-up pair that is not counted and
then the counted pairs, and the report runs/RUN.md gives every run and the
medians. The exit status is 0 when the report is written and 2 when the study
could not run.
"""

import argparse
import datetime
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from vilscale.check.bench import (BenchError, commit, cpu_list, cpu_model, figures, load_average, median,
                                  pair_ratios, positive, timed_run)
from vilscale.spice.measure import MeasurementError, parse_measurements
from vilscale.spice.models import ModelError, check_netlist, content_hash
from vilscale.spice.run import ERROR_LINE, SPICEINIT

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
COPY = ROOT / "build/models/sky130.lib.spice"
CELL = "sky130_fd_sc_hd__inv_8"
NETLIST = ROOT / "build/extracted" / f"{CELL}.spice"
SECTION = "tt"
SIDES = ("kit", "copy")

# what ngspice's `rusage everything` prints, by our name for each figure
TIMES = {
    "loading": "Netlist loading time",
    "expansion": "Subckt and Param expansion time",
    "parsing": "Netlist parsing time",
    "analysis": "Total analysis time (seconds)",
    "elapsed": "Total elapsed time (seconds)",
    "deck_lines": "Number of lines in the deck",
}
TIME_LINE = re.compile(r"^\s*(?P<label>[A-Za-z][A-Za-z ()]*?)\s*=\s*(?P<value>\S*)\s*$")

DECK = """\
* vilscale model load, {cell} on {label}
.lib "{models}" {section}
.include "{netlist}"
VVPWR VPWR 0 1.8
VVGND VGND 0 0
VA A 0 0.9
X1 A VGND VGND VPWR VPWR Y {cell}

.control
op
echo "vs.y = $&v(y)"
rusage everything
quit
.endc
.end
"""


def ngspice_times(text, source):
    """The figures of ngspice's `rusage everything` in a log, {name: value}; a missing or garbled one raises."""
    labels = {label: name for name, label in TIMES.items()}
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = TIME_LINE.match(line)
        if not match or match["label"] not in labels:
            if any(line.strip().startswith(label) for label in labels):
                raise BenchError(f"{source}:{number}: unparsed timing line: {line.strip()!r}")
            continue
        name = labels[match["label"]]
        raw = match["value"]
        try:
            value = int(raw) if name == "deck_lines" else float(raw)
        except ValueError:
            raise BenchError(f"{source}:{number}: {match['label']} is not a number: {raw!r}") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{source}:{number}: {match['label']} is {raw}")
        if name in found:
            raise BenchError(f"{source}:{number}: {match['label']} printed twice")
        found[name] = value
    missing = [TIMES[name] for name in TIMES if name not in found]
    if missing:
        raise BenchError(f"{source}: no line for {', '.join(missing)}")
    if found["loading"] <= 0 or found["elapsed"] <= 0:
        raise BenchError(f"{source}: netlist loading and elapsed time must be above zero")
    return found


def output_voltage(text, source):
    try:
        return parse_measurements(text, expected=["vs.y"], prefix="vs.")["vs.y"]
    except MeasurementError as error:
        raise BenchError(f"{source}: {error}") from None


def same_output(voltages):
    """The one output voltage that every run printed; runs that disagree raise."""
    distinct = sorted(set(voltages.values()))
    if not distinct:
        raise BenchError("no runs to compare")
    if len(distinct) > 1:
        listed = ", ".join(f"{name} {voltage!r} V" for name, voltage in sorted(voltages.items()))
        raise BenchError(f"the loads disagree on the output voltage: {listed}")
    return distinct[0]


def arguments(argv):
    parser = argparse.ArgumentParser(description="Time ngspice loading the kit's model section and the copy.")
    parser.add_argument("--run", required=True, help="run id; the report is runs/RUN.md")
    parser.add_argument("--runs", type=positive, default=9, help="counted pairs after the warm-up (default 9)")
    parser.add_argument("--kit", type=Path, default=KIT, help="the kit's combined model library")
    parser.add_argument("--copy", type=Path, default=COPY, help="the copy that `vilscale models` wrote")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"extracted netlist of {CELL}")
    parser.add_argument("--out", type=Path, default=ROOT / "runs", help="folder of the report (default runs)")
    parser.add_argument("--pin", type=cpu_list, help="CPUs every run is pinned to, as 6,7 or 6-7")
    return parser.parse_args(argv)


def ngspice_version(ngspice):
    completed = subprocess.run([ngspice, "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", completed.stdout)
    if completed.returncode != 0 or not match:
        raise BenchError(f"{ngspice} -v gave no version")
    return match.group(0)


def checked_inputs(options):
    for label, path in (("kit model library", options.kit), ("model copy", options.copy),
                        ("netlist", options.netlist)):
        if not path.is_file():
            raise BenchError(f"{label} not found: {path}")
    try:
        check_netlist(options.netlist, options.copy)
    except ModelError as error:
        raise BenchError(str(error)) from None
    if options.pin and not options.pin <= os.sched_getaffinity(0):
        raise BenchError(f"CPUs {sorted(options.pin - os.sched_getaffinity(0))} are not available to this process")


def one_load(command, folder, side, number, cpus):
    log = folder / side / f"{number}.log"
    run = timed_run(command, log, cwd=folder / side, cpus=cpus)
    text = log.read_text(errors="replace")
    for line_number, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.search(line):
            raise BenchError(f"{log}:{line_number}: {line.strip()}")
    return run, ngspice_times(text, log), output_voltage(text, log)


def measure(commands, pairs, folder, cpus):
    """Warm-up pair, then `pairs` counted pairs, the kit first in each; {side: [(Run, times)]} and voltages."""
    runs = {side: [] for side in SIDES}
    voltages = {}
    for number in range(pairs + 1):
        for side in SIDES:
            run, times, voltage = one_load(commands[side], folder, side, number, cpus)
            voltages[f"{side} {number}"] = voltage
            if number:
                runs[side].append((run, times))
        if number:
            kit, copy = runs["kit"][-1][0], runs["copy"][-1][0]
            print(f"pair {number}/{pairs}: kit {kit.wall_s:.3f} s, copy {copy.wall_s:.3f} s", flush=True)
        else:
            print("warm-up pair done", flush=True)
    return runs, voltages


def loading_figure(runs):
    kit = [times["loading"] for _, times in runs["kit"]]
    copy = [times["loading"] for _, times in runs["copy"]]
    ratios = pair_ratios(kit, copy)
    return median(kit), median(copy), median(kit) / median(copy), median(ratios), min(ratios), max(ratios)


def report(options, facts, commands, decks, runs, voltage):
    whole = figures([run for run, _ in runs["kit"]], [run for run, _ in runs["copy"]])
    digits = {"peak RSS (MiB)": 1}
    rows = [
        f"| {figure.name} | {figure.ours:.{digits.get(figure.name, 3)}f} | "
        f"{figure.theirs:.{digits.get(figure.name, 3)}f} | {figure.ratio:.1f} | "
        f"{figure.pair_median:.1f} ({figure.pair_least:.1f} to {figure.pair_greatest:.1f}) |"
        for figure in whole
    ]
    kit, copy, ratio, pair_median, least, greatest = loading_figure(runs)
    rows.append(f"| ngspice's netlist loading time (s) | {kit:.3f} | {copy:.3f} | {ratio:.1f} | "
                f"{pair_median:.1f} ({least:.1f} to {greatest:.1f}) |")
    pairs = [
        f"| {number} | {first.wall_s:.3f} | {first.cpu_s:.3f} | {first_times['loading']:.3f} | "
        f"{second.wall_s:.3f} | {second.cpu_s:.3f} | {second_times['loading']:.3f} |"
        for number, ((first, first_times), (second, second_times))
        in enumerate(zip(runs["kit"], runs["copy"]), 1)
    ]
    lines_read = {side: runs[side][0][1]["deck_lines"] for side in SIDES}
    pinned = f"every run pinned to CPUs {','.join(map(str, sorted(options.pin)))}" if options.pin else "not pinned"
    lines = [
        f"# Run {options.run}: model load time",
        "",
        f"Generated by studies/model_load.py on {facts['date']}, at commit {facts['commit']}.",
        "",
        f"Each run is one whole ngspice process ({facts['ngspice']}, `-b`, one thread by `set num_threads=1` and "
        f"OMP_NUM_THREADS=1) that loads section `{SECTION}` of one model file and the extracted netlist of "
        f"{CELL}, solves one operating point and prints the output voltage and `rusage everything`. The kit's "
        f"section and the copy ran in turn, the kit first in each pair, one warm-up pair that is not counted and "
        f"then {options.runs} counted pair{'s' if options.runs > 1 else ''}. Wall time is taken from the start of a process to its reaping, and CPU "
        f"and peak RSS come from the kernel's resource usage of that process. ngspice's netlist loading time is "
        f"its own figure for reading the deck with everything it includes.",
        "",
        "| input | path | content hash (SHA-256) |",
        "|---|---|---|",
        f"| the kit's model library (its top file) | {options.kit} | {content_hash(options.kit)} |",
        f"| the copy | {options.copy} | {content_hash(options.copy)} |",
        f"| netlist | {options.netlist} | {content_hash(options.netlist)} |",
        "",
        f"The kit's section made a deck of {lines_read['kit']} lines after its includes and the copy one of "
        f"{lines_read['copy']}. Every run, the warm-up pair included, printed the same output voltage, "
        f"{voltage:.6g} V.",
        "",
        f"The machine has {facts['processors']} processors (nproc), model {facts['model']}, with {pinned}. The "
        f"load average (1, 5 and 15 minutes) was {facts['load_start']} at the start and {facts['load_end']} at "
        f"the end.",
        "",
        "Each run is this command in a folder of its own, beside a .spiceinit that sets one thread:",
        "",
        f"    {shlex.join(commands['kit'])}",
        "",
        "The deck of the kit's section (the copy's differs only in the file named on the `.lib` line):",
        "",
        *(f"    {line}" if line else "" for line in decks["kit"].splitlines()),
        "",
        "## Figures",
        "",
        "| figure | kit's section, median | copy, median | ratio of medians | ratio pair by pair, median "
        "(min to max) |",
        "|---|---|---|---|---|",
        *rows,
        "",
        "## Runs",
        "",
        "| pair | kit wall (s) | kit CPU (s) | kit loading (s) | copy wall (s) | copy CPU (s) | copy loading (s) |",
        "|---|---|---|---|---|---|---|",
        *pairs,
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    options = arguments(argv)
    for name in ("kit", "copy", "netlist"):
        setattr(options, name, getattr(options, name).resolve())
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    checked_inputs(options)
    os.environ["OMP_NUM_THREADS"] = "1"
    facts = {"date": datetime.datetime.now().astimezone().strftime("%Y-%m-%d %H:%M %Z"), "commit": commit(ROOT, "vilscale", "studies/model_load.py"),
             "processors": os.cpu_count(), "model": cpu_model(), "ngspice": ngspice_version(ngspice),
             "load_start": load_average()}

    with tempfile.TemporaryDirectory(prefix="model_load.") as folder:
        folder = Path(folder)
        decks, commands = {}, {}
        for side, models in (("kit", options.kit), ("copy", options.copy)):
            (folder / side).mkdir()
            decks[side] = DECK.format(cell=CELL, label=f"the {side}", models=models, section=SECTION,
                                      netlist=options.netlist)
            (folder / side / "load.sp").write_text(decks[side])
            (folder / side / ".spiceinit").write_text(SPICEINIT)
            commands[side] = [ngspice, "-b", "load.sp"]
        runs, voltages = measure(commands, options.runs, folder, options.pin)
    facts["load_end"] = load_average()
    voltage = same_output(voltages)
    text = report(options, facts, commands, decks, runs, voltage)

    # the report appears whole or not at all
    options.out.mkdir(parents=True, exist_ok=True)
    path = options.out / f"{options.run}.md"
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)

    kit, copy, ratio, *_ = loading_figure(runs)
    whole = {figure.name: figure for figure in figures([run for run, _ in runs["kit"]],
                                                        [run for run, _ in runs["copy"]])}["wall (s)"]
    print(f"wall, medians: kit {whole.ours:.3f} s, copy {whole.theirs:.3f} s, ratio {whole.ratio:.1f}")
    print(f"ngspice's netlist loading, medians: kit {kit:.3f} s, copy {copy:.3f} s, ratio {ratio:.1f}")
    print(f"report written to {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"model_load: {error}", file=sys.stderr)
        sys.exit(2)
