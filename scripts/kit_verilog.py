"""Kit cell Verilog for Icarus"""

import os
import re
from pathlib import Path

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"


class KitError(Exception):
    """The kit's cell Verilog cannot be found."""


def cell_verilog():
    """Folder of the kit's cell Verilog under PDK_ROOT"""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(pdk_root) / CELLS / "verilog"
    if not (folder / "sg13g2_stdcell.v").is_file():
        raise KitError(f"{folder}: no sg13g2_stdcell.v")
    return folder


def prepare(directory):
    """Write the cell models for Icarus into directory and return the files to compile.

    Icarus rejects the kit's ifnone edge paths, so the specify blocks are
    dropped. Their delayed_* timing-check nets then have no driver, so they
    are renamed to the pins they delay. The cells carry no delay afterwards.
    """
    folder = cell_verilog()
    cells = (folder / "sg13g2_stdcell.v").read_text()
    cells = re.sub(r"\bspecify\b.*?\bendspecify\b", "", cells, flags=re.DOTALL)
    cells = re.sub(r"\bdelayed_(\w+)", r"\1", cells)
    prepared = Path(directory) / "sg13g2_stdcell.v"
    prepared.write_text(cells)
    return [prepared, folder / "sg13g2_udp.v"]
