# Load array arrangement and ports

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZES
from drylay import load_array, sizing

NOMINAL = {"M3": 5, "M4": 5, "M5": 8, "M6": 8}


def test_gate_net_row_holds_one_gate_net_a_half():
    owners, drain_first = load_array.gate_net_row(NOMINAL)
    print(f"load array: upper row {' '.join(owners)}, drain column first: {drain_first}")
    assert {name: owners.count(name) for name in NOMINAL} == NOMINAL
    half = len(owners) // 2
    gates = [load_array.WIRING[name][1] for name in owners]
    assert set(gates[:half]) == {"N3"} and set(gates[half:]) == {"N4"}
    load_array.drain_nets(owners, drain_first)


def test_mirrored_rows_put_every_device_on_one_centre():
    owners, _ = load_array.gate_net_row(NOMINAL)
    lower = owners[::-1]
    count = len(owners)
    for name in NOMINAL:
        positions = [index for index, owner in enumerate(owners) if owner == name]
        positions += [index for index, owner in enumerate(lower) if owner == name]
        # mean position of both rows together is the middle, (count - 1) / 2
        assert 2 * sum(positions) == len(positions) * (count - 1), name


def test_lower_row_holds_the_other_gate_net_under_each_half():
    owners, _ = load_array.gate_net_row(NOMINAL)
    lower = owners[::-1]
    for upper_unit, lower_unit in zip(owners, lower):
        assert load_array.WIRING[upper_unit][1] != load_array.WIRING[lower_unit][1]


def test_pair_order_keeps_the_fewest_jogs():
    # 2 diode pairs and 4 cross pairs a half cannot all meet their mirror, so two of the six
    # column pairs differ, and the columns of the singles at the two ends differ as well
    owners, drain_first = load_array.gate_net_row(NOMINAL)
    upper = load_array.drain_nets(owners, drain_first)
    lower = load_array.drain_nets(owners[::-1], drain_first)
    differing = sorted(column for column in upper if upper[column] != lower[column])
    print(f"load array: drain columns where the rows differ {differing}")
    assert len(differing) == 6


@pytest.mark.parametrize("counts", [
    {"M3": 5, "M4": 5, "M5": 8, "M6": 8},
    {"M3": 5, "M4": 5, "M5": 4, "M6": 4},
    {"M3": 5, "M4": 5, "M5": 16, "M6": 16},
    {"M3": 4, "M4": 4, "M5": 8, "M6": 8},
])
def test_other_unit_counts_keep_drains_apart(counts):
    owners, drain_first = load_array.gate_net_row(counts)
    print(f"load array: {counts} gives {' '.join(owners)}")
    load_array.drain_nets(owners, drain_first)


def test_unequal_nets_are_refused():
    with pytest.raises(load_array.LayoutError, match="must be equal"):
        load_array.gate_net_row({"M3": 5, "M4": 5, "M5": 8, "M6": 6})


def test_two_odd_devices_in_one_half_are_refused():
    with pytest.raises(load_array.LayoutError, match="M3 and M6 both have an odd unit count"):
        load_array.gate_net_row({"M3": 5, "M4": 5, "M5": 7, "M6": 7})


def test_a_single_unit_in_one_half_only_is_refused():
    with pytest.raises(load_array.LayoutError, match="single unit at their end, or neither"):
        load_array.gate_net_row({"M3": 5, "M4": 4, "M5": 8, "M6": 8})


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
