# Wide-metal spacing drawn cases

import pathlib
import sys

import klayout.db as kdb

if __name__ == "__main__":
    sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from drylay import tech
from drylay.checks import wide_space

# narrowest legal neighbour of each layer, um (M1.a, Mn.a, TM2.a)
NEIGHBOUR = {"Metal1": tech.M1_A, "Metal2": tech.MN_A, "Metal3": tech.MN_A, "Metal4": tech.MN_A,
             "Metal5": tech.MN_A, "TopMetal2": 2.0}
STEP = tech.GRID
# run beside the wide line in the cases that vary space or width, beyond the rule's run
EXTRA_RUN = 0.5


def polygon(cell, spec, points):
    """Draw a polygon given by its corners in um."""
    layer = cell.layout().layer(*spec)
    cell.shapes(layer).insert(kdb.Polygon([kdb.Point(tech.dbu(x), tech.dbu(y)) for x, y in points]))


def box(cell, spec, left, bottom, right, top):
    polygon(cell, spec, [(left, bottom), (left, top), (right, top), (right, bottom)])


def pair(cell, rule, width, space, run):
    """A wide line along x and a narrow neighbour above it, facing it over the run."""
    length = run + 2.0
    box(cell, rule.spec, 0.0, 0.0, length, width)
    bottom = width + space
    box(cell, rule.spec, 1.0, bottom, 1.0 + run, bottom + NEIGHBOUR[rule.layer])


def sweeps(rule):
    """Cases 5 nm each side of the rule's space, run and width; name to (width, space, run, fails)."""
    width, space, run = rule.width + STEP, rule.space - STEP, rule.run + EXTRA_RUN
    return {
        "space_inside": (width, space, run, True),
        "space_at": (width, rule.space, run, False),
        "space_outside": (width, rule.space + STEP, run, False),
        "run_under": (width, space, rule.run - STEP, False),
        "run_at": (width, space, rule.run, False),
        "run_over": (width, space, rule.run + STEP, True),
        "width_under": (rule.width - STEP, space, run, False),
        "width_at": (rule.width, space, run, False),
        "width_over": (width, space, run, True),
    }


def cell_name(rule, kind):
    return f"{rule.name.replace('.', '')}_{kind}"


def sweep_cases():
    """Cell name to (rule, width, space, run, fails)."""
    return {cell_name(rule, kind): (rule, *values) for rule in wide_space.RULES for kind, values in sweeps(rule).items()}


M1 = tech.METAL1
TM2 = tech.TOPMETAL2


def margin_080(cell):
    """0.5 um line, neighbour 0.30 um away over 2 um."""
    box(cell, M1, 0.0, 0.0, 4.0, 0.5)
    box(cell, M1, 1.0, 0.8, 3.0, 0.96)


def closer_below(cell):
    box(cell, M1, 0.0, 0.0, 4.0, 0.5)
    box(cell, M1, 1.0, 0.8, 3.0, 0.96)
    box(cell, M1, 1.0, -0.42, 3.0, -0.26)


def closer_above(cell):
    box(cell, M1, 0.0, 0.0, 4.0, 0.5)
    box(cell, M1, 1.0, 0.76, 3.0, 0.92)
    box(cell, M1, 1.0, -0.46, 3.0, -0.30)


def ten_micron_rule_sets_margin(cell):
    """12 um line, neighbour 0.65 um away over 12 um: M1.f leaves less margin than M1.e."""
    box(cell, M1, 0.0, 0.0, 14.0, 12.0)
    box(cell, M1, 1.0, 12.65, 13.0, 12.81)


def jogged_neighbour(cell):
    """Neighbour 0.20 um away for 0.6 um, then 0.21 um away for 0.6 um."""
    box(cell, M1, 0.0, 0.0, 4.0, 0.5)
    polygon(cell, M1, [(1.0, 0.70), (1.0, 0.9), (2.2, 0.9), (2.2, 0.71), (1.6, 0.71), (1.6, 0.70)])


def notched_neighbour(cell):
    """Neighbour 0.20 um away for 0.6 um, 0.30 um for 0.2 um, 0.20 um for 0.6 um."""
    box(cell, M1, 0.0, 0.0, 4.0, 0.5)
    polygon(cell, M1, [(1.0, 0.70), (1.0, 1.0), (2.4, 1.0), (2.4, 0.70), (1.8, 0.70), (1.8, 0.80), (1.6, 0.80), (1.6, 0.70)])


def jogged_wide_side(cell):
    """Wide line whose top steps up 5 nm halfway along a straight neighbour."""
    polygon(cell, M1, [(0.0, 0.0), (0.0, 0.5), (2.0, 0.5), (2.0, 0.505), (4.0, 0.505), (4.0, 0.0)])
    box(cell, M1, 1.4, 0.715, 2.6, 0.875)


def short_wide_line(cell):
    """Wide line 0.995 um long beside a long neighbour."""
    box(cell, M1, 0.0, 0.0, 0.995, 0.5)
    box(cell, M1, -2.0, 0.715, 3.0, 0.875)


def long_wide_line(cell):
    """Wide line 1.005 um long beside a long neighbour."""
    box(cell, M1, 0.0, 0.0, 1.005, 0.5)
    box(cell, M1, -2.0, 0.715, 3.0, 0.875)


def facing_line_end(cell):
    """The 1.2 um wide end of a second line faces the side of a wide line."""
    box(cell, M1, 0.0, 0.0, 4.0, 0.5)
    box(cell, M1, 1.0, 0.715, 2.2, 3.0)


def two_wide_lines(cell):
    """Two 0.5 um lines 0.215 um apart over 2 um."""
    box(cell, M1, 0.0, 0.0, 4.0, 0.5)
    box(cell, M1, 1.0, 0.715, 3.0, 1.215)


def inside_inductor(cell):
    """A TM2.bR violation inside an IND region."""
    box(cell, TM2, 0.0, 0.0, 52.0, 5.005)
    box(cell, TM2, 1.0, 10.0, 51.5, 12.0)
    box(cell, tech.IND, -5.0, -5.0, 57.0, 17.0)


SHAPES = {function.__name__: function for function in (
    margin_080, closer_below, closer_above, ten_micron_rule_sets_margin, jogged_neighbour,
    notched_neighbour, jogged_wide_side, short_wide_line, long_wide_line, facing_line_end, two_wide_lines, inside_inductor)}


def draw(layout):
    """Draw every case as its own top cell."""
    for name, (rule, width, space, run, _) in sweep_cases().items():
        pair(layout.create_cell(name), rule, width, space, run)
    for name, function in SHAPES.items():
        function(layout.create_cell(name))


def write(path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    target = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/cases") / "wide_space_cases.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    write(target)
    print(f"wide space cases: wrote {len(sweep_cases()) + len(SHAPES)} cells to {target}")
