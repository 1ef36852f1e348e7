# GDS file limits

import argparse
import glob
import os
import sys

import klayout.db as kdb

# largest GDS kept, bytes (50 KB)
MAX_BYTES = 50 * 1024


def problems(path):
    """Reasons why one GDS breaks the file limits; empty when it keeps them."""
    if not os.path.isfile(path):
        return [f"{path}: no such file"]
    found = []
    size = os.path.getsize(path)
    if size >= MAX_BYTES:
        found.append(f"{path}: {size} bytes, the limit is under {MAX_BYTES}")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        return found + [f"{path}: unreadable GDS ({str(error).splitlines()[0]})"]
    tops = sorted(cell.name for cell in layout.top_cells())
    if len(tops) != 1:
        found.append(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}), one is allowed")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drylay.checks.gds", description="Check that each GDS has one top cell and stays under 50 KB.")
    parser.add_argument("pattern", nargs="?", default="build/gds/*.gds")
    args = parser.parse_args(argv)
    paths = sorted(glob.glob(args.pattern))
    if not paths:
        print(f"gds: no file matches {args.pattern}", file=sys.stderr)
        return 1
    failed = 0
    for path in paths:
        found = problems(path)
        for line in found:
            print(f"gds: FAIL {line}")
        if not found:
            print(f"gds: pass {path} ({os.path.getsize(path)} bytes)")
        failed += bool(found)
    print(f"gds: {len(paths) - failed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
