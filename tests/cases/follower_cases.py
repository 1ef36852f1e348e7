# Source follower ring cases

import os
import pathlib
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw_rings import AROUND, RING, STEP, Case  # noqa: E402
from drylay import build, netlist, sizing, tech  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]

# contact centres on the source, drain and gate of a device drawn at the origin, nm
SOURCE = (375, 500)
DRAIN = (1625, 500)
GATE = (1000, 1400)
# Metal1 pad half size, Via1 and Metal2 track sizes, nm
PAD = 200
VIA = 190
TRACK = 300
# second device of a case, 10 um right of the first
SECOND = 10000


def pmos(case, x, source, drain, gate):
    """A PMOS in its own NWell, a contact and a Metal1 pad on its source, drain and gate, each pad labelled unless its net is None."""
    case.shape(tech.NWELL, AROUND.moved(x, 0).enlarged(RING + 1000, RING + 1000))
    case.mos(x, 0, "pmos")
    case.box(tech.GATPOLY, x + 750, 1200, x + 1250, GATE[1] + PAD)
    for (px, py), net in ((SOURCE, source), (DRAIN, drain), (GATE, gate)):
        case.box(tech.CONT, x + px - 80, py - 80, x + px + 80, py + 80)
        case.box(tech.METAL1, x + px - PAD, py - PAD, x + px + PAD, py + PAD)
        if net:
            case.text(tech.METAL1_TEXT, net, x + px, py)


def ring(case, x, net=None, strap=True, gap=0, cut=None):
    """The device's n+ ring, labelled net; strap joins its left side to the source pad in Metal1, gap nm short of the ring."""
    inner = AROUND.moved(x, 0)
    case.ring(inner, net=net, tap="n+", cut=cut)
    if strap:
        case.box(tech.METAL1, inner.left + gap, SOURCE[1] - 80, x + SOURCE[0], SOURCE[1] + 80)


def track(case, x1, x2, y):
    """A Metal2 track between two pads, with a Via1 on each."""
    for x in (x1, x2):
        case.box(tech.VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
    case.box(tech.METAL2, x1 - TRACK // 2, y - TRACK // 2, x2 + TRACK // 2, y + TRACK // 2)


def follower(name, source="OUTP", drain="VSS", **options):
    """The main follower at the origin, gate on TAP, in its ring."""
    case = Case(name)
    pmos(case, 0, source, drain, "TAP")
    ring(case, 0, **options)
    return case


def no_ring(name):
    case = Case(name)
    pmos(case, 0, "OUTP", "VSS", "TAP")
    return case


def also_vdd(name):
    """The follower's ring strapped to OUTP, its Activ run out on the right to a contact under a pad labelled VDD."""
    case = follower(name)
    right = AROUND.right + RING
    case.box(tech.ACTIV, right, 0, right + 700, 1000)
    case.box(tech.CONT, right + 270, 420, right + 430, 580)
    case.box(tech.METAL1, right + 350 - PAD, 500 - PAD, right + 350 + PAD, 500 + PAD)
    case.text(tech.METAL1_TEXT, "VDD", right + 350, 500)
    return case


def with_mirror(name):
    """The follower, and a mirror-like PMOS in a VDD ring 10 um to its right whose drain runs to OUTP in Metal2."""
    case = follower(name)
    pmos(case, SECOND, None, None, "VB")
    ring(case, SECOND, net="VDD")
    track(case, SOURCE[0], SECOND + DRAIN[0], SOURCE[1])
    return case


def mirror_only(name):
    """A mirror-like PMOS alone: source VDD, drain OUTP."""
    case = Case(name)
    pmos(case, 0, None, "OUTP", "VB")
    ring(case, 0, net="VDD")
    return case


def pair(name):
    """The main follower on OUTP and the replica on OUTN 10 um to its right, gate VTH, their drains joined on VSS in Metal2."""
    case = follower(name)
    pmos(case, SECOND, "OUTN", None, "VTH")
    ring(case, SECOND)
    track(case, DRAIN[0], SECOND + DRAIN[0], DRAIN[1])
    return case


CASES = {
    "follower_ring": lambda name: follower(name),
    "follower_ring_vdd": lambda name: follower(name, net="VDD", strap=False),
    "follower_ring_other": lambda name: follower(name, net="OUTN", strap=False),
    "follower_ring_also_vdd": also_vdd,
    "follower_ring_unstrapped": lambda name: follower(name, gap=STEP),
    "follower_ring_cut": lambda name: follower(name, cut="activ"),
    "follower_no_ring": no_ring,
    "follower_between_bodies": lambda name: follower(name, drain="OUTN"),
    "follower_and_mirror": with_mirror,
    "follower_mirror_only": mirror_only,
    "follower_main_and_replica": pair,
}


def bodies(cell, nets=()):
    """Body nets of the followers in a built cell, read from the netlist writer's table and the cell's sizing table.

    A follower is a PMOS whose bulk is its own source and not VDD; nets follow the ports of an
    instance up to the cell that places it.
    """
    ports, members = netlist.CELLS[cell]
    outer = dict(zip(ports, nets))
    sizes = sizing.read(ROOT / build.table(cell))
    found = set()
    for name, wiring in members:
        if isinstance(wiring, netlist.Instance):
            found.update(bodies(wiring.cell, wiring.nets))
        elif isinstance(wiring, netlist.Mos):
            _, _, source, bulk = wiring.nets
            if sizes[wiring.unit or name].kind == "sg13_hv_pmos" and bulk == source != "VDD":
                found.add(bulk)
    return sorted({outer.get(net, net) for net in found})


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        draw(name).write(folder)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/cases/followers")
