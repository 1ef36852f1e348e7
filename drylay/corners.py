# Corners and cells of the comparator decks

from pathlib import Path

# Name each corner of the specification by its cornerMOShv.lib and cornerRES.lib sections, less mos_ and res_
CORNERS = {
    "tt": ("tt", "typ"),
    "ss": ("ss", "wcs"),
    "ff": ("ff", "bcs"),
    "sf": ("sf", "typ"),
    "fs": ("fs", "typ"),
    "ss_res_low": ("ss", "bcs"),
    "ff_res_high": ("ff", "wcs"),
}
TEMPERATURES = (-40, 27, 125)
SUPPLIES = (2.97, 3.3, 3.63)
INN = 1.65

# Built netlists that a deck of the whole comparator includes, in the order ngspice reads them
NETLISTS = Path(__file__).resolve().parent.parent / "build" / "netlists"
COMPARATOR_CELLS = ("cc_pair", "tail_mirror", "load_array", "res_array", "comparator")
