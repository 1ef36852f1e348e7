# Shared rings of a block

import klayout.db as kdb
import pytest

from drylay import rings, tech
from drylay.block import GRID_INFO, PITCH, RAIL, Block
from drylay.rows import LayoutError, cell_box, keep_box, supply_sides

M1 = tech.METAL1


def unit(layout, name, box, wires=(), label=None):
    """A cell drawn without its ring: its recorded box, Metal1 wires inside it and an optional labelled pad."""
    cell = layout.create_cell(name)
    keep_box(cell, box)
    for wire in wires:
        cell.shapes(layout.layer(*M1)).insert(wire)
    if label:
        text, pad = label
        cell.shapes(layout.layer(*M1)).insert(pad)
        cell.shapes(layout.layer(*tech.METAL1_TEXT)).insert(kdb.Text(text, kdb.Trans(pad.center().x, pad.center().y)))
    return cell


def new_block():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, Block(layout, {}, "comparator", ())


# a unit 4 by 2 um whose source wire reaches its top edge, and whose pad A keeps 0.2 um inside
BOX = kdb.Box(0, 0, 4000, 2000)
TOP_WIRE = kdb.Box(1000, 1000, 1160, 2000)
PAD = kdb.Box(2500, 500, 2800, 800)


def test_recorded_box_outlives_the_shapes():
    layout, _ = new_block()
    cell = unit(layout, "unit", BOX, [kdb.Box(1000, 1000, 1160, 1500)])
    plain = unit(layout, "plain", BOX)
    plain.remove_meta_info("drylay_box")
    plain.shapes(layout.layer(*M1)).insert(kdb.Box(1000, 1000, 1160, 1500))
    print(f"block: recorded {cell_box(cell)}, from the shapes {cell_box(plain)}")
    assert cell_box(cell) == BOX
    assert cell_box(plain) == kdb.Box(1000, 1000, 1160, 1500)


@pytest.mark.parametrize("wire, sides", [
    (TOP_WIRE, {"top"}),
    (kdb.Box(1000, 0, 1160, 1000), {"bottom"}),
    # one grid step short of the edge is no supply side
    (kdb.Box(1000, 1000, 1160, 1995), set()),
])
def test_supply_sides_are_where_metal1_reaches_the_box(wire, sides):
    layout, _ = new_block()
    found = supply_sides(unit(layout, "unit", BOX, [wire]))
    print(f"block: {wire} gives {found}")
    assert found == sides


def test_stacked_cells_share_a_rail_that_reaches_the_ring():
    layout, block = new_block()
    block.cells["lower"] = unit(layout, "lower", BOX, [TOP_WIRE])
    block.cells["upper"] = unit(layout, "upper", BOX, [kdb.Box(1000, 0, 1160, 1000)])
    block.group("nmos", "p", "VSS")
    block.put("nmos", "lower", 0, 0)
    block.put("nmos", "upper", 0, 2000 + RAIL)
    block.close("nmos")
    metal = kdb.Region(block.cell.shapes(layout.layer(*M1))).merged()
    print(f"block: Metal1 of the top cell {metal}")
    # the rail fills the gap across the whole box and joins the ring's metal
    assert metal.count() == 1
    assert not (metal & kdb.Region(kdb.Box(0, 2000, 4000, 2000 + RAIL))).is_empty()
    # the ring, the group's supply port, runs round both cells and the rail
    assert block.placed["nmos"].ports["VSS"][M1].bbox() == kdb.Box(0, 0, 4000, 4000 + RAIL).enlarged(rings.WIDTH, rings.WIDTH)


def test_rail_closed_in_by_cells_is_refused():
    layout, block = new_block()
    # a narrow cell between two tall ones: the rail under it meets a cell at both ends
    block.cells["left"] = unit(layout, "left", kdb.Box(0, 0, 1000, 6000))
    block.cells["right"] = unit(layout, "right", kdb.Box(0, 0, 1000, 6000))
    block.cells["middle"] = unit(layout, "middle", BOX, [kdb.Box(1000, 0, 1160, 1000)])
    block.cells["below"] = unit(layout, "below", BOX)
    block.group("nmos", "p", "VSS")
    block.put("nmos", "left", 0, 0)
    block.put("nmos", "below", 1240, 0)
    block.put("nmos", "middle", 1240, 2000 + RAIL)
    block.put("nmos", "right", 5480, 0)
    with pytest.raises(LayoutError, match="a supply rail at .* reaches no ring"):
        block.close("nmos")


def test_signal_metal_at_a_supply_side_is_refused():
    layout, block = new_block()
    block.cells["unit"] = unit(layout, "unit", BOX, [TOP_WIRE], label=("A", kdb.Box(2500, 1500, 2800, 2000)))
    block.group("nmos", "p", "VSS")
    block.put("nmos", "unit", 0, 0)
    with pytest.raises(LayoutError, match="unit: the Metal1 of A reaches the top of its box"):
        block.close("nmos")


# a placed block's vias to Metal4 lie on its own routing grid, which the block that places it follows

def settled(layout, name, grid):
    """A cell that stands for a settled block, with its recorded box and the point of its routing grid."""
    cell = unit(layout, name, BOX)
    cell.add_meta_info(kdb.LayoutMetaInfo(GRID_INFO, kdb.Point(*grid).to_s()))
    return cell


def test_block_follows_the_grid_of_the_first_placed_block():
    layout, block = new_block()
    block.cells["inner"] = settled(layout, "inner", (130, 250))
    block.put(None, "inner", 1000, 2000)
    print(f"block: grid {block.grid} after the inner block at (1000, 2000)")
    assert block.grid == ((1130) % PITCH[0], (2250) % PITCH[1])
    assert block.grid_node(1130, 2250) == (1130, 2250)


@pytest.mark.parametrize("shift, refused", [((0, 0), False), (PITCH, False), ((5, 0), True), ((0, -5), True)])
def test_second_block_off_the_grid_is_refused(shift, refused):
    layout, block = new_block()
    block.cells["first"] = settled(layout, "first", (130, 250))
    block.cells["second"] = settled(layout, "second", (130, 250))
    block.put(None, "first", 0, 0)
    x, y = 10 * PITCH[0] + shift[0], 10 * PITCH[1] + shift[1]
    if refused:
        with pytest.raises(LayoutError, match="off the grid of first"):
            block.put(None, "second", x, y)
    else:
        block.put(None, "second", x, y)


def test_settle_records_the_moved_grid():
    layout, block = new_block()
    block.canvas.box(M1, -700, 300, 2000, 2000)
    block.settle()
    print(f"block: settled box {block.cell.bbox()}, grid {block.grid}")
    assert block.cell.bbox().left == 0 and block.cell.bbox().bottom == 0
    assert block.grid == (700, -300)
    assert kdb.Point.from_s(block.cell.meta_info_value(GRID_INFO)) == kdb.Point(700, -300)
