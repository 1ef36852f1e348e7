# Blocks of primitives in shared rings

from dataclasses import dataclass, field

import klayout.db as kdb

from drylay import cluster, generators, netlist, rings, tech
from drylay.geometry import PAD1, PAD2, VIA, Canvas
from drylay.router import METAL3_METAL4, Router
from drylay.rows import LayoutError, cell_box

# supply rail between two cells of a shared ring, as wide as the ring's metal
RAIL = rings.WIDTH

# space between two cells of a shared ring side by side, the widest space of their metal (M2.e)
SPACE = tech.dbu(tech.MN_E)

# ring and how far it reaches past the ring's inner box, by group kind: p for NMOS cells in a
# p+ ring with its pSD, n for PMOS cells in one NWell inside an n+ ring
GROUP_RINGS = {"p": rings.p_ring, "n": rings.n_ring}

# space between a p+ ring's pSD and an NWell (NW.f from the p+ Activ)
WELL_SPACE = 210

# how far a group's box reaches past the Activ of its ring
REACH = {"n": tech.dbu(tech.NW_E), "p": tech.dbu(tech.PSD_C1)}

# routing grid of the top-level nets on Metal3 (along x) and Metal4 (along y)
PITCH = METAL3_METAL4.pitch

# the meta information that records where a settled block's routing grid lies
GRID_INFO = "drylay_grid"

# long side of a lone via pad, enough for the Metal2 and Metal3 area rules (0.144 um2)
LONG_PAD = 500

# space of a new via pad from other metal; on Metal2 the wide-line value, since some tracks are wide
M1_SPACE = tech.dbu(tech.M1_B)
M2_SPACE = tech.dbu(tech.MN_E)
M3_SPACE = tech.dbu(tech.MN_B)


@dataclass
class Placed:
    """One primitive placed in the block, with its box and orientation in block coordinates."""
    name: str
    cell: kdb.Cell
    trans: kdb.Trans
    box: kdb.Box
    nets: dict
    ports: dict = field(default_factory=dict)
    instance: kdb.Instance = None

    def port(self, label):
        if label not in self.ports:
            raise LayoutError(f"{self.name} has no port {label}")
        return self.ports[label]


def _port_shapes(cell):
    """Metal1 to Metal3 of the net under each label of a cell, joined through Via1 and Via2, in its own coordinates."""
    layout = cell.layout()

    def flat(spec):
        index = layout.find_layer(*spec)
        return kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()

    metals = {tech.METAL1: flat(tech.METAL1), tech.METAL2: flat(tech.METAL2), tech.METAL3: flat(tech.METAL3)}
    vias = {(tech.METAL1, tech.METAL2): flat(tech.VIA1), (tech.METAL2, tech.METAL3): flat(tech.VIA2)}
    ports = {}
    for metal in metals:
        index = layout.find_layer(*tech.PIN_LAYERS[metal][1])
        if index is None:
            continue
        for label in cell.shapes(index).each():
            if not label.is_text() or label.text_string in ports:
                continue
            point = label.text_pos
            found = {spec: kdb.Region() for spec in metals}
            found[metal] = metals[metal].interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if found[metal].is_empty():
                # the block's own checks and LVS find what this leaves unconnected
                print(f"build: {cell.name}: label {label.text_string} has no metal under it, so no port is drawn for it")
                continue

            # grow the net through the vias until it stops
            while True:
                grown = {}
                for spec, region in metals.items():
                    reach = found[spec].dup()
                    for (below, above), layer in vias.items():
                        if spec in (below, above):
                            other = above if spec == below else below
                            reach += layer.interacting(found[other])
                    grown[spec] = region.interacting(reach)
                if all(grown[spec].count() == found[spec].count() for spec in metals):
                    break
                found = grown
            ports[label.text_string] = found
    return ports


def _instance_nets(block, name, labels=()):
    """Block net of each port of a primitive: from its instance in the block's netlist, or its own port names."""
    for member, wiring in netlist.CELLS[block][1]:
        if isinstance(wiring, netlist.Instance) and wiring.cell == name:
            return dict(zip(netlist.CELLS[name][0], wiring.nets))
    ports = netlist.CELLS[name][0] if name in netlist.CELLS else labels
    return {port: port for port in ports}


class _Unplaced(LayoutError):
    """A port of a net, (net, index), that found no place for its via stack."""

    def __init__(self, key, message):
        super().__init__(message)
        self.key = key


@dataclass
class Group:
    """Cells of one well type drawn without their rings and placed inside one ring that they share."""
    name: str
    kind: str
    net: str
    members: list = field(default_factory=list)
    inner: kdb.Box = None


def _side_edges(box):
    """The four sides of a box as (side, axis, coordinate, outward sign)."""
    return (("left", 0, box.left, -1), ("right", 0, box.right, 1), ("bottom", 1, box.bottom, -1), ("top", 1, box.top, 1))


def _span(box, axis):
    """The extent of a box along an axis, 0 for x and 1 for y."""
    return (box.left, box.right) if axis == 0 else (box.bottom, box.top)


def _band_box(axis, low, high, start, stop):
    """A box that spans low to high across an axis and start to stop along the other."""
    return kdb.Box(low, start, high, stop) if axis == 0 else kdb.Box(start, low, stop, high)


class Block:
    """A block drawn from its primitives in one layout: its cells in shared rings, their nets routed on Metal3
    and Metal4. ports are the block's pins and probed the inner nets that its benches probe; every net is
    labelled, and the block's own netlist names the nets of its primitives' ports."""

    def __init__(self, layout, sizes, name, ports, probed=()):
        self.layout = layout
        self.sizes = sizes
        self.netlist = name
        self.ports = tuple(ports)
        self.probed = tuple(probed)
        self.canvas = Canvas(layout, name)
        self.cell = self.canvas.cell
        self.cells = {}
        self.placed = {}
        self.groups = {}
        self.grid = (0, 0)
        self.grid_set = None

    def draw(self, name, generator=None, ring=False):
        """Draw a primitive, by default without its ring, for a ring that it shares; generator defaults to the
        primitive's own, and a block placed in this one names its own."""
        if name not in self.cells:
            generate = generator or generators.GENERATORS[name]
            self.cells[name] = generate(self.layout, self.sizes, name, ring=ring)
        return cell_box(self.cells[name])

    def gather(self, name, members, bulk, rows=1):
        """Draw devices, (device, wiring), in one row as a cell of their own, without a ring; its ports are every
        net of the devices but the bulk."""
        nets = []
        for _, wiring in members:
            nets += [net for net in wiring.nets if net != bulk and net not in nets]
        self.cells[name] = cluster.cluster(self.layout, name, nets, members, ring=False, most_rows=rows)
        return cell_box(self.cells[name])

    def split(self, source, kind, name):
        """Draw the devices of one kind of a cluster cell in one row as a cell of their own, without a ring; in
        one row every gate pad faces out, where the block's via stacks reach it."""
        ports, wired = netlist.CELLS[source]
        members = [(self.sizes[device], wiring) for device, wiring in wired if self.sizes[device].kind == kind]
        nets = {net for _, wiring in members for net in wiring.nets}
        bulk = members[0][1].nets[3]
        self.cells[name] = cluster.cluster(self.layout, name, [port for port in ports if port in nets and port != bulk],
                                           members, ring=False, most_rows=1)
        return cell_box(self.cells[name])

    def layer(self, spec):
        return self.layout.layer(*spec)

    def flat(self, spec):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(spec))).merged()

    def _place(self, name, cell, turned, dx, dy):
        trans = kdb.Trans(kdb.Vector(dx, dy)) * turned
        instance = self.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))
        box = cell_box(cell).transformed(trans)
        ports = _port_shapes(cell)
        placed = Placed(name, cell, trans, box, _instance_nets(self.netlist, name, ports), instance=instance)
        for label, found in ports.items():
            placed.ports[label] = {spec: region.transformed(trans) for spec, region in found.items()}
        self.placed[name] = placed
        return placed

    # shared rings

    def group(self, name, kind, net):
        self.groups[name] = Group(name, kind, net)
        return self.groups[name]

    def put(self, group, name, x, y, orientation="R0"):
        """Place a cell into a group, or with its own rings where group is None, the lower left corner of its
        box at x, y (nm)."""
        cell = self.cells[name]
        turned = getattr(kdb.Trans, orientation)
        box = cell_box(cell).transformed(turned)
        placed = self._place(name, cell, turned, x - box.left, y - box.bottom)
        if group is not None:
            self.groups[group].members.append(name)
        self._follow_grid(placed)
        return placed

    def _follow_grid(self, placed):
        """A placed block's vias to Metal4 lie on its own routing grid, so this block routes on the same one: the
        first placed block sets it, and a block placed off it fails."""
        text = placed.cell.meta_info_value(GRID_INFO)
        if not text:
            return
        point = placed.trans * kdb.Point.from_s(text)
        pitch = PITCH
        grid = (point.x % pitch[0], point.y % pitch[1])
        if self.grid_set is None:
            self.grid, self.grid_set = grid, placed.name
        elif grid != (self.grid[0] % pitch[0], self.grid[1] % pitch[1]):
            raise LayoutError(f"{placed.name}: its routing grid lies off the grid of {self.grid_set}, which it would route over")

    def move(self, group, dx, dy):
        """Move every cell of a group, before its ring is drawn."""
        shift = kdb.Trans(kdb.Vector(dx, dy))
        for name in self.groups[group].members:
            placed = self.placed[name]
            placed.instance.transform(shift)
            placed.trans = shift * placed.trans
            placed.box = placed.box.moved(dx, dy)
            placed.ports = {label: {spec: region.moved(dx, dy) for spec, region in found.items()}
                            for label, found in placed.ports.items()}

    def _child_box(self, placed, spec):
        index = self.layout.find_layer(*spec)
        if index is None:
            return kdb.Box()
        return kdb.Region(placed.cell.begin_shapes_rec(index)).bbox().transformed(placed.trans)

    def inner(self, group):
        """Inner box of a group's ring: its cells' boxes, with the ThickGateOx space (TGO.b) round their oxide."""
        members = [self.placed[name] for name in self.groups[group].members]
        inner = kdb.Box()
        for placed in members:
            inner += placed.box
            oxide = self._child_box(placed, tech.THICKGATEOX)
            if not oxide.empty():
                inner += oxide.enlarged(tech.dbu(tech.TGO_B), tech.dbu(tech.TGO_B))
        return inner

    def outer(self, group):
        """Outer box of a group once its ring is drawn: its pSD or its NWell."""
        reach = rings.WIDTH + REACH[self.groups[group].kind]
        return self.inner(group).enlarged(reach, reach)

    def close(self, group):
        """Covers, supply rails and the shared ring of a group, and its ring as the supply port of the block."""
        found = self.groups[group]
        members = [self.placed[name] for name in found.members]
        inner = self.inner(group)

        # one ThickGateOx over the devices, and one pSD over the PMOS units, so that no notch is left between cells
        oxide = kdb.Box()
        implant = kdb.Box()
        for placed in members:
            oxide += self._child_box(placed, tech.THICKGATEOX)
            implant += self._child_box(placed, tech.PSD)
        if not oxide.empty():
            self.canvas.box(tech.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)
        if found.kind == "n" and not implant.empty():
            self.canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)

        # in a p+ ring, a cell's pSD (the resistor's) reaches the ring's pSD where the gap would be under pSD.b
        if found.kind == "p":
            for placed in members:
                own = self._child_box(placed, tech.PSD)
                if own.empty():
                    continue
                for side, axis, edge, sign in _side_edges(own):
                    wall = _span(inner, axis)[1 if sign > 0 else 0]
                    if 0 < sign * (wall - edge) < tech.dbu(tech.PSD_B):
                        low, high = _span(own, 1 - axis)
                        fill = _band_box(axis, min(edge, wall), max(edge, wall), low, high)
                        self.canvas.box(tech.PSD, fill.left, fill.bottom, fill.right, fill.top)

        # every side where a cell's supply wires end: out to the ring, or a rail to the cell beyond
        rails = kdb.Region()
        for placed in members:
            for side, axis, edge, sign in _side_edges(placed.box):
                if side not in self._supply_sides(placed):
                    continue
                low, high = _span(placed.box, 1 - axis)
                beyond = [other.box for other in members if other is not placed
                          and _span(other.box, 1 - axis)[0] < high and _span(other.box, 1 - axis)[1] > low
                          and sign * (_span(other.box, axis)[0 if sign > 0 else 1] - edge) >= 0]
                if beyond:
                    facing = min((_span(box, axis)[0 if sign > 0 else 1] for box in beyond), key=lambda value: sign * value)
                else:
                    facing = _span(inner, axis)[1 if sign > 0 else 0]
                if facing == edge:
                    continue
                band = sorted((edge, facing))
                if beyond:
                    rails.insert(self._rail(members, axis, band, low, high, inner))
                else:
                    rails.insert(_band_box(axis, band[0], band[1], low, high))
        self.cell.shapes(self.layer(tech.METAL1)).insert(rails.merged())
        GROUP_RINGS[found.kind](self.canvas, inner)
        found.inner = inner

        # every rail reaches the ring through rails
        ring = kdb.Region(inner.enlarged(rings.WIDTH, rings.WIDTH)) - kdb.Region(inner)
        reached = ring
        loose = rails.merged()
        while True:
            joined = loose.interacting(reached)
            if joined.is_empty():
                break
            reached += joined
            loose -= joined
        if not loose.is_empty():
            raise LayoutError(f"{group}: a supply rail at {loose.bbox()} reaches no ring")

        # the ring is the group's supply port
        metal = kdb.Region(inner.enlarged(rings.WIDTH, rings.WIDTH)) - kdb.Region(inner)
        box = inner.enlarged(rings.WIDTH, rings.WIDTH)
        port = {tech.METAL1: metal, tech.METAL2: kdb.Region(), tech.METAL3: kdb.Region()}
        self.placed[group] = Placed(group, None, kdb.Trans(), box, {found.net: found.net}, {found.net: port})

    def _supply_sides(self, placed):
        """Sides of a placed cell's box where its Metal1 ends, in block coordinates; only supply wires may end there."""
        index = self.layout.find_layer(*tech.METAL1)
        metal = kdb.Region(placed.cell.begin_shapes_rec(index)).transformed(placed.trans).merged()
        found = set()
        for side, axis, edge, _ in _side_edges(placed.box):
            low, high = _span(placed.box, 1 - axis)
            strip = kdb.Region(_band_box(axis, edge - 1 if side in ("right", "top") else edge,
                                         edge if side in ("right", "top") else edge + 1, low, high))
            if (metal & strip).is_empty():
                continue
            for label, port in placed.ports.items():
                if not (port[tech.METAL1] & strip).is_empty():
                    raise LayoutError(f"{placed.name}: the Metal1 of {label} reaches the {side} of its box, "
                                      "where the shared ring or a supply rail runs")
            found.add(side)
        return found

    @staticmethod
    def _rail(members, axis, band, low, high, inner):
        """A rail filling a band between cells, run along it both ways until a cell across the band or the ring."""
        start, stop = low, high
        across = [placed.box for placed in members
                  if _span(placed.box, axis)[0] < band[1] and _span(placed.box, axis)[1] > band[0]]
        below = [_span(box, 1 - axis)[1] for box in across if _span(box, 1 - axis)[1] <= low]
        above = [_span(box, 1 - axis)[0] for box in across if _span(box, 1 - axis)[0] >= high]
        start = max(below) if below else _span(inner, 1 - axis)[0]
        stop = min(above) if above else _span(inner, 1 - axis)[1]
        return _band_box(axis, band[0], band[1], start, stop)

    # access from Metal3

    def grid_node(self, x, y):
        """Nearest crossing of the top-level routing grid."""
        (x0, y0), (px, py) = self.grid, PITCH
        return x0 + round((x - x0) / px) * px, y0 + round((y - y0) / py) * py

    def access(self, net, port, target, others, drawn=None):
        """Stack vias from a port up to a Metal3 pad that holds a routing grid node; return the pad.

        Candidate points lie on the port's Metal2, then on its Metal1, on a lattice of 100 nm
        steps, nearest the target first. A point is taken where every new pad keeps its
        space from the other nets' metal of its layer, and from the port's own metal that it
        does not touch, which would leave a notch. The Metal3 pad lies along x, or along y
        where no point takes it along x, as between gate pads side by side; last come the centre
        lines of each piece of the port, where a track as narrow as its via holds it.
        """
        step = 100
        clear = self._without(others, port)
        for upright, lines in ((False, False), (True, False), (False, True), (True, True)):
            for metal in (tech.METAL3, tech.METAL2, tech.METAL1):
                region = port[metal]
                if region.is_empty():
                    continue
                box = region.bbox()
                centre = box.center()
                xs = set(range(tech.grid_nm(box.left), box.right + 1, step)) | {tech.grid_nm(centre.x)}
                ys = set(range(tech.grid_nm(box.bottom), box.top + 1, step)) | {tech.grid_nm(centre.y)}
                if lines:
                    # the centre lines of each piece, sliced into boxes, where a narrow track holds its via
                    for piece in region.decompose_trapezoids_to_region().each():
                        middle = piece.bbox().center()
                        xs.add(tech.grid_nm(middle.x))
                        ys.add(tech.grid_nm(middle.y))
                points = [(x, y) for x in sorted(xs) for y in sorted(ys)]
                points.sort(key=lambda point: abs(point[0] - target[0]) + abs(point[1] - target[1]))
                for x, y in points:
                    shapes = self._stack(metal, region, x, y, upright)
                    if shapes is not None and self._clear(shapes, clear, port):
                        (drawn if drawn is not None else []).extend(self._draw_stack(metal, shapes, x, y))
                        return shapes[tech.METAL3][0]
        box = port[tech.METAL1].bbox() + port[tech.METAL2].bbox() + port[tech.METAL3].bbox()
        raise LayoutError(f"net {net}: no place on its port at {box} for a via stack clear of other metal")

    def _draw_stack(self, metal, shapes, x, y):
        """The vias of a stack as one placed cell, which keeps the GDS small, and the Metal3 pad as a box; returns
        the instance and the shape drawn."""
        items = []
        if metal != tech.METAL3:
            name = "stack_via1_via2" if metal == tech.METAL1 else "stack_via2"
            parts = [(spec, box.moved(-x, -y)) for spec, boxes in shapes.items() if spec != tech.METAL3 for box in boxes]
            cell = self.layout.cell(name)
            if cell is None:
                cell = self.layout.create_cell(name)
                for spec, box in parts:
                    cell.shapes(self.layer(spec)).insert(box)
            items.append(self.cell.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, y))))
        pad = shapes[tech.METAL3][0]
        items.append(self.cell.shapes(self.layer(tech.METAL3)).insert(pad))
        return items

    @staticmethod
    def _without(others, port):
        """The other shapes less the port's own metal."""
        clear = dict(others)
        for spec in (tech.METAL1, tech.METAL2, tech.METAL3):
            clear[spec] = others[spec].not_interacting(port[spec]) if not port[spec].is_empty() else others[spec]
        return clear

    def _stack(self, metal, region, x, y, upright=False):
        """Shapes of a via stack at a point of a port, or None where the port cannot hold its via."""
        via = kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        shapes = {tech.VIA2: [via]}
        if metal == tech.METAL3:
            if not region.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count():
                return None
            shapes = {}
        elif metal == tech.METAL1:
            if not region.interacting(kdb.Region(kdb.Box(x - 1, y - 1, x + 1, y + 1))).count():
                return None
            shapes[tech.VIA1] = [via]
            shapes[tech.METAL1] = [via.enlarged(PAD1 // 2 - VIA // 2)]
            shapes[tech.METAL2] = [via.enlarged(PAD2 // 2 - VIA // 2, LONG_PAD // 2 - VIA // 2)]
        elif metal == tech.METAL2:
            endcap, side = tech.dbu(tech.VN_C1), tech.dbu(tech.GRID)
            fits = any(kdb.Region(via.enlarged(dx, dy)).inside(region).count()
                       for dx, dy in ((endcap, side), (side, endcap)))
            if not fits:
                return None
        else:
            return None
        node = self.grid_node(x, y)
        across, along = (PAD2, LONG_PAD) if upright else (LONG_PAD, PAD2)
        pad = via.enlarged(across // 2 - VIA // 2, along // 2 - VIA // 2) + kdb.Box(
            node[0] - across // 2, node[1] - along // 2, node[0] + across // 2, node[1] + along // 2)
        shapes[tech.METAL3] = [pad]
        return shapes

    @staticmethod
    def _clear(shapes, others, own=None):
        """Whether new pads keep the space of their layer from other shapes, and from own metal they do not touch."""
        spaces = {tech.METAL1: M1_SPACE, tech.METAL2: M2_SPACE, tech.METAL3: M3_SPACE,
                  tech.VIA1: tech.dbu(tech.V1_B), tech.VIA2: tech.dbu(tech.VN_B)}
        for spec, boxes in shapes.items():
            region = kdb.Region()
            for box in boxes:
                region.insert(box)
            forbidden = others.get(spec, kdb.Region())
            if own is not None and spec in own:
                forbidden = forbidden + own[spec].not_interacting(region)
            if not (region.sized(spaces[spec] - 1) & forbidden).is_empty():
                return False
        return True

    # nets

    def terminals(self):
        """Ports of every block net, from the labels of the placed cells and the rings of the groups."""
        found = {}
        for placed in self.placed.values():
            for label in sorted(placed.ports):
                net = placed.nets.get(label)
                if net is None:
                    # a placed block labels its inner nets on Metal3 as well, and they name nothing here
                    if label in self._block_labels(placed):
                        continue
                    raise LayoutError(f"{placed.name}: label {label} is no port of its netlist")
                found.setdefault(net, []).append((placed, label))
        return found

    def _block_labels(self, placed):
        """Labels on Metal3 in a placed cell's own top, which only a placed block has."""
        index = self.layout.find_layer(*tech.METAL3_TEXT)
        if placed.cell is None or index is None:
            return set()
        return {shape.text_string for shape in placed.cell.shapes(index).each() if shape.is_text()}

    def connect(self, terminals, hints=None, order=None, keep_out=None):
        """Via stacks from every port to Metal3, the nets routed on Metal3 and Metal4, and the labels.

        A port's via stack goes where its hint puts it, (cell, label): (x, y) in um, or else as
        near the net's other ports as the metal allows. keep_out names, for a net, the placed
        cells and the boxes that its route must not cross.
        """
        hints = hints or {}
        keep_out = keep_out or {}

        # the ports in order of their nets; a port that finds no place goes on the next pass with those taken
        # first, after the ports that failed before it and before the stacks of every other net crowd it, and a
        # port that finds no place even there fails the block
        first = []
        while True:
            drawn = []
            try:
                pads = self._stacks(terminals, hints, first, drawn)
                break
            except _Unplaced as error:
                for item in drawn:
                    item.delete()
                if error.key in first:
                    raise LayoutError(str(error)) from None
                first.append(error.key)

        # route every net of two or more ports, the shortest first
        router = Router(self.layout, self.cell, origin=self.grid, pitch=PITCH, area=self.cell.bbox(), stack=METAL3_METAL4)
        routed = [net for net in pads if len(pads[net]) > 1]
        for net in routed:
            for pad in pads[net]:
                router.terminal(net, tech.METAL3, pad)
            for item in keep_out.get(net, ()):
                router.keep_out(net, item if isinstance(item, kdb.Box) else self.placed[item].box)
        spans = {net: sum((kdb.Box(pad) for pad in pads[net]), kdb.Box()) for net in routed}
        router.route(order or sorted(routed, key=lambda net: spans[net].width() + spans[net].height()))

        # every net labelled in the top cell, with a pin shape on the ports only
        for net in self.ports + self.probed:
            if net not in pads:
                raise LayoutError(f"net {net} has no port in the block")
        for net in sorted(pads):
            centre = pads[net][0].center()
            centre = kdb.Point(tech.grid_nm(centre.x), tech.grid_nm(centre.y))
            self.cell.shapes(self.layer(tech.METAL3_TEXT)).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))
            if net in self.ports:
                self.canvas.centred(tech.METAL3_PIN, centre.x, centre.y, 100, 100)
        return pads

    def _stacks(self, terminals, hints, first, drawn):
        """A via stack on every port, the ports named in first before the others; each stack drawn is added to drawn."""
        queue = [(net, index) for net in sorted(terminals) for index in range(len(terminals[net]))]
        queue = [key for key in first if key in queue] + [key for key in queue if key not in first]
        found = {}
        for net, index in queue:
            ports = terminals[net]
            centres = [self._centre(placed.port(label)) for placed, label in ports]
            placed, label = ports[index]
            port = placed.port(label)
            others = [centre for centre in centres if centre != self._centre(port)] or [self._centre(port)]
            target = (sum(point.x for point in others) // len(others), sum(point.y for point in others) // len(others))
            if (placed.name, label) in hints:
                target = tuple(tech.dbu(value) for value in hints[placed.name, label])
            pads = {}
            for (other, _), pad in found.items():
                pads.setdefault(other, []).append(pad)
            try:
                found[net, index] = self.access(net, port, target, self._others(net, pads), drawn)
            except LayoutError as error:
                raise _Unplaced((net, index), str(error)) from None
        return {net: [found[net, index] for index in range(len(terminals[net]))] for net in sorted(terminals)}

    def settle(self):
        """Move the whole block so that its box starts at the origin, as its LEF abstract places it, and record
        where its routing grid then lies, for a block that places this one."""
        box = self.cell.bbox()
        self.cell.transform(kdb.Trans(-box.left, -box.bottom))
        self.grid = (self.grid[0] - box.left, self.grid[1] - box.bottom)
        self.cell.add_meta_info(kdb.LayoutMetaInfo(GRID_INFO, kdb.Point(*self.grid).to_s()))

    def unlabel(self):
        """Drop the labels and pin shapes of the placed primitives, which name nothing in the block."""
        for cell in self.cells.values():
            for spec in (spec for pair in tech.PIN_LAYERS.values() for spec in pair):
                index = self.layout.find_layer(*spec)
                if index is not None:
                    cell.shapes(index).clear()

    @staticmethod
    def _centre(port):
        return (port[tech.METAL1] + port[tech.METAL2] + port[tech.METAL3]).bbox().center()

    def _others(self, net, pads):
        """Shapes that a new via stack of a net must keep clear of, by layer."""
        others = {spec: self.flat(spec) for spec in (tech.METAL1, tech.METAL2, tech.METAL3, tech.VIA1, tech.VIA2)}
        for other, boxes in pads.items():
            if other == net:
                for box in boxes:
                    others[tech.METAL3] -= kdb.Region(box)
        return others
