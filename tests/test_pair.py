# Input pair arrangement and ports

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZES
from drylay import devices, drawn, pair, sizing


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


@pytest.mark.parametrize("name", ["cc_pair", "cc_pair_plain"])
def test_ports_are_labelled_on_metal(name):
    layout = kdb.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    top = layout.top_cell()
    labels = set()
    for layer, datatype in ((8, 25), (10, 25)):
        index = layout.find_layer(layer, datatype)
        if index is not None:
            labels |= {shape.text_string for shape in top.shapes(index).each() if shape.is_text()}
    print(f"pair: {name} labels {sorted(labels)}")
    assert labels == set(pair.PORTS)
