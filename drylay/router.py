# Metal1 and Metal2 maze router

import heapq
from dataclasses import dataclass

import klayout.db as kdb

from drylay import tech
from drylay.geometry import PAD1, PAD2, TRACK2, VIA, Canvas, via_cell

GRID = tech.dbu(tech.GRID)

# tracks of free space around the terminals when no routing area is given
MARGIN = 3

# A route that breaks a rule against its own net is searched again without the
# steps next to the error, so give up after this many searches
ATTEMPTS = 12


class RoutingError(ValueError):
    """A net that cannot be routed; nothing is drawn."""

    def __init__(self, net, message):
        super().__init__(f"net {net}: {message}")
        self.net = net


@dataclass(frozen=True)
class Spacing:
    """Space beside a line wider than width over a parallel run longer than run, nm."""
    rule: str
    space: int
    width: int = 0
    run: int = 0


@dataclass(frozen=True)
class MetalRules:
    width_rule: str
    width: int
    area_rule: str
    area: int
    spacings: tuple

    def space(self, width):
        """Space that a wire of this width keeps from any shape, over any run."""
        return max(rule.space for rule in self.spacings if width > rule.width)


def _spacings(name, space, wide, huge):
    return (Spacing(f"{name}.b", tech.dbu(space)),
            Spacing(f"{name}.e", *(tech.dbu(value) for value in wide)),
            Spacing(f"{name}.f", *(tech.dbu(value) for value in huge)))


RULES = {
    tech.METAL1: MetalRules("M1.a", tech.dbu(tech.M1_A), "M1.d", round(tech.M1_D * 1e6), _spacings(
        "M1", tech.M1_B, (tech.M1_E, tech.M1_E_WIDTH, tech.M1_E_RUN), (tech.M1_F, tech.M1_F_WIDTH, tech.M1_F_RUN))),
    tech.METAL2: MetalRules("M2.a", tech.dbu(tech.MN_A), "M2.d", round(tech.MN_D * 1e6), _spacings(
        "M2", tech.MN_B, (tech.MN_E, tech.MN_E_WIDTH, tech.MN_E_RUN), (tech.MN_F, tech.MN_F_WIDTH, tech.MN_F_RUN))),
}

# Metal3 and Metal4 keep the Metal2 values (Mn rules)
for _number, _spec in ((3, tech.METAL3), (4, tech.METAL4)):
    RULES[_spec] = MetalRules(f"M{_number}.a", tech.dbu(tech.MN_A), f"M{_number}.d", round(tech.MN_D * 1e6), _spacings(
        f"M{_number}", tech.MN_B, (tech.MN_E, tech.MN_E_WIDTH, tech.MN_E_RUN), (tech.MN_F, tech.MN_F_WIDTH, tech.MN_F_RUN)))


@dataclass(frozen=True)
class Stack:
    """Two metals and the via between them; wires on the lower metal run along x, on the upper along y.

    Vias keep the pads of Via1, whose size and endcap enclosure Via2 and Via3 share.
    """
    lower: tuple
    upper: tuple
    via: tuple
    names: tuple
    via_space: Spacing

    @property
    def metals(self):
        return (self.lower, self.upper)

    @property
    def layers(self):
        return (self.lower, self.upper, self.via)

    def name(self, spec):
        return dict(zip(self.layers, self.names))[spec]

    @property
    def pitch(self):
        """Upper tracks at wire plus space; lower tracks at via pad plus space, so that
        vias on neighbouring lower tracks keep their pads apart."""
        upper, lower = RULES[self.upper], RULES[self.lower]
        return (upper.width + upper.spacings[0].space, PAD1 + lower.spacings[0].space)


METAL1_METAL2 = Stack(tech.METAL1, tech.METAL2, tech.VIA1, ("Metal1", "Metal2", "Via1"), Spacing("V1.b", tech.dbu(tech.V1_B)))
METAL3_METAL4 = Stack(tech.METAL3, tech.METAL4, tech.VIA3, ("Metal3", "Metal4", "Via3"), Spacing("V3.b", tech.dbu(tech.VN_B)))
PITCH = METAL1_METAL2.pitch


@dataclass
class Route:
    """What one net drew: Via1 count and track length, nm."""
    net: str
    vias: int
    length: int


@dataclass
class Group:
    """Terminals joined by drawn metal, with the grid states that reach them."""
    terminal: tuple
    metal: dict
    states: set


def _wide_parts(region, rule):
    """Parts of merged metal wider than the rule's width, as the kit's deck finds them, that are longer than its run."""
    half = rule.width // 2
    parts = region.sized(-half).sized(half)
    return kdb.Region([polygon for polygon in parts.each()
                       if max(polygon.bbox().width(), polygon.bbox().height()) > rule.run])


def _box(value):
    if isinstance(value, kdb.Box):
        return kdb.Box(value)
    left, bottom, right, top = value
    return kdb.Box(left, bottom, right, top)


def _on_grid(*values):
    return all(value % GRID == 0 for value in values)


class Grid:
    """Track crossings inside the routing area; Metal1 runs along x, Metal2 along y."""

    def __init__(self, origin, pitch, area):
        self.origin, self.pitch = origin, pitch
        (x0, y0), (px, py) = origin, pitch
        self.columns = range(-((x0 - area.left) // px), (area.right - x0) // px + 1)
        self.rows = range(-((y0 - area.bottom) // py), (area.top - y0) // py + 1)

    def x(self, column):
        return self.origin[0] + column * self.pitch[0]

    def y(self, row):
        return self.origin[1] + row * self.pitch[1]

    def nodes_in(self, box):
        """Track crossings inside a box, as (column, row)."""
        (x0, y0), (px, py) = self.origin, self.pitch
        columns = range(max(self.columns.start, -((x0 - box.left) // px)), min(self.columns.stop, (box.right - x0) // px + 1))
        rows = range(max(self.rows.start, -((y0 - box.bottom) // py)), min(self.rows.stop, (box.top - y0) // py + 1))
        return [(column, row) for column in columns for row in rows]

    def describe(self):
        return f"tracks at x = {self.origin[0]} + k * {self.pitch[0]} and y = {self.origin[1]} + k * {self.pitch[1]} nm"


class Router:
    """Routes named nets between their terminals on a Metal1/Metal2 track grid, in nm of the cell.

    Tracks run at origin + k * pitch inside the area (by default the terminals' box and
    three tracks around it). A via costs as much as via_cost nm of wire, one step each
    way unless given.
    """

    def __init__(self, layout, cell, origin=(0, 0), pitch=None, area=None, via_cost=None, stack=METAL1_METAL2):
        self.stack = stack
        pitch = pitch or stack.pitch
        if not _on_grid(*origin, *pitch) or min(pitch) <= 0:
            raise ValueError(f"router: origin {origin} and pitch {pitch} must be on the {GRID} nm grid, pitch above 0")
        self.layout, self.cell = layout, cell
        self.origin, self.pitch = tuple(origin), tuple(pitch)
        self.area = _box(area) if area is not None else None
        self.via_cost = via_cost if via_cost is not None else sum(pitch)
        self.terminals = {}
        self.widths = {}
        self.keep_outs = {}

        # read every metal and via shape below the cell
        self.metal = {}
        for spec in self.stack.layers:
            index = layout.find_layer(*spec)
            self.metal[spec] = kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()

    def terminal(self, net, layer, box):
        """Add a terminal shape of a net on Metal1 or Metal2."""
        box = _box(box)
        if layer not in self.stack.metals:
            raise RoutingError(net, f"terminal {box} is on layer {layer}; terminals are on Metal1 or Metal2")
        if box.empty() or box.width() == 0 or box.height() == 0:
            raise RoutingError(net, f"terminal {box} on {self.stack.name(layer)} is empty")
        if not _on_grid(box.left, box.bottom, box.right, box.top):
            raise RoutingError(net, f"terminal {box} on {self.stack.name(layer)} is off the {GRID} nm grid")
        self.terminals.setdefault(net, []).append((layer, box))

    def keep_out(self, net, box):
        """Keep every wire and via of a net out of a box, for example off a cell whose nets it must not couple to."""
        box = _box(box)
        if box.empty():
            raise RoutingError(net, f"keep-out box {box} is empty")
        self.keep_outs.setdefault(net, []).append(box)

    def set_width(self, net, layer, width):
        """Draw a net's wires on one metal at this width instead of the minimum."""
        if layer not in self.stack.metals:
            raise RoutingError(net, f"wire width given for layer {layer}; wires are on Metal1 or Metal2")
        if width < RULES[layer].width or width % (2 * GRID):
            raise RoutingError(net, f"{self.stack.name(layer)} width {width} nm is below {RULES[layer].width} nm "
                                    f"or not a multiple of {2 * GRID} nm")
        self.widths.setdefault(net, {})[layer] = width

    def width(self, net, layer):
        return self.widths.get(net, {}).get(layer, RULES[layer].width)

    def route(self, nets):
        """Route the nets in order and draw them; on a RoutingError nothing at all is drawn."""
        nets = list(nets)
        for net in nets:
            if net not in self.terminals:
                known = ", ".join(sorted(self.terminals)) or "none"
                raise RoutingError(net, f"unknown net; nets with terminals: {known}")
        grid = Grid(self.origin, self.pitch, self.area or self._default_area(nets))

        # route each net against the nets routed before it
        drawn = {spec: kdb.Region() for spec in self.stack.layers}
        results = []
        for net in nets:
            canvas, route = self._route_net(net, grid, drawn)
            for spec in self.stack.layers:
                drawn[spec] += self._shapes(canvas, spec)
            results.append((canvas, route))

        # draw once every net has its route, each via as a placed via cell
        via = via_cell(self.layout, self.stack.via, self.stack.lower, self.stack.upper, True)
        for canvas, _ in results:
            for spec in self.stack.layers:
                target = self.cell.shapes(self.layout.layer(*spec))
                for shape in canvas.cell.shapes(canvas.layer(spec)).each():
                    target.insert(shape.polygon if not shape.is_box() else shape.box)
            for instance in canvas.cell.each_inst():
                self.cell.insert(kdb.CellInstArray(via.cell_index(), instance.trans))
        for spec in self.stack.layers:
            self.metal[spec] += drawn[spec]
        return [route for _, route in results]

    def _default_area(self, nets):
        area = kdb.Box()
        for net in nets:
            for _, box in self.terminals[net]:
                area += box
        return area.enlarged(MARGIN * self.pitch[0], MARGIN * self.pitch[1])

    @staticmethod
    def _shapes(canvas, spec):
        return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(spec)))

    def _route_net(self, net, grid, drawn):
        """Search, draw and check one net until its route keeps every rule."""

        # split all metal into this net's and everything else
        metal = {}
        for spec in self.stack.layers:
            region = self.metal[spec] + drawn[spec]
            for terminals in self.terminals.values():
                for layer, box in terminals:
                    if layer == spec:
                        region.insert(box)
            metal[spec] = region.merged()
        groups = self._groups(net, metal, grid)
        own = {spec: sum((group.metal[spec] for group in groups), kdb.Region()) for spec in self.stack.layers}
        others = {spec: metal[spec].not_interacting(own[spec]) for spec in self.stack.layers}

        # block every step into the spacing of other shapes, and into the net's keep-out boxes
        zones = self._forbidden(net, others)
        for box in self.keep_outs.get(net, []):
            for spec in self.stack.layers:
                zones[spec] += kdb.Region(box)
        blocked = self._blocked(net, grid, zones)
        for group in groups:
            if not any(move[1] not in blocked for state in group.states for move in self._moves(grid, state)):
                layer, box = group.terminal
                raise RoutingError(net, f"terminal {box} on {self.stack.name(layer)} is blocked: "
                                        "no track leaves it clear of the spacing of other shapes")

        avoid, broken = set(), set()
        for _ in range(ATTEMPTS):
            elements = self._search(net, grid, groups, blocked | avoid, broken)
            canvas = self._draw(net, grid, elements)
            self._patch(net, canvas, own)
            errors = self._violations(metal, canvas)
            if not errors:
                vias = sum(1 for element in elements if element[0] == "v")
                length = sum(grid.pitch[0] if kind == "x" else grid.pitch[1] for kind, _, _ in elements if kind != "v")
                return canvas, Route(net, vias, length)

            # search again without the steps next to each error
            hit = set()
            for spec, rule, markers in errors:
                broken.add(rule)
                near = markers.sized(RULES[spec].space(self.width(net, spec)) if spec in RULES else self.stack.via_space.space)
                for element in elements:
                    shapes = kdb.Region()
                    for box in self._element_boxes(net, grid, element).get(spec, []):
                        shapes.insert(box)
                    if near.interacting(shapes).count():
                        hit.add(element)
            if not hit - avoid:
                spec, rule, markers = errors[0]
                raise RoutingError(net, f"the route breaks {rule} at {markers.bbox()} next to drawn metal")
            avoid |= hit
        raise RoutingError(net, f"no route keeps every rule after {ATTEMPTS} attempts")

    def _groups(self, net, metal, grid):
        """Terminals of a net joined into groups by the metal and vias already drawn."""
        groups = []
        for layer, box in self.terminals[net]:
            if any(group.metal[layer].interacting(kdb.Region(box)).count() for group in groups):
                continue
            found = self._connected(metal, layer, box)
            states = {(column, row, level) for level, spec in enumerate(self.stack.metals)
                      for polygon in found[spec].each()
                      for column, row in grid.nodes_in(polygon.bbox())
                      if polygon.inside(kdb.Point(grid.x(column), grid.y(row)))}
            if not states:
                raise RoutingError(net, f"terminal {box} on {self.stack.name(layer)} holds no track crossing ({grid.describe()})")
            groups.append(Group((layer, box), found, states))

        # refuse drawn metal that already reaches another net's terminal
        for other, terminals in self.terminals.items():
            if other == net:
                continue
            for layer, box in terminals:
                if any(group.metal[layer].interacting(kdb.Region(box)).count() for group in groups):
                    raise RoutingError(net, f"drawn metal already joins it to net {other} at {box}")
        return groups

    def _connected(self, metal, layer, box):
        """Metal and vias joined to a box through touching shapes and Via1."""
        found = {spec: kdb.Region() for spec in self.stack.layers}
        found[layer] = metal[layer].interacting(kdb.Region(box))
        while True:
            vias = (metal[self.stack.via].interacting(found[self.stack.lower]) + metal[self.stack.via].interacting(found[self.stack.upper])).merged()
            grown = {spec: metal[spec].interacting(found[spec] + vias) for spec in self.stack.metals}
            grown[self.stack.via] = vias
            if all(grown[spec].count() == found[spec].count() for spec in self.stack.layers):
                return grown
            found = grown

    def _forbidden(self, net, others):
        """Where new metal of this net may not reach: other shapes grown by the space each one needs."""
        zones = {}
        for spec in self.stack.metals:
            rules = RULES[spec]
            zone = others[spec].sized(rules.space(self.width(net, spec)))
            for rule in rules.spacings[1:]:
                zone += _wide_parts(others[spec], rule).sized(rule.space)
            zones[spec] = zone.merged()
        zones[self.stack.via] = others[self.stack.via].sized(self.stack.via_space.space).merged()
        return zones

    def _element_boxes(self, net, grid, element):
        """Shapes that one grid step draws, by layer."""
        kind, column, row = element
        x, y = grid.x(column), grid.y(row)
        if kind == "x":
            half = self.width(net, self.stack.lower) // 2
            return {self.stack.lower: [kdb.Box(x - half, y - half, grid.x(column + 1) + half, y + half)]}
        if kind == "y":
            half = self.width(net, self.stack.upper) // 2
            return {self.stack.upper: [kdb.Box(x - half, y - half, x + half, grid.y(row + 1) + half)]}
        return {self.stack.via: [kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)],
                self.stack.lower: [kdb.Box(x - PAD1 // 2, y - PAD1 // 2, x + PAD1 // 2, y + PAD1 // 2)],
                self.stack.upper: [kdb.Box(x - TRACK2 // 2, y - PAD2 // 2, x + TRACK2 // 2, y + PAD2 // 2)]}

    def _blocked(self, net, grid, zones):
        """Grid steps whose shapes would reach into a forbidden zone, tested all at once."""
        probes = {spec: kdb.Region() for spec in self.stack.layers}
        owners = {spec: {} for spec in self.stack.layers}
        for column in grid.columns:
            for row in grid.rows:
                elements = [("v", column, row)]
                if column + 1 in grid.columns:
                    elements.append(("x", column, row))
                if row + 1 in grid.rows:
                    elements.append(("y", column, row))
                for element in elements:
                    for spec, boxes in self._element_boxes(net, grid, element).items():
                        for box in boxes:
                            probes[spec].insert(box)
                            owners[spec].setdefault((box.left, box.bottom, box.right, box.top), []).append(element)
        blocked = set()
        for spec in self.stack.layers:
            probes[spec].merged_semantics = False
            for polygon in probes[spec].overlapping(zones[spec]).each():
                box = polygon.bbox()
                blocked.update(owners[spec][(box.left, box.bottom, box.right, box.top)])
        return blocked

    def _moves(self, grid, state):
        """Next states from a state, along the layer's own direction or through Via1, with the step's sign."""
        column, row, level = state
        if level == 0:
            for step, element in ((1, ("x", column, row)), (-1, ("x", column - 1, row))):
                if column + step in grid.columns:
                    yield (column + step, row, 0), element, grid.pitch[0], step
        else:
            for step, element in ((1, ("y", column, row)), (-1, ("y", column, row - 1))):
                if row + step in grid.rows:
                    yield (column, row + step, 1), element, grid.pitch[1], step
        yield (column, row, 1 - level), ("v", column, row), self.via_cost, 0

    def _search(self, net, grid, groups, blocked, broken):
        """Grow a tree from the first group to every other, one shortest path at a time."""
        tree = set(groups[0].states)
        pending = list(groups[1:])
        elements = set()
        while pending:
            path = self._shortest(grid, tree, pending, blocked)
            if path is None:
                layer, box = pending[0].terminal
                reason = f" without breaking {', '.join(sorted(broken))}" if broken else ""
                raise RoutingError(net, f"no path joins terminal {box} on {self.stack.name(layer)} to the rest of the net{reason}")
            states, steps, reached = path
            tree |= states | reached.states
            elements |= steps
            pending.remove(reached)
        return elements

    def _shortest(self, grid, sources, groups, blocked):
        """A* from any source state to any state of the groups, Manhattan distance to their box as the estimate.

        A search state also holds its offset along the track from the last via, saturating at
        the steps that V1.b needs, so that no two vias of one track come closer; None until
        the path first changes layer.
        """
        targets = {state: group for group in groups for state in group.states}
        left = min(grid.x(state[0]) for state in targets)
        right = max(grid.x(state[0]) for state in targets)
        bottom = min(grid.y(state[1]) for state in targets)
        top = max(grid.y(state[1]) for state in targets)
        spread = tuple(-(-(VIA + self.stack.via_space.space) // pitch) for pitch in grid.pitch)

        def estimate(state):
            x, y = grid.x(state[0]), grid.y(state[1])
            return max(0, left - x, x - right) + max(0, bottom - y, y - top)

        starts = [state + (None,) for state in sources]
        cost = {state: 0 for state in starts}
        parent = {}
        frontier = [(estimate(state), 0, index, state) for index, state in enumerate(starts)]
        heapq.heapify(frontier)
        order = len(frontier)
        while frontier:
            _, spent, _, state = heapq.heappop(frontier)
            if spent > cost[state]:
                continue
            column, row, level, offset = state
            if (column, row, level) in targets:
                reached = targets[column, row, level]
                states, steps = {state[:3]}, set()
                while state in parent:
                    state, element = parent[state]
                    states.add(state[:3])
                    steps.add(element)
                return states, steps, reached
            for following, element, step, sign in self._moves(grid, state[:3]):
                if element in blocked:
                    continue
                if sign == 0:
                    if offset is not None and abs(offset) < spread[level]:
                        continue
                    following += (0,)
                else:
                    following += (None if offset is None else max(-spread[level], min(spread[level], offset + sign)),)
                if spent + step < cost.get(following, float("inf")):
                    cost[following] = spent + step
                    parent[following] = (state, element)
                    order += 1
                    heapq.heappush(frontier, (spent + step + estimate(following), spent + step, order, following))
        return None

    def _draw(self, net, grid, elements):
        """Wires as runs along each track and Via1 with its pads, on a scratch canvas."""
        canvas = Canvas(kdb.Layout(), net)
        for kind, spec in (("x", self.stack.lower), ("y", self.stack.upper)):
            half = self.width(net, spec) // 2
            for start, stop, fixed in self._runs(kind, elements):
                if kind == "x":
                    canvas.box(spec, grid.x(start) - half, grid.y(fixed) - half, grid.x(stop) + half, grid.y(fixed) + half)
                else:
                    canvas.box(spec, grid.x(fixed) - half, grid.y(start) - half, grid.x(fixed) + half, grid.y(stop) + half)
        via = via_cell(canvas.layout, self.stack.via, self.stack.lower, self.stack.upper, True)
        for kind, column, row in sorted(elements):
            if kind == "v":
                canvas.place(via, grid.x(column), grid.y(row))
        return canvas

    @staticmethod
    def _runs(kind, elements):
        """Consecutive steps along one track joined, as (first node, last node, track)."""
        steps = sorted((row, column) if kind == "x" else (column, row) for step, column, row in elements if step == kind)
        runs = []
        for track, position in steps:
            if runs and runs[-1][2] == track and runs[-1][1] == position:
                runs[-1][1] = position + 1
            else:
                runs.append([position, position + 1, track])
        return runs

    def _patch(self, net, canvas, own):
        """Close gaps narrower than the space within the net, and lengthen pieces below the minimum area."""
        for spec in self.stack.metals:
            rules = RULES[spec]
            new = self._shapes(canvas, spec)
            mine = (own[spec] + new).merged()
            half = (rules.space(self.width(net, spec)) - 1) // 2
            fill = (mine.sized(half).sized(-half) - mine).interacting(new)
            canvas.cell.shapes(canvas.layer(spec)).insert(fill)

            # lengthen a piece that touches no drawn metal along its track
            new = self._shapes(canvas, spec).merged()
            for polygon in new.not_interacting(own[spec]).each():
                short = rules.area - int(polygon.area())
                if short <= 0:
                    continue
                box = polygon.bbox()
                across = box.height() if spec == self.stack.lower else box.width()
                extra = -(-short // (2 * across * GRID)) * GRID
                if spec == self.stack.lower:
                    canvas.box(spec, box.left - extra, box.bottom, box.right + extra, box.top)
                else:
                    canvas.box(spec, box.left, box.bottom - extra, box.right, box.top + extra)

    def _violations(self, metal, canvas):
        """Rule errors that touch the new shapes, checked on everything drawn, as (layer, rule, markers)."""
        errors = []
        for spec in self.stack.metals:
            rules = RULES[spec]
            new = self._shapes(canvas, spec)
            merged = (metal[spec] + new).merged()

            # width, space, wide space as the kit's deck runs it, and area
            checks = [(rules.width_rule, merged.width_check(rules.width).polygons()),
                      (rules.spacings[0].rule, merged.space_check(rules.spacings[0].space).polygons())]
            for rule in rules.spacings[1:]:
                wide = merged.sized(-(rule.width // 2)).sized(rule.width // 2)
                pairs = merged.separation_check(wide, rule.space, False, kdb.Region.Euclidian, None, rule.run + 1, None)
                checks.append((rule.rule, pairs.polygons()))
            small = [polygon for polygon in merged.interacting(new).each() if polygon.area() < rules.area]
            checks.append((rules.area_rule, kdb.Region(small)))
            for rule, markers in checks:
                markers = markers.interacting(new)
                if markers.count():
                    errors.append((spec, rule, markers))

        # Via1 space
        new = self._shapes(canvas, self.stack.via)
        markers = (metal[self.stack.via] + new).merged().space_check(self.stack.via_space.space).polygons().interacting(new)
        if markers.count():
            errors.append((self.stack.via, self.stack.via_space.rule, markers))
        return errors
