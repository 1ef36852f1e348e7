# Ring check cases

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from drylay import tech  # noqa: E402

# ring Activ width and its pSD margin, nm
RING = 300
MARGIN = 30
# one manufacturing grid step, nm
STEP = 5


class Case:
    """One cell in its own GDS, drawn by hand in nm."""

    def __init__(self, name):
        self.name = name
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def region(self, spec, region, cell=None):
        (cell or self.cell).shapes(self.layout.layer(*spec)).insert(region)

    def box(self, spec, left, bottom, right, top, cell=None):
        self.region(spec, kdb.Region(kdb.Box(left, bottom, right, top)), cell)

    def shape(self, spec, box):
        self.region(spec, kdb.Region(box))

    def text(self, spec, name, x, y):
        self.cell.shapes(self.layout.layer(*spec)).insert(kdb.Text(name, kdb.Trans(x, y)))

    def mos(self, x, y, kind="nmos", cell=None):
        """Activ 2 x 1 um with a 0.5 um gate across it; the gate region is (x + 750 .. x + 1250, y .. y + 1000)."""
        self.box(tech.ACTIV, x, y, x + 2000, y + 1000, cell)
        self.box(tech.GATPOLY, x + 750, y - 200, x + 1250, y + 1200, cell)
        if kind == "pmos":
            self.box(tech.PSD, x - MARGIN, y - MARGIN, x + 2000 + MARGIN, y + 1000 + MARGIN, cell)

    def child(self, name, x, y):
        """A child cell placed at a point, its device drawn at its own origin."""
        cell = self.layout.create_cell(name)
        self.mos(0, 0, cell=cell)
        self.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y)))

    def ring(self, inner, net="VSS", tap="p+", contacts=True, cut=None):
        """Closed tap ring whose Activ starts at the inner box, under a Metal1 frame with its label on the left side."""
        outer = inner.enlarged(RING, RING)
        activ = kdb.Region(outer) - kdb.Region(inner)
        implant = kdb.Region(outer.enlarged(MARGIN, MARGIN)) - kdb.Region(inner.enlarged(-MARGIN, -MARGIN))

        # cut one layer across the right side
        slot = kdb.Region(kdb.Box(outer.right - 2 * RING, inner.center().y, outer.right + 2 * RING, inner.center().y + STEP))
        if cut == "activ":
            activ -= slot
        if cut == "psd":
            implant -= slot
        self.region(tech.ACTIV, activ)
        if tap == "p+":
            self.region(tech.PSD, implant)
        self.region(tech.METAL1, kdb.Region(outer) - kdb.Region(inner))

        # one contact on each side, the right one clear of the cut
        middle = inner.center()
        half = RING // 2
        points = [(inner.left - half, middle.y), (inner.right + half, middle.y - 500),
                  (middle.x, inner.bottom - half), (middle.x, inner.top + half)]
        if contacts:
            for x, y in points:
                self.box(tech.CONT, x - 80, y - 80, x + 80, y + 80)
        if net:
            self.text(tech.METAL1_TEXT, net, inner.left - half, middle.y)

    def write(self, folder):
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        print(f"cases: wrote {path}")
        return path


# ring inner box around a device at the origin, 1 um clear on every side
AROUND = kdb.Box(-1000, -1000, 3000, 2000)

# pitch of two cells abutted in a shared ring: the device's 2 um and the Activ space (0.21 um)
SIDE_BY_SIDE = 2210


def nmos_case(name, **ring):
    case = Case(name)
    case.mos(0, 0)
    case.ring(AROUND, **ring)
    return case


def pmos_case(name, **ring):
    case = Case(name)
    case.shape(tech.NWELL, AROUND.enlarged(RING + 1000, RING + 1000))
    case.mos(0, 0, "pmos")
    case.ring(AROUND, tap="n+", **ring)
    return case


def pair_case(name, ringed_first):
    """Device at the origin in a ring, a second device 10 um to the right without one."""
    case = Case(name)
    steps = [lambda: (case.mos(0, 0), case.ring(AROUND)), lambda: case.mos(10000, 0)]
    for step in steps if ringed_first else reversed(steps):
        step()
    return case


def nested_case(name, inner_first):
    """Inner ring on S, outer ring 2 um further out and not tied."""
    case = Case(name)
    case.mos(0, 0)
    steps = [lambda: case.ring(AROUND, net="S"), lambda: case.ring(AROUND.enlarged(2000, 2000), net=None, contacts=False)]
    for step in steps if inner_first else reversed(steps):
        step()
    return case


def shared_case(name, cut=None):
    """Two cells of one device each, abutted side by side, inside one ring that they share."""
    case = Case(name)
    for index in range(2):
        case.child(f"{name}_unit{index}", index * SIDE_BY_SIDE, 0)
    case.ring(kdb.Box(AROUND.left, AROUND.bottom, AROUND.right + SIDE_BY_SIDE, AROUND.top), cut=cut)
    return case


def empty_case(name):
    """A ring with its label and no device."""
    case = Case(name)
    case.ring(AROUND)
    return case


CASES = {
    "nmos_ring": lambda name: nmos_case(name),
    "nmos_ring_cut": lambda name: nmos_case(name, cut="activ"),
    "nmos_ring_psd_cut": lambda name: nmos_case(name, cut="psd"),
    "nmos_ring_wrong_net": lambda name: nmos_case(name, net="S"),
    "nmos_ring_not_tied": lambda name: nmos_case(name, contacts=False),
    "pmos_ring": lambda name: pmos_case(name, net="VDD"),
    "pmos_ring_cut": lambda name: pmos_case(name, net="VDD", cut="activ"),
    "pmos_ring_vss": lambda name: pmos_case(name, net="VSS"),
    "pair_ringed_first": lambda name: pair_case(name, True),
    "pair_bare_first": lambda name: pair_case(name, False),
    "nested_inner_first": lambda name: nested_case(name, True),
    "nested_outer_first": lambda name: nested_case(name, False),
    "shared_ring": lambda name: shared_case(name),
    "shared_ring_cut": lambda name: shared_case(name, cut="activ"),
    "no_labels": lambda name: nmos_case(name, net=None),
    "no_mos": empty_case,
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        draw(name).write(folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/cases/rings")
