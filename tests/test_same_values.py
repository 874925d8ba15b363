import pytest

from vilscale.check.same import differences
from vilscale.liberty.tree import LibertyError

SMALL = "tests/cases/same/small.lib"


def variant(tmp_path, old, new, name="other.lib"):
    text = open(SMALL).read()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_run_name_and_comments_are_left_aside(tmp_path):
    other = variant(tmp_path, '"first"', '"second"')
    other.write_text(other.read_text().replace("a two-cell library", "another comment"))
    assert differences(SMALL, other) == []


@pytest.mark.parametrize("old, new", [("0.090, 0.610", "0.090, 0.611"), ("0.090, 0.610", "0.0900, 0.610")])
def test_a_value_that_moved_is_a_difference_in_either_order(tmp_path, old, new):
    other = variant(tmp_path, old, new)
    for first, second in ((SMALL, other), (other, SMALL)):
        found = differences(first, second)
        assert len(found) == 1 and "cell_rise" in found[0] and "values" in found[0]


def test_a_missing_attribute_or_cell_is_a_difference(tmp_path):
    other = variant(tmp_path, "    area : 3.75;\n", "")
    assert differences(SMALL, other) and differences(other, SMALL)
    renamed = variant(tmp_path, "nokit__inv_1", "nokit__inv_2", "renamed.lib")
    assert "nokit__inv_1" in differences(SMALL, renamed)[0]


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises((LibertyError, OSError)):
        differences(SMALL, tmp_path / "absent.lib")
    garbled = variant(tmp_path, 'values("0.020, 0.400", "0.090, 0.610");', 'values("0.020, 0.400", "0.090, 0.610";')
    with pytest.raises(LibertyError):
        differences(SMALL, garbled)
