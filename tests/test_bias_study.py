# Bias study readers, pick and hand check

import importlib.util
import os
import shutil

import pytest

from conftest import ROOT, SIZES
from drylay import netlist, sizing

spec = importlib.util.spec_from_file_location("bias_study", ROOT / "study" / "bias" / "bias_study.py")
bias_study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bias_study)

TRIODE = bias_study.CANDIDATES["triode"]

# kit's rppd model at res_typ: sheet (ohm/sq), width bias (um), head (ohm um)
RPPD_SHEET = 260.0
RPPD_WIDTH_BIAS = 0.006
RPPD_HEAD = 35.0
THRESHOLD = bias_study.CANDIDATES["threshold_8"]

POINT = """\
i_supply = 9.717e-06
i_tail = 4.320e-06
i_iref = 1.080e-06
i_rb = 3.210e-06
i_start = 4.760e-08
i_inject = 1.200e-14
v_a = 1.930e+00
v_b = 5.870e-01
v_c = 2.190e+00
v_iref = 8.100e-01
v_e = 2.100e-01
"""
TRIPS = """\
up                  =  1.680000e+00
 meas dc up_extra when d=0 cross=2 failed!
dn                  =  1.620000e+00
 meas dc dn_extra when d=0 cross=2 failed!
"""
OUTPUT = POINT + TRIPS
DC = {"i_rb": 3.21e-6, "i_tail": 4.32e-6}


def test_dc_output_is_read():
    values = bias_study.read_dc(OUTPUT, TRIODE, "case")
    print(f"bias study: width {values['width']:.2f} mV, tail {values['i_tail'] * 1e6:.2f} uA")
    assert values["width"] == pytest.approx(60.0)
    assert values["i_tail"] == pytest.approx(4.32e-6)
    assert values["v_e"] == pytest.approx(0.21)


@pytest.mark.parametrize("output, expected", [
    ("", "no value for i_supply"),
    (POINT, "no value for up"),
    (POINT + TRIPS.replace("dn                  =  1.620000e+00\n", ""), "no value for dn"),
    (OUTPUT + "up_extra            =  1.700000e+00\n", "second crossing up_extra"),
    (OUTPUT + "dn_extra            =  1.600000e+00\n", "second crossing dn_extra"),
    (OUTPUT.replace("i_tail = 4.320e-06", "i_tail = 4.3x0e-06"), "unreadable i_tail"),
    (OUTPUT.replace("i_tail = 4.320e-06", "i_tail = nan"), "unreadable i_tail"),
    (OUTPUT.replace("i_supply = 9.717e-06\n", ""), "no value for i_supply"),
    (OUTPUT.replace("v_e = 2.100e-01\n", ""), "no value for v_e"),
    (OUTPUT + "i_supply = 9.717e-06\n", "2 values for i_supply"),
    (OUTPUT.replace("up                  =  1.680000e+00", "up = 1.61"), "is not above lower trip"),
    (OUTPUT.replace("i_rb = 3.210e-06", "i_rb = 1.200e-12"), "the reference is not running"),
    (OUTPUT.replace("i_inject = 1.200e-14", "i_inject = 3.300e-09"), "has not let go of the reference"),
])
def test_bad_dc_output_fails(output, expected):
    with pytest.raises(bias_study.RunError, match=expected):
        bias_study.read_dc(output, TRIODE, "case")


def test_start_up_just_inside_the_injection_limit_passes():
    # 3.2 nA is just under 1e-3 of 3.21 uA
    values = bias_study.read_dc(OUTPUT.replace("i_inject = 1.200e-14", "i_inject = 3.200e-09"), TRIODE, "case")
    assert values["i_inject"] == pytest.approx(3.2e-9)


def waveform(rows):
    return "time i(vrb) i(vtail)\n" + "".join(f"{t:.9e} {a:.9e} {b:.9e}\n" for t, a, b in rows)


def ramp_rows(final_reference, final_tail, last=None):
    """Currents that rise to their final values at 1.5 us, after a 1 us ramp."""
    rows = []
    for step in range(0, 211):
        moment = step * 1e-7
        share = min(1.0, moment / 1.5e-6)
        rows.append((moment, share * final_reference, share * final_tail))
    if last is not None:
        rows[-1] = (rows[-1][0], last, final_tail)
    return rows


def test_settling_is_read():
    values = bias_study.read_startup(waveform(ramp_rows(3.21e-6, 4.32e-6)), DC, 1e-6, "case")
    print(f"bias study: settled {values['settle'] * 1e6:.3f} us after the ramp")
    # 1 % of the band is reached at 0.99 * 1.5 us = 1.485 us; the last sample outside is at 1.4 us
    assert values["settle"] == pytest.approx(0.4e-6, abs=1e-9)


@pytest.mark.parametrize("last, settled", [(3.21e-6 * 1.0099, True), (3.21e-6 * 1.0101, False),
                                           (3.21e-6 * 0.9901, True), (3.21e-6 * 0.9899, False)])
def test_settling_band_edges(last, settled):
    text = waveform(ramp_rows(3.21e-6, 4.32e-6, last))
    if settled:
        bias_study.read_startup(text, DC, 1e-6, "case")
    else:
        with pytest.raises(bias_study.RunError, match="not settled"):
            bias_study.read_startup(text, DC, 1e-6, "case")


@pytest.mark.parametrize("text, expected", [
    ("", "empty waveform file"),
    ("time i(vrb)\n0 0\n", "unexpected waveform header"),
    (waveform(ramp_rows(3.21e-6, 4.32e-6)).replace("2.000000000e-07", "2.0000x0000e-07", 1), "unreadable waveform line"),
    ("time i(vrb) i(vtail)\n0 0 0\n1e-6 1e-6 1e-6\n", "only 2 waveform points"),
    (waveform([(0, 0, 0)] * 12), "time does not increase"),
    (waveform(ramp_rows(3.21e-6, 4.32e-6)[:100]), "before the settling window"),
    (waveform([(step * 1e-7, 3.21e-6, 4.32e-6) for step in range(211)]), "never left the band"),
])
def test_bad_waveform_fails(text, expected):
    with pytest.raises(bias_study.RunError, match=expected):
        bias_study.read_startup(text, DC, 1e-6, "case")


def test_dead_reference_fails_the_start_up():
    text = waveform([(step * 1e-7, 1e-12, 1e-12) for step in range(211)])
    with pytest.raises(bias_study.NotSettled, match="not settled"):
        bias_study.read_startup(text, DC, 1e-6, "case")


def test_dead_dc_value_fails_the_start_up():
    with pytest.raises(bias_study.RunError, match="the reference is not running"):
        bias_study.read_startup(waveform(ramp_rows(1e-12, 1e-12)), {"i_rb": 1e-12, "i_tail": 1e-12}, 1e-6, "case")


def row(width, tail=3e-6, supply=9e-6, draw=5e-8, corner="tt"):
    return dict(width=width, i_tail=tail, i_supply=supply, i_start=draw, shift=0.0,
                corner=corner, vdd=3.3, temperature=27)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_extremes_in_both_orders(order):
    rows = [row(50.0, corner="ff"), row(70.0, corner="ss")]
    rows = [rows[index] for index in order]
    least, greatest = bias_study.extremes(rows, "width")
    assert (least["corner"], greatest["corner"]) == ("ff", "ss")


@pytest.mark.parametrize("low, high, inside", [(48.4, 71.6, True), (48.39, 60.0, False), (50.0, 71.61, False)])
def test_width_window_edges(low, high, inside):
    summary = bias_study.summarize("case", [row(low), row(high)], 500.0)
    assert summary["inside"] is inside


def test_start_up_draw_edge():
    assert bias_study.summarize("case", [row(55.0, draw=0.2e-6)], 500.0)["draw_ok"]
    assert not bias_study.summarize("case", [row(55.0, draw=0.201e-6)], 500.0)["draw_ok"]


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_pick_takes_the_smaller_area_in_both_orders(order):
    small = bias_study.summarize("small", [row(52.0), row(66.0)], 400.0)
    large = bias_study.summarize("large", [row(52.0), row(66.0)], 900.0)
    items = [[small, large][index] for index in order]
    assert bias_study.pick(items)["name"] == "small"


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_pick_takes_the_lower_supply_at_equal_area_in_both_orders(order):
    frugal = bias_study.summarize("frugal", [row(52.0, supply=8e-6), row(66.0, supply=9e-6)], 500.0)
    hungry = bias_study.summarize("hungry", [row(52.0, supply=8e-6), row(66.0, supply=12e-6)], 500.0)
    items = [[frugal, hungry][index] for index in order]
    assert bias_study.pick(items)["name"] == "frugal"


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_pick_skips_a_smaller_candidate_outside_the_window(order):
    outside = bias_study.summarize("outside", [row(47.0), row(66.0)], 300.0)
    inside = bias_study.summarize("inside", [row(52.0), row(66.0)], 900.0)
    items = [[outside, inside][index] for index in order]
    assert bias_study.pick(items)["name"] == "inside"


def test_pick_without_a_fit_fails():
    outside = bias_study.summarize("outside", [row(47.0), row(66.0)], 300.0)
    hungry_start = bias_study.summarize("hungry_start", [row(52.0, draw=0.3e-6), row(66.0)], 300.0)
    with pytest.raises(bias_study.RunError, match="no candidate holds"):
        bias_study.pick([outside, hungry_start])


def test_sizing_table_holds_the_triode_candidate(kit_environment):
    assert bias_study.table_candidate(SIZES).name == "triode"


def test_sizing_table_with_another_bias_is_refused(kit_environment, tmp_path):
    changed = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    assert "[device.MB1]\nkind = \"sg13_hv_nmos\"\nunit_w = 2.0\nunit_l = 2.0\nunits = 8" in text
    changed.write_text(text.replace("[device.MB1]\nkind = \"sg13_hv_nmos\"\nunit_w = 2.0\nunit_l = 2.0\nunits = 8",
                                    "[device.MB1]\nkind = \"sg13_hv_nmos\"\nunit_w = 2.0\nunit_l = 2.0\nunits = 9"))
    with pytest.raises(bias_study.RunError, match="match no candidate"):
        bias_study.table_candidate(changed)


def test_one_long_start_up_device_is_refused(kit_environment, tmp_path):
    # the table before MS1 became a chain: one 0.3/60 um unit, which the triode candidate no longer holds
    changed = tmp_path / "sizes.toml"
    text = SIZES.read_text()
    chain = "unit_w = 0.3\nunit_l = 15.0\nunits = 1\nseries = 4\n"
    assert chain in text
    changed.write_text(text.replace(chain, "unit_w = 0.3\nunit_l = 60.0\nunits = 1\n"))
    print(f"bias study: MS1 of the changed table {sizing.read(changed)['MS1']}")
    with pytest.raises(bias_study.RunError, match="match no candidate"):
        bias_study.table_candidate(changed)


@pytest.mark.parametrize("name", list(bias_study.CANDIDATES))
def test_every_unit_is_its_own_instance(name):
    candidate = bias_study.CANDIDATES[name]
    deck = bias_study.dc_deck(candidate, "tt", 3.3, 27, "res_array.spice", "0.0005")
    lines = [line for line in deck.splitlines() if line.startswith("XM")]
    expected = sum(device.units * device.series for key, device in candidate.devices.items() if key != "RB")
    print(f"bias study: {name} has {len(lines)} unit instances")
    assert len(lines) == expected
    assert not any(" m=" in line for line in deck.splitlines())
    free = bias_study.free_deck(candidate, "tt", 3.3, 27, "res_array.spice", {"a": 1.0})
    assert not any(line.startswith("XMS") for line in free.splitlines())


def test_start_up_chain_is_the_netlist_chain(kit_environment):
    # the study's MS1 lines must be those of the generated startup_pmos cell, nets and all
    generated = netlist.subcircuit("startup_pmos", sizing.read(SIZES)).splitlines()[1:-1]
    study = [line for line in bias_study.instance_lines(TRIODE) if line.startswith("XMS1_")]
    print(f"bias study: MS1 as {study}")
    assert len(study) == 4
    assert study == generated


def test_series_chains_in_parallel_keep_their_own_links():
    device = sizing.Device("MS1", "sg13_hv_pmos", 0.3, 15.0, 2, 2)
    candidate = bias_study.Candidate("case", "triode", dict(TRIODE.devices, MS1=device), "case")
    lines = [line.split()[:5] for line in bias_study.instance_lines(candidate) if line.startswith("XMS1_")]
    assert lines == [["XMS1_1", "START", "A", "MS1_S1_1", "VDD"], ["XMS1_2", "MS1_S1_1", "A", "VDD", "VDD"],
                     ["XMS1_3", "START", "A", "MS1_S2_1", "VDD"], ["XMS1_4", "MS1_S2_1", "A", "VDD", "VDD"]]


@pytest.mark.parametrize("units, series, expected", [
    (1, 1, "@n.xms1_1.nsg13_hv_pmos[ids]"),
    (1, 4, "@n.xms1_1.nsg13_hv_pmos[ids]"),
    (2, 1, "@n.xms1_1.nsg13_hv_pmos[ids] + @n.xms1_2.nsg13_hv_pmos[ids]"),
    (2, 2, "@n.xms1_1.nsg13_hv_pmos[ids] + @n.xms1_3.nsg13_hv_pmos[ids]"),
])
def test_start_up_draw_takes_one_link_of_each_chain(units, series, expected):
    device = sizing.Device("MS1", "sg13_hv_pmos", 0.3, 15.0, units, series)
    assert bias_study.device_current("MS1", device) == expected


def test_device_area_counts_every_link():
    # four 0.3/15 um links against one: three more unit cells
    single = bias_study.Candidate("single", "triode", dict(TRIODE.devices, MS1=sizing.Device(
        "MS1", "sg13_hv_pmos", 0.3, 15.0, 1, 1)), "case")
    link = bias_study.device_area(single) - bias_study.device_area(bias_study.Candidate(
        "none", "triode", {key: value for key, value in TRIODE.devices.items() if key != "MS1"}, "case"))
    chained = bias_study.device_area(TRIODE)
    print(f"bias study: triode device area {chained:.1f} um2, one MS1 link {link:.2f} um2")
    assert link > 0
    assert chained - bias_study.device_area(single) == pytest.approx(3 * link, rel=1e-9)


def test_tail_current_against_hand_calculation(kit_environment, tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice is not installed"
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    netlists = tmp_path / "netlists"
    netlist.write_all(["cc_pair", "load_array", "tail_mirror", "res_array"], str(SIZES), str(netlists))
    monkeypatch.setattr(bias_study, "NETLISTS", netlists)
    devices = sizing.read(SIZES)
    candidate = bias_study.table_candidate(SIZES)
    resistor = netlists / "res_array.spice"

    deck = bias_study.dc_deck(candidate, "tt", 3.3, 27, resistor, "0.002")
    output, seconds = bias_study.run_ngspice(tmp_path / "run", deck, "hand check")
    values = bias_study.read_dc(output, candidate, "hand check")

    # V_GS of MB1 less the drop on MB6, across RB, then MB5 / MB4 and MT / MTD.
    # The kit's rppd model widens the strip twice by 6 nm (in the subcircuit and
    # again by the model's xw), so its strips come out 1.2 % below the label value.
    rb = devices["RB"]
    strip = RPPD_SHEET * rb.unit_l / (rb.unit_w + 2 * RPPD_WIDTH_BIAS) + 2 * RPPD_HEAD / rb.unit_w
    resistance = rb.units * strip
    reference = (values["v_b"] - values["v_e"]) / resistance
    ratio = (devices["MB5"].units / devices["MB4"].units) * (devices["MT"].units / devices["MTD"].units)
    tail = reference * ratio
    print(f"bias study: V_GS of MB1 {values['v_b']:.4f} V, MB6 {values['v_e']:.4f} V, "
          f"RB {resistance / 1e3:.1f} kOhm, tail {values['i_tail'] * 1e6:.3f} uA by ngspice "
          f"and {tail * 1e6:.3f} uA by hand, {seconds:.1f} s")
    assert values["i_rb"] == pytest.approx(reference, rel=0.01)
    assert values["i_tail"] == pytest.approx(tail, rel=0.05)


def test_pseudo_transient_operating_point_fails():
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    with pytest.raises(bias_study.RunError, match="pseudo-transient fallback"):
        bias_study.check_log(OUTPUT + log, "case")
    bias_study.check_log(OUTPUT + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", "case")
