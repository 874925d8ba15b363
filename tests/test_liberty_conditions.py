import shutil
import subprocess
from pathlib import Path

import pytest

from vilscale.cli import main
from vilscale.liberty import Attribute, LibertyError, parse, parse_file, parse_text, write, write_file
from vilscale.liberty.conditions import ConditionCheck, check_tree, sdf_names, when_names
from vilscale.liberty.edit import delete, set_attribute

from kit_files import HD_TT, HDLL_TT

CASES = Path(__file__).parent / "cases" / "liberty"
KIT_FORMS = CASES / "cond_kit_forms.lib"
PINS = CASES / "cond_pins.lib"


def case(name):
    return CASES / f"{name}.lib"


def variant(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def line_of_text(text, part):
    [number] = [index for index, line in enumerate(text.splitlines(), 1) if part in line]
    return number


def fails(text, line, *words, filename="case.lib"):
    with pytest.raises(LibertyError) as caught:
        parse_text(text, filename=filename)
    assert (caught.value.filename, caught.value.line) == (filename, line)
    for word in words:
        assert word in caught.value.message
    return caught.value


# Liberty Boolean expressions

@pytest.mark.parametrize("text, names", [
    ("A", {"A"}),
    ("!A", {"A"}),
    ("!A1&!A2&B1&C1", {"A1", "A2", "B1", "C1"}),
    ("(A1&!A2)", {"A1", "A2"}),
    ("A'", {"A"}),
    ("A B", {"A", "B"}),
    ("A*B", {"A", "B"}),
    ("A|B", {"A", "B"}),
    ("A+B", {"A", "B"}),
    ("A^B", {"A", "B"}),
    ("!(A+B)' & 1", {"A", "B"}),
    ("0 | A", {"A"}),
    ("1", set()),
    ("A (B+C)", {"A", "B", "C"}),
    ("D[0] & D[1]", {"D[0]", "D[1]"}),
    ("  A  ", {"A"}),
])
def test_when_expression_reads(text, names):
    assert when_names(text) == (frozenset(names), None)


@pytest.mark.parametrize("text, problem", [
    ("(A & !A", "unbalanced parentheses, '(' at character 1 is never closed"),
    ("((A)", "unbalanced parentheses, '(' at character 1 is never closed"),
    ("A)", "unbalanced parentheses, ')' at character 2 closes nothing"),
    ("A &", "the expression ends after '&'"),
    ("!", "the expression ends after '!'"),
    ("& A", "'&' at character 1 stands at the start, where an operand belongs"),
    ("A & | B", "'|' at character 5 stands after '&', where an operand belongs"),
    ("()", "')' at character 2 follows '(', where an operand belongs"),
    ("A == B", "unexpected '=' at character 3"),
    ("A # B", "unexpected '#' at character 3"),
    ("2", "unexpected '2' at character 1"),
    ("", "empty expression"),
    ("   ", "empty expression"),
])
def test_garbled_when_expression_fails(text, problem):
    assert when_names(text) == (frozenset(), problem)


# SDF conditional port expressions

@pytest.mark.parametrize("text, names", [
    ("A==1'b0", {"A"}),
    ("A==1'b1", {"A"}),
    ("A1==1'b1&&B1_N==1'b0", {"A1", "B1_N"}),
    ("!A", {"A"}),
    ("~A", {"A"}),
    ("A || B", {"A", "B"}),
    ("A & B | C ^ D", {"A", "B", "C", "D"}),
    ("A != B", {"A", "B"}),
    ("A === 1'B1", {"A"}),
    ("A !== 'b0", {"A"}),
    ("(A == 1) && (B == 0)", {"A", "B"}),
    ("!(A && B)", {"A", "B"}),
    ("1'b1", set()),
    ("D[1] == 1'b1", {"D[1]"}),
])
def test_sdf_condition_reads(text, names):
    assert sdf_names(text) == (frozenset(names), None)


@pytest.mark.parametrize("text, problem", [
    ("(A==1'b1", "unbalanced parentheses, '(' at character 1 is never closed"),
    ("A==1'b1)", "unbalanced parentheses, ')' at character 8 closes nothing"),
    ("A==", "the expression ends after '=='"),
    ("A B", "expected an operator at character 3, found 'B'"),
    ("A'", "unexpected \"'\" at character 2"),
    ("A==1'b2", "unexpected '1' at character 4"),
    ("A ~^ B", "expected an operator at character 3, found '~'"),
    ("&& A", "'&&' at character 1 stands at the start, where an operand belongs"),
    ("", "empty expression"),
])
def test_garbled_sdf_condition_fails(text, problem):
    assert sdf_names(text) == (frozenset(), problem)


def test_when_and_sdf_grammars_differ():
    # juxtaposition and the postfix quote are Liberty only, == and && are SDF only
    assert when_names("A B")[1] is None and sdf_names("A B")[1] is not None
    assert when_names("A'")[1] is None and sdf_names("A'")[1] is not None
    assert sdf_names("A==1'b1&&B==1'b0")[1] is None and when_names("A==1'b1&&B==1'b0")[1] is not None


# Cases read through the reader

def test_every_kit_form_reads():
    check = check_tree(parse_file(KIT_FORMS))
    assert (check.count, check.respelled) == (17, 1)


def test_bus_bits_bundle_members_and_pg_pins_are_pins_of_the_cell():
    library = parse_file(PINS)
    assert check_tree(library).count == 5


def test_pin_group_of_a_bit_range_names_each_bit():
    text = variant(PINS, 'when : "VPWR & !S";', 'when : "VPWR & !S & Q[0] & Q[1]";')
    text = text.replace('        pin ("Y") {', '        pin ("Q[1:0]") {\n            direction : "input";\n        }\n'
                        '        pin ("Y") {')
    assert check_tree(parse_text(text)).count == 5
    fails(text.replace("Q[0] & Q[1]", "Q[0] & Q[2]"), line_of_text(text, "Q[0] & Q[1]"),
          "names no pin of the cell: Q[2]")


def test_bus_bit_past_the_bus_type_fails():
    text = variant(PINS, 'when : "D[1] & !D[0]";', 'when : "D[2] & !D[0]";')
    fails(text, 28, 'when "D[2] & !D[0]" in cell cond_mux names no pin of the cell: D[2]')


@pytest.mark.parametrize("name, line, message", [
    ("cond_when_unbalanced", 83,
     "when \"(A & !A\" in cell cond_bad: unbalanced parentheses, '(' at character 1 is never closed"),
    ("cond_when_unknown_pin", 83, 'when "A & Z" in cell cond_bad names no pin of the cell: Z'),
    ("cond_sdf_unbalanced", 82,
     "sdf_cond \"(A==1'b1\" in cell cond_bad: unbalanced parentheses, '(' at character 1 is never closed"),
    ("cond_sdf_unknown_pin", 82, "sdf_cond \"Z==1'b1\" in cell cond_bad names no pin of the cell: Z"),
])
@pytest.mark.parametrize("cells", [None, set(), {"cond_keep"}, {"cond_bad"}])
def test_bad_condition_fails_in_full_and_partial_reads(name, line, message, cells):
    path = case(name)
    with pytest.raises(LibertyError) as caught:
        parse(path, cells=cells)
    assert (caught.value.filename, caught.value.line) == (str(path), line)
    assert str(caught.value) == f"{path}:{line}: {message}"


def test_bad_condition_in_a_gzipped_file_fails(tmp_path):
    import gzip
    path = tmp_path / "cond_when_unbalanced.lib.gz"
    path.write_bytes(gzip.compress(case("cond_when_unbalanced").read_bytes()))
    with pytest.raises(LibertyError, match=r"\.lib\.gz:83: when \"\(A & !A\""):
        parse_file(path)


def test_condition_of_a_cell_without_pins_fails():
    text = variant(case("cond_when_unknown_pin"), 'when : "A & Z";', 'when : "A";')
    text = text.replace('        pin ("A") {\n            direction : "input";\n            capacitance : 0.002;\n'
                        '        }\n', "")
    fails(text, 20, 'when "!A" in cell cond_keep names no pin of the cell: A')


def test_names_are_case_sensitive_in_a_when():
    text = variant(case("cond_when_unknown_pin"), 'when : "A & Z";', 'when : "a";')
    fails(text, 83, 'names no pin of the cell: a')


def test_several_unknown_pins_are_named_together():
    text = variant(case("cond_when_unknown_pin"), 'when : "A & Z";', 'when : "Z & A & Q";')
    fails(text, 83, "names no pins of the cell: Q, Z")


def test_first_bad_condition_in_file_order_is_named():
    cell = parse_file(KIT_FORMS).find("cell", "cond_inv")
    later = Attribute("when", '"Q"', 90, "case.lib")
    earlier = Attribute("sdf_cond", '"R==1"', 80, "case.lib")
    with pytest.raises(LibertyError) as caught:
        ConditionCheck().nodes(cell, None, [later, earlier])
    assert caught.value.line == 80


# OpenSTA on this machine

def sta_reads(path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    completed = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "/dev/stdin"],
                               input=f"read_liberty {{{path}}}\n", capture_output=True, text=True, timeout=60)
    return completed.returncode, completed.stdout + completed.stderr


def test_opensta_refuses_the_unbalanced_when_at_the_same_line():
    path = case("cond_when_unbalanced")
    status, output = sta_reads(path)
    assert status == 1
    assert f"{path} line 83, when syntax error." in output
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    assert caught.value.line == 83


def test_opensta_only_warns_of_an_unknown_pin_in_a_when():
    path = case("cond_when_unknown_pin")
    status, output = sta_reads(path)
    assert status == 0
    assert f"{path} line 83, when references unknown port Z." in output
    with pytest.raises(LibertyError, match="names no pin of the cell: Z"):
        parse_file(path)


def test_opensta_names_the_group_line_for_a_when_in_leakage_power(tmp_path):
    text = variant(case("cond_when_unbalanced"), 'when : "(A & !A";', 'when : "A";')
    text = text.replace('            value : 0.001;\n            when : "!A";',
                        '            value : 0.001;\n            when : "(!A";', 2)
    path = tmp_path / "cond_leakage.lib"
    path.write_text(text)
    status, output = sta_reads(path)
    assert status == 1
    assert f"{path} line 18, when syntax error." in output
    with pytest.raises(LibertyError) as caught:
        parse_file(path)
    assert caught.value.line == 20


def test_opensta_reads_a_pg_pin_and_a_whole_bus_in_a_when():
    status, output = sta_reads(PINS)
    assert status == 0
    assert "Warning" not in output and "Error" not in output
    assert check_tree(parse_file(PINS)).count == 5


@pytest.mark.parametrize("name", ["cond_sdf_unbalanced", "cond_sdf_unknown_pin"])
def test_opensta_reads_a_bad_sdf_cond_without_a_word(name):
    status, output = sta_reads(case(name))
    assert status == 0
    assert "Warning" not in output and "Error" not in output
    with pytest.raises(LibertyError, match="sdf_cond"):
        parse_file(case(name))


# The hdll kit's spelling of pins in an sdf_cond

def test_kit_spelling_is_taken_only_in_an_sdf_cond():
    text = variant(KIT_FORMS, 'when : "(A2&!B1_N)";\n                cell_rise',
                   'when : "(A2&!B1N)";\n                cell_rise')
    fails(text, 179, 'when "(A2&!B1N)" in cell cond_a21bo names no pin of the cell: B1N')


def test_kit_spelling_in_lower_case_is_taken():
    text = variant(KIT_FORMS, "sdf_cond : \"A2==1'b1&&B1N==1'b0\";", "sdf_cond : \"a2==1'b1&&b1n==1'b0\";")
    assert check_tree(parse_text(text)).respelled == 1


def test_kit_spelling_that_fits_two_pins_fails():
    text = variant(KIT_FORMS, '        pin ("A2") {', '        pin ("B1N_") {\n'
                   '            direction : "input";\n            capacitance : 0.002;\n        }\n        pin ("A2") {')
    fails(text, 182, "names no pin of the cell: B1N")


# The writer

def test_writer_refuses_a_bad_condition_before_it_writes(tmp_path):
    library = parse_file(KIT_FORMS)
    timing = library.find("cell", "cond_inv").find("pin", "Y").find("timing")
    timing.set_attr("when", '"(A"')
    with pytest.raises(LibertyError, match=r"when \"\(A\" in cell cond_inv: unbalanced parentheses"):
        write(library)
    out = tmp_path / "out.lib"
    with pytest.raises(LibertyError):
        write_file(library, out)
    assert not out.exists()

    set_attribute(library, "cell(cond_inv)/pin(Y)/timing[0]/when", '"A\'"')
    write_file(library, out)
    assert parse_file(out) == library


def test_writer_refuses_a_condition_whose_pin_was_deleted():
    library = parse_file(KIT_FORMS)
    assert delete(library, "cell(cond_a21bo)/pin(A2)") == 1
    with pytest.raises(LibertyError, match=r"in cell cond_a21bo names no pin of the cell: A2"):
        write(library)


def test_writer_checks_a_lone_cell():
    cell = parse_file(KIT_FORMS).find("cell", "cond_inv")
    cell.children.append(Attribute("when", '"Z"'))
    with pytest.raises(LibertyError, match=r'when "Z" in cell cond_inv names no pin of the cell: Z'):
        write(cell)


def test_cli_edit_that_sets_a_bad_when_writes_nothing(tmp_path, capsys):
    out = tmp_path / "edited.lib"
    status = main(["lib", "edit", str(KIT_FORMS), "--set", 'cell(cond_inv)/pin(Y)/timing[0]/when="A & Q"',
                   "--out", str(out)])
    err = capsys.readouterr().err
    assert status == 2
    assert err.splitlines() == ['vilscale lib edit: error: when "A & Q" in cell cond_inv names no pin of the cell: Q']
    assert list(tmp_path.iterdir()) == []


# One parse of a text, one check of a text for each set of pins

def test_repeated_condition_is_read_and_checked_once():
    text = KIT_FORMS.read_text()
    start = text.index('    cell ("cond_inv")')
    end = text.index('    cell ("cond_a21bo")')
    copies = "".join(text[start:end].replace('cell ("cond_inv")', f'cell ("cond_inv_{index}")')
                     for index in range(3))
    when_names.cache_clear()
    sdf_names.cache_clear()
    check = check_tree(parse_text(text[:start] + copies + text[end:]))
    assert check.count == 3 * 8 + 9
    assert [len(passed) for passed in check.passed.values()] == [6, 8]
    # the reader has checked the same tree already, and each text was read once between both
    assert when_names.cache_info().misses == 10
    assert sdf_names.cache_info().misses == 4


# Kit files

@pytest.mark.usefixtures("kit")
@pytest.mark.parametrize("path, count, respelled", [(HD_TT, 6270, 0), (HDLL_TT, 10377, 563)])
def test_every_condition_of_the_nominal_kit_files_reads(path, count, respelled):
    check = check_tree(parse_file(path))
    assert (check.count, check.respelled) == (count, respelled)


def test_condition_of_a_file_included_into_a_cell_fails(monkeypatch):
    # OpenSTA opens an included file relative to the working directory
    monkeypatch.chdir(CASES)
    with pytest.raises(LibertyError, match=r"cond_include_pins\.lib:2: .*names no pin of the cell: B"):
        parse_file(case("cond_include_cell"))
