# SPICE writer

import argparse
import dataclasses
import os
import re
import sys
import tempfile
import tomllib
from dataclasses import dataclass

from drylay import sizing

MOS_KINDS = ("sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_KINDS = ("rppd",)


@dataclass(frozen=True)
class Mos:
    """MOS units in parallel on their drain, gate, source and bulk nets; unit names the sizing table's
    device where it differs from the member's own name."""
    nets: tuple
    unit: str = None


@dataclass(frozen=True)
class Chain:
    """Resistor units in series from start to end, each with its bulk terminal on bulk; unit names the
    sizing table's device where it differs from the member's own name, and count overrides its units."""
    start: str
    end: str
    bulk: str
    unit: str = None
    count: int = None


@dataclass(frozen=True)
class Instance:
    """One instance of another cell, its nets in the order of that cell's ports."""
    cell: str
    nets: tuple


PAIR = (("D1", "D2", "G1", "G2", "S", "VSS"),
        (("M1", Mos(("D1", "G1", "S", "VSS"))), ("M2", Mos(("D2", "G2", "S", "VSS")))))
MIRROR = (("IREF", "TAIL", "VSS"),
          (("MTD", Mos(("IREF", "IREF", "VSS", "VSS"))), ("MT", Mos(("TAIL", "IREF", "VSS", "VSS")))))
LOADS = (("N3", "N4", "VDD"),
         (("M3", Mos(("N3", "N3", "VDD", "VDD"))), ("M4", Mos(("N4", "N4", "VDD", "VDD"))),
          ("M5", Mos(("N3", "N4", "VDD", "VDD"))), ("M6", Mos(("N4", "N3", "VDD", "VDD")))))
RESISTOR = (("R1", "R2", "VSS"), (("RB", Chain("R1", "R2", "VSS")),))

# The laboratory cuts the M5/M6 drain wires for its no-feedback sweep. An open
# drain would settle at VDD with no current, so tie it there instead of leaving
# a floating node; the gates still load N3 and N4.
LOADS_NO_FEEDBACK = (("N3", "N4", "VDD"),
                     (("M3", Mos(("N3", "N3", "VDD", "VDD"))), ("M4", Mos(("N4", "N4", "VDD", "VDD"))),
                      ("M5", Mos(("VDD", "N4", "VDD", "VDD"))), ("M6", Mos(("VDD", "N3", "VDD", "VDD")))))

# Threshold-referenced bias: MB1 holds its V_GS across RB in series with the triode MB6,
# whose resistance rises with temperature; MB5 feeds the tail mirror.
# Start-up: MS1 pulls START high while A is low, MS2 pulls it low once A rises,
# and MS3 pulls C down while START is high.
# Output stage: M7/M8 copy the load currents, M9/M10 fold them onto N7, two inverters drive OUT.
WIRING = {
    "MB1": Mos(("A", "B", "VSS", "VSS")),
    "MB6": Mos(("E", "A", "VSS", "VSS")),
    "MB2": Mos(("C", "A", "B", "VSS")),
    "MB3": Mos(("A", "C", "VDD", "VDD")),
    "MB4": Mos(("C", "C", "VDD", "VDD")),
    "MB5": Mos(("IREF", "C", "VDD", "VDD")),
    "MS1": Mos(("START", "A", "VDD", "VDD")),
    "MS2": Mos(("START", "A", "VSS", "VSS")),
    "MS3": Mos(("C", "START", "VSS", "VSS")),
    "M7": Mos(("N7", "N3", "VDD", "VDD")),
    "M8": Mos(("N8", "N4", "VDD", "VDD")),
    "M9": Mos(("N8", "N8", "VSS", "VSS")),
    "M10": Mos(("N7", "N8", "VSS", "VSS")),
    "M11": Mos(("N9", "N7", "VDD", "VDD")),
    "M12": Mos(("N9", "N7", "VSS", "VSS")),
    "M13": Mos(("OUT", "N9", "VDD", "VDD")),
    "M14": Mos(("OUT", "N9", "VSS", "VSS")),
}


def _wired(*names):
    return tuple((name, WIRING[name]) for name in names)


BIAS = (_wired("MB1") + (("res_array", Instance("res_array", ("B", "E", "VSS"))),)
        + _wired("MB6", "MB2", "MB3", "MB4", "MB5", "MS1", "MS2", "MS3"))
OUTPUT = _wired("M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14")

# primitives of the bias and the output stage
OUT_PAIR = (("N7", "N8", "N3", "N4", "VDD"), _wired("M7", "M8"))
OUT_MIRROR = (("N8", "N7", "VSS"), _wired("M9", "M10"))
BIAS_MIRROR = (("C", "A", "IREF", "VDD"), _wired("MB4", "MB3", "MB5"))
BIAS_NMOS = (("A", "B", "C", "E", "START", "VSS"), _wired("MB1", "MB2", "MB6", "MS2", "MS3"))
STARTUP_PMOS = (("START", "A", "VDD"), _wired("MS1"))
INVERTERS = (("N7", "N9", "OUT", "VDD", "VSS"), _wired("M11", "M12", "M13", "M14"))

CORE = (("cc_pair", Instance("cc_pair", ("N3", "N4", "INP", "INN", "TAIL", "VSS"))),
        ("tail_mirror", Instance("tail_mirror", ("IREF", "TAIL", "VSS"))))
COMPARATOR = (("INP", "INN", "OUT", "VDD", "VSS"),
              CORE + (("load_array", Instance("load_array", ("N3", "N4", "VDD"))),) + BIAS + OUTPUT)

# The M5/M6 drains cut from N3 and N4, tied to VDD as in load_array_no_feedback
COMPARATOR_NO_FEEDBACK = (
    ("INP", "INN", "OUT", "VDD", "VSS"),
    CORE + (("load_array_no_feedback", Instance("load_array_no_feedback", ("N3", "N4", "VDD"))),)
    + BIAS + OUTPUT)

# Second ring. The R-2R ladder: a 2R shunt of two strips from each tap to REF, one strip from tap
# to tap, and a second 2R at T3 that ends the ladder, so that each tap carries half of the one before.
LADDER = (("T0", "T1", "T2", "T3", "REF", "VSS"),
          (("RA0", Chain("T0", "REF", "VSS", "RL", 2)), ("RS1", Chain("T0", "T1", "VSS", "RL", 1)),
           ("RA1", Chain("T1", "REF", "VSS", "RL", 2)), ("RS2", Chain("T1", "T2", "VSS", "RL", 1)),
           ("RA2", Chain("T2", "REF", "VSS", "RL", 2)), ("RS3", Chain("T2", "T3", "VSS", "RL", 1)),
           ("RA3", Chain("T3", "REF", "VSS", "RL", 2)), ("RE3", Chain("T3", "REF", "VSS", "RL", 2))))


def _inverter(name, output, source):
    return ((f"{name}N", Mos((output, source, "VSS", "VSS"), "MIN")), (f"{name}P", Mos((output, source, "VDD", "VDD"), "MIP")))


def _select(index, first, second):
    """The select of tap index, NOR of the two code lines, its complement, and the tap's transmission gate."""
    select, complement, tap, middle = f"S{index}", f"S{index}B", f"T{index}", f"S{index}M"
    nor = ((f"MN{index}A", Mos((select, first, "VSS", "VSS"), "MNN")), (f"MN{index}B", Mos((select, second, "VSS", "VSS"), "MNN")),
           (f"MP{index}A", Mos((middle, first, "VDD", "VDD"), "MNP")), (f"MP{index}B", Mos((select, second, middle, "VDD"), "MNP")))
    gate = ((f"MG{index}N", Mos((tap, select, "TAP", "VSS"), "MGN")), (f"MG{index}P", Mos((tap, complement, "TAP", "VDD"), "MGP")))
    return nor + _inverter(f"MC{index}", complement, select) + gate


# The gain decoder: G0B and G1B from two inverters, code k's select as the NOR of the two lines that
# are low at code k, so that exactly one gate conducts at every code
DECODER = (("G1", "G0", "T0", "T1", "T2", "T3", "TAP", "VDD", "VSS"),
           _inverter("MI0", "G0B", "G0") + _inverter("MI1", "G1B", "G1")
           + _select(0, "G1", "G0") + _select(1, "G1", "G0B") + _select(2, "G1B", "G0") + _select(3, "G1B", "G0B"))
# The VGA driver: PMOS source followers with their bodies on their sources, the main one on TAP and
# its replica on VTH, each fed from VDD by an output of one PMOS mirror whose diode carries IBIAS
FOLLOWERS = (("TAP", "VTH", "OUTP", "OUTN", "VSS"),
             (("MF", Mos(("VSS", "TAP", "OUTP", "OUTP"))), ("MR", Mos(("VSS", "VTH", "OUTN", "OUTN")))))
DRIVER_MIRROR = (("IBIAS", "OUTP", "OUTN", "VDD"),
                 (("MBD", Mos(("IBIAS", "IBIAS", "VDD", "VDD"))), ("MBF", Mos(("OUTP", "IBIAS", "VDD", "VDD"))),
                  ("MBR", Mos(("OUTN", "IBIAS", "VDD", "VDD")))))
VGA_DRIVER = (("TAP", "VTH", "OUTP", "OUTN", "IBIAS", "VDD", "VSS"),
              (("follower_pair", Instance("follower_pair", ("TAP", "VTH", "OUTP", "OUTN", "VSS"))),
               ("driver_mirror", Instance("driver_mirror", ("IBIAS", "OUTP", "OUTN", "VDD")))))
ATTENUATOR = (("IN", "REF", "G0", "G1", "TAP", "VDD", "VSS"),
              (("r2r_ladder", Instance("r2r_ladder", ("IN", "T1", "T2", "T3", "REF", "VSS"))),
               ("gain_decoder", Instance("gain_decoder", ("G1", "G0", "IN", "T1", "T2", "T3", "TAP", "VDD", "VSS")))))

# cell: ports, and how each of its devices is wired
CELLS = {
    "cc_pair": PAIR,
    "cc_pair_plain": PAIR,
    "tail_mirror": MIRROR,
    "tail_mirror_plain": MIRROR,
    "load_array": LOADS,
    "load_array_plain": LOADS,
    "load_array_no_feedback": LOADS_NO_FEEDBACK,
    "res_array": RESISTOR,
    "res_array_plain": RESISTOR,
    "out_pair": OUT_PAIR,
    "out_pair_plain": OUT_PAIR,
    "out_mirror": OUT_MIRROR,
    "out_mirror_plain": OUT_MIRROR,
    "bias_mirror": BIAS_MIRROR,
    "bias_mirror_plain": BIAS_MIRROR,
    "bias_nmos": BIAS_NMOS,
    "startup_pmos": STARTUP_PMOS,
    "inverters": INVERTERS,
    "comparator": COMPARATOR,
    "comparator_no_feedback": COMPARATOR_NO_FEEDBACK,
    "r2r_ladder": LADDER,
    "r2r_ladder_plain": LADDER,
    "gain_decoder": DECODER,
    "attenuator": ATTENUATOR,
    "follower_pair": FOLLOWERS,
    "follower_pair_plain": FOLLOWERS,
    "driver_mirror": DRIVER_MIRROR,
    "driver_mirror_plain": DRIVER_MIRROR,
    "vga_driver": VGA_DRIVER,
}


def _number(value):
    return f"{value:g}u"


def _mos_lines(cell, name, device, wiring):
    """One kit instance per unit; a device with a series count is a chain from drain to source for each unit."""
    if device.kind not in MOS_KINDS:
        raise sizing.SizingError(f"cell {cell}: device {device.name} is a {device.kind}, not a MOS")
    drain, gate, source, bulk = wiring.nets
    size = f"{device.kind} w={_number(device.unit_w)} l={_number(device.unit_l)} ng=1"
    if device.series == 1:
        return [f"X{name}_{unit} {drain} {gate} {source} {bulk} {size}" for unit in range(1, device.units + 1)]

    # netgen merges parallel MOS but never series MOS, so each link stays an instance of its own
    lines = []
    for unit in range(1, device.units + 1):
        prefix = f"{name}_S" if device.units == 1 else f"{name}_S{unit}_"
        nets = [drain] + [f"{prefix}{step}" for step in range(1, device.series)] + [source]
        for step in range(1, device.series + 1):
            index = (unit - 1) * device.series + step
            lines.append(f"X{name}_{index} {nets[step - 1]} {gate} {nets[step]} {bulk} {size}")
    return lines


def _chain_lines(cell, name, device, wiring):
    """One kit rppd instance per unit (terminals 1, 2 and bulk), joined through internal nets."""
    if device.kind not in RESISTOR_KINDS:
        raise sizing.SizingError(f"cell {cell}: device {device.name} is a {device.kind}, not a resistor")
    count = wiring.count or device.units
    nets = [wiring.start] + [f"{name}_N{unit}" for unit in range(1, count)] + [wiring.end]
    return [f"X{name}_{unit} {nets[unit - 1]} {nets[unit]} {wiring.bulk} {device.kind} "
            f"w={_number(device.unit_w)} l={_number(device.unit_l)}"
            for unit in range(1, count + 1)]


def _instance_line(cell, name, wiring):
    """One line for an instance of another cell, checked against that cell's ports."""
    if wiring.cell not in CELLS or wiring.cell == cell:
        raise sizing.SizingError(f"cell {cell}: instance {name} names no other cell '{wiring.cell}'")
    ports = CELLS[wiring.cell][0]
    if len(wiring.nets) != len(ports):
        raise sizing.SizingError(f"cell {cell}: instance {name} has {len(wiring.nets)} nets "
                                 f"for the {len(ports)} ports of {wiring.cell}")
    return f"X{name} {' '.join(wiring.nets)} {wiring.cell}"


def subcircuit(name, sizes):
    """Text of one cell, one instance for each unit of each device."""
    if name not in CELLS:
        raise sizing.SizingError(f"no netlist is defined for cell '{name}'")
    ports, members = CELLS[name]
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device_name, wiring in members:
        if isinstance(wiring, Instance):
            lines.append(_instance_line(name, device_name, wiring))
            continue
        unit = getattr(wiring, "unit", None) or device_name
        if unit not in sizes:
            raise sizing.SizingError(f"cell {name}: the sizing table has no device {unit}")
        device = sizes[unit]
        if isinstance(device.units, bool) or not isinstance(device.units, int) or device.units < 1:
            raise sizing.SizingError(f"cell {name}: device {unit} has {device.units} units; it needs at least 1")
        if isinstance(wiring, Chain):
            lines += _chain_lines(name, device_name, device, wiring)
        elif isinstance(wiring, Mos):
            lines += _mos_lines(name, device_name, device, wiring)
        else:
            raise sizing.SizingError(f"cell {name}: device {device_name} has no known wiring")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def revise(sizes, settings):
    """Devices of the table with NAME.FIELD=VALUE settings applied, each checked as the table is."""
    revised = dict(sizes)
    for setting in settings:
        found = re.fullmatch(r"\s*(\w+)\.(\w+)\s*=\s*(\S.*?)\s*", setting)
        if not found:
            raise sizing.SizingError(f"setting '{setting}' is not NAME.FIELD=VALUE")
        name, field, text = found.groups()
        if name not in revised:
            raise sizing.SizingError(f"setting '{setting}': the sizing table has no device {name}")
        fields = sizing.FIELDS + tuple(sizing.OPTIONAL)
        if field not in fields:
            raise sizing.SizingError(f"setting '{setting}': unknown field {field}; use one of {', '.join(fields)}")

        # read the value as the table would
        try:
            value = tomllib.loads(f"value = {text}")["value"]
        except tomllib.TOMLDecodeError:
            raise sizing.SizingError(f"setting '{setting}': unparsable value '{text}'") from None
        entry = dataclasses.asdict(revised[name])
        del entry["name"]
        entry[field] = value
        revised[name] = sizing._device(name, entry, lambda _: f"setting '{setting}'")
    return revised


def render(name, sizes, source):
    header = f"* {name}: generated by drylay/netlist.py from {source}; edit the sizing table, not this file\n"
    return header + subcircuit(name, sizes)


def write_all(cells, sizes_path, out_dir, settings=()):
    """Render every cell first, then write them, so that an error leaves nothing behind."""
    sizing.check_environment()
    sizes = revise(sizing.read(sizes_path), settings)
    source = f"{sizes_path} with {', '.join(setting.strip() for setting in settings)}" if settings else sizes_path
    texts = {name: render(name, sizes, source) for name in cells}
    os.makedirs(out_dir, exist_ok=True)
    for name, text in texts.items():
        path = os.path.join(out_dir, f"{name}.spice")
        handle, temporary = tempfile.mkstemp(dir=out_dir, prefix=f".{name}.")
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
        print(f"netlist: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drylay.netlist", description="Write cell netlists from the sizing table.")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    parser.add_argument("--sizes", default="design/comparator.toml")
    parser.add_argument("--out", default="build/netlists")
    parser.add_argument("--set", dest="settings", action="append", default=[], metavar="NAME.FIELD=VALUE",
                        help="change one field of a device read from the table, for example M5.units=8")
    args = parser.parse_args(argv)
    try:
        write_all(args.cells, args.sizes, args.out, args.settings)
    except sizing.SizingError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
