"""ngspice runs in their own folders.

Each run writes its deck and a .spiceinit into a folder of its own, runs
`ngspice -b` there on one thread, and keeps the log. ngspice goes on after many
errors in a control script (a skipped command, a failed measure), so any error
line in the log fails the run as surely as a non-zero exit does.
"""

import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

from vilscale.spice.measure import MeasurementError, parse_measurements

PREFIX = "vs."

SPICEINIT = """\
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
"""

ERROR_LINE = re.compile(
    r"^(Error|ERROR)\b|^\s*command '.*' skipped|no such vector|"
    r"Wrong format|could not find a valid modelname|doAnalyses: |"
    r"Timestep too small|singular matrix|simulation\(s\) aborted|"
    r"measure .* failed|out of interval",
    re.IGNORECASE,
)


POINT = re.compile(r"^vs\.point = (\d+)$")


class NgspiceError(Exception):
    pass


# CPU time and peak memory of the ngspice runs of this process, for run reports
USAGE = {"runs": 0, "cpu_s": 0.0, "peak_mb": 0.0}
USAGE_LOCK = threading.Lock()

# CPU time of each thread's ngspice runs, for costs per table inside a job
THREAD_USAGE = threading.local()


# ngspice processes allowed at once across the worker processes of a flow, or None for no limit
SLOTS = None


def use_slots(slots):
    """Let at most the semaphore's count of ngspice processes run at once; called in each worker."""
    global SLOTS
    SLOTS = slots


def thread_cpu():
    return getattr(THREAD_USAGE, "cpu_s", 0.0)


def reset_usage():
    USAGE.update(runs=0, cpu_s=0.0, peak_mb=0.0)


def _ngspice(deck_path, folder, log_path):
    if SLOTS is None:
        return _start(deck_path, folder, log_path)
    with SLOTS:
        return _start(deck_path, folder, log_path)


def _start(deck_path, folder, log_path):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen([ngspice_binary(), "-b", deck_path.name], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    THREAD_USAGE.cpu_s = thread_cpu() + usage.ru_utime + usage.ru_stime
    with USAGE_LOCK:
        USAGE["runs"] += 1
        USAGE["cpu_s"] += usage.ru_utime + usage.ru_stime
        USAGE["peak_mb"] = max(USAGE["peak_mb"], usage.ru_maxrss / 1024)
    return process.returncode


def _run(deck, folder, name):
    """Write the deck and .spiceinit into folder, run ngspice there and return the paths and the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.out"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    returncode = _ngspice(deck_path, folder, log_path)
    text = log_path.read_text(errors="replace")
    if returncode != 0:
        raise NgspiceError(f"{deck_path}: ngspice exited with {returncode}: {first_error(text)}")
    return deck_path, log_path, text


def ngspice_binary():
    path = shutil.which("ngspice")
    if path is None:
        raise NgspiceError("ngspice is not on PATH")
    return path


def run_deck(deck, folder, expected=(), name="deck"):
    deck_path, log_path, text = _run(deck, folder, name)

    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise NgspiceError(f"{deck_path}: {errors[0]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))

    try:
        values = parse_measurements(text, expected=[PREFIX + key for key in expected], prefix=PREFIX)
    except MeasurementError as error:
        raise NgspiceError(f"{log_path}: {error}") from None
    return {key[len(PREFIX):]: value for key, value in values.items()}


def run_points(deck, folder, expected, name="deck"):
    """Run a deck whose control script marks each point with `vs.point = K`.

    Returns {K: (values, errors)}. An error line or a missing figure inside a
    point's segment is an error of that point alone; a non-zero exit or an
    error before the first point fails the whole run. `expected` maps each
    point to the figures it must print.
    """
    deck_path, log_path, text = _run(deck, folder, name)

    segments = {}
    current = None
    head = []
    for line in text.splitlines():
        match = POINT.match(line.strip())
        if match:
            current = int(match.group(1))
            if current in segments:
                raise NgspiceError(f"{log_path}: point {current} printed twice")
            segments[current] = []
        elif current is None:
            head.append(line)
        else:
            segments[current].append(line)

    errors = [line.strip() for line in head if ERROR_LINE.search(line)]
    if errors:
        raise NgspiceError(f"{deck_path}: {errors[0]}")

    # a point that never ran was stopped by the cause in the last segment that printed
    stopped = first_error("\n".join(segments[current] if current is not None else head))
    results = {}
    for point, figures in expected.items():
        lines = segments.get(point)
        if lines is None:
            results[point] = ({}, [f"point {point} never ran ({stopped})"])
            continue
        point_errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
        values = {}
        try:
            values = parse_measurements("\n".join(lines), prefix=PREFIX,
                                        expected=[f"{PREFIX}{point}.{figure}" for figure in figures])
        except MeasurementError as error:
            point_errors.append(str(error))
        stripped = {key[len(PREFIX):].split(".", 1)[1]: value for key, value in values.items()}
        results[point] = (stripped, point_errors)
    return results


def first_error(text):
    """The first error line of a log, which names the cause; ngspice's last one is often only its exit notice."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            return line.strip()
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"
