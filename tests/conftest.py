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
    cells = ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__dfrtp_1"]
    completed = subprocess.run(["signoff", "extract", str(ROOT / "signoff" / "sample.toml"), *cells,
                                "--to", str(folder)], capture_output=True, text=True, cwd=ROOT)
    assert completed.returncode == 0, completed.stdout + completed.stderr
    return {cell: folder / f"{cell}.spice" for cell in cells}
