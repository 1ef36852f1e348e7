# Rows of unit devices

import klayout.db as kdb

from drylay import rings, tech
from drylay.geometry import Canvas

# gate contact pad, above M1.d area
GATE_PAD = 310


class LayoutError(ValueError):
    pass


class Row:
    """Positions in one row of abutted units sharing their contact columns, nm."""

    def __init__(self, unit, x, y, count):
        self.unit = unit
        self.x, self.y = x, y
        self.pitch = unit.columns[1].center().x - unit.columns[0].center().x
        self.count = count
        self.width = (count - 1) * self.pitch + unit.activ.width()

    def column(self, index):
        return self.x + self.unit.columns[0].center().x + index * self.pitch

    def gate(self, index):
        return self.x + self.unit.gates[0].center().x + index * self.pitch

    @property
    def column_width(self):
        return self.unit.columns[0].width()

    @property
    def bottom(self):
        return self.y + self.unit.activ.bottom

    @property
    def top(self):
        return self.y + self.unit.activ.top

    def edge(self, side):
        return self.top if side > 0 else self.bottom

    def place(self, canvas, cell):
        """Place the units as one array, which keeps the GDS small."""
        canvas.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(self.x, self.y),
                                             kdb.Vector(self.pitch, 0), kdb.Vector(), self.count, 1))

    def column_wire(self, canvas, index, y_from, y_to):
        """Metal1 along a contact column, as wide as the column."""
        x = self.column(index)
        half = self.column_width // 2
        canvas.box(tech.METAL1, x - half, y_from, x + half, y_to)

    def gate_pad(self, canvas, index, side):
        """Gate contact just beyond the Activ edge, side +1 above and -1 below; returns its centre y."""
        x, edge = self.gate(index), self.edge(side)
        reach = tech.dbu(tech.CNT_E + tech.CNT_A / 2)
        y = edge + side * reach
        canvas.place(gate_pad_cell(canvas, side, reach), x, y)
        return y


def gate_pad_cell(canvas, side, reach):
    """GatPoly from the Activ edge to a gate contact with its Metal1 pad, as one cell centred on the contact."""
    name = f"gate_pad_{'up' if side > 0 else 'down'}"
    cell = canvas.layout.cell(name)
    if cell is None:
        pad = Canvas(canvas.layout, name)
        pad.box(tech.GATPOLY, -(GATE_PAD // 2), -side * reach, GATE_PAD // 2, 0)
        pad.gate_contact(0, 0, GATE_PAD)
        cell = pad.cell
    return cell


def dummy_tie(canvas, dummy, side, ring_edge):
    """Gate, source and drain of a dummy unit on a Metal1 strip that reaches the ring."""
    pad_y = dummy.gate_pad(canvas, 0, side)
    width = dummy.column_width
    left = dummy.column(0) - width // 2
    right = dummy.column(1) + width // 2
    near, far = pad_y - side * GATE_PAD // 2, pad_y + side * GATE_PAD // 2
    canvas.box(tech.METAL1, left, dummy.edge(side), left + width, ring_edge)
    canvas.box(tech.METAL1, right - width, dummy.edge(side), right, far)
    canvas.box(tech.METAL1, left, near, right, far)


def oxide_and_ring(canvas, wiring, ring=rings.p_ring, net="VSS"):
    """ThickGateOx over every device and gate extension, then a guard ring clear of it and of the wiring box.

    With ring None the cell is drawn for a ring that a block shares among its cells: the box
    returned is the oxide and the wiring alone, and the wires that would reach the ring end on
    its edges, where the block draws the ring or a supply rail.
    """
    def extent(spec):
        return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(spec))).bbox()

    # the PMOS units carry their own wider oxide, so the ring keeps clear of that too
    oxide = extent(tech.GATPOLY).enlarged(0, tech.dbu(tech.TGO_C)) + extent(tech.ACTIV).enlarged(tech.dbu(tech.TGO_A), 0)
    oxide += extent(tech.THICKGATEOX)
    canvas.box(tech.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)
    if ring is None:
        return keep_box(canvas.cell, oxide + wiring)
    clear = tech.dbu(tech.TGO_B)
    inner = oxide.enlarged(clear, clear) + wiring
    ring(canvas, inner)
    canvas.label(tech.METAL1, net, inner.left - rings.WIDTH // 2, inner.center().y)
    return inner


# meta information that holds the box of a cell drawn without its ring; it is not written to the GDS
BOX = "drylay_box"


def keep_box(cell, box):
    """Record the box of a cell drawn without its ring, whose clearances no shape marks; returns the box."""
    cell.add_meta_info(kdb.LayoutMetaInfo(BOX, box.to_s()))
    return box


def cell_box(cell):
    """The box recorded for a cell drawn without its ring, or else the box of its shapes."""
    text = cell.meta_info_value(BOX)
    return kdb.Box.from_s(text) if text else cell.bbox()


def supply_sides(cell):
    """Sides of a cell drawn without its ring where Metal1 reaches its box: each needs the ring or a rail there."""
    layout = cell.layout()
    box = cell_box(cell)
    index = layout.find_layer(*tech.METAL1)
    metal = kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()
    edges = {"bottom": kdb.Box(box.left, box.bottom, box.right, box.bottom + 1),
             "top": kdb.Box(box.left, box.top - 1, box.right, box.top),
             "left": kdb.Box(box.left, box.bottom, box.left + 1, box.top),
             "right": kdb.Box(box.right - 1, box.bottom, box.right, box.top)}
    return {side for side, edge in edges.items() if not (metal & kdb.Region(edge)).is_empty()}
