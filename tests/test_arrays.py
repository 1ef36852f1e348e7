# Array pass

import pytest

import klayout.db as kdb

from conftest import BUILT, ROOT, SIZES, klayout_script
from drylay import arrays, build, tech

METAL1 = tech.METAL1
CONT = tech.CONT


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("top")


def child(layout, name="via", spec=tech.VIA1, half=100):
    """A child cell of one square box centred on its origin."""
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*spec)).insert(kdb.Box(-half, -half, half, half))
    return cell


def place(top, cell, points, rotation=0):
    for x, y in points:
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(rotation, False, x, y)))


def instances(top):
    """(child name, na, nb) of every instance, single ones as 1 by 1."""
    found = []
    for instance in top.each_inst():
        counts = (instance.na, instance.nb) if instance.is_regular_array() else (1, 1)
        found.append((instance.cell.name, *sorted(counts)))
    return sorted(found)


def boxes(top, spec):
    return sorted(shape.box for shape in top.shapes(top.layout().layer(*spec)).each() if shape.is_box())


def compacted(layout, top, step):
    """Run one step of the pass and assert that the flat geometry stayed the same."""
    before = arrays.flat(top)
    step()
    found = arrays.differences(before, arrays.flat(top))
    print(f"arrays: {instances(top)}, differences {found}")
    assert found == []


# Arithmetic runs

def test_longest_run_of_values():
    assert arrays.longest_run([0, 500, 1000, 1200, 1500]) == (0, 500, 4)
    assert arrays.longest_run([0, 300, 1000]) == (0, 300, 2)
    assert arrays.longest_run([7]) == (7, 0, 1)
    assert arrays.longest_run([]) == (0, 0, 0)


def test_runs_take_rows_and_columns_longest_first():
    points = [kdb.Point(x, 0) for x in (0, 500, 1000, 1500)] + [kdb.Point(0, y) for y in (700, 1400)] + [kdb.Point(9000, 9000)]
    found, left = arrays.runs(points, 3)
    print(f"arrays: runs {[(origin.to_s(), step.to_s(), members) for origin, step, members in found]}, left {left}")
    assert [(origin, step, sorted(members)) for origin, step, members in found] == [
        (kdb.Vector(0, 0), kdb.Vector(500, 0), [0, 1, 2, 3])]
    assert left == [4, 5, 6]


# Instances

def test_three_instances_in_a_row_become_one_array():
    layout, top = new_layout()
    place(top, child(layout), [(0, 0), (500, 0), (1000, 0)])
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 1, 3)]


def test_two_instances_in_a_row_become_one_array():
    layout, top = new_layout()
    place(top, child(layout), [(0, 0), (500, 0)])
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 1, 2)]


def test_one_instance_stays_single():
    layout, top = new_layout()
    place(top, child(layout), [(0, 0)])
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 1, 1)]


def test_uneven_pitch_leaves_the_odd_one_single():
    layout, top = new_layout()
    place(top, child(layout), [(0, 0), (500, 0), (1100, 0)])
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 1, 1), ("via", 1, 2)]


def test_rows_that_line_up_become_one_lattice():
    layout, top = new_layout()
    place(top, child(layout), [(x, y) for x in (0, 500, 1000) for y in (0, 800)])
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 2, 3)]


def test_two_by_two_becomes_one_lattice():
    layout, top = new_layout()
    place(top, child(layout), [(0, 0), (4000, 0), (0, 3000), (4000, 3000)])
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 2, 2)]


def test_existing_arrays_that_line_up_join():
    layout, top = new_layout()
    via = child(layout)
    for y in (0, 900):
        top.insert(kdb.CellInstArray(via.cell_index(), kdb.Trans(0, y), kdb.Vector(340, 0), kdb.Vector(), 5, 1))
    top.insert(kdb.CellInstArray(via.cell_index(), kdb.Trans(0, 5000), kdb.Vector(340, 0), kdb.Vector(), 4, 1))
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 1, 4), ("via", 2, 5)]


def test_other_orientations_do_not_join():
    layout, top = new_layout()
    via = child(layout)
    place(top, via, [(0, 0), (500, 0)])
    place(top, via, [(1000, 0)], rotation=1)
    compacted(layout, top, lambda: arrays.place_instances(layout))
    assert instances(top) == [("via", 1, 1), ("via", 1, 2)]


# Boxes

def test_boxes_in_a_row_move_to_one_shared_cell():
    layout, top = new_layout()
    for x in range(0, 2000, 500):
        top.shapes(layout.layer(*METAL1)).insert(kdb.Box(x, 0, x + 160, 1000))
    compacted(layout, top, lambda: arrays.place_boxes(layout, [top], layout.create_cell("other")))
    assert instances(top) == [("box_8_0_160x1000", 1, 4)]
    assert boxes(top, METAL1) == []


def test_box_that_merges_into_a_strip_stays():
    layout, top = new_layout()
    for x in range(0, 2000, 160):
        top.shapes(layout.layer(*METAL1)).insert(kdb.Box(x, 0, x + 160, 1000))
    compacted(layout, top, lambda: arrays.place_boxes(layout, [top], layout.create_cell("other")))
    assert instances(top) == []
    assert len(boxes(top, METAL1)) == 13


def test_box_under_a_text_stays():
    layout, top = new_layout()
    for x in range(0, 3000, 500):
        top.shapes(layout.layer(*METAL1)).insert(kdb.Box(x, 0, x + 160, 1000))
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(kdb.Text("VDD", kdb.Trans(2580, 500)))
    compacted(layout, top, lambda: arrays.place_boxes(layout, [top], layout.create_cell("other")))
    assert boxes(top, METAL1) == [kdb.Box(2500, 0, 2660, 1000)]
    assert instances(top) == [("box_8_0_160x1000", 1, 5)]


def test_top_cell_keeps_its_labelled_wire_whole():
    layout, top = new_layout()
    metal = layout.layer(*METAL1)
    top.shapes(metal).insert(kdb.Box(-500, -300, 4500, 0))
    for x in range(0, 4000, 500):
        top.shapes(metal).insert(kdb.Box(x, 0, x + 160, 1000))
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(kdb.Text("VDD", kdb.Trans(-400, -150)))
    compacted(layout, top, lambda: arrays.place_boxes(layout, [top], top))
    assert instances(top) == []

    # the same teeth in a cell below the top move
    compacted(layout, top, lambda: arrays.place_boxes(layout, [top], layout.create_cell("other")))
    assert instances(top) == [("box_8_0_160x1000", 1, 8)]


# A tooth off a strip adds four points (32 bytes) to the merged strip, and a new array with
# its cell takes 180 bytes, so five teeth stay and six move.
@pytest.mark.parametrize("teeth, moved", [(5, False), (6, True)])
def test_teeth_move_only_where_they_save_bytes(teeth, moved):
    layout, top = new_layout()
    metal = layout.layer(*METAL1)
    top.shapes(metal).insert(kdb.Box(-500, -300, 500 * teeth, 0))
    for k in range(teeth):
        top.shapes(metal).insert(kdb.Box(500 * k, 0, 500 * k + 160, 1000))
    compacted(layout, top, lambda: arrays.place_boxes(layout, [top], layout.create_cell("other")))
    assert instances(top) == ([("box_8_0_160x1000", 1, teeth)] if moved else [])


def test_cell_of_one_contact_is_shared():
    layout, top = new_layout()
    contact = child(layout, "ring_contact", CONT, 80)
    for y in range(70, 2000, 340):
        for x in (70, 950):
            top.shapes(layout.layer(*CONT)).insert(kdb.Box(x, y, x + 160, y + 160))
    compacted(layout, top, lambda: arrays.place_boxes(layout, [top], layout.create_cell("other")))
    assert instances(top) == [("ring_contact", 2, 6)]
    assert contact.bbox() == kdb.Box(-80, -80, 80, 80)


# The check itself

def test_check_finds_a_displaced_array():
    layout, top = new_layout()
    place(top, child(layout), [(0, 0), (500, 0), (1000, 0)])
    before = arrays.flat(top)
    arrays.place_instances(layout)
    array = next(top.each_inst())
    array.cell_inst = kdb.CellInstArray(array.cell_index, kdb.Trans(0, 0), kdb.Vector(510, 0), kdb.Vector(), 3, 1)
    found = arrays.differences(before, arrays.flat(top))
    print(f"arrays: {found}")
    assert found and found[0].startswith("19/0:")


def test_check_finds_a_lost_layer_and_a_moved_text():
    layout, top = new_layout()
    top.shapes(layout.layer(*METAL1)).insert(kdb.Box(0, 0, 160, 1000))
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(kdb.Text("VDD", kdb.Trans(80, 500)))
    before = arrays.flat(top)
    top.shapes(layout.layer(*METAL1)).clear()
    top.shapes(layout.layer(*tech.METAL1_TEXT)).clear()
    top.shapes(layout.layer(*tech.METAL1_TEXT)).insert(kdb.Text("VDD", kdb.Trans(80, 600)))
    found = arrays.differences(before, arrays.flat(top))
    print(f"arrays: {found}")
    assert found == ["8/0: 160000 nm2 differ", "texts: 1 before, 1 after, not the same"]


# Every built cell, with the kit's PCells

@pytest.fixture(scope="module")
def built_geometry(tmp_path_factory):
    """One KLayout run that builds every cell with and without the pass."""
    folder = tmp_path_factory.mktemp("arrays")
    result = klayout_script("tests/arrays_geometry.py", sizes=SIZES, ring_sizes=ROOT / build.TABLES["agc"], out=folder,
                            cells=" ".join(BUILT))
    print(result.stdout + result.stderr)
    lines = {}
    for line in result.stdout.splitlines():
        if line.startswith("arrays: "):
            name, verdict = line.split()[1:3]
            lines[name] = (verdict, line)
    return result, lines


def test_geometry_run_finishes(built_geometry):
    result, _ = built_geometry
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("name", BUILT)
def test_pass_keeps_flat_geometry(built_geometry, name):
    _, lines = built_geometry
    assert name in lines, f"no result for {name}"
    print(lines[name][1])
    assert lines[name][0] == "same"


def test_unknown_cell_fails(run_klayout, tmp_path):
    result = run_klayout("tests/arrays_geometry.py", sizes=SIZES, ring_sizes=ROOT / build.TABLES["agc"], out=tmp_path,
                         cells="no_such_cell")
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "unknown cell 'no_such_cell'" in result.stdout + result.stderr
    assert "arrays: no_such_cell" not in result.stdout


def test_build_of_unknown_cell_fails(run_klayout, tmp_path):
    result = run_klayout("drylay/build.py", cells="no_such_cell", sizes=SIZES, out=tmp_path)
    print(result.stdout + result.stderr)
    assert result.returncode == 1
    assert "build: unknown cell 'no_such_cell'" in result.stderr
    assert list(tmp_path.iterdir()) == []
