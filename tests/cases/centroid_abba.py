# Common-centroid test arrangements drawn with plain boxes

"""Rows of single-gate transistors wired to labelled Metal2 tracks, for the centroid check.

Every unit is an Activ box 2 um wide and 1 um high with a GatPoly stripe across
it, so its gate region is the stripe over the Activ, centred on the unit.  The
drain contact sits left of the gate, the source contact right of it, the gate
contact beyond the Activ edge.  Upper row units run their Metal1 stubs up to
Metal2 tracks above the array, lower row units down to tracks below it; a
Metal1 joiner left of the array ties the upper and lower track of each net.
Each row ends in a dummy unit on the rail, and a guard ring of Activ, Cont
and Metal1 with no gate surrounds everything and carries the rail label on
Metal1.  The PMOS cell lies in an NWell with VDD as its rail.

    python3 tests/cases/centroid_abba.py OUT.gds [CELL] [--move M2=10,0] [--no-labels]

and tests/cases/centroid_abba.spice holds the netlist of each cell.
"""

import argparse
import sys

import klayout.db as kdb

ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL1, METAL1_PIN, METAL1_TEXT = (8, 0), (8, 2), (8, 25)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)
VIA1 = (19, 0)
PSD, NWELL = (14, 0), (31, 0)

# unit pitch and row centres, nm
PITCH = 3000
ROW_Y = (1500, -1500)
UNIT_W, UNIT_H = 2000, 1000
# contacts of the diffusion sides, from the unit centre
SIDE_X = 700
# gate contact, beyond the Activ edge
GATE_Y = 900
# Metal2 tracks: first track from the row centre and track pitch
TRACK_FROM, TRACK_PITCH, TRACK_H = 1500, 600, 300
STUB = 200
VIA = 190
RING = 500

# devices: name, drain, gate, source, gate length nm
NMOS = {
    "M1": ("D1", "G1", "S", 500),
    "M2": ("D2", "G2", "S", 500),
    "M3": ("D3", "G3", "S", 1000),
    "M4": ("D4", "G4", "S", 1000),
}
# the load of the comparator: two diodes and two cross-coupled devices
PMOS = {
    "M3": ("N3", "N3", "VDD", 500),
    "M4": ("N4", "N4", "VDD", 500),
    "M5": ("N3", "N4", "VDD", 500),
    "M6": ("N4", "N3", "VDD", 500),
}

# cell: upper row over lower row, devices, rail, NWell
CELLS = {
    "abba": ((("M1", "M2"), ("M2", "M1")), NMOS, "VSS", False),
    "abba_two": ((("M1", "M2", "M3", "M4"), ("M2", "M1", "M4", "M3")), NMOS, "VSS", False),
    "pmos_quad": ((("M3", "M4", "M5", "M6"), ("M6", "M5", "M4", "M3")), PMOS, "VDD", True),
}


class Drawing:
    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, spec, left, bottom, right, top):
        self.cell.shapes(self.layout.layer(*spec)).insert(
            kdb.Box(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, spec, x, y, size):
        self.box(spec, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def via(self, x, y):
        self.square(VIA1, x, y, VIA)
        self.square(METAL1, x, y, VIA + 100)

    def label(self, text_spec, pin_spec, text, x, y):
        self.cell.shapes(self.layout.layer(*text_spec)).insert(kdb.Text(text, kdb.Trans(x, y)))
        self.square(pin_spec, x, y, 100)


def unit(drawing, x, y, side, length, tracks, nets):
    """One transistor centred at x, y with stubs towards side (+1 up, -1 down) to the track of each net."""
    drain, gate, source = nets
    drawing.box(ACTIV, x - UNIT_W // 2, y - UNIT_H // 2, x + UNIT_W // 2, y + UNIT_H // 2)
    # GatPoly: 200 nm end cap on the far side, up to the gate contact on the near side
    gate_y = y + side * GATE_Y
    drawing.box(GATPOLY, x - length // 2, y - side * (UNIT_H // 2 + 200), x + length // 2, gate_y)
    drawing.square(GATPOLY, x, gate_y, 300)
    drawing.square(CONT, x, gate_y, 160)
    drawing.square(METAL1, x, gate_y, 300)
    for offset, net in ((-SIDE_X, drain), (0, gate), (SIDE_X, source)):
        column = x + offset
        start = gate_y if offset == 0 else y
        if offset:
            drawing.square(CONT, column, y, 160)
        track = tracks[net]
        drawing.box(METAL1, column - STUB // 2, start - side * 150, column + STUB // 2, track + side * (VIA + 100) // 2)
        drawing.via(column, track)


def draw(path, name="abba", moves=None, labels=True):
    """Write the cell NAME of CELLS to path; moves shifts every unit of a device by (dx, dy) nm."""
    moves = moves or {}
    rows, devices, rail, nwell = CELLS[name]
    drawing = Drawing(name)
    nets = sorted({net for row in rows for device in row for net in devices[device][:3]} - {rail}) + [rail]
    count = len(rows[0])
    left = -PITCH - UNIT_W // 2
    right = count * PITCH + UNIT_W // 2
    joiner = {net: left - 800 - index * TRACK_PITCH for index, net in enumerate(nets)}
    tracks = []
    for row_y, side in zip(ROW_Y, (1, -1)):
        track = {net: row_y + side * (TRACK_FROM + index * TRACK_PITCH) for index, net in enumerate(nets)}
        tracks.append(track)
        for net, y in track.items():
            drawing.box(METAL2, joiner[net] - 150, y - TRACK_H // 2, right, y + TRACK_H // 2)
    for row, row_y, side, track in zip(rows, ROW_Y, (1, -1), tracks):
        for column, device in enumerate(row):
            drain, gate, source, length = devices[device]
            dx, dy = moves.get(device, (0, 0))
            unit(drawing, column * PITCH + dx, row_y + dy, side, length, track, (drain, gate, source))
        for column in (-1, count):
            unit(drawing, column * PITCH, row_y, side, 500, track, (rail, rail, rail))

    # joiners of the upper and lower track of each net
    for net, x in joiner.items():
        y_top, y_bottom = tracks[0][net], tracks[1][net]
        drawing.box(METAL1, x - STUB // 2, y_bottom, x + STUB // 2, y_top)
        drawing.via(x, y_top)
        drawing.via(x, y_bottom)

    # ring: Activ, Cont and Metal1 without a gate, on the rail through its upper track
    inner = kdb.Box(min(joiner.values()) - 800, tracks[1][nets[-1]] - 800, right + 800, tracks[0][nets[-1]] + 800)
    outer = inner.enlarged(RING, RING)
    ring = kdb.Region(outer) - kdb.Region(inner)
    for spec in (ACTIV, METAL1):
        drawing.cell.shapes(drawing.layout.layer(*spec)).insert(ring)
    ring_x = inner.left - RING // 2
    for y in range(inner.bottom, inner.top, 1000):
        drawing.square(CONT, ring_x, y, 160)
    rail_y = tracks[0][rail]
    drawing.box(METAL2, ring_x - 150, rail_y - TRACK_H // 2, joiner[rail], rail_y + TRACK_H // 2)
    drawing.via(ring_x, rail_y)
    if nwell:
        drawing.box(NWELL, outer.left - 300, outer.bottom - 300, outer.right + 300, outer.top + 300)
        drawing.box(PSD, -PITCH - UNIT_W, ROW_Y[1] - UNIT_H, right + UNIT_W // 2, ROW_Y[0] + UNIT_H)

    if labels:
        for net in nets[:-1]:
            drawing.label(METAL2_TEXT, METAL2_PIN, net, right - 500, tracks[0][net])
        drawing.label(METAL1_TEXT, METAL1_PIN, rail, ring_x, (inner.bottom + inner.top) // 2)
    drawing.layout.write(str(path))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw a common-centroid test arrangement.")
    parser.add_argument("out")
    parser.add_argument("cell", nargs="?", default="abba", choices=sorted(CELLS))
    parser.add_argument("--move", action="append", default=[], metavar="M2=DX,DY")
    parser.add_argument("--no-labels", action="store_true")
    args = parser.parse_args(argv)
    moves = {}
    for text in args.move:
        device, offset = text.split("=")
        dx, dy = (int(value) for value in offset.split(","))
        moves[device] = (dx, dy)
    draw(args.out, args.cell, moves, not args.no_labels)
    return 0


if __name__ == "__main__":
    sys.exit(main())
