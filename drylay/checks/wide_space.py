# Wide-metal spacing, M1.e, M1.f, Mn.e, Mn.f and TM2.bR

import dataclasses
import sys

import klayout.db as kdb

from drylay import tech
from drylay.checks.layout import command, read_cell

# depth searched in front of a wide line, as a multiple of the required space
REACH = 2
# most runs followed from one side before the check gives up
MAX_PATHS = 100000


class CheckError(Exception):
    """A check that could not run."""


@dataclasses.dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    spec: tuple
    space: float
    width: float
    run: float
    exclude: tuple | None = None


RULES = (
    Rule("M1.e", "Metal1", tech.METAL1, tech.M1_E, tech.M1_E_WIDTH, tech.M1_E_RUN),
    Rule("M1.f", "Metal1", tech.METAL1, tech.M1_F, tech.M1_F_WIDTH, tech.M1_F_RUN),
    *(Rule(f"M{number}.{letter}", f"Metal{number}", spec, space, width, run)
      for number, spec in ((2, tech.METAL2), (3, tech.METAL3), (4, tech.METAL4), (5, tech.METAL5))
      for letter, space, width, run in (("e", tech.MN_E, tech.MN_E_WIDTH, tech.MN_E_RUN),
                                        ("f", tech.MN_F, tech.MN_F_WIDTH, tech.MN_F_RUN))),
    # TopMetal2 inside an inductor (IND) is not checked
    Rule("TM2.bR", "TopMetal2", tech.TOPMETAL2, tech.TM2_BR, tech.TM2_BR_WIDTH, tech.TM2_BR_RUN, tech.IND),
)


@dataclasses.dataclass
class Run:
    """A stretch beside a wide line, in um; a violation gives its least space, a closest window its largest."""

    rule: str
    space: float
    length: float
    box: tuple
    required: float

    @property
    def margin(self):
        return round(self.space - self.required, 4)


@dataclasses.dataclass
class Layer:
    """Figures of one metal layer."""

    name: str
    shapes: int
    wide: dict
    closest: Run | None

    @property
    def margin(self):
        return None if self.closest is None else self.closest.margin


@dataclasses.dataclass
class Result:
    cell: str
    layers: dict
    violations: list

    @property
    def passed(self):
        return not self.violations


def load(path, cell_name):
    """Read a GDS and return its layout and the named cell."""
    return read_cell(path, cell_name, CheckError)


def flat(layout, cell, spec):
    """Merged shapes of one layer, flattened from a cell."""
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def database_units(value, scale, name):
    """A length in um as a whole number of database units."""
    units = round(value / scale)
    if abs(units * scale - value) > 1e-9:
        raise CheckError(f"{name}: {value} um is not a whole number of database units of {scale} um")
    return units


def wide_part(metal, width):
    """Parts of the metal wider than the given width, in database units."""
    half = width // 2
    return metal.sized(-half).sized(half)


def _outward(edge):
    """Rotation code that turns the outward side of a Manhattan edge to +y."""
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    normal = (-dy, dx)
    if normal[0] == 0 and normal[1] > 0:
        return 0
    if normal[1] == 0 and normal[0] > 0:
        return 1
    if normal[0] == 0 and normal[1] < 0:
        return 2
    if normal[1] == 0 and normal[0] < 0:
        return 3
    raise CheckError(f"edge {edge} is not Manhattan")


def _pieces(metal, edge, reach):
    """Space in front of one upward-facing edge, as (start, end, base, space) with space under reach."""
    start, end, base = min(edge.p1.x, edge.p2.x), max(edge.p1.x, edge.p2.x), edge.p1.y
    front = metal & kdb.Region(kdb.Box(start, base, end, base + reach))
    boxes = [polygon.bbox() for polygon in front.decompose_trapezoids_to_region().each()]
    cuts = sorted({start, end, *(box.left for box in boxes), *(box.right for box in boxes)})
    pieces = []
    for left, right in zip(cuts, cuts[1:]):
        spaces = [box.bottom - base for box in boxes if box.left <= left and box.right >= right]
        if not spaces:
            continue
        space = min(spaces)
        if pieces and pieces[-1][1] == left and pieces[-1][3] == space:
            pieces[-1] = (pieces[-1][0], right, base, space)
        else:
            pieces.append((left, right, base, space))
    return pieces


def _successors(pieces):
    """For each piece, the pieces that carry the same gap on to the right."""
    by_start = {}
    for index, piece in enumerate(pieces):
        by_start.setdefault(piece[0], []).append(index)
    following = []
    for left, right, base, space in pieces:
        following.append([index for index in by_start.get(right, [])
                          if max(base, pieces[index][2]) < min(base + space, pieces[index][2] + pieces[index][3])])
    return following


def _paths(starts, following, admit):
    """Every maximal path of admitted pieces from the given starts."""
    found = []
    stack = [[start] for start in starts]
    while stack:
        path = stack.pop()
        onward = [index for index in following[path[-1]] if admit(index)]
        if not onward:
            found.append(path)
            if len(found) > MAX_PATHS:
                raise CheckError(f"more than {MAX_PATHS} runs beside one side, too many to follow")
        for index in onward:
            stack.append(path + [index])
    return found


def _box(pieces, path):
    return (pieces[path[0]][0], min(pieces[index][2] for index in path),
            pieces[path[-1]][1], max(pieces[index][2] + pieces[index][3] for index in path))


def _length(pieces, path):
    return sum(pieces[index][1] - pieces[index][0] for index in path)


def _closest_window(pieces, following, run):
    """Window longer than the run whose largest space is least: (space, path) or None."""
    best = None
    stack = [([index], pieces[index][3], pieces[index][1] - pieces[index][0]) for index in range(len(pieces))]
    while stack:
        path, space, length = stack.pop()
        if best is not None and space >= best[0]:
            continue
        if length > run:
            best = (space, path)
            continue
        for index in following[path[-1]]:
            stack.append((path + [index], max(space, pieces[index][3]), length + pieces[index][1] - pieces[index][0]))
    return best


def check_rule(metal, rule, scale, excluded=None):
    """Violations and the closest window of one rule, in database units rotated back to the layout."""
    required = database_units(rule.space, scale, rule.name)
    width = database_units(rule.width, scale, rule.name)
    run = database_units(rule.run, scale, rule.name)
    if width % 2:
        raise CheckError(f"{rule.name}: width {rule.width} um is an odd number of database units")
    reach = REACH * required

    # take the wide part and those of its edges that lie on the metal outline
    checked = metal - excluded if excluded is not None else metal
    wide = wide_part(checked, width).merged()
    sides = wide.edges() & metal.edges()

    # A run follows one side of a wide line across steps in either line for as long as the space
    # stays below the rule's value, so a 5 nm jog does not cut a 1.2 um run into two short ones.
    violations, closest = [], None
    for code in range(4):
        # turn the sides that face one way to face +y
        turn = kdb.Trans(code, False, 0, 0)
        back = turn.inverted()
        turned = metal.transformed(turn)
        pieces = []
        for edge in sides.each():
            if _outward(edge) == code:
                pieces += _pieces(turned, edge.transformed(turn), reach)
        if not pieces:
            continue
        following = _successors(pieces)

        # report runs below the required space that are longer than the rule's run
        close = {index for index, piece in enumerate(pieces) if piece[3] < required}
        entered = {index for source in close for index in following[source] if index in close}
        for path in _paths(sorted(close - entered), following, lambda index: index in close):
            if _length(pieces, path) > run:
                box = kdb.Box(*_box(pieces, path)).transformed(back)
                space = min(pieces[index][3] for index in path)
                violations.append((rule.name, space, _length(pieces, path), box))

        # find the window longer than the run whose largest space is least
        window = _closest_window(pieces, following, run)
        if window is not None and (closest is None or window[0] < closest[0]):
            closest = (window[0], _length(pieces, window[1]), kdb.Box(*_box(pieces, window[1])).transformed(back))
    return wide.count(), violations, closest


def _um(box, scale):
    return tuple(round(value * scale, 4) for value in (box.left, box.bottom, box.right, box.top))


def measure(path, cell_name):
    """Wide-metal spacing figures of one cell in a GDS."""
    layout, cell = load(path, cell_name)
    scale = layout.dbu
    layers, violations, seen = {}, [], set()
    for rule in RULES:
        if rule.layer not in layers:
            metal = flat(layout, cell, rule.spec)

            # refuse shapes that are not Manhattan
            for polygon in metal.each():
                if not polygon.is_rectilinear():
                    box = polygon.bbox()
                    raise CheckError(f"{rule.layer} at ({box.left * scale:.3f}, {box.bottom * scale:.3f}) um is not Manhattan; "
                                     "wide spacing is measured on Manhattan shapes only")
            layers[rule.layer] = Layer(rule.layer, metal.count(), {}, None)
        layer = layers[rule.layer]
        excluded = flat(layout, cell, rule.exclude) if rule.exclude is not None else None
        wide, found, closest = check_rule(metal, rule, scale, excluded)
        layer.wide[rule.name] = wide

        # keep one violation for the two sides of a gap between wide lines
        for name, space, length, box in found:
            key = (name, box.left, box.bottom, box.right, box.top)
            if key not in seen:
                seen.add(key)
                violations.append(Run(name, round(space * scale, 4), round(length * scale, 4), _um(box, scale), rule.space))
        if closest is not None:
            candidate = Run(rule.name, round(closest[0] * scale, 4), round(closest[1] * scale, 4), _um(closest[2], scale), rule.space)
            if layer.closest is None or candidate.margin < layer.closest.margin:
                layer.closest = candidate
    return Result(cell_name, layers, violations)


def report(result):
    """Lines that describe one result."""
    lines = []
    for layer in result.layers.values():
        rules = [rule for rule in RULES if rule.layer == layer.name]
        prefix = f"wide_space: {result.cell}: {layer.name}"
        if layer.shapes == 0:
            lines.append(f"{prefix} has no shapes")
            continue
        if not any(layer.wide.values()):
            widths = " or ".join(f"{rule.width:g} um ({rule.name})" for rule in rules)
            lines.append(f"{prefix} has no line wider than {widths}")
            continue
        counts = ", ".join(f"{count} wide under {name}" for name, count in layer.wide.items())
        if layer.closest is None:
            lines.append(f"{prefix} ({counts}) has no parallel run within {REACH} times the required space")
            continue
        closest = layer.closest
        left, bottom, right, top = closest.box
        lines.append(f"{prefix} ({counts}) smallest margin {closest.margin:+.3f} um: {closest.rule} space {closest.space:.3f} um "
                     f"over {closest.length:.3f} um, {closest.required:.3f} um required, at ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) um")
    for violation in result.violations:
        left, bottom, right, top = violation.box
        lines.append(f"wide_space: FAIL {result.cell}: {violation.rule} space {violation.space:.3f} um over a run of "
                     f"{violation.length:.3f} um, {violation.required:.3f} um required, at ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) um")
    verdict = "pass" if result.passed else "FAIL"
    lines.append(f"wide_space: {verdict} {result.cell}, {len(result.violations)} violations")
    return lines


def main(argv=None):
    return command("wide_space", "Check the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR).", measure, report, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
