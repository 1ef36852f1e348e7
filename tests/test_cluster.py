# Clusters of unit devices in guard rings

import klayout.db as kdb
import pytest

from conftest import ROOT
from drylay import cluster, netlist, sizing
from drylay.netlist import Mos
from drylay.rows import LayoutError, cell_box

BUILT = ("bias_nmos", "startup_pmos", "inverters")
TEXT_LAYERS = ((8, 25), (10, 25))


def device(name, kind="sg13_hv_nmos", unit_w=1.0, unit_l=1.0, units=1, series=1):
    return sizing.Device(name, kind, unit_w, unit_l, units, series)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def labels(layout, cell):
    """Text of every port label in one cell, and its metal layer."""
    found = []
    for layer, datatype in TEXT_LAYERS:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            found += [(shape.text_string, layer) for shape in cell.shapes(index).each() if shape.is_text()]
    return sorted(found)


def build(ports, members):
    layout = new_layout()
    top = cluster.cluster(layout, "test_cluster", ports, members)
    found = labels(layout, top)
    print(f"cluster: {[name for name, _ in members]} gives {top.dbbox()} with labels {found}")
    return found


def test_nmos_of_other_names_carry_the_nets_passed():
    found = build(("X", "Y", "GND"), [(device("NA", units=2), Mos(("X", "Y", "GND", "GND"))),
                                      (device("NB"), Mos(("Y", "X", "GND", "GND")))])
    assert [name for name, _ in found] == ["GND", "X", "Y"]


def test_pmos_and_nmos_of_other_names_carry_the_nets_passed():
    members = [(device("PA", "sg13_hv_pmos"), Mos(("Y", "X", "PWR", "PWR"))),
               (device("PB", "sg13_hv_pmos", units=2), Mos(("Z", "Y", "PWR", "PWR"))),
               (device("NA"), Mos(("Y", "X", "GND", "GND")))]
    found = build(("X", "Y", "Z", "PWR", "GND"), members)
    assert [name for name, _ in found] == ["GND", "PWR", "X", "Y", "Z"]


def test_folded_chain_of_another_name_carries_the_nets_passed():
    found = build(("Q", "R", "PWR"), [(device("PC", "sg13_hv_pmos", 0.5, 4.0, series=3), Mos(("Q", "R", "PWR", "PWR")))])
    assert [name for name, _ in found] == ["PWR", "Q", "R"]


def test_dummies_come_with_four_units():
    layout = new_layout()
    groups = cluster._groups(layout, [(device("NA", units=4), Mos(("X", "Y", "GND", "GND"))),
                                      (device("NB", units=3), Mos(("X", "Y", "GND", "GND")))], "GND")
    print(f"cluster: dummies {[(group.device.name, group.dummies) for group in groups]}")
    assert [group.dummies for group in groups] == [True, False]


@pytest.mark.parametrize("members, expected", [
    ([(device("RX", "rppd"), Mos(("X", "Y", "GND", "GND")))], "RX is a rppd"),
    ([(device("NA", units=0), Mos(("X", "Y", "GND", "GND")))], "NA has 0 units"),
    ([(device("NA", units=5), Mos(("X", "Y", "GND", "GND")))], "NA needs an even unit count"),
    ([(device("NA", units=4), Mos(("X", "Y", "S", "GND")))], "NA has its source on S"),
    ([(device("NA", unit_w=0.3), Mos(("X", "Y", "GND", "GND")))], "NA unit width 0.3 um is too narrow"),
    ([(device("NA"), Mos(("X", "Y", "GND", "GND"))), (device("NB"), Mos(("X", "Y", "GND", "SUB")))], "NB on SUB"),
    ([(device("PC", "sg13_hv_pmos", series=2, units=2), Mos(("X", "Y", "PWR", "PWR")))], "PC has 2 chains"),
    ([(device("PC", "sg13_hv_pmos", series=2), Mos(("X", "Y", "PWR", "PWR"))),
      (device("NA"), Mos(("X", "Y", "GND", "GND")))], "PC has 2 units in series"),
])
def test_device_that_does_not_fit_is_refused_by_name(members, expected):
    with pytest.raises(LayoutError, match=expected) as refused:
        build(("X", "Y"), members)
    print(f"cluster: refused: {refused.value}")


def test_port_on_no_device_is_refused():
    with pytest.raises(LayoutError, match="port W is on no device") as refused:
        build(("X", "W", "GND"), [(device("NA"), Mos(("X", "Y", "GND", "GND")))])
    print(f"cluster: refused: {refused.value}")


def test_partitions_keep_the_order_given():
    found = list(cluster._partitions([0, 1, 2, 3]))
    print(f"cluster: {len(found)} ways to split four groups into rows")
    assert len(found) == 15
    assert all(row == sorted(row) for partition in found for row in partition)


def test_single_units_on_one_net_share_a_column():
    layout = new_layout()
    groups = cluster._groups(layout, [(device("NA"), Mos(("X", "Y", "GND", "GND"))),
                                      (device("NB"), Mos(("Z", "W", "GND", "GND")))], "GND")
    arranged = cluster.arrange(groups, cluster.pitches(groups)[0])
    width = arranged[-1][1] + arranged[-1][0].width - arranged[0][1]
    print(f"cluster: {[group.device.name for group, _ in arranged]} flipped {[group.flipped for group, _ in arranged]}, "
          f"{width} nm wide")
    assert width == groups[0].pitch + groups[0].unit.activ.width()


def test_units_on_different_nets_keep_their_own_activ():
    layout = new_layout()
    groups = cluster._groups(layout, [(device("NA"), Mos(("X", "Y", "GND", "GND"))),
                                      (device("NB"), Mos(("Z", "W", "S", "GND")))], "GND")
    arranged = cluster.arrange(groups, cluster.pitches(groups)[0])
    gap = arranged[1][1] - arranged[0][1] - arranged[0][0].width
    print(f"cluster: Activ gap {gap} nm")
    assert gap >= 210


@pytest.mark.parametrize("name", BUILT)
def test_built_cell_carries_exactly_its_ports(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.exists(), f"{path} is missing; run make first"
    layout = kdb.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert len(tops) == 1
    found = labels(layout, tops[0])
    print(f"cluster: {name} labels {found}")
    assert sorted(text for text, _ in found) == sorted(netlist.CELLS[name][0])


def activ_rows(layout, cell):
    """Distinct top edges of the Activ of a cell's devices; the units of a row line up on their pad side."""
    index = layout.find_layer(1, 0)
    return sorted({polygon.bbox().top for polygon in kdb.Region(cell.begin_shapes_rec(index)).merged().each()})


def test_bounded_rows_and_no_ring_for_a_shared_ring():
    # the NMOS pair of the output inverters: two rows at will, one row when bounded, and no ring either way
    sizes = sizing.read(ROOT / "design" / "comparator.toml")
    members = [(sizes[name], wiring) for name, wiring in netlist.CELLS["inverters"][1] if sizes[name].kind == "sg13_hv_nmos"]
    found = {}
    for bound in (None, 1):
        layout = new_layout()
        top = cluster.cluster(layout, f"rows_{bound}", ("N7", "N9", "OUT"), members, ring=False, most_rows=bound)
        found[bound] = activ_rows(layout, top)
        print(f"cluster: at most {bound} rows gives Activ tops {found[bound]}, box {cell_box(top)}")
    assert len(found[None]) == 2 and len(found[1]) == 1


def test_two_kinds_without_a_ring_are_refused():
    members = [(device("PA", "sg13_hv_pmos"), Mos(("Y", "X", "PWR", "PWR"))), (device("NA"), Mos(("Y", "X", "GND", "GND")))]
    with pytest.raises(LayoutError, match="holds one kind of device, not 2"):
        cluster.cluster(new_layout(), "two_kinds", ("X", "Y"), members, ring=False)
