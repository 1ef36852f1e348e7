# Substrate tie distance, LU.b

import dataclasses
import heapq
import math
import sys

import klayout.db as kdb

from drylay import tech
from drylay.checks.layout import command, read_cell

# the worst distance is found to within this many database units (0.1 nm at 1 nm a unit)
TOLERANCE = 0.1


class CheckError(Exception):
    """A check that could not run."""


@dataclasses.dataclass
class Result:
    """Figures of one cell; distances and places in um."""

    cell: str
    areas: int
    ties: int
    worst: float | None
    place: tuple | None
    tie_point: tuple | None
    limit: float = tech.LU_B

    @property
    def passed(self):
        return self.worst is None or self.worst <= self.limit


def load(path, cell_name):
    """Read a GDS and return its layout and the named cell."""
    return read_cell(path, cell_name, CheckError)


def flat(layout, cell, spec):
    """Merged shapes of one layer, flattened from a cell."""
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def regions(layout, cell):
    """N+ Activ in PWell and substrate ties, in database units."""
    activ = flat(layout, cell, tech.ACTIV)
    psd = flat(layout, cell, tech.PSD)

    # PWell is NOT (NWell OR PWell:block) OR PWell:drawing
    no_pwell = (flat(layout, cell, tech.NWELL) + flat(layout, cell, tech.PWELL_BLOCK)).merged()
    no_pwell -= flat(layout, cell, tech.PWELL)

    # only Activ counts, so a GatPoly body such as rppd is never N+ Activ
    n_plus = activ - psd - flat(layout, cell, tech.NSD_BLOCK) - no_pwell
    ties = ((activ & psd) - no_pwell).overlapping(flat(layout, cell, tech.CONT))
    return n_plus.merged(), ties.merged()


def _foot(x, y, segment):
    """Point of a segment nearest to a point."""
    x1, y1, dx, dy, length2 = segment
    t = 0.0 if length2 == 0 else max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length2))
    return x1 + t * dx, y1 + t * dy


def _segment_distance(x, y, segment):
    foot_x, foot_y = _foot(x, y, segment)
    return math.hypot(x - foot_x, y - foot_y)


def _nearest(x, y, segments):
    """Point of the nearest segment nearest to a point."""
    return _foot(x, y, min(segments, key=lambda segment: _segment_distance(x, y, segment)))


class _Box:
    """A rectangle of N+ Activ with the distances of its corners to every tie edge."""

    def __init__(self, left, bottom, right, top, corners):
        self.left, self.bottom, self.right, self.top = left, bottom, right, top
        self.corners = corners
        # each corner lies in N+ Activ, so its distance is reached
        self.low = max(min(row) for row in corners.values())
        # distance to one edge is convex, so over the box it peaks at a corner
        self.high = min(max(column) for column in zip(*corners.values()))

    def best_corner(self):
        return max(self.corners, key=lambda corner: min(self.corners[corner]))


def _distances(x, y, segments, cache):
    key = (x, y)
    if key not in cache:
        cache[key] = [_segment_distance(x, y, segment) for segment in segments]
    return cache[key]


def _make_box(left, bottom, right, top, segments, cache):
    corners = {(x, y): _distances(x, y, segments, cache) for x in (left, right) for y in (bottom, top)}
    return _Box(left, bottom, right, top, corners)


def _split(box, best, segments, cache):
    """Halve a box across x or across y, whichever leaves the less to search."""
    width, height = box.right - box.left, box.top - box.bottom
    options = []
    if width > TOLERANCE / 4:
        middle = (box.left + box.right) / 2
        options.append([_make_box(box.left, box.bottom, middle, box.top, segments, cache),
                        _make_box(middle, box.bottom, box.right, box.top, segments, cache)])
    if height > TOLERANCE / 4:
        middle = (box.bottom + box.top) / 2
        options.append([_make_box(box.left, box.bottom, box.right, middle, segments, cache),
                        _make_box(box.left, middle, box.right, box.top, segments, cache)])

    # how far the halves still reach above what is already found
    def excess(halves):
        floor = max(best, *(half.low for half in halves)) + TOLERANCE
        return sum(max(0.0, half.high - floor) for half in halves)

    # on equal excess cut across the longer side
    if len(options) == 2:
        across_x, across_y = excess(options[0]), excess(options[1])
        if across_y < across_x or (across_y == across_x and height > width):
            return options[1]
    return options[0] if options else []


def worst_distance(n_plus, ties):
    """Largest distance from any point of Manhattan N+ Activ to the nearest tie, with that point and its tie point.

    The distance is reached at the point returned, and no point lies more than TOLERANCE farther away.
    """
    segments = []
    for edge in ties.edges().each():
        dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
        segments.append((edge.p1.x, edge.p1.y, dx, dy, dx * dx + dy * dy))

    # cut N+ Activ into rectangles
    rectangles = [polygon.bbox() for polygon in n_plus.decompose_trapezoids_to_region().each()]

    # branch and bound over the rectangles, largest bound first
    cache = {}
    queue = []
    best, best_point = -math.inf, None
    for order, rectangle in enumerate(rectangles):
        box = _make_box(rectangle.left, rectangle.bottom, rectangle.right, rectangle.top, segments, cache)
        heapq.heappush(queue, (-box.high, order, box))
    order = len(rectangles)
    while queue:
        bound, _, box = heapq.heappop(queue)
        if box.low > best:
            best, best_point = box.low, box.best_corner()
        if -bound <= best + TOLERANCE:
            break
        for half in _split(box, best, segments, cache):
            if half.low > best:
                best, best_point = half.low, half.best_corner()
            if half.high > best + TOLERANCE:
                order += 1
                heapq.heappush(queue, (-half.high, order, half))
        # drop shared corners now and then to bound memory
        if len(cache) > 200000:
            cache.clear()
    return best, best_point, _nearest(*best_point, segments)


def measure(path, cell_name):
    """LU.b figures of one cell in a GDS."""
    layout, cell = load(path, cell_name)
    n_plus, ties = regions(layout, cell)
    areas, tie_count = n_plus.count(), ties.count()
    if areas == 0:
        return Result(cell_name, 0, tie_count, None, None, None)
    scale = layout.dbu

    # refuse shapes that are not Manhattan
    for polygon in n_plus.each():
        if not polygon.is_rectilinear():
            box = polygon.bbox()
            raise CheckError(f"N+ Activ at ({box.left * scale:.3f}, {box.bottom * scale:.3f}) um is not Manhattan; "
                             "LU.b is measured on Manhattan shapes only")
    if tie_count == 0:
        box = n_plus.bbox()
        return Result(cell_name, areas, 0, math.inf, (box.left * scale, box.bottom * scale), None)
    distance, point, tie_point = worst_distance(n_plus, ties)
    return Result(cell_name, areas, tie_count, round(distance * scale, 4),
                  (round(point[0] * scale, 4), round(point[1] * scale, 4)),
                  (round(tie_point[0] * scale, 4), round(tie_point[1] * scale, 4)))


def report(result):
    """Lines that describe one result."""
    lines = [f"latchup: {result.cell}: N+ Activ areas in PWell {result.areas}, substrate ties {result.ties}"]
    if result.worst is None:
        lines.append(f"latchup: {result.cell}: no N+ Activ in PWell, nothing to measure")
    elif result.ties == 0:
        x, y = result.place
        lines.append(f"latchup: {result.cell}: no substrate tie for the N+ Activ from ({x:.3f}, {y:.3f}) um")
    else:
        x, y = result.place
        tie_x, tie_y = result.tie_point
        lines.append(f"latchup: {result.cell}: worst {result.worst:.3f} um at ({x:.3f}, {y:.3f}) um, "
                     f"nearest tie at ({tie_x:.3f}, {tie_y:.3f}) um, LU.b allows {result.limit:.3f} um")
    verdict = "pass" if result.passed else "FAIL"
    lines.append(f"latchup: {verdict} {result.cell}")
    return lines


def main(argv=None):
    return command("latchup", "Check that every part of N+ Activ in PWell lies within 20 um of a substrate tie (LU.b).", measure, report, CheckError, argv)


if __name__ == "__main__":
    sys.exit(main())
