# Common-centroid pairs

import klayout.db as kdb

from drylay import devices, netlist, rings, tech
from drylay.geometry import PAD1, PITCH2, Canvas
from drylay.rows import GATE_PAD, LayoutError, Row, dummy_tie, oxide_and_ring

PORTS = ("D1", "D2", "G1", "G2", "S", "VSS")

# sideways step of a drain riser that would meet the other row's stub
JOG = 600

# ring, ring net and whether one pSD must cover the rows, by device kind
KINDS = {"sg13_hv_nmos": (rings.p_ring, False), "sg13_hv_pmos": (rings.n_ring, True)}


class Nets:
    """Nets of a pair: drains and gates of the first and second device, their source and bulk."""

    def __init__(self, first, second):
        self.d1, self.g1, self.source, self.bulk = first
        self.d2, self.g2 = second[:2]
        self.source_on_ring = self.source == self.bulk


def members(sizes, cell):
    """Devices and wiring of a cell in the netlist writer's table, as a generator takes them."""
    return [(sizes[name], wiring) for name, wiring in netlist.CELLS[cell][1]]


def pair_devices(pair):
    """The unit device and the nets of two matched MOS devices; refuse what two rows cannot hold."""
    if len(pair) != 2:
        raise LayoutError(f"a pair needs two devices, not {len(pair)}")
    (first, first_wiring), (second, second_wiring) = pair
    for device in (first, second):
        if device.kind not in KINDS:
            raise LayoutError(f"{device.name} must be sg13_hv_nmos or sg13_hv_pmos, not {device.kind}")
        if device.series != 1:
            raise LayoutError(f"{device.name} has {device.series} units in series; a pair takes parallel units only")
    if first.kind != second.kind:
        raise LayoutError(f"{first.name} and {second.name} must both be {first.kind}")
    if (first.unit_w, first.unit_l, first.units) != (second.unit_w, second.unit_l, second.units):
        raise LayoutError(f"{first.name} and {second.name} must have the same unit size and count")
    if first.units % 2:
        raise LayoutError(f"{first.name} and {second.name} need an even unit count for two rows, not {first.units}")
    nets = Nets(first_wiring.nets, second_wiring.nets)
    if (nets.source, nets.bulk) != tuple(second_wiring.nets[2:]):
        raise LayoutError(f"{first.name} and {second.name} must share their source and bulk nets")
    if nets.d1 == nets.d2 or nets.g1 == nets.g2:
        raise LayoutError(f"{first.name} and {second.name} must have drains and gates of their own")
    return first, nets


def row_pattern(count, first="A", second="B"):
    """Unit order of one row, A BB AA BB ... so that every shared drain has one device."""
    return [first if ((index + 1) // 2) % 2 == 0 else second for index in range(count)]


def gate_net_pattern(count, first="A", second="B"):
    """Unit order of one row by gate net, first on the left half and second on the right.

    With an odd count a half, each half has one unit at its row end and pairs that share a
    drain, so the drains stay on the even columns as in row_pattern.
    """
    half = count // 2
    if count % 2 or half % 2 == 0:
        raise LayoutError(f"a row by gate net needs an odd number of units a half, not {count} in a row")
    return [first] * half + [second] * half


def _cover_implant(canvas):
    """One pSD over every unit, so that no pSD notch is left between rows."""
    implant = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layer(tech.PSD))).bbox()
    canvas.box(tech.PSD, implant.left, implant.bottom, implant.right, implant.top)


def common_centroid_pair(layout, name, pair, by_gate=False, ring=True):
    """Two rows, ABBA over BAAB, dummies at both ends, in a ring of the devices' kind on their bulk net.

    Sources join on a Metal2 track in the channel between the rows, or run out to the ring
    where the source net is the bulk net. With by_gate the rows hold A|B over B|A instead, so
    that the upper row's two gate nets need no track beyond each other. Without its ring the
    cell is drawn for a shared ring, its sources and dummies ending on its box.
    """
    device, nets = pair_devices(pair)
    ring, cover = KINDS[device.kind] if ring else (None, KINDS[device.kind][1])
    cell, unit = devices.mos_unit(layout, device)
    canvas = Canvas(layout, name)
    count = device.units
    gap = tech.dbu(tech.ACT_B)

    # channel between the rows, bottom to top: riser jogs, D2, S, D1 tracks; without
    # the S track the drain vias of one column still keep their Metal1 space
    jog_top = tech.dbu(tech.M1_A)
    track_d2 = jog_top + tech.dbu(tech.M1_B) + PAD1 // 2
    if nets.source_on_ring:
        track_s = None
        track_d1 = track_d2 + PAD1 + tech.dbu(tech.M1_B)
    else:
        track_s = track_d2 + PITCH2
        track_d1 = track_s + PITCH2
    channel = track_d1 + PAD1 // 2

    # rows: lower row BAAB at y = 0, upper row ABBA above the channel, a dummy at each end
    main_x = unit.activ.width() + gap
    lower = Row(unit, main_x, -unit.activ.bottom, count)
    upper = Row(unit, main_x, lower.y + unit.activ.height() + channel, count)
    pattern = gate_net_pattern if by_gate else row_pattern
    patterns = {upper: pattern(count, "A", "B"), lower: pattern(count, "B", "A")}
    right_x = main_x + upper.width + gap
    dummies = {}
    for row in (upper, lower):
        row.place(canvas, cell)
        dummies[row] = (Row(unit, 0, row.y, 1), Row(unit, right_x, row.y, 1))
        for dummy in dummies[row]:
            dummy.place(canvas, cell)

    # source columns run straight through the channel
    if track_s is not None:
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
            # step the lower D1 riser aside, towards the middle, to pass the upper D2 stub
            upper.column_wire(canvas, index, tracks["B"], upper.bottom)
            canvas.via1(x, tracks["B"])
            riser = x - JOG if 2 * index > count else x + JOG
            canvas.box(tech.METAL1, min(x, riser) - half, lower.top, max(x, riser) + half, lower.top + jog_top)
            canvas.box(tech.METAL1, riser - half, lower.top, riser + half, tracks["A"])
            canvas.via1(riser, tracks["A"])
            ends["A"].append(riser)
        ends["B"].append(x)
    for key in ("A", "B"):
        canvas.track2(tracks[key], min(ends[key]), max(ends[key]))

    # gates: the A tracks run left to the dummies, the B tracks right. A row whose two nets overlap
    # on the way to their ends has the near net beside its pads on Metal2 and the other beyond on
    # Metal3. In two ABBA rows the upper row has A near and the lower row B, so that each gate
    # net gets one near and one far track and the far one on Metal3 keeps its coupling low. By
    # gate net only the lower row overlaps, and A is near there, which leaves N3 and N4 of the
    # comparator with the same wiring.
    left_x = dummies[upper][0].gate(0)
    right_x = dummies[upper][1].gate(0)
    levels = {}
    for row, side in ((upper, 1), (lower, -1)):
        near = "A" if side > 0 or by_gate else "B"
        far = "B" if near == "A" else "A"
        gates = {"A": [], "B": []}
        for index, owner in enumerate(patterns[row]):
            gates[owner].append(row.gate(index))
        ends = {"A": (left_x, max(gates["A"])), "B": (min(gates["B"]), right_x)}
        apart = ends["A"][1] < ends["B"][0]
        level_near = level_far = None
        for index, owner in enumerate(patterns[row]):
            x = row.gate(index)
            level_near = row.gate_pad(canvas, index, side)
            level_far = level_near + side * PITCH2
            if owner == near or apart:
                canvas.via1(x, level_near)
            else:
                canvas.box(tech.METAL1, x - GATE_PAD // 2, level_near - side * GATE_PAD // 2,
                           x + GATE_PAD // 2, level_far + side * PAD1 // 2)
                canvas.via1(x, level_far)
                canvas.via2(x, level_far, island=True)
        canvas.track2(level_near, *ends[near])
        if apart:
            canvas.track2(level_near, *ends[far])
            levels[row] = {near: level_near, far: level_near}
            continue
        canvas.track3(level_far, *ends[far])
        canvas.via2(left_x if far == "A" else right_x, level_far)
        levels[row] = {near: level_near, far: level_far}

    # gate verticals over the dummies
    half = tech.dbu(tech.MN_A) // 2
    canvas.box(tech.METAL2, left_x - half, levels[lower]["A"] - half, left_x + half, levels[upper]["A"] + half)
    canvas.box(tech.METAL2, right_x - half, levels[lower]["B"] - half, right_x + half, levels[upper]["B"] + half)
    outer = {upper: max(levels[upper].values()), lower: min(levels[lower].values())}

    # oxide and ring, clear of the outer gate stubs
    space = PAD1 // 2 + tech.dbu(tech.M1_B)
    wiring = kdb.Box(main_x, outer[lower] - space, right_x, outer[upper] + space)
    if cover:
        _cover_implant(canvas)
    inner = oxide_and_ring(canvas, wiring, ring, nets.bulk)

    # sources out across the gate tracks to the ring
    if track_s is None:
        for index in range(1, count + 1, 2):
            upper.column_wire(canvas, index, upper.top, inner.top)
            lower.column_wire(canvas, index, inner.bottom, lower.bottom)

    # dummy gates, sources and drains on the ring
    for row, side in ((upper, 1), (lower, -1)):
        for dummy in dummies[row]:
            dummy_tie(canvas, dummy, side, inner.top if side > 0 else inner.bottom)

    # ports
    middle = (upper.column(0) + upper.column(count)) // 2
    canvas.label(tech.METAL2, nets.d1, middle, tracks["A"])
    canvas.label(tech.METAL2, nets.d2, middle, tracks["B"])
    if track_s is not None:
        canvas.label(tech.METAL2, nets.source, middle, source_y)
    canvas.label(tech.METAL2, nets.g1, left_x, (levels[lower]["A"] + levels[upper]["A"]) // 2)
    canvas.label(tech.METAL2, nets.g2, right_x, (levels[lower]["B"] + levels[upper]["B"]) // 2)
    return canvas.cell


def plain_pair(layout, name, pair):
    """The first device beside the second in one row sharing the middle source, no dummies, in its ring."""
    device, nets = pair_devices(pair)
    ring, cover = KINDS[device.kind]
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
    for first, label in ((0, nets.g1), (count, nets.g2)):
        gates = [row.gate(index) for index in range(first, first + count)]
        canvas.box(tech.GATPOLY, gates[0] - gate_half, row.top + tech.dbu(tech.GAT_C), gates[-1] + gate_half, poly_top)
        for x in gates:
            canvas.gate_contact(x, bar_y, GATE_PAD)
        canvas.box(tech.METAL1, gates[0] - GATE_PAD // 2, bar_y - GATE_PAD // 2, gates[-1] + GATE_PAD // 2, bar_y + GATE_PAD // 2)
        canvas.label(tech.METAL1, label, (gates[0] + gates[-1]) // 2, bar_y)

    # drains to Metal2 tracks below the row
    drain_y = row.bottom - tech.dbu(tech.M1_B) - PAD1 // 2
    for first, label in ((0, nets.d1), (count, nets.d2)):
        columns = range(first + 1, first + count, 2)
        drains = [row.column(index) for index in columns]
        for index, x in zip(columns, drains):
            row.column_wire(canvas, index, drain_y, row.bottom)
            canvas.via1(x, drain_y)
        canvas.track2(drain_y, drains[0], drains[-1])
        canvas.label(tech.METAL2, label, (drains[0] + drains[-1]) // 2, drain_y)
    if cover:
        _cover_implant(canvas)

    # sources on the ring: straight down across the drain tracks
    if nets.source_on_ring:
        wiring = kdb.Box(row.x, drain_y - PAD1 // 2 - tech.dbu(tech.M1_B), row.x + row.width, row.top)
        inner = oxide_and_ring(canvas, wiring, ring, nets.bulk)
        for index in range(0, 2 * count + 1, 2):
            row.column_wire(canvas, index, inner.bottom, row.bottom)
        return canvas.cell

    # sources to a Metal1 bar beneath the drains; the bar is wider than 0.3 um, so it keeps M1.e from the ring
    source_top = drain_y - PAD1 // 2 - tech.dbu(tech.M1_B)
    source_bottom = source_top - 2 * tech.dbu(tech.M1_A)
    for index in range(0, 2 * count + 1, 2):
        row.column_wire(canvas, index, source_bottom, row.bottom)
    canvas.box(tech.METAL1, row.column(0) - half, source_bottom, row.column(2 * count) + half, source_top)
    canvas.label(tech.METAL1, nets.source, row.column(count), (source_bottom + source_top) // 2)
    wiring = kdb.Box(row.x, source_bottom - tech.dbu(tech.M1_E), row.x + row.width, row.top)
    oxide_and_ring(canvas, wiring, ring, nets.bulk)
    return canvas.cell


def cc_pair(layout, sizes, name="cc_pair", ring=True):
    """M1 and M2 in two rows, ABBA over BAAB, dummies at both ends, p+ ring."""
    return common_centroid_pair(layout, name, members(sizes, "cc_pair"), ring=ring)


def cc_pair_plain(layout, sizes, name="cc_pair_plain"):
    """M1 beside M2 in one row sharing the middle source, no dummies, p+ ring."""
    return plain_pair(layout, name, members(sizes, "cc_pair_plain"))


def out_pair(layout, sizes, name="out_pair", ring=True):
    """M7 and M8 in two rows by gate net, A|B over B|A, dummies at both ends, sources on the n+ ring."""
    return common_centroid_pair(layout, name, members(sizes, "out_pair"), by_gate=True, ring=ring)


def out_pair_plain(layout, sizes, name="out_pair_plain"):
    """M7 beside M8 in one row, no dummies, sources on the n+ ring."""
    return plain_pair(layout, name, members(sizes, "out_pair_plain"))
