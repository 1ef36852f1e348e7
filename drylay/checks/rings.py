# Guard-ring check

import argparse
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from drylay import tech
from drylay.checks.layout import read_cell
from drylay.checks.nets import LABEL_LAYERS, Wiring, corners

# device kind: tap kind, wanted net
KINDS = {"nmos": ("p+", "VSS"), "pmos": ("n+", "VDD")}
# nets that are never a follower's body
SUPPLIES = ("VDD", "VSS")


class RingError(ValueError):
    pass


@dataclass
class Device:
    kind: str
    box: kdb.Box
    well: int = -1
    polygon: kdb.Polygon = None
    sides: list = field(default_factory=list)
    bodies: list = field(default_factory=list)

    @property
    def body(self):
        """The body net of a follower, None for any other device."""
        return self.bodies[0] if len(self.bodies) == 1 else None

    @property
    def wanted(self):
        return self.body or KINDS[self.kind][1]


@dataclass
class Ring:
    kind: str
    polygon: kdb.Polygon
    nets: list
    well: int = -1
    holes: kdb.Region = None
    devices: list = field(default_factory=list)
    unlabelled: int = 0
    bodies: list = field(default_factory=list)

    @property
    def net(self):
        return " and ".join(self.nets) if self.nets else "no labelled net"

    @property
    def closed(self):
        return self.polygon.holes() > 0


@dataclass
class Report:
    devices: list
    rings: list
    failures: list
    dbu: float
    notes: list = field(default_factory=list)
    bodies: list = field(default_factory=list)


def _point(box, dbu):
    return f"({(box.left + box.right) / 2 * dbu:.3f}, {(box.bottom + box.top) / 2 * dbu:.3f})"


def load(path, cell_name, error=RingError, extra=()):
    """Read one cell of a GDS and copy it flat onto the tap, well and metal layers."""
    layout, cell = read_cell(path, cell_name, error)
    return Wiring(layout, cell, error, (tech.ACTIV, tech.PSD, tech.NWELL) + tuple(extra), path)


def _merged(wiring, spec):
    return wiring.regions[spec].merged()


def _reach(wiring, rings):
    """Add to each ring the nets that its contacts reach through metal and vias."""
    cont = wiring.layer(tech.CONT)
    regions = [(ring, kdb.Region(ring.polygon), ring.polygon.bbox()) for ring in rings]
    reached = {id(ring): [] for ring in rings}
    for net in wiring.nets():
        contacts = wiring.l2n.shapes_of_net(net, cont, True)
        if contacts.is_empty():
            continue
        box = contacts.bbox()
        for ring, region, ring_box in regions:
            if box.overlaps(ring_box) and not contacts.overlapping(region).is_empty():
                reached[id(ring)].append(net)
    for ring in rings:
        names = {wiring.name(net) for net in reached[id(ring)]}
        ring.nets = sorted(name for name in names if name)
        ring.unlabelled = sum(wiring.name(net) is None for net in reached[id(ring)])


def _well(shape, wells):
    """Index of the NWell polygon that holds a shape, -1 outside every well."""
    for index, outline in enumerate(wells):
        if not shape.inside(kdb.Region(outline)).is_empty():
            return index
    return -1


def find_rings(wiring):
    """Every tap polygon of both kinds, with its holes, its well and the labelled nets that its metal reaches."""
    activ, psd, nwell = (_merged(wiring, spec) for spec in (tech.ACTIV, tech.PSD, tech.NWELL))
    wells = list(nwell.each())
    found = []
    for kind, taps in (("p+", ((activ & psd) - nwell).merged()), ("n+", ((activ - psd) & nwell).merged())):
        for polygon in taps.each():
            shape = kdb.Region(polygon)
            holes = kdb.Region(kdb.Polygon(list(polygon.each_point_hull()))) - shape
            found.append(Ring(kind, polygon, [], _well(shape, wells), holes))
    _reach(wiring, found)
    return found


def body_nets(bodies, error):
    """The --body nets once each, in the order given; a supply is refused."""
    bodies = list(dict.fromkeys(bodies))
    for net in bodies:
        if net in SUPPLIES:
            raise error(f"--body {net} names a supply, but a follower's body is the net on its source")
    return bodies


def find_devices(wiring):
    """MOS gates (GatPoly over Activ), split by the well."""
    activ, nwell = _merged(wiring, tech.ACTIV), _merged(wiring, tech.NWELL)
    gates = _merged(wiring, tech.GATPOLY) & activ
    wells = list(nwell.each())
    devices = [Device("nmos", polygon.bbox()) for polygon in (gates - nwell).merged().each()]
    for polygon in (gates & nwell).merged().each():
        devices.append(Device("pmos", polygon.bbox(), _well(kdb.Region(polygon), wells), polygon))
    return devices


def join_diffusion(wiring):
    """Join the p+ diffusion of the PMOS devices to its contacts; call before wiring.extract()."""
    diffusion = (wiring.layer(tech.ACTIV) & wiring.layer(tech.PSD) & wiring.layer(tech.NWELL)) - wiring.layer(tech.GATPOLY)
    wiring.l2n.register(diffusion, "pdiff")
    wiring.l2n.connect(diffusion)
    wiring.l2n.connect(diffusion, wiring.layer(tech.CONT))
    return diffusion


def _sides(wiring, devices, diffusion):
    """Add to each PMOS the nets of the diffusion pieces that abut its gate."""
    by_box = {device.box: device for device in devices if device.kind == "pmos"}
    gates = kdb.Region()
    for device in by_box.values():
        gates.insert(device.polygon)
    for net in wiring.nets():
        shapes = wiring.l2n.shapes_of_net(net, diffusion, True)
        if shapes.is_empty():
            continue
        for polygon in gates.interacting(shapes).each():
            by_box[polygon.bbox()].sides.append(wiring.key(net))
    for device in by_box.values():
        device.sides = sorted(set(device.sides))


def follow(wiring, devices, diffusion, bodies, error):
    """Mark each PMOS with a body net on one side and no VDD on the other as a follower of that net.

    A body net that labels nothing or that no PMOS follows is refused, so that a misspelt
    name cannot pass.
    """
    _sides(wiring, devices, diffusion)
    pmos = [device for device in devices if device.kind == "pmos"]
    for device in pmos:
        if "VDD" not in device.sides:
            device.bodies = sorted(net for net in bodies if net in device.sides)

    # each body net labelled and followed
    named = set(wiring.names.values())
    where = f"{wiring.path}: cell '{wiring.cell.name}'"
    for net in bodies:
        if net not in named:
            notes = "; ".join(wiring.notes())
            raise error(f"{where} has no {net} label on metal in the cell itself (labels on {LABEL_LAYERS}), "
                        f"so --body {net} names nothing" + (f"; {notes}" if notes else ""))
        touching = sum(net in device.sides for device in pmos)
        if not touching:
            raise error(f"{where} has no pmos with its source or drain on {net}, so --body {net} names no follower")
        if not any(net in device.bodies for device in pmos):
            raise error(f"{where} has {touching} pmos on {net}, each with VDD on its other side, so --body {net} names no follower")


def around(device, rings):
    """Rings of a device's kind in its well, and those of them with the device in a hole."""
    own = [ring for ring in rings if ring.kind == KINDS[device.kind][0] and ring.well == device.well]
    closed = [ring for ring in own if not kdb.Region(device.box).inside(ring.holes).is_empty()]
    return own, closed


def _fault(device, own, closed, dbu):
    """What is wrong with the rings around one device; None when a closed ring of its kind is on its net alone."""
    tap, wanted = KINDS[device.kind][0], device.wanted
    where = f"{device.kind} at {_point(device.box, dbu)} um"
    article = "an" if tap == "n+" else "a"
    if len(device.bodies) > 1:
        return f"{where} lies between the follower bodies {' and '.join(device.bodies)}, which no one ring can reach alone"
    if device.body:
        where += f" is a follower of {device.body} and"
    if any(ring.nets == [wanted] for ring in closed):
        return None

    # name the innermost closed ring
    if closed:
        ring = min(closed, key=lambda ring: ring.polygon.bbox().area())
        if wanted in ring.nets:
            others = " and ".join(name for name in ring.nets if name != wanted)
            return f"{where} has its {tap} ring tied to {others} as well as {wanted}"
        if ring.nets:
            return f"{where} has its {tap} ring tied to {ring.net}, not {wanted}"
        return f"{where} has {article} {tap} ring that is not tied to any labelled net"

    # an open ring is a tap polygon with no hole whose outline still spans the device
    if any(device.box.inside(ring.polygon.bbox()) for ring in own):
        return f"{where} has {article} {tap} ring with a gap"
    return f"{where} has no closed {tap} ring tied to {wanted}"


def check(path, cell_name, bodies=()):
    """Rings and the MOS devices outside a proper ring in one cell; a PMOS that follows one of the body nets wants that net."""
    bodies = body_nets(bodies, RingError)
    wiring = load(path, cell_name, extra=(tech.GATPOLY,))
    dbu = wiring.dbu
    devices = find_devices(wiring)
    if not devices:
        raise RingError(f"{path}: cell '{cell_name}' has no MOS gate (GatPoly over Activ)")
    if not wiring.own:
        raise RingError(f"{path}: cell '{cell_name}' has MOS devices but no labels on {LABEL_LAYERS} in the cell itself")

    # rings of both kinds, with the nets that their metal reaches
    diffusion = join_diffusion(wiring) if bodies else None
    wiring.extract()
    rings = find_rings(wiring)

    # followers of each body net
    if bodies:
        follow(wiring, devices, diffusion, bodies, RingError)

    # rings of its kind in its well, and those with the device in a hole
    failures = []
    for device in sorted(devices, key=lambda device: (device.kind, device.box.left, device.box.bottom)):
        own, closed = around(device, rings)
        for ring in closed:
            ring.devices.append(device)
        fault = _fault(device, own, closed, dbu)
        if fault:
            failures.append(fault)
    return Report(devices, [ring for ring in rings if ring.devices], failures, dbu, wiring.notes(), bodies)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drylay.checks.rings",
                                     description="Check that every MOS device lies inside a closed guard ring of its kind on its supply net.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--body", action="append", default=[], metavar="NET",
                        help="a net that is the body of source followers; a PMOS with NET on one side and not VDD on the other "
                             "wants an n+ ring on NET alone (repeatable)")
    args = parser.parse_args(argv)
    try:
        report = check(args.gds, args.cell, args.body)
    except RingError as error:
        print(f"rings: ERROR {error}", file=sys.stderr)
        return 2

    # summary, rings, failures
    counts = {kind: sum(device.kind == kind for device in report.devices) for kind in KINDS}
    print(f"rings: {args.cell} in {args.gds}: {counts['nmos']} nmos, {counts['pmos']} pmos")
    for net in report.bodies:
        count = sum(device.body == net for device in report.devices)
        print(f"rings: {count} pmos follow{'s' if count == 1 else ''} {net}")
    for line in report.notes:
        print(f"rings: {line}")
    for ring in report.rings:
        kind = "nmos" if ring.kind == "p+" else "pmos"
        print(f"rings: {ring.kind} ring on {ring.net} at {corners(ring.polygon.bbox(), report.dbu)} um encloses {len(ring.devices)} {kind}")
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
