# Ring strap check

import argparse
import sys
from dataclasses import dataclass, field

from drylay import tech
from drylay.checks import rings
from drylay.checks.nets import LABEL_LAYERS, corners

# ring kind: the label that its metal must reach
WANTED = {"p+": "VSS", "n+": "VDD"}


class StrapError(ValueError):
    pass


@dataclass
class Result:
    cell: str
    rings: list
    failures: list
    dbu: float
    notes: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.failures


def place(ring, dbu):
    return f"{ring.kind} ring at {corners(ring.polygon.bbox(), dbu)} um"


def wanted(ring):
    """The label that a ring's metal must reach, the body net for a ring that holds a follower."""
    return " and ".join(ring.bodies) if ring.bodies else WANTED[ring.kind]


def _where(ring, dbu):
    if len(ring.bodies) == 1:
        return f"{place(ring, dbu)} holds a follower of {ring.bodies[0]} and"
    return place(ring, dbu)


def reach(ring):
    """What the metal on a ring's contacts reaches, in words."""
    if ring.nets:
        return f"reaches {ring.net}"
    if ring.unlabelled:
        count = ring.unlabelled
        return f"reaches no labelled net ({count} unlabelled metal net{'s' if count > 1 else ''})"
    return "has no contact to metal"


def _fault(ring, dbu):
    if len(ring.bodies) > 1:
        return f"{place(ring, dbu)} holds followers of {wanted(ring)}, which no one ring can reach alone"
    net, where = wanted(ring), _where(ring, dbu)
    if ring.nets == [net]:
        return None
    if net in ring.nets:
        others = " and ".join(name for name in ring.nets if name != net)
        return f"{where} reaches {net} and also {others}"
    return f"{where} {reach(ring)}, not {net}"


def measure(path, cell_name, bodies=()):
    """Every closed ring of a cell, and those whose metal does not reach the cell's own label of their supply,
    or of the body net of the follower that they hold."""
    bodies = rings.body_nets(bodies, StrapError)
    wiring = rings.load(path, cell_name, StrapError, (tech.GATPOLY,) if bodies else ())
    diffusion = rings.join_diffusion(wiring) if bodies else None
    wiring.extract()
    found = rings.find_rings(wiring)
    loops = sorted((ring for ring in found if ring.closed),
                   key=lambda ring: (ring.kind, ring.polygon.bbox().bottom, ring.polygon.bbox().left))
    if not loops:
        raise StrapError(f"{path}: cell '{cell_name}' has no closed p+ ring outside NWell and no closed n+ ring in NWell")

    # followers and the rings that hold them
    if bodies:
        devices = rings.find_devices(wiring)
        rings.follow(wiring, devices, diffusion, bodies, StrapError)
        for device in devices:
            for ring in rings.around(device, loops)[1]:
                ring.bodies = sorted(set(ring.bodies) | set(device.bodies))

    # a ring kind needs its label on metal in the cell itself
    named = set(wiring.names.values())
    for kind in sorted({ring.kind for ring in loops if not ring.bodies}):
        if WANTED[kind] not in named:
            notes = "; ".join(wiring.notes())
            article = "an" if kind == "n+" else "a"
            raise StrapError(f"{path}: cell '{cell_name}' has {article} {kind} ring but no {WANTED[kind]} label on metal "
                             f"in the cell itself (labels on {LABEL_LAYERS})" + (f"; {notes}" if notes else ""))
    failures = [fault for fault in (_fault(ring, wiring.dbu) for ring in loops) if fault]
    return Result(cell_name, loops, failures, wiring.dbu, wiring.notes())


def report(result):
    """Lines that describe one result."""
    counts = {(kind, net): 0 for kind, net in WANTED.items()}
    for ring in result.rings:
        counts[ring.kind, wanted(ring)] = counts.get((ring.kind, wanted(ring)), 0) + 1
    kinds = ", ".join(f"{count} {kind} ring{'' if count == 1 else 's'} for {net}" for (kind, net), count in counts.items())
    lines = [f"straps: {result.cell}: {kinds}"]
    lines += [f"straps: {note}" for note in result.notes]
    failed = set(result.failures)
    for ring in result.rings:
        fault = _fault(ring, result.dbu)
        if fault in failed:
            lines.append(f"straps: FAIL {fault}")
        else:
            lines.append(f"straps: {_where(ring, result.dbu)} {reach(ring)}")
    total = len(result.rings)
    if result.failures:
        lines.append(f"straps: FAIL {result.cell}, {len(result.failures)} of {total} rings do not reach their label")
    else:
        lines.append(f"straps: pass {result.cell}, {total} of {total} rings reach their label")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drylay.checks.straps",
                                     description="Check that the metal of every p+ ring reaches the cell's VSS label and that of "
                                                 "every n+ ring its VDD label, or the body net of the follower that it holds.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--body", action="append", default=[], metavar="NET",
                        help="a net that is the body of source followers; an n+ ring that holds a PMOS with NET on one side "
                             "and not VDD on the other must reach NET alone (repeatable)")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds, args.cell, args.body)
    except StrapError as problem:
        print(f"straps: error: {problem}", file=sys.stderr)
        return 2
    for line in report(result):
        print(line)
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
