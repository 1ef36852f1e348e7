# Input pair arrangement and ports

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZES, labels
from drylay import devices, drawn, netlist, pair, sizing
from drylay.rows import cell_box, supply_sides


def test_rows_are_abba_over_baab():
    assert "".join(pair.row_pattern(4)) == "ABBA"
    assert "".join(pair.row_pattern(4, "B", "A")) == "BAAB"


@pytest.mark.parametrize("count", [2, 4, 6, 8])
def test_pattern_balances_and_shares_drains(count):
    upper = pair.row_pattern(count)
    lower = pair.row_pattern(count, "B", "A")
    print(f"pair: {count} units a row, {''.join(upper)} over {''.join(lower)}")
    assert upper.count("A") == upper.count("B") == count // 2
    # units meeting at a drain column belong to one device
    for column in range(2, count, 2):
        assert upper[column - 1] == upper[column]
    # the two rows together have one centre for each device
    positions = [index for index, owner in enumerate(upper + lower) if owner == "A"]
    assert sum(index % count for index in positions) * 2 == len(positions) * (count - 1)


@pytest.mark.parametrize("count", [2, 6, 10, 14])
def test_gate_net_pattern_shares_drains_and_keeps_one_centre(count):
    upper = pair.gate_net_pattern(count)
    lower = pair.gate_net_pattern(count, "B", "A")
    print(f"pair: {count} units a row by gate net, {''.join(upper)} over {''.join(lower)}")
    assert upper[: count // 2] == ["A"] * (count // 2) and lower[: count // 2] == ["B"] * (count // 2)
    # drains on the even columns, as in the ABBA rows
    for column in range(2, count, 2):
        assert upper[column - 1] == upper[column]
    positions = [index for index, owner in enumerate(upper + lower) if owner == "A"]
    assert sum(index % count for index in positions) * 2 == len(positions) * (count - 1)


@pytest.mark.parametrize("count", [4, 8, 5])
def test_gate_net_pattern_refuses_an_even_half(count):
    with pytest.raises(pair.LayoutError, match="odd number of units a half"):
        pair.gate_net_pattern(count)


def test_odd_unit_count_is_refused(kit_environment, tmp_path):
    sizes = dict(sizing.read(SIZES))
    for name in ("M1", "M2"):
        sizes[name] = sizing.Device(name, "sg13_hv_nmos", 2.0, 2.0, 3)
    with pytest.raises(pair.LayoutError, match="even unit count"):
        pair.cc_pair(kdb.Layout(), sizes)


def test_unequal_devices_are_refused(kit_environment):
    sizes = dict(sizing.read(SIZES))
    sizes["M2"] = sizing.Device("M2", "sg13_hv_nmos", 2.0, 1.0, 4)
    with pytest.raises(pair.LayoutError, match="same unit size"):
        pair.cc_pair(kdb.Layout(), sizes)


def test_drawn_cells_stand_in_outside_klayout():
    assert kdb.Library.library_by_name(devices.LIBRARY) is None
    layout = kdb.Layout()
    cell = devices.nmos_hv(layout, 2.0, 2.0)
    unit = devices.terminals(layout, cell)
    print(f"pair: drawn {cell.name} {cell.dbbox()}, {len(unit.gates)} gate, {len(unit.columns)} columns")
    assert drawn.is_drawn(cell) and not cell.is_library_cell()
    assert cell.name == "nmosHV" and not cell.bbox().empty()

    # a size the drawing does not cover is refused, not drawn
    with pytest.raises(devices.DeviceError, match="drawn fallback refuses this size: nmosHV: l = 0.3 um is below"):
        devices.nmos_hv(layout, 2.0, 0.3)


def test_pair_of_other_devices_labels_their_nets():
    pmos = dict(kind="sg13_hv_pmos", unit_w=0.5, unit_l=1.0, units=6)
    members = [(sizing.Device("PA", **pmos), netlist.Mos(("XA", "GA", "VDD", "VDD"))),
               (sizing.Device("PB", **pmos), netlist.Mos(("XB", "GB", "VDD", "VDD")))]
    for draw in (pair.common_centroid_pair, pair.plain_pair):
        layout = kdb.Layout()
        found = labels(draw(layout, "copy_pair", members))
        print(f"pair: {draw.__name__} of PA and PB labels {found}")
        assert set(found) == {"XA", "XB", "GA", "GB", "VDD"}
        assert found["VDD"] == 8 and found["XA"] == found["XB"] == 10


@pytest.mark.parametrize("change, expected", [
    (dict(kind="rppd"), "PB must be sg13_hv_nmos or sg13_hv_pmos, not rppd"),
    (dict(kind="sg13_hv_pmos"), "PA and PB must both be sg13_hv_nmos"),
    (dict(units=3), "PA and PB must have the same unit size and count"),
    (dict(series=2), "PB has 2 units in series"),
])
def test_pair_names_the_refused_device(change, expected):
    nmos = dict(kind="sg13_hv_nmos", unit_w=2.0, unit_l=2.0, units=4)
    members = [(sizing.Device("PA", **nmos), netlist.Mos(("XA", "GA", "S", "VSS"))),
               (sizing.Device("PB", **(nmos | change)), netlist.Mos(("XB", "GB", "S", "VSS")))]
    with pytest.raises(pair.LayoutError) as error:
        pair.common_centroid_pair(kdb.Layout(), "copy_pair", members)
    print(f"pair: {change} refused: {error.value}")
    assert expected in str(error.value)


@pytest.mark.parametrize("first, second, expected", [
    (("XA", "GA", "S", "VSS"), ("XB", "GB", "T", "VSS"), "must share their source and bulk nets"),
    (("XA", "GA", "S", "VSS"), ("XA", "GB", "S", "VSS"), "drains and gates of their own"),
])
def test_pair_wiring_is_checked(first, second, expected):
    nmos = dict(kind="sg13_hv_nmos", unit_w=2.0, unit_l=2.0, units=4)
    members = [(sizing.Device("PA", **nmos), netlist.Mos(first)), (sizing.Device("PB", **nmos), netlist.Mos(second))]
    with pytest.raises(pair.LayoutError, match=expected):
        pair.pair_devices(members)


@pytest.mark.parametrize("name", ["cc_pair", "cc_pair_plain", "out_pair", "out_pair_plain"])
def test_ports_are_labelled_on_metal(name):
    layout = kdb.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    found = labels(layout.top_cell())
    print(f"pair: {name} labels {found}")
    assert set(found) == set(netlist.CELLS[name][0])


def test_pair_without_its_ring_ends_its_supply_wires_on_its_box(kit_environment):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = pair.cc_pair(layout, sizing.read(SIZES), "bare_pair", ring=False)
    activ = kdb.Region(cell.begin_shapes_rec(layout.find_layer(1, 0))).merged()
    print(f"pair: without its ring, box {cell_box(cell)}, supply sides {sorted(supply_sides(cell))}")
    # no ring: no Activ with a hole, and the dummies' ties end on the top and bottom of the box
    assert not any(polygon.holes() for polygon in activ.each())
    assert supply_sides(cell) == {"top", "bottom"}
    assert cell_box(cell).contains(cell.bbox().p1) and cell_box(cell).contains(cell.bbox().p2)
