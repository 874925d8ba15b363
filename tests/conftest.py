import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def extracted(tmp_path_factory):
    """Extract kit cells once per session with the sample configuration; {cell: path}."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    folder = tmp_path_factory.mktemp("extracted")
    cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_2", "sky130_fd_sc_hd__dfrtp_1"]
    completed = subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "sample.toml"), *cells,
                                "--to", str(folder)], capture_output=True, text=True, cwd=ROOT)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return {cell: folder / f"{cell}.spice" for cell in cells}


@pytest.fixture(scope="session", autouse=True)
def model_copy(extracted, tmp_path_factory):
    """The cut-down model copy with the devices of the extracted cells, loaded by every cell deck."""
    from vilscale.spice.deck import use_models
    from vilscale.spice.models import generate, netlist_devices
    devices = {device for path in extracted.values() for device in netlist_devices(path)}
    path = generate(devices, tmp_path_factory.mktemp("models"))
    use_models(path)
    return path


@pytest.fixture
def kit():
    """The kit's Liberty files must be installed under PDK_ROOT, or the test fails."""
    from kit_files import KIT_FILES
    for path in KIT_FILES:
        if not path.is_file():
            pytest.fail(f"kit Liberty not found: {path}")
