# LEF abstract of a block

import argparse
import os
import sys
from dataclasses import dataclass

import klayout.db as kdb

from drylay import netlist, tech
from drylay.checks.layout import read_cell

# Metal layers by the names of the kit's technology LEF, from the bottom up
METALS = (("Metal1", tech.METAL1), ("Metal2", tech.METAL2), ("Metal3", tech.METAL3), ("Metal4", tech.METAL4),
          ("Metal5", tech.METAL5), ("TopMetal1", tech.TOPMETAL1), ("TopMetal2", tech.TOPMETAL2))

# Text layers of the port labels, each with the metal that it names
LABELS = {tech.PIN_LAYERS[metal][1]: (name, metal) for name, metal in METALS if metal in tech.PIN_LAYERS}

# Direction and use of each port by its name
PORT_KINDS = {
    "INP": ("INPUT", "SIGNAL"),
    "INN": ("INPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "VDD": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
}

# The technology LEF counts 1000 database units to the um
DATABASE_UNIT = 0.001


class LefError(Exception):
    pass


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    boxes: list


@dataclass
class Macro:
    name: str
    width: int
    height: int
    foreign: tuple
    pins: list
    obstructions: list


def port_kinds(cell):
    """The ports of a cell in its subcircuit's order, each with its direction and use."""
    if cell not in netlist.CELLS:
        raise LefError(f"no netlist of cell '{cell}', so its ports are unknown")
    ports = netlist.CELLS[cell][0]
    unknown = [port for port in ports if port not in PORT_KINDS]
    if unknown:
        raise LefError(f"no direction for port {', '.join(unknown)} of {cell}")
    return [(port, *PORT_KINDS[port]) for port in ports]


def rectangles(region, what):
    """The boxes of a Manhattan region, bottom row first."""
    boxes = []
    for piece in region.decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids).each():
        if not piece.is_box():
            box = piece.bbox().to_dtype(DATABASE_UNIT)
            raise LefError(f"{what}: a shape that is not a rectangle near ({box.left:.3f}, {box.bottom:.3f}) um")
        boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def labelled_metal(layout, top):
    """Each label of the top cell on a metal text layer: name to a list of (LEF layer, metal spec, point)."""
    found = {}
    for text, (name, metal) in LABELS.items():
        index = layout.find_layer(*text)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                label = shape.text
                found.setdefault(label.string, []).append((name, metal, kdb.Point(label.x, label.y)))
    return found


def pin_shape(layout, top, path, port, name, metal, point):
    """The merged metal of the top cell under one port label."""
    index = layout.find_layer(*metal)
    shapes = kdb.Region() if index is None else kdb.Region(top.shapes(index)).merged()
    under = kdb.Region([polygon for polygon in shapes.each() if polygon.inside(point)])
    if under.is_empty():
        at = point.to_dtype(layout.dbu)
        raise LefError(f"{path}: no {name} under the label {port} at ({at.x:.3f}, {at.y:.3f}) um in {top.name}")
    return under


def abstract(path, cell_name):
    """The LEF abstract of one cell of a GDS: its size, its labelled pins and the rest of its metal."""
    layout, top = read_cell(path, cell_name, LefError)
    if abs(layout.dbu - DATABASE_UNIT) > 1e-9:
        raise LefError(f"{path}: database unit {layout.dbu} um, the technology LEF's is {DATABASE_UNIT} um")
    frame = top.bbox()
    if frame.empty():
        raise LefError(f"{path}: cell {cell_name} is empty")
    shift = kdb.Trans(-frame.left, -frame.bottom)

    # Take each port's shape from the metal under its label in the top cell
    labels = labelled_metal(layout, top)
    pins, pin_metal = [], {}
    for port, direction, use in port_kinds(cell_name):
        places = labels.get(port, [])
        if not places:
            raise LefError(f"{path}: no label {port} on Metal1 to Metal4 text in {cell_name}")
        if len(places) > 1:
            raise LefError(f"{path}: {len(places)} labels {port} in {cell_name}, one is allowed")
        name, metal, point = places[0]
        shape = pin_shape(layout, top, path, port, name, metal, point)
        pin_metal[metal] = pin_metal.get(metal, kdb.Region()) + shape
        boxes = [box.transformed(shift) for box in rectangles(shape, f"{path}: pin {port}")]
        pins.append(Pin(port, direction, use, name, boxes))

    # Cover all other metal of every layer, through the whole hierarchy
    obstructions = []
    for name, metal in METALS:
        index = layout.find_layer(*metal)
        if index is None:
            continue
        rest = kdb.Region(top.begin_shapes_rec(index)).merged() - pin_metal.get(metal, kdb.Region())
        if not rest.is_empty():
            boxes = [box.transformed(shift) for box in rectangles(rest, f"{path}: {name}")]
            obstructions.append((name, boxes))
    return Macro(cell_name, frame.width(), frame.height(), (-frame.left, -frame.bottom), pins, obstructions)


def microns(value):
    return f"{value * DATABASE_UNIT:.3f}"


def rect(box):
    return f"RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"


def lef_text(macro, source):
    """The LEF file of one macro, its first line naming it as generated."""
    lines = [f"# {macro.name}: generated by drylay/lef.py from {source}; run make update-views, do not edit",
             "VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {macro.name}",
             "  CLASS BLOCK ;",
             "  ORIGIN 0.000 0.000 ;",
             f"  FOREIGN {macro.name} {microns(macro.foreign[0])} {microns(macro.foreign[1])} ;",
             f"  SIZE {microns(macro.width)} BY {microns(macro.height)} ;",
             "  SYMMETRY X Y ;"]
    for pin in macro.pins:
        lines += [f"  PIN {pin.name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;",
                  "    PORT", f"      LAYER {pin.layer} ;"]
        lines += [f"        {rect(box)}" for box in pin.boxes]
        lines += ["    END", f"  END {pin.name}"]
    lines.append("  OBS")
    for name, boxes in macro.obstructions:
        lines.append(f"    LAYER {name} ;")
        lines += [f"      {rect(box)}" for box in boxes]
    lines += ["  END", f"END {macro.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drylay.lef", description="Write the LEF abstract of a block from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--out", required=True, help="the LEF file to write")
    args = parser.parse_args(argv)
    try:
        macro = abstract(args.gds, args.cell)
    except LefError as problem:
        print(f"lef: error: {problem}", file=sys.stderr)
        return 2

    # Report the size and each pin
    print(f"lef: {macro.name} SIZE {microns(macro.width)} BY {microns(macro.height)} um")
    for pin in macro.pins:
        shapes = ", ".join(f"({microns(box.left)}, {microns(box.bottom)}) to ({microns(box.right)}, {microns(box.top)})"
                           for box in pin.boxes)
        print(f"lef: pin {pin.name} {pin.direction} {pin.use} on {pin.layer}: {shapes}")
    for name, boxes in macro.obstructions:
        print(f"lef: OBS {name}: {len(boxes)} rectangles")

    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    with open(args.out, "w") as stream:
        stream.write(lef_text(macro, args.gds))
    print(f"lef: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
