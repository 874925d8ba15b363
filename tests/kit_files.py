"""The kit's nominal Liberty files and our own small Liberty case, for the reader's tests."""

import os
from pathlib import Path

SMALL = Path(__file__).parent / "cases" / "liberty" / "small.lib"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
HD_TT = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
HDLL_TT = PDK_ROOT / "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz"
KIT_FILES = (HD_TT, HDLL_TT)
