# Routed PMOS row for the router's DRC

import os
import sys

import klayout.db as kdb

from drylay import devices, sizing, tech
from drylay.geometry import Canvas
from drylay.router import Router, RoutingError
from drylay.rows import GATE_PAD, Row

NAME = "router_cell"

# units left to right M3, M5, M6, M4: diode loads at the ends, the cross pair inside
GATES = ("N3", "N4", "N3", "N4")
COLUMNS = ("VDD", "N3", "VDD", "N4", "VDD")

# four tracks to a contact column pitch of 1.38 um, so columns and gates sit on tracks
PITCH_X = 345
PITCH_Y = 470


def draw(layout):
    """Four abutted 1/1 um PMOS units with an n+ tie, their gates and drains routed as the load array joins them."""
    cell, unit = devices.mos_unit(layout, sizing.Device("M", "sg13_hv_pmos", 1.0, 1.0, len(GATES)))
    canvas = Canvas(layout, NAME)
    row = Row(unit, 0, 0, len(GATES))
    row.place(canvas, cell)
    gate_y = [row.gate_pad(canvas, index, 1) for index in range(len(GATES))][0]

    # n+ tie three tracks left of the first column, in one well and oxide with the row
    # n+ tie left of the row, square so that its nBuLay keeps NBL.a, in one well and oxide with the row
    side = tech.NBL_A
    tie = devices.ntap(layout, side, side)
    tie_metal = [shape.bbox() for shape in tie.shapes(layout.layer(*tech.METAL1)).each()][0]
    tie_activ = kdb.Region(tie.begin_shapes_rec(layout.layer(*tech.ACTIV))).bbox()
    tie_x = row.column(0) - 4 * PITCH_X - tie_activ.right
    canvas.place(tie, tie_x, row.y)
    tie_activ = tie_activ.moved(tie_x, row.y)
    well = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.NWELL))).bbox()
    well += tie_activ.enlarged(tech.dbu(tech.NW_E1), tech.dbu(tech.NW_E1))
    canvas.box(tech.NWELL, well.left, well.bottom, well.right, well.top)
    oxide = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.THICKGATEOX))).bbox()
    oxide += tie_activ.enlarged(tech.dbu(tech.TGO_A), tech.dbu(tech.TGO_A))
    canvas.box(tech.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)

    # terminals: gate pads, contact columns and the tie
    router = Router(layout, canvas.cell, origin=(row.column(0), gate_y), pitch=(PITCH_X, PITCH_Y))
    half = row.column_width // 2
    for index, net in enumerate(GATES):
        x = row.gate(index)
        router.terminal(net, tech.METAL1, (x - GATE_PAD // 2, gate_y - GATE_PAD // 2, x + GATE_PAD // 2, gate_y + GATE_PAD // 2))
    for index, net in enumerate(COLUMNS):
        x = row.column(index)
        router.terminal(net, tech.METAL1, (x - half, row.bottom, x + half, row.top))
    router.terminal("VDD", tech.METAL1, tie_metal.moved(tie_x, row.y))

    # supply wires wider than M1.e and Mn.e demand
    router.set_width("VDD", tech.METAL1, 310)
    router.set_width("VDD", tech.METAL2, 400)

    # routes, then labels on the first terminal of each net
    for route in router.route(["N3", "N4", "VDD"]):
        print(f"router cell: {route.net} {route.vias} vias, {route.length} nm of track")
    canvas.label(tech.METAL1, "N3", row.gate(0), gate_y)
    canvas.label(tech.METAL1, "N4", row.gate(1), gate_y)
    canvas.label(tech.METAL1, "VDD", tie_x + tie_metal.center().x, row.y + tie_metal.center().y)
    return canvas.cell


def main(out_dir):
    sizing.check_environment()
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = draw(layout)
    for other in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        other.prune_cell()
    os.makedirs(out_dir, exist_ok=True)
    path = os.path.join(out_dir, f"{NAME}.gds")
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    print(f"router cell: wrote {path} ({os.path.getsize(path)} bytes)")


# klayout -zz -r tests/router/router_cell.py -rd out=build/router
if "out" in globals():
    try:
        main(globals()["out"])
    except (RoutingError, sizing.SizingError, devices.DeviceError) as error:
        print(f"router cell: {error}", file=sys.stderr)
        sys.exit(1)
