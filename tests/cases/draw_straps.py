# Strap check cases

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from drylay import tech  # noqa: E402

# ring Activ width and its implant margin, nm
RING = 300
MARGIN = 30
# ring inner box in the child cell, so its outer box is (-1300, -1300) to (3300, 2300)
INNER = kdb.Box(-1000, -1000, 3000, 2000)
# the two places of the child, nm
PLACES = ((0, 0), (10000, 0))
# Metal2 bus under both children, and the stub column from each child's origin, nm
BUS_Y = -3000
STUB_X = 1000
WIDTH = 300
VIA = 190
# Metal3 pad over the bus's left end
PAD_X = -2000


class Case:
    """A top cell that places one ringed child cell twice; nm throughout."""

    def __init__(self, name, kind="p+"):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.child = self.layout.create_cell(f"{name}_ring")
        self.kind = kind
        self._ring()
        for x, y in PLACES:
            self.top.insert(kdb.CellInstArray(self.child.cell_index(), kdb.Trans(x, y)))

    def box(self, spec, left, bottom, right, top, cell=None):
        (cell or self.top).shapes(self.layout.layer(*spec)).insert(kdb.Box(left, bottom, right, top))

    def text(self, spec, name, x, y, cell=None):
        (cell or self.top).shapes(self.layout.layer(*spec)).insert(kdb.Text(name, kdb.Trans(x, y)))

    def _ring(self):
        """A device in a closed ring under a Metal1 frame, the child's own label on the frame; no ring for kind None."""
        self.box(tech.ACTIV, 0, 0, 2000, 1000, self.child)
        self.box(tech.GATPOLY, 750, -200, 1250, 1200, self.child)
        if self.kind is None:
            return
        outer = INNER.enlarged(RING, RING)
        frame = kdb.Region(outer) - kdb.Region(INNER)
        cell = self.child
        cell.shapes(self.layout.layer(*tech.ACTIV)).insert(frame)
        cell.shapes(self.layout.layer(*tech.METAL1)).insert(frame)
        if self.kind == "p+":
            implant = kdb.Region(outer.enlarged(MARGIN, MARGIN)) - kdb.Region(INNER.enlarged(-MARGIN, -MARGIN))
            cell.shapes(self.layout.layer(*tech.PSD)).insert(implant)
        else:
            self.box(tech.NWELL, outer.left - 1000, outer.bottom - 1000, outer.right + 1000, outer.top + 1000, cell)
        for x, y in ((INNER.left - RING // 2, 500), (INNER.right + RING // 2, 500), (1000, INNER.bottom - RING // 2)):
            self.box(tech.CONT, x - 80, y - 80, x + 80, y + 80, cell)
        if self.kind == "n+":
            self.box(tech.PSD, -MARGIN, -MARGIN, 2000 + MARGIN, 1000 + MARGIN, cell)
        self.text(tech.METAL1_TEXT, "VSS" if self.kind == "p+" else "VDD", INNER.left - RING // 2, 500, cell)

    def strap(self, index):
        """A Metal1 stub from the bottom of one child's ring down to a Via1 on the bus."""
        x = PLACES[index][0] + STUB_X
        self.box(tech.METAL1, x - WIDTH // 2, BUS_Y - WIDTH // 2, x + WIDTH // 2, INNER.bottom)
        self.box(tech.VIA1, x - VIA // 2, BUS_Y - VIA // 2, x + VIA // 2, BUS_Y + VIA // 2)

    def bus(self, via2=True, label="VSS"):
        """A Metal2 bus under both children; a Via2 and a Metal3 pad at its left end carry the label."""
        self.box(tech.METAL2, PAD_X - WIDTH, BUS_Y - WIDTH // 2, PLACES[-1][0] + 4000, BUS_Y + WIDTH // 2)
        if via2:
            self.box(tech.VIA2, PAD_X - VIA // 2, BUS_Y - VIA // 2, PAD_X + VIA // 2, BUS_Y + VIA // 2)
        self.box(tech.METAL3, PAD_X - 200, BUS_Y - 200, PAD_X + 200, BUS_Y + 200)
        if label:
            self.text(tech.METAL3_TEXT, label, PAD_X, BUS_Y)

    def pad(self, spec, text_spec, name, x, y):
        """A labelled metal pad that joins nothing."""
        self.box(spec, x - 200, y - 200, x + 200, y + 200)
        self.text(text_spec, name, x, y)

    def write(self, folder):
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        print(f"cases: wrote {path}")
        return path


def strapped(name, straps=(0, 1), kind="p+", **bus):
    case = Case(name, kind)
    for index in straps:
        case.strap(index)
    case.bus(**bus)
    return case


def with_pad(case, *pad):
    case.pad(*pad)
    return case


def shorted(name):
    """Both rings strapped, the second ring's Activ run out to its own contact under a Metal1 pad labelled S."""
    case = strapped(name)
    left = PLACES[1][0] + INNER.right + RING
    case.box(tech.ACTIV, left, 0, left + 1000, 1000)
    case.box(tech.PSD, left, -MARGIN, left + 1000 + MARGIN, 1000 + MARGIN)
    case.box(tech.CONT, left + 520, 420, left + 680, 580)
    case.pad(tech.METAL1, tech.METAL1_TEXT, "S", left + 600, 500)
    return case


CASES = {
    "straps_both": lambda name: strapped(name),
    "straps_one_open": lambda name: strapped(name, straps=(0,)),
    "straps_first_open": lambda name: strapped(name, straps=(1,)),
    "straps_no_via2": lambda name: strapped(name, via2=False),
    "straps_nwell_on_vss": lambda name: with_pad(strapped(name, kind="n+"), tech.METAL2, tech.METAL2_TEXT, "VDD", 6000, 6000),
    "straps_no_vdd": lambda name: strapped(name, kind="n+"),
    "straps_no_ring": lambda name: with_pad(Case(name, kind=None), tech.METAL1, tech.METAL1_TEXT, "VSS", 0, 6000),
    "straps_vss_twice": lambda name: with_pad(strapped(name), tech.METAL2, tech.METAL2_TEXT, "VSS", 6000, 6000),
    "straps_two_names": lambda name: with_pad(strapped(name), tech.METAL2, tech.METAL2_TEXT, "GND", PLACES[1][0] + 3000, BUS_Y),
    "straps_floating_label": lambda name: with_pad(strapped(name, label=None), tech.METAL3, tech.METAL2_TEXT, "VSS", 6000, 6000),
    "straps_short": shorted,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        draw(name).write(folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/cases/straps")
