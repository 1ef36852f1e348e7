# Ring strap check

import sys
from dataclasses import dataclass, field

from drylay.checks import rings
from drylay.checks.layout import command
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


def reach(ring):
    """What the metal on a ring's contacts reaches, in words."""
    if ring.nets:
        return f"reaches {ring.net}"
    if ring.unlabelled:
        count = ring.unlabelled
        return f"reaches no labelled net ({count} unlabelled metal net{'s' if count > 1 else ''})"
    return "has no contact to metal"


def _fault(ring, dbu):
    wanted = WANTED[ring.kind]
    if ring.nets == [wanted]:
        return None
    if wanted in ring.nets:
        others = " and ".join(name for name in ring.nets if name != wanted)
        return f"{place(ring, dbu)} reaches {wanted} and also {others}"
    return f"{place(ring, dbu)} {reach(ring)}, not {wanted}"


def measure(path, cell_name):
    """Every closed ring of a cell, and those whose metal does not reach the cell's own label of their supply."""
    wiring = rings.load(path, cell_name, StrapError)
    wiring.extract()
    found = rings.find_rings(wiring)
    loops = sorted((ring for ring in found if ring.closed),
                   key=lambda ring: (ring.kind, ring.polygon.bbox().bottom, ring.polygon.bbox().left))
    if not loops:
        raise StrapError(f"{path}: cell '{cell_name}' has no closed p+ ring outside NWell and no closed n+ ring in NWell")

    # a ring kind needs its label on metal in the cell itself
    named = set(wiring.names.values())
    for kind in sorted({ring.kind for ring in loops}):
        if WANTED[kind] not in named:
            notes = "; ".join(wiring.notes())
            article = "an" if kind == "n+" else "a"
            raise StrapError(f"{path}: cell '{cell_name}' has {article} {kind} ring but no {WANTED[kind]} label on metal "
                             f"in the cell itself (labels on {LABEL_LAYERS})" + (f"; {notes}" if notes else ""))
    failures = [fault for fault in (_fault(ring, wiring.dbu) for ring in loops) if fault]
    return Result(cell_name, loops, failures, wiring.dbu, wiring.notes())


def report(result):
    """Lines that describe one result."""
    counts = {kind: sum(ring.kind == kind for ring in result.rings) for kind in WANTED}
    kinds = ", ".join(f"{counts[kind]} {kind} ring{'' if counts[kind] == 1 else 's'} for {WANTED[kind]}" for kind in WANTED)
    lines = [f"straps: {result.cell}: {kinds}"]
    lines += [f"straps: {note}" for note in result.notes]
    failed = set(result.failures)
    for ring in result.rings:
        fault = _fault(ring, result.dbu)
        if fault in failed:
            lines.append(f"straps: FAIL {fault}")
        else:
            lines.append(f"straps: {place(ring, result.dbu)} {reach(ring)}")
    total = len(result.rings)
    if result.failures:
        lines.append(f"straps: FAIL {result.cell}, {len(result.failures)} of {total} rings do not reach their label")
    else:
        lines.append(f"straps: pass {result.cell}, {total} of {total} rings reach their label")
    return lines


def main(argv=None):
    return command("straps", "Check that the metal of every p+ ring reaches the cell's VSS label and that of every n+ ring its VDD label.",
                   measure, report, StrapError, argv)


if __name__ == "__main__":
    sys.exit(main())
