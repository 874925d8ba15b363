import copy

import pytest

from test_report import CONSTRAINT, INV, RUN, fields, flop_library
from vilscale.report import ReportError, render

HOLD = "D/hold_rising/fall"


def test_hold_tables_give_both_prior_states_at_the_state_point_and_setup_tables_none():
    changed = flop_library()
    entry = changed["cells"][INV]
    setup = entry["constraint_tables"].pop("D/hold_rising/rise")
    del setup["proof"]["state"]
    entry["constraint_tables"]["D/setup_rising/rise"] = setup
    text = render(RUN, fields(changed), [], None)
    assert (f"| {INV} | {HOLD} | hold_rising.fall.2.2 | -466.000 | Q within 10% of the kept rail at the end | "
            "-532.500 | Q within 10% of the kept rail throughout | no |") in text
    assert f"| {INV} | D/setup_rising/rise | 3 x 3 |" in text
    assert f"| {INV} | D/setup_rising/rise | hold_" not in text


@pytest.mark.parametrize("values", [(-532.5, -466.0), (-466.0, -532.5)])
def test_both_values_are_given_in_either_order(values):
    proof = copy.deepcopy(CONSTRAINT["proof"])
    proof["state"]["opposite"]["value_ps"], proof["state"]["held"]["value_ps"] = values
    proof["state"]["both_ways"] = values[1] > values[0]
    text = render(RUN, fields(flop_library(proof=proof)), [], None)
    row = next(line for line in text.splitlines() if line.startswith(f"| {INV} | D/hold_rising/rise | hold_"))
    assert f"| {values[0]:.3f} |" in row and f"| {values[1]:.3f} |" in row
    assert row.endswith("| yes |" if values[1] > values[0] else "| no |")


def test_proof_verdicts_of_a_table_run_both_ways_give_the_held_state():
    proof = copy.deepcopy(CONSTRAINT["proof"])
    proof["step_attempts"] = [{"divisor": 50, "passing": 1, "failing": 0},
                              {"divisor": 50, "passing": 1, "failing": 0, "held": {"passing": 1, "failing": 0}}]
    proof["history"]["held"] = {"passing": 1, "failing": 0}
    proof["state"]["both_ways"] = True
    text = render(RUN, fields(flop_library(proof=proof)), [], None)
    assert "hold_rising.fall.2.2 (50: pass, fail, 50: pass, fail and Q held pass, fail)" in text
    assert "hold_rising.fall.0.0 (pass, fail and Q held pass, fail)" in text


@pytest.mark.parametrize("path", [
    ["state"],
    ["state", "point"],
    ["state", "both_ways"],
    ["state", "opposite"],
    ["state", "held", "value_ps"],
    ["state", "opposite", "criterion"],
])
def test_hold_table_without_a_state_field_fails(path):
    changed = flop_library()
    mapping = changed["cells"][INV]["constraint_tables"][HOLD]["proof"]
    for key in path[:-1]:
        mapping = mapping[key]
    del mapping[path[-1]]
    name = "/".join(["cells", INV, "constraint_tables", HOLD, "proof", *path])
    with pytest.raises(ReportError, match=f"^lib.json: no field {name}$"):
        render(RUN, fields(changed), [], None)


@pytest.mark.parametrize("key, value", [("both_ways", 1), ("both_ways", "no")])
def test_hold_table_with_a_garbled_state_field_fails(key, value):
    changed = flop_library()
    changed["cells"][INV]["constraint_tables"][HOLD]["proof"]["state"][key] = value
    with pytest.raises(ReportError, match=f"proof/state/{key} is {value!r}, not true or false"):
        render(RUN, fields(changed), [], None)
