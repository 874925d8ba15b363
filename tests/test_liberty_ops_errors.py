import sys
from pathlib import Path

import pytest

from vilscale.cli import main
from vilscale.liberty import Comment, parse_file, parse_text, write
from vilscale.liberty.edit import EditError, scale, set_attribute
from vilscale.liberty.merge import MergeError, merge
from vilscale.liberty.subset import SubsetError, subset
from vilscale.liberty.twins import TwinError

CASES = Path(__file__).parent / "cases" / "liberty"
OPS = CASES / "ops_case.lib"
HD = CASES / "merge_hd.lib"
HDLL = CASES / "merge_hdll.lib"
HDLL_PS = CASES / "merge_hdll_ps.lib"

INV_HD = "sky130_fd_sc_hd__inv_1"
INV_HDLL = "sky130_fd_sc_hdll__inv_2"
AREA = "cell(ops_inv)/area"
TRANSITION = "cell(ops_inv)/pin(Y)/timing/rise_transition"


def copy(tmp_path, source, *replacements):
    """A case written to tmp_path under its own name, with each (old, new) text replaced once."""
    text = source.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / source.name
    path.write_text(text)
    return path


def line_of(path, text):
    [number] = [index for index, line in enumerate(path.read_text().splitlines(), 1) if text in line]
    return number


def names(error, path, line):
    assert (error.filename, error.line) == (str(path), line)
    assert str(error).startswith(f"{path}:{line}: ")


def cli_fails(tmp_path, capsys, argv, out):
    assert main(argv) == 2
    err = capsys.readouterr().err
    assert len(err.splitlines()) == 1, err
    assert not out.exists()
    return err


# A library name that would end the merge comment early

NOKIT = ('library ("merge_hdll")', 'library ("nokit*/x")')


def comments(library):
    return [child.text for child in library.children if type(child) is Comment]


def test_second_library_named_with_a_comment_end_is_merged():
    library, _ = merge(parse_file(HD), parse_text(HDLL.read_text().replace(*NOKIT)))
    text = write(library)
    assert parse_text(text) == library
    assert comments(library)[-1] == (" Cells below merged from the second library, converted to the units and slew "
                                     "derate of the first (transitions times 0.75). ")
    assert [cell.name for cell in parse_text(text).findall("cell")] == [INV_HD, INV_HDLL, "sky130_fd_sc_hdll__dfxtp_1"]

    # a name without the end mark stays in the comment
    library, _ = merge(parse_file(HD), parse_text(HDLL.read_text().replace(*NOKIT).replace("*/x", "/x")))
    assert comments(library)[-1] == (" Cells below merged from nokit/x, converted to the units and slew derate of "
                                     "merge_hd (transitions times 0.75). ")


def test_first_library_named_with_a_comment_end_is_merged():
    first = parse_text(HD.read_text().replace('library ("merge_hd")', 'library ("nokit*/x")'))
    library, _ = merge(first, parse_file(HDLL))
    assert parse_text(write(library)) == library
    assert "nokit" not in comments(library)[-1]


def test_cli_merge_of_a_second_library_named_with_a_comment_end(tmp_path, capsys):
    second = copy(tmp_path, HDLL, NOKIT)
    out = tmp_path / "merged.lib"
    assert main(["lib", "merge", str(HD), str(second), "--out", str(out)]) in (0, None)
    assert capsys.readouterr().err == ""
    assert parse_file(out).name == "merge_hd"


# Subset errors name the file and the line

def test_subset_with_a_missing_cell_names_the_library_file_and_line():
    with pytest.raises(SubsetError) as caught:
        subset(parse_file(OPS), ["ops_inv", "ops_nand"])
    names(caught.value, OPS, 2)
    assert caught.value.message == "library vilscale_ops has no cell ops_nand"


def test_cli_subset_with_a_missing_cell_names_the_library_file_and_line(tmp_path, capsys):
    out = tmp_path / "cut.lib"
    err = cli_fails(tmp_path, capsys, ["lib", "subset", str(OPS), "--cells", "ops_nand", "--out", str(out)], out)
    assert err == f"vilscale lib subset: error: {OPS}:2: library vilscale_ops has no cell ops_nand\n"


# Merge errors name the file and the line

def test_unknown_quantity_names_the_second_file_and_line(tmp_path):
    second = copy(tmp_path, HDLL_PS, ("area : 5.0;", "area : 5.0;\n        vilscale_weight : 3;"))
    with pytest.raises(MergeError) as caught:
        merge(parse_file(HD), parse_file(second))
    names(caught.value, second, line_of(second, "vilscale_weight"))
    assert "cannot convert vilscale_weight in cell sky130_fd_sc_hdll__inv_2: its quantity is unknown" \
        in caught.value.message


def test_cli_merge_with_an_unknown_quantity_names_the_file_and_line(tmp_path, capsys):
    second = copy(tmp_path, HDLL_PS, ("area : 5.0;", "area : 5.0;\n        vilscale_weight : 3;"))
    out = tmp_path / "merged.lib"
    err = cli_fails(tmp_path, capsys, ["lib", "merge", str(HD), str(second), "--out", str(out)], out)
    assert err.startswith(f"vilscale lib merge: error: {second}:{line_of(second, 'vilscale_weight')}: cannot convert")


def test_unknown_table_variable_names_its_line(tmp_path):
    second = copy(tmp_path, HDLL, ('variable_2 : "constrained_pin_transition";', 'variable_2 : "nokit_variable";'))
    with pytest.raises(MergeError) as caught:
        merge(parse_file(HD), parse_file(second))
    names(caught.value, second, line_of(second, "nokit_variable"))
    assert "table variable nokit_variable has no known quantity" in caught.value.message


def test_missing_wanted_cell_names_the_first_library(tmp_path):
    with pytest.raises(TwinError) as caught:
        merge(parse_file(HD), parse_file(HDLL), wanted=[INV_HD, "sky130_fd_sc_hd__xor3_1"])
    names(caught.value, HD, 2)
    assert caught.value.message.startswith("sky130_fd_sc_hd__xor3_1: neither its twin")


def test_replacement_candidate_without_pins_names_its_file_and_line(tmp_path):
    first = copy(tmp_path, HD, ('pin ("A")', 'pg_pin ("A")'), ('pin ("Y")', 'pg_pin ("Y")'))
    with pytest.raises(TwinError) as caught:
        merge(parse_file(first), parse_file(HDLL), wanted=[INV_HDLL], refused={INV_HDLL: "extra devices"})
    names(caught.value, first, line_of(first, f'cell ("{INV_HD}")'))
    assert caught.value.message == f"cell {INV_HD} has no pins"


def test_differing_header_value_names_the_second_file_and_line(tmp_path):
    second = copy(tmp_path, HDLL, ("input_threshold_pct_rise : 50.0;", "input_threshold_pct_rise : 40.0;"))
    with pytest.raises(MergeError) as caught:
        merge(parse_file(HD), parse_file(second))
    names(caught.value, second, line_of(second, "input_threshold_pct_rise"))


def test_differing_operating_voltage_names_the_operating_conditions(tmp_path):
    second = copy(tmp_path, HDLL, ("        voltage : 1.8;", "        voltage : 1.6;"))
    with pytest.raises(MergeError, match=r"operating voltage \(V\) differs") as caught:
        merge(parse_file(HD), parse_file(second))
    names(caught.value, second, line_of(second, "operating_conditions ("))


def test_cell_in_both_libraries_names_the_second_cell(tmp_path):
    second = copy(tmp_path, HDLL, (f'cell ("{INV_HDLL}")', f'cell ("{INV_HD}")'))
    with pytest.raises(MergeError) as caught:
        merge(parse_file(HD), parse_file(second))
    names(caught.value, second, line_of(second, f'cell ("{INV_HD}")'))


# Merge conversions that would lose a value

def test_conversion_that_underflows_a_value_fails(tmp_path):
    second = copy(tmp_path, HDLL_PS, ("max_transition : 2000;", "max_transition : 1e-321;"))
    with pytest.raises(MergeError) as caught:
        merge(parse_file(HD), parse_file(second))
    names(caught.value, second, line_of(second, "max_transition"))
    assert "the value 1e-321 times 0.00075 is zero, and a non-zero value would be lost" in caught.value.message

    # four decades higher the value survives as a subnormal number
    second = copy(tmp_path, HDLL_PS, ("max_transition : 2000;", "max_transition : 1e-317;"))
    library, _ = merge(parse_file(HD), parse_file(second))
    assert library.find("cell", INV_HDLL).find("pin", "A").number("max_transition") > 0.0


def test_conversion_that_overflows_a_value_fails(tmp_path):
    second = copy(tmp_path, HD, ("max_transition : 1.5;", "max_transition : 1e306;"))
    with pytest.raises(MergeError) as caught:
        merge(parse_file(HDLL_PS), parse_file(second))
    names(caught.value, second, line_of(second, "max_transition"))
    assert "the value 1e306 times 1333.33 is out of range" in caught.value.message


# Scale errors name the path and the value

def test_scale_that_overflows_a_value_fails():
    library = parse_file(OPS)
    with pytest.raises(EditError) as caught:
        scale(library, AREA, 1e308)
    names(caught.value, OPS, line_of(OPS, "area : 4.0;"))
    assert caught.value.message == "cannot scale 'cell(ops_inv)/area': the value 4.0 times 1e+308 is out of range"
    assert library == parse_file(OPS)

    assert scale(library, AREA, 2.5e307) == 1
    assert library.find("cell", "ops_inv").attr("area") == "1e+308"


def test_scale_whose_written_product_would_overflow_fails():
    # the product is the largest double, which ten written digits round past the range
    with pytest.raises(EditError, match=r"the value 4.0 times .* is out of range"):
        scale(parse_file(OPS), AREA, sys.float_info.max / 4.0)


def test_scale_by_a_factor_that_underflows_to_zero_fails():
    library = parse_file(OPS)
    with pytest.raises(EditError) as caught:
        scale(library, AREA, 1e-330)
    assert caught.value.message == ("cannot scale 'cell(ops_inv)/area': the value 4.0 times 0 is zero, "
                                    "and a non-zero value would be lost")
    assert library == parse_file(OPS)

    # a zero stays zero, so it is no loss
    set_attribute(library, AREA, "0")
    assert scale(library, AREA, 1e-330) == 1
    assert library.find("cell", "ops_inv").attr("area") == "0"


def test_scale_that_underflows_a_table_value_fails():
    library = parse_file(OPS)
    with pytest.raises(EditError) as caught:
        scale(library, TRANSITION, 1e-322)
    assert caught.value.message == (f"cannot scale '{TRANSITION}': the value 0.01 times 1e-322 is zero, "
                                    "and a non-zero value would be lost")
    assert caught.value.line == line_of(OPS, 'values ("0.01, 0.25", \\')
    assert library == parse_file(OPS)

    # ten times larger, 0.01 becomes 1e-323, a subnormal number that is not zero
    assert scale(library, TRANSITION, 1e-321) == 1


def test_scale_fails_before_it_changes_any_node():
    # ops_reg's area of 20.0 overflows where ops_inv's of 4.0 does not
    library = parse_file(OPS)
    with pytest.raises(EditError, match=r"the value 20.0 times 1e\+307 is out of range"):
        scale(library, "cell(*)/area", 1e307 * 1.0)
    assert library == parse_file(OPS)


@pytest.mark.parametrize("factor, problem", [
    ("1e308", "the value 4.0 times 1e+308 is out of range"),
    ("1e-330", "the value 4.0 times 0 is zero, and a non-zero value would be lost"),
])
def test_cli_scale_that_loses_a_value_writes_nothing(tmp_path, capsys, factor, problem):
    out = tmp_path / "edited.lib"
    err = cli_fails(tmp_path, capsys, ["lib", "edit", str(OPS), "--scale", f"{AREA}={factor}", "--out", str(out)],
                    out)
    assert err == f"vilscale lib edit: error: {OPS}:{line_of(OPS, 'area : 4.0;')}: cannot scale '{AREA}': {problem}\n"
    assert list(tmp_path.iterdir()) == []
