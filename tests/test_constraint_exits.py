import pytest

import vilscale.char.flow
from vilscale.cli import main

CELL = "sky130_fd_sc_hd__dfrtp_1"
KEY = f"vilscale:gate:{CELL}/D/setup_rising/rise"


@pytest.fixture
def gate_missed(monkeypatch, tmp_path):
    """char with a stub flow whose off-grid check missed on the flop; returns the pending list path."""
    def characterise(cells, corner, run, out, jobs=None, build="build", **options):
        reason = "D/setup_rising/rise: off-grid point (1, 1) ns bisected 2.100 ps apart, past 2 ps"
        report = {"left_out": {CELL: [reason]}, "left_out_arcs": [], "gate_misses": [{"key": KEY, "reason": reason}]}
        return [(tmp_path / "library.lib", report)]

    monkeypatch.setattr(vilscale.char.flow, "characterise", characterise)
    return tmp_path / "pending"


def test_gate_miss_fails_even_with_its_cell_on_the_pending_list(gate_missed, capsys):
    gate_missed.write_text(f"vilscale:cell:{CELL}  left out for another reason\n")
    assert main(["char", CELL, "--pending", str(gate_missed)]) == 1
    assert f"accuracy gate {KEY} failed" in capsys.readouterr().err


def test_both_constraint_files_at_once_are_refused(tmp_path, capsys):
    assert main(["char", CELL, "--constraints", str(tmp_path / "a.json"),
                 "--constraints-out", str(tmp_path / "b.json")]) == 2
    [line] = capsys.readouterr().err.splitlines()
    assert line == "vilscale char: error: --constraints and --constraints-out can't be given together"


def test_garbled_constraint_file_is_one_line_naming_file_and_line(tmp_path, capsys):
    path = tmp_path / "tables.json"
    path.write_text('{\n "format": "vilscale constraint tables 1",\n "run" "x"\n}\n')
    assert main(["char", CELL, "--constraints", str(path), "--out", str(tmp_path / "lib")]) == 2
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith(f"vilscale char: error: {path}:3: not JSON")
    assert not (tmp_path / "lib").exists()
