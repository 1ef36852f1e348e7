# GDS reading for the checks

import os

import klayout.db as kdb


def read_cell(path, cell_name, error):
    """Read a GDS and return its layout and the named cell; raise error when either is missing or unreadable."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise error(f"{path}: unreadable GDS ({str(problem).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise error(f"{path}: no cell '{cell_name}' (top cells: {tops})")
    return layout, cell
