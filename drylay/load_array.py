# Merged PMOS load array

import klayout.db as kdb

from drylay import devices, netlist, rings, tech
from drylay.geometry import PAD1, PITCH2, Canvas
from drylay.router import Router
from drylay.rows import GATE_PAD, LayoutError, Row, dummy_tie, oxide_and_ring

PORTS = ("N3", "N4", "VDD")
NETS = ("N3", "N4")

# drain and gate net of each load, from the netlist writer's own table
WIRING = {name: (mos.nets[0], mos.nets[1]) for name, mos in netlist.LOADS[1]}

# channel gap between two via pads of different nets at one column
TRACK_GAP = PAD1 + tech.dbu(tech.M1_B)


def _load_devices(sizes):
    loads = [sizes[name] for name in WIRING]
    unit = loads[0]
    for device in loads:
        if device.kind != "sg13_hv_pmos":
            raise LayoutError(f"{device.name} must be sg13_hv_pmos, not {device.kind}")
        if (device.unit_w, device.unit_l) != (unit.unit_w, unit.unit_l):
            raise LayoutError(f"{device.name} must be built from the same unit as {unit.name}")
        if device.units % 2:
            raise LayoutError(f"{device.name} needs an even unit count to split it between two rows, "
                              f"not {device.units}; split every unit into two of half the width")
    return loads


def _spread(slots, count, first, second):
    """Give count of the slots to first, evenly spread, and the rest to second."""
    owners = [second] * len(slots)
    for index in range(count):
        owners[(2 * index + 1) * len(slots) // (2 * count)] = first
    return dict(zip(slots, owners))


def interleaved_row(counts):
    """Upper row of the array: units in drain-sharing pairs, the lower row is its mirror image."""
    n3 = counts["M3"] + counts["M5"]
    n4 = counts["M4"] + counts["M6"]
    if n3 != n4:
        raise LayoutError(f"N3 and N4 carry {n3} and {n4} units in a row; they must be equal")

    # drain net of each pair, symmetric about the middle where the count allows;
    # an odd count puts one unit of each net at the ends
    single = n3 % 2
    pairs = n3 - single
    alternate = [NETS[(index + 1) % 2] for index in range(pairs)]
    half = alternate[: pairs // 2]
    drains = half + half[::-1] if half.count("N3") * 2 == len(half) or (pairs // 2) % 2 == 0 else alternate
    nets = (["N3"] if single else []) + [net for net in drains for _ in (0, 1)] + (["N4"] if single else [])

    # diode and cross-coupled units spread over the slots of each drain net
    owners = {}
    slots3 = [index for index, net in enumerate(nets) if net == "N3"]
    slots4 = [index for index, net in enumerate(nets) if net == "N4"]
    owners |= _spread(slots3, counts["M3"], "M3", "M5")
    owners |= _spread(slots4, counts["M4"], "M4", "M6")
    return [owners[index] for index in range(len(nets))], bool(single)


def drain_nets(owners, drain_first):
    """Net of every drain column of a row; units meeting at one column must agree."""
    found = {}
    for index, owner in enumerate(owners):
        column = index + (index % 2 if drain_first else 1 - index % 2)
        net = WIRING[owner][0]
        if found.setdefault(column, net) != net:
            raise LayoutError(f"drain column {column} joins {found[column]} and {net}")
    return found


class ArrayRow:
    """A row of load units facing the channel on one side, nm."""

    def __init__(self, unit, x, y, owners, drain_first, side):
        self.row = Row(unit, x, y, len(owners))
        self.owners = owners
        self.side = side
        self.drain_first = drain_first

    def drains(self):
        return drain_nets(self.owners, self.drain_first)

    def sources(self):
        start = 1 if self.drain_first else 0
        return range(start, len(self.owners) + 1, 2)


def _track(canvas, y, xs):
    canvas.track2(y, min(xs), max(xs))


def _array(layout, sizes, name, upper_owners, lower_owners, drain_first, dummies):
    """Two rows facing a drain channel, gates on tracks outside, sources to an n+ ring tied to VDD."""
    loads = _load_devices(sizes)
    cell, unit = devices.mos_unit(layout, loads[0])
    canvas = Canvas(layout, name)
    gap = tech.dbu(tech.ACT_B)
    dummy_width = unit.activ.width() + gap if dummies else 0

    # column nets of both rows and the track order in the channel
    lower = ArrayRow(unit, dummy_width, -unit.activ.bottom, lower_owners, drain_first, -1)
    upper_probe = ArrayRow(unit, dummy_width, 0, upper_owners, drain_first, 1)
    if lower.row.count != upper_probe.row.count:
        raise LayoutError("the two rows must have the same unit count")
    upper_drains, lower_drains = upper_probe.drains(), lower.drains()
    columns = sorted(set(upper_drains) | set(lower_drains))

    def conflicts(near_upper):
        near_lower = NETS[1 - NETS.index(near_upper)]
        return [column for column in columns
                if upper_drains.get(column) == near_lower and lower_drains.get(column) == near_upper]

    near_upper = min(NETS, key=lambda net: len(conflicts(net)))
    near_lower = NETS[1 - NETS.index(near_upper)]
    jogs = conflicts(near_upper)

    # channel, bottom to top: jog lane, lower-side track, upper-side track
    jog_top = tech.dbu(tech.M1_A) if jogs else 0
    lower_track = lower.row.top + jog_top + (tech.dbu(tech.M1_B) if jogs else 0) + PAD1 // 2
    upper_track = lower_track + TRACK_GAP
    tracks = {near_lower: lower_track, near_upper: upper_track}
    upper = ArrayRow(unit, dummy_width, upper_track + PAD1 // 2 - unit.activ.bottom, upper_owners, drain_first, 1)
    for array_row in (upper, lower):
        array_row.row.place(canvas, cell)

    # drains into the channel, straight where both rows agree, the lower riser stepped aside where they cross
    half = lower.row.column_width // 2
    vias = {net: [] for net in NETS}
    for column in columns:
        x = lower.row.column(column)
        top_net, bottom_net = upper_drains.get(column), lower_drains.get(column)
        if top_net is not None:
            end = tracks[top_net] if bottom_net != top_net else lower.row.top
            upper.row.column_wire(canvas, column, end, upper.row.bottom)
            canvas.via1(x, tracks[top_net])
            if top_net == near_upper:
                canvas.via2(x, tracks[top_net], island=True)
            vias[top_net].append(x)
        if bottom_net is not None and bottom_net != top_net:
            if column in jogs:
                inward = 1 if 2 * column < lower.row.count else -1
                step = x + inward * lower.row.pitch // 2
                canvas.box(tech.METAL1, min(x, step) - half, lower.row.top, max(x, step) + half, lower.row.top + jog_top)
                canvas.box(tech.METAL1, step - half, lower.row.top, step + half, tracks[bottom_net])
                x = step
            else:
                lower.row.column_wire(canvas, column, lower.row.top, tracks[bottom_net])
            canvas.via1(x, tracks[bottom_net])
            if bottom_net == near_upper:
                canvas.via2(x, tracks[bottom_net], island=True)
            vias[bottom_net].append(x)

    # gates: pads outside each row, a Metal2 track beside them and a Metal3 track beyond. The
    # lower row has the nets the other way round, so that N3 and N4 each get one near track
    # and one far track, and the far track on Metal3 keeps its coupling to the near one low.
    gate_tracks = []
    for array_row in (upper, lower):
        side = array_row.side
        row = array_row.row
        near, far = NETS if side > 0 else NETS[::-1]
        for index, owner in enumerate(array_row.owners):
            x = row.gate(index)
            level_near = row.gate_pad(canvas, index, side)
            level_far = level_near + side * PITCH2
            net = WIRING[owner][1]
            if net == far:
                canvas.box(tech.METAL1, x - GATE_PAD // 2, level_near - side * GATE_PAD // 2,
                           x + GATE_PAD // 2, level_far + side * PAD1 // 2)
                canvas.via1(x, level_far)
                canvas.via2(x, level_far, island=True)
                gate_tracks.append((net, level_far, x, tech.METAL3))
            else:
                canvas.via1(x, level_near)
                gate_tracks.append((net, level_near, x, tech.METAL2))
    outer = {side: max((y for _, y, _, _ in gate_tracks if (y > 0) == (side > 0)), key=lambda y: side * y)
             for side in (1, -1)}

    # ends of every track: N3 joins at the left, N4 at the right, beyond every via of the other
    # net and two tracks clear of the far gates' Metal2 pads, which reach the net through Metal3
    xs = [x for _, _, x, _ in gate_tracks] + vias["N3"] + vias["N4"]
    join = {"N3": min(xs) - 2 * PITCH2, "N4": max(xs) + 2 * PITCH2}
    if dummies:
        join = {"N3": min(join["N3"], dummy_width // 2), "N4": max(join["N4"], upper.row.x + upper.row.width + dummy_width // 2)}
    spans = {net: [join[net]] for net in NETS}
    for net in NETS:
        if net == near_upper:
            canvas.track3(tracks[net], min(vias[net] + [join[net]]), max(vias[net] + [join[net]]))
            canvas.via2(join[net], tracks[net])
            canvas.track2(tracks[net], join[net], join[net])
        else:
            _track(canvas, tracks[net], vias[net] + [join[net]])
        spans[net].append(tracks[net])
    for net, y, x, _ in gate_tracks:
        spans[net].append(y)
    for net in NETS:
        ys = sorted(set(spans[net][1:]))
        for y in ys:
            placed = [(x, metal) for other, level, x, metal in gate_tracks if other == net and level == y]
            if not placed:
                continue
            if placed[0][1] == tech.METAL3:
                canvas.track3(y, min(x for x, _ in placed + [(join[net], None)]), max(x for x, _ in placed + [(join[net], None)]))
                canvas.via2(join[net], y)
                canvas.track2(y, join[net], join[net])
            else:
                _track(canvas, y, [x for x, _ in placed] + [join[net]])
        _join(canvas, net, join[net], ys)

    # oxide, ring and sources
    space = PAD1 // 2 + tech.dbu(tech.M1_B)
    left = min(join.values()) - PITCH2
    right = max(join.values()) + PITCH2
    wiring = kdb.Box(left, outer[-1] - space, right, outer[1] + space)
    if dummies:
        for array_row in (upper, lower):
            for x in (0, array_row.row.x + array_row.row.width + gap):
                Row(unit, x, array_row.row.y, 1).place(canvas, cell)
    # one pSD over every unit and the channel, so that no pSD notch is left between them
    implant = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.PSD))).bbox()
    canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)
    inner = oxide_and_ring(canvas, wiring, rings.n_ring, "VDD")
    for array_row in (upper, lower):
        edge = inner.top if array_row.side > 0 else inner.bottom
        for column in array_row.sources():
            array_row.row.column_wire(canvas, column, array_row.row.edge(array_row.side), edge)
        if dummies:
            for x in (0, array_row.row.x + array_row.row.width + gap):
                dummy_tie(canvas, Row(unit, x, array_row.row.y, 1), array_row.side, edge)

    # ports on the Metal2 channel track, or for the net of the Metal3 one on its near gate track
    middle = (upper.row.column(0) + upper.row.column(upper.row.count)) // 2
    for net in NETS:
        if net != near_upper:
            canvas.label(tech.METAL2, net, middle, tracks[net])
            continue
        xs_near = sorted(x for other, _, x, metal in gate_tracks if other == net and metal == tech.METAL2)
        y = next(level for other, level, _, metal in gate_tracks if other == net and metal == tech.METAL2)
        canvas.label(tech.METAL2, net, xs_near[len(xs_near) // 2], y)
    return canvas.cell


def _join(canvas, net, x, ys):
    """Route the Metal2 spine that joins the tracks of one net at their common end."""
    half = tech.dbu(tech.MN_A) // 2
    area = kdb.Box(x - 2 * PITCH2, min(ys) - PITCH2, x + 2 * PITCH2, max(ys) + PITCH2)
    router = Router(canvas.layout, canvas.cell, origin=(x, min(ys)), pitch=(PITCH2, tech.dbu(tech.GRID)), area=area)
    for y in ys:
        router.terminal(net, tech.METAL2, (x - half, y - half, x + half, y + half))
    router.route([net])


def load_array(layout, sizes, name="load_array"):
    """M3 to M6 interleaved in two mirrored rows on one centre, dummies at the ends, n+ ring."""
    loads = _load_devices(sizes)
    counts = {device.name: device.units // 2 for device in loads}
    owners, drain_first = interleaved_row(counts)
    return _array(layout, sizes, name, owners, owners[::-1], drain_first, True)


def load_array_plain(layout, sizes, name="load_array_plain"):
    """M3 beside M5 over M6 beside M4, no interleaving and no dummies, n+ ring."""
    loads = {device.name: device.units for device in _load_devices(sizes)}
    upper = ["M3"] * loads["M3"] + ["M5"] * loads["M5"]
    lower = ["M6"] * loads["M6"] + ["M4"] * loads["M4"]
    if len(upper) % 2:
        raise LayoutError("the plain rows need an even unit count")
    return _array(layout, sizes, name, upper, lower, False, False)
