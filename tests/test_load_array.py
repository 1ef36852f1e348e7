# Load array arrangement and ports

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZES
from drylay import load_array, sizing

NOMINAL = {"M3": 5, "M4": 5, "M5": 8, "M6": 8}


def test_interleaved_row_shares_drains_and_balances():
    owners, drain_first = load_array.interleaved_row(NOMINAL)
    print(f"load array: upper row {' '.join(owners)}, drain column first: {drain_first}")
    assert {name: owners.count(name) for name in NOMINAL} == NOMINAL
    nets = load_array.drain_nets(owners, drain_first)
    print(f"load array: drain columns {nets}")
    assert list(nets.values()).count("N3") == list(nets.values()).count("N4")


def test_mirrored_rows_put_every_device_on_one_centre():
    owners, _ = load_array.interleaved_row(NOMINAL)
    lower = owners[::-1]
    count = len(owners)
    for name in NOMINAL:
        positions = [index for index, owner in enumerate(owners) if owner == name]
        positions += [index for index, owner in enumerate(lower) if owner == name]
        # mean position of both rows together is the middle, (count - 1) / 2
        assert 2 * sum(positions) == len(positions) * (count - 1), name


@pytest.mark.parametrize("counts", [
    {"M3": 5, "M4": 5, "M5": 8, "M6": 8},
    {"M3": 5, "M4": 5, "M5": 4, "M6": 4},
    {"M3": 5, "M4": 5, "M5": 16, "M6": 16},
    {"M3": 4, "M4": 4, "M5": 8, "M6": 8},
])
def test_other_unit_counts_keep_drains_apart(counts):
    owners, drain_first = load_array.interleaved_row(counts)
    print(f"load array: {counts} gives {' '.join(owners)}")
    load_array.drain_nets(owners, drain_first)


def test_unequal_nets_are_refused():
    with pytest.raises(load_array.LayoutError, match="must be equal"):
        load_array.interleaved_row({"M3": 5, "M4": 4, "M5": 8, "M6": 8})


def test_drains_of_two_nets_on_one_column_are_refused():
    with pytest.raises(load_array.LayoutError, match="joins N3 and N4"):
        load_array.drain_nets(["M3", "M4"], False)


@pytest.mark.parametrize("name, change, expected", [
    ("M3", dict(units=5), "even unit count"),
    ("M6", dict(unit_l=2.0), "same unit"),
    ("M5", dict(kind="sg13_hv_nmos"), "must be sg13_hv_pmos"),
])
def test_bad_load_sizes_are_refused(kit_environment, name, change, expected):
    sizes = dict(sizing.read(SIZES))
    old = sizes[name]
    fields = dict(kind=old.kind, unit_w=old.unit_w, unit_l=old.unit_l, units=old.units) | change
    sizes[name] = sizing.Device(name, **fields)
    with pytest.raises(load_array.LayoutError, match=expected):
        load_array.load_array(kdb.Layout(), sizes)


@pytest.mark.parametrize("name", ["load_array", "load_array_plain"])
def test_ports_are_labelled_on_metal(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.exists(), f"{path} is missing; run make first"
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    labels = {}
    for layer, datatype in ((8, 25), (10, 25)):
        index = layout.find_layer(layer, datatype)
        if index is not None:
            labels |= {shape.text_string: layer for shape in top.shapes(index).each() if shape.is_text()}
    print(f"load array: {name} labels {labels}")
    assert labels == {"N3": 10, "N4": 10, "VDD": 8}
