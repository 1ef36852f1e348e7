# Layout build under KLayout

import os
import sys

import klayout.db as kdb

from drylay import cluster, load_array, mirror, pair, resistor_array, rows, sizing

GENERATORS = {
    "cc_pair": pair.cc_pair,
    "cc_pair_plain": pair.cc_pair_plain,
    "tail_mirror": mirror.tail_mirror,
    "tail_mirror_plain": mirror.tail_mirror_plain,
    "load_array": load_array.load_array,
    "load_array_plain": load_array.load_array_plain,
    "res_array": resistor_array.res_array,
    "res_array_plain": resistor_array.res_array_plain,
    "out_pair": pair.out_pair,
    "out_pair_plain": pair.out_pair_plain,
    "out_mirror": mirror.out_mirror,
    "out_mirror_plain": mirror.out_mirror_plain,
    "bias_mirror": mirror.bias_mirror,
    "bias_mirror_plain": mirror.bias_mirror_plain,
    "bias_nmos": cluster.from_table("bias_nmos"),
    "startup_pmos": cluster.from_table("startup_pmos"),
    "inverters": cluster.from_table("inverters"),
}


def build(name, sizes, out_dir):
    """Draw one cell and write its GDS with the unit cells as children of one top cell."""
    if name not in GENERATORS:
        raise SystemExit(f"build: unknown cell '{name}'; known: {', '.join(sorted(GENERATORS))}")
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = GENERATORS[name](layout, sizes, name)
    for other in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
        other.prune_cell()
    path = os.path.join(out_dir, f"{name}.gds")
    # write unit cells as plain cells, without KLayout's PCell context
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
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
    except (sizing.SizingError, rows.LayoutError) as error:
        print(f"build: {error}", file=sys.stderr)
        sys.exit(1)
