# Gain decoder and transmission gates

import dataclasses

from drylay import netlist
from drylay.block import SPACE, WELL_SPACE, Block
from drylay.rows import LayoutError

PORTS = ("G1", "G0", "T0", "T1", "T2", "T3", "TAP", "VDD", "VSS")


def slices(sizes):
    """The decoder's devices as slices of one kind each, two devices a slice, so that each lies in one row with
    its gate pads facing out: the code's two inverters, then for each tap its NOR2, and the inverter of its
    select beside its transmission gate; (cell, bulk, members) for each."""
    wired = dict(netlist.CELLS["gain_decoder"][1])
    stems = {"inputs": (["MI0N", "MI1N"], ["MI0P", "MI1P"])}
    for index in range(4):
        stems[f"nor{index}"] = ([f"MN{index}A", f"MN{index}B"], [f"MP{index}A", f"MP{index}B"])
        stems[f"gate{index}"] = ([f"MC{index}N", f"MG{index}N"], [f"MC{index}P", f"MG{index}P"])
    found = []
    for stem, (nmos, pmos) in stems.items():
        for suffix, names, bulk in (("n", nmos, "VSS"), ("p", pmos, "VDD")):
            members = [(dataclasses.replace(sizes[wired[name].unit], name=name), wired[name]) for name in names]
            found.append((f"{stem}_{suffix}", bulk, members))
    return found


def gain_decoder(layout, sizes, name="gain_decoder", ring=True):
    """The code's inverters, four NOR2 selects with their complements and the four transmission gates on TAP,
    in two rows of slices: the PMOS slices of both rows in one NWell and n+ ring in the middle, each row's
    NMOS slices in a p+ ring of their own below and above it, each PMOS slice beside its NMOS one."""
    if not ring:
        raise LayoutError(f"{name} shares its rings among its own slices, so it is drawn with them")
    block = Block(layout, sizes, name, PORTS)
    found = slices(sizes)
    for cell, bulk, members in found:
        block.gather(cell, members, bulk)

    # the stems, the code's inverters first, split into a lower row and an upper one
    stems = list(dict.fromkeys(cell.rsplit("_", 1)[0] for cell, _, _ in found))
    half = (len(stems) + 1) // 2
    block.group("nmos_low", "p", "VSS")
    block.group("pmos", "n", "VDD")
    block.group("nmos_high", "p", "VSS")
    x = 0
    for stem in stems[:half]:
        lower = block.put("nmos_low", f"{stem}_n", x, 0)
        upper = block.put("pmos", f"{stem}_p", x, 0)
        x = max(lower.box.right, upper.box.right) + SPACE
    row = max(block.placed[f"{stem}_p"].box.top for stem in stems[:half]) + SPACE
    x = 0
    for stem in stems[half:]:
        upper = block.put("pmos", f"{stem}_p", x, row, "M0")
        x = max(x, upper.box.right + SPACE)
    x = 0
    for stem in stems[half:]:
        pmos = block.placed[f"{stem}_p"].box
        lower = block.put("nmos_high", f"{stem}_n", pmos.left, 0, "M0")
        x = max(x, lower.box.right + SPACE)

    # the rings stacked: the lower NMOS ring, the NWell over it, the upper NMOS ring over that
    block.move("pmos", 0, block.outer("nmos_low").top + WELL_SPACE - block.outer("pmos").bottom)
    block.move("nmos_high", 0, block.outer("pmos").top + WELL_SPACE - block.outer("nmos_high").bottom)
    for group in ("nmos_low", "pmos", "nmos_high"):
        block.close(group)
    block.connect(block.terminals())
    block.unlabel()
    block.settle()
    return block.cell
