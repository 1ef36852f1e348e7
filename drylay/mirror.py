# Current mirrors

import klayout.db as kdb

from drylay import devices, rings, tech
from drylay.geometry import PAD1, PAD2, PITCH2, Canvas
from drylay.pair import members
from drylay.rows import GATE_PAD, LayoutError, Row, dummy_tie, oxide_and_ring

PORTS = ("IREF", "TAIL", "VSS")

RINGS = {"sg13_hv_nmos": rings.p_ring, "sg13_hv_pmos": rings.n_ring}

# shortest output track with its via pads, long enough for the Metal2 area rule (M2.d)
SHORTEST_TRACK = 760


class Mirror:
    """The diode and the outputs of a mirror, with their unit and nets."""

    def __init__(self, diode, outputs, gate, source):
        self.diode, self.outputs = diode, outputs
        self.gate, self.source = gate, source
        self.drains = {device.name: drain for device, drain in [(diode, gate)] + outputs}

    @property
    def devices(self):
        return [self.diode] + [device for device, _ in self.outputs]


def mirror_devices(mirror):
    """Split a mirror's devices into its diode and outputs; refuse what one row of drain-sharing pairs cannot hold."""
    if len(mirror) < 2:
        raise LayoutError(f"a mirror needs a diode and at least one output, not {len(mirror)} devices")
    first = mirror[0][0]
    for device, _ in mirror:
        if device.kind not in RINGS:
            raise LayoutError(f"{device.name} must be sg13_hv_nmos or sg13_hv_pmos, not {device.kind}")
        if device.kind != first.kind:
            raise LayoutError(f"{device.name} is a {device.kind} and {first.name} a {first.kind}; "
                              "a mirror takes one kind")
        if (device.unit_w, device.unit_l) != (first.unit_w, first.unit_l):
            raise LayoutError(f"{device.name} must be built from the same unit as {first.name}")
        if device.series != 1:
            raise LayoutError(f"{device.name} has {device.series} units in series; a mirror takes parallel units only")
        if device.units % 2:
            raise LayoutError(f"{device.name} needs an even unit count to share drains in pairs, not {device.units}")

    # one diode, every gate on its drain, every source on the ring
    diodes = [device for device, wiring in mirror if wiring.nets[0] == wiring.nets[1]]
    if len(diodes) != 1:
        names = ", ".join(device.name for device in diodes) or "none"
        raise LayoutError(f"a mirror needs exactly one diode device, its drain on its gate (found {names})")
    diode = diodes[0]
    gate = next(wiring.nets[1] for device, wiring in mirror if device is diode)
    outputs = []
    for device, wiring in mirror:
        drain, device_gate, source, bulk = wiring.nets
        if device_gate != gate:
            raise LayoutError(f"{device.name} has its gate on {device_gate}, not on the diode's {gate}")
        if source != bulk:
            raise LayoutError(f"{device.name} has its source on {source} and its bulk on {bulk}; "
                              "the mirror's sources run to its ring")
        if device is not diode:
            outputs.append((device, drain))
    sources = {wiring.nets[2] for _, wiring in mirror}
    if len(sources) != 1:
        raise LayoutError(f"the devices of a mirror must share one source net, not {', '.join(sorted(sources))}")
    return Mirror(diode, outputs, gate, sources.pop())


def mirror_pattern(mirror):
    """Owner of each drain-sharing pair along the row, outside in, symmetric about its middle.

    Devices with an even pair count split evenly over both halves, outputs first. Outputs
    with an odd count go in couples, the first on the left and the second on its mirror
    place on the right. One odd device may take the middle pair.
    """
    pairs = {device.name: device.units // 2 for device in mirror.devices}
    odd_outputs = [device.name for device, _ in mirror.outputs if pairs[device.name] % 2]
    middle = [name for name in [mirror.diode.name] if pairs[name] % 2]
    if len(odd_outputs) % 2:
        middle.append(odd_outputs.pop())
    if len(middle) > 1:
        raise LayoutError(f"{' and '.join(middle)} both have an odd pair count; they have no common centre in one row")
    couples = [tuple(odd_outputs[index:index + 2]) for index in range(0, len(odd_outputs), 2)]
    for left, right in couples:
        if pairs[left] != pairs[right]:
            raise LayoutError(f"{left} and {right} have {pairs[left]} and {pairs[right]} pairs; "
                              "an odd output needs a twin of the same count")

    # left half, outside in, then the middle and the mirror image with couples swapped
    evens = [device.name for device, _ in mirror.outputs if pairs[device.name] % 2 == 0]
    evens += [name for name in [mirror.diode.name] if pairs[name] % 2 == 0]
    left, right = [], []
    for name in evens + middle:
        left += [name] * (pairs[name] // 2)
        right += [name] * (pairs[name] // 2)
    for first, second in couples:
        left += [first] * pairs[first]
        right += [second] * pairs[second]
    return left + middle + right[::-1]


def plain_pattern(mirror):
    """Every output beside the next, then the diode, no interleaving."""
    return [name for device in mirror.devices[1:] + [mirror.diode] for name in [device.name] * (device.units // 2)]


def draw_mirror(layout, name, mirror, pattern, dummies, ring=True):
    """One row of abutted units in drain-sharing pairs, gates on a poly bar, sources to the ring.

    The diode's drains rise into the gate bar; each output's drains meet a Metal2 track of
    its own, the first across the middle of the row and the others below it.
    """
    unit_device = mirror.diode
    cell, unit = devices.mos_unit(layout, unit_device)
    canvas = Canvas(layout, name)
    first = 1 if dummies else 0
    count = 2 * len(pattern)
    row = Row(unit, 0, -unit.activ.bottom, count + 2 * first)
    row.place(canvas, cell)

    # gates joined by a poly bar above the row, one contact a gate, on a Metal1 bar
    gates = [row.gate(first + index) for index in range(count)]
    bar_y = row.top + tech.dbu(tech.M1_B) + GATE_PAD // 2
    poly_top = bar_y + tech.dbu(tech.CNT_A) // 2 + tech.dbu(tech.CNT_D)
    gate_half = unit.gates[0].width() // 2
    canvas.box(tech.GATPOLY, gates[0] - gate_half, row.top + tech.dbu(tech.GAT_C), gates[-1] + gate_half, poly_top)
    for x in gates:
        canvas.gate_contact(x, bar_y, GATE_PAD)
    canvas.box(tech.METAL1, gates[0] - GATE_PAD // 2, bar_y - GATE_PAD // 2, gates[-1] + GATE_PAD // 2, bar_y + GATE_PAD // 2)
    canvas.label(tech.METAL1, mirror.gate, (gates[0] + gates[-1]) // 2, bar_y)

    # diode drains up into the gate bar, output drains onto their Metal2 tracks
    middle_y = (row.bottom + row.top) // 2
    track_y = {device.name: middle_y - index * PITCH2 for index, (device, _) in enumerate(mirror.outputs)}
    drains = {name: [] for name in track_y}
    for pair, owner in enumerate(pattern):
        column = first + 2 * pair + 1
        if owner == mirror.diode.name:
            row.column_wire(canvas, column, row.bottom, bar_y)
            continue
        y = track_y[owner]
        if y - PAD1 // 2 < row.bottom:
            row.column_wire(canvas, column, y, row.bottom)
        canvas.via1(row.column(column), y)
        drains[owner].append(row.column(column))
    for owner, xs in drains.items():
        start, stop = xs[0], xs[-1]
        if stop - start < SHORTEST_TRACK - PAD2:
            centre = (start + stop) // 2
            start, stop = centre - (SHORTEST_TRACK - PAD2) // 2, centre + (SHORTEST_TRACK - PAD2) // 2
        canvas.track2(track_y[owner], start, stop)
        canvas.label(tech.METAL2, mirror.drains[owner], xs[len(xs) // 2], track_y[owner])

    # oxide and ring clear of the gate bar and of the lowest track's vias
    lowest = min(track_y.values()) - PAD1 // 2 - tech.dbu(tech.M1_B)
    wiring = kdb.Box(row.x, min(row.bottom, lowest), row.x + row.width, bar_y + GATE_PAD // 2 + tech.dbu(tech.M1_B))
    inner = oxide_and_ring(canvas, wiring, RINGS[unit_device.kind] if ring else None, mirror.source)

    # sources down to the ring
    for column in range(first, first + count + 1, 2):
        row.column_wire(canvas, column, inner.bottom, row.bottom)

    # dummy gates, sources and drains on the ring
    if dummies:
        for index in (0, count + 1):
            dummy = Row(unit, row.x + index * row.pitch, row.y, 1)
            dummy_tie(canvas, dummy, 1, inner.top)
    return canvas.cell


def draw_folded_mirror(layout, name, mirror, pattern, ring=True):
    """The row of the common-centroid pattern cut in its middle, its right half placed under its left half.

    Folding keeps point symmetry about the block's centre, so every device and every couple
    of outputs keeps its centre. The rows face a shared gate bar; the diode's drains join
    the bar, each row's output drains meet a Metal2 track across that row, sources run out
    to the ring, and a separate dummy stands at both ends of each row.
    """
    cell, unit = devices.mos_unit(layout, mirror.diode)
    canvas = Canvas(layout, name)
    gap = tech.dbu(tech.ACT_B)
    owners = [owner for owner in pattern for _ in (0, 1)]
    count = len(owners) // 2
    halves = {1: owners[:count], -1: owners[count:]}

    # rows facing a gate bar; the contacts keep Cnt.e from both rows and the bar's Metal1 keeps M1.b
    main_x = unit.activ.width() + gap
    lower = Row(unit, main_x, -unit.activ.bottom, count)
    bar_y = lower.top + tech.dbu(tech.M1_B) + GATE_PAD // 2
    upper = Row(unit, main_x, bar_y + GATE_PAD // 2 + tech.dbu(tech.M1_B) - unit.activ.bottom, count)
    rows = {1: upper, -1: lower}
    dummies = []
    for side, row in rows.items():
        row.place(canvas, cell)
        for x in (0, main_x + row.width + gap):
            dummy = Row(unit, x, row.y, 1)
            dummy.place(canvas, cell)
            dummies.append((dummy, side))

    # one poly bar for the gates of both rows, one contact a gate column, on a Metal1 bar
    gates = [upper.gate(index) for index in range(count)]
    gate_half = unit.gates[0].width() // 2
    canvas.box(tech.GATPOLY, gates[0] - gate_half, lower.top + tech.dbu(tech.GAT_C),
               gates[-1] + gate_half, upper.bottom - tech.dbu(tech.GAT_C))
    for x in gates:
        canvas.gate_contact(x, bar_y, GATE_PAD)
    bar = [gates[0] - GATE_PAD // 2, gates[-1] + GATE_PAD // 2]

    # drains: a column is a drain where the unfolded row had one, shared by the units beside it
    sources = {}
    placed = set()
    for side, row in rows.items():
        offset = 0 if side > 0 else count
        tracks = {}
        sources[side] = []
        for column in range(count + 1):
            if (column + offset) % 2 == 0:
                sources[side].append(column)
                continue
            owner = halves[side][min(column, count - 1)] if column < count else halves[side][count - 1]
            if column > 0 and column < count and halves[side][column - 1] != owner:
                raise LayoutError(f"drain column {column} of the folded row joins {halves[side][column - 1]} and {owner}")
            if owner == mirror.diode.name:
                row.column_wire(canvas, column, bar_y, row.edge(-side))
                bar = [min(bar[0], row.column(column) - row.column_width // 2),
                       max(bar[1], row.column(column) + row.column_width // 2)]
                continue
            canvas.via1(row.column(column), (row.bottom + row.top) // 2)
            tracks.setdefault(owner, []).append(row.column(column))
        if len(tracks) > 1:
            raise LayoutError(f"{', '.join(sorted(tracks))} have drains in one row of the folded mirror; "
                              "each row holds one output's track")
        for owner in tracks:
            if owner in placed:
                raise LayoutError(f"{owner} has drains in both rows of the folded mirror; "
                                  "each output keeps to one row")
            placed.add(owner)
        for owner, xs in tracks.items():
            start, stop = xs[0], xs[-1]
            if stop - start < SHORTEST_TRACK - PAD2:
                centre = (start + stop) // 2
                start, stop = centre - (SHORTEST_TRACK - PAD2) // 2, centre + (SHORTEST_TRACK - PAD2) // 2
            y = (row.bottom + row.top) // 2
            canvas.track2(y, start, stop)
            canvas.label(tech.METAL2, mirror.drains[owner], xs[len(xs) // 2], y)

    canvas.box(tech.METAL1, bar[0], bar_y - GATE_PAD // 2, bar[1], bar_y + GATE_PAD // 2)
    canvas.label(tech.METAL1, mirror.gate, (gates[0] + gates[-1]) // 2, bar_y)

    # oxide and ring, clear of the dummies' gate pads
    space = tech.dbu(tech.CNT_E + tech.CNT_A) + GATE_PAD // 2 + tech.dbu(tech.M1_B)
    wiring = kdb.Box(main_x, lower.bottom - space, upper.x + upper.width, upper.top + space)
    if mirror.diode.kind == "sg13_hv_pmos":
        implant = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.PSD))).bbox()
        canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)
    inner = oxide_and_ring(canvas, wiring, RINGS[mirror.diode.kind] if ring else None, mirror.source)

    # sources out to the ring, dummies tied to it
    for side, row in rows.items():
        edge = inner.top if side > 0 else inner.bottom
        for column in sources[side]:
            row.column_wire(canvas, column, min(edge, row.edge(side)), max(edge, row.edge(side)))
    for dummy, side in dummies:
        dummy_tie(canvas, dummy, side, inner.top if side > 0 else inner.bottom)
    return canvas.cell


def common_centroid_mirror(layout, name, devices_and_wiring, ring=True):
    """A mirror in one row on a common centre, a dummy at both ends, in a ring of its kind."""
    mirror = mirror_devices(devices_and_wiring)
    return draw_mirror(layout, name, mirror, mirror_pattern(mirror), True, ring)


def plain_mirror(layout, name, devices_and_wiring):
    """The outputs beside the diode in one row, no dummies, in a ring of its kind."""
    mirror = mirror_devices(devices_and_wiring)
    return draw_mirror(layout, name, mirror, plain_pattern(mirror), False)


def tail_mirror(layout, sizes, name="tail_mirror", ring=True):
    """MTD and MT in one row on a common centre, a dummy at both ends, p+ ring."""
    return common_centroid_mirror(layout, name, members(sizes, "tail_mirror"), ring)


def tail_mirror_plain(layout, sizes, name="tail_mirror_plain"):
    """MT beside MTD in one row, no dummies, p+ ring."""
    return plain_mirror(layout, name, members(sizes, "tail_mirror_plain"))


def out_mirror(layout, sizes, name="out_mirror", ring=True):
    """M9 and M10 in one row on a common centre, a dummy at both ends, p+ ring."""
    return common_centroid_mirror(layout, name, members(sizes, "out_mirror"), ring)


def out_mirror_plain(layout, sizes, name="out_mirror_plain"):
    """M10 beside M9 in one row, no dummies, p+ ring."""
    return plain_mirror(layout, name, members(sizes, "out_mirror_plain"))


def bias_mirror(layout, sizes, name="bias_mirror", ring=True):
    """MB3 and MB5 on either side of MB4's middle pair, the row folded in two, dummies at both ends, n+ ring.

    One row of the 4 um units would be 56 um long, longer than the block's side.
    """
    mirror = mirror_devices(members(sizes, "bias_mirror"))
    return draw_folded_mirror(layout, name, mirror, mirror_pattern(mirror), ring)


def driver_mirror(layout, sizes, name="driver_mirror", ring=True):
    """MBF and MBR as a couple on either side of MBD's pairs, the row folded in two to the follower pair's height,
    dummies at both ends, n+ ring."""
    mirror = mirror_devices(members(sizes, "driver_mirror"))
    return draw_folded_mirror(layout, name, mirror, mirror_pattern(mirror), ring)


def driver_mirror_plain(layout, sizes, name="driver_mirror_plain"):
    """MBF beside MBR beside MBD in one row, no dummies, n+ ring."""
    return plain_mirror(layout, name, members(sizes, "driver_mirror_plain"))


def bias_mirror_plain(layout, sizes, name="bias_mirror_plain"):
    """MB3 beside MB5 beside MB4 in one row, no dummies, n+ ring."""
    return plain_mirror(layout, name, members(sizes, "bias_mirror_plain"))
