import subprocess
import sys

import pytest

from vilscale import kit
from pathlib import Path

from vilscale.netlist import NetlistError, extract

CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "sample.toml"


def vilscale(*arguments):
    return subprocess.run([sys.executable, "-m", "vilscale.cli", *arguments], capture_output=True, text=True)


def test_unknown_kit_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.library_of("nokit__inv_1")
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_liberty("nokit", "tt_025C_1v80")


def test_char_names_the_unknown_kit():
    completed = vilscale("char", "nokit__inv_1")
    assert completed.returncode == 2
    assert "nokit__inv_1" in completed.stderr and "not a cell of an installed kit library" in completed.stderr


def test_corner_without_kit_liberty_is_refused():
    with pytest.raises(kit.KitError, match="ships no Liberty"):
        kit.kit_liberty("sky130_fd_sc_hdll", "tt_100C_1v80")


def test_lef_area_of_inverter():
    # SIZE 4.14 BY 2.72 in the hd LEF
    assert kit.lef_area(kit.kit_lef("sky130_fd_sc_hd"), "sky130_fd_sc_hd__inv_8") == pytest.approx(4.14 * 2.72)


def test_lef_without_the_cell_fails():
    with pytest.raises(kit.KitError, match="no MACRO"):
        kit.lef_area(kit.kit_lef("sky130_fd_sc_hd"), "sky130_fd_sc_hd__nokit_1")


def test_refused_layout_names_the_cell_and_the_message(tmp_path):
    with pytest.raises(NetlistError) as caught:
        extract(["sky130_fd_sc_hdll__a21oi_2"], CONFIG, tmp_path)
    message = str(caught.value)
    assert "sky130_fd_sc_hdll__a21oi_2" in message and "5 in the layout, 3 in the schematic" in message


def test_cell_without_schematic_fails(tmp_path):
    with pytest.raises(NetlistError, match="nokit"):
        extract(["sky130_fd_sc_hd__nokit_1"], CONFIG, tmp_path)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(NetlistError, match="not found"):
        extract(["sky130_fd_sc_hd__inv_8"], tmp_path / "absent.toml", tmp_path)
