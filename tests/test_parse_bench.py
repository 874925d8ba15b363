import gzip
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from vilscale.check import bench as bench_module
from vilscale.check.bench import (BenchError, Run, Usage, compare, counted_files, figures, median, over,
                                  pair_ratios, pending_row, read_usage, single_line, timed_run, verdict, worst)
from vilscale.liberty import parse
from vilscale.pending import KEY

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "studies" / "parse_bench.py"
SMALL = ROOT / "tests" / "cases" / "liberty" / "small.lib"
SINGLE_LINE_SOURCE = "sky130_fd_sc_hd__ss_n40C_1v60_ccsnoise.lib"

USAGE = """\
\tCommand being timed: "sta -no_init -no_splash -exit gz.tcl"
\tUser time (seconds): 0.77
\tSystem time (seconds): 0.05
\tPercent of CPU this job got: 99%
\tElapsed (wall clock) time (h:mm:ss or m:ss): 0:00.83
\tMaximum resident set size (kbytes): 53388
\tAverage resident set size (kbytes): 0
\tPage size (bytes): 4096
\tExit status: 0
"""


def run(wall, cpu=1.0, kib=2048):
    return Run(wall, cpu, 0.0, kib)


def comparison(name, time_ratio, memory_ratio=1.0):
    return compare(name, [run(time_ratio, kib=round(1024 * memory_ratio))], [run(1.0, kib=1024)])


def fake_kit(root, hd=18, hdll=3):
    """A PDK_ROOT whose kit folders hold copies of our small library."""
    hd_folder = root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    hdll_folder = root / "sky130_fd_sc_hdll/nldm"
    hd_folder.mkdir(parents=True)
    hdll_folder.mkdir(parents=True)
    text = SMALL.read_text()
    names = [SINGLE_LINE_SOURCE, *(f"sky130_fd_sc_hd__case{number:02}.lib" for number in range(1, hd))][:hd]
    for name in names:
        (hd_folder / name).write_text(text)
    for number in range(hdll):
        (hdll_folder / f"sky130_fd_sc_hdll__case{number}.lib.gz").write_bytes(gzip.compress(text.encode()))
    return root


def bench(tmp_path, *arguments, pdk_root=None, path=None):
    env = {**os.environ, "PDK_ROOT": str(pdk_root or fake_kit(tmp_path / "pdk"))}
    if path is not None:
        env["PATH"] = path
    return subprocess.run([sys.executable, str(SCRIPT), "--run", "case", "--out", str(tmp_path / "runs"),
                           "--pin", ",".join(map(str, sorted(os.sched_getaffinity(0)))), *arguments],
                          capture_output=True, text=True, env=env)


# statistics

def test_median_of_odd_and_even_counts():
    assert median([3.0, 1.0, 2.0]) == 2.0
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_medians_of_a_file_in_either_order(order):
    ours, theirs = [run(1.0, kib=3072), run(3.0, kib=1024), run(2.0, kib=2048)], [run(1.0), run(1.0), run(1.0)]
    found = compare("case.lib", [ours[i] for i in order], [theirs[i] for i in order])
    assert (found.time.ours, found.time.ratio) == (2.0, 2.0)
    assert (found.memory.ours, found.memory.theirs, found.memory.ratio) == (2.0, 2.0, 1.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pairwise_ratios_pick_least_and_greatest_in_either_order(order):
    ours, theirs = [run(2.0), run(6.0)], [run(1.0), run(2.0)]
    wall = figures([ours[i] for i in order], [theirs[i] for i in order])[0]
    assert wall.name == "wall (s)"
    assert (wall.pair_least, wall.pair_greatest, wall.pair_median) == (2.0, 3.0, 2.5)
    assert wall.ratio == pytest.approx(4.0 / 1.5)


def test_pairs_are_not_reordered():
    assert pair_ratios([2.0, 6.0], [2.0, 1.0]) == [1.0, 6.0]


def test_memory_is_in_mebibytes():
    peak = figures([run(1.0, kib=3072)], [run(1.0, kib=1024)])[1]
    assert (peak.name, peak.ours, peak.theirs, peak.ratio) == ("peak RSS (MiB)", 3.0, 1.0, 3.0)


@pytest.mark.parametrize("ratio, line, met", [
    (2.0, "ratio 2.00 of at most 2.00: met", True),
    (1.99, "ratio 1.99 of at most 2.00: met", True),
    (2.0000001, "ratio 2.0000001 of at most 2.00: not met", False),
    (2.01, "ratio 2.01 of at most 2.00: not met", False),
])
def test_verdict_just_either_side_of_the_limit(ratio, line, met):
    assert verdict(ratio) == (line, met)


@pytest.mark.parametrize("ours, theirs", [
    ([], []), ([1.0, 2.0], [1.0]), ([1.0], [0.0]), ([float("nan")], [1.0]), ([1.0], [-1.0]), (["1.0"], [1.0]),
])
def test_garbled_or_missing_figures_fail(ours, theirs):
    with pytest.raises(BenchError):
        pair_ratios(ours, theirs)


def test_empty_median_and_bad_ratio_fail():
    with pytest.raises(BenchError):
        median([])
    for ratio in (0.0, float("inf"), float("nan")):
        with pytest.raises(BenchError):
            verdict(ratio)


# the rule over files

@pytest.mark.parametrize("ratio, failed", [(2.0001, True), (1.9999, False)])
def test_time_ratio_just_either_side_of_the_limit(ratio, failed):
    files = [comparison("a.lib", 1.0), comparison("b.lib", ratio)]
    assert [found.name for found in over(files, "time")] == (["b.lib"] if failed else [])


@pytest.mark.parametrize("kib, proposed", [(2049, True), (2047, False)])
def test_memory_row_just_either_side_of_the_limit(kib, proposed):
    row = pending_row([compare("a.lib", [run(1.0, kib=kib)], [run(1.0, kib=1024)])], "case", 21)
    assert (row is not None) == proposed
    if proposed:
        key, reason = row.split(None, 1)
        assert KEY.match(key) and key == "vilscale:liberty:parse-memory"
        assert reason.endswith("on 1 of the 21 kit Liberty files (run case): a.lib 2.0009765625")


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_and_over_in_either_order(order):
    files = [comparison("a.lib", 2.5, 3.0), comparison("b.lib", 3.5, 1.0), comparison("c.lib", 1.0, 4.0)]
    files = [files[i] for i in order]
    assert worst(files, "time").name == "b.lib"
    assert worst(files, "memory").name == "c.lib"
    assert [found.name for found in over(files, "time")] == ["b.lib", "a.lib"]
    assert [found.name for found in over(files, "memory")] == ["c.lib", "a.lib"]
    assert pending_row(files, "case", 3).endswith("on 2 of the 3 kit Liberty files (run case): c.lib 4.00, a.lib 3.00")


def test_no_files_have_no_worst():
    with pytest.raises(BenchError):
        worst([], "time")


# inputs

@pytest.mark.parametrize("count, found", [(17, False), (18, True), (19, False)])
def test_file_count_must_be_exact(tmp_path, count, found):
    for number in range(count):
        (tmp_path / f"case{number:02}.lib").write_text("")
    (tmp_path / "case.lib.gz").write_bytes(b"")
    if found:
        assert len(counted_files(tmp_path, "*.lib", 18)) == 18
    else:
        with pytest.raises(BenchError, match=f"holds {count} files matching"):
            counted_files(tmp_path, "*.lib", 18)


def test_single_line_keeps_the_library():
    text = single_line(SMALL.read_text())
    assert text.count("\n") == 1 and text.endswith("\n")
    assert parse(text) == parse(SMALL)
    assert single_line('values ("1, 2", \\\n    "3, 4");\r\n') == 'values ("1, 2", "3, 4");\n'


# GNU time report

def test_usage_gives_times_memory_and_status(tmp_path):
    report = tmp_path / "run.log.time"
    report.write_text(USAGE)
    assert read_usage(report) == Usage(0.77, 0.05, 53388, 0)
    report.write_text(USAGE.replace("0.77", "0.00").replace("Exit status: 0", "Exit status: 3"))
    assert read_usage(report) == Usage(0.0, 0.05, 53388, 3)


@pytest.mark.parametrize("old, new, place", [
    ("\tMaximum resident set size (kbytes): 53388\n", "", "no line 'Maximum resident set size (kbytes)'"),
    ("\tUser time (seconds): 0.77\n", "", "no line 'User time (seconds)'"),
    ("\tExit status: 0\n", "", "no line 'Exit status'"),
    ("(kbytes): 53388", "(kbytes): 53,388", ":6:"),
    ("(kbytes): 53388", "(kbytes): 0", ":6:"),
    ("(kbytes): 53388", "(kbytes):", ":6:"),
    ("(seconds): 0.77", "(seconds): -0.77", ":2:"),
    ("(seconds): 0.05", "(seconds): nan", ":3:"),
    ("Exit status: 0", "Exit status: zero", ":9:"),
    ("Page size (bytes): 4096", "Exit status: 0", ":9:"),
    (USAGE, "", "no line 'User time (seconds)'"),
])
def test_garbled_or_missing_usage_fails(tmp_path, old, new, place):
    report = tmp_path / "run.log.time"
    report.write_text(USAGE.replace(old, new))
    with pytest.raises(BenchError, match=str(report)) as caught:
        read_usage(report)
    assert place in str(caught.value)


def test_missing_usage_report_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the GNU time report"):
        read_usage(tmp_path / "absent.time")


# timed processes

def test_timed_run_gives_time_cpu_and_peak_memory(tmp_path):
    command = [sys.executable, "-c", "block = bytearray(64 * 2**20); print('Warning: a note')"]
    found = timed_run(command, tmp_path / "run.log")
    assert found.wall_s > 0 and found.cpu_s >= 0
    assert 64 <= found.peak_rss_mib < 4 * 64
    assert found.warnings == ("Warning: a note",)
    assert read_usage(tmp_path / "run.log.time").peak_rss_kib == found.peak_rss_kib


@pytest.mark.parametrize("code", ["raise SystemExit(3)", "print('Error: 164 small.lib line 4, syntax error')"])
def test_failed_run_fails(tmp_path, code):
    with pytest.raises(BenchError):
        timed_run([sys.executable, "-c", code], tmp_path / "run.log")


def test_missing_program_fails(tmp_path):
    with pytest.raises(BenchError, match="exited with status 127"):
        timed_run([str(tmp_path / "nosuchtool")], tmp_path / "run.log")


def test_run_without_a_usage_report_fails(tmp_path, monkeypatch):
    # a stand-in for GNU time that runs the command and writes no report
    fake = tmp_path / "time"
    fake.write_text('#!/bin/sh\nshift 3\nexec "$@"\n')
    fake.chmod(0o755)
    monkeypatch.setattr(bench_module, "GNU_TIME", str(fake))
    with pytest.raises(BenchError, match="cannot read the GNU time report"):
        timed_run([sys.executable, "-c", "pass"], tmp_path / "run.log")


@pytest.mark.parametrize("tool", ["GNU_TIME", "TASKSET"])
def test_missing_timer_or_pinner_fails(tmp_path, monkeypatch, tool):
    monkeypatch.setattr(bench_module, tool, str(tmp_path / "absent"))
    with pytest.raises(BenchError, match=str(tmp_path / "absent")):
        timed_run([sys.executable, "-c", "pass"], tmp_path / "run.log", cpus={min(os.sched_getaffinity(0))})


def test_pinned_run_sees_only_its_cpus(tmp_path):
    cpu = min(os.sched_getaffinity(0))
    timed_run([sys.executable, "-c", "import os; print(sorted(os.sched_getaffinity(0)))"], tmp_path / "run.log",
              cpus={cpu})
    assert (tmp_path / "run.log").read_text().strip() == f"[{cpu}]"


# the study on a stand-in kit of our small library

def test_bench_reports_every_kit_file_and_the_single_line_file(tmp_path):
    completed = bench(tmp_path, "--pairs", "2", "--single-line")
    assert completed.returncode in (0, 1), completed.stderr
    text = (tmp_path / "runs" / "case.md").read_text()
    assert text.startswith("# Run case: Liberty parse benchmark over the kit files\n")
    results = text.split("## Results")[1].split("## Single-line file")[0]
    assert sum(line.startswith("| sky130_fd_sc_hd") for line in results.splitlines()) == 21
    assert "then 2 counted pairs" in text and "at commit " in text and "Every process was pinned to CPUs" in text
    assert f"| {SINGLE_LINE_SOURCE} on one line | " in text.split("## Single-line file")[1]
    assert "| sky130_fd_sc_hd__case01.lib | 1 | ours | " in text
    assert "| sky130_fd_sc_hd__case01.lib | 2 | OpenSTA | " in text
    assert sum(line.startswith("| sky130_fd_sc_hd") for line in text.split("## Runs")[1].splitlines()) == 22 * 2
    summary = completed.stdout.splitlines()[-2]
    if completed.returncode == 0:
        assert summary == "21 of 21 kit files within 2 times OpenSTA's wall time"
    else:
        assert re.fullmatch(r"([0-9]|1[0-9]|20) of 21 kit files within 2 times OpenSTA's wall time", summary)
        assert "The rule is not met." in text


def test_bench_fails_a_file_over_the_limit_and_proposes_a_memory_row(tmp_path):
    # an OpenSTA stand-in that does nothing is far faster and smaller than our reader
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "sta").write_text("#!/bin/sh\nexit 0\n")
    (folder / "sta").chmod(0o755)
    completed = bench(tmp_path, "--pairs", "1", path=f"{folder}:{os.environ['PATH']}")
    assert completed.returncode == 1, completed.stderr
    text = (tmp_path / "runs" / "case.md").read_text()
    assert "The rule is not met. 21 of the 21 files are over the limit:" in text
    assert "    vilscale:liberty:parse-memory  " in text
    assert "proposed pending row: vilscale:liberty:parse-memory  " in completed.stdout
    assert "0 of 21 kit files within 2 times OpenSTA's wall time" in completed.stdout


@pytest.mark.parametrize("hd, hdll", [(17, 3), (19, 3), (18, 2), (18, 4)])
def test_bench_fails_on_a_wrong_file_count(tmp_path, hd, hdll):
    completed = bench(tmp_path, pdk_root=fake_kit(tmp_path / "pdk", hd, hdll))
    assert completed.returncode == 2
    assert f"holds {hd if hd != 18 else hdll} files matching" in completed.stderr
    assert len(completed.stderr.splitlines()) == 1
    assert not (tmp_path / "runs" / "case.md").exists()


def test_bench_fails_on_a_garbled_file_or_a_missing_tool(tmp_path):
    kit = fake_kit(tmp_path / "pdk")
    garbled = kit / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__case01.lib"
    garbled.write_text(SMALL.read_text().replace("}", "", 1))
    completed = bench(tmp_path, pdk_root=kit)
    assert completed.returncode == 2 and "exited with status" in completed.stderr
    assert len(completed.stderr.splitlines()) == 1

    kit = fake_kit(tmp_path / "whole")
    completed = bench(tmp_path, pdk_root=kit, path=str(tmp_path))
    assert completed.returncode == 2 and "sta" in completed.stderr
    completed = bench(tmp_path, "--pin", str(os.cpu_count() + 1), pdk_root=kit)
    assert completed.returncode == 2 and "not available" in completed.stderr
    completed = bench(tmp_path, "--pairs", "0", pdk_root=kit)
    assert completed.returncode == 2 and "not a positive count" in completed.stderr
    assert not (tmp_path / "runs" / "case.md").exists()


def test_bench_leaves_the_reader_to_the_timed_process():
    code = ("import importlib.util, sys; spec = importlib.util.spec_from_file_location('bench', sys.argv[1]); "
            "spec.loader.exec_module(importlib.util.module_from_spec(spec)); "
            "print(sorted(name for name in sys.modules if name.startswith('vilscale.liberty') or name == 'numpy'))")
    completed = subprocess.run([sys.executable, "-c", code, str(SCRIPT)], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.strip() == "[]"


def test_commit_names_the_checkout_and_marks_changes(tmp_path):
    from vilscale.check.bench import commit
    run = lambda *command: subprocess.run(["git", "-C", str(tmp_path), *command], check=True, capture_output=True)
    run("init", "-q")
    (tmp_path / "kept").mkdir()
    (tmp_path / "kept" / "a.py").write_text("a = 1\n")
    (tmp_path / "other.txt").write_text("x\n")
    run("add", ".")
    run("-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "-C", str(tmp_path), "rev-parse", "HEAD"], capture_output=True,
                          text=True).stdout.strip()
    (tmp_path / "other.txt").write_text("y\n")
    assert commit(tmp_path, "kept") == head
    (tmp_path / "kept" / "a.py").write_text("a = 2\n")
    assert commit(tmp_path, "kept") == head + "+changes"


def test_commit_outside_a_checkout_fails(tmp_path):
    from vilscale.check.bench import BenchError, commit
    with pytest.raises(BenchError, match="git status"):
        commit(tmp_path, "vilscale")
