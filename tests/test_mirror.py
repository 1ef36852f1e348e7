# Mirror arrangements and ports

import klayout.db as kdb
import pytest

from conftest import ROOT, SIZES, labels
from drylay import mirror, netlist, sizing
from drylay.rows import LayoutError


def device(name, units, kind="sg13_hv_nmos", unit_w=2.0, unit_l=2.0, series=1):
    return sizing.Device(name, kind, unit_w, unit_l, units, series)


def mos(*nets):
    return netlist.Mos(nets)


def simple(output_units, diode_units):
    """A mirror of one output T and one diode D on the given unit counts."""
    return mirror.mirror_devices([(device("D", diode_units), mos("G", "G", "VSS", "VSS")),
                                  (device("T", output_units), mos("OUT", "G", "VSS", "VSS"))])


@pytest.mark.parametrize("tail_pairs, diode_pairs, expected", [
    (4, 1, "TTDTT"),
    (4, 2, "TTDDTT"),
    (3, 2, "DTTTD"),
    (2, 3, "TDDDT"),
])
def test_pattern_is_symmetric(tail_pairs, diode_pairs, expected):
    pattern = "".join(mirror.mirror_pattern(simple(2 * tail_pairs, 2 * diode_pairs)))
    print(f"mirror: {tail_pairs} tail and {diode_pairs} diode pairs give {pattern}")
    assert pattern == expected
    assert pattern == pattern[::-1]
    assert pattern.count("T") == tail_pairs and pattern.count("D") == diode_pairs


def test_two_odd_pair_counts_are_refused():
    with pytest.raises(LayoutError, match="D and T both have an odd pair count"):
        mirror.mirror_pattern(simple(6, 2))


def test_odd_outputs_go_in_mirrored_couples():
    sizes = sizing.read(SIZES)
    pattern = mirror.mirror_pattern(mirror.mirror_devices(mirror.members(sizes, "bias_mirror")))
    print(f"mirror: bias mirror pairs {' '.join(pattern)}")
    assert pattern == ["MB4", "MB3", "MB4", "MB5", "MB4"]


def test_unequal_couple_is_refused():
    pmos = dict(kind="sg13_hv_pmos", unit_w=0.5, unit_l=4.0)
    members = [(device("PD", 6, **pmos), mos("C", "C", "VDD", "VDD")),
               (device("PA", 2, **pmos), mos("A", "C", "VDD", "VDD")),
               (device("PB", 6, **pmos), mos("B", "C", "VDD", "VDD"))]
    with pytest.raises(LayoutError, match="PA and PB have 1 and 3 pairs"):
        mirror.mirror_pattern(mirror.mirror_devices(members))


@pytest.mark.parametrize("name, change, expected", [
    ("MT", dict(units=7), "MT needs an even unit count"),
    ("MTD", dict(unit_l=1.0), "MT must be built from the same unit as MTD"),
    ("MTD", dict(kind="sg13_hv_pmos"), "MT is a sg13_hv_nmos and MTD a sg13_hv_pmos; a mirror takes one kind"),
    ("MT", dict(kind="rppd"), "MT must be sg13_hv_nmos or sg13_hv_pmos, not rppd"),
    ("MT", dict(series=2), "MT has 2 units in series"),
])
def test_bad_mirror_sizes_are_refused(kit_environment, name, change, expected):
    sizes = dict(sizing.read(SIZES))
    old = sizes[name]
    fields = dict(kind=old.kind, unit_w=old.unit_w, unit_l=old.unit_l, units=old.units, series=old.series) | change
    sizes[name] = sizing.Device(name, **fields)
    with pytest.raises(LayoutError) as error:
        mirror.tail_mirror(kdb.Layout(), sizes)
    print(f"mirror: {name} with {change} refused: {error.value}")
    assert expected in str(error.value)


@pytest.mark.parametrize("members, expected", [
    ([("D", mos("G", "G", "VSS", "VSS")), ("T", mos("OUT", "H", "VSS", "VSS"))], "T has its gate on H, not on the diode's G"),
    ([("D", mos("G", "X", "VSS", "VSS")), ("T", mos("OUT", "X", "VSS", "VSS"))], "exactly one diode device"),
    ([("D", mos("G", "G", "VSS", "VSS")), ("T", mos("OUT", "G", "S", "VSS"))], "T has its source on S and its bulk on VSS"),
    ([("D", mos("G", "G", "VSS", "VSS"))], "a diode and at least one output"),
])
def test_bad_mirror_wiring_is_refused(members, expected):
    with pytest.raises(LayoutError, match=expected):
        mirror.mirror_devices([(device(name, 4), wiring) for name, wiring in members])


def test_output_in_both_folded_rows_is_refused():
    folded = simple(8, 2)
    with pytest.raises(LayoutError, match="T has drains in both rows of the folded mirror"):
        mirror.draw_folded_mirror(kdb.Layout(), "folded", folded, mirror.mirror_pattern(folded))


@pytest.mark.parametrize("draw", [mirror.common_centroid_mirror, mirror.plain_mirror])
def test_mirror_of_other_devices_labels_their_nets(draw):
    pmos = dict(kind="sg13_hv_pmos", unit_w=1.0, unit_l=1.0)
    members = [(device("PA", 2, **pmos), mos("BIAS", "BIAS", "VDD", "VDD")),
               (device("PB", 4, **pmos), mos("COPY", "BIAS", "VDD", "VDD"))]
    layout = kdb.Layout()
    found = labels(draw(layout, "copy_mirror", members))
    print(f"mirror: {draw.__name__} of PA and PB labels {found}")
    assert found == {"BIAS": 8, "COPY": 10, "VDD": 8}


@pytest.mark.parametrize("name, expected", [
    ("tail_mirror", {"IREF": 8, "TAIL": 10, "VSS": 8}),
    ("tail_mirror_plain", {"IREF": 8, "TAIL": 10, "VSS": 8}),
    ("out_mirror", {"N8": 8, "N7": 10, "VSS": 8}),
    ("out_mirror_plain", {"N8": 8, "N7": 10, "VSS": 8}),
    ("bias_mirror", {"C": 8, "A": 10, "IREF": 10, "VDD": 8}),
    ("bias_mirror_plain", {"C": 8, "A": 10, "IREF": 10, "VDD": 8}),
])
def test_ports_are_labelled_on_metal(name, expected):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.exists(), f"{path} is missing; run make first"
    layout = kdb.Layout()
    layout.read(str(path))
    found = labels(layout.top_cell())
    print(f"mirror: {name} labels {found}")
    assert found == expected
    assert set(found) == set(netlist.CELLS[name][0])
