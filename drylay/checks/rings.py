# Guard-ring check

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from drylay import tech
from drylay.checks.layout import read_cell

# device kind: tap kind, wanted net
KINDS = {"nmos": ("p+", "VSS"), "pmos": ("n+", "VDD")}
TEXT_LAYERS = (tech.METAL1_TEXT, tech.METAL2_TEXT)


class RingError(ValueError):
    pass


@dataclass
class Device:
    kind: str
    box: kdb.Box
    well: int = -1


@dataclass
class Ring:
    kind: str
    polygon: kdb.Polygon
    nets: list
    well: int = -1
    holes: kdb.Region = None
    devices: list = field(default_factory=list)

    @property
    def net(self):
        return ",".join(self.nets) if self.nets else "no labelled net"


@dataclass
class Report:
    devices: list
    rings: list
    failures: list
    dbu: float


def _point(box, dbu):
    return f"({(box.left + box.right) / 2 * dbu:.3f}, {(box.bottom + box.top) / 2 * dbu:.3f})"


def _corners(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def load(path, cell_name):
    """Read one cell of a GDS and flatten it."""
    layout, cell = read_cell(path, cell_name, RingError)
    cell.flatten(True)
    return layout, cell


def _region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.shapes(index)).merged()


def _labels(layout, cell):
    found = []
    for spec in TEXT_LAYERS:
        index = layout.find_layer(*spec)
        if index is not None:
            found += [shape.text_string for shape in cell.shapes(index).each() if shape.is_text()]
    return found


def _tap_nets(layout, cell):
    """Label names of the net of every tap polygon, traced through Cont, Metal1, Via1 and Metal2."""
    netlist = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def polygons(spec):
        return netlist.make_polygon_layer(layout.layer(*spec), f"{spec[0]}/{spec[1]}")

    activ, psd, nwell = polygons(tech.ACTIV), polygons(tech.PSD), polygons(tech.NWELL)
    cont, metal1, via1, metal2 = polygons(tech.CONT), polygons(tech.METAL1), polygons(tech.VIA1), polygons(tech.METAL2)
    text1 = netlist.make_text_layer(layout.layer(*tech.METAL1_TEXT), "text1")
    text2 = netlist.make_text_layer(layout.layer(*tech.METAL2_TEXT), "text2")
    taps = ((activ & psd) - nwell) + ((activ - psd) & nwell)
    netlist.register(taps, "taps")

    # conductors and their joins
    for layer in (taps, cont, metal1, via1, metal2):
        netlist.connect(layer)
    netlist.connect(taps, cont)
    netlist.connect(cont, metal1)
    netlist.connect(metal1, via1)
    netlist.connect(via1, metal2)
    netlist.connect(metal1, text1)
    netlist.connect(metal2, text2)
    netlist.extract_netlist()

    nets = []
    circuit = netlist.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net() if circuit else []:
        shapes = netlist.shapes_of_net(net, taps, True)
        if not shapes.is_empty():
            names = sorted(name for name in net.name.split(",") if name) if net.name else []
            nets.append((shapes, names))
    return nets


def _well(shape, wells):
    """Index of the NWell polygon that holds a shape, -1 outside every well."""
    for index, outline in enumerate(wells):
        if not shape.inside(kdb.Region(outline)).is_empty():
            return index
    return -1


def _rings(kind, taps, wells, nets):
    """Every tap polygon of one kind, with its holes, its well and its net."""
    found = []
    for polygon in taps.each():
        shape = kdb.Region(polygon)
        holes = kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - shape
        well = _well(shape, wells)
        names = []
        for shapes, net_names in nets:
            if not shapes.interacting(shape).is_empty():
                names = net_names
        found.append(Ring(kind, polygon, names, well, holes))
    return found


def _fault(device, own, closed, dbu):
    """What is wrong with the rings around one device; None when a closed ring of its kind is on its net."""
    tap, wanted = KINDS[device.kind]
    where = f"{device.kind} at {_point(device.box, dbu)} um"
    article = "an" if tap == "n+" else "a"
    if any(wanted in ring.nets for ring in closed):
        return None

    # name the innermost closed ring
    if closed:
        ring = min(closed, key=lambda ring: ring.polygon.bbox().area())
        if ring.nets:
            return f"{where} has its {tap} ring tied to {ring.net}, not {wanted}"
        return f"{where} has {article} {tap} ring that is not tied to any labelled net"

    # an open ring is a tap polygon with no hole whose outline still spans the device
    if any(device.box.inside(ring.polygon.bbox()) for ring in own):
        return f"{where} has {article} {tap} ring with a gap"
    return f"{where} has no closed {tap} ring tied to {wanted}"


def check(path, cell_name):
    """Rings and the MOS devices outside a proper ring in one cell."""
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    activ, psd, nwell = (_region(layout, cell, spec) for spec in (tech.ACTIV, tech.PSD, tech.NWELL))
    gates = _region(layout, cell, tech.GATPOLY) & activ
    wells = list(nwell.each())

    # gate regions split by the well
    devices = [Device("nmos", polygon.bbox()) for polygon in (gates - nwell).merged().each()]
    for polygon in (gates & nwell).merged().each():
        devices.append(Device("pmos", polygon.bbox(), _well(kdb.Region(polygon), wells)))
    if not devices:
        raise RingError(f"{path}: cell '{cell_name}' has no MOS gate (GatPoly over Activ)")
    if not _labels(layout, cell):
        raise RingError(f"{path}: cell '{cell_name}' has MOS devices but no labels on Metal1 (8/25) or Metal2 (10/25)")

    # rings of both kinds, with their nets
    nets = _tap_nets(layout, cell)
    rings = _rings("p+", ((activ & psd) - nwell).merged(), wells, nets)
    rings += _rings("n+", ((activ - psd) & nwell).merged(), wells, nets)

    # rings of its kind in its well, and those with the device in a hole
    failures = []
    for device in sorted(devices, key=lambda device: (device.kind, device.box.left, device.box.bottom)):
        own = [ring for ring in rings if ring.kind == KINDS[device.kind][0] and ring.well == device.well]
        closed = [ring for ring in own if not kdb.Region(device.box).inside(ring.holes).is_empty()]
        for ring in closed:
            ring.devices.append(device)
        fault = _fault(device, own, closed, dbu)
        if fault:
            failures.append(fault)
    return Report(devices, [ring for ring in rings if ring.devices], failures, dbu)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drylay.checks.rings",
                                     description="Check that every MOS device lies inside a closed guard ring of its kind on its supply net.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.cell)
    except RingError as error:
        print(f"rings: ERROR {error}", file=sys.stderr)
        return 2

    # summary, rings, failures
    counts = {kind: sum(device.kind == kind for device in report.devices) for kind in KINDS}
    print(f"rings: {args.cell} in {args.gds}: {counts['nmos']} nmos, {counts['pmos']} pmos")
    for ring in report.rings:
        kind = "nmos" if ring.kind == "p+" else "pmos"
        print(f"rings: {ring.kind} ring on {ring.net} at {_corners(ring.polygon.bbox(), report.dbu)} um encloses {len(ring.devices)} {kind}")
    for line in report.failures:
        print(f"rings: FAIL {line}")
    total = len(report.devices)
    if report.failures:
        print(f"rings: FAIL {args.cell}, {len(report.failures)} of {total} MOS without a proper ring")
        return 1
    print(f"rings: pass {args.cell}, {total} of {total} MOS in their rings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
