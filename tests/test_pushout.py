from concurrent.futures import ThreadPoolExecutor

import pytest

from vilscale.char.cells import cell
from vilscale.char.constraints import CRITERIA, characterise_constraints
from vilscale.char.corner import Corner, Thresholds

CELL = "sky130_fd_sc_hd__dfrtp_1"
CORNER = Corner.parse("tt_025C_1v80")
SLEW = 1.5e-9
LOAD = 9.3508e-15

# Brackets (passing end, failing end) that hold the boundaries at the
# slowest ramps with room on both sides, so that no point needs its long
# first bracket.
BRACKET = (-220e-12, -80e-12)
RECOVERY = (0.0, 200e-12)
REMOVAL = (900e-12, 650e-12)


def characterise(netlist, folder, **options):
    return characterise_constraints(cell(CELL), CORNER, Thresholds(), netlist, [SLEW], [SLEW], folder, load=LOAD,
                                    workers=2, **options)


@pytest.fixture(scope="module")
def results(extracted, tmp_path_factory):
    netlist = extracted[CELL]
    folder = tmp_path_factory.mktemp("pushout")
    runs = {
        "push_out": dict(bracket=BRACKET, kinds=("setup_rising",), edges=("rise",), criterion="push_out"),
        "pass_fail": dict(bracket=BRACKET, kinds=("setup_rising",), edges=("rise",), criterion="pass_fail"),
        "recovery": dict(bracket=RECOVERY, pin="RESET_B", kinds=("recovery_rising",), criterion="push_out"),
        "removal": dict(bracket=REMOVAL, pin="RESET_B", kinds=("removal_rising",), criterion="push_out"),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(characterise, netlist, folder / name, **options) for name, options in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_push_out_needs_a_longer_setup_than_pass_fail(results):
    key = ("D", "CLK", "setup_rising", "rise")
    push_out, pass_fail = results["push_out"], results["pass_fail"]
    assert push_out.errors == [] and pass_fail.errors == []
    # 149.8 ps against 125.2 ps when this test was written
    assert push_out.tables[key][0, 0] > pass_fail.tables[key][0, 0] + 10e-12
    assert push_out.proofs[key]["criterion"] == "push_out"
    assert pass_fail.proofs[key]["criterion"] == "pass_fail"


def test_recovery_and_removal_of_the_reset(results):
    assert results["recovery"].errors == [] and results["removal"].errors == []
    recovery = results["recovery"].tables[("RESET_B", "CLK", "recovery_rising", "rise")][0, 0]
    removal = results["removal"].tables[("RESET_B", "CLK", "removal_rising", "rise")][0, 0]

    # Both bound where the release may fall, so together they span a window
    # around the clock edge: Q rises at the clock before it, stays low after.
    assert recovery + removal > 100e-12
    assert removal > 0
    assert "push-out" in results["recovery"].proofs[("RESET_B", "CLK", "recovery_rising", "rise")]["rule"]
    assert results["removal"].proofs[("RESET_B", "CLK", "removal_rising", "rise")]["rule"] == CRITERIA["held"]
    for name in ("recovery", "removal"):
        for key, details in results[name].details.items():
            assert 300e-12 < details["clock_to_q"][0, 0] < 1000e-12, key
