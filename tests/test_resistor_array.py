# Resistor array strips, chain and netlist

import re

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT, SIZES
from drylay import netlist, ngspice, resistor_array, sizing, tech
from drylay.pair import LayoutError

# cell: dummy strips at each side
CELLS = {"res_array": 1, "res_array_plain": 0}


def read_top(name):
    layout = kdb.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


def flat(layout, top, spec):
    index = layout.find_layer(*spec)
    assert index is not None, f"no layer {spec} in {top.name}"
    return kdb.Region(top.begin_shapes_rec(index))


def labels(layout, top):
    found = {}
    for text_layer in (tech.METAL1_TEXT, tech.METAL2_TEXT):
        index = layout.find_layer(*text_layer)
        if index is not None:
            for shape in top.shapes(index).each():
                if shape.is_text():
                    found[shape.text_string] = (text_layer, kdb.Point(shape.text_pos.x, shape.text_pos.y))
    return found


def trace(name):
    """Strips left to right, each with the Metal1 nets of its bottom and top contacts, and the net of each label."""
    layout, top = read_top(name)
    metal = list(flat(layout, top, tech.METAL1).merged().each())
    contacts = [box.bbox() for box in flat(layout, top, tech.CONT).each()]

    def net(point):
        owners = [index for index, polygon in enumerate(metal) if polygon.inside(point)]
        assert len(owners) == 1, f"{name}: point {point} lies on {len(owners)} Metal1 shapes"
        return owners[0]

    strips = []
    for body in sorted((polygon.bbox() for polygon in flat(layout, top, tech.POLYRES).each()), key=lambda box: box.left):
        above = [box for box in contacts if body.left <= box.center().x <= body.right and box.bottom >= body.top]
        below = [box for box in contacts if body.left <= box.center().x <= body.right and box.top <= body.bottom]
        assert above and below, f"{name}: strip at x = {body.left} has no contact at one end"
        nearest_below = max(below, key=lambda box: box.top)
        nearest_above = min(above, key=lambda box: box.bottom)
        strips.append((net(nearest_below.center()), net(nearest_above.center())))
    ports = {text: net(point) for text, (_, point) in labels(layout, top).items()}
    return strips, ports


@pytest.mark.parametrize("name", sorted(CELLS))
def test_ports_are_labelled_on_metal(name):
    layout, top = read_top(name)
    found = labels(layout, top)
    print(f"resistor array: {name} labels {sorted(found)}")
    assert set(found) == set(resistor_array.PORTS)

    # each label sits on a Metal1 shape of the top cell itself
    own = kdb.Region(top.shapes(layout.find_layer(*tech.METAL1)))
    for text, (text_layer, point) in found.items():
        assert text_layer == tech.METAL1_TEXT
        assert any(polygon.inside(point) for polygon in own.each()), f"{name}: {text} is not on top-cell Metal1"


@pytest.mark.parametrize("name", sorted(CELLS))
def test_strips_follow_the_table_in_series(name):
    device = sizing.read(SIZES)["RB"]
    dummies = CELLS[name]
    strips, ports = trace(name)
    print(f"resistor array: {name} has {len(strips)} strips for {device.units} units and {dummies} dummy each side")
    assert len(strips) == device.units + 2 * dummies

    # dummies: both ends on the ring
    vss = ports["VSS"]
    shorted = [index for index, ends in enumerate(strips) if ends == (vss, vss)]
    assert shorted == ([0, len(strips) - 1] if dummies else [])

    # chain: R1 through every unit strip in order, left to right, to R2
    chain = strips[dummies:len(strips) - dummies]
    here, steps = ports["R1"], []
    for index, (bottom, top) in enumerate(chain):
        assert here in (bottom, top), f"{name}: unit strip {index + 1} does not continue the chain"
        steps.append("bottom" if here == bottom else "top")
        here = top if here == bottom else bottom
        assert here != vss
    assert here == ports["R2"]

    # straps: every inner net joins exactly two strip ends, at alternate ends
    ends = [end for strip in chain for end in strip]
    straps = set(ends) - {ports["R1"], ports["R2"]}
    print(f"resistor array: {len(straps)} straps, entries {''.join(step[0] for step in steps)}")
    assert len(straps) == device.units - 1
    assert all(ends.count(strap) == 2 for strap in straps)
    assert steps == ["bottom" if index % 2 == 0 else "top" for index in range(device.units)]


# Bounding box, pSD of the ring included, from the rule values:
# width  = strips x 0.68 - 0.18 + 2 x (0.20 SalBlock over GatPoly + 0.20 Sal.d) + 2 x 0.30 ring + 2 x 0.03 pSD.c1
#        = 16 x 0.68 - 0.18 + 0.80 + 0.60 + 0.06 = 12.16 um with dummies, 14 x 0.68 - 0.18 + 1.46 = 10.80 um without
# height = 16 + 2 x 0.43 contact heads + 2 x 0.22 (M1.e from the straps) + 0.60 + 0.06 = 17.96 um
# area   = 12.16 x 17.96 = 218.39 um2 and 10.80 x 17.96 = 193.97 um2
@pytest.mark.parametrize("name, area", [("res_array", 218.39), ("res_array_plain", 193.97)])
def test_area_matches_hand_calculation(name, area):
    _, top = read_top(name)
    box = top.dbbox()
    print(f"resistor array: {name} {box.width():.3f} x {box.height():.3f} um = {box.width() * box.height():.2f} um2")
    assert box.width() * box.height() == pytest.approx(area, abs=0.01)


def test_non_resistor_is_refused_by_the_layout(kit_environment):
    sizes = dict(sizing.read(SIZES))
    sizes["RB"] = sizing.Device("RB", "sg13_hv_nmos", 0.5, 32.0, 24)
    with pytest.raises(LayoutError, match="RB must be an rppd"):
        resistor_array.res_array(kdb.Layout(), sizes)


def fake_strip(block_extension):
    """A 0.5 um strip with its SalBlock, pSD and EXTBlock beyond the GatPoly by block_extension nm on each side."""
    layout = kdb.Layout()
    cell = layout.create_cell("strip")
    cell.shapes(layout.layer(*tech.GATPOLY)).insert(kdb.Box(0, -430, 500, 32430))
    cell.shapes(layout.layer(*tech.POLYRES)).insert(kdb.Box(0, 0, 500, 32000))
    for y in (-430, 32130):
        cell.shapes(layout.layer(*tech.METAL1)).insert(kdb.Box(20, y, 480, y + 300))
    for spec in (tech.SALBLOCK, tech.PSD, tech.EXTBLOCK):
        cell.shapes(layout.layer(*spec)).insert(kdb.Box(-block_extension, 0, 500 + block_extension, 32000))
    return resistor_array.Strip(layout, cell)


# At the 680 nm pitch a layer of width 500 + 2 e leaves a gap of 180 - 2 e: none for e of 90 or more,
# 420 (Sal.b) for e = -120. The kit's strip has e = 180 to 200.
@pytest.mark.parametrize("extension, refused", [(200, False), (90, False), (85, True), (-115, True), (-120, False)])
def test_pitch_refuses_a_gap_under_the_space_rules(extension, refused):
    strip = fake_strip(extension)
    if refused:
        with pytest.raises(LayoutError, match="gap"):
            resistor_array.strip_pitch(strip)
    else:
        assert resistor_array.strip_pitch(strip) == 680
    print(f"resistor array: block extension {extension} nm, refused {refused}")


def test_strip_without_pads_is_refused():
    layout = kdb.Layout()
    cell = layout.create_cell("strip")
    cell.shapes(layout.layer(*tech.POLYRES)).insert(kdb.Box(0, 0, 500, 32000))
    with pytest.raises(LayoutError, match="two Metal1 pads"):
        resistor_array.Strip(layout, cell)


@pytest.mark.parametrize("units, ends", [(1, []), (2, ["top"]), (5, ["top", "bottom", "top", "bottom"])])
def test_straps_alternate_from_the_top(units, ends):
    names = {resistor_array.TOP: "top", resistor_array.BOTTOM: "bottom"}
    assert [names[end] for end in resistor_array.chain_ends(units)] == ends


def parse(path):
    lines = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
    assert lines[0][0] == ".subckt" and lines[-1] == [".ends"]
    return lines[0][1], lines[0][2:], lines[1:-1]


@pytest.mark.parametrize("name", sorted(CELLS))
def test_netlist_is_the_rppd_chain(kit_environment, tmp_path, name):
    netlist.write_all([name], str(SIZES), str(tmp_path))
    device = sizing.read(SIZES)["RB"]
    cell, ports, instances = parse(tmp_path / f"{name}.spice")
    print(f"netlist: {cell} with {len(instances)} rppd units on {' '.join(ports)}")
    assert (cell, ports) == (name, ["R1", "R2", "VSS"])
    assert len(instances) == device.units
    assert [line[0] for line in instances] == [f"XRB_{unit}" for unit in range(1, device.units + 1)]
    assert instances[0][1] == "R1" and instances[-1][2] == "R2"
    for before, after in zip(instances, instances[1:]):
        assert before[2] == after[1] and before[2] not in ports
    for line in instances:
        assert line[3:] == ["VSS", "rppd", "w=0.5u", "l=16u"]
    inner = [line[2] for line in instances[:-1]]
    assert len(set(inner)) == len(inner)


def test_netlist_follows_an_odd_unit_count(kit_environment, tmp_path):
    changed = tmp_path / "sizes.toml"
    changed.write_text(SIZES.read_text().replace("unit_l = 16.0\nunits = 14", "unit_l = 16.0\nunits = 5"))
    netlist.write_all(["res_array"], str(changed), str(tmp_path / "out"))
    _, _, instances = parse(tmp_path / "out" / "res_array.spice")
    print(f"netlist: {[line[1:3] for line in instances]}")
    assert [line[1:3] for line in instances] == [["R1", "RB_N1"], ["RB_N1", "RB_N2"], ["RB_N2", "RB_N3"],
                                                 ["RB_N3", "RB_N4"], ["RB_N4", "R2"]]


def test_zero_units_are_refused_by_the_writer(kit_environment):
    sizes = dict(sizing.read(SIZES))
    sizes["RB"] = sizing.Device("RB", "rppd", 0.5, 32.0, 0)
    with pytest.raises(sizing.SizingError, match="RB has 0 units"):
        netlist.subcircuit("res_array", sizes)


def test_mos_as_resistor_is_refused(kit_environment):
    sizes = dict(sizing.read(SIZES))
    sizes["RB"] = sizing.Device("RB", "sg13_hv_nmos", 0.5, 32.0, 24)
    with pytest.raises(sizing.SizingError, match="RB is a sg13_hv_nmos, not a resistor"):
        netlist.subcircuit("res_array", sizes)


def test_resistor_as_mos_is_refused(kit_environment):
    sizes = dict(sizing.read(SIZES))
    sizes["M1"] = sizing.Device("M1", "rppd", 2.0, 2.0, 4)
    with pytest.raises(sizing.SizingError, match="M1 is a rppd, not a MOS"):
        netlist.subcircuit("cc_pair", sizes)


# Chain resistance at tt: 260 ohm/sq, 14 strips of 16 / 0.5 um.
# Squares alone: 14 x 260 x 16 / 0.5 = 116,480 ohm. The kit's model widens each strip twice by 6 nm
# (weff in the subcircuit, xw in the model card) and adds 35 ohm um / 0.5 um = 70 ohm at each end:
# 14 x (260 x 16 / 0.512 + 2 x 70) = 14 x (8,125 + 140) = 115,710 ohm.
def test_chain_resistance_at_tt(kit_environment, tmp_path):
    netlist.write_all(["res_array"], str(SIZES), str(tmp_path))
    output = ngspice.run(tmp_path, "op.spice", (CASES / "res_array_op.spice").read_text(), timeout=120)
    print(output[-2000:])
    found = re.findall(r"^resistance\s*=\s*(\S+)$", output, re.M)
    assert len(found) == 1, "ngspice printed no resistance"
    resistance = float(found[0])
    print(f"resistor array: chain resistance at tt {resistance:.0f} ohm")
    assert resistance == pytest.approx(115_710, rel=0.002)
