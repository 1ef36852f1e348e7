# Comparator floorplan

from dataclasses import dataclass, field

import klayout.db as kdb

from drylay import generators, netlist, tech
from drylay.geometry import PAD1, PAD2, VIA, Canvas
from drylay.router import METAL3_METAL4, Router
from drylay.rows import LayoutError

# the primitives that the block places
PRIMITIVES = ("cc_pair", "tail_mirror", "load_array", "res_array", "out_pair", "out_mirror", "bias_mirror",
              "bias_nmos", "startup_pmos", "inverters")

# space between the boxes of two cells, by the kind of their facing edges: p for a p+
# ring with its pSD, n for an n+ ring in its NWell. Two NWells overlap, so that their
# rings keep Activ space (0.21 um) and the wells merge; a p+ ring keeps NW.f (0.24 um)
# from a well; two pSD frames keep pSD space (0.31 um).
GAPS = {("n", "n"): -270, ("n", "p"): 210, ("p", "n"): 210, ("p", "p"): 310}

# how far a cell's box reaches past the Activ of its ring
REACH = {"n": tech.dbu(tech.NW_E), "p": tech.dbu(tech.PSD_C1)}

# half the distance between the N3 and N4 wires from load_array to cc_pair, um
NET_SPREAD = 3.0

# routing grid of the top-level nets on Metal3 (along x) and Metal4 (along y)
PITCH = METAL3_METAL4.pitch

# bias nets, routed around the cells that hold N3 and N4, so that their wiring stays on the latch alone
BIAS_NETS = ("A", "C", "E", "IREF", "START")
LATCH_CELLS = ("cc_pair", "load_array", "out_pair")

# top-level nets the benches probe, and the ports; every net is labelled, only the ports with a pin
PROBED = ("N3", "N4", "N7", "N8", "B", "E")
PORTS = ("INP", "INN", "OUT", "VDD", "VSS")

# length of a Metal1 bridge between two rings, short of the 1 um run over which M1.e applies
BRIDGE = 400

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
    edges: dict
    nets: dict
    ports: dict = field(default_factory=dict)

    def port(self, label):
        if label not in self.ports:
            raise LayoutError(f"{self.name} has no port {label}")
        return self.ports[label]


def _edge_kinds(cell):
    """Kind of each side of a cell: n where its NWell reaches the side, else p."""
    layout = cell.layout()
    box = cell.bbox()
    index = layout.find_layer(*tech.NWELL)
    well = kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()
    sides = {"left": kdb.Box(box.left, box.bottom, box.left + 1, box.top),
             "right": kdb.Box(box.right - 1, box.bottom, box.right, box.top),
             "bottom": kdb.Box(box.left, box.bottom, box.right, box.bottom + 1),
             "top": kdb.Box(box.left, box.top - 1, box.right, box.top)}
    kinds = {}
    for side, strip in sides.items():
        inside = well & kdb.Region(strip)
        if inside.is_empty():
            kinds[side] = "p"
        elif inside.area() == strip.area():
            kinds[side] = "n"
        else:
            kinds[side] = "pn"
    return kinds


def _gap(first, second):
    """Space between two facing edges, the larger where an edge is partly well."""
    return max(GAPS[a, b] for a in first for b in second)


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


def _instance_nets(name):
    """Block net of each port of a primitive: from its instance in the block's netlist, or its own port names."""
    for member, wiring in netlist.CELLS["comparator"][1]:
        if isinstance(wiring, netlist.Instance) and wiring.cell == name:
            return dict(zip(netlist.CELLS[name][0], wiring.nets))
    return {port: port for port in netlist.CELLS[name][0]}


class Block:
    """The comparator drawn from its primitives in one layout."""

    def __init__(self, layout, sizes, name):
        self.layout = layout
        self.canvas = Canvas(layout, name)
        self.cell = self.canvas.cell
        self.cells = {cell: generators.GENERATORS[cell](layout, sizes, cell) for cell in PRIMITIVES}
        self.placed = {}
        self.grid = (0, 0)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def flat(self, spec):
        return kdb.Region(self.cell.begin_shapes_rec(self.layer(spec))).merged()

    # placement

    def place(self, name, orientation="R0", left=0, right=None, bottom=0, right_of=(), above=(), centre_x=None, top=None):
        """Place a primitive by its box: at a left or right edge (um) or to the right of other cells, at a bottom
        or top edge (um) or above other cells, or centred on an x (um); next to another cell it keeps the space
        that their facing edges need.
        """
        cell = self.cells[name]
        turned = getattr(kdb.Trans, orientation)
        box = cell.bbox().transformed(turned)
        edges = self._turn_edges(_edge_kinds(cell), turned)
        x = tech.dbu(left)
        if right is not None:
            x = tech.dbu(right) - box.width()
        if centre_x is not None:
            x = tech.grid_nm(tech.dbu(centre_x) - box.width() // 2)
        for other in right_of:
            x = max(x, self.placed[other].box.right + _gap(self.placed[other].edges["right"], edges["left"]))
        y = tech.dbu(bottom)
        if top is not None:
            y = tech.dbu(top) - box.height()
        for other in above:
            y = max(y, self.placed[other].box.top + _gap(self.placed[other].edges["top"], edges["bottom"]))
        return self._place(name, cell, turned, x - box.left, y - box.bottom)

    @staticmethod
    def _turn_edges(edges, trans):
        sides = {"left": kdb.Vector(-1, 0), "right": kdb.Vector(1, 0), "bottom": kdb.Vector(0, -1), "top": kdb.Vector(0, 1)}
        turned = {}
        for side, normal in sides.items():
            moved = trans.trans(normal)
            for other, direction in sides.items():
                if direction == moved:
                    turned[other] = edges[side]
        return turned

    def _place(self, name, cell, turned, dx, dy):
        trans = kdb.Trans(kdb.Vector(dx, dy)) * turned
        self.cell.insert(kdb.CellInstArray(cell.cell_index(), trans))
        box = cell.bbox().transformed(trans)
        placed = Placed(name, cell, trans, box, self._turn_edges(_edge_kinds(cell), turned), _instance_nets(name))
        for label, found in _port_shapes(cell).items():
            placed.ports[label] = {spec: region.transformed(trans) for spec, region in found.items()}
        self.placed[name] = placed
        return placed

    # supplies

    def ring(self, placed):
        """Outer box of a one-kind cell's ring Activ."""
        kinds = set(placed.edges.values())
        if len(kinds) != 1 or kinds == {"pn"}:
            return None
        kind = kinds.pop()
        return placed.box.enlarged(-REACH[kind], -REACH[kind])

    def bridges(self):
        """Short Metal1 bridges across the gap between facing rings of one kind; return the cells joined."""
        joined = []
        cells = list(self.placed.values())
        for index, first in enumerate(cells):
            for second in cells[index + 1:]:
                kind = first.edges["top"]
                one, two = self.ring(first), self.ring(second)
                if one is None or two is None or set(first.edges.values()) != set(second.edges.values()):
                    continue
                width = tech.dbu(tech.CNT_A + 2 * tech.CNT_C)
                gap = max(GAPS[kind, kind] + 2 * REACH[kind], 0)
                # horizontal neighbours
                if gap in (two.left - one.right, one.left - two.right):
                    left, right = (one, two) if one.right <= two.left else (two, one)
                    span = (max(left.bottom, right.bottom) + width, min(left.top, right.top) - width)
                    if span[1] - span[0] >= BRIDGE:
                        middle = tech.grid_nm((span[0] + span[1]) // 2)
                        self.canvas.box(tech.METAL1, left.right - width, middle - BRIDGE // 2, right.left + width, middle + BRIDGE // 2)
                        joined.append((first.name, second.name))
                # vertical neighbours
                elif gap in (two.bottom - one.top, one.bottom - two.top):
                    lower, upper = (one, two) if one.top <= two.bottom else (two, one)
                    span = (max(lower.left, upper.left) + width, min(lower.right, upper.right) - width)
                    if span[1] - span[0] >= BRIDGE:
                        for x in self._bridge_points(span):
                            self.canvas.box(tech.METAL1, x - BRIDGE // 2, lower.top - width, x + BRIDGE // 2, upper.bottom + width)
                        joined.append((first.name, second.name))
        return joined

    @staticmethod
    def _bridge_points(span):
        """Bridge places along a shared edge: both ends and the middle where it is long."""
        length = span[1] - span[0]
        middle = tech.grid_nm((span[0] + span[1]) // 2)
        if length < 10000:
            return [middle]
        return [tech.grid_nm(span[0] + BRIDGE), middle, tech.grid_nm(span[1] - BRIDGE)]

    # access from Metal3

    def grid_node(self, x, y):
        """Nearest crossing of the top-level routing grid."""
        (x0, y0), (px, py) = self.grid, PITCH
        return x0 + round((x - x0) / px) * px, y0 + round((y - y0) / py) * py

    def access(self, net, port, target, others):
        """Stack vias from a port up to a Metal3 pad that holds a routing grid node; return the pad.

        Candidate points lie on the port's Metal2, then on its Metal1, on a lattice of 100 nm
        steps, nearest the target first. A point is taken where every new pad keeps its
        space from the other nets' metal of its layer.
        """
        step = 100
        for metal in (tech.METAL3, tech.METAL2, tech.METAL1):
            region = port[metal]
            if region.is_empty():
                continue
            box = region.bbox()
            centre = box.center()
            xs = sorted(set(range(tech.grid_nm(box.left), box.right + 1, step)) | {tech.grid_nm(centre.x)})
            ys = sorted(set(range(tech.grid_nm(box.bottom), box.top + 1, step)) | {tech.grid_nm(centre.y)})
            points = [(x, y) for x in xs for y in ys]
            points.sort(key=lambda point: abs(point[0] - target[0]) + abs(point[1] - target[1]))
            clear = self._without(others, port)
            for x, y in points:
                shapes = self._stack(metal, region, x, y)
                if shapes is not None and self._clear(shapes, clear):
                    self._draw_stack(metal, shapes, x, y)
                    return shapes[tech.METAL3][0]
        box = port[tech.METAL1].bbox() + port[tech.METAL2].bbox() + port[tech.METAL3].bbox()
        raise LayoutError(f"net {net}: no place on its port at {box} for a via stack clear of other metal")

    def _draw_stack(self, metal, shapes, x, y):
        """The vias of a stack as one placed cell, which keeps the GDS small, and the Metal3 pad as a box."""
        if metal != tech.METAL3:
            name = "stack_via1_via2" if metal == tech.METAL1 else "stack_via2"
            parts = [(spec, box.moved(-x, -y)) for spec, boxes in shapes.items() if spec != tech.METAL3 for box in boxes]
            cell = self.layout.cell(name)
            if cell is None:
                cell = self.layout.create_cell(name)
                for spec, box in parts:
                    cell.shapes(self.layer(spec)).insert(box)
            self.canvas.place(cell, x, y)
        pad = shapes[tech.METAL3][0]
        self.canvas.box(tech.METAL3, pad.left, pad.bottom, pad.right, pad.top)

    @staticmethod
    def _without(others, port):
        """The other shapes less the port's own metal."""
        clear = dict(others)
        for spec in (tech.METAL1, tech.METAL2, tech.METAL3):
            clear[spec] = others[spec].not_interacting(port[spec]) if not port[spec].is_empty() else others[spec]
        return clear

    def _stack(self, metal, region, x, y):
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
        pad = via.enlarged(LONG_PAD // 2 - VIA // 2, PAD2 // 2 - VIA // 2) + kdb.Box(
            node[0] - LONG_PAD // 2, node[1] - PAD2 // 2, node[0] + LONG_PAD // 2, node[1] + PAD2 // 2)
        shapes[tech.METAL3] = [pad]
        return shapes

    @staticmethod
    def _clear(shapes, others):
        """Whether new pads keep the space of their layer from the other nets' shapes."""
        spaces = {tech.METAL1: M1_SPACE, tech.METAL2: M2_SPACE, tech.METAL3: M3_SPACE,
                  tech.VIA1: tech.dbu(tech.V1_B), tech.VIA2: tech.dbu(tech.VN_B)}
        for spec, boxes in shapes.items():
            region = kdb.Region()
            for box in boxes:
                region.insert(box)
            if not (region.sized(spaces[spec] - 1) & others.get(spec, kdb.Region())).is_empty():
                return False
        return True

    # nets

    def terminals(self, joined):
        """Ports of every block net; one supply port for each group of rings that bridges join."""
        groups = {name: {name} for name in self.placed}
        for first, second in joined:
            merged = groups[first] | groups[second]
            for name in merged:
                groups[name] = merged
        found = {}
        seen = set()
        for placed in self.placed.values():
            for label in sorted(placed.ports):
                net = placed.nets.get(label)
                if net is None:
                    raise LayoutError(f"{placed.name}: label {label} is no port of its netlist")
                if net in ("VDD", "VSS"):
                    if (net, frozenset(groups[placed.name])) in seen:
                        continue
                    seen.add((net, frozenset(groups[placed.name])))
                found.setdefault(net, []).append((placed, label))
        return found

    def connect(self, terminals, hints=None, order=None, keep_out=None):
        """Via stacks from every port to Metal3, the nets routed on Metal3 and Metal4, and the labels.

        A port's via stack goes where its hint puts it, (cell, label): (x, y) in um, or else as
        near the net's other ports as the metal allows. keep_out names, for a net, the placed
        cells that its route must not cross.
        """
        hints = hints or {}
        keep_out = keep_out or {}
        pads = {}
        for net in sorted(terminals):
            ports = terminals[net]
            centres = [self._centre(placed.port(label)) for placed, label in ports]
            for placed, label in ports:
                port = placed.port(label)
                others = [centre for centre in centres if centre != self._centre(port)] or [self._centre(port)]
                target = (sum(point.x for point in others) // len(others), sum(point.y for point in others) // len(others))
                if (placed.name, label) in hints:
                    target = tuple(tech.dbu(value) for value in hints[placed.name, label])
                pads.setdefault(net, []).append(self.access(net, port, target, self._others(net, pads)))

        # route every net of two or more ports, the shortest first
        router = Router(self.layout, self.cell, origin=self.grid, pitch=PITCH, area=self.cell.bbox(), stack=METAL3_METAL4)
        routed = [net for net in pads if len(pads[net]) > 1]
        for net in routed:
            for pad in pads[net]:
                router.terminal(net, tech.METAL3, pad)
            for name in keep_out.get(net, ()):
                router.keep_out(net, self.placed[name].box)
        spans = {net: sum((kdb.Box(pad) for pad in pads[net]), kdb.Box()) for net in routed}
        router.route(order or sorted(routed, key=lambda net: spans[net].width() + spans[net].height()))

        # every net labelled in the top cell, with a pin shape on the ports only
        for net in PORTS + PROBED:
            if net not in pads:
                raise LayoutError(f"net {net} has no port in the block")
        for net in sorted(pads):
            centre = pads[net][0].center()
            centre = kdb.Point(tech.grid_nm(centre.x), tech.grid_nm(centre.y))
            self.cell.shapes(self.layer(tech.METAL3_TEXT)).insert(kdb.Text(net, kdb.Trans(centre.x, centre.y)))
            if net in PORTS:
                self.canvas.centred(tech.METAL3_PIN, centre.x, centre.y, 100, 100)
        return pads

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


def floorplan(block):
    """Where every primitive sits: NMOS at the bottom, PMOS above, the resistor standing at the right.

    cc_pair sits centred under load_array, so that N3 and N4 run as mirror images. The output
    stage keeps to the right: out_pair above load_array, out_mirror and the inverters under it,
    with OUT at the inverters.
    """
    um = lambda name, side: getattr(block.placed[name].box, side) / 1000
    width = block.cells["load_array"].bbox().width() / 1000
    block.place("bias_nmos")
    block.place("tail_mirror", above=["bias_nmos"])
    block.place("cc_pair", centre_x=width / 2, above=["tail_mirror"])
    block.place("out_mirror", "R90", right=width, top=um("cc_pair", "top"))
    block.place("inverters", right=um("out_mirror", "left") - GAPS["p", "p"] / 1000)
    block.place("load_array", above=["cc_pair", "out_mirror", "inverters"])
    block.place("res_array", right_of=["load_array", "out_mirror"])
    block.place("startup_pmos", above=["load_array"])
    block.place("out_pair", "M0", right=width, above=["load_array"])
    block.place("bias_mirror", above=["startup_pmos", "out_pair"])

    # N3 and N4 drop from load_array to the pair as mirror images about its centre, and rise
    # to out_pair's gate joins at its two ends
    centre = block.placed["cc_pair"].box.center().x / 1000
    middle = um("cc_pair", "bottom") + um("cc_pair", "top")
    hints = {}
    for net, side in (("N3", -1), ("N4", 1)):
        x = centre + side * NET_SPREAD
        hints["cc_pair", "D1" if net == "N3" else "D2"] = (x, middle / 2)
        hints["load_array", net] = (x, um("load_array", "bottom"))
        gate = block.placed["out_pair"].box
        hints["out_pair", net] = ((gate.left if side < 0 else gate.right) / 1000, um("out_pair", "bottom"))
    return hints


def comparator(layout, sizes, name="comparator"):
    """The whole comparator: primitives placed by the floorplan, rings bridged, nets on Metal3 and Metal4, ports labelled."""
    block = Block(layout, sizes, name)
    hints = floorplan(block)
    joined = block.bridges()
    block.connect(block.terminals(joined), hints, keep_out={net: LATCH_CELLS for net in BIAS_NETS})
    block.unlabel()
    return block.cell
