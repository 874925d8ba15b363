import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vilscale.report import ReportError, read_stages

ROOT = Path(__file__).resolve().parents[1]
STAGE = ROOT / "scripts" / "stage"


def stage(folder, name, run, command=("true",)):
    env = dict(os.environ)
    env.pop("STAGE_RUN", None)
    if run is not None:
        env["STAGE_RUN"] = run
    return subprocess.run([str(STAGE), name, *command], cwd=folder, env=env, capture_output=True, text=True)


def names(folder):
    return [line.split("\t")[0] for line in (folder / "build" / "stages.tsv").read_text().splitlines()]


def test_stages_of_one_run_are_kept_together(tmp_path):
    stage(tmp_path, "pytest", "first")
    assert stage(tmp_path, "characterise", "first", ("false",)).returncode == 1
    assert names(tmp_path) == ["pytest", "characterise"]
    assert (tmp_path / "build" / "stages.tsv").read_text().splitlines()[1].endswith("\t1")


def test_a_new_run_starts_the_list_afresh(tmp_path):
    stage(tmp_path, "pytest", "first")
    stage(tmp_path, "characterise", "first")
    with open(tmp_path / "build" / "stages.tsv", "a") as stages:
        stages.write("total\t10\t0\n")
    stage(tmp_path, "characterise", "second")
    assert names(tmp_path) == ["characterise"]
    read_stages(tmp_path / "build" / "stages.tsv")


def test_a_stage_outside_make_appends(tmp_path):
    stage(tmp_path, "pytest", "first")
    stage(tmp_path, "pytest", None)
    assert names(tmp_path) == ["pytest", "pytest"]
    with pytest.raises(ReportError, match=r"stages.tsv:2: a second stage pytest, after the one on line 1"):
        read_stages(tmp_path / "build" / "stages.tsv")


@pytest.fixture
def project(tmp_path):
    """A copy of scripts/stage beside a Makefile with the flow's run id and two stages of its own."""
    (tmp_path / "scripts").mkdir()
    shutil.copy(STAGE, tmp_path / "scripts" / "stage")
    run_id = next(line for line in (ROOT / "Makefile").read_text().splitlines() if "STAGE_RUN" in line
                  and not line.startswith("#"))
    assert re.match(r"export STAGE_RUN :=", run_id)
    (tmp_path / "Makefile").write_text(
        f"{run_id}\n\n"
        "first:\n\tscripts/stage first true\n\n"
        "second: first\n\tscripts/stage second true\n\n"
        "report:\n\t@cat build/stages.tsv\n")
    return tmp_path


def make(folder, *targets):
    env = {key: value for key, value in os.environ.items() if key not in ("STAGE_RUN", "MAKEFLAGS", "MAKELEVEL")}
    completed = subprocess.run(["make", "-s", *targets], cwd=folder, env=env, capture_output=True, text=True)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return completed.stdout


def test_each_make_run_starts_the_list_afresh_and_a_report_keeps_it(project):
    make(project, "second")
    make(project, "second")
    assert names(project) == ["first", "second"]

    # as in .ci/run: the total line, then a make run that starts no stage
    with open(project / "build" / "stages.tsv", "a") as stages:
        stages.write("total\t3\t0\n")
    assert [line.split("\t")[0] for line in make(project, "report").splitlines()] == ["first", "second", "total"]
    assert names(project) == ["first", "second", "total"]
