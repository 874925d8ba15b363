import gzip
import shutil
import subprocess

import pytest

from vilscale.cli import main
from vilscale.liberty import LibertyError, parse, parse_text, write
from vilscale.liberty.compare import first_difference

from test_liberty_faults import CASES, case, fails_at, outline, read_both, variant


def opensta_run(tmp_path, *commands):
    """OpenSTA on a script of `commands` in the current folder; exit status and output together."""
    sta = shutil.which("sta")
    assert sta is not None, "OpenSTA (sta) is not on PATH"
    script = tmp_path / "hostile.tcl"
    script.write_text("\n".join(commands) + "\n")
    completed = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                               text=True, stdin=subprocess.DEVNULL)
    return completed.returncode, completed.stdout + completed.stderr


def opensta_cells(tmp_path, path):
    """Name and area of every cell OpenSTA reads from `path`, and its whole output."""
    status, output = opensta_run(
        tmp_path, f"read_liberty {{{path}}}",
        'foreach cell [get_lib_cells */*] { puts "cell <[get_name $cell]> [get_property $cell area]" }')
    assert status == 0, output
    cells = [line.split(" ", 1)[1] for line in output.splitlines() if line.startswith("cell <")]
    return sorted(cells), output


def command(capsys, *arguments):
    """Exit status of `vilscale ARGUMENTS` and its standard error."""
    status = main([str(argument) for argument in arguments])
    return status, capsys.readouterr().err


def one_error_line(error, path, line):
    assert error.count("\n") == 1, error
    assert f": error: {path}:{line}: " in error, error


# Two cells of one name

@pytest.mark.parametrize("cells", [None, set(), {"hostile_buf"}, {"hostile_inv"}])
def test_two_cells_of_one_name_fail_at_the_second(cells):
    fails_at(case("duplicate_cell"), 15, "second cell hostile_inv", "first at line 5", cells=cells)


def test_two_cells_of_one_name_fail_with_the_larger_area_first(tmp_path):
    path = variant(tmp_path, "duplicate_cell", "area : 3.75;", "area : 9.5;", "area : 7.5;", "area : 3.75;")
    fails_at(path, 15, "second cell hostile_inv", "first at line 5")


def test_cells_of_names_that_differ_only_in_quotes_are_one_name(tmp_path):
    path = variant(tmp_path, "duplicate_cell", 'cell ("hostile_buf")', "cell (hostile_inv)")
    fails_at(path, 12, "second cell hostile_inv", "first at line 5")


def test_groups_of_other_kinds_may_share_a_name(tmp_path):
    path = variant(tmp_path, "duplicate_cell", 'cell ("hostile_buf")', 'lu_table_template ("hostile_inv")',
                   'cell ("hostile_inv") {\n        area : 7.5;', 'cell ("hostile_nand") {\n        area : 7.5;')
    library = parse(path)
    assert [cell.name for cell in library.findall("cell")] == ["hostile_inv", "hostile_nand"]


def test_opensta_reads_two_cells_of_one_name_and_keeps_the_last(tmp_path):
    cells, output = opensta_cells(tmp_path, case("duplicate_cell"))
    assert cells == ["<hostile_buf> 5.000000", "<hostile_inv> 7.500000"]
    assert "Warning" not in output


@pytest.mark.parametrize("operation", [
    ["subset", "{path}", "--cells", "hostile_buf"],
    ["edit", "{path}", "--set", "cell(hostile_buf)/area=6.25"],
    ["merge", "{path}", "{other}"],
    ["merge", "{other}", "{path}"],
])
def test_commands_refuse_two_cells_of_one_name(tmp_path, capsys, operation):
    path = case("duplicate_cell")
    out = tmp_path / "out" / "out.lib"
    arguments = [part.format(path=path, other=case("merge_hd")) for part in operation]
    status, error = command(capsys, "lib", *arguments, "--out", out)
    assert status == 2
    one_error_line(error, path, 15)
    assert "second cell hostile_inv" in error
    assert not (tmp_path / "out").exists()


# A cell without a name

@pytest.mark.parametrize("cells", [None, set(), {"hostile_inv"}])
def test_cell_without_a_name_fails(cells):
    fails_at(case("cell_without_name"), 8, "cell has no name", cells=cells)


def test_cell_with_an_empty_name_fails(tmp_path):
    fails_at(variant(tmp_path, "cell_without_name", "cell ()", 'cell ("")'), 8, "cell has no name")


def test_opensta_reads_a_cell_with_an_empty_name(tmp_path):
    cells, output = opensta_cells(tmp_path, variant(tmp_path, "cell_without_name", "cell ()", 'cell ("")'))
    assert cells == ["<> 7.500000", "<hostile_inv> 3.750000"] and "Warning" not in output


def test_a_group_of_another_kind_may_go_without_a_name(tmp_path):
    path = variant(tmp_path, "cell_without_name", "cell ()", "cell (hostile_nand)", 'pin ("A")', "pin ()")
    assert parse(path).find("cell", "hostile_nand").find("pin").args == []


@pytest.mark.parametrize("operation", [["roundtrip"], ["merge", "{other}", "--out", "{out}"],
                                       ["subset", "--cells", "hostile_inv", "--out", "{out}"]])
def test_commands_refuse_a_cell_without_a_name(tmp_path, capsys, operation):
    path = case("cell_without_name")
    out = tmp_path / "out" / "out.lib"
    arguments = [part.format(other=case("merge_hd"), out=out) for part in operation]
    status, error = command(capsys, "lib", arguments[0], path, *arguments[1:])
    assert status == 2
    one_error_line(error, path, 8)
    assert not (tmp_path / "out").exists()


def test_opensta_warns_of_a_cell_without_a_name_and_drops_it(tmp_path):
    cells, output = opensta_cells(tmp_path, case("cell_without_name"))
    assert cells == ["<hostile_inv> 3.750000"]
    assert "cell_without_name.lib line 8, cell missing name." in output


# The top group

def test_top_group_other_than_library_fails():
    fails_at(case("top_group_cell"), 2, "expected a library group, found group cell (hostile_inv)")


def test_top_group_of_an_unknown_kind_fails(tmp_path):
    fails_at(variant(tmp_path, "top_group_cell", 'cell ("hostile_inv")', "liberty (x)"), 2,
             "expected a library group, found group liberty (x)")


def test_opensta_reads_no_library_from_a_top_cell_group(tmp_path):
    status, output = opensta_run(tmp_path, f"read_liberty {{{case('top_group_cell')}}}", "puts read")
    assert status != 0 and "read" not in output.split()


# A backslash in a string

def test_backslash_in_a_cell_name_is_written_back_byte_for_byte():
    path = case("backslash_name")
    library = parse(path)
    assert library.find("cell").name == "nokit\\inv_1"
    assert write(library) == path.read_text()


def test_round_trip_sees_a_changed_string(tmp_path):
    path = case("backslash_name")
    # Both spellings read as the name nokit\inv_1, but OpenSTA reads the first as nokit\\inv_1
    for spelling in ['"nokit\\\\inv_1"', '"nokit\\inv_\\\n1"']:
        other = parse(variant(tmp_path, "backslash_name", '"nokit\\inv_1"', spelling))
        assert other != parse(path)
        assert first_difference(parse(path), other).startswith("library(hostile_backslash)/cell(nokit\\inv_1): ")
        assert parse_text(write(other)) == other


def test_renamed_group_is_written_from_its_new_name(tmp_path):
    library = parse(case("backslash_name"))
    cell = library.find("cell")
    cell.args[0] = "nokit\\inv_2"
    assert 'cell ("nokit\\inv_2") {' in write(library)
    pin = cell.find("pin")
    pin.args[0] = 'B"'
    assert 'pin ("B\\"") {' in write(library)
    assert parse_text(write(library)) == library


def test_renamed_bare_group_name_stays_bare_while_it_can():
    library = parse_text("library (x) {\n  cell (x_1) {\n  }\n}\n")
    library.args[0] = "y.2"
    library.find("cell").args[0] = "two words"
    assert write(library).splitlines()[:2] == ["library (y.2) {", '  cell ("two words") {']
    assert parse_text(write(library)) == library


def test_opensta_reads_the_written_backslash_name_as_the_original(tmp_path):
    written = tmp_path / "written.lib"
    written.write_text(write(parse(case("backslash_name"))))
    assert opensta_cells(tmp_path, case("backslash_name"))[0] == ["<nokit\\inv_1> 3.750000"]
    assert opensta_cells(tmp_path, written)[0] == ["<nokit\\inv_1> 3.750000"]


# A colon inside a name

def test_colon_inside_an_unquoted_group_name_reads():
    library = parse(case("colon_group_name"))
    group = library.find("cell").find("pin").find("input_ccb")
    assert group.args == ["ccs_input_ccb_colon:a"]
    assert group.attr("related_ccb_node") == "VPWR"
    text = write(library)
    assert "      input_ccb (ccs_input_ccb_colon:a) {\n" in text
    assert parse_text(text) == library


def test_opensta_reads_the_colon_name_and_our_writing_of_it(tmp_path):
    written = tmp_path / "written.lib"
    written.write_text(write(parse(case("colon_group_name"))))
    for path in (case("colon_group_name"), written):
        cells, output = opensta_cells(tmp_path, path)
        assert cells == ["<hostile_inv> 3.750000"] and "Warning" not in output


COLON_FORMS = [
    # (statement, what we read, or the words of our error)
    ("input_ccb (ccs_input_ccb_colon:a) {", "input_ccb ccs_input_ccb_colon:a"),
    ("input_ccb (1:2, b-c.d:e_9) {", "input_ccb 1:2 b-c.d:e_9"),
    ("input_ccb (ccs_input_ccb_colon:a\n) {", "input_ccb ccs_input_ccb_colon:a"),
    ("input_ccb (ccs_input_ccb_colon : a) {", ["expected ',' or ')' in the arguments of input_ccb, found ':'"]),
    ("input_ccb (ccs_input_ccb_colon: a) {", ["expected ',' or ')' in the arguments of input_ccb, found ':'"]),
    ("input_ccb (a:b:c) {", ["expected ',' or ')' in the arguments of input_ccb, found ':'"]),
    ("input_ccb (a:b.c) {", ["expected ',' or ')' in the arguments of input_ccb, found ':'"]),
    ("related_x : a:b; input_ccb (x) {", "related_x a:b"),
    ("direction:input; input_ccb (x) {", ["OpenSTA reads direction:input as one word"]),
    ("capacitance:0.5; input_ccb (x) {", "capacitance 0.5"),
    ("capacitance :5; input_ccb (x) {", "capacitance 5"),
]


def colon_variant(tmp_path, statement):
    return variant(tmp_path, "colon_group_name", "input_ccb (ccs_input_ccb_colon:a) {", statement)


def first_statement(library):
    pin = library.find("cell").find("pin")
    node = pin.children[2]
    if hasattr(node, "kind"):
        return " ".join([node.kind, *node.args])
    return f"{node.name} {node.value}"


@pytest.mark.parametrize("statement, outcome", COLON_FORMS)
def test_colon_forms_read_as_in_opensta(tmp_path, monkeypatch, statement, outcome):
    path = colon_variant(tmp_path, statement)
    fast, careful = read_both(path, monkeypatch)
    assert type(fast) is type(careful)
    if isinstance(outcome, str):
        assert fast == careful
        assert first_statement(fast) == outcome
        assert parse_text(write(fast)) == fast
    else:
        assert fast == careful
        assert fast.startswith(f"{path}:11: ")
        for words in outcome:
            assert words in fast


@pytest.mark.parametrize("statement, outcome", COLON_FORMS)
def test_opensta_agrees_on_the_colon_forms(tmp_path, statement, outcome):
    path = colon_variant(tmp_path, statement)
    status, output = opensta_run(tmp_path, f"read_liberty {{{path}}}", "puts read")
    if isinstance(outcome, str):
        assert status == 0 and output.split() == ["read"], output
    else:
        assert status == 1 and "syntax error" in output, output


# include_file

def included_cells(library):
    return [(cell.name, cell.file, cell.line) for cell in library.findall("cell")]


def test_included_cells_are_read_in_place(monkeypatch):
    monkeypatch.chdir(CASES)
    library = parse("include_main.lib")
    assert included_cells(library) == [("hostile_first", "include_main.lib", 5),
                                       ("hostile_inv", "include_cells.inc", 2),
                                       ("hostile_buf", "include_cells.inc", 9),
                                       ("hostile_last", "include_main.lib", 9)]
    assert library.find("cell", "hostile_inv").find("pin").attribute("capacitance").file == "include_cells.inc"
    fast, careful = read_both("include_main.lib", monkeypatch)
    assert fast == careful == library and outline(fast) == outline(careful)

    # The writer puts the included statements in place of include_file
    text = write(library)
    assert "include_file" not in text
    assert '  cell ("hostile_inv") {' in text and "/* Cells read into include_main.lib */" in text
    assert parse_text(text) == library


def test_included_cells_follow_a_partial_read(monkeypatch):
    monkeypatch.chdir(CASES)
    assert included_cells(parse("include_main.lib", cells={"hostile_buf"})) == [
        ("hostile_buf", "include_cells.inc", 9)]


def test_round_trip_command_reads_the_included_file(monkeypatch, capsys):
    monkeypatch.chdir(CASES)
    assert main(["lib", "roundtrip", "include_main.lib"]) == 0
    assert "include_main.lib: equal after the round trip (6 groups" in capsys.readouterr().out


def test_opensta_reads_the_included_cells(tmp_path, monkeypatch):
    monkeypatch.chdir(CASES)
    cells, output = opensta_cells(tmp_path, "include_main.lib")
    assert cells == ["<hostile_buf> 7.500000", "<hostile_first> 1.250000", "<hostile_inv> 3.750000",
                     "<hostile_last> 2.500000"]


def test_include_is_found_from_the_working_directory(tmp_path, monkeypatch):
    # A file of the same name beside the including file is not the one read
    (tmp_path / "include_cells.inc").write_text('cell ("hostile_from_cwd") { area : 9.0; }\n')
    monkeypatch.chdir(tmp_path)
    main_file = CASES / "include_main.lib"
    assert [name for name, _, _ in included_cells(parse(main_file))] == [
        "hostile_first", "hostile_from_cwd", "hostile_last"]
    cells, _ = opensta_cells(tmp_path, main_file)
    assert "<hostile_from_cwd> 9.000000" in cells and "<hostile_inv> 3.750000" not in cells


def test_include_missing_from_the_working_directory_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    fails_at(CASES / "include_main.lib", 8, "cannot open include_file include_cells.inc")


def test_missing_included_file_fails_at_the_include(monkeypatch):
    monkeypatch.chdir(CASES)
    error = fails_at("include_missing.lib", 7, "cannot open include_file include_absent.inc")
    assert error.filename == "include_missing.lib"


def test_opensta_only_warns_of_a_missing_included_file(tmp_path, monkeypatch):
    monkeypatch.chdir(CASES)
    cells, output = opensta_cells(tmp_path, "include_missing.lib")
    assert cells == ["<hostile_first> 1.250000"]
    assert "include_missing.lib line 7, cannot open include file include_absent.inc." in output


def test_file_including_itself_fails(monkeypatch):
    monkeypatch.chdir(CASES)
    fails_at("include_self.lib", 4, "include_self.lib includes itself")


def test_file_including_itself_under_another_name_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    shutil.copy(case("include_self"), tmp_path / "include_self.lib")
    (tmp_path / "folder").mkdir()
    fails_at(tmp_path / "folder" / ".." / "include_self.lib", 4, "includes itself")


def included(tmp_path, monkeypatch, text, statement="include_file(part.inc);"):
    """A library in `tmp_path` that includes part.inc holding `text`; the working directory is `tmp_path`."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "part.inc").write_text(text)
    path = tmp_path / "host.lib"
    path.write_text(f'library (host) {{\n  time_unit : "1ns";\n  {statement}\n  cell (tail) {{ area : 1; }}\n}}\n')
    return path


def test_error_inside_an_included_file_names_that_file(tmp_path, monkeypatch):
    included(tmp_path, monkeypatch, "cell (bad) {\n  area : 1;\n  area 2;\n}\n")
    with pytest.raises(LibertyError) as caught:
        parse("host.lib")
    error = caught.value
    assert (error.filename, error.line) == ("part.inc", 3)
    assert str(error).startswith("part.inc:3: garbled statement")


def test_opensta_counts_lines_of_an_included_file_on_from_the_include(tmp_path, monkeypatch):
    included(tmp_path, monkeypatch, "cell (bad) {\n  area : 1;\n  area 2;\n}\n")
    status, output = opensta_run(tmp_path, "read_liberty host.lib")
    assert status == 1 and "part.inc line 5, syntax error" in output, output


@pytest.mark.parametrize("text, line, words", [
    ("cell (open) {\n  area : 1;\n", 3, "file ends inside group cell (open) opened at line 1"),
    ("cell (a) { area : 1; }\n}\n", 2, "unbalanced '}' in an included file"),
    ("cell (a) { area : 1; }\ninclude_file(other.inc);\n", 2, "nested include_file"),
])
def test_included_file_must_hold_whole_statements(tmp_path, monkeypatch, text, line, words):
    included(tmp_path, monkeypatch, text)
    (tmp_path / "other.inc").write_text("cell (other) { area : 1; }\n")
    with pytest.raises(LibertyError) as caught:
        parse("host.lib")
    assert (caught.value.filename, caught.value.line) == ("part.inc", line)
    assert words in caught.value.message


def test_opensta_refuses_a_nested_include(tmp_path, monkeypatch):
    included(tmp_path, monkeypatch, "cell (a) { area : 1; }\ninclude_file(other.inc);\n")
    (tmp_path / "other.inc").write_text("cell (other) { area : 1; }\n")
    status, output = opensta_run(tmp_path, "read_liberty host.lib", "puts read")
    assert status == 1 and "nested include_file's are not supported" in output


def test_cell_of_an_included_file_twice_names_both_files(tmp_path, monkeypatch):
    included(tmp_path, monkeypatch, "\ncell (tail) { area : 2; }\n",
             "cell (tail) { area : 1; }\n  include_file(part.inc);")
    with pytest.raises(LibertyError) as caught:
        parse("host.lib")
    assert (caught.value.filename, caught.value.line) == ("part.inc", 2)
    assert "second cell tail (the first at host.lib:3)" in caught.value.message


def test_gzipped_included_file_reads(tmp_path, monkeypatch):
    path = included(tmp_path, monkeypatch, "", "include_file(part.inc.gz);")
    (tmp_path / "part.inc.gz").write_bytes(gzip.compress(b'cell (packed) { area : 1; }\n'))
    assert [name for name, _, _ in included_cells(parse(path))] == ["packed", "tail"]


@pytest.mark.parametrize("statement, outcome", [
    ("include_file(part.inc)", "read"),
    ("include_file (part.inc);", "read"),
    ("include_file(  part.inc) /* note */ ;", "read"),
    ("cell (host_inv) { include_file(part.inc);\n  }", "read"),
    ("include_file(part.inc );", "cannot open include_file 'part.inc ' (OpenSTA"),
    ('include_file("part.inc");', "cannot open include_file '\"part.inc\"' (OpenSTA"),
    ("include_file(part.inc); cell (same) { area : 1; }", "garbled include_file"),
    ("include_file(part.inc); include_file(part.inc);", "garbled include_file"),
    ("include_file\t(part.inc);", "garbled include_file"),
    ("include_file\n  (part.inc);", "garbled include_file"),
    ("include_file : part.inc;", "garbled include_file"),
])
def test_include_statement_shapes(tmp_path, monkeypatch, statement, outcome):
    path = included(tmp_path, monkeypatch, "cell (part) { area : 1; }\n", statement)
    fast, careful = read_both(path, monkeypatch)
    if outcome == "read":
        assert fast == careful
        assert [group.name for group in fast.walk() if group.kind == "cell"][-2:] == ["part", "tail"]
    else:
        assert fast == careful
        assert fast.startswith(f"{path}:3: ") and outcome in fast, fast


def test_include_outside_the_library_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "part.inc").write_text("cell (part) { area : 1; }\n")
    path = tmp_path / "outside.lib"
    path.write_text("include_file(part.inc);\nlibrary (x) {\n}\n")
    fails_at(path, 1, "include_file outside the library group")
