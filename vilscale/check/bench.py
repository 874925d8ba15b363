"""Whole-process timing and the figures of a side-by-side benchmark.

A command runs under GNU time, pinned with taskset when CPUs are given. We take
its wall time ourselves, from just before the start to the moment it is reaped,
and read its CPU time and peak resident memory from the report GNU time writes.
Two commands run in pairs are compared by the ratio of their medians and by the
ratios taken pair by pair, so that a drift of the machine's speed during the
benchmark hits both sides alike.
"""

import argparse
import math
import os
import re
import statistics
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ERROR = re.compile(r"^(Error|Critical)\b.*$", re.M)
WARNING = re.compile(r"^Warning\b.*$", re.M)
GNU_TIME = "/usr/bin/time"
TASKSET = "taskset"

# Line ends with the blanks and continuation backslash around them
LINE_END = re.compile(r"[ \t]*\\?[ \t]*\r?\n[ \t]*")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    wall_s: float
    user_s: float
    system_s: float
    peak_rss_kib: int
    warnings: tuple[str, ...] = ()

    @property
    def cpu_s(self):
        return self.user_s + self.system_s

    @property
    def peak_rss_mib(self):
        return self.peak_rss_kib / 1024


@dataclass(frozen=True)
class Figure:
    name: str
    ours: float
    theirs: float
    ratio: float
    pair_median: float
    pair_least: float
    pair_greatest: float


@dataclass(frozen=True)
class Comparison:
    name: str
    time: Figure
    memory: Figure


# CPU time is left out because GNU time gives it to 10 ms, which is zero for a short run
FIGURES = {
    "wall (s)": lambda run: run.wall_s,
    "peak RSS (MiB)": lambda run: run.peak_rss_mib,
}


# GNU time report

@dataclass(frozen=True)
class Usage:
    user_s: float
    system_s: float
    peak_rss_kib: int
    status: int


def _seconds(text):
    value = float(text)
    if not (math.isfinite(value) and value >= 0):
        raise ValueError(text)
    return value


def _kibibytes(text):
    if not text.isdigit() or int(text) < 1:
        raise ValueError(text)
    return int(text)


def _status(text):
    return int(text)


USAGE_LINES = {
    "User time (seconds)": ("user_s", _seconds),
    "System time (seconds)": ("system_s", _seconds),
    "Maximum resident set size (kbytes)": ("peak_rss_kib", _kibibytes),
    "Exit status": ("status", _status),
}


def read_usage(path):
    """CPU times, peak RSS and exit status from the report of `time -v -o PATH`."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{path}: cannot read the GNU time report: {getattr(error, 'strerror', error)}") from None

    found = {}
    for number, line in enumerate(lines, 1):
        for label, (field, convert) in USAGE_LINES.items():
            if not line.strip().startswith(label + ":"):
                continue
            value = line.strip()[len(label) + 1:].strip()
            if field in found:
                raise BenchError(f"{path}:{number}: '{label}' is given twice")
            try:
                found[field] = convert(value)
            except ValueError:
                raise BenchError(f"{path}:{number}: '{label}' has no usable value: {value!r}") from None

    missing = [label for label, (field, _) in USAGE_LINES.items() if field not in found]
    if missing:
        raise BenchError(f"{path}: the GNU time report has no line '{missing[0]}'")
    return Usage(**found)


# timed processes

def timed_run(command, log, cwd=None, cpus=None):
    """Run `command` with its output in `log` and return its figures; a failed run raises BenchError."""
    log = Path(log)
    report = log.with_name(log.name + ".time")
    report.unlink(missing_ok=True)
    wrapped = [GNU_TIME, "-v", "-o", str(report), *command]
    if cpus:
        wrapped = [TASKSET, "-c", ",".join(map(str, sorted(cpus))), *wrapped]

    with open(log, "wb") as handle:
        began = time.perf_counter()
        try:
            completed = subprocess.run(wrapped, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT,
                                       cwd=cwd)
        except OSError as error:
            raise BenchError(f"cannot start {wrapped[0]}: {error.strerror}") from None
        wall = time.perf_counter() - began

    text = log.read_text(errors="replace")
    last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "no output")
    if completed.returncode != 0:
        raise BenchError(f"{command[0]} exited with status {completed.returncode}, its last line: {last}")
    errors = ERROR.findall(text)
    if errors:
        raise BenchError(f"{command[0]} reported {len(errors)} error(s), the first being: {errors[0]}")

    usage = read_usage(report)
    if usage.status != 0:
        raise BenchError(f"{report}: exit status {usage.status} of a run that returned 0")
    return Run(wall, usage.user_s, usage.system_s, usage.peak_rss_kib, tuple(WARNING.findall(text)))


# figures

def _checked(values):
    values = list(values)
    if not values:
        raise BenchError("no runs to take figures of")
    for value in values:
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise BenchError(f"figure {value!r} of a run is not a positive number")
    return values


def median(values):
    return statistics.median(_checked(values))


def pair_ratios(ours, theirs):
    ours, theirs = _checked(ours), _checked(theirs)
    if len(ours) != len(theirs):
        raise BenchError(f"{len(ours)} runs of ours against {len(theirs)} of theirs, not pairs")
    return [one / other for one, other in zip(ours, theirs)]


def figures(ours, theirs):
    """Medians, ratio of medians and pairwise ratios of every figure, for runs of ours and theirs in pairs."""
    found = []
    for name, take in FIGURES.items():
        first, second = [take(run) for run in ours], [take(run) for run in theirs]
        ratios = pair_ratios(first, second)
        found.append(Figure(name, median(first), median(second), median(first) / median(second),
                            median(ratios), min(ratios), max(ratios)))
    return found


def compare(name, ours, theirs):
    wall, peak = figures(ours, theirs)
    return Comparison(name, wall, peak)


# rules

def shown(ratio, limit=2.0):
    """A ratio to two places, or in full when it would round onto the limit without being it."""
    text = f"{ratio:.2f}"
    if text == f"{limit:.2f}" and ratio != limit:
        text = repr(ratio)
    return text


def verdict(ratio, limit=2.0):
    """The verdict line and whether the ratio is at most the limit."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise BenchError(f"ratio {ratio!r} is not a positive number")
    met = ratio <= limit
    return f"ratio {shown(ratio, limit)} of at most {limit:.2f}: {'met' if met else 'not met'}", met


def worst(comparisons, kind):
    """The comparison with the greatest ratio of medians in `kind` (time or memory); the first wins a tie."""
    if not comparisons:
        raise BenchError("no files were compared")
    return max(comparisons, key=lambda comparison: getattr(comparison, kind).ratio)


def over(comparisons, kind, limit=2.0):
    """Comparisons whose ratio in `kind` is not within the limit, greatest first."""
    found = [comparison for comparison in comparisons if not verdict(getattr(comparison, kind).ratio, limit)[1]]
    return sorted(found, key=lambda comparison: -getattr(comparison, kind).ratio)


def pending_row(comparisons, run, total, limit=2.0):
    """The row proposed for the pending list when our peak memory is over the limit on some files, else None."""
    found = over(comparisons, "memory", limit)
    if not found:
        return None
    listed = ", ".join(f"{comparison.name} {shown(comparison.memory.ratio, limit)}" for comparison in found)
    return (f"vilscale:liberty:parse-memory  our reader's peak memory is above {limit:g} times that of "
            f"OpenSTA's read_liberty on {len(found)} of the {total} kit Liberty files (run {run}): {listed}")


# inputs

def counted_files(folder, pattern, expected):
    """The files in `folder` matching `pattern`, which must be exactly `expected` of them."""
    paths = sorted(path for path in Path(folder).glob(pattern) if path.is_file())
    if len(paths) != expected:
        raise BenchError(f"{folder} holds {len(paths)} files matching {pattern}, expected {expected}")
    return paths


def single_line(text):
    """Liberty text on one line: every line end, its blanks and a continuation backslash become one space."""
    joined = LINE_END.sub(" ", text).strip()
    if "\n" in joined or "\r" in joined:
        raise BenchError("the text keeps a line end that is not LF or CRLF")
    return joined + "\n"


def cpu_list(text):
    cpus = set()
    for part in text.split(","):
        first, _, last = part.partition("-")
        try:
            cpus.update(range(int(first), int(last or first) + 1))
        except ValueError:
            raise argparse.ArgumentTypeError(f"not a list of CPUs: {text}") from None
    if not cpus:
        raise argparse.ArgumentTypeError(f"not a list of CPUs: {text}")
    return cpus


def positive(text):
    if not text.isdigit() or int(text) < 1:
        raise argparse.ArgumentTypeError(f"not a positive count: {text}")
    return int(text)


# run facts

def commit(root, *paths):
    """The commit checked out in root, marked "+changes" where any of paths differs from it."""
    def git(*command):
        completed = subprocess.run(["git", "-C", str(root), *command], capture_output=True, text=True)
        if completed.returncode != 0:
            raise BenchError(f"git {' '.join(command)} failed: {completed.stderr.strip()}")
        return completed.stdout.strip()

    changed = git("status", "--porcelain", "--", *paths)
    return git("rev-parse", "HEAD") + ("+changes" if changed else "")


def cpu_model():
    for line in Path("/proc/cpuinfo").read_text().splitlines():
        if line.startswith("model name"):
            return line.partition(":")[2].strip()
    raise BenchError("/proc/cpuinfo: no model name line")


def load_average():
    return " ".join(f"{value:.2f}" for value in os.getloadavg())
