# Layout picture

import os
import sys

import klayout.db as kdb
import klayout.lay as lay

# klayout -zz -r doc/picture.py -rd gds=build/gds/comparator.gds -rd out=doc/comparator.png
gds = globals().get("gds", "build/gds/comparator.gds")
out = globals().get("out", "doc/comparator.png")
width = int(globals().get("width", "1200"))
if not os.path.isfile(gds):
    print(f"picture: no {gds}; run make first", file=sys.stderr)
    sys.exit(1)

# show every layer with the kit's colours, all levels down
view = lay.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.isfile(properties):
    view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

# keep the block's aspect ratio
box = view.active_cellview().cell.dbbox()
height = max(1, round(width * box.height() / box.width()))
view.save_image(out, width, height)
print(f"picture: wrote {out} ({width} x {height} pixels, {os.path.getsize(out)} bytes)")
