# Common-centroid check

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as kdb

from drylay import tech
from drylay.checks.layout import read_cell
from drylay.checks.nets import Wiring

# nets whose gate regions, gate and both sides tied to one of them, are dummies
RAILS = ("VSS", "VDD")

# largest offset of a group member from the first member on either axis, nm
TOLERANCE_NM = 5


class CentroidError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    """One schematic device: all instances NAME or NAME_k of one subcircuit instance.

    A series chain has its units in series links from drain to source, joined by inner nets.
    """
    name: str
    drain: str
    gate: str
    source: str
    model: str
    units: tuple
    series: int = 1
    inner: frozenset = frozenset()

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
    notes: list = field(default_factory=list)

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


class Devices(dict):
    """Devices by name, and the short names that more than one instance holds."""

    def __init__(self, devices, shared):
        super().__init__(devices)
        self.shared = shared


def _key(gate, sides):
    return gate.upper(), frozenset(side.upper() for side in sides)


def _files(netlist):
    if isinstance(netlist, (str, os.PathLike)):
        return str(netlist)
    return ", ".join(str(path) for path in netlist)


# ---------------------------------------------------------------- netlist

# kit devices, lower case: MOS models are read as devices, the others are left out, and neither is expanded
KIT_MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
KIT_OTHER = ("rsil", "rppd", "rhigh", "cap_cmim", "cap_rfcmim", "ptap1", "ntap1", "dantenna", "dpantenna",
             "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa", "sg13_hv_svaricap", "schottky_nbl1")


@dataclass
class Subcircuit:
    name: str
    ports: tuple
    lines: list     # (line number, words, line)
    path: str
    number: int


@dataclass
class Unit:
    """One MOS line after expansion, its nets named as in the checked cell."""
    where: str
    instance: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str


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


def _read_file(path, found):
    """Add the subcircuits of one SPICE file to found, refusing a second different definition of a name."""
    if not os.path.isfile(path):
        raise CentroidError(f"{path}: no such netlist")
    try:
        with open(path, encoding="utf-8") as stream:
            text = stream.read()
    except (OSError, UnicodeDecodeError) as error:
        raise CentroidError(f"{path}: unreadable netlist ({error})") from None
    if "\0" in text:
        raise CentroidError(f"{path}: unreadable netlist (binary data)")
    current = None
    for number, line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise CentroidError(f"{path}:{number}: .subckt inside .subckt {current.name}")
            if len(words) < 2:
                raise CentroidError(f"{path}:{number}: .subckt without a name")
            ports = tuple(word for word in words[2:] if "=" not in word)
            current = Subcircuit(words[1], ports, [], path, number)
        elif head == ".ends":
            if current is not None:
                other = found.get(current.name)
                if other is not None and (other.ports, [line[1] for line in other.lines]) != (
                        current.ports, [line[1] for line in current.lines]):
                    raise CentroidError(f"{path}:{current.number}: '.subckt {current.name}' differs from its "
                                        f"definition in {other.path}:{other.number}")
                found.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.lines.append((number, words, line))
    if current is not None:
        raise CentroidError(f"{path}: '.subckt {current.name}' has no '.ends'")


def _device_name(instance, element):
    """NAME from XNAME_k or MNAME_k."""
    name = instance[1:] if element == "x" and len(instance) > 1 else instance
    return re.sub(r"_\d+$", "", name)


def _expand(subcircuits, cell):
    """MOS units of a cell with its own subcircuits expanded through their ports; uses of each net."""
    units = {}
    uses = {}

    def use(nets):
        for net in nets:
            uses[net] = uses.get(net, 0) + 1

    def walk(subcircuit, mapping, prefix, stack):
        def net(name):
            return mapping.get(name, f"{prefix}{name}")

        for number, words, line in subcircuit.lines:
            element = words[0][0].lower()
            where = f"{subcircuit.path}:{number}"
            positional = [word for word in words if "=" not in word]
            model = positional[-1] if len(positional) > 1 else ""
            if element not in "mx":
                use(net(word) for word in positional[1:3])
                continue
            if element == "x" and model.lower() not in KIT_MOS:
                if model.lower() in KIT_OTHER:
                    use(net(word) for word in positional[1:-1])
                    continue
                inner = subcircuits.get(model)
                if inner is None:
                    raise CentroidError(f"{where}: {positional[0]} is an instance of '{model}', "
                                        "which no netlist given defines")
                if model in stack:
                    raise CentroidError(f"{where}: {positional[0]} places '{model}' inside itself")
                if len(positional) - 2 != len(inner.ports):
                    raise CentroidError(f"{where}: {positional[0]} has {len(positional) - 2} nets for the "
                                        f"{len(inner.ports)} ports of '{model}'")
                ports = dict(zip(inner.ports, (net(word) for word in positional[1:-1])))
                use(ports.values())
                walk(inner, ports, f"{prefix}{positional[0]}.", stack + (model,))
                continue
            if len(positional) not in (5, 6):
                raise CentroidError(f"{where}: a MOS line needs name, drain, gate, source, "
                                    f"bulk and model, not '{line}'")
            instance, drain, gate, source = positional[:4]
            bulk = positional[4] if len(positional) == 6 else ""
            nets = [net(name) for name in (drain, gate, source, bulk) if name]
            use(nets)
            key = (prefix, _device_name(instance, element))
            units.setdefault(key, []).append(Unit(where, prefix + instance, *nets[:3], net(bulk) if bulk else "", model))

    top = subcircuits[cell]
    use(top.ports)
    walk(top, {port: port for port in top.ports}, "", (cell,))
    return units, uses


def _chain(units, uses):
    """Drain, source, length and inner nets of a device whose units form equal series chains; None otherwise."""
    if len({unit.gate.upper() for unit in units}) != 1:
        return None
    sides = [(unit.drain, unit.source) for unit in units]

    # an inner net joins exactly two units of the device and nothing else
    counts = {}
    for pair in sides:
        for net in pair:
            counts[net] = counts.get(net, 0) + 1
    inner = {net for net, count in counts.items() if count == 2 and uses.get(net) == 2 and net != units[0].gate}
    ends = {net for net in counts if net not in inner}
    if len(ends) != 2 or not inner:
        return None

    # walk each chain from the first unit's end
    start = units[0].drain if units[0].drain in ends else units[0].source
    stop = (ends - {start}).pop()
    left = list(range(len(units)))
    lengths = []
    while left:
        net, length = start, 0
        while net != stop:
            step = next((index for index in left if net in sides[index]), None)
            if step is None or (length and net not in inner):
                return None
            left.remove(step)
            first, second = sides[step]
            net = second if first == net else first
            length += 1
        lengths.append(length)
    if len(set(lengths)) != 1 or lengths[0] < 2:
        return None
    return start, stop, lengths[0], frozenset(inner)


def read_netlist(paths, cell):
    """Devices of '.subckt CELL', the project's own subcircuits expanded through their ports.

    A device is every MOS unit NAME or NAME_k of one subcircuit instance, named NAME when no
    other instance holds a NAME, and INSTANCE.NAME (as Xcc_pair.M1) when one does.
    """
    paths = [paths] if isinstance(paths, (str, os.PathLike)) else list(paths)
    if not paths:
        raise CentroidError("name at least one netlist")
    subcircuits = {}
    for path in paths:
        _read_file(str(path), subcircuits)
    if cell not in subcircuits:
        raise CentroidError(f"{', '.join(str(path) for path in paths)}: no '.subckt {cell}'")
    units, uses = _expand(subcircuits, cell)
    if not units:
        raise CentroidError(f"{subcircuits[cell].path}: '.subckt {cell}' has no MOS device")

    # a short name where no other instance holds the same name
    short = {}
    for prefix, name in units:
        short.setdefault(name, []).append(prefix)
    shared = {name: [prefix + name for prefix in prefixes] for name, prefixes in short.items() if len(prefixes) > 1}
    devices = {}
    for (prefix, name), lines in units.items():
        label = name if len(short[name]) == 1 else f"{prefix}{name}"
        first = lines[0]
        units_text = tuple(line.instance for line in lines)
        differing = [line for line in lines[1:]
                     if _key(line.gate, (line.drain, line.source)) != _key(first.gate, (first.drain, first.source))]
        if not differing:
            devices[label] = Device(label, first.drain, first.gate, first.source, first.model, units_text)
            continue
        chain = _chain(lines, uses)
        if chain is None:
            other = differing[0]
            raise CentroidError(f"{other.where}: {other.instance} is on other nets than {first.instance}, "
                                f"though both are units of {label}")
        drain, source, length, inner = chain
        devices[label] = Device(label, drain, first.gate, source, first.model, units_text, length, inner)
    return Devices(devices, shared)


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


@dataclass
class Extraction:
    """Gate regions of a cell, and the nets behind their names for messages."""
    gates: list
    dbu: float
    wiring: Wiring
    nets: dict      # net name or '$N': net

    def describe(self, name):
        """A net name for messages; a net without a label in the cell is '$N', with the child labels on it."""
        if not name.startswith("$"):
            return f"'{name}'"
        hints = self.wiring.hints(self.nets.get(name))
        if hints:
            return f"'{name}' (no label in the cell itself; {', '.join(hints)})"
        return f"'{name}' (no label)"


def extract_gates(gds, cell_name):
    """Every gate region of the flattened cell with the names of its gate and diffusion nets."""
    layout, cell = read_cell(gds, cell_name, CentroidError)
    wiring = Wiring(layout, cell, CentroidError, (tech.ACTIV, tech.GATPOLY), gds)
    if not wiring.own:
        raise CentroidError(f"{gds}: cell '{cell_name}' has no labels on Metal1 (8/25) or Metal2 (10/25) "
                            "or Metal3 (30/25) in the cell itself, so no net has a name")
    l2n = wiring.l2n
    activ, poly, cont = (wiring.layer(spec) for spec in (tech.ACTIV, tech.GATPOLY, tech.CONT))
    gate_area = activ & poly
    diffusion = activ - poly
    l2n.register(gate_area, "gate")
    l2n.register(diffusion, "diffusion")

    # each gate region is one device, its gate terminal on the gate region itself
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": diffusion, "G": gate_area})
    for layer in (gate_area, diffusion, poly):
        l2n.connect(layer)
    l2n.connect(gate_area, poly)
    l2n.connect(poly, cont)
    l2n.connect(diffusion, cont)
    wiring.extract()

    gates, nets = [], {}
    found = set()
    if wiring.circuit is not None:
        for device in wiring.circuit.each_device():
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
            names = []
            for terminal in (kdb.DeviceClassMOS3Transistor.TERMINAL_S, kdb.DeviceClassMOS3Transistor.TERMINAL_G,
                             kdb.DeviceClassMOS3Transistor.TERMINAL_D):
                net = device.net_for_terminal(terminal)
                names.append(wiring.key(net))
                nets[names[-1]] = net
            gates.append(Gate(moments[0], moments[1], moments[2], names[1], tuple(sorted((names[0], names[2])))))

    # a gate region that the extractor did not make a transistor (one or three diffusion sides)
    drawn = wiring.regions[tech.ACTIV] & wiring.regions[tech.GATPOLY]
    for polygon in drawn.merged().each():
        if polygon.bbox() not in found:
            centre = Centre.of([Gate(*_polygon_moments(polygon), "", ())], layout.dbu)
            raise CentroidError(f"{gds}: cell '{cell_name}': the gate region at {centre.text()} "
                                "is not a transistor with two diffusion sides")
    if not gates:
        raise CentroidError(f"{gds}: cell '{cell_name}' has no gate region (GatPoly over Activ)")
    return Extraction(gates, layout.dbu, wiring, nets)


# ---------------------------------------------------------------- check

def _fits_chain(gate, device):
    """Whether a gate region can be a link of a series chain: its gate, and each side an end or a net without a label."""
    if gate.gate.upper() != device.gate.upper():
        return False
    ends = {device.drain.upper(), device.source.upper()}
    unlabelled = [side for side in gate.sides if side.startswith("$")]
    return bool(unlabelled) and all(side.startswith("$") or side.upper() in ends for side in gate.sides)


def _walk_chains(device, gates):
    """Whether the gate regions make the device's chains, each from drain to source through unlabelled nets."""
    if len(gates) != len(device.units):
        return False
    sides = [tuple(side.upper() for side in gate.sides) for gate in gates]
    touching = {}
    for index, pair in enumerate(sides):
        for side in set(pair):
            touching.setdefault(side, []).append(index)
    if any(len(found) != 2 for side, found in touching.items() if side.startswith("$")):
        return False
    drain, source = device.drain.upper(), device.source.upper()
    left = set(range(len(sides)))
    while left:
        net, length = drain, 0
        while length == 0 or net != source:
            if length and not net.startswith("$"):
                return False
            step = next((index for index in sorted(left) if net in sides[index]), None)
            if step is None:
                return False
            left.remove(step)
            first, second = sides[step]
            net = second if first == net else first
            length += 1
        if length != device.series:
            return False
    return True


def measure(gds, cell, netlist, devices=None):
    """Assign every gate region of the cell to its schematic device; centres of the devices."""
    if devices is None:
        devices = read_netlist(netlist, cell)
    extraction = extract_gates(gds, cell)
    gates, dbu = extraction.gates, extraction.dbu
    chains = [device for device in devices.values() if device.series > 1]
    by_key = {}
    for device in devices.values():
        if device.series == 1:
            by_key.setdefault(device.key(), []).append(device.name)
    assigned = {name: [] for name in devices}
    links = {device.name: [] for device in chains}
    dummies, unmatched, problems = [], [], []

    def where(gate):
        return (f"gate region at {gate.centre(dbu).text()} (gate {extraction.describe(gate.gate)}, "
                f"diffusions {extraction.describe(gate.sides[0])} and {extraction.describe(gate.sides[1])})")

    for gate in gates:
        nets = {gate.gate, *gate.sides}
        if len(nets) == 1 and gate.gate.upper() in RAILS:
            dummies.append((gate.gate, gate.centre(dbu)))
            continue
        names = by_key.get(_key(gate.gate, gate.sides), [])
        names = names or [device.name for device in chains if _fits_chain(gate, device)]
        if len(names) == 1 and names[0] in links:
            links[names[0]].append(gate)
        elif len(names) == 1:
            assigned[names[0]].append(gate)
        elif names:
            problems.append(f"{where(gate)} matches more than one device of {_files(netlist)}: {', '.join(names)}")
        else:
            unmatched.append(gate)

    # series chains, each link on its own unlabelled net
    notes = list(extraction.wiring.notes())
    for device in chains:
        found = links[device.name]
        if not found:
            continue
        if _walk_chains(device, found):
            assigned[device.name] = found
            count = len(device.units) // device.series
            chains_text = "a series chain" if count == 1 else f"{count} series chains"
            notes.append(f"{device.name} is {chains_text} of {device.series} units from {device.drain} to "
                         f"{device.source}; its {len(found)} gate regions are assigned along the chain")
        else:
            problems.append(f"the {len(found)} gate regions with gate '{device.gate}' beside unlabelled nets do not "
                            f"make the {len(device.units)} links of {device.name}, {device.series} in series from "
                            f"{device.drain} to {device.source}")
    for gate in unmatched:
        problems.append(f"{where(gate)} matches no device of {_files(netlist)}")
    dummies.sort(key=lambda dummy: (-dummy[1].y_nm, dummy[1].x_nm))
    if problems:
        raise CentroidError(f"{gds}: cell '{cell}': " + "; ".join(problems))
    gates = {name: found for name, found in assigned.items() if found}
    centres = {name: Centre.of(found, dbu) for name, found in gates.items()}
    return Measurement(cell, devices, gates, centres, dummies, dbu, notes)


def parse_group(text, devices):
    """Members of a group 'M1,M2' or 'M3+M5,M4+M6', each one device name or several joined by '+'."""
    members = ["+".join(name.strip() for name in member.split("+")) for member in text.split(",")]
    if len(members) < 2 or not all(members):
        raise CentroidError(f"group '{text}': name two or more members separated by ','")
    seen = set()
    shared = getattr(devices, "shared", {})
    for member in members:
        for name in member.split("+"):
            if not name:
                raise CentroidError(f"group '{text}': empty device name in '{member}'")
            if name not in devices and name in shared:
                raise CentroidError(f"group '{text}': more than one instance holds a device {name}; "
                                    f"name one of {', '.join(shared[name])}")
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
    lines += [f"centroid: {note}" for note in measurement.notes]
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
    parser.add_argument("--netlist", required=True, nargs="+", action="extend", metavar="NETLIST",
                        help="the cell's schematic netlist, netlists/CELL.spice, and the netlists of the subcircuits "
                             "that it places")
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
