import argparse
import re
import tomllib
from importlib.resources import files
from pathlib import Path

import pytest

import vilscale.netlist
from vilscale.char.corner import Corner
from vilscale.cli import main, parser
from vilscale.kit import LIBRARIES, kit_liberty
from vilscale.spice.deck import DeckError, render

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "sample.toml"


# Job count

@pytest.mark.parametrize("value, message", [("0", "must be at least 1, not 0"),
                                            ("-1", "must be at least 1, not -1"),
                                            ("two", "not a whole number: 'two'")])
def test_bad_job_count_is_a_usage_error(capsys, value, message):
    with pytest.raises(SystemExit) as caught:
        parser().parse_args(["char", "sky130_fd_sc_hd__inv_8", "--jobs", value])
    assert caught.value.code == 2
    assert f"argument --jobs: {message}" in capsys.readouterr().err


def test_one_job_is_accepted():
    assert parser().parse_args(["char", "sky130_fd_sc_hd__inv_8", "--jobs", "1"]).jobs == 1


# Unknown kit library

def test_unknown_library_fails_before_extraction(monkeypatch, capsys):
    def extraction(*arguments, **options):
        raise AssertionError("signoff extract was called")

    monkeypatch.setattr(vilscale.netlist.subprocess, "run", extraction)
    assert main(["netlist", "sky130_fd_sc_hd__inv_8", "nokit__inv_8"]) == 2
    error = capsys.readouterr().err
    assert "vilscale netlist: error: unknown kit library for nokit__inv_8;" in error
    assert "sky130_fd_sc_hd__inv_8" not in error.split(";")[0]
    assert "refused" not in error


# Cells the kit does not hold

def no_extraction(monkeypatch):
    def extraction(*arguments, **options):
        raise AssertionError("signoff extract was called")

    monkeypatch.setattr(vilscale.netlist.subprocess, "run", extraction)


@pytest.mark.parametrize("cell, library", [("sky130_fd_sc_hd__nosuch_1", "sky130_fd_sc_hd"),
                                           ("sky130_fd_sc_hdll__nosuch_1", "sky130_fd_sc_hdll")])
def test_cell_missing_from_the_kit_fails_before_extraction(monkeypatch, capsys, kit, cell, library):
    no_extraction(monkeypatch)
    assert main(["netlist", "sky130_fd_sc_hd__inv_8", cell, "--config", str(CONFIG)]) == 2
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"vilscale netlist: error: {cell}: no such cell in {library} (no MACRO in ")


def test_netlist_folder_that_is_a_file_fails_before_extraction(monkeypatch, capsys, tmp_path):
    no_extraction(monkeypatch)
    (tmp_path / "extracted").write_text("")
    assert main(["netlist", "sky130_fd_sc_hd__inv_8", "--config", str(CONFIG), "--out", str(tmp_path / "extracted")]) == 2
    assert capsys.readouterr().err == f"vilscale netlist: error: {tmp_path / 'extracted'}: is a file, not a folder\n"


# Outputs

SMALL = ROOT / "tests" / "cases" / "liberty" / "small.lib"
MERGE = [str(ROOT / "tests" / "cases" / "liberty" / name) for name in ("merge_hd.lib", "merge_hdll.lib")]


def writers(out):
    """Every command that writes one file, each writing to out."""
    return {
        "subset": ["lib", "subset", str(SMALL), "--cells", "small_inv", "--out", str(out)],
        "edit": ["lib", "edit", str(SMALL), "--set", "cell(small_inv)/area=4", "--out", str(out)],
        "merge": ["lib", "merge", *MERGE, "--out", str(out)],
        "report": ["report", "--run", "20261220-sample", "--library-report",
                   str(ROOT / "tests" / "cases" / "report" / "library.report.json"), "--out", str(out)],
    }


@pytest.mark.parametrize("command", ["subset", "edit", "merge", "report"])
@pytest.mark.parametrize("place", ["folder", "below a file", "not writable"])
def test_unwritable_out_is_one_line_and_leaves_nothing_behind(tmp_path, capsys, command, place):
    work = tmp_path / "work"
    work.mkdir()
    if place == "folder":
        out = work / "out"
        out.mkdir()
        reason = "is a folder, not a file"
    elif place == "below a file":
        (work / "file").write_text("")
        out = work / "file" / "out"
        reason = f"{work / 'file'} is a file, not a folder"
    else:
        out = Path("/proc/vilscale/out")
        reason = "can't write: "
    before = sorted(work.rglob("*"))
    assert main(writers(out)[command]) == 2
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"vilscale {'lib ' if command != 'report' else ''}{command}: error: {out}: {reason}")
    assert sorted(work.rglob("*")) == before


def test_twins_list_that_is_a_folder_writes_no_library(tmp_path, capsys):
    (tmp_path / "twins.csv").mkdir()
    assert main(["lib", "merge", *MERGE, "--out", str(tmp_path / "merged.lib"),
                 "--twins", str(tmp_path / "twins.csv")]) == 2
    assert capsys.readouterr().err == f"vilscale lib merge: error: {tmp_path / 'twins.csv'}: is a folder, not a file\n"
    assert [path.name for path in tmp_path.iterdir()] == ["twins.csv"]


def test_library_and_twins_list_on_one_path_fail(tmp_path, capsys):
    out = tmp_path / "merged.lib"
    assert main(["lib", "merge", *MERGE, "--out", str(out), "--twins", str(out)]) == 2
    assert capsys.readouterr().err == f"vilscale lib merge: error: {out}: given for two outputs\n"
    assert list(tmp_path.iterdir()) == []


def test_model_copy_below_a_file_is_one_line(extracted, tmp_path, capsys):
    (tmp_path / "models").write_text("")
    assert main(["models", str(extracted["sky130_fd_sc_hd__inv_8"]), "--out", str(tmp_path / "models")]) == 2
    assert capsys.readouterr().err == (f"vilscale models: error: {tmp_path / 'models' / 'sky130.lib.spice'}: "
                                       f"{tmp_path / 'models'} is a file, not a folder\n")


# Garbled inputs

def test_model_section_given_twice_fails(extracted, tmp_path, capsys):
    assert main(["models", str(extracted["sky130_fd_sc_hd__inv_8"]), "--section", "tt", "--section", "tt",
                 "--out", str(tmp_path)]) == 2
    assert capsys.readouterr().err == "vilscale models: error: section tt given twice\n"
    assert list(tmp_path.iterdir()) == []


@pytest.fixture
def undecodable(tmp_path):
    path = tmp_path / "undecodable"
    path.write_bytes(b"first line\nsecond \xff line\n")
    return path


@pytest.mark.parametrize("command", [
    ["models", "{file}", "--out", "{folder}"],
    ["pending", "--file", "{file}"],
    ["char", "sky130_fd_sc_hd__inv_8", "--pending", "{file}"],
    ["report", "--run", "x", "--library-report", "{file}", "--out", "{folder}/run.md"],
])
def test_text_that_is_not_utf8_names_its_line(undecodable, capsys, command):
    arguments = [word.format(file=undecodable, folder=undecodable.parent) for word in command]
    assert main(arguments) == 2
    assert capsys.readouterr().err == f"vilscale {command[0]}: error: {undecodable}:2: not UTF-8 text\n"
    assert [path.name for path in undecodable.parent.iterdir()] == ["undecodable"]


# Commands and paths

def subcommands():
    action = next(item for item in parser()._actions if isinstance(item, argparse._SubParsersAction))
    return action.choices


def options(command):
    return {option for action in command._actions for option in action.option_strings
            if option.startswith("--") and option != "--help"}


def parser_options():
    """Long options of every command, with lib's operations as `lib OPERATION`."""
    found = {}
    for name, command in subcommands().items():
        if name == "lib":
            action = next(item for item in command._actions if isinstance(item, argparse._SubParsersAction))
            found.update({f"lib {operation}": options(sub) for operation, sub in action.choices.items()})
        else:
            found[name] = options(command)
    return found


def readme_options():
    section = (ROOT / "README.md").read_text().split("## Commands", 1)[1].split("\n## ", 1)[0]
    found = {}
    for usage in re.findall(r"^\| `(vilscale [^`]*)`", section, re.M):
        words = usage.split()
        name = " ".join(words[1:3]) if words[1] == "lib" else words[1]
        found[name] = set(re.findall(r"--[a-z][a-z-]*", usage))
    return found


def test_readme_gives_every_option_of_every_command():
    assert readme_options() == parser_options()


def test_corner_help_names_the_form():
    text = subcommands()["char"].format_help()
    assert "tt_025C_1v80" in text and "PROCESS_TEMPC_VOLTS" in text


def test_corner_examples_of_the_help_are_shipped_by_every_kit_library(kit):
    text = " ".join(subcommands()["char"].format_help().split())
    examples = re.findall(r"\b(?:tt|ss|ff|sf|fs)_n?\d+C_\dv\d+\b", text)
    assert len(examples) >= 2
    for name in examples:
        corner = Corner.parse(name)
        assert f"--section {corner.section}" in text
        for library in LIBRARIES:
            assert kit_liberty(library, corner.name).is_file()


def test_run_id_is_one_path_component(capsys):
    with pytest.raises(SystemExit) as caught:
        parser().parse_args(["report", "--run", "../x", "--library-report", "a.json"])
    assert caught.value.code == 2
    assert "argument --run: not a run id" in capsys.readouterr().err
    assert parser().parse_args(["char", "sky130_fd_sc_hd__inv_8", "--run", "20261221-sample"]).run == "20261221-sample"


def test_libraries_go_to_build_liberty(monkeypatch, tmp_path):
    import vilscale.char.flow
    seen = {}

    def characterise(cells, corner, run, out, jobs=None, build="build", criterion="push_out", fraction=0.10):
        seen["out"] = out
        seen["criterion"] = criterion, fraction
        return [(Path(out) / "library.lib", {"left_out": {}, "left_out_arcs": []})]

    monkeypatch.setattr(vilscale.char.flow, "characterise", characterise)
    pending = tmp_path / "pending"
    pending.write_text("")
    assert main(["char", "sky130_fd_sc_hd__inv_8", "--pending", str(pending)]) == 0
    assert seen["out"] == "build/liberty/tt_025C_1v80"
    assert seen["criterion"] == ("push_out", 0.10)

    sample = tomllib.loads((ROOT / "signoff" / "sample.toml").read_text())["corner"][0]
    corner = sample["name"]
    assert sample["lib"] == [f"build/liberty/{corner}/vilscale_merged__{corner}.lib"]


# Deck templates as package data

def test_every_template_ships_with_the_package():
    templates = sorted(path.name for path in (ROOT / "decks").glob("*.sp"))
    assert templates
    shipped = sorted(item.name for item in files("vilscale.decks").iterdir() if item.name.endswith(".sp"))
    assert shipped == templates
    with pytest.raises(DeckError, match="deck template not found"):
        render("nodeck.sp", {})


def test_pyproject_lists_every_package():
    setuptools = tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]
    packages = {".".join(path.parent.relative_to(ROOT).parts) for path in (ROOT / "vilscale").rglob("__init__.py")}
    assert set(setuptools["packages"]) == packages | {"vilscale.decks"}
    assert setuptools["package-dir"] == {"vilscale.decks": "decks"}
    assert setuptools["package-data"] == {"vilscale.decks": ["*.sp"]}
