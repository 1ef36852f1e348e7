# LU.b drawn cases

import pathlib
import sys

import klayout.db as kdb

if __name__ == "__main__":
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from drylay import tech


def box(cell, spec, left, bottom, right, top):
    """Draw a box given in um."""
    layer = cell.layout().layer(*spec)
    cell.shapes(layer).insert(kdb.Box(tech.dbu(left), tech.dbu(bottom), tech.dbu(right), tech.dbu(top)))


def tie(cell, left, bottom, right, top, contact=True):
    """p+ Activ under pSD, with one contact in its middle."""
    box(cell, tech.ACTIV, left, bottom, right, top)
    box(cell, tech.PSD, left - tech.PSD_C1, bottom - tech.PSD_C1, right + tech.PSD_C1, top + tech.PSD_C1)
    if contact:
        x, y, half = (left + right) / 2, (bottom + top) / 2, tech.CNT_A / 2
        box(cell, tech.CONT, x - half, y - half, x + half, y + half)


def n_plus(cell, left, bottom, right, top):
    """Activ without pSD."""
    box(cell, tech.ACTIV, left, bottom, right, top)


def unit_tie(cell):
    tie(cell, 0.0, 0.0, 1.0, 1.0)


def far_end_19_99(cell):
    unit_tie(cell)
    n_plus(cell, 11.0, 0.2, 20.99, 0.8)


def far_end_20_01(cell):
    unit_tie(cell)
    n_plus(cell, 11.0, 0.2, 21.01, 0.8)


def beyond_20_01(cell):
    unit_tie(cell)
    n_plus(cell, 21.01, 0.2, 22.0, 0.8)


def diagonal_19_992(cell):
    unit_tie(cell)
    n_plus(cell, 12.0, 15.0, 13.0, 16.99)


def diagonal_20_008(cell):
    unit_tie(cell)
    n_plus(cell, 12.0, 15.0, 13.0, 17.01)


def diagonal_small(cell):
    unit_tie(cell)
    n_plus(cell, 13.03, 17.04, 13.18, 17.19)


def ridge_19_99(cell):
    tie(cell, -1.0, 0.0, 0.0, 1.0)
    tie(cell, 39.98, 0.0, 40.98, 1.0)
    n_plus(cell, 1.0, 0.2, 38.98, 0.8)


def ridge_20_01(cell):
    tie(cell, -1.0, 0.0, 0.0, 1.0)
    tie(cell, 40.02, 0.0, 41.02, 1.0)
    n_plus(cell, 1.0, 0.2, 39.02, 0.8)


def two_areas_worse_right(cell):
    unit_tie(cell)
    n_plus(cell, -16.0, 0.2, -10.0, 0.8)
    n_plus(cell, 11.0, 0.2, 19.0, 0.8)


def two_areas_worse_left(cell):
    unit_tie(cell)
    n_plus(cell, 11.0, 0.2, 17.0, 0.8)
    n_plus(cell, -18.0, 0.2, -10.0, 0.8)


def nmos_far_drain(cell):
    """A drawn NMOS whose drain ends 20.01 um from the tie; the gate does not split the N+ Activ."""
    unit_tie(cell)
    n_plus(cell, 11.0, 0.0, 21.01, 1.0)
    box(cell, tech.GATPOLY, 20.0, -0.2, 20.5, 1.2)


def no_tie(cell):
    n_plus(cell, 3.0, 0.2, 4.0, 0.8)


def tie_without_contact(cell):
    tie(cell, 0.0, 0.0, 1.0, 1.0, contact=False)
    n_plus(cell, 3.0, 0.2, 4.0, 0.8)


def tie_in_nwell(cell):
    unit_tie(cell)
    box(cell, tech.NWELL, -1.0, -1.0, 2.0, 2.0)
    n_plus(cell, 5.0, 0.2, 6.0, 0.8)


def no_n_plus(cell):
    """A tie and an rppd-like GatPoly body under pSD, with no Activ of its own."""
    unit_tie(cell)
    box(cell, tech.GATPOLY, 3.0, 0.0, 30.0, 0.5)
    box(cell, tech.PSD, 2.8, -0.2, 30.2, 0.7)


def n_plus_in_nwell(cell):
    unit_tie(cell)
    box(cell, tech.NWELL, 29.0, -1.0, 33.0, 2.0)
    n_plus(cell, 30.0, 0.2, 32.0, 0.8)


CASES = {function.__name__: function for function in (
    far_end_19_99, far_end_20_01, beyond_20_01, diagonal_19_992, diagonal_20_008, diagonal_small,
    ridge_19_99, ridge_20_01, two_areas_worse_right, two_areas_worse_left, nmos_far_drain,
    no_tie, tie_without_contact, tie_in_nwell, no_n_plus, n_plus_in_nwell)}


def draw(layout):
    """Draw every case as its own top cell."""
    for name, function in CASES.items():
        function(layout.create_cell(name))


def write(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases") / "latchup_cases.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    write(target)
    print(f"latchup cases: wrote {len(CASES)} cells to {target}")
