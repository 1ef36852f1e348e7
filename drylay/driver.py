# VGA driver

from drylay import cluster, netlist, tech
from drylay.block import Block
from drylay.rows import LayoutError

FOLLOWER_PORTS = ("TAP", "VTH", "OUTP", "OUTN", "VSS")
DRIVER_PORTS = ("TAP", "VTH", "OUTP", "OUTN", "IBIAS", "VDD", "VSS")

# NWells on different nets: the PWell between them (NW.b1)
WELL_GAP = 1800


def _follower(device):
    """Generator of one follower in its own NWell and n+ ring, the ring on its source, which is its body."""
    def generate(layout, sizes, name, ring=True):
        wiring = dict(netlist.CELLS["follower_pair"][1])[device]
        drain, gate, source, _ = wiring.nets
        return cluster.cluster(layout, name, (drain, gate, source), [(sizes[device], wiring)], ring)
    return generate


def _pair(layout, sizes, name, mirrored):
    block = Block(layout, sizes, name, FOLLOWER_PORTS)
    main = block.draw("follower_main", _follower("MF"), ring=True)
    block.draw("follower_replica", _follower("MR"), ring=True)
    block.put(None, "follower_main", 0, 0)
    block.put(None, "follower_replica", main.width() + WELL_GAP, 0, "M90" if mirrored else "R0")
    block.connect(block.terminals())
    block.unlabel()
    block.settle()
    return block.cell


def follower_pair(layout, sizes, name="follower_pair", ring=True):
    """MF and MR side by side as mirror images, each in its own NWell and n+ ring tied to its source."""
    if not ring:
        raise LayoutError(f"{name} keeps each follower's ring on its own source, so it is drawn with them")
    return _pair(layout, sizes, name, True)


def follower_pair_plain(layout, sizes, name="follower_pair_plain", ring=True):
    """MF and MR side by side in the same orientation; kept for the area comparison."""
    if not ring:
        raise LayoutError(f"{name} keeps each follower's ring on its own source, so it is drawn with them")
    return _pair(layout, sizes, name, False)


def vga_driver(layout, sizes, name="vga_driver"):
    """The driver mirror with the follower pair beside it, each in its own rings."""
    block = Block(layout, sizes, name, DRIVER_PORTS)
    pair = block.draw("follower_pair", follower_pair, ring=True)
    mirror = block.draw("driver_mirror", ring=True)
    block.put(None, "driver_mirror", 0, 0)
    block.put(None, "follower_pair", mirror.width() + WELL_GAP, tech.grid_nm((mirror.height() - pair.height()) / 2))
    block.connect(block.terminals())
    block.unlabel()
    block.settle()
    return block.cell
