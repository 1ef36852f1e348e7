# Tail current mirror

import klayout.db as kdb

from drylay import devices, tech
from drylay.geometry import Canvas
from drylay.rows import GATE_PAD, LayoutError, Row, dummy_tie, oxide_and_ring

PORTS = ("IREF", "TAIL", "VSS")


def _mirror_devices(sizes):
    diode, tail = sizes["MTD"], sizes["MT"]
    for device in (diode, tail):
        if device.kind != "sg13_hv_nmos":
            raise LayoutError(f"{device.name} must be sg13_hv_nmos, not {device.kind}")
        if device.units % 2:
            raise LayoutError(f"{device.name} needs an even unit count to share drains in pairs, not {device.units}")
    if (diode.unit_w, diode.unit_l) != (tail.unit_w, tail.unit_l):
        raise LayoutError("MTD and MT must be built from the same unit")
    return diode, tail


def mirror_pattern(tail_pairs, diode_pairs):
    """Owner of each drain-sharing pair along the row, symmetric about its middle."""
    if tail_pairs % 2 == 0:
        outer, inner = ("T", tail_pairs), ("D", diode_pairs)
    elif diode_pairs % 2 == 0:
        outer, inner = ("D", diode_pairs), ("T", tail_pairs)
    else:
        raise LayoutError(f"{tail_pairs} tail pairs and {diode_pairs} diode pairs have no common centre in one row")
    half = outer[0] * (outer[1] // 2)
    return half + inner[0] * inner[1] + half


def _mirror(layout, sizes, name, pairs, dummies):
    """One row of abutted units in drain-sharing pairs, gates on a poly bar, sources to the ring."""
    diode, _ = _mirror_devices(sizes)
    cell, unit = devices.mos_unit(layout, diode)
    canvas = Canvas(layout, name)
    first = 1 if dummies else 0
    count = 2 * len(pairs)
    row = Row(unit, 0, -unit.activ.bottom, count + 2 * first)
    row.place(canvas, cell)
    half = row.column_width // 2

    # gates joined by a poly bar above the row, one contact a gate, on a Metal1 bar
    gates = [row.gate(first + index) for index in range(count)]
    bar_y = row.top + tech.dbu(tech.M1_B) + GATE_PAD // 2
    poly_top = bar_y + tech.dbu(tech.CNT_A) // 2 + tech.dbu(tech.CNT_D)
    gate_half = unit.gates[0].width() // 2
    canvas.box(tech.GATPOLY, gates[0] - gate_half, row.top + tech.dbu(tech.GAT_C), gates[-1] + gate_half, poly_top)
    for x in gates:
        canvas.gate_contact(x, bar_y, GATE_PAD)
    canvas.box(tech.METAL1, gates[0] - GATE_PAD // 2, bar_y - GATE_PAD // 2, gates[-1] + GATE_PAD // 2, bar_y + GATE_PAD // 2)
    canvas.label(tech.METAL1, "IREF", (gates[0] + gates[-1]) // 2, bar_y)

    # diode drains up into the gate bar, tail drains onto a Metal2 track across the row
    track_y = (row.bottom + row.top) // 2
    tail_drains = []
    for pair, owner in enumerate(pairs):
        column = first + 2 * pair + 1
        if owner == "D":
            row.column_wire(canvas, column, row.bottom, bar_y)
        else:
            canvas.via1(row.column(column), track_y)
            tail_drains.append(row.column(column))
    canvas.track2(track_y, tail_drains[0], tail_drains[-1])
    canvas.label(tech.METAL2, "TAIL", tail_drains[len(tail_drains) // 2], track_y)

    # oxide and ring clear of the gate bar
    wiring = kdb.Box(row.x, row.bottom, row.x + row.width, bar_y + GATE_PAD // 2 + tech.dbu(tech.M1_B))
    inner = oxide_and_ring(canvas, wiring)

    # sources down to the ring
    for column in range(first, first + count + 1, 2):
        row.column_wire(canvas, column, inner.bottom, row.bottom)

    # dummy gates, sources and drains on the ring
    if dummies:
        for index in (0, count + 1):
            dummy = Row(unit, row.x + index * row.pitch, row.y, 1)
            dummy_tie(canvas, dummy, 1, inner.top)
    return canvas.cell


def tail_mirror(layout, sizes, name="tail_mirror"):
    """MTD and MT in one row on a common centre, a dummy at both ends, p+ ring."""
    diode, tail = _mirror_devices(sizes)
    return _mirror(layout, sizes, name, mirror_pattern(tail.units // 2, diode.units // 2), True)


def tail_mirror_plain(layout, sizes, name="tail_mirror_plain"):
    """MT beside MTD in one row, no dummies, p+ ring."""
    diode, tail = _mirror_devices(sizes)
    return _mirror(layout, sizes, name, "T" * (tail.units // 2) + "D" * (diode.units // 2), False)
