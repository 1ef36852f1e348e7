# Delay estimate by charge over current

import math

import pytest

from conftest import SIZES
from drylay import delay, sizing

DEVICES = sizing.read(SIZES)
POINT = {"vdd": 3.3, "tail": 4e-6, "load": 0.1e-12, "out_high": 1e-3, "out_low": 0.5e-3,
         "n3_high": 2.5, "n3_low": 3.3, "n4_high": 3.3, "n4_low": 2.5, "n8_high": 0.1, "n8_low": 0.8}

# C_ox of the kit's HV oxides: 3.9 * 8.854 fF/um / 6.945 nm and / 7.4256 nm, in fF/um2
PMOS_OXIDE = 4.9722
NMOS_OXIDE = 4.6503


def test_node_time_by_hand():
    # 100 fF * 0.8 V / 4 uA = 20 ns
    node = delay.Node("N3", 100e-15, 0.8, 4e-6)
    print(f"delay: node time {node.time * 1e9:.3f} ns")
    assert node.time == pytest.approx(20e-9, rel=1e-9)


def test_node_capacitances_by_hand():
    # N3: M3 10 x 0.5 x 1, M6 16 x 0.5 x 1, M7 10 x 0.5 x 1 = 18 um2 of PMOS gate
    # N7: M11 0.25 um2 of PMOS, M12 0.5 um2 of NMOS; N8: M9 and M10 2 x 4 x 0.5 x 1 = 4 um2 of NMOS
    found = {node: delay.node_capacitance(DEVICES, node) * 1e15 for node in ("N3", "N4", "N7", "N8")}
    print(f"delay: node capacitances {found} fF")
    assert found["N3"] == pytest.approx(18 * PMOS_OXIDE, rel=1e-4)
    assert found["N4"] == pytest.approx(18 * PMOS_OXIDE, rel=1e-4)
    assert found["N7"] == pytest.approx(0.25 * PMOS_OXIDE + 0.5 * NMOS_OXIDE, rel=1e-4)
    assert found["N8"] == pytest.approx(4 * NMOS_OXIDE, rel=1e-4)


def test_edges_by_hand():
    # Rise: N3 89.50 fF * 0.8 V / 4 uA = 17.900 ns, N7 3.568 fF * 1.65 V / 4 uA = 1.472 ns (M7 mirrors M3
    # 1:1), OUT 0.1 pF * 1.65 V / 1 mA = 0.165 ns; 19.537 ns in all
    # Fall: N4 17.900 ns, N8 18.601 fF * 0.7 V / 4 uA = 3.255 ns, N7 1.472 ns, OUT 0.330 ns; 22.957 ns
    rise = delay.delay(delay.edge_nodes(DEVICES, "rise", POINT)) * 1e9
    fall = delay.delay(delay.edge_nodes(DEVICES, "fall", POINT)) * 1e9
    print(f"delay: rise {rise:.3f} ns, fall {fall:.3f} ns")
    assert rise == pytest.approx(19.537, abs=0.005)
    assert fall == pytest.approx(22.957, abs=0.005)


def test_mirror_ratio_scales_the_stage():
    # Twice the units of M7 halve the time of N7 on the rising edge only
    devices = dict(DEVICES)
    wide = devices["M7"]
    devices["M7"] = sizing.Device(wide.name, wide.kind, wide.unit_w, wide.unit_l, 2 * wide.units)
    base = {node.name: node.time for node in delay.edge_nodes(DEVICES, "rise", POINT)}
    doubled = {node.name: node.time for node in delay.edge_nodes(devices, "rise", POINT)}
    print(f"delay: N7 {base['N7'] * 1e9:.3f} ns, with twice M7 {doubled['N7'] * 1e9:.3f} ns")
    assert doubled["N7"] == pytest.approx(base["N7"] / 2, rel=1e-9)


def test_series_links_add_gate_and_length():
    # M7 as chains of two links: twice its 5 um2 of gate on N3, and half its W / L, so N7 takes twice as long
    devices = dict(DEVICES)
    base = devices["M7"]
    devices["M7"] = sizing.Device(base.name, base.kind, base.unit_w, base.unit_l, base.units, 2)
    assert delay.gate_capacitance(devices["M7"]) == pytest.approx(2 * delay.gate_capacitance(base), rel=1e-12)
    assert delay.aspect(devices["M7"]) == pytest.approx(delay.aspect(base) / 2, rel=1e-12)
    before = {node.name: node.time for node in delay.edge_nodes(DEVICES, "rise", POINT)}
    after = {node.name: node.time for node in delay.edge_nodes(devices, "rise", POINT)}
    print(f"delay: N3 {before['N3'] * 1e9:.3f} to {after['N3'] * 1e9:.3f} ns, "
          f"N7 {before['N7'] * 1e9:.3f} to {after['N7'] * 1e9:.3f} ns with M7 in chains of two")
    assert after["N3"] == pytest.approx(before["N3"] * (18 + 5) / 18, rel=1e-4)
    assert after["N7"] == pytest.approx(2 * before["N7"], rel=1e-12)


def test_bad_series_count_fails():
    broken = sizing.Device("M7", "sg13_hv_pmos", 0.5, 1.0, 10, 0)
    with pytest.raises(delay.DelayError, match="series = 0"):
        delay.gate_capacitance(broken)
    with pytest.raises(delay.DelayError, match="series = 0"):
        delay.aspect(broken)


@pytest.mark.parametrize("edge, change, expected", [
    ("rise", {"n3_high": 3.3, "n3_low": 2.5}, "swing"),
    ("fall", {"n4_high": 2.5, "n4_low": 3.3}, "swing"),
    ("fall", {"n8_high": 0.8, "n8_low": 0.1}, "swing"),
    ("rise", {"tail": 0.0}, "tail"),
    ("rise", {"out_high": -1e-3}, "current"),
    ("fall", {"out_low": math.nan}, "current"),
    ("rise", {"tail": "4u"}, "tail"),
])
def test_wrong_point_fails(edge, change, expected):
    with pytest.raises(delay.DelayError, match=expected):
        delay.delay(delay.edge_nodes(DEVICES, edge, dict(POINT, **change)))


def test_missing_figure_fails():
    point = dict(POINT)
    del point["n8_low"]
    with pytest.raises(delay.DelayError, match="n8_low"):
        delay.edge_nodes(DEVICES, "fall", point)


@pytest.mark.parametrize("name", ["M6", "M7", "M10"])
def test_missing_device_fails(name):
    devices = dict(DEVICES)
    del devices[name]
    with pytest.raises(delay.DelayError, match=name):
        delay.edge_nodes(devices, "rise", POINT)


def test_unknown_edge_and_kind_fail():
    with pytest.raises(delay.DelayError, match="neither"):
        delay.edge_nodes(DEVICES, "both", POINT)
    with pytest.raises(delay.DelayError, match="no oxide"):
        delay.gate_capacitance(sizing.Device("M1", "nokit_nmos", 1.0, 1.0, 1))
    with pytest.raises(delay.DelayError, match="no node"):
        delay.delay([])
