# Drawing helpers, nm coordinates

import klayout.db as kdb

from drylay import tech

CONT = tech.dbu(tech.CNT_A)
VIA = tech.dbu(tech.V1_A)
# via landing pads, Metal1 and Metal2, with endcap enclosure on every side
PAD1 = VIA + 2 * tech.dbu(tech.V1_C1)
PAD2 = VIA + 2 * tech.dbu(tech.MN_C1)
TRACK2 = tech.dbu(tech.MN_A)
# Metal2 track pitch
PITCH2 = tech.dbu(tech.MN_A + tech.MN_B)
# a Metal2 pad on its own, above the Metal2 area rule (M2.d) at track width
ISLAND = 760


def shared_cell(layout, name, shapes):
    """A cell of fixed shapes, (layer, box) centred on its origin, made once in a layout and placed wherever needed.

    Vias and contacts are placed as such cells, so that the GDS of a whole block stays small.
    """
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
        for spec, width, height in shapes:
            cell.shapes(layout.layer(*spec)).insert(kdb.Box(-(width // 2), -(height // 2), width - width // 2, height - height // 2))
    return cell


def via_cell(layout, via, lower, upper, vertical):
    """A via with a square pad on the metal below and a pad along the track on the metal above."""
    upper_pad = (TRACK2, PAD2) if vertical else (PAD2, TRACK2)
    name = f"via{via[0]}_{'vertical' if vertical else 'horizontal'}"
    return shared_cell(layout, name, ((via, VIA, VIA), (lower, PAD1, PAD1), (upper, *upper_pad)))


class Canvas:
    """A cell with named-layer drawing shortcuts."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        box = kdb.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer(spec)).insert(box)
        return box

    def centred(self, spec, x, y, width, height):
        return self.box(spec, x - width // 2, y - height // 2, x + width - width // 2, y + height - height // 2)

    def place(self, child, x, y):
        self.cell.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))

    def via1(self, x, y, vertical=False):
        """Via1 with a square Metal1 pad and a Metal2 pad along its track."""
        self.place(via_cell(self.layout, tech.VIA1, tech.METAL1, tech.METAL2, vertical), x, y)

    def via2(self, x, y, island=False):
        """Via2 with Metal2 and Metal3 pads along x, over a Via1 pad or a Metal2 track.

        An island's Metal2 joins nothing else, so its pad is long enough for the Metal2
        area rule (M2.d).
        """
        lower = ISLAND if island else PAD2
        name = "via2_island" if island else "via2_horizontal"
        self.place(shared_cell(self.layout, name, ((tech.VIA2, VIA, VIA), (tech.METAL2, lower, TRACK2),
                                                   (tech.METAL3, PAD2, TRACK2))), x, y)

    def track3(self, y, start, stop):
        """Horizontal Metal3 track whose ends cover a via pad at start and stop."""
        self.box(tech.METAL3, min(start, stop) - PAD2 // 2, y - TRACK2 // 2, max(start, stop) + PAD2 // 2, y + TRACK2 // 2)

    def track2(self, y, start, stop):
        """Horizontal Metal2 track whose ends cover a via pad at start and stop."""
        self.box(tech.METAL2, min(start, stop) - PAD2 // 2, y - TRACK2 // 2, max(start, stop) + PAD2 // 2, y + TRACK2 // 2)

    def gate_contact(self, x, y, pad):
        """Contact on GatPoly with a Metal1 pad of at least M1.d area."""
        poly = CONT + 2 * tech.dbu(tech.CNT_D)
        cell = shared_cell(self.layout, f"gate_contact_{pad}",
                           ((tech.CONT, CONT, CONT), (tech.GATPOLY, poly, poly), (tech.METAL1, pad, pad)))
        self.place(cell, x, y)

    def label(self, metal, text, x, y):
        """Port label and pin shape on a metal layer at a point inside its wire."""
        pin, name = tech.PIN_LAYERS[metal]
        x, y = tech.grid_nm(x), tech.grid_nm(y)
        self.cell.shapes(self.layer(name)).insert(kdb.Text(text, kdb.Trans(x, y)))
        half = 50
        self.box(pin, x - half, y - half, x + half, y + half)
