# Array placement in a built layout

from collections import defaultdict

import klayout.db as kdb

# fewest members of a new array of instances
LEAST_INSTANCES = 2
# fewest members of a new array of boxes, which moves only where it saves bytes
LEAST_BOXES = 2

# GDS record bytes: a BOUNDARY with its LAYER, DATATYPE, XY header and ENDEL, then 8 a point
BOUNDARY = 24
POINT = 8
BOX = BOUNDARY + 5 * POINT
# an AREF with its SNAME header, COLROW, XY of three points and ENDEL, then the name
AREF = 48
# a structure with its BGNSTR, STRNAME header and ENDSTR, then the name
STRUCTURE = 36


def _name_bytes(name):
    return len(name) + len(name) % 2


def polygon_bytes(polygon):
    """GDS bytes of one polygon; the writer cuts each hole into the hull with two more points."""
    points = polygon.num_points_hull() + sum(polygon.num_points_hole(n) + 2 for n in range(polygon.holes()))
    return BOUNDARY + POINT * (points + 1)


def region_bytes(region):
    return sum(polygon_bytes(polygon) for polygon in region.each())


def longest_run(values):
    """The longest arithmetic run in a sorted list of distinct integers, as (first, step, count)."""
    best = (values[0], 0, 1) if values else (0, 0, 0)
    lengths = [dict() for _ in values]
    for j, last in enumerate(values):
        for i in range(j):
            step = last - values[i]
            count = lengths[i].get(step, 1) + 1
            lengths[j][step] = count
            if count > best[2]:
                best = (last - (count - 1) * step, step, count)
    return best


def runs(points, least):
    """Split points into runs along x or along y of at least least members, longest first.

    Returns the runs as (origin, step, members), members as indexes into points, and the
    indexes left over. A point may repeat, and each copy joins one run at most.
    """
    free = defaultdict(list)
    for index, point in enumerate(points):
        free[(point.x, point.y)].append(index)
    found = []
    while True:
        # Collect rows and columns
        lines = defaultdict(set)
        for x, y in free:
            lines[("row", y)].add(x)
            lines[("column", x)].add(y)

        # Take the longest run
        best = None
        for (axis, fixed), values in sorted(lines.items()):
            first, step, count = longest_run(sorted(values))
            if count >= least and (best is None or count > best[4]):
                best = (axis, fixed, first, step, count)
        if best is None:
            break
        axis, fixed, first, step, count = best
        along = kdb.Vector(step, 0) if axis == "row" else kdb.Vector(0, step)
        origin = kdb.Vector(first, fixed) if axis == "row" else kdb.Vector(fixed, first)
        members = []
        for k in range(count):
            place = origin + along * k
            members.append(free[(place.x, place.y)].pop())
            if not free[(place.x, place.y)]:
                del free[(place.x, place.y)]
        found.append((origin, along, members))
    left = sorted(index for indexes in free.values() for index in indexes)
    return found, left


def lines_of(points, least):
    """Runs of at least least points, then pairs among the points left.

    Returns (origin, step, count, members), members as indexes into points.
    """
    found, left = runs(points, least)
    pairs, _ = runs([points[index] for index in left], 2)
    found += [(origin, step, [left[member] for member in members]) for origin, step, members in pairs]
    return [(origin, step, len(members), members) for origin, step, members in found]


def lattices(lines):
    """Join lines of one step and count whose origins lie evenly spaced across them.

    lines holds (origin, step, count, payload). Returns (origin, a, na, b, nb, payloads), one
    for each two-dimensional array and one for each line that joins no other.
    """
    groups = defaultdict(list)
    for number, line in enumerate(lines):
        origin, step, count, _ = line
        if step.y == 0:
            groups[("row", step.x, count, origin.x)].append(line)
        elif step.x == 0:
            groups[("column", step.y, count, origin.y)].append(line)
        else:
            groups[("slant", number)].append(line)
    found = []
    for key, members in groups.items():
        if key[0] == "slant" or len(members) == 1:
            found += [(origin, step, count, kdb.Vector(), 1, [payload]) for origin, step, count, payload in members]
            continue

        # Find evenly spaced lines
        across = [kdb.Point(0, line[0].y) if key[0] == "row" else kdb.Point(line[0].x, 0) for line in members]
        spaced, left = runs(across, 2)
        _, step, count, _ = members[0]
        for _, b, indexes in spaced:
            first = min(indexes, key=lambda index: (across[index].x, across[index].y))
            found.append((members[first][0], step, count, b, len(indexes), [members[index][3] for index in indexes]))
        for index in left:
            origin, step, count, payload = members[index]
            found.append((origin, step, count, kdb.Vector(), 1, [payload]))
    return found


def place_instances(layout, least=LEAST_INSTANCES):
    """Replace single instances of one cell and orientation at an even pitch by arrays, in every cell.

    Arrays of one row or column that line up with others of the same step and count become
    one two-dimensional array. Returns the number of instances and arrays replaced.
    """
    replaced = 0
    for cell in layout.each_cell():
        singles = defaultdict(list)
        lines = defaultdict(list)
        for instance in cell.each_inst():
            if instance.is_complex():
                continue
            key = (instance.cell_index, instance.trans.rot, instance.trans.is_mirror(), instance.prop_id)
            if not instance.is_regular_array():
                singles[key].append(instance)
            elif instance.na == 1 or instance.nb == 1:
                step, count = (instance.a, instance.na) if instance.nb == 1 else (instance.b, instance.nb)
                lines[key].append((instance.trans.disp, step, count, [instance]))

        # Find runs of single instances
        for key, instances in singles.items():
            points = [kdb.Point(instance.trans.disp) for instance in instances]
            for origin, step, count, members in lines_of(points, least):
                lines[key].append((origin, step, count, [instances[index] for index in members]))

        # Replace lattices of lines
        for key in sorted(lines):
            cell_index, rotation, mirror, properties = key
            for origin, a, na, b, nb, groups in lattices(lines[key]):
                members = [instance for group in groups for instance in group]
                if len(members) == 1 and members[0].is_regular_array() or na * nb < least:
                    continue
                array = kdb.CellInstArray(cell_index, kdb.Trans(rotation, mirror, origin), a, b, na, nb)
                for instance in members:
                    instance.delete()
                if properties:
                    cell.insert(array, properties)
                else:
                    cell.insert(array)
                replaced += len(members)
    return replaced


def _gds_layer(layout, index):
    info = layout.get_info(index)
    return info.layer, info.datatype


def _single_box_cells(layout):
    """Cells that hold one rectangle and nothing else, by GDS layer, width and height, with that rectangle."""
    found = {}
    for cell in layout.each_cell():
        if cell.is_proxy() or cell.child_cells():
            continue
        shapes = [(index, shape) for index in layout.layer_indexes() for shape in cell.shapes(index).each()]
        if len(shapes) != 1:
            continue
        index, shape = shapes[0]
        if shape.is_text() or shape.prop_id or not shape.polygon.is_box():
            continue
        box = shape.bbox()
        found.setdefault((_gds_layer(layout, index), box.width(), box.height()), (cell, box))
    return found


def _box_cell_name(size):
    (layer, datatype), width, height = size
    return f"box_{layer}_{datatype}_{width}x{height}"


def _box_cell(layout, index, size):
    """A new cell of one box centred on its origin, named by its GDS layer and size."""
    _, width, height = size
    cell = layout.create_cell(_box_cell_name(size))
    box = kdb.Box(-(width // 2), -(height // 2), width - width // 2, height - height // 2)
    cell.shapes(index).insert(box)
    return cell, box


def _box_lattices(boxes, least):
    """Lattices of equal boxes, largest first: (origin, a, na, b, nb, members), members as indexes into boxes."""
    by_size = defaultdict(list)
    for index, box in enumerate(boxes):
        by_size[(box.width(), box.height())].append(index)
    found = []
    for size in sorted(by_size):
        indexes = by_size[size]
        lines = [(origin, step, count, [indexes[member] for member in members])
                 for origin, step, count, members in lines_of([boxes[index].p1 for index in indexes], least)]
        for origin, a, na, b, nb, groups in lattices(lines):
            if na * nb >= least:
                found.append((origin, a, na, b, nb, [index for group in groups for index in group]))
    return sorted(found, key=lambda lattice: -len(lattice[5]))


def _texts(cell):
    """The cell's own texts on every layer."""
    layout = cell.layout()
    texts = kdb.Texts()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.insert(shape.text)
    return texts


def place_boxes(layout, cells, top, least=LEAST_BOXES):
    """Move runs of equal boxes of one layer into one shared cell per layer and size, placed as arrays.

    The boxes left on a layer are merged later, so a lattice moves only where the merged
    rest plus the array take fewer GDS bytes than the merged layer did. A box under one of
    its cell's texts stays. In the top cell every box joined to a labelled wire stays,
    since the LEF writer takes a pin from the top cell's own metal under its label.
    Returns the number of boxes moved.
    """
    shared = _single_box_cells(layout)
    moved = 0
    for cell in cells:
        texts = _texts(cell)
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            if shapes.is_empty():
                continue

            # Sort movable boxes from the rest
            held = kdb.Region()
            held.merged_semantics = False
            held.insert(texts.polygons(1))
            if cell.cell_index() == top.cell_index():
                held.insert(kdb.Region(shapes).merged().interacting(texts))
            free, others = [], kdb.Region()
            for shape in shapes.each():
                if shape.is_text() or shape.polygon is None:
                    continue
                if shape.is_box() and not shape.prop_id and kdb.Region(shape.box).interacting(held).is_empty():
                    free.append(shape)
                else:
                    others.insert(shape.polygon)
            if len(free) < least:
                continue
            boxes = [shape.box for shape in free]

            def cost(leaving):
                rest = others + kdb.Region([box for k, box in enumerate(boxes) if k not in leaving])
                return region_bytes(rest.merged())

            # Take lattices that save bytes
            taken, accepted = set(), []
            current = cost(taken)
            for origin, a, na, b, nb, members in _box_lattices(boxes, least):
                size = (_gds_layer(layout, index), boxes[members[0]].width(), boxes[members[0]].height())
                if size in shared:
                    price = AREF + _name_bytes(shared[size][0].name)
                else:
                    price = AREF + STRUCTURE + 2 * _name_bytes(_box_cell_name(size)) + BOX
                after = cost(taken | set(members))
                if after + price < current:
                    current = after
                    taken |= set(members)
                    if size not in shared:
                        shared[size] = _box_cell(layout, index, size)
                    accepted.append((origin, a, na, b, nb, size))

            # Place arrays, delete their boxes
            for origin, a, na, b, nb, size in accepted:
                child, box = shared[size]
                trans = kdb.Trans(kdb.Vector(origin.x - box.left, origin.y - box.bottom))
                cell.insert(kdb.CellInstArray(child.cell_index(), trans, a, b, na, nb))
            for k in sorted(taken):
                free[k].delete()
            moved += len(taken)
    return moved


def static_devices(layout):
    """Replace each library PCell variant by a static copy of the same name; returns the copies.

    KLayout gives a new copy its variant's name and renames the variant, so rename the copies
    only after every variant is gone.
    """
    proxies = [cell for cell in layout.each_cell() if cell.is_proxy()]
    copies = [(proxy.name, proxy, layout.cell(layout.convert_cell_to_static(proxy.cell_index()))) for proxy in proxies]

    # Point instances at the copies
    for _, proxy, copy in copies:
        for parent in list(proxy.each_parent_inst()):
            parent.child_inst().cell_index = copy.cell_index()

    # Delete variants, rename copies
    for _, proxy, _ in copies:
        layout.delete_cell(proxy.cell_index())
    for name, _, copy in copies:
        layout.rename_cell(copy.cell_index(), name)
    return [copy for _, _, copy in copies]


def flat(cell):
    """A cell's shapes flattened onto each GDS layer, and its texts by string and placement, for comparing a layout before and after.

    The texts leave out their font, which a GDS file written and read back does not keep.
    """
    layout = cell.layout()
    regions, texts = {}, []
    for index in layout.layer_indexes():
        spec = _gds_layer(layout, index)
        regions.setdefault(spec, kdb.Region()).insert(kdb.Region(cell.begin_shapes_rec(index)))
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                texts.append((spec, text.string, text.trans.to_s()))
            iterator.next()
    return regions, sorted(texts)


def differences(before, after):
    """Each GDS layer whose flat shapes differ between two results of flat(), and whether the texts differ."""
    found = []
    for spec in sorted(set(before[0]) | set(after[0])):
        changed = before[0].get(spec, kdb.Region()) ^ after[0].get(spec, kdb.Region())
        if not changed.is_empty():
            found.append(f"{spec[0]}/{spec[1]}: {changed.area()} nm2 differ")
    if before[1] != after[1]:
        found.append(f"texts: {len(before[1])} before, {len(after[1])} after, not the same")
    return found
