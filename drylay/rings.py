# Guard rings

import klayout.db as kdb

from drylay import tech

# ring Activ width holds one contact with Cnt.c enclosure on both sides
WIDTH = tech.dbu(tech.CNT_A + 2 * tech.CNT_C)
PITCH = tech.dbu(tech.CNT_A + tech.CNT_B)


def _frame(canvas, spec, inner, grow):
    outer = inner.enlarged(WIDTH + grow, WIDTH + grow)
    region = kdb.Region(outer) - kdb.Region(inner.enlarged(-grow, -grow))
    canvas.cell.shapes(canvas.layer(spec)).insert(region)
    return outer


def _contacts(canvas, start, stop, fixed, horizontal):
    """Contacts at the contact pitch, centres between start and stop."""
    span = stop - start
    count = span // PITCH + 1
    first = start + tech.grid_nm((span - (count - 1) * PITCH) // 2)
    size = tech.dbu(tech.CNT_A)
    for index in range(count):
        along = first + index * PITCH
        x, y = (along, fixed) if horizontal else (fixed, along)
        canvas.centred(tech.CONT, x, y, size, size)


def p_ring(canvas, inner):
    """Closed p+ substrate ring on Metal1 whose Activ starts at the inner box; returns the outer box of its pSD."""
    _frame(canvas, tech.ACTIV, inner, 0)
    _frame(canvas, tech.METAL1, inner, 0)
    outer = _frame(canvas, tech.PSD, inner, tech.dbu(tech.PSD_C1))

    # contacts on the four sides
    half = WIDTH // 2
    left, bottom, right, top = inner.left - half, inner.bottom - half, inner.right + half, inner.top + half
    _contacts(canvas, left, right, bottom, True)
    _contacts(canvas, left, right, top, True)
    _contacts(canvas, bottom + PITCH, top - PITCH, left, False)
    _contacts(canvas, bottom + PITCH, top - PITCH, right, False)
    return outer
