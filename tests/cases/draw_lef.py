# LEF writer cases

import os
import sys

import klayout.db as kdb

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))
from drylay import tech  # noqa: E402

# NWell frame that sets the bounding box, nm; its lower left corner is off the origin
FRAME = kdb.Box(-2000, -1000, 12000, 8000)
# Metal3 pads of the top cell and the label point on each, nm
PADS = {
    "INP": (kdb.Box(0, 0, 600, 400), (300, 200)),
    "INN": (kdb.Box(0, 1000, 600, 1400), (300, 1200)),
    "OUT": (kdb.Box(8000, 500, 8600, 900), (8300, 700)),
    "VDD": (kdb.Box(3000, 4000, 5500, 4600), (4000, 4300)),
    "VSS": (kdb.Box(3000, 6000, 3600, 6600), (3300, 6300)),
}
# VSS runs on from its pad as a Metal3 strap to the right, nm
VSS_STRAP = kdb.Box(3600, 6200, 7000, 6400)


def draw(labels=None, out_layer=tech.METAL3_TEXT, slanted=False, dbu=0.001):
    """A stand-in block named comparator with a child of Metal1 and Metal2, Metal3 pads and a Metal4 strap."""
    layout = kdb.Layout()
    layout.dbu = dbu
    scale = 0.001 / dbu
    top = layout.create_cell("comparator")
    child = layout.create_cell("wiring")

    def box(cell, spec, shape):
        cell.shapes(layout.layer(*spec)).insert(shape.transformed(kdb.ICplxTrans(scale)))

    # Child wiring, placed twice
    box(child, tech.METAL1, kdb.Box(0, 0, 2000, 300))
    box(child, tech.METAL2, kdb.Box(1700, 0, 2000, 2000))
    if slanted:
        polygon = kdb.Polygon([kdb.Point(0, 2500), kdb.Point(500, 3000), kdb.Point(1000, 3000), kdb.Point(500, 2500)])
        child.shapes(layout.layer(*tech.METAL2)).insert(polygon.transformed(kdb.ICplxTrans(scale)))
    for x in (1000, 5000):
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(int(x * scale), int(2000 * scale))))

    # Top-cell frame, pads, strap and labels
    box(top, tech.NWELL, FRAME)
    for port, (pad, _) in PADS.items():
        box(top, tech.METAL3, pad)
    box(top, tech.METAL3, VSS_STRAP)
    box(top, tech.METAL4, kdb.Box(9000, -500, 9400, 7500))
    for port in labels if labels is not None else PADS:
        x, y = PADS[port][1]
        layer = out_layer if port == "OUT" else tech.METAL3_TEXT
        top.shapes(layout.layer(*layer)).insert(kdb.Text(port, kdb.Trans(int(x * scale), int(y * scale))))
    return layout


CASES = {
    "lef_block": {},
    "lef_no_out_label": {"labels": ["INP", "INN", "VDD", "VSS"]},
    "lef_out_on_metal4": {"out_layer": tech.METAL4_TEXT},
    "lef_out_twice": {"labels": ["INP", "INN", "OUT", "OUT", "VDD", "VSS"]},
    "lef_slanted": {"slanted": True},
    "lef_half_nm": {"dbu": 0.0005},
}


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, options in CASES.items():
        path = os.path.join(folder, f"{name}.gds")
        draw(**options).write(path)
        print(f"draw_lef: wrote {path}")
    garbled = os.path.join(folder, "lef_garbled.gds")
    with open(garbled, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58not a stream file")
    print(f"draw_lef: wrote {garbled}")


if __name__ == "__main__":
    main(sys.argv[1])
