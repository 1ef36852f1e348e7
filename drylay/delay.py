# Delay by charge over current

import math
from dataclasses import dataclass

OXIDE_PERMITTIVITY = 3.9 * 8.8541878128e-12

# oxide thickness of the kit's HV devices at the typical corner (toxo of sg13g2_moshv_parm.lib), m
OXIDE = {"sg13_hv_nmos": 7.4256e-9, "sg13_hv_pmos": 6.945e-9}

# the gates on each node that the comparator's edges slew
GATES = {"N3": ("M3", "M6", "M7"), "N4": ("M4", "M5", "M8"), "N8": ("M9", "M10"), "N7": ("M11", "M12")}


class DelayError(ValueError):
    pass


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DelayError(f"{name} = {value!r} must be a positive number")


@dataclass(frozen=True)
class Node:
    name: str
    capacitance: float
    swing: float
    current: float

    @property
    def time(self):
        """Time to move the node's charge with its current, C dV / I."""
        _positive(capacitance=self.capacitance, swing=self.swing, current=self.current)
        return self.capacitance * self.swing / self.current


def gate_capacitance(device):
    """Oxide capacitance of all the units of a device and every link of a series chain, W L C_ox, in F."""
    if device.kind not in OXIDE:
        raise DelayError(f"{device.name}: no oxide thickness for {device.kind}")
    _positive(unit_w=device.unit_w, unit_l=device.unit_l, units=device.units, series=device.series)
    area = device.units * device.series * device.unit_w * device.unit_l
    return OXIDE_PERMITTIVITY * area * 1e-12 / OXIDE[device.kind]


def node_capacitance(devices, node):
    """Gate capacitance of every device whose gate sits on the node."""
    missing = [name for name in GATES[node] if name not in devices]
    if missing:
        raise DelayError(f"{node}: no device {', '.join(missing)} in the sizing table")
    return sum(gate_capacitance(devices[name]) for name in GATES[node])


def aspect(device):
    """W / L of a device; a chain of series links is one device of their summed length."""
    _positive(unit_w=device.unit_w, unit_l=device.unit_l, units=device.units, series=device.series)
    return device.units * device.unit_w / (device.unit_l * device.series)


def edge_nodes(devices, edge, point):
    """Nodes that an edge slews one after another, each with the tail current through its mirrors.

    point holds figures of the operating points with OUT high and low: vdd, tail, load (F), the
    current into OUT held at half supply (out_high, out_low) and the voltages n3_high, n3_low,
    n4_high, n4_low, n8_high and n8_low.
    """
    needed = ["vdd", "tail", "load"] + [f"{node}_{state}" for node in ("out", "n3", "n4", "n8")
                                        for state in ("high", "low")]
    missing = [name for name in needed if name not in point]
    if missing:
        raise DelayError(f"no operating-point figure {', '.join(missing)}")
    _positive(vdd=point["vdd"], tail=point["tail"], load=point["load"])
    capacitance = {node: node_capacitance(devices, node) for node in GATES}
    half = point["vdd"] / 2

    # Pull N3 down and mirror M3 into N7 on the rising edge
    if edge == "rise":
        drive = point["tail"] * aspect(devices["M7"]) / aspect(devices["M3"])
        return [Node("N3", capacitance["N3"], point["n3_low"] - point["n3_high"], point["tail"]),
                Node("N7", capacitance["N7"], half, drive),
                Node("OUT", point["load"], half, point["out_high"])]

    # Pull N4 down, mirror M4 into N8, and M9 onto N7 on the falling edge
    if edge == "fall":
        diode = point["tail"] * aspect(devices["M8"]) / aspect(devices["M4"])
        drive = diode * aspect(devices["M10"]) / aspect(devices["M9"])
        return [Node("N4", capacitance["N4"], point["n4_high"] - point["n4_low"], point["tail"]),
                Node("N8", capacitance["N8"], point["n8_low"] - point["n8_high"], diode),
                Node("N7", capacitance["N7"], half, drive),
                Node("OUT", point["load"], half, point["out_low"])]

    raise DelayError(f"edge '{edge}' is neither rise nor fall")


def delay(nodes):
    """Sum of the slew times of nodes that switch one after another."""
    if not nodes:
        raise DelayError("no node to slew")
    return sum(node.time for node in nodes)
