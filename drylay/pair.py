# Common-centroid input pair

import klayout.db as kdb

from drylay import devices, tech
from drylay.geometry import PAD1, PITCH2, Canvas
from drylay.rows import GATE_PAD, LayoutError, Row, dummy_tie, oxide_and_ring

PORTS = ("D1", "D2", "G1", "G2", "S", "VSS")

# sideways step of a drain riser that would meet the other row's stub
JOG = 600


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


def cc_pair(layout, sizes, name="cc_pair"):
    """M1 and M2 in two rows, ABBA over BAAB, dummies at both ends, p+ ring."""
    device = _pair_devices(sizes)
    cell, unit = devices.mos_unit(layout, device)
    canvas = Canvas(layout, name)
    count = device.units
    gap = tech.dbu(tech.ACT_B)

    # channel between the rows, bottom to top: riser jogs, D2, S, D1 tracks
    jog_top = tech.dbu(tech.M1_A)
    track_d2 = jog_top + tech.dbu(tech.M1_B) + PAD1 // 2
    track_s = track_d2 + PITCH2
    track_d1 = track_s + PITCH2
    channel = track_d1 + PAD1 // 2

    # rows: lower row BAAB at y = 0, upper row ABBA above the channel, a dummy at each end
    main_x = unit.activ.width() + gap
    lower = Row(unit, main_x, -unit.activ.bottom, count)
    upper = Row(unit, main_x, lower.y + unit.activ.height() + channel, count)
    patterns = {upper: row_pattern(count, "A", "B"), lower: row_pattern(count, "B", "A")}
    right_x = main_x + upper.width + gap
    dummies = {}
    for row in (upper, lower):
        row.place(canvas, cell)
        dummies[row] = (Row(unit, 0, row.y, 1), Row(unit, right_x, row.y, 1))
        for dummy in dummies[row]:
            dummy.place(canvas, cell)

    # source columns run straight through the channel
    source_y = lower.top + track_s
    for index in range(1, count + 1, 2):
        lower.column_wire(canvas, index, lower.top, upper.bottom)
        canvas.via1(lower.column(index), source_y)
    canvas.track2(source_y, lower.column(1), lower.column(count - 1))

    # drains: upper D1 and lower D2 stubs meet their own track directly
    tracks = {"A": lower.top + track_d1, "B": lower.top + track_d2}
    ends = {"A": [], "B": []}
    half = lower.column_width // 2
    for index in range(0, count + 1, 2):
        x = upper.column(index)
        if patterns[upper][min(index, count - 1)] == "A":
            upper.column_wire(canvas, index, tracks["A"], upper.bottom)
            lower.column_wire(canvas, index, lower.top, tracks["B"])
            canvas.via1(x, tracks["A"])
            canvas.via1(x, tracks["B"])
            ends["A"].append(x)
        else:
            # step the lower D1 riser aside to pass the upper D2 stub
            upper.column_wire(canvas, index, tracks["B"], upper.bottom)
            canvas.via1(x, tracks["B"])
            riser = x + JOG
            canvas.box(tech.METAL1, x - half, lower.top, riser + half, lower.top + jog_top)
            canvas.box(tech.METAL1, riser - half, lower.top, riser + half, tracks["A"])
            canvas.via1(riser, tracks["A"])
            ends["A"].append(riser)
        ends["B"].append(x)
    for key in ("A", "B"):
        canvas.track2(tracks[key], min(ends[key]), max(ends[key]))

    # gates: track A beside the pads runs left, track B beyond it runs right
    left_x = dummies[upper][0].gate(0)
    right_x = dummies[upper][1].gate(0)
    levels = {}
    for row, side in ((upper, 1), (lower, -1)):
        a_gates, b_gates = [], []
        for index, owner in enumerate(patterns[row]):
            x = row.gate(index)
            level_a = row.gate_pad(canvas, index, side)
            level_b = level_a + side * PITCH2
            if owner == "A":
                canvas.via1(x, level_a)
                a_gates.append(x)
            else:
                canvas.box(tech.METAL1, x - GATE_PAD // 2, level_a - side * GATE_PAD // 2,
                           x + GATE_PAD // 2, level_b + side * PAD1 // 2)
                canvas.via1(x, level_b)
                b_gates.append(x)
        canvas.track2(level_a, left_x, max(a_gates))
        canvas.track2(level_b, min(b_gates), right_x)
        levels[row] = (level_a, level_b)

    # gate verticals over the dummies
    half = tech.dbu(tech.MN_A) // 2
    canvas.box(tech.METAL2, left_x - half, levels[lower][0] - half, left_x + half, levels[upper][0] + half)
    canvas.box(tech.METAL2, right_x - half, levels[lower][1] - half, right_x + half, levels[upper][1] + half)

    # oxide and ring, clear of the outer gate stubs
    space = PAD1 // 2 + tech.dbu(tech.M1_B)
    wiring = kdb.Box(main_x, levels[lower][1] - space, right_x, levels[upper][1] + space)
    inner = oxide_and_ring(canvas, wiring)

    # dummy gates, sources and drains on the ring
    for row, side in ((upper, 1), (lower, -1)):
        for dummy in dummies[row]:
            dummy_tie(canvas, dummy, side, inner.top if side > 0 else inner.bottom)

    # ports
    middle = (upper.column(0) + upper.column(count)) // 2
    canvas.label(tech.METAL2, "D1", middle, tracks["A"])
    canvas.label(tech.METAL2, "D2", middle, tracks["B"])
    canvas.label(tech.METAL2, "S", middle, source_y)
    canvas.label(tech.METAL2, "G1", left_x, (levels[lower][0] + levels[upper][0]) // 2)
    canvas.label(tech.METAL2, "G2", right_x, (levels[lower][1] + levels[upper][1]) // 2)
    return canvas.cell


def cc_pair_plain(layout, sizes, name="cc_pair_plain"):
    """M1 beside M2 in one row sharing the middle source, no dummies, p+ ring."""
    device = _pair_devices(sizes)
    cell, unit = devices.mos_unit(layout, device)
    canvas = Canvas(layout, name)
    count = device.units
    row = Row(unit, 0, -unit.activ.bottom, 2 * count)
    row.place(canvas, cell)
    half = row.column_width // 2

    # gates of each device joined by a poly bar with one contact per gate
    bar_y = row.top + tech.dbu(tech.M1_B) + GATE_PAD // 2
    poly_top = bar_y + tech.dbu(tech.CNT_A) // 2 + tech.dbu(tech.CNT_D)
    gate_half = unit.gates[0].width() // 2
    for first, label in ((0, "G1"), (count, "G2")):
        gates = [row.gate(index) for index in range(first, first + count)]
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
        columns = range(first + 1, first + count, 2)
        drains = [row.column(index) for index in columns]
        for index, x in zip(columns, drains):
            row.column_wire(canvas, index, drain_y, row.bottom)
            canvas.via1(x, drain_y)
        canvas.track2(drain_y, drains[0], drains[-1])
        canvas.label(tech.METAL2, label, (drains[0] + drains[-1]) // 2, drain_y)
    for index in range(0, 2 * count + 1, 2):
        row.column_wire(canvas, index, source_bottom, row.bottom)
    canvas.box(tech.METAL1, row.column(0) - half, source_bottom, row.column(2 * count) + half, source_top)
    canvas.label(tech.METAL1, "S", row.column(count), (source_bottom + source_top) // 2)

    # oxide and ring; the source bar is wider than 0.3 um, so it keeps M1.e from the ring
    wiring = kdb.Box(row.x, source_bottom - tech.dbu(tech.M1_E), row.x + row.width, row.top)
    oxide_and_ring(canvas, wiring)
    return canvas.cell
