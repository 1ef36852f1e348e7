# R-2R ladder: strips, box, netlist and refusals

import klayout.db as kdb
import pytest

from conftest import ROOT
from drylay import netlist, resistor_array, sizing, tech
from drylay.rows import LayoutError

AGC_SIZES = ROOT / "design" / "agc.toml"

# cell: strips drawn, dummies included
CELLS = {"r2r_ladder": 15, "r2r_ladder_plain": 13}


def read_top(name):
    layout = kdb.Layout()
    layout.read(str(ROOT / "build" / "gds" / f"{name}.gds"))
    return layout, layout.top_cell()


@pytest.mark.parametrize("name, strips", sorted(CELLS.items()))
def test_strip_count(name, strips):
    layout, top = read_top(name)
    bodies = kdb.Region(top.begin_shapes_rec(layout.find_layer(*tech.POLYRES))).merged()
    print(f"ladder: {name} draws {bodies.count()} strips")
    assert bodies.count() == strips


# Bounding box, pSD of the ring included, from the rule values, as for the resistor array:
# width  = strips x 0.68 - 0.18 + 2 x (0.20 SalBlock over GatPoly + 0.20 Sal.d) + 2 x 0.30 ring + 2 x 0.03 pSD.c1
#        = 15 x 0.68 - 0.18 + 1.46 = 11.48 um with dummies, 13 x 0.68 - 0.18 + 1.46 = 10.12 um without
# height = 16 + 2 x (0.28 from the body to the pad's centre + 0.82 to the tap track's centre, two Metal2
#          pitches + 0.10 half a track + 0.21 M2.b) + 0.60 + 0.06 = 19.48 um
# area   = 11.48 x 19.48 = 223.63 um2 and 10.12 x 19.48 = 197.14 um2
@pytest.mark.parametrize("name, area", [("r2r_ladder", 223.63), ("r2r_ladder_plain", 197.14)])
def test_area_matches_hand_calculation(name, area):
    _, top = read_top(name)
    box = top.dbbox()
    print(f"ladder: {name} {box.width():.3f} x {box.height():.3f} um = {box.width() * box.height():.2f} um2")
    assert box.width() * box.height() == pytest.approx(area, abs=0.01)


def parse(path):
    lines = [line.split() for line in path.read_text().splitlines() if line and not line.startswith("*")]
    return lines[0][1], lines[0][2:], lines[1:-1]


# R is one strip and 2R two in series: a shunt of two strips at every tap and a second at T3
def test_netlist_is_the_ladder(kit_environment, tmp_path):
    netlist.write_all(["r2r_ladder"], str(AGC_SIZES), str(tmp_path))
    cell, ports, instances = parse(tmp_path / "r2r_ladder.spice")
    print(f"ladder: {cell} on {' '.join(ports)}, {len(instances)} strips")
    assert (cell, ports) == ("r2r_ladder", ["T0", "T1", "T2", "T3", "REF", "VSS"])
    assert all(line[3:] == ["VSS", "rppd", "w=0.5u", "l=16u"] for line in instances)
    ends = {}
    for line in instances:
        ends.setdefault(line[0].rsplit("_", 1)[0], []).append(tuple(line[1:3]))
    assert ends["XRS1"] == [("T0", "T1")] and ends["XRS2"] == [("T1", "T2")] and ends["XRS3"] == [("T2", "T3")]
    for shunt, tap in (("XRA0", "T0"), ("XRA1", "T1"), ("XRA2", "T2"), ("XRA3", "T3"), ("XRE3", "T3")):
        middle = shunt[1:] + "_N1"
        assert ends[shunt] == [(tap, middle), (middle, "REF")], shunt
    # every strip of the layout's order is a strip of the netlist
    assert len(instances) == len(resistor_array.LADDER_STRIPS) == sizing.read(AGC_SIZES)["RL"].units


def test_wrong_strip_count_is_refused(kit_environment):
    sizes = dict(sizing.read(AGC_SIZES))
    sizes["RL"] = sizing.Device("RL", "rppd", 0.5, 16.0, 12)
    with pytest.raises(LayoutError, match="RL has 12 units; the ladder draws 13 strips"):
        resistor_array.r2r_ladder(kdb.Layout(), sizes)


def test_non_resistor_is_refused(kit_environment):
    sizes = dict(sizing.read(AGC_SIZES))
    sizes["RL"] = sizing.Device("RL", "sg13_hv_nmos", 0.5, 16.0, 13)
    with pytest.raises(LayoutError, match="RL must be an rppd"):
        resistor_array.r2r_ladder(kdb.Layout(), sizes)


def test_ring_table_needs_its_devices(kit_environment, tmp_path):
    table = tmp_path / "agc.toml"
    table.write_text(AGC_SIZES.read_text().replace("[device.MNP]", "[device.MXP]"))
    with pytest.raises(sizing.SizingError, match="missing device MNP"):
        sizing.read(table)


def test_unknown_block_is_refused(kit_environment, tmp_path):
    table = tmp_path / "agc.toml"
    table.write_text(AGC_SIZES.read_text().replace('block = "agc"', 'block = "somewhere"'))
    with pytest.raises(sizing.SizingError, match="unknown block 'somewhere'"):
        sizing.read(table)
