# Nets named by the top cell's labels

from dataclasses import dataclass

import klayout.db as kdb

from drylay import tech

# label layer, the metal that it names, and the metal's name
LABELS = ((tech.METAL1_TEXT, tech.METAL1, "Metal1"),
          (tech.METAL2_TEXT, tech.METAL2, "Metal2"),
          (tech.METAL3_TEXT, tech.METAL3, "Metal3"),
          (tech.METAL4_TEXT, tech.METAL4, "Metal4"))
LABEL_LAYERS = "Metal1 (8/25), Metal2 (10/25), Metal3 (30/25) or Metal4 (50/25)"

# metal stack from the contacts up, in the order of its joins
STACK = (tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3, tech.VIA3, tech.METAL4)


@dataclass(frozen=True)
class Label:
    """One text on a label layer, in the coordinates of the checked cell."""
    name: str
    metal: str
    x: int
    y: int
    cell: str

    def place(self, dbu):
        return f"({self.x * dbu:.3f}, {self.y * dbu:.3f}) um"


def labels(layout, cell, own=True):
    """Texts on the label layers of the cell itself, or with own=False those of every cell below it."""
    found = []
    for text_spec, _, metal in LABELS:
        index = layout.find_layer(*text_spec)
        if index is None:
            continue
        if own:
            found += [Label(shape.text_string, metal, shape.text.x, shape.text.y, cell.name)
                      for shape in cell.shapes(index).each() if shape.is_text()]
            continue
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text() and iterator.cell_index() != cell.cell_index():
                point = iterator.trans() * kdb.Point(shape.text.x, shape.text.y)
                found.append(Label(shape.text_string, metal, point.x, point.y, layout.cell(iterator.cell_index()).name))
            iterator.next()
    return found


def corners(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


class Wiring:
    """A cell flattened onto the layers that a check needs, its nets named only by the cell's own labels.

    Child cells keep their shapes but lose their labels, so a primitive placed in a block
    names nothing at the block's level. A check adds its own layers and joins before it
    calls extract(), which joins the metal stack.
    """

    def __init__(self, layout, cell, error, extra=(), path=""):
        self.layout, self.cell, self.error, self.path = layout, cell, error, path
        self.dbu = layout.dbu
        self.flat = kdb.Layout()
        self.flat.dbu = layout.dbu
        self.top = self.flat.create_cell(cell.name)

        # copy every needed layer flat, without texts
        self.regions = {}
        for spec in STACK + tuple(spec for spec in extra if spec not in STACK):
            index = layout.find_layer(*spec)
            region = kdb.Region(cell.begin_shapes_rec(index)) if index is not None else kdb.Region()
            self.regions[spec] = region
            self.top.shapes(self.flat.layer(*spec)).insert(region)
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.flat, self.top, []))
        self.l2n.name = cell.name
        self._layers = {}
        self.own = labels(layout, cell)
        self.names = {}
        self.floating = []
        self.circuit = None

    def layer(self, spec):
        """The flat layer of one GDS layer in the extraction."""
        if spec not in self._layers:
            self._layers[spec] = self.l2n.make_polygon_layer(self.flat.layer(*spec), f"{spec[0]}/{spec[1]}")
        return self._layers[spec]

    def extract(self):
        """Join the metal stack, extract the nets and name each by the labels on it."""
        stack = [self.layer(spec) for spec in STACK]
        for layer in stack:
            self.l2n.connect(layer)
        for lower, upper in zip(stack, stack[1:]):
            self.l2n.connect(lower, upper)
        self.l2n.extract_netlist()
        self.circuit = self.l2n.netlist().circuit_by_name(self.cell.name)

        # probe each label on its metal; one beside its metal names nothing
        problems, by_net, by_name = [], {}, {}
        metals = {metal: spec for _, spec, metal in LABELS}
        for label in self.own:
            net = self.l2n.probe_net(self.layer(metals[label.metal]), kdb.Point(label.x, label.y))
            if net is None:
                self.floating.append(label)
                continue
            by_net.setdefault(net.cluster_id, {}).setdefault(label.name, []).append(label)
            by_name.setdefault(label.name, {}).setdefault(net.cluster_id, []).append(label)

        # one name a net and one net a name
        for named in by_net.values():
            if len(named) > 1:
                places = ", ".join(f"{name} at {found[0].place(self.dbu)}" for name, found in sorted(named.items()))
                problems.append(f"one net carries the labels {' and '.join(sorted(named))} ({places})")
        for name, nets in sorted(by_name.items()):
            if len(nets) > 1:
                places = ", ".join(found[0].place(self.dbu) for found in nets.values())
                problems.append(f"label {name} names {len(nets)} separate nets (at {places})")
        if problems:
            where = f"{self.path}: " if self.path else ""
            raise self.error(f"{where}cell '{self.cell.name}': " + "; ".join(problems))
        self.names = {cluster: next(iter(named)) for cluster, named in by_net.items()}

    def notes(self):
        """Lines on the labels that lie on no metal of their layer."""
        return [f"label {label.name} at {label.place(self.dbu)} lies on no {label.metal} and names nothing"
                for label in self.floating]

    def name(self, net):
        """The top-level label of a net, None when it has none."""
        return None if net is None else self.names.get(net.cluster_id)

    def key(self, net):
        """The label of a net, or '$N' for a net without one."""
        if net is None:
            return "$none"
        return self.names.get(net.cluster_id, f"${net.cluster_id}")

    def hints(self, net):
        """Labels of child cells on a net, which name nothing at this level."""
        if net is None:
            return []
        found = []
        metals = {metal: spec for _, spec, metal in LABELS}
        for label in labels(self.layout, self.cell, own=False):
            probed = self.l2n.probe_net(self.layer(metals[label.metal]), kdb.Point(label.x, label.y))
            if probed is not None and probed.cluster_id == net.cluster_id:
                found.append(f"{label.cell} labels it {label.name}")
        return sorted(set(found))

    def nets(self):
        return list(self.circuit.each_net()) if self.circuit is not None else []
