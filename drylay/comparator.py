# Comparator floorplan

import klayout.db as kdb

from drylay import rings, tech
from drylay.block import RAIL, REACH, SPACE, WELL_SPACE, Block
from drylay.rows import cell_box

# half the distance between the N3 and N4 wires from load_array to cc_pair, um
NET_SPREAD = 3.0

# bias nets, routed around the cells that hold N3 and N4, so that their wiring stays on the latch alone;
# OUT and N9, which swing rail to rail, round those and the bias cells as well
BIAS_NETS = ("A", "C", "E", "IREF", "START")
LATCH_CELLS = ("cc_pair", "load_array", "out_pair")
BIAS_CELLS = ("res_array", "bias_nmos", "tail_mirror", "startup_pmos", "bias_mirror")
KEEP_OUT = {**{net: LATCH_CELLS for net in BIAS_NETS}, "N7": ("cc_pair", "load_array"), "N8": ("cc_pair", "load_array"),
            "OUT": LATCH_CELLS + BIAS_CELLS, "N9": LATCH_CELLS + BIAS_CELLS}

# nets of the output stage, which pass between the rings beside load_array's right end
OUTPUT_NETS = ("N7", "N8", "N9", "OUT")

# room beside load_array for the nets that pass between the two rings, um: four Metal4 tracks at the
# left, five at the right, where the output stage's four nets meet more via stacks
ROUTE_GAP = 1.4
OUTPUT_LANE = 2.3

# the ports, and the inner nets that the benches probe
PORTS = ("INP", "INN", "OUT", "VDD", "VSS")
PROBED = ("N3", "N4", "N7", "N8", "B", "E")


def floorplan(block):
    """Where every cell sits: the NMOS cells in one p+ ring at the bottom with RB standing at its left, the
    PMOS cells in one NWell and n+ ring above, load_array at its bottom over cc_pair, so that N3 and N4 run
    as mirror images. The output stage keeps to the right, the bias to the left, and a few tracks beside
    load_array at each end let the bias nets and the output nets pass between the two rings off the latch.
    """
    for name in ("res_array", "bias_nmos", "tail_mirror", "cc_pair", "out_mirror", "load_array", "out_pair",
                 "startup_pmos", "bias_mirror"):
        block.draw(name)
    block.split("inverters", "sg13_hv_nmos", "inverters_n")
    block.split("inverters", "sg13_hv_pmos", "inverters_p")
    size = {name: (cell_box(cell).width(), cell_box(cell).height()) for name, cell in block.cells.items()}

    # NMOS: RB at the left, then bias_nmos, tail_mirror and cc_pair stacked on rails, the output mirror
    # standing at the right, the output inverter beside cc_pair
    block.group("nmos", "p", "VSS")
    res = block.put("nmos", "res_array", 0, 0)
    left = res.box.right + SPACE
    bias = block.put("nmos", "bias_nmos", left, 0)
    tail = block.put("nmos", "tail_mirror", left, bias.box.top + RAIL)
    centre = max(res.box.left + tech.dbu(ROUTE_GAP) + size["load_array"][0] // 2, left + size["cc_pair"][0] // 2)
    pair = block.put("nmos", "cc_pair", tech.grid_nm(centre - size["cc_pair"][0] // 2), tail.box.top + RAIL)
    inverter = block.put("nmos", "inverters_n", pair.box.right + SPACE, tail.box.top + RAIL)
    reach = rings.WIDTH + REACH["p"]
    lane = pair.box.center().x + size["load_array"][0] // 2 + tech.dbu(OUTPUT_LANE) - reach - size["out_mirror"][1]
    stand = max(bias.box.right + RAIL, tail.box.right + RAIL, inverter.box.right + RAIL, tech.grid_nm(lane))
    block.put("nmos", "out_mirror", stand, 0, "R90")

    # PMOS, drawn from y = 0 and moved up over the NMOS ring: load_array centred over cc_pair, the
    # start-up device, out_pair and the output inverter on a rail above it, the bias mirror on top
    block.group("pmos", "n", "VDD")
    centre = pair.box.center().x
    load = block.put("pmos", "load_array", tech.grid_nm(centre - size["load_array"][0] // 2), 0)
    row = load.box.top + RAIL
    start = block.put("pmos", "startup_pmos", load.box.left, row)
    output = block.put("pmos", "out_pair", start.box.right + SPACE, row)
    block.put("pmos", "inverters_p", output.box.right + SPACE, row)
    block.put("pmos", "bias_mirror", load.box.left, max(output.box.top, start.box.top) + RAIL)
    block.move("pmos", 0, block.outer("nmos").top + WELL_SPACE - block.outer("pmos").bottom)
    for name in ("nmos", "pmos"):
        block.close(name)

    # N3 and N4 drop from load_array to the pair as mirror images about its centre, and rise
    # to out_pair's gate joins at its two ends
    um = lambda name, side: getattr(block.placed[name].box, side) / 1000
    centre = block.placed["cc_pair"].box.center().x / 1000
    middle = um("cc_pair", "bottom") + um("cc_pair", "top")
    hints = {}
    for net, side in (("N3", -1), ("N4", 1)):
        x = centre + side * NET_SPREAD
        hints["cc_pair", "D1" if net == "N3" else "D2"] = (x, middle / 2)
        hints["load_array", net] = (x, um("load_array", "bottom"))
        gate = block.placed["out_pair"].box
        hints["out_pair", net] = ((gate.left if side < 0 else gate.right) / 1000, um("out_pair", "bottom"))

    # the lanes beside load_array's two ends, between the rings: the bias nets pass at the left, the
    # output stage's nets at the right
    load = block.placed["load_array"].box
    nmos, pmos = block.outer("nmos"), block.outer("pmos")
    lanes = {"bias": kdb.Box(min(nmos.left, pmos.left), nmos.top - tech.dbu(NET_SPREAD), load.left, pmos.top),
             "output": kdb.Box(load.right, nmos.top - tech.dbu(NET_SPREAD), max(nmos.right, pmos.right), pmos.top)}
    return hints, lanes


def comparator(layout, sizes, name="comparator"):
    """The whole comparator: primitives placed by the floorplan, rings bridged, nets on Metal3 and Metal4, ports labelled."""
    block = Block(layout, sizes, name, PORTS, PROBED)
    hints, lanes = floorplan(block)
    keep_out = {net: list(cells) for net, cells in KEEP_OUT.items()}
    for net in BIAS_NETS:
        keep_out[net].append(lanes["output"])
    for net in OUTPUT_NETS:
        keep_out.setdefault(net, []).append(lanes["bias"])
    block.connect(block.terminals(), hints, keep_out=keep_out)
    block.unlabel()
    block.settle()
    return block.cell
