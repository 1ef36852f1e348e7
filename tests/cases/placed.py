# Primitives placed in a top cell

import argparse
import pathlib
import sys

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from drylay import build, sizing, tech  # noqa: E402

SIZES = ROOT / "design" / "comparator.toml"

# space between placed cells, nm
GAP = 3500
# strap tracks below a cell's box, VSS above VDD, nm
TRACK_BELOW = {"VSS": 1000, "VDD": 2000}
# Metal1 stub and Metal2 track width, Via1 size, nm
WIDTH = 300
VIA = 190
# supply spines: distance from the cells and width, wide enough for the wide-metal space (Mn.e), nm
SPINE = 2000
SPINE_WIDTH = 1000
# stub distance from the ring's left corner, nm
STUB_FROM_CORNER = 1000
# rightmost edge of a shelf of the block, nm
SHELF = 44000

# the comparator stand-in: ten primitives in shelves
BLOCK = ("load_array", "tail_mirror", "tail_mirror_plain", "bias_mirror", "out_pair", "cc_pair",
         "cc_pair_plain", "out_mirror", "out_mirror_plain", "res_array")

# cc_pair's own labels and the nets of the comparator on them
PAIR_NETS = {"D1": "N3", "D2": "N4", "G1": "INP", "G2": "INN", "S": "TAIL", "VSS": "VSS"}


class Placed:
    """One primitive in the block: its child cell, its place and its rings in block coordinates."""

    def __init__(self, name, cell, trans, rings):
        self.name, self.cell, self.trans, self.rings = name, cell, trans, rings

    @property
    def box(self):
        return self.cell.bbox().transformed(self.trans)


def rings_of(layout, cell):
    """Closed tap loops of a cell: (kind, outer box), p+ outside NWell and n+ in it."""
    def flat(spec):
        index = layout.find_layer(*spec)
        return kdb.Region(cell.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()

    activ, psd, nwell = flat(tech.ACTIV), flat(tech.PSD), flat(tech.NWELL)
    found = []
    for kind, taps in (("p+", (activ & psd) - nwell), ("n+", (activ - psd) & nwell)):
        found += [(kind, polygon.bbox()) for polygon in taps.merged().each() if polygon.holes()]
    return found


class Block:
    """A top cell that places primitives drawn by drylay's generators and straps their rings."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.sizes = sizing.read(SIZES)
        self.placed = []
        self.tracks = {"VSS": [], "VDD": []}

    def place(self, primitive, x, y):
        """Draw a primitive and place it with its box's lower left corner at (x, y) nm."""
        source = kdb.Layout()
        source.dbu = self.layout.dbu
        drawn = build.GENERATORS[primitive](source, self.sizes, primitive)
        child = self.layout.create_cell(primitive)
        child.copy_tree(drawn)
        box = child.bbox()
        trans = kdb.Trans(x - box.left, y - box.bottom)
        self.top.insert(kdb.CellInstArray(child.cell_index(), trans))
        rings = [(kind, ring.transformed(trans)) for kind, ring in rings_of(self.layout, child)]
        placed = Placed(primitive, child, trans, rings)
        self.placed.append(placed)
        return placed

    def shape(self, spec, box):
        self.top.shapes(self.layout.layer(*spec)).insert(box)

    def label(self, spec, name, x, y):
        self.top.shapes(self.layout.layer(*spec)).insert(kdb.Text(name, kdb.Trans(x, y)))

    def strap(self, placed, net):
        """A Metal1 stub from the bottom side of each ring of a cell down to a Via1 on its Metal2 track."""
        y = placed.box.bottom - TRACK_BELOW[net]
        for _, ring in placed.rings:
            x = ring.left + STUB_FROM_CORNER + (0 if net == "VSS" else WIDTH + 2 * VIA)
            self.shape(tech.METAL1, kdb.Box(x - WIDTH // 2, y - WIDTH // 2, x + WIDTH // 2, ring.bottom + WIDTH))
            self.shape(tech.VIA1, kdb.Box(x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2))
            self.tracks[net].append((x, y))

    def spines(self, labels=("VSS", "VDD")):
        """Metal2 tracks from the stubs to a VSS spine left of the cells and a VDD spine right of them, labelled."""
        cells = kdb.Box()
        for placed in self.placed:
            cells += placed.box
        bottom = cells.bottom - max(TRACK_BELOW.values()) - WIDTH
        for net, spine in (("VSS", cells.left - SPINE), ("VDD", cells.right + SPINE)):
            for x, y in self.tracks[net]:
                self.shape(tech.METAL2, kdb.Box(min(x, spine) - WIDTH // 2, y - WIDTH // 2,
                                                max(x, spine) + WIDTH // 2, y + WIDTH // 2))
            self.shape(tech.METAL2, kdb.Box(spine - SPINE_WIDTH // 2, bottom, spine + SPINE_WIDTH // 2, cells.top))
            if net in labels:
                self.label(tech.METAL2_TEXT, net, spine, (bottom + cells.top) // 2)

    def copy_labels(self, placed, nets, leave_out=()):
        """Top-level labels at the points of a child's own labels, renamed by nets."""
        for text_spec in (tech.METAL1_TEXT, tech.METAL2_TEXT):
            index = self.layout.find_layer(*text_spec)
            if index is None:
                continue
            for shape in placed.cell.shapes(index).each():
                if shape.is_text() and shape.text_string not in leave_out:
                    point = placed.trans * kdb.Point(shape.text.x, shape.text.y)
                    self.label(text_spec, nets.get(shape.text_string, shape.text_string), point.x, point.y)

    def write(self, path):
        self.layout.write(str(path))
        print(f"placed: wrote {path} ({self.top.name}, {len(self.placed)} cells)")
        return path


def stacked(name, primitives):
    """Primitives one above the other, GAP apart."""
    block = Block(name)
    y = 0
    for primitive in primitives:
        y = block.place(primitive, 0, y).box.top + GAP
    return block


def strapped(name, primitives, leave_out=(), to_vss=()):
    """Stacked primitives with each ring strapped to its supply; leave_out skips cells, to_vss straps n+ rings to VSS."""
    block = stacked(name, primitives)
    for index, placed in enumerate(block.placed):
        if index in leave_out:
            continue
        for kind in sorted({kind for kind, _ in placed.rings}):
            net = "VSS" if kind == "p+" or index in to_vss else "VDD"
            block.strap(placed, net)
    block.spines()
    return block


def comparator(name="comparator"):
    """The ten primitives in shelves, res_array standing at the right, every ring strapped."""
    block = Block(name)
    x, y, row_top = 0, 0, 0
    for primitive in BLOCK[:-1]:
        source = kdb.Layout()
        width = build.GENERATORS[primitive](source, block.sizes, primitive).bbox().width()
        if x and x + width > SHELF:
            x, y = 0, row_top + GAP
        placed = block.place(primitive, x, y)
        x, row_top = placed.box.right + GAP, max(row_top, placed.box.top)
    block.place(BLOCK[-1], SHELF + GAP, 0)
    for placed in block.placed:
        for kind in sorted({kind for kind, _ in placed.rings}):
            block.strap(placed, "VSS" if kind == "p+" else "VDD")
    block.spines()
    return block


def placed_pair(name="placed_pair", nets=PAIR_NETS, leave_out=(), at=(5000, 7000)):
    """cc_pair in a top cell, with the top cell's own labels on the points of the pair's labels."""
    block = Block(name)
    placed = block.place("cc_pair", *at)
    block.copy_labels(placed, nets, leave_out)
    return block


CASES = {
    "two_tails": lambda: strapped("two_tails", ["tail_mirror", "tail_mirror"]),
    "two_tails_one_open": lambda: strapped("two_tails_one_open", ["tail_mirror", "tail_mirror"], leave_out=(1,)),
    "tail_and_pmos_on_vss": lambda: strapped("tail_and_pmos_on_vss", ["tail_mirror", "out_pair"], to_vss=(1,)),
    "comparator": comparator,
    "placed_pair": placed_pair,
    "placed_pair_no_tail": lambda: placed_pair("placed_pair_no_tail", leave_out=("S",)),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Place drylay's primitives in top cells and strap their rings.")
    parser.add_argument("folder")
    parser.add_argument("cases", nargs="*", metavar="CASE", help=f"one of {', '.join(sorted(CASES))}; all when none is named")
    args = parser.parse_args(argv)
    unknown = sorted(set(args.cases) - set(CASES))
    if unknown:
        parser.error(f"no case {', '.join(unknown)}")
    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in args.cases or sorted(CASES):
        CASES[name]().write(folder / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
