# Corners and cells of the comparator decks

import os
import re
from pathlib import Path

from conftest import ROOT
from drylay import corners


def test_corners_of_the_specification():
    assert corners.CORNERS == {
        "tt": ("tt", "typ"),
        "ss": ("ss", "wcs"),
        "ff": ("ff", "bcs"),
        "sf": ("sf", "typ"),
        "fs": ("fs", "typ"),
        "ss_res_low": ("ss", "bcs"),
        "ff_res_high": ("ff", "wcs"),
    }


def test_grid_and_common_mode():
    assert corners.TEMPERATURES == (-40, 27, 125)
    assert corners.SUPPLIES == (2.97, 3.3, 3.63)
    assert corners.INN == 1.65


def test_sections_are_in_the_kit():
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    sections = {name: re.findall(r"(?im)^\.lib\s+(\w+)\s*$", (models / name).read_text())
                for name in ("cornerMOShv.lib", "cornerRES.lib")}
    print(f"corners: kit sections {sections}")
    for corner, (transistors, resistors) in corners.CORNERS.items():
        assert f"mos_{transistors}" in sections["cornerMOShv.lib"], corner
        assert f"res_{resistors}" in sections["cornerRES.lib"], corner


def test_comparator_cells_are_built_here():
    assert corners.NETLISTS == ROOT / "build" / "netlists"
    assert corners.COMPARATOR_CELLS[-1] == "comparator"
