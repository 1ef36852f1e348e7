# Series chain for the centroid check

import pathlib
import sys

import klayout.db as kdb

ROOT = pathlib.Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from drylay import tech  # noqa: E402

# links: gate length and the diffusion between two gates, nm
GATE = 1000
INNER = 500
END = 1000
HEIGHT = 1000
# poly bar above the Activ, which joins the gates
BAR_Y = 1500
BAR_H = 300


def draw(path, name="chain", links=4):
    """One Activ strip crossed by LINKS gates on one poly bar, contacts only at both ends.

    The left end is labelled START, the right end VDD and the bar A, so the diffusions
    between the gates are nets without a label. Gate k spans x = 1000 + 1500 k to
    2000 + 1500 k nm and y = 0 to 1000 nm.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    def box(spec, left, bottom, right, top):
        cell.shapes(layout.layer(*spec)).insert(kdb.Box(left, bottom, right, top))

    def label(spec, text, x, y):
        cell.shapes(layout.layer(*spec)).insert(kdb.Text(text, kdb.Trans(x, y)))

    right = END + links * GATE + (links - 1) * INNER + END
    box(tech.ACTIV, 0, 0, right, HEIGHT)
    for index in range(links):
        left = END + index * (GATE + INNER)
        box(tech.GATPOLY, left, -200, left + GATE, BAR_Y + BAR_H)
    box(tech.GATPOLY, END, BAR_Y, right - END, BAR_Y + BAR_H)

    # end contacts and the bar contact, each on its labelled Metal1 pad
    for x, y, net in ((END // 2, HEIGHT // 2, "START"), (right - END // 2, HEIGHT // 2, "VDD"),
                      (right // 2, BAR_Y + BAR_H // 2, "A")):
        box(tech.CONT, x - 80, y - 80, x + 80, y + 80)
        box(tech.METAL1, x - 150, y - 150, x + 150, y + 150)
        label(tech.METAL1_TEXT, net, x, y)
    layout.write(str(path))
    print(f"chain: wrote {path} ({links} links)")
    return path


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/cases/chain.gds")
