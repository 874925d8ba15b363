import json

import pytest

from constraint_model import KEYS, Model, pulse_result
from vilscale.char import flow
from vilscale.char.cells import cell
from vilscale.char.committed import (
    CommittedError, check_inputs, check_subset, committed_text, deck_hash, read_committed, subset,
)
from vilscale.char.constraint_grid import RefinedResult, Table, table_simulation
from vilscale.char.corner import Corner, Thresholds
from vilscale.report import render, read_json
from vilscale.spice.models import COPY_NAME, content_hash

FLOP = "sky130_fd_sc_hd__dfrtp_1"
CORNER = "tt_025C_1v80"
PS = 1e-12
NS = 1e-9
INDEX_1 = [0.01 * NS, 0.5 * NS, 1.0 * NS, 1.5 * NS]
INDEX_2 = [0.01 * NS, 0.5 * NS, 1.5 * NS]


def value(kind, edge, x, y):
    offset = [key[2:] for key in KEYS].index((kind, edge)) * 10 * PS
    return 100 * PS + offset + 50 * PS * x / NS - 20 * PS * y / NS


def refined():
    result = RefinedResult(FLOP, CORNER)
    for key in KEYS:
        result.tables[key] = Table(key, INDEX_1, INDEX_2,
                                   {(x, y): value(key[2], key[3], x, y) for x in INDEX_1 for y in INDEX_2})
    return result


def write(path, models="0123456789abcdef", netlist="fedcba9876543210", edit=None):
    text = committed_text("20261221-campaign", "0" * 40, CORNER, "push_out", 0.1, models,
                          {FLOP: refined()}, {FLOP: netlist})
    if edit is not None:
        data = json.loads(text)
        edit(data)
        text = json.dumps(data, indent=1)
    path.write_text(text)
    return path


def check(committed, models="0123456789abcdef", netlist="fedcba9876543210"):
    check_inputs(committed, CORNER, "push_out", 0.1, models, {FLOP: netlist}, [cell(FLOP)])


def simulation(shift=0.0, failing=()):
    model = Model(lambda kind, edge, x, y: value(kind, edge, x, y) + shift, failing=failing)
    flop = cell(FLOP)
    return table_simulation(flop, Corner.parse(CORNER), Thresholds(), "netlist", "unused", 1e-14, run=model)


def test_tables_read_back_as_written(tmp_path):
    committed = read_committed(write(tmp_path / "tables.json"))
    check(committed)
    table = committed.cells[FLOP][KEYS[3]]
    assert (table.index_1, table.index_2) == (INDEX_1, INDEX_2)
    assert table.values[3][2] == value("hold_rising", "fall", 1.5 * NS, 1.5 * NS)
    assert (committed.run, committed.commit, committed.deck_sha256) == ("20261221-campaign", "0" * 40, deck_hash())


@pytest.mark.parametrize("models, netlist, name", [
    ("aaaaaaaaaaaaaaaa", "fedcba9876543210", "model copy"),
    ("0123456789abcdef", "bbbbbbbbbbbbbbbb", f"netlist of {FLOP}"),
])
def test_hash_mismatch_names_the_input_and_both_hashes(tmp_path, models, netlist, name):
    committed = read_committed(write(tmp_path / "tables.json"))
    held, current = ("0123456789abcdef", models) if name == "model copy" else ("fedcba9876543210", netlist)
    with pytest.raises(CommittedError, match=f"tables.json: the {name} has changed: committed sha256 {held}, "
                                             f"current {current}$"):
        check(committed, models, netlist)


def test_changed_deck_template_is_a_mismatch(tmp_path):
    path = write(tmp_path / "tables.json", edit=lambda data: data.update(deck_sha256="cccccccccccccccc"))
    with pytest.raises(CommittedError, match=f"constraint deck template has changed: committed sha256 "
                                             f"cccccccccccccccc, current {deck_hash()}$"):
        check(read_committed(path))


def test_garbled_json_names_file_and_line(tmp_path):
    path = write(tmp_path / "tables.json")
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace('"', "", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(CommittedError, match=r"tables\.json:6: not JSON"):
        read_committed(path)


def test_garbled_table_names_its_field(tmp_path):
    path = write(tmp_path / "tables.json", edit=lambda data: data["cells"][FLOP]["tables"][1]["values"].pop())
    with pytest.raises(CommittedError, match=f"field cells/{FLOP}/tables/1/values is .*, not 4 rows of 3 numbers"):
        read_committed(path)


def test_missing_table_is_named(tmp_path):
    path = write(tmp_path / "tables.json", edit=lambda data: data["cells"][FLOP]["tables"].pop(2))
    with pytest.raises(CommittedError, match=f"no table D/hold_rising/rise of {FLOP}$"):
        check(read_committed(path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(CommittedError, match="tables.json"):
        read_committed(tmp_path / "tables.json")


def test_subset_takes_the_corners_in_turn_and_each_off_grid_point(tmp_path):
    committed = read_committed(write(tmp_path / "tables.json"))
    points = subset(cell(FLOP), committed.cells[FLOP])
    corners = [(x, y) for _, check_kind, x, y, _, _ in points if check_kind == "corner"]
    # six tables: D setup and hold, rise and fall, then RESET_B recovery and removal
    assert corners == [(INDEX_1[0], INDEX_2[0]), (INDEX_1[0], INDEX_2[-1]), (INDEX_1[-1], INDEX_2[0]),
                       (INDEX_1[-1], INDEX_2[-1]), (INDEX_1[0], INDEX_2[0]), (INDEX_1[0], INDEX_2[-1])]
    off_grid = {(x, y) for _, check_kind, x, y, _, _ in points if check_kind == "off-grid"}
    # the two widest related intervals have the same width, so the first is taken
    assert off_grid == {(0.75 * NS, 1.0 * NS)}


@pytest.mark.parametrize("shift, missed", [(0.19 * PS, False), (-0.19 * PS, False), (0.21 * PS, True),
                                           (0.3 * PS, True), (-0.3 * PS, True)])
def test_subset_point_past_a_fifth_of_a_picosecond_is_a_miss(tmp_path, shift, missed):
    committed = read_committed(write(tmp_path / "tables.json"))
    records, misses = check_subset(cell(FLOP), committed.cells[FLOP], simulation(shift))
    assert len(records) == 12
    corner_misses = [miss for miss in misses if " corner point " in miss]
    assert len(corner_misses) == (6 if missed else 0)
    # the off-grid points are held to 2 ps, which every shift here meets
    assert all(" off-grid point " not in miss for miss in misses)
    if shift == 0.3 * PS:
        expected = value("setup_rising", "rise", 0.01 * NS, 0.01 * NS) / PS
        assert corner_misses[0] == (f"D/setup_rising/rise corner point (0.01, 0.01) ns: simulated "
                                    f"{expected + 0.3:.3f} ps against committed {expected:.3f} ps, 0.300 ps apart, "
                                    "past 0.2 ps")


def test_subset_point_without_a_value_is_a_miss(tmp_path):
    committed = read_committed(write(tmp_path / "tables.json"))
    failing = [(KEYS[1], INDEX_1[0], INDEX_2[-1])]
    _, misses = check_subset(cell(FLOP), committed.cells[FLOP], simulation(failing=failing))
    assert misses == [f"D/setup_rising/fall corner point (0.01, 1.5) ns: no value to compare with the committed "
                      f"{value('setup_rising', 'fall', INDEX_1[0], INDEX_2[-1]) / PS:.3f} ps: Q never made its move"]


# through the char flow, with stand-ins for the kit's layouts and for ngspice

def stand_in_build(tmp_path):
    (tmp_path / "models").mkdir(parents=True)
    (tmp_path / "models" / COPY_NAME).write_text("* stand-in model copy\n.lib tt\n.endl tt\n")
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / f"{FLOP}.spice").write_text(
        f"* stand-in netlist\n.subckt {FLOP} CLK D RESET_B VGND VNB VPB VPWR Q\n.ends\n")
    return tmp_path


def stand_in(shift, job):
    kind, name, index, context = job
    cost = {"cpu_s": 1.0, "wall_s": 1.0, "peak_mb": 30.0, "runs": 1}
    flop = cell(name)
    if kind == "committed":
        records, misses = check_subset(flop, context["committed"], simulation(shift))
        return kind, name, index, flow.CommittedCheck(context["committed"], records, misses), misses, cost
    if kind == "capacitance":
        return kind, name, index, {pin: (2e-15, 2e-15) for pin in flop.inputs}, [], cost
    if kind == "pulse_width":
        return kind, name, index, pulse_result(name, CORNER, INDEX_2), [], cost
    from vilscale.char.arcs import TABLES, ArcResult
    slews, loads = context["grid"].arcs[index]
    result = ArcResult(flop.arcs[index], slews, loads)
    result.points = {(slew, load): {name: 3e-10 for name in TABLES} for slew in slews for load in loads}
    result.rounds = {"slew": 0, "load": 0}
    result.proof = {"point": [slews[0], loads[0]], "divisors": [50, 100], "steps": [1e-13, 5e-14],
                    "difference": 1e-4, "table": "cell_rise"}
    return kind, name, index, result, [], cost


def flow_run(tmp_path, monkeypatch, shift=0.0, netlist=None, edit=None):
    import functools
    build = stand_in_build(tmp_path / "build")
    hashes = (content_hash(build / "models" / COPY_NAME),
              netlist or content_hash(build / "extracted" / f"{FLOP}.spice"))
    path = write(tmp_path / "tables.json", *hashes, edit=edit)
    monkeypatch.setattr(flow, "run_job", functools.partial(stand_in, shift))
    return flow.characterise([FLOP], CORNER, "test", tmp_path / "lib", jobs=1, build=build, constraints=path)


def test_char_with_a_changed_netlist_fails_before_any_run(tmp_path, monkeypatch):
    with pytest.raises(CommittedError, match=f"the netlist of {FLOP} has changed: committed sha256 eeeeeeeeeeeeeeee"):
        flow_run(tmp_path, monkeypatch, netlist="eeeeeeeeeeeeeeee")
    assert not (tmp_path / "lib").exists()


def test_char_writes_the_committed_tables_and_reports_their_run(tmp_path, monkeypatch):
    [(library, report)] = flow_run(tmp_path, monkeypatch)
    entry = report["cells"][FLOP]
    assert entry["committed_constraints"]["run"] == "20261221-campaign" and report["gate_misses"] == []
    assert all(record["passed"] for record in entry["committed_constraints"]["subset"])
    text = library.read_text()
    assert "vilscale_constraint_4x3" in text
    rendered = render("test", read_json(library.with_suffix(".report.json")), [])
    assert (f"| {FLOP} | D/setup_rising/rise | 4 x 3 | {tmp_path / 'tables.json'}, run 20261221-campaign "
            f"({'0' * 40}) | corner (0.01, 0.01) ns |") in rendered


def test_char_subset_miss_leaves_the_cell_out_and_fails_the_gate(tmp_path, monkeypatch):
    [(_, report)] = flow_run(tmp_path, monkeypatch, shift=0.3 * PS)
    assert FLOP in report["left_out"]
    assert len(report["gate_misses"]) == 6
    assert report["gate_misses"][0]["key"] == f"vilscale:gate:{FLOP}/committed"


def refined_stand_in(job):
    kind, name, index, context = job
    if kind == "constraints":
        return kind, name, index, refined(), [], {"cpu_s": 1.0, "wall_s": 1.0, "peak_mb": 30.0, "runs": 1}
    return stand_in(0.0, job)


def test_constraints_out_keeps_the_tables_with_the_hashes_of_the_run(tmp_path, monkeypatch):
    build = stand_in_build(tmp_path / "build")
    monkeypatch.setattr(flow, "run_job", refined_stand_in)
    monkeypatch.setattr(flow, "assemble", lambda *arguments, **options: None)
    flow.characterise([FLOP], CORNER, "20261221-campaign", tmp_path / "lib", jobs=1, build=build,
                      constraints_out=tmp_path / "tables.json")
    committed = read_committed(tmp_path / "tables.json")
    check_inputs(committed, CORNER, "push_out", 0.1, content_hash(build / "models" / COPY_NAME),
                 {FLOP: content_hash(build / "extracted" / f"{FLOP}.spice")}, [cell(FLOP)])
    assert committed.run == "20261221-campaign" and len(committed.commit) >= 40


def failing_constraints(job):
    kind, name, index, result, errors, cost = refined_stand_in(job)
    if kind == "constraints":
        errors = ["D/setup_rising/rise: at (0.01, 0.01) ns: no pass"]
    return kind, name, index, result, errors, cost


def test_constraints_out_is_not_written_when_a_table_has_errors(tmp_path, monkeypatch):
    build = stand_in_build(tmp_path / "build")

    monkeypatch.setattr(flow, "run_job", failing_constraints)
    monkeypatch.setattr(flow, "assemble", lambda *arguments, **options: None)
    with pytest.raises(flow.FlowError, match="tables.json: not written, because the constraint tables of "
                                             f"{FLOP} have errors: D/setup_rising/rise"):
        flow.characterise([FLOP], CORNER, "test", tmp_path / "lib", jobs=1, build=build,
                          constraints_out=tmp_path / "tables.json")
    assert not (tmp_path / "tables.json").exists()


def miss_removal(data):
    tables = data["cells"][FLOP]["tables"]
    [removal] = [table for table in tables if table["kind"] == "removal_rising"]
    tables.remove(removal)
    data["cells"][FLOP]["missed"] = [{key: removal[key] for key in ("kind", "edge", "pin", "related_pin")}
                                     | {"reason": "constrained slew 0.01 to 0.07125 ns midpoint 2.531 ps off"}]


def test_missed_table_leaves_its_group_out_and_lists_it(tmp_path, monkeypatch):
    [(library, report)] = flow_run(tmp_path, monkeypatch, edit=miss_removal)
    text = library.read_text()
    assert "removal_rising" not in text and "recovery_rising" in text and "hold_rising" in text
    [item] = report["left_out_arcs"]
    assert item["key"] == f"vilscale:arc:{FLOP}/removal_rising"
    assert item["reason"] == ("RESET_B/removal_rising/rise in run 20261221-campaign: constrained slew 0.01 to "
                              "0.07125 ns midpoint 2.531 ps off")
    # the subset skips the missed table and keeps the other five
    assert len(report["cells"][FLOP]["committed_constraints"]["subset"]) == 10


def test_table_both_missed_and_written_is_refused(tmp_path):
    def both(data):
        miss_removal(data)
        data["cells"][FLOP]["missed"][0].update(kind="setup_rising", pin="D")
    path = write(tmp_path / "tables.json", edit=both)
    with pytest.raises(CommittedError, match="missed/0/ repeats table D/setup_rising/rise"):
        read_committed(path)
