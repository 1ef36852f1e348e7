# Common-centroid check

import argparse
import os
import re
import sys
from dataclasses import dataclass
from fractions import Fraction

import klayout.db as kdb

from drylay import tech
from drylay.checks.layout import read_cell

# nets whose gate regions, gate and both sides tied to one of them, are dummies
RAILS = ("VSS", "VDD")

# largest offset of a group member from the first member on either axis, nm
TOLERANCE_NM = 5

# conductors in the order of the stack, and the label layer of each metal
CONDUCTORS = (tech.GATPOLY, tech.CONT, tech.METAL1, tech.METAL1_PIN, tech.VIA1, tech.METAL2, tech.METAL2_PIN)
CONNECTIONS = ((tech.CONT, tech.METAL1), (tech.METAL1, tech.METAL1_PIN), (tech.METAL1, tech.VIA1),
               (tech.VIA1, tech.METAL2), (tech.METAL2, tech.METAL2_PIN), (tech.GATPOLY, tech.CONT))
LABELS = ((tech.METAL1_TEXT, tech.METAL1), (tech.METAL2_TEXT, tech.METAL2))


class CentroidError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One schematic device: all instances NAME or NAME_k of the cell's subcircuit."""
    name: str
    drain: str
    gate: str
    source: str
    model: str
    units: tuple

    def key(self):
        return _key(self.gate, (self.drain, self.source))


@dataclass(frozen=True)
class Gate:
    """One gate region of the layout: its moments in database units and its nets."""
    area2: int      # twice the area, dbu2
    moment_x: int   # six times area times centre x, dbu3
    moment_y: int
    gate: str
    sides: tuple

    def centre(self, dbu):
        return Centre.of([self], dbu)


@dataclass(frozen=True)
class Centre:
    """Area-weighted centre of some gate regions, nm as exact fractions."""
    x_nm: Fraction
    y_nm: Fraction
    area_nm2: Fraction
    regions: int

    @classmethod
    def of(cls, gates, dbu):
        nm = Fraction(str(dbu)) * 1000
        area2 = sum(gate.area2 for gate in gates)
        return cls(Fraction(sum(gate.moment_x for gate in gates), 3 * area2) * nm,
                   Fraction(sum(gate.moment_y for gate in gates), 3 * area2) * nm,
                   Fraction(area2, 2) * nm * nm, len(gates))

    @property
    def x(self):
        return float(self.x_nm) / 1000

    @property
    def y(self):
        return float(self.y_nm) / 1000

    @property
    def area(self):
        return float(self.area_nm2) / 1e6

    def text(self):
        return f"({self.x:.4f}, {self.y:.4f}) um"


@dataclass
class Measurement:
    """The schematic devices, the gate regions and centre of each that has any, and the dummies left out."""
    cell: str
    devices: dict   # name: Device, in netlist order
    gates: dict     # name: [Gate]
    centres: dict   # name: Centre
    dummies: list   # (rail net, Centre)
    dbu: float

    def centre(self, member):
        """Centre of a group member, one device or several joined by '+'."""
        names = member.split("+")
        return Centre.of([gate for name in names for gate in self.gates[name]], self.dbu)


@dataclass
class GroupResult:
    """One group: the centre of each member and its offset from the first member."""
    text: str
    members: list
    centres: dict
    offsets: dict   # member: (dx, dy) nm from the first member
    worst: float
    worst_member: str
    passed: bool


@dataclass
class Result:
    """Every group of one check; the worst group and whether all passed."""
    measurement: Measurement
    groups: list
    worst: float
    worst_group: GroupResult
    passed: bool
    tolerance: float

    @property
    def centres(self):
        return self.measurement.centres


def _key(gate, sides):
    return gate.upper(), frozenset(side.upper() for side in sides)


# ---------------------------------------------------------------- netlist

def _logical_lines(text):
    """Lines with '+' continuations joined, each with its first line number."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        elif line and not line.startswith("*"):
            lines.append((number, line))
    return lines


def read_netlist(path, cell):
    """Devices of '.subckt CELL' in a SPICE netlist, by name with the X prefix and the _k unit suffix removed."""
    if not os.path.isfile(path):
        raise CentroidError(f"{path}: no such netlist")
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CentroidError(f"{path}: unreadable netlist ({error})") from None
    if "\0" in text:
        raise CentroidError(f"{path}: unreadable netlist (binary data)")
    inside, found, closed = False, False, False
    units = {}
    for number, line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise CentroidError(f"{path}:{number}: .subckt inside .subckt {cell}")
            inside = len(words) > 1 and words[1] == cell
            found |= inside
        elif head == ".ends":
            if inside:
                closed = True
            inside = False
        elif inside and head[0] in "xm":
            positional = [word for word in words if "=" not in word]
            model = positional[-1] if len(positional) > 1 else ""
            if head[0] == "x" and "mos" not in model.lower():
                continue
            if len(positional) not in (5, 6):
                raise CentroidError(f"{path}:{number}: a MOS line needs name, drain, gate, source, "
                                    f"bulk and model, not '{line}'")
            instance, drain, gate, source = positional[:4]
            name = instance[1:] if head[0] == "x" and len(instance) > 1 else instance
            name = re.sub(r"_\d+$", "", name)
            units.setdefault(name, []).append((number, instance, drain, gate, source, model))
    if not found:
        raise CentroidError(f"{path}: no '.subckt {cell}'")
    if not closed:
        raise CentroidError(f"{path}: '.subckt {cell}' has no '.ends'")
    if not units:
        raise CentroidError(f"{path}: '.subckt {cell}' has no MOS device")
    devices = {}
    for name, lines in units.items():
        number, instance, drain, gate, source, model = lines[0]
        for other in lines[1:]:
            if _key(other[3], other[2:5:2]) != _key(gate, (drain, source)):
                raise CentroidError(f"{path}:{other[0]}: {other[1]} is on other nets than {instance}, "
                                    f"though both are units of {name}")
        devices[name] = Device(name, drain, gate, source, model, tuple(line[1] for line in lines))
    return devices


# ---------------------------------------------------------------- layout

def _contour_moments(points):
    """Twice the signed area and six times the signed first moments of one closed contour."""
    area2 = moment_x = moment_y = 0
    for index, first in enumerate(points):
        second = points[(index + 1) % len(points)]
        cross = first.x * second.y - second.x * first.y
        area2 += cross
        moment_x += (first.x + second.x) * cross
        moment_y += (first.y + second.y) * cross
    return area2, moment_x, moment_y


def _polygon_moments(polygon):
    """Twice the area and six times the first moments of a polygon with holes."""
    total = [0, 0, 0]
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
    for index, points in enumerate(contours):
        values = _contour_moments(points)
        sign = 1 if values[0] > 0 else -1
        if index:
            sign = -sign
        for position in range(3):
            total[position] += sign * values[position]
    return tuple(total)


def _read_cell(gds, cell_name):
    layout, cell = read_cell(gds, cell_name, CentroidError)
    cell.flatten(-1, True)
    labels = 0
    for spec, _ in LABELS:
        index = layout.find_layer(*spec)
        if index is not None:
            labels += sum(1 for shape in cell.shapes(index).each() if shape.is_text())
    if not labels:
        raise CentroidError(f"{gds}: cell '{cell_name}' has no labels on Metal1 (8/25) or Metal2 (10/25), "
                            "so no net has a name")
    return layout, cell


def _net_name(net):
    return net.expanded_name() if net is not None else "$none"


def _quoted(name):
    """A net name for messages; KLayout names a net without a label '$n' and one with two labels 'A,B'."""
    return f"'{name}'" + (" (no label)" if name.startswith("$") else "")


def extract_gates(gds, cell_name):
    """Every gate region of the flattened cell with the names of its gate and diffusion nets; and the dbu."""
    layout, cell = _read_cell(gds, cell_name)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    l2n.name = cell_name
    layers = {spec: l2n.make_polygon_layer(layout.layer(*spec), f"{spec[0]}/{spec[1]}")
              for spec in (tech.ACTIV,) + CONDUCTORS}
    texts = {spec: l2n.make_text_layer(layout.layer(*spec), f"{spec[0]}/{spec[1]}") for spec, _ in LABELS}
    gate_area = layers[tech.ACTIV] & layers[tech.GATPOLY]
    diffusion = layers[tech.ACTIV] - layers[tech.GATPOLY]
    l2n.register(gate_area, "gate")
    l2n.register(diffusion, "diffusion")

    # each gate region is one device, its gate terminal on the gate region itself
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate_area})
    for layer in [gate_area, diffusion] + [layers[spec] for spec in CONDUCTORS]:
        l2n.connect(layer)
    l2n.connect(gate_area, layers[tech.GATPOLY])
    l2n.connect(diffusion, layers[tech.CONT])
    for first, second in CONNECTIONS:
        l2n.connect(layers[first], layers[second])
    for spec, metal in LABELS:
        l2n.connect(layers[metal], texts[spec])
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(cell_name)
    gates = []
    found = set()
    if circuit is not None:
        for device in circuit.each_device():
            shapes = l2n.shapes_of_terminal(device.terminal_ref("G"))
            region = kdb.Region()
            for part in shapes.values():
                region += part
            moments = [0, 0, 0]
            for polygon in region.merged().each():
                found.add(polygon.bbox())
                for position, value in enumerate(_polygon_moments(polygon)):
                    moments[position] += value
            if not moments[0]:
                raise CentroidError(f"{gds}: cell '{cell_name}': device {device.expanded_name()} "
                                    "has no gate shape")
            nets = [device.net_for_terminal(terminal) for terminal in (
                kdb.DeviceClassMOS3Transistor.TERMINAL_S, kdb.DeviceClassMOS3Transistor.TERMINAL_G,
                kdb.DeviceClassMOS3Transistor.TERMINAL_D)]
            gates.append(Gate(moments[0], moments[1], moments[2], _net_name(nets[1]),
                              tuple(sorted((_net_name(nets[0]), _net_name(nets[2]))))))

    # a gate region that the extractor did not make a transistor (one or three diffusion sides)
    drawn = (kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.ACTIV)))
             & kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.GATPOLY))))
    for polygon in drawn.merged().each():
        if polygon.bbox() not in found:
            centre = Centre.of([Gate(*_polygon_moments(polygon), "", ())], layout.dbu)
            raise CentroidError(f"{gds}: cell '{cell_name}': the gate region at {centre.text()} "
                                "is not a transistor with two diffusion sides")
    if not gates:
        raise CentroidError(f"{gds}: cell '{cell_name}' has no gate region (GatPoly over Activ)")
    return gates, layout.dbu


# ---------------------------------------------------------------- check

def measure(gds, cell, netlist, devices=None):
    """Assign every gate region of the cell to its schematic device; centres of the devices."""
    if devices is None:
        devices = read_netlist(netlist, cell)
    gates, dbu = extract_gates(gds, cell)
    by_key = {}
    for device in devices.values():
        by_key.setdefault(device.key(), []).append(device.name)
    assigned = {name: [] for name in devices}
    dummies = []
    problems = []
    for gate in gates:
        nets = {gate.gate, *gate.sides}
        if len(nets) == 1 and gate.gate.upper() in RAILS:
            dummies.append((gate.gate, gate.centre(dbu)))
            continue
        names = by_key.get(_key(gate.gate, gate.sides), [])
        if len(names) == 1:
            assigned[names[0]].append(gate)
            continue
        where = (f"gate region at {gate.centre(dbu).text()} (gate {_quoted(gate.gate)}, "
                 f"diffusions {_quoted(gate.sides[0])} and {_quoted(gate.sides[1])})")
        if names:
            problems.append(f"{where} matches more than one device of {netlist}: {', '.join(names)}")
        else:
            problems.append(f"{where} matches no device of {netlist}")
    dummies.sort(key=lambda dummy: (-dummy[1].y_nm, dummy[1].x_nm))
    if problems:
        raise CentroidError(f"{gds}: cell '{cell}': " + "; ".join(problems))
    gates = {name: found for name, found in assigned.items() if found}
    centres = {name: Centre.of(found, dbu) for name, found in gates.items()}
    return Measurement(cell, devices, gates, centres, dummies, dbu)


def parse_group(text, devices):
    """Members of a group 'M1,M2' or 'M3+M5,M4+M6', each one device name or several joined by '+'."""
    members = ["+".join(name.strip() for name in member.split("+")) for member in text.split(",")]
    if len(members) < 2 or not all(members):
        raise CentroidError(f"group '{text}': name two or more members separated by ','")
    seen = set()
    for member in members:
        for name in member.split("+"):
            if not name:
                raise CentroidError(f"group '{text}': empty device name in '{member}'")
            if name not in devices:
                raise CentroidError(f"group '{text}': no device {name} in the netlist "
                                    f"(devices: {', '.join(sorted(devices))})")
            if name in seen:
                raise CentroidError(f"group '{text}': device {name} is named twice")
            seen.add(name)
    return members


def _compare(text, members, measurement, tolerance):
    for member in members:
        missing = [name for name in member.split("+") if name not in measurement.gates]
        if missing:
            raise CentroidError(f"group '{text}': device {missing[0]} has no gate region in cell "
                                f"'{measurement.cell}'")
    centres = {member: measurement.centre(member) for member in members}
    first = centres[members[0]]
    offsets = {}
    for member in members[1:]:
        offsets[member] = (float(centres[member].x_nm - first.x_nm), float(centres[member].y_nm - first.y_nm))
    worst_member = max(offsets, key=lambda member: max(abs(value) for value in offsets[member]))
    worst = max(abs(value) for value in offsets[worst_member])
    return GroupResult(text, members, centres, offsets, worst, worst_member, worst <= tolerance + 1e-9)


def check(gds, cell, netlist, groups, tolerance=TOLERANCE_NM):
    """Centres of the devices and the verdict on each group; the worst group decides."""
    if not groups:
        raise CentroidError("name at least one group")
    devices = read_netlist(netlist, cell)
    parsed = [(text, parse_group(text, devices)) for text in groups]
    measurement = measure(gds, cell, netlist, devices)
    results = [_compare(text, members, measurement, tolerance) for text, members in parsed]
    worst = max(results, key=lambda result: result.worst)
    return Result(measurement, results, worst.worst, worst, all(result.passed for result in results), tolerance)


def report(result):
    """Lines that the command prints for a result."""
    measurement = result.measurement
    lines = [f"centroid: cell {measurement.cell}, {sum(len(found) for found in measurement.gates.values())} "
             f"gate regions assigned, {len(measurement.dummies)} dummies left out"]
    for net, centre in measurement.dummies:
        lines.append(f"centroid: dummy at {centre.text()} on {net}")
    for name, device in measurement.devices.items():
        centre = measurement.centres.get(name)
        if centre is None:
            lines.append(f"centroid: {name} has no gate region")
        else:
            lines.append(f"centroid: {name} centre {centre.text()}, gate area {centre.area:.4f} um2 "
                         f"in {centre.regions} regions")
    for group in result.groups:
        for member in group.members:
            if "+" in member:
                lines.append(f"centroid: {member} centre {group.centres[member].text()}, "
                             f"gate area {group.centres[member].area:.4f} um2")
        verdict = "pass" if group.passed else "FAIL"
        details = ", ".join(f"{member} off by ({dx:+.1f}, {dy:+.1f}) nm" for member, (dx, dy) in group.offsets.items())
        lines.append(f"centroid: group {group.text} {verdict}: {details} from {group.members[0]}")
    lines.append(f"centroid: worst offset {result.worst:.1f} nm ({result.worst_group.worst_member} in group "
                 f"{result.worst_group.text}), limit {result.tolerance:g} nm")
    lines.append(f"centroid: {'PASS' if result.passed else 'FAIL'}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m drylay.checks.centroid",
        description="Check that matched devices of a cell share the area-weighted centre of their gates.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--netlist", required=True, help="the cell's schematic netlist, netlists/CELL.spice")
    parser.add_argument("--group", action="append", required=True, metavar="M1,M2",
                        help="matched devices; '+' joins devices into one member, as in M3+M5,M4+M6")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell, args.netlist, args.group)
    except CentroidError as error:
        print(f"centroid: error: {error}", file=sys.stderr)
        return 2
    for line in report(result):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
