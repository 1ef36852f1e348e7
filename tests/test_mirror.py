# Tail mirror arrangement and ports

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZES
from drylay import mirror, sizing


@pytest.mark.parametrize("tail_pairs, diode_pairs, expected", [
    (4, 1, "TTDTT"),
    (4, 2, "TTDDTT"),
    (3, 2, "DTTTD"),
    (2, 3, "TDDDT"),
])
def test_pattern_is_symmetric(tail_pairs, diode_pairs, expected):
    pattern = mirror.mirror_pattern(tail_pairs, diode_pairs)
    print(f"mirror: {tail_pairs} tail and {diode_pairs} diode pairs give {pattern}")
    assert pattern == expected
    assert pattern == pattern[::-1]
    assert pattern.count("T") == tail_pairs and pattern.count("D") == diode_pairs


def test_two_odd_pair_counts_are_refused():
    with pytest.raises(mirror.LayoutError, match="no common centre"):
        mirror.mirror_pattern(3, 1)


@pytest.mark.parametrize("name, change, expected", [
    ("MT", dict(units=7), "even unit count"),
    ("MTD", dict(unit_l=1.0), "same unit"),
    ("MTD", dict(kind="sg13_hv_pmos"), "must be sg13_hv_nmos"),
])
def test_bad_mirror_sizes_are_refused(kit_environment, name, change, expected):
    sizes = dict(sizing.read(SIZES))
    old = sizes[name]
    fields = dict(kind=old.kind, unit_w=old.unit_w, unit_l=old.unit_l, units=old.units) | change
    sizes[name] = sizing.Device(name, **fields)
    with pytest.raises(mirror.LayoutError, match=expected):
        mirror.tail_mirror(kdb.Layout(), sizes)


@pytest.mark.parametrize("name", ["tail_mirror", "tail_mirror_plain"])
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
    print(f"mirror: {name} labels {labels}")
    assert labels == {"IREF": 8, "TAIL": 10, "VSS": 8}
