# Merged PMOS load array

from dataclasses import dataclass, field

import klayout.db as kdb

from drylay import devices, netlist, rings, tech
from drylay.geometry import ISLAND, PAD1, PAD2, PITCH2, Canvas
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


def _segment(diode, diode_count, cross, cross_count):
    """Units of one gate net in drain-sharing pairs, the odd device's single unit at the row end."""
    singles = [name for name, count in ((diode, diode_count), (cross, cross_count)) if count % 2]
    if len(singles) > 1:
        raise LayoutError(f"{diode} and {cross} both have an odd unit count in a half row; "
                          "one of them must be even to share every drain")
    pairs = [diode] * (diode_count // 2) + [cross] * (cross_count // 2)
    return singles, pairs


def _drain_net(owner):
    return WIRING[owner][0]


def gate_net_row(counts):
    """Upper row of the array: M3 and M6 (gate N3) on the left, M4 and M5 (gate N4) on the right.

    Units sit in drain-sharing pairs and an odd device keeps one unit at its row end. The lower
    row is the point mirror of the upper one, so every device has its centre in the middle of
    the array. Of the orders of the pairs, the one whose drain columns agree most often with the
    mirrored row is kept, since every column where they differ costs a jog in the channel.
    """
    left_singles, left_pairs = _segment("M3", counts["M3"], "M6", counts["M6"])
    right_singles, right_pairs = _segment("M4", counts["M4"], "M5", counts["M5"])
    if len(left_singles) != len(right_singles):
        raise LayoutError("the two halves of a row must both have a single unit at their end, or neither")
    if len(left_pairs) != len(right_pairs):
        raise LayoutError(f"gate N3 and gate N4 carry {2 * len(left_pairs) + len(left_singles)} and "
                          f"{2 * len(right_pairs) + len(right_singles)} units in a row; they must be equal")

    best = None
    for left in _orders(left_pairs):
        for right in _orders(right_pairs):
            owners = left_singles + [name for name in left for _ in (0, 1)]
            owners += [name for name in right for _ in (0, 1)] + right_singles
            drains = [_drain_net(name) for name in left]
            mirrored = [_drain_net(name) for name in right[::-1]]
            misses = sum(one != other for one, other in zip(drains, mirrored))
            if best is None or misses < best[0]:
                best = (misses, owners)
    return best[1], bool(left_singles)


def _orders(pairs):
    """Every distinct order of a half row's pairs, the first device's pairs placed among the rest."""
    first = pairs[0]
    count = pairs.count(first)
    others = [name for name in pairs if name != first]
    orders = []
    for places in _choose(len(pairs), count):
        order, rest = [], iter(others)
        for index in range(len(pairs)):
            order.append(first if index in places else next(rest))
        orders.append(order)
    return orders


def _choose(size, count, start=0):
    if count == 0:
        return [()]
    return [(index,) + rest for index in range(start, size) for rest in _choose(size, count - 1, index + 1)]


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


@dataclass
class GateTrack:
    """The gate pads of one net along one row, on the track at y, nm; end is -1 or 1 for the left or right spine."""
    net: str
    y: int
    xs: list
    metal: tuple
    end: int = field(default=0)


def _track(canvas, y, xs):
    canvas.track2(y, min(xs), max(xs))


def _array(layout, sizes, name, upper_owners, lower_owners, drain_first, dummies, ring=True):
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

    # Each channel track runs on Metal3 over one half of the array and on Metal2 over the other, the
    # two nets the other way round, so that N3 and N4 carry the same wiring and the two tracks never
    # run side by side on one metal. The layers change at the middle column, or beside it where it
    # holds a drain.
    middle = lower.row.count // 2
    split = lower.row.column(middle) if middle not in columns else lower.row.gate(middle)

    def metal(net, x):
        return tech.METAL3 if (net == near_upper) == (x < split) else tech.METAL2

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
            if metal(top_net, x) == tech.METAL3:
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
            if metal(bottom_net, x) == tech.METAL3:
                canvas.via2(x, tracks[bottom_net], island=True)
            vias[bottom_net].append(x)

    # gates: a pad beyond each unit and a Metal2 track of its gate net beside the pads. Where the
    # two gate nets of one row overlap along it, the second net takes a Metal3 track beyond the
    # first, which keeps its coupling to the near one low.
    gate_tracks = []
    for array_row in (upper, lower):
        side, row = array_row.side, array_row.row
        by_net = {}
        for index, owner in enumerate(array_row.owners):
            by_net.setdefault(WIRING[owner][1], []).append(index)
        order = [net for net in (NETS if side > 0 else NETS[::-1]) if net in by_net]
        spans = {net: (row.gate(by_net[net][0]), row.gate(by_net[net][-1])) for net in order}
        overlap = len(order) == 2 and spans[order[0]][0] < spans[order[1]][1] and spans[order[1]][0] < spans[order[0]][1]
        for net in order:
            far = overlap and net == order[1]
            xs = []
            for index in by_net[net]:
                x = row.gate(index)
                level_near = row.gate_pad(canvas, index, side)
                level_far = level_near + side * PITCH2
                if far:
                    canvas.box(tech.METAL1, x - GATE_PAD // 2, level_near - side * GATE_PAD // 2,
                               x + GATE_PAD // 2, level_far + side * PAD1 // 2)
                    canvas.via1(x, level_far)
                    canvas.via2(x, level_far, island=True)
                else:
                    canvas.via1(x, level_near)
                xs.append(x)
            gate_tracks.append(GateTrack(net, level_far if far else level_near, xs, tech.METAL3 if far else tech.METAL2))
    outer = {side: max((track.y for track in gate_tracks if (track.y > 0) == (side > 0)), key=lambda y: side * y)
             for side in (1, -1)}

    # each gate track joins its channel track at the nearer end of the array, the net of the
    # Metal2 channel track innermost where two spines of one end overlap, so that no Metal2
    # track has to cross the other net's spine
    middle_gate = (upper.row.gate(0) + upper.row.gate(upper.row.count - 1)) / 2
    for track in gate_tracks:
        centre = sum(track.xs) / len(track.xs)
        track.end = -1 if centre < middle_gate or (centre == middle_gate and track.net == NETS[0]) else 1
    xs = [x for track in gate_tracks for x in track.xs] + vias["N3"] + vias["N4"]
    base = {-1: min(xs) - 2 * PITCH2, 1: max(xs) + 2 * PITCH2}
    if dummies:
        base = {-1: min(base[-1], dummy_width // 2), 1: max(base[1], upper.row.x + upper.row.width + dummy_width // 2)}
    spines = {}
    for end in (-1, 1):
        ranges = {}
        for track in gate_tracks:
            if track.end == end:
                ranges.setdefault(track.net, {tracks[track.net]}).add(track.y)
        nets = sorted(ranges, key=lambda net: metal(net, base[end]) == tech.METAL3)
        for index, net in enumerate(nets):
            clash = index > 0 and min(ranges[net]) <= max(ranges[nets[0]]) and min(ranges[nets[0]]) <= max(ranges[net])
            spines[net, end] = (base[end] + end * 2 * PITCH2 if clash else base[end], sorted(ranges[net]))

    # channel tracks out to their spines, each half on its own metal
    for net in NETS:
        xs = vias[net] + [x for (other, _), (x, _) in spines.items() if other == net]
        y = tracks[net]
        # the Metal2 half reaches over an island next to the split, which would leave a notch
        near = [x for x in xs if abs(x - split) < (ISLAND + PAD2) // 2 + tech.dbu(tech.MN_B)]
        for part in ([x for x in xs if x < split] + [split], [split] + [x for x in xs if x > split]):
            if len(part) < 2:
                continue
            if metal(net, part[0] if part[0] != split else part[-1]) == tech.METAL3:
                canvas.track3(y, min(part), max(part))
            else:
                _track(canvas, y, part + near)
        if min(xs) < split < max(xs):
            canvas.via2(split, y)
        for (other, end), (x, _) in spines.items():
            if other == net and metal(net, x) == tech.METAL3:
                canvas.via2(x, y)
                canvas.track2(y, x, x)

    # gate tracks out to their spines, then the spines
    for track in gate_tracks:
        x = spines[track.net, track.end][0]
        if track.metal == tech.METAL3:
            canvas.track3(track.y, min(track.xs + [x]), max(track.xs + [x]))
            canvas.via2(x, track.y)
            canvas.track2(track.y, x, x)
        else:
            _track(canvas, track.y, track.xs + [x])
    for (net, _), (x, ys) in sorted(spines.items()):
        _join(canvas, net, x, ys)

    # oxide, ring and sources; the ring sits symmetric about the rows, so N3 and N4 keep mirror places
    space = PAD1 // 2 + tech.dbu(tech.M1_B)
    centre = upper.row.x + upper.row.width // 2
    reach = max(max(abs(x - centre) for x, _ in spines.values()), *(abs(x - centre) for x in base.values())) + PITCH2
    wiring = kdb.Box(centre - reach, outer[-1] - space, centre + reach, outer[1] + space)
    if dummies:
        for array_row in (upper, lower):
            for x in (0, array_row.row.x + array_row.row.width + gap):
                Row(unit, x, array_row.row.y, 1).place(canvas, cell)
    # one pSD over every unit and the channel, so that no pSD notch is left between them
    implant = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.PSD))).bbox()
    canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)
    inner = oxide_and_ring(canvas, wiring, rings.n_ring if ring else None, "VDD")
    for array_row in (upper, lower):
        edge = inner.top if array_row.side > 0 else inner.bottom
        for column in array_row.sources():
            array_row.row.column_wire(canvas, column, array_row.row.edge(array_row.side), edge)
        if dummies:
            for x in (0, array_row.row.x + array_row.row.width + gap):
                dummy_tie(canvas, Row(unit, x, array_row.row.y, 1), array_row.side, edge)

    # ports on the Metal2 half of each channel track
    left, right = upper.row.column(0), upper.row.column(upper.row.count)
    for net in NETS:
        x = (left + split) // 2 if metal(net, left) == tech.METAL2 else (split + right) // 2
        canvas.label(tech.METAL2, net, x, tracks[net])
    return canvas.cell


def _join(canvas, net, x, ys):
    """Route the Metal2 spine that joins the tracks of one net at their common end."""
    half = tech.dbu(tech.MN_A) // 2
    area = kdb.Box(x - 2 * PITCH2, min(ys) - PITCH2, x + 2 * PITCH2, max(ys) + PITCH2)
    router = Router(canvas.layout, canvas.cell, origin=(x, min(ys)), pitch=(PITCH2, tech.dbu(tech.GRID)), area=area)
    for y in ys:
        router.terminal(net, tech.METAL2, (x - half, y - half, x + half, y + half))
    router.route([net])


def load_array(layout, sizes, name="load_array", ring=True):
    """M3 to M6 in two rows by gate net, A|B over B|A on one centre, dummies at the ends, n+ ring."""
    loads = _load_devices(sizes)
    counts = {device.name: device.units // 2 for device in loads}
    owners, drain_first = gate_net_row(counts)
    return _array(layout, sizes, name, owners, owners[::-1], drain_first, True, ring)


def load_array_plain(layout, sizes, name="load_array_plain"):
    """M3 beside M5 over M6 beside M4, no interleaving and no dummies, n+ ring."""
    loads = {device.name: device.units for device in _load_devices(sizes)}
    upper = ["M3"] * loads["M3"] + ["M5"] * loads["M5"]
    lower = ["M6"] * loads["M6"] + ["M4"] * loads["M4"]
    if len(upper) % 2:
        raise LayoutError("the plain rows need an even unit count")
    return _array(layout, sizes, name, upper, lower, False, False)
