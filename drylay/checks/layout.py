# GDS reading for the checks

import argparse
import os
import sys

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


def command(name, description, measure, report, error, argv=None):
    """Run a check on GDS and CELL from the command line: 0 when it passes, 1 when it fails, 2 when it cannot run."""
    parser = argparse.ArgumentParser(prog=f"python3 -m drylay.checks.{name}", description=description)
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        result = measure(args.gds, args.cell)
    except error as problem:
        print(f"{name}: error: {problem}", file=sys.stderr)
        return 2
    for line in report(result):
        print(line)
    return 0 if result.passed else 1
