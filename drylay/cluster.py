# Unit devices in guard rings

import itertools
from dataclasses import dataclass, field

import klayout.db as kdb

from drylay import devices, netlist, rings, tech
from drylay.geometry import PAD1, Canvas
from drylay.router import PITCH, Router, RoutingError
from drylay.rows import GATE_PAD, LayoutError, Row, dummy_tie, keep_box, oxide_and_ring

# ring of each kind, and the order of the rings from the bottom
RINGS = {"sg13_hv_nmos": rings.p_ring, "sg13_hv_pmos": rings.n_ring}
KINDS = tuple(RINGS)

# a device of this many units or more gets a dummy unit at both ends of its row
DUMMY_UNITS = 4

# Metal1 tracks run at the router's pitch, and each row's gate pads lie on one of them
TRACK = PITCH[1]
PAD_OFFSET = tech.dbu(tech.CNT_E + tech.CNT_A / 2)
# a via pad on a free track keeps M1.b from the metal below it
VIA_CLEAR = PAD1 // 2 + tech.dbu(tech.M1_B)
# Metal2 tracks at or above the Metal2 pitch
LEAST_PITCH = tech.dbu(tech.MN_A + tech.MN_B)

# NWell space to a substrate tie outside ThickGateOx (NW.f)
NW_F = 0.24

# A net's span along a row counts this many times less than the row's width when the groups of a row are
# ordered, so that a slightly wider row that keeps a net short wins
SPAN_WEIGHT = 8

# Free tracks of a channel are added one at a time until every net routes. Before a track is added, the best
# few pitches and the next best arrangements of each row are tried, and for each the nets in many orders.
MOST_TRACKS = 6
PITCHES = 3
RANKS = 3
MOST_VARIANTS = 8
MOST_ORDERS = 120

TOP, BOTTOM = 1, -1


@dataclass
class Group:
    """The units of one device abutted in a row, with a dummy at both ends where it has enough units."""
    device: object
    nets: tuple
    dummies: bool
    cell: object = None
    unit: object = None
    row: Row = None
    flipped: bool = False

    @property
    def first(self):
        return 1 if self.dummies else 0

    @property
    def count(self):
        return self.device.units + 2 * self.first

    @property
    def height(self):
        return self.unit.activ.height()

    @property
    def width(self):
        return (self.count - 1) * self.pitch + self.unit.activ.width()

    @property
    def pitch(self):
        return self.unit.columns[1].center().x - self.unit.columns[0].center().x

    def columns(self):
        """Row column index and net of every column of the device, a source first unless flipped."""
        drain, _, source, _ = self.nets
        ends = (drain, source) if self.flipped else (source, drain)
        return [(self.first + index, ends[index % 2]) for index in range(self.device.units + 1)]

    def outer_nets(self):
        """Nets of the first and last column of the row, the dummies' included."""
        if self.dummies:
            return self.nets[2], self.nets[2]
        columns = self.columns()
        return columns[0][1], columns[-1][1]

    def abuts(self, other):
        """True where another group of the same unit can share this group's last column."""
        same = (self.device.kind, self.device.unit_w, self.device.unit_l) == (other.device.kind, other.device.unit_w, other.device.unit_l)
        return same and self.outer_nets()[1] == other.outer_nets()[0]

    def gates(self):
        return [(self.first + index, self.nets[1]) for index in range(self.device.units)]


@dataclass
class Block:
    """One ring of rows, drawn in its own cell with the router's grid at its origin."""
    canvas: Canvas
    ring_net: str
    terminals: dict = field(default_factory=dict)
    features: dict = field(default_factory=dict)
    untied: bool = False
    inner: kdb.Box = None
    outer: kdb.Box = None
    reach: kdb.Box = None

    def terminal(self, net, box, feature):
        """A Metal1 terminal for the router, and the pad or column it belongs to for the port label."""
        self.terminals.setdefault(net, []).append((tech.METAL1, box))
        self.features.setdefault(net, feature)


def check_members(ports, members):
    """Refuse a device that the cluster cannot hold, naming it, and a port on none of the devices."""
    if not members:
        raise LayoutError("a cluster needs at least one device")
    for device, wiring in members:
        if device.kind not in KINDS:
            raise LayoutError(f"{device.name} is a {device.kind}; a cluster holds only {' and '.join(KINDS)}")
        if isinstance(device.units, bool) or not isinstance(device.units, int) or device.units < 1:
            raise LayoutError(f"{device.name} has {device.units} units; it needs at least 1")
        if len(wiring.nets) != 4:
            raise LayoutError(f"{device.name} needs drain, gate, source and bulk nets, not {wiring.nets}")
    series = [device for device, _ in members if device.series > 1]
    if series and len(members) > 1:
        raise LayoutError(f"{series[0].name} has {series[0].series} units in series; a folded chain has a ring of its own")

    nets = {net for _, wiring in members for net in wiring.nets}
    for port in ports:
        if port not in nets:
            raise LayoutError(f"port {port} is on no device of the cluster")

    # one ring net for each kind
    for kind in KINDS:
        bulks = {wiring.nets[3]: device.name for device, wiring in members if device.kind == kind}
        if len(bulks) > 1:
            names = ", ".join(f"{name} on {net}" for net, name in bulks.items())
            raise LayoutError(f"the {kind} devices share one ring, so their bulks must share a net ({names})")


def _unit_checks(device, unit):
    """Refuse a unit whose contact column cannot hold a via on the first track inside the Activ."""
    inside = TRACK - PAD_OFFSET
    if unit.activ.height() < inside + PAD1 // 2:
        raise LayoutError(f"{device.name} unit width {device.unit_w:g} um is too narrow for a Via1 on its contact "
                          f"columns; the cluster needs {tech.snap((inside + PAD1 // 2) / 1000):g} um")


def _groups(layout, members, ring_net):
    groups = []
    for device, wiring in members:
        dummies = device.units >= DUMMY_UNITS
        if dummies:
            if device.units % 2:
                raise LayoutError(f"{device.name} needs an even unit count to end its row on source columns "
                                  f"beside the dummies, not {device.units}")
            if wiring.nets[2] != ring_net:
                raise LayoutError(f"{device.name} has its source on {wiring.nets[2]}, but the dummies beside it "
                                  f"share that column on the ring net {ring_net}")
        group = Group(device, wiring.nets, dummies)
        group.cell, group.unit = devices.mos_unit(layout, device)
        _unit_checks(device, group.unit)
        groups.append(group)
    return groups


def _partitions(items):
    """Every way to split a list into rows, each row keeping the list's order."""
    if not items:
        yield []
        return
    first, rest = items[0], items[1:]
    for partition in _partitions(rest):
        for index in range(len(partition)):
            yield partition[:index] + [[first] + partition[index]] + partition[index + 1:]
        yield [[first]] + partition


def _sides(count, alone, lower):
    """Side of the gate pads of each row: alone, the rows face one another across the channels; stacked, the
    lower ring's rows face up and the upper ring's face down, towards the other ring."""
    if alone:
        return [TOP] * (count - 1) + [BOTTOM] if count > 1 else [TOP]
    return [TOP if lower else BOTTOM] * count


def plan(groups, ring_nets, tracks, pitch, most_rows=None):
    """Rows of each ring, in the order given, whose stack of rings has the least bounding box, fewer rows first
    among equals; groups and ring_nets are by kind, tracks gives the free tracks of each kind's channels, and
    most_rows, where given, bounds the rows of a ring."""
    kinds = list(ring_nets)
    choices = []
    for number, kind in enumerate(kinds):
        own = groups[kind]
        found = []
        for trial, partition in enumerate(_partitions(list(range(len(own))))):
            if most_rows and len(partition) > most_rows:
                continue
            rows = sorted(partition)
            sides = _sides(len(rows), len(kinds) == 1, number == 0)
            block = draw_block(own[0].cell.layout(), f"trial_{kind}_{trial}", [[own[index] for index in row] for row in rows],
                               sides, tracks[kind], pitch, RINGS[kind], ring_nets[kind])
            found.append((rows, block.reach.width(), block.reach.height()))
        choices.append(found)

    def area(choice):
        width = max(width for _, width, _ in choice)
        height = sum(height for _, _, height in choice)
        return width * height, sum(len(rows) for rows, _, _ in choice)

    best = min(itertools.product(*choices), key=area)
    return {kind: rows for kind, (rows, _, _) in zip(kinds, best)}


def pitches(groups):
    """Metal2 track pitches on the manufacturing grid and at least the Metal2 pitch, those that put most gates and
    columns on tracks first, the finer first among equals."""
    step = tech.dbu(tech.GRID)

    def score(pitch):
        on = 0
        for group in groups:
            half = (group.unit.columns[1].center().x - group.unit.columns[0].center().x) // 2
            on += sum((index * half) % pitch == 0 for index in range(2 * group.count + 1))
        return on, -pitch

    return sorted(range(LEAST_PITCH, 2 * LEAST_PITCH + step, step), key=score, reverse=True)


def _up(value, pitch):
    return -(-value // pitch) * pitch


def _nearest(value, pitch):
    return round(value / pitch) * pitch


def _lefts(order, pitch):
    """Activ left edge of each group: abutting where the unit and the touching net agree, else an Activ space
    apart with the first column on a track."""
    gap = tech.dbu(tech.ACT_B)
    lefts = []
    for index, group in enumerate(order):
        offset = group.unit.columns[0].center().x
        if not index:
            lefts.append(-offset)
            continue
        before = order[index - 1]
        if before.abuts(group):
            lefts.append(lefts[-1] + before.count * before.pitch)
        else:
            lefts.append(_up(lefts[-1] + before.width + gap + offset, pitch) - offset)
    return lefts


def _spans(order, lefts):
    """Sum over the nets of a row of the distance between their outermost columns and gates."""
    found = {}
    for group, left in zip(order, lefts):
        origin = left + group.unit.columns[0].center().x
        features = [(index * group.pitch, net) for index, net in group.columns()]
        features += [(index * group.pitch + group.pitch // 2, net) for index, net in group.gates()]
        for x, net in features:
            found.setdefault(net, []).append(origin + x)
    return sum(max(xs) - min(xs) for xs in found.values())


def arrangements(row, pitch):
    """Orders and orientations of a row's groups, as (order, flips), the narrowest and shortest first; the given
    order and no flip first among equals. Groups with dummies keep their sources at the ends."""
    found = []
    orders = itertools.permutations(row) if len(row) <= 4 else [tuple(row)]
    for order in orders:
        choices = [(False,) if group.dummies else (False, True) for group in order]
        for flips in itertools.product(*choices):
            for group, flipped in zip(order, flips):
                group.flipped = flipped
            lefts = _lefts(order, pitch)
            found.append((lefts[-1] + order[-1].width + _spans(order, lefts) // SPAN_WEIGHT, len(found), order, flips))
    return [(order, flips) for _, _, order, flips in sorted(found, key=lambda item: item[:2])]


def arrange(row, pitch, rank=0):
    """One arrangement of a row's groups, the best unless a rank is given, as (group, Activ left edge)."""
    choices = arrangements(row, pitch)
    order, flips = choices[min(rank, len(choices) - 1)]
    for group, flipped in zip(order, flips):
        group.flipped = flipped
    return list(zip(order, _lefts(order, pitch)))


def _clear(pad, tracks, side=TOP):
    """Nearest place beyond a pad track and the free tracks after it that other metal may reach."""
    return pad + side * max(tracks * TRACK + VIA_CLEAR, GATE_PAD // 2 + tech.dbu(tech.M1_B))


def _stack(rows, sides, tracks):
    """Pad track of each row, the first row's at 0, with the free tracks between them."""
    pads = [0]
    for index in range(1, len(rows)):
        below, above = sides[index - 1], sides[index]
        height = max(group.height for group in rows[index])
        if below == TOP and above == BOTTOM:
            pads.append(pads[-1] + (max(tracks, 1) + 1) * TRACK)
        elif below == TOP and above == TOP:
            pads.append(_up(_clear(pads[-1], tracks) + height + PAD_OFFSET, TRACK))
        elif below == BOTTOM and above == BOTTOM:
            top = pads[-1] + PAD_OFFSET + max(group.height for group in rows[index - 1])
            pads.append(_up(top + VIA_CLEAR, TRACK) + tracks * TRACK)
        else:
            raise LayoutError("a row with its gate pads below cannot sit under a row with its gate pads above")
    return pads


def _gate_pad(canvas, row, index, side, x):
    """Gate contact at x beyond the Activ edge, as Row.gate_pad draws it at the gate centre; returns the pad box."""
    edge = row.edge(side)
    y = edge + side * PAD_OFFSET
    canvas.box(tech.GATPOLY, x - GATE_PAD // 2, edge, x + GATE_PAD // 2, y)
    canvas.gate_contact(x, y, GATE_PAD)
    return kdb.Box(x - GATE_PAD // 2, y - GATE_PAD // 2, x + GATE_PAD // 2, y + GATE_PAD // 2)


def _tab(canvas, box, y, pitch):
    """Metal1 from a pad or column to the nearest track at y, where it misses every track; returns the terminal box."""
    track = _nearest(box.center().x, pitch)
    if box.left <= track <= box.right:
        return box
    half = PAD1 // 2
    return canvas.box(tech.METAL1, min(box.left, track - half), y - half, max(box.right, track + half), y + half)


def draw_block(layout, name, rows, sides, tracks, pitch, ring, ring_net, ranks=None):
    """Rows of abutted units, gate pads facing the channels, a guard ring, and the terminals the router joins;
    ranks picks an arrangement for each row other than the best."""
    canvas = Canvas(layout, name)
    block = Block(canvas, ring_net)
    pads = _stack(rows, sides, tracks)

    # order, orientation and x of the groups of each row; rows centred
    arranged = [arrange(row, pitch, rank) for row, rank in zip(rows, ranks or [0] * len(rows))]
    rows = [[group for group, _ in row] for row in arranged]
    widest = max(row[-1][1] + row[-1][0].width for row in arranged)
    for row, side, pad in zip(arranged, sides, pads):
        shift = _nearest((widest - row[-1][1] - row[-1][0].width) // 2, pitch)
        for group, left in row:
            # align the Activ edge that faces the pads
            edge = pad - side * PAD_OFFSET
            bottom = edge - group.height if side == TOP else edge
            group.row = Row(group.unit, left + shift - group.unit.activ.left, bottom - group.unit.activ.bottom, group.count)
            group.row.place(canvas, group.cell)

    # gate pads on tracks where the gate is wide enough
    for row, side in zip(rows, sides):
        for group in row:
            gate = group.unit.gates[0]
            reach = (gate.width() - GATE_PAD) // 2
            for index, net in group.gates():
                centre = group.row.gate(index)
                x = min(max(_nearest(centre, pitch), centre - reach), centre + reach)
                box = _gate_pad(canvas, group.row, index, side, x)
                block.terminal(net, _tab(canvas, box, box.center().y, pitch), box)

    # ring-net columns of the outer rows go straight to the ring; anything else on the ring net needs the router
    tied = {0: BOTTOM} if sides[0] == TOP else {}
    if sides[-1] == BOTTOM:
        tied[len(rows) - 1] = TOP
    block.untied = any(net == ring_net and number not in tied for number, row in enumerate(rows)
                       for group in row for _, net in group.columns())
    block.untied |= any(group.nets[1] == ring_net for row in rows for group in row)

    # contact columns reach the first track inside the Activ
    def column(group, index, access):
        half = group.row.column_width // 2
        x = group.row.column(index)
        box = kdb.Box(x - half, group.row.bottom, x + half, group.row.top)
        return _tab(canvas, box, access, pitch), box

    for row, side, pad in zip(rows, sides, pads):
        for group in row:
            for index, net in group.columns():
                if net != ring_net or block.untied:
                    block.terminal(net, *column(group, index, pad - side * TRACK))

    # dummies: gate, source and drain joined beyond the pad
    for row, side, pad in zip(rows, sides, pads):
        for group in row:
            if not group.dummies:
                continue
            for index in (0, group.count - 1):
                dummy = Row(group.unit, group.row.x + index * group.row.pitch, group.row.y, 1)
                far = dummy.edge(side) + side * (PAD_OFFSET + GATE_PAD // 2)
                dummy_tie(canvas, dummy, side, far)
                if block.untied:
                    block.terminal(ring_net, *column(group, 0 if index == 0 else group.count, pad - side * TRACK))

    # PMOS units under one pSD, so that no notch is left between groups
    if any(group.device.kind == "sg13_hv_pmos" for row in rows for group in row):
        implant = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.PSD))).bbox()
        canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)

    # oxide and ring around the rows and channels
    left = min(group.row.x + group.unit.activ.left for row in rows for group in row)
    right = max(group.row.x + group.unit.activ.left + group.width for row in rows for group in row)
    bottom = min(group.row.bottom for group in rows[0])
    top = max(group.row.top for group in rows[-1])
    if sides[0] == BOTTOM:
        bottom = _clear(pads[0], tracks, BOTTOM)
    if sides[-1] == TOP:
        top = _clear(pads[-1], tracks)
    block.inner = oxide_and_ring(canvas, kdb.Box(left, bottom, right, top), ring, ring_net)
    if ring is None:
        block.outer = block.reach = block.inner
    else:
        block.outer = block.inner.enlarged(rings.WIDTH, rings.WIDTH)
        well = tech.dbu(tech.NW_E) if ring is rings.n_ring else tech.dbu(tech.PSD_C1)
        block.reach = block.outer.enlarged(well, well)
    for spec in (tech.METAL1_TEXT, tech.METAL1_PIN):
        canvas.cell.shapes(canvas.layer(spec)).clear()

    # ring-net columns of the outer rows down or up to the ring
    for number, row in enumerate(rows):
        if number not in tied:
            continue
        edge = block.inner.top if tied[number] == TOP else block.inner.bottom
        for group in row:
            indices = {index for index, net in group.columns() if net == ring_net}
            if group.dummies:
                indices |= {0, group.count}
            for index in sorted(indices):
                near = group.row.edge(tied[number])
                group.row.column_wire(canvas, index, min(edge, near), max(edge, near))
    return block


def _place(top, block, x, y):
    top.place(block.canvas.cell, x, y)
    moved = {}
    for net, terminals in block.terminals.items():
        moved[net] = [(layer, box.moved(x, y)) for layer, box in terminals]
    return moved


def _label_feature(top, net, box):
    """Copy a pad or column into the top cell, widened to M1.d where a lone column is smaller, and label it there."""
    area = round(tech.M1_D * 1e6)
    if box.width() * box.height() < area:
        grow = -(-(-(-area // box.height()) - box.width()) // (2 * tech.dbu(tech.GRID))) * tech.dbu(tech.GRID)
        box = box.enlarged(grow, 0)
    top.box(tech.METAL1, box.left, box.bottom, box.right, box.top)
    top.label(tech.METAL1, net, box.center().x, box.center().y)


def _label_ring(top, block, net, x, y):
    inner = block.inner.moved(x, y)
    centre = kdb.Point(inner.left - rings.WIDTH // 2, inner.center().y)
    top.centred(tech.METAL1, centre.x, centre.y, rings.WIDTH, rings.WIDTH)
    top.label(tech.METAL1, net, centre.x, centre.y)


def _variants(groups, plans, pitch_list):
    """Pitch index and arrangement rank of every row, fewest departures from the best first."""
    ranges = [range(len(pitch_list))]
    for kind, rows in plans.items():
        for row in rows:
            ranges.append(range(min(RANKS, len(arrangements([groups[kind][index] for index in row], pitch_list[0])))))
    found = sorted(itertools.product(*ranges), key=lambda variant: (sum(variant[1:]), variant[0]))
    return found[:MOST_VARIANTS]


def _build(layout, name, ports, members, tracks, variant, ring=True, most_rows=None):
    """One attempt at a cluster with the given free tracks in the channels of each kind, and the variant'th pitch
    and arrangement of the rows; None when there are fewer variants."""
    kinds = [kind for kind in KINDS if any(device.kind == kind for device, _ in members)]
    if not ring and len(kinds) > 1:
        raise LayoutError(f"{name}: a cluster drawn for a shared ring holds one kind of device, not {len(kinds)}")
    ring_nets = {kind: next(wiring.nets[3] for device, wiring in members if device.kind == kind) for kind in kinds}

    # rows planned on a scratch layout at the best pitch
    scratch = kdb.Layout()
    scratch.dbu = layout.dbu
    trials = {kind: _groups(scratch, [member for member in members if member[0].kind == kind], ring_nets[kind])
              for kind in kinds}
    pitch_list = pitches([group for kind in kinds for group in trials[kind]])[:PITCHES]
    plans = plan(trials, ring_nets, tracks, pitch_list[0], most_rows)
    variants = _variants(trials, plans, pitch_list)
    if variant >= len(variants):
        return None
    pitch, *ranks = variants[variant]
    pitch = pitch_list[pitch]
    top = Canvas(layout, name)

    # NMOS ring below PMOS ring
    blocks = []
    for number, kind in enumerate(kinds):
        groups = _groups(layout, [member for member in members if member[0].kind == kind], ring_nets[kind])
        rows = [[groups[index] for index in row] for row in plans[kind]]
        sides = _sides(len(rows), len(kinds) == 1, number == 0)
        blocks.append(draw_block(layout, f"{name}_{kind.split('_')[-1]}", rows, sides, tracks[kind],
                                 pitch, RINGS[kind] if ring else None, ring_nets[kind], ranks[:len(rows)]))
        ranks = ranks[len(rows):]

    # place the rings on the router's grid, the upper one clear of the lower's ring
    terminals, places = {}, []
    y = 0
    for index, block in enumerate(blocks):
        if index:
            below, (_, below_y) = blocks[index - 1], places[-1]
            y = _up(below_y + below.outer.top + tech.dbu(NW_F) - block.reach.bottom, TRACK)
        x = _nearest(blocks[0].outer.center().x - block.outer.center().x, pitch)
        places.append((x, y))
        for net, found in _place(top, block, x, y).items():
            terminals.setdefault(net, []).extend(found)

    # route the signal nets in the first order that succeeds, most terminals first, then the ring nets that need it
    area = kdb.Box()
    for block, (x, y) in zip(blocks, places):
        area += block.outer.moved(x, y)
    if not ring:
        # keep the routes a Metal1 space inside the box, where a block may draw a rail
        margin = tech.dbu(tech.M1_B) + TRACK // 2
        area = area.enlarged(-margin, -margin)
        keep_box(top.cell, blocks[0].inner.moved(*places[0]))
    signals = sorted((net for net in terminals if net not in ring_nets.values() and len(terminals[net]) > 1),
                     key=lambda net: -len(terminals[net]))
    supplies = [block.ring_net for block in blocks if block.untied]
    _route(layout, top.cell, terminals, signals, supplies, pitch, area)

    # ports: ring nets on the ring's left side, the others on their first terminal
    for port in ports:
        if port in ring_nets.values():
            if ring:
                index = list(ring_nets.values()).index(port)
                _label_ring(top, blocks[index], port, *places[index])
        elif port in terminals:
            index, block = next((index, block) for index, block in enumerate(blocks) if port in block.features)
            _label_feature(top, port, block.features[port].moved(*places[index]))
        else:
            raise LayoutError(f"port {port} is on no device of the cluster")
    return top.cell


def _route(layout, cell, terminals, signals, supplies, pitch, area):
    """Route with the project's router, trying the signal nets in every order until one succeeds."""
    last = None
    for order in itertools.islice(itertools.permutations(signals), MOST_ORDERS):
        router = Router(layout, cell, origin=(0, 0), pitch=(pitch, TRACK), area=area)
        for net in list(order) + supplies:
            for layer, box in terminals[net]:
                router.terminal(net, layer, box)
        try:
            router.route(list(order) + supplies)
            return
        except RoutingError as error:
            last = error
    raise last or RoutingError("-", "nothing to route")


def cluster(layout, name, ports, members, ring=True, most_rows=None):
    """Devices of one or both kinds in rows inside their rings, nets joined by the router; members are (device, wiring).

    Without its ring the cluster holds one kind and is drawn for a ring that a block shares.
    """
    members = list(members)
    check_members(ports, members)
    if members[0][0].series > 1:
        return folded_chain(layout, name, ports, members[0], ring)
    # fewest free tracks first; alone, a ring needs one between its rows; stacked, the tracks may lie in either ring
    kinds = [kind for kind in KINDS if any(device.kind == kind for device, _ in members)]
    first = 1 if len(kinds) == 1 else 0
    counts = itertools.product(range(first, MOST_TRACKS + 1), repeat=len(kinds))
    last = None
    for counts in sorted(counts, key=lambda counts: (sum(counts), max(counts))):
        for variant in itertools.count():
            try:
                top = _build(layout, name, ports, members, dict(zip(kinds, counts)), variant, ring, most_rows)
            except RoutingError as error:
                last = error
                for cell in [cell for cell in layout.each_cell() if cell.name == name or cell.name.startswith(f"{name}_")]:
                    if not cell.destroyed():
                        cell.prune_cell()
                continue
            if top is None:
                break
            return top
    raise LayoutError(f"{name}: no route with up to {MOST_TRACKS} free tracks in a channel ({last})")


def folded_chain(layout, name, ports, member, ring=True):
    """Units in series folded into rows stacked one above the other, joined end to end, in one ring."""
    device, wiring = member
    drain, gate, source, bulk = wiring.nets
    if device.units != 1:
        raise LayoutError(f"{device.name} has {device.units} chains in parallel; a folded chain holds one")
    if bulk in (gate, drain) or drain == source:
        raise LayoutError(f"{device.name} needs its drain, gate and source on nets of their own, apart from the ring net {bulk}")
    missing = [port for port in ports if port not in (drain, gate, source, bulk)]
    if missing:
        raise LayoutError(f"port {', '.join(missing)} is on no terminal of {device.name}")
    cell, unit = devices.mos_unit(layout, device)
    canvas = Canvas(layout, name)
    half = unit.columns[0].width() // 2

    # rows one gate space (Gat.b1) apart under the shared poly, or further where the contact columns need M1.b
    pitch = unit.activ.height() + max(tech.dbu(tech.GAT_B1), tech.dbu(tech.M1_B) - (unit.activ.height() - unit.columns[0].height()))
    rows = [Row(unit, 0, index * pitch - unit.activ.bottom, 1) for index in range(device.series)]
    for row in rows:
        row.place(canvas, cell)

    # one gate for the whole chain, the poly closed between the rows
    gate_box = unit.gates[0]
    canvas.box(tech.GATPOLY, gate_box.left, rows[0].y + gate_box.bottom, gate_box.right, rows[-1].y + gate_box.top)

    # serpentine: each row's far column joined to the next row's, alternating sides
    for index in range(device.series - 1):
        column = 1 if index % 2 == 0 else 0
        x = rows[index].column(column)
        canvas.box(tech.METAL1, x - half, rows[index].bottom, x + half, rows[index + 1].top)
    ends = {drain: (rows[0], 0), source: (rows[-1], 1 if (device.series - 1) % 2 == 0 else 0)}

    # gate pad above the middle of the top row
    pad_y = rows[-1].gate_pad(canvas, 0, TOP)
    pad = kdb.Box(rows[-1].gate(0) - GATE_PAD // 2, pad_y - GATE_PAD // 2, rows[-1].gate(0) + GATE_PAD // 2, pad_y + GATE_PAD // 2)

    # ring around rows and pad
    if device.kind == "sg13_hv_pmos":
        implant = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.PSD))).bbox()
        canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)
    wiring_box = kdb.Box(rows[0].x, rows[0].bottom, rows[0].x + rows[0].width, pad.top)
    inner = oxide_and_ring(canvas, wiring_box, RINGS[device.kind] if ring else None, bulk)

    # chain ends on the ring net go straight to the ring; the others are ports
    for net, (row, column) in ends.items():
        x = row.column(column)
        if net == bulk:
            edge = inner.top if row is rows[-1] else inner.bottom
            canvas.box(tech.METAL1, x - half, min(edge, row.bottom), x + half, max(edge, row.top))
        elif net in ports:
            _label_feature(canvas, net, kdb.Box(x - half, row.bottom, x + half, row.top))
    if gate in ports:
        canvas.label(tech.METAL1, gate, pad.center().x, pad.center().y)
    return canvas.cell


def from_table(cell):
    """Generator of one cell of the netlist writer's table, its devices read from the sizing table."""
    def generate(layout, sizes, name=cell, ring=True):
        ports, wired = netlist.CELLS[cell]
        return cluster(layout, name, ports, [(sizes[device], wiring) for device, wiring in wired], ring)
    generate.__doc__ = f"The devices of {cell} in their rings, as the netlist writer wires them."
    return generate
