# Unit rppd resistor array

import klayout.db as kdb

from drylay import devices, rings, tech
from drylay.geometry import Canvas
from drylay.rows import LayoutError, keep_box

PORTS = ("R1", "R2", "VSS")

BOTTOM, TOP = 0, 1


class Strip:
    """Shapes of one unit rppd cell in its own coordinates, nm."""

    def __init__(self, layout, cell):
        def boxes(spec):
            index = layout.find_layer(*spec)
            if index is None:
                return []
            return [shape.bbox() for shape in cell.shapes(index).each() if shape.is_box() or shape.is_polygon()]

        bodies = boxes(tech.POLYRES)
        pads = sorted(boxes(tech.METAL1), key=lambda box: box.bottom)
        if len(bodies) != 1 or len(pads) != 2:
            raise LayoutError(f"{cell.name}: expected one PolyRes body and two Metal1 pads, "
                              f"found {len(bodies)} and {len(pads)}")
        self.body = bodies[0]
        self.pads = pads
        self.layers = {spec: boxes(spec) for spec in (tech.GATPOLY, tech.SALBLOCK, tech.PSD, tech.EXTBLOCK)}
        for spec, found in self.layers.items():
            if not found:
                raise LayoutError(f"{cell.name}: no shapes on layer {spec[0]}/{spec[1]}")
        self.poly = kdb.Box()
        for box in self.layers[tech.GATPOLY]:
            self.poly += box

    def pad(self, x, end):
        return self.pads[end].moved(x, 0)


def strip_pitch(strip):
    """Strips at the GatPoly space (Gat.b), where the SalBlock, pSD and EXTBlock of neighbours overlap and merge."""
    pitch = strip.poly.width() + tech.dbu(tech.GAT_B)
    for spec, space in ((tech.SALBLOCK, tech.SAL_B), (tech.PSD, tech.PSD_B), (tech.EXTBLOCK, tech.EXTB_B)):
        gap = pitch - min(box.width() for box in strip.layers[spec])
        if 0 < gap < tech.dbu(space):
            raise LayoutError(f"strip pitch {pitch} nm leaves a {gap} nm gap on layer {spec[0]}/{spec[1]}, "
                              f"under its {space} um space")
    return pitch


def chain_ends(units):
    """End of each strip of the chain that its strap to the next strip uses, the first at the top."""
    return [TOP if step % 2 == 0 else BOTTOM for step in range(units - 1)]


def _resistor(sizes):
    device = sizes["RB"]
    if device.kind != "rppd":
        raise LayoutError(f"RB must be an rppd, not a {device.kind}")
    return device


def _extent(canvas, spec):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(spec))).bbox()


def _array(layout, sizes, name, dummies, ring=True):
    device = _resistor(sizes)
    cell = devices.rppd(layout, device.unit_w, device.unit_l)
    strip = Strip(layout, cell)
    pitch = strip_pitch(strip)
    canvas = Canvas(layout, name)
    first = 1 if dummies else 0
    count = device.units + 2 * first

    # strips side by side at the pitch
    for index in range(count):
        canvas.place(cell, index * pitch, 0)

    # join the strips in series at alternate ends
    for step, end in enumerate(chain_ends(device.units)):
        left = strip.pad((first + step) * pitch, end)
        right = strip.pad((first + step + 1) * pitch, end)
        canvas.box(tech.METAL1, left.left, left.bottom, right.right, right.top)

    # keep the ring Activ clear of SalBlock (Sal.d), GatPoly (Gat.d) and the pads (M1.e, since the straps run over 1 um), and off the EXTBlock
    inner = (_extent(canvas, tech.SALBLOCK).enlarged(tech.dbu(tech.SAL_D), tech.dbu(tech.SAL_D))
             + _extent(canvas, tech.GATPOLY).enlarged(tech.dbu(tech.GAT_D), tech.dbu(tech.GAT_D))
             + _extent(canvas, tech.METAL1).enlarged(tech.dbu(tech.M1_E), tech.dbu(tech.M1_E))
             + _extent(canvas, tech.EXTBLOCK))

    # fill the ring with pSD so that it merges with the strips' pSD; a separate ring pSD
    # would have to keep EXTB.c (0.31 um) from the EXTBlock and pSD.b from the strips' pSD
    canvas.box(tech.PSD, inner.left, inner.bottom, inner.right, inner.top)
    if ring:
        rings.p_ring(canvas, inner)
        canvas.label(tech.METAL1, "VSS", inner.left - rings.WIDTH // 2, inner.center().y)
    else:
        keep_box(canvas.cell, inner)

    # tie both pads of each dummy to the ring, or to the edge of the box where a block draws its shared ring
    if dummies:
        half = rings.WIDTH // 2 if ring else 0
        for index in (0, count - 1):
            bottom, top = strip.pad(index * pitch, BOTTOM), strip.pad(index * pitch, TOP)
            canvas.box(tech.METAL1, bottom.left, inner.bottom - half, bottom.right, bottom.top)
            canvas.box(tech.METAL1, top.left, top.bottom, top.right, inner.top + half)

    # label the free pads at the chain ends
    last = first + device.units - 1
    ends = (("R1", first, BOTTOM), ("R2", last, TOP if (device.units - 1) % 2 == 0 else BOTTOM))
    for port, index, end in ends:
        pad = strip.pad(index * pitch, end)
        canvas.box(tech.METAL1, pad.left, pad.bottom, pad.right, pad.top)
        canvas.label(tech.METAL1, port, pad.center().x, pad.center().y)
    return canvas.cell


def res_array(layout, sizes, name="res_array", ring=True):
    """RB as unit rppd strips in series, a dummy strip on VSS at both sides, p+ ring."""
    return _array(layout, sizes, name, dummies=True, ring=ring)


def res_array_plain(layout, sizes, name="res_array_plain"):
    """RB as unit rppd strips in series, no dummies, p+ ring; kept for the area comparison."""
    return _array(layout, sizes, name, dummies=False)
