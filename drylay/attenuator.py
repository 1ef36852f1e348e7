# Attenuator floorplan

from drylay.block import Block
from drylay.decoder import gain_decoder

PORTS = ("IN", "REF", "G0", "G1", "TAP", "VDD", "VSS")

# space between the ladder's p+ ring and the decoder's, both pSD (pSD.b)
RING_SPACE = 310


def attenuator(layout, sizes, name="attenuator"):
    """The R-2R ladder standing at the left and the gain decoder beside it, each in its rings, the taps
    routed from the one to the other on Metal3 and Metal4."""
    block = Block(layout, sizes, name, PORTS, ("T1", "T2", "T3"))
    ladder = block.draw("r2r_ladder", ring=True)
    block.draw("gain_decoder", gain_decoder, ring=True)
    block.put(None, "r2r_ladder", 0, 0)
    block.put(None, "gain_decoder", ladder.width() + RING_SPACE, 0)
    block.connect(block.terminals())
    block.unlabel()
    block.settle()
    return block.cell
