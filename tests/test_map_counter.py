import importlib.util

import pytest
from conftest import ROOT

from vilscale.check.mapping import CLEAR_FLOP

SCRIPT = ROOT / "studies" / "map_counter.py"
CASES = ROOT / "tests" / "cases" / "mapping"

spec = importlib.util.spec_from_file_location("map_counter", SCRIPT)
map_counter = importlib.util.module_from_spec(spec)
spec.loader.exec_module(map_counter)


def test_a_refused_library_is_reported_with_its_line(tmp_path):
    case = CASES / "no_clear.lib"
    assert map_counter.main(["--run", "case", "--library", f"noclear={case}", "--build", str(tmp_path / "build"),
                             "--out", str(tmp_path)]) == 0
    report = (tmp_path / "case.md").read_text()
    assert report.startswith("# Run case: designs/counter.v mapped with Yosys and timed in OpenSTA\n")
    assert "| noclear | refused before Yosys ran | | | | |" in report
    assert f"    {case}: the library lacks {CLEAR_FLOP}" in report
    assert "--library noclear=" in report


@pytest.mark.parametrize("argv", [
    ["--run", "case"],
    ["--run", "case", "--library", "no-label.lib"],
    ["--run", "case", "--library", "a/b=x.lib"],
    ["--run", "../case", "--kit-cells"],
])
def test_bad_arguments_end_the_study(argv, tmp_path, capsys):
    with pytest.raises(SystemExit) as caught:
        map_counter.main(argv + ["--out", str(tmp_path)])
    assert caught.value.code == 2
    assert list(tmp_path.iterdir()) == []


def test_an_unwritable_report_ends_the_study(tmp_path, capsys):
    blocker = tmp_path / "file"
    blocker.write_text("")
    assert map_counter.main(["--run", "case", "--library", f"noclear={CASES / 'no_clear.lib'}",
                             "--out", str(blocker)]) == 2
    assert capsys.readouterr().err.startswith("map_counter: ")
