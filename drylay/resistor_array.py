# Unit rppd resistor array

import klayout.db as kdb

from drylay import devices, rings, tech
from drylay.geometry import ISLAND, PITCH2, TRACK2, Canvas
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

    _enclose(canvas, strip, pitch, count, dummies, ring)

    # label the free pads at the chain ends
    last = first + device.units - 1
    ends = (("R1", first, BOTTOM), ("R2", last, TOP if (device.units - 1) % 2 == 0 else BOTTOM))
    for port, index, end in ends:
        pad = strip.pad(index * pitch, end)
        canvas.box(tech.METAL1, pad.left, pad.bottom, pad.right, pad.top)
        canvas.label(tech.METAL1, port, pad.center().x, pad.center().y)
    return canvas.cell


def _enclose(canvas, strip, pitch, count, dummies, ring, tracks=False):
    """pSD over the strips, the p+ ring round them or their recorded box, and the dummies tied to VSS."""
    # keep the ring Activ clear of SalBlock (Sal.d), GatPoly (Gat.d) and the pads (M1.e, since the straps run
    # over 1 um), of the Metal2 tracks where there are any (M2.b), and off the EXTBlock
    inner = (_extent(canvas, tech.SALBLOCK).enlarged(tech.dbu(tech.SAL_D), tech.dbu(tech.SAL_D))
             + _extent(canvas, tech.GATPOLY).enlarged(tech.dbu(tech.GAT_D), tech.dbu(tech.GAT_D))
             + _extent(canvas, tech.METAL1).enlarged(tech.dbu(tech.M1_E), tech.dbu(tech.M1_E))
             + _extent(canvas, tech.EXTBLOCK))
    if tracks:
        inner += _extent(canvas, tech.METAL2).enlarged(tech.dbu(tech.MN_B), tech.dbu(tech.MN_B))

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
    return inner


def res_array(layout, sizes, name="res_array", ring=True):
    """RB as unit rppd strips in series, a dummy strip on VSS at both sides, p+ ring."""
    return _array(layout, sizes, name, dummies=True, ring=ring)


def res_array_plain(layout, sizes, name="res_array_plain"):
    """RB as unit rppd strips in series, no dummies, p+ ring; kept for the area comparison."""
    return _array(layout, sizes, name, dummies=False)


# R-2R ladder, strip by strip from the left: the net at the bottom and at the top of each strip.
# Each 2R shunt is a pair of strips joined at one end, each R one strip; a tap at the ends of two
# neighbours joins on Metal1, and every tap reaches a Metal2 track two pitches beyond the pads, which
# also joins a tap that skips a strip. REF runs on Metal3 tracks over the pads at both ends, joined
# over the first strip, and the taps' tracks keep clear of them for the via stacks of a block.
LADDER_STRIPS = (("REF", "RA0_N1"), ("T0", "RA0_N1"), ("T0", "T1"), ("RA1_N1", "T1"), ("RA1_N1", "REF"),
                 ("T2", "T1"), ("T2", "RA2_N1"), ("REF", "RA2_N1"), ("T2", "T3"), ("RA3_N1", "T3"),
                 ("RA3_N1", "REF"), ("RE3_N1", "T3"), ("RE3_N1", "REF"))
LADDER_PORTS = ("T0", "T1", "T2", "T3", "REF")


def _ladder(layout, sizes, name, dummies, ring=True, ports=None):
    """The R-2R ladder's strips in one row; ports maps the taps and REF to the nets they are labelled with."""
    device = sizes["RL"]
    if device.kind != "rppd":
        raise LayoutError(f"RL must be an rppd, not a {device.kind}")
    if device.units != len(LADDER_STRIPS):
        raise LayoutError(f"RL has {device.units} units; the ladder draws {len(LADDER_STRIPS)} strips")
    ports = ports or {net: net for net in LADDER_PORTS}
    cell = devices.rppd(layout, device.unit_w, device.unit_l)
    strip = Strip(layout, cell)
    pitch = strip_pitch(strip)
    canvas = Canvas(layout, name)
    first = 1 if dummies else 0
    count = len(LADDER_STRIPS) + 2 * first
    for index in range(count):
        canvas.place(cell, index * pitch, 0)

    # ends of each strip by net
    ends = {}
    for step, nets in enumerate(LADDER_STRIPS):
        for end, net in zip((BOTTOM, TOP), nets):
            ends.setdefault((net, end), []).append(first + step)

    # neighbours with one net at one end share a Metal1 strap; a net whose strips skip one takes a track
    tracks = {}
    for (net, end), indexes in ends.items():
        for left, right in zip(indexes, indexes[1:]):
            if right - left == 1:
                one, two = strip.pad(left * pitch, end), strip.pad(right * pitch, end)
                canvas.box(tech.METAL1, one.left, one.bottom, two.right, two.top)
            elif net != "REF":
                tracks.setdefault((net, end), []).extend((left, right))
        if net in LADDER_PORTS and net != "REF" and (net, end) not in tracks:
            tracks[net, end] = [indexes[0]]

    # taps: a Metal2 stub from the pads out to a track two pitches beyond them
    track_y = {}
    for (net, end), indexes in tracks.items():
        pad = strip.pad(0, end)
        y_pad = pad.center().y
        y = y_pad + (2 * PITCH2 if end == TOP else -2 * PITCH2)
        track_y[net] = y
        xs = [strip.pad(index * pitch, end).center().x for index in sorted(set(indexes))]
        for x in xs:
            canvas.via1(x, y_pad, vertical=True)
            canvas.box(tech.METAL2, x - TRACK2 // 2, min(y, y_pad), x + TRACK2 // 2, max(y, y_pad))
        canvas.track2(y, min(xs), max(xs) if len(xs) > 1 else min(xs) + pitch)

    # REF: a via stack on each of its pads, a Metal3 track over the pads at each end, joined over the first strip
    rails = {}
    for end in (BOTTOM, TOP):
        xs = [strip.pad(index * pitch, end).center().x for index in ends.get(("REF", end), [])]
        y = strip.pad(0, end).center().y
        for x in xs:
            canvas.via1(x, y)
            canvas.via2(x, y)
            # the Metal2 between the vias joins nothing else, so it runs along the strip for the area rule (M2.d)
            canvas.box(tech.METAL2, x - TRACK2 // 2, y - ISLAND // 2, x + TRACK2 // 2, y + ISLAND // 2)
        rails[end] = (y, xs)
    join = strip.pad(first * pitch, BOTTOM).center().x
    for end, (y, xs) in rails.items():
        canvas.track3(y, min(xs + [join]), max(xs + [join]))
    canvas.box(tech.METAL3, join - TRACK2 // 2, rails[BOTTOM][0], join + TRACK2 // 2, rails[TOP][0])

    # clear of the tap tracks as well
    _enclose(canvas, strip, pitch, count, dummies, ring, tracks=True)

    # labels: the taps on their tracks, REF on its track over the bottom pads
    for net in LADDER_PORTS:
        if net == "REF":
            y, xs = rails[BOTTOM]
            canvas.label(tech.METAL3, ports[net], xs[0], y)
            continue
        xs = [strip.pad(index * pitch, TOP).center().x for (other, _), indexes in tracks.items() if other == net for index in indexes]
        canvas.label(tech.METAL2, ports[net], min(xs), track_y[net])
    return canvas.cell


def r2r_ladder(layout, sizes, name="r2r_ladder", ring=True):
    """The R-2R ladder of unit rppd strips in one row, a dummy strip on VSS at both sides, p+ ring."""
    return _ladder(layout, sizes, name, dummies=True, ring=ring)


def r2r_ladder_plain(layout, sizes, name="r2r_ladder_plain", ring=True):
    """The same strips without dummies, p+ ring; kept for the area comparison."""
    return _ladder(layout, sizes, name, dummies=False, ring=ring)
