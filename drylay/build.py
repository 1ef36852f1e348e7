# Layout build under KLayout

import os
import sys

import klayout.db as kdb

from drylay import arrays, attenuator, comparator, decoder, driver, generators, rows, sizing

# every primitive, and the blocks drawn from them
GENERATORS = dict(generators.GENERATORS, comparator=comparator.comparator, gain_decoder=decoder.gain_decoder,
                  attenuator=attenuator.attenuator, follower_pair=driver.follower_pair,
                  follower_pair_plain=driver.follower_pair_plain, vga_driver=driver.vga_driver)

# the second ring's cells, drawn from its own sizing table, as the Makefile's AGC_CELLS; every other
# cell is the comparator's
RING_CELLS = ("r2r_ladder", "r2r_ladder_plain", "gain_decoder", "attenuator", "follower_pair", "follower_pair_plain",
              "driver_mirror", "driver_mirror_plain", "vga_driver")
TABLES = {"comparator": "design/comparator.toml", "agc": "design/agc.toml"}


def table(name):
    """The sizing table of a cell, relative to the project's root."""
    return TABLES["agc" if name in RING_CELLS else "comparator"]


class BuildError(Exception):
    pass


def merge_shapes(layout):
    """Merge the boxes and polygons of each cell on each layer, which keeps the GDS small; texts stay."""
    for cell in layout.each_cell():
        if cell.is_library_cell() or cell.is_pcell_variant():
            continue
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            if shapes.is_empty():
                continue
            texts = [shape.text for shape in shapes.each() if shape.is_text()]
            merged = kdb.Region(shapes).merged()
            shapes.clear()
            shapes.insert(merged)
            for text in texts:
                shapes.insert(text)


def compact(layout, top):
    """Place repeated boxes and instances as arrays and merge the rest, with the same flat geometry."""
    arrays.static_devices(layout)
    arrays.place_boxes(layout, list(layout.each_cell()), top)
    merge_shapes(layout)
    arrays.place_instances(layout)


def draw(name, sizes):
    """Draw one cell in a layout of its own, with nothing but its tree."""
    if name not in GENERATORS:
        raise BuildError(f"unknown cell '{name}'; known: {', '.join(sorted(GENERATORS))}")
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = GENERATORS[name](layout, sizes, name)
    for other in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        other.prune_cell()
    return layout, top


def build(name, sizes, out_dir):
    """Draw one cell and write its GDS with the unit cells as children of one top cell."""
    layout, top = draw(name, sizes)
    compact(layout, top)
    path = os.path.join(out_dir, f"{name}.gds")
    # write unit cells as plain cells, without KLayout's PCell context, and without dates, so that a build repeats byte for byte
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(path, options)
    print(f"build: wrote {path} ({os.path.getsize(path)} bytes)")


def main(cells, sizes_path, out_dir):
    sizing.check_environment()
    sizes = sizing.read(sizes_path)
    os.makedirs(out_dir, exist_ok=True)
    for name in cells:
        build(name, sizes, out_dir)


# klayout -zz -r drylay/build.py -rd cells="..." -rd sizes=... -rd out=...
if "cells" in globals():
    try:
        main(globals()["cells"].split(), globals().get("sizes", "design/comparator.toml"), globals().get("out", "build/gds"))
    except (sizing.SizingError, rows.LayoutError, BuildError) as error:
        print(f"build: {error}", file=sys.stderr)
        sys.exit(1)
