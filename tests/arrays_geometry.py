# Flat geometry before and after the array pass

import os

import klayout.db as kdb

from drylay import arrays, build, sizing

# the comparator's table and the second ring's, by the path that build.table names
tables = {build.TABLES["comparator"]: sizing.read(globals()["sizes"]), build.TABLES["agc"]: sizing.read(globals()["ring_sizes"])}
folder = globals()["out"]
os.makedirs(folder, exist_ok=True)

for name in globals()["cells"].split():
    layout, top = build.draw(name, tables[build.table(name)])
    before = arrays.flat(top)

    # Compact, write and read back, as make does
    build.compact(layout, top)
    path = os.path.join(folder, f"{name}.gds")
    options = kdb.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
    written = kdb.Layout()
    written.read(path)
    after = arrays.flat(written.cell(name))

    found = arrays.differences(before, after)
    size = os.path.getsize(path)
    if found:
        print(f"arrays: {name} differs, {size} bytes: {'; '.join(found)}", flush=True)
    else:
        print(f"arrays: {name} same on {sum(not region.is_empty() for region in before[0].values())} layers and {len(before[1])} texts, {size} bytes", flush=True)
