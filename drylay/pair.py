# Common-centroid input pair

import klayout.db as kdb

from drylay import devices, rings, tech
from drylay.geometry import PAD1, PITCH2, Canvas

PORTS = ("D1", "D2", "G1", "G2", "S", "VSS")

# gate contact pad, above M1.d area
GATE_PAD = 310
# sideways step of a drain riser that would meet the other row's stub
JOG = 600


class LayoutError(ValueError):
    pass


def _pair_devices(sizes):
    first, second = sizes["M1"], sizes["M2"]
    if first.kind != "sg13_hv_nmos" or second.kind != "sg13_hv_nmos":
        raise LayoutError("M1 and M2 must both be sg13_hv_nmos")
    if (first.unit_w, first.unit_l, first.units) != (second.unit_w, second.unit_l, second.units):
        raise LayoutError("M1 and M2 must have the same unit size and count")
    if first.units % 2:
        raise LayoutError(f"M1 and M2 need an even unit count for two rows, not {first.units}")
    return first


def row_pattern(count, first="A", second="B"):
    """Unit order of one row, A BB AA BB ... so that every shared drain has one device."""
    return [first if ((index + 1) // 2) % 2 == 0 else second for index in range(count)]


class _Row:
    """Unit positions of one row of abutted units, nm."""

    def __init__(self, unit, x, y, count):
        self.unit = unit
        self.x, self.y = x, y
        self.pitch = unit.columns[1].center().x - unit.columns[0].center().x
        self.count = count
        self.width = (count - 1) * self.pitch + unit.activ.width()

    def column(self, index):
        return self.x + self.unit.columns[0].center().x + index * self.pitch

    def gate(self, index):
        return self.x + self.unit.gates[0].center().x + index * self.pitch

    @property
    def bottom(self):
        return self.y + self.unit.activ.bottom

    @property
    def top(self):
        return self.y + self.unit.activ.top


def _place_row(canvas, cell, row):
    for index in range(row.count):
        canvas.place(cell, row.x + index * row.pitch, row.y)


def _column_wire(canvas, row, index, y_from, y_to):
    x = row.column(index)
    half = row.unit.columns[0].width() // 2
    canvas.box(tech.METAL1, x - half, y_from, x + half, y_to)


def _gate_pad(canvas, x, edge, side):
    """Gate contact beyond the Activ edge, side +1 above and -1 below; returns its centre y."""
    offset = tech.dbu(tech.CNT_E + tech.CNT_A / 2)
    y = edge + side * offset
    canvas.box(tech.GATPOLY, x - GATE_PAD // 2, edge, x + GATE_PAD // 2, y)
    canvas.gate_contact(x, y, GATE_PAD)
    return y


def _dummy_tie(canvas, row, side, pad_y, ring_edge):
    """Tie gate, source and drain of a dummy unit to the ring on Metal1."""
    left = row.column(0) - row.unit.columns[0].width() // 2
    right = row.column(1) + row.unit.columns[0].width() // 2
    edge = row.top if side > 0 else row.bottom
    strip_far = pad_y + side * GATE_PAD // 2
    canvas.box(tech.METAL1, left, edge, left + row.unit.columns[0].width(), ring_edge)
    canvas.box(tech.METAL1, right - row.unit.columns[0].width(), edge, right, strip_far)
    canvas.box(tech.METAL1, left, pad_y - side * GATE_PAD // 2, right, strip_far)


def cc_pair(layout, sizes, name="cc_pair"):
    """M1 and M2 in two rows, ABBA over BAAB, dummies at both ends, p+ ring."""
    device = _pair_devices(sizes)
    cell, unit = devices.mos_unit(layout, device)
    canvas = Canvas(layout, name)
    count = device.units
    gap = tech.dbu(tech.ACT_B)
    height = unit.activ.height()
    column_half = unit.columns[0].width() // 2

    # channel between the rows, bottom to top: riser jogs, D2, S, D1 tracks
    jog_top = tech.dbu(tech.M1_A)
    track_d2 = jog_top + tech.dbu(tech.M1_B) + PAD1 // 2
    track_s = track_d2 + PITCH2
    track_d1 = track_s + PITCH2
    channel = track_d1 + PAD1 // 2

    # rows: lower row BAAB at y = 0, upper row ABBA above the channel
    dummy_width = unit.activ.width()
    main_x = dummy_width + gap
    upper = _Row(unit, main_x, height + channel - unit.activ.bottom, count)
    lower = _Row(unit, main_x, -unit.activ.bottom, count)
    patterns = {upper: row_pattern(count, "A", "B"), lower: row_pattern(count, "B", "A")}
    right_x = main_x + upper.width + gap
    dummies = {}
    for row in (upper, lower):
        _place_row(canvas, cell, row)
        dummies[row] = (_Row(unit, 0, row.y, 1), _Row(unit, right_x, row.y, 1))
        for dummy in dummies[row]:
            _place_row(canvas, cell, dummy)

    # source columns run straight through the channel
    for index in range(1, count + 1, 2):
        _column_wire(canvas, lower, index, lower.top, upper.bottom)
        canvas.via1(lower.column(index), lower.top + track_s)
    canvas.track2(lower.top + track_s, lower.column(1), lower.column(count - 1))

    # drains: upper row D1 and lower row D2 stubs meet their own track directly
    tracks = {"A": lower.top + track_d1, "B": lower.top + track_d2}
    ends = {"A": [], "B": []}
    for index in range(0, count + 1, 2):
        owner_upper = patterns[upper][min(index, count - 1)]
        owner_lower = patterns[lower][min(index, count - 1)]
        x = upper.column(index)
        if owner_upper == "A":
            _column_wire(canvas, upper, index, tracks["A"], upper.bottom)
            canvas.via1(x, tracks["A"])
            _column_wire(canvas, lower, index, lower.top, tracks["B"])
            canvas.via1(x, tracks["B"])
            ends["A"].append(x)
            ends["B"].append(x)
        else:
            # the lower D1 riser steps aside to pass the upper D2 stub
            _column_wire(canvas, upper, index, tracks["B"], upper.bottom)
            canvas.via1(x, tracks["B"])
            riser = x + JOG
            canvas.box(tech.METAL1, x - column_half, lower.top, riser + column_half, lower.top + jog_top)
            canvas.box(tech.METAL1, riser - column_half, lower.top, riser + column_half, tracks["A"])
            canvas.via1(riser, tracks["A"])
            ends["A"].append(riser)
            ends["B"].append(x)
    for key in ("A", "B"):
        canvas.track2(tracks[key], min(ends[key]), max(ends[key]))

    # gates: track A next to the pads runs left, track B beyond it runs right
    near = tech.dbu(tech.CNT_E + tech.CNT_A / 2)
    left_x = dummies[upper][0].gate(0)
    right_x_track = dummies[upper][1].gate(0)
    spans = {}
    for row, side in ((upper, 1), (lower, -1)):
        edge = row.top if side > 0 else row.bottom
        level_a = edge + side * near
        level_b = level_a + side * PITCH2
        a_gates, b_gates = [], []
        for index, owner in enumerate(patterns[row]):
            x = row.gate(index)
            _gate_pad(canvas, x, edge, side)
            if owner == "A":
                canvas.via1(x, level_a)
                a_gates.append(x)
            else:
                canvas.box(tech.METAL1, x - GATE_PAD // 2, level_a - side * GATE_PAD // 2,
                           x + GATE_PAD // 2, level_b + side * PAD1 // 2)
                canvas.via1(x, level_b)
                b_gates.append(x)
        canvas.track2(level_a, left_x, max(a_gates))
        canvas.track2(level_b, min(b_gates), right_x_track)
        spans[row] = (level_a, level_b)

    # gate verticals over the dummies
    half = tech.dbu(tech.MN_A) // 2
    canvas.box(tech.METAL2, left_x - half, spans[lower][0] - half, left_x + half, spans[upper][0] + half)
    canvas.box(tech.METAL2, right_x_track - half, spans[lower][1] - half, right_x_track + half, spans[upper][1] + half)

    # thick gate oxide over every device and gate extension
    poly = kdb.Region(canvas.cell.begin_shapes_rec(layout.layer(*tech.GATPOLY)))
    activ = kdb.Region(canvas.cell.begin_shapes_rec(layout.layer(*tech.ACTIV)))
    oxide_box = poly.bbox().enlarged(0, tech.dbu(tech.TGO_C)) + activ.bbox().enlarged(tech.dbu(tech.TGO_A), 0)
    canvas.box(tech.THICKGATEOX, oxide_box.left, oxide_box.bottom, oxide_box.right, oxide_box.top)

    # ring, clear of the oxide and of the gate stubs
    stub_top = spans[upper][1] + PAD1 // 2 + tech.dbu(tech.M1_B)
    stub_bottom = spans[lower][1] - PAD1 // 2 - tech.dbu(tech.M1_B)
    clear = tech.dbu(tech.TGO_B)
    inner = kdb.Box(oxide_box.left - clear, min(oxide_box.bottom - clear, stub_bottom),
                    oxide_box.right + clear, max(oxide_box.top + clear, stub_top))
    rings.p_ring(canvas, inner)

    # dummy gates, sources and drains on the ring
    for row, side in ((upper, 1), (lower, -1)):
        ring_edge = inner.top if side > 0 else inner.bottom
        for dummy in dummies[row]:
            edge = row.top if side > 0 else row.bottom
            pad_y = _gate_pad(canvas, dummy.gate(0), edge, side)
            _dummy_tie(canvas, dummy, side, pad_y, ring_edge)

    # ports
    canvas.label(tech.METAL2, "D1", (upper.column(0) + upper.column(count)) // 2, tracks["A"])
    canvas.label(tech.METAL2, "D2", (upper.column(0) + upper.column(count)) // 2, tracks["B"])
    canvas.label(tech.METAL2, "S", (upper.column(1) + upper.column(count - 1)) // 2, lower.top + track_s)
    canvas.label(tech.METAL2, "G1", left_x, (spans[lower][0] + spans[upper][0]) // 2)
    canvas.label(tech.METAL2, "G2", right_x_track, (spans[lower][1] + spans[upper][1]) // 2)
    canvas.label(tech.METAL1, "VSS", inner.left - rings.WIDTH // 2, inner.center().y)
    return canvas.cell


def cc_pair_plain(layout, sizes, name="cc_pair_plain"):
    """M1 beside M2 in one row sharing the middle source, no dummies, p+ ring."""
    device = _pair_devices(sizes)
    cell, unit = devices.mos_unit(layout, device)
    canvas = Canvas(layout, name)
    count = device.units
    row = _Row(unit, 0, -unit.activ.bottom, 2 * count)
    _place_row(canvas, cell, row)
    column_half = unit.columns[0].width() // 2

    # gates of each device joined by a poly bar with one contact per gate
    near = tech.dbu(tech.CNT_E + tech.CNT_A / 2)
    bar_y = row.top + tech.dbu(tech.M1_B) + GATE_PAD // 2
    bar_half = tech.dbu(tech.CNT_A) // 2 + tech.dbu(tech.CNT_D)
    poly_top = max(bar_y, row.top + near) + bar_half
    for first, label in ((0, "G1"), (count, "G2")):
        gates = [row.gate(index) for index in range(first, first + count)]
        gate_half = unit.gates[0].width() // 2
        canvas.box(tech.GATPOLY, gates[0] - gate_half, row.top + tech.dbu(tech.GAT_C), gates[-1] + gate_half, poly_top)
        for x in gates:
            canvas.gate_contact(x, bar_y, GATE_PAD)
        canvas.box(tech.METAL1, gates[0] - GATE_PAD // 2, bar_y - GATE_PAD // 2, gates[-1] + GATE_PAD // 2, bar_y + GATE_PAD // 2)
        canvas.label(tech.METAL1, label, (gates[0] + gates[-1]) // 2, bar_y)

    # drains to Metal2 tracks below the row, sources to a Metal1 bar beneath them
    drain_y = row.bottom - tech.dbu(tech.M1_B) - PAD1 // 2
    source_top = drain_y - PAD1 // 2 - tech.dbu(tech.M1_B)
    source_bottom = source_top - 2 * tech.dbu(tech.M1_A)
    for first, label in ((0, "D1"), (count, "D2")):
        drains = []
        for index in range(first + 1, first + count, 2):
            _column_wire(canvas, row, index, drain_y, row.bottom)
            canvas.via1(row.column(index), drain_y)
            drains.append(row.column(index))
        canvas.track2(drain_y, drains[0], drains[-1])
        canvas.label(tech.METAL2, label, (drains[0] + drains[-1]) // 2, drain_y)
    for index in range(0, 2 * count + 1, 2):
        _column_wire(canvas, row, index, source_bottom, row.bottom)
    canvas.box(tech.METAL1, row.column(0) - column_half, source_bottom, row.column(2 * count) + column_half, source_top)
    canvas.label(tech.METAL1, "S", row.column(count), (source_bottom + source_top) // 2)

    # thick gate oxide and ring
    poly = kdb.Region(canvas.cell.begin_shapes_rec(layout.layer(*tech.GATPOLY)))
    oxide = poly.bbox().enlarged(0, tech.dbu(tech.TGO_C)) + kdb.Box(row.x, row.bottom, row.x + row.width, row.top).enlarged(tech.dbu(tech.TGO_A), 0)
    canvas.box(tech.THICKGATEOX, oxide.left, oxide.bottom, oxide.right, oxide.top)
    clear = tech.dbu(tech.TGO_B)
    inner = kdb.Box(oxide.left - clear, min(oxide.bottom - clear, source_bottom - tech.dbu(tech.M1_E)),
                    oxide.right + clear, oxide.top + clear)
    rings.p_ring(canvas, inner)
    canvas.label(tech.METAL1, "VSS", inner.left - rings.WIDTH // 2, inner.center().y)
    return canvas.cell
