# Guard rings

import klayout.db as kdb

from drylay import tech

# ring Activ width holds one contact with Cnt.c enclosure on both sides
WIDTH = tech.dbu(tech.CNT_A + 2 * tech.CNT_C)
PITCH = tech.dbu(tech.CNT_A + tech.CNT_B)
CONTACT_CELL = "ring_contact"


def _frame(canvas, spec, inner, grow):
    outer = inner.enlarged(WIDTH + grow, WIDTH + grow)
    region = kdb.Region(outer) - kdb.Region(inner.enlarged(-grow, -grow))
    canvas.cell.shapes(canvas.layer(spec)).insert(region)
    return outer


def _contact_cell(layout):
    """One ring contact as a cell, placed in arrays to keep the GDS small."""
    cell = layout.cell(CONTACT_CELL)
    if cell is None:
        cell = layout.create_cell(CONTACT_CELL)
        half = tech.dbu(tech.CNT_A) // 2
        cell.shapes(layout.layer(*tech.CONT)).insert(kdb.Box(-half, -half, half, half))
    return cell


def _contacts(canvas, start, stop, fixed, horizontal):
    """Contacts at the contact pitch, centres between start and stop."""
    span = stop - start
    count = span // PITCH + 1
    first = start + tech.grid_nm((span - (count - 1) * PITCH) // 2)
    origin = kdb.Trans(first, fixed) if horizontal else kdb.Trans(fixed, first)
    step = kdb.Vector(PITCH, 0) if horizontal else kdb.Vector(0, PITCH)
    cell = _contact_cell(canvas.layout)
    canvas.cell.insert(kdb.CellInstArray(cell.cell_index(), origin, step, kdb.Vector(), count, 1))


def _ring(canvas, inner):
    """Activ and Metal1 frames whose inside is the inner box, with contacts on the four sides."""
    _frame(canvas, tech.ACTIV, inner, 0)
    _frame(canvas, tech.METAL1, inner, 0)
    half = WIDTH // 2
    left, bottom, right, top = inner.left - half, inner.bottom - half, inner.right + half, inner.top + half
    _contacts(canvas, left, right, bottom, True)
    _contacts(canvas, left, right, top, True)
    _contacts(canvas, bottom + PITCH, top - PITCH, left, False)
    _contacts(canvas, bottom + PITCH, top - PITCH, right, False)


def p_ring(canvas, inner):
    """Closed p+ substrate ring on Metal1 whose Activ starts at the inner box; returns the outer box of its pSD."""
    _ring(canvas, inner)
    return _frame(canvas, tech.PSD, inner, tech.dbu(tech.PSD_C1))


def n_ring(canvas, inner):
    """Closed n+ well ring on Metal1 whose Activ starts at the inner box, in an NWell over all it encloses; returns the outer box of the NWell."""
    _ring(canvas, inner)
    outer = inner.enlarged(WIDTH + tech.dbu(tech.NW_E), WIDTH + tech.dbu(tech.NW_E))
    canvas.cell.shapes(canvas.layer(tech.NWELL)).insert(outer)
    return outer
