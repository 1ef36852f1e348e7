# VGA driver: the driver bench on the schematic against hand calculations at tt, 27 C, 3.3 V

import math
import os
import re
import statistics
from pathlib import Path

import pytest

from conftest import CASES, ROOT
from drylay import netlist, ngspice, sizing

AGC_SIZES = ROOT / "design" / "agc.toml"
DRIVER = ROOT / "benches" / "driver.sp"
CELLS = ("follower_pair", "driver_mirror", "vga_driver")
PARAMS = {"vdd": 3.3, "ref": 1.0}
FIGURES = ("level_v", "offset_mv", "idd_ua", "gain_db", "swing_gain")
SAMPLES = 40


def driver_netlists(folder):
    netlist.write_all(list(CELLS), str(AGC_SIZES), str(folder))
    return [folder / f"{cell}.spice" for cell in CELLS]


def figures(output, label):
    """The bench's figures by name: level_v twice (OUTP, OUTN), the others once."""
    found = {"level_v": ngspice.printed_values(output, "level_v", 2, label)}
    for name in FIGURES[1:]:
        found[name] = ngspice.printed_values(output, name, 1, label)[0]
    return found


@pytest.fixture(scope="module")
def schematic(tmp_path_factory):
    """The bench and the operating point of the driver's devices, on the schematic at tt, 27 C, 3.3 V."""
    folder = tmp_path_factory.mktemp("driver")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", "ihp-sg13g2")
        cells = driver_netlists(folder)
    bench = ngspice.run(folder / "bench", "driver.sp", ngspice.compose(DRIVER, "driver", "tt", "typ", 27, cells, PARAMS),
                        timeout=120)
    point = ngspice.run(folder / "op", "driver_op.sp",
                        ngspice.compose(CASES / "driver_op.sp", "driver op", "tt", "typ", 27, cells, PARAMS), timeout=120)
    sizes = sizing.read(AGC_SIZES)
    follower = sizes["MF"]
    alone = ngspice.run(folder / "alone", "follower_alone.sp",
                        ngspice.compose(CASES / "follower_alone.sp", "follower alone", "tt", "typ", 27, [],
                                        {"ref": 1.0, "unit_w": follower.unit_w, "unit_l": follower.unit_l, "units": follower.units}),
                        timeout=120)
    found = figures(bench, "driver")

    # the deck gives one unit of each device, and every unit carries the same
    for name, device in (("follower", "MF"), ("source", "MBF")):
        for quantity in ("gm", "gds", "ids"):
            unit = ngspice.printed_values(point, f"{quantity}_{name}", 1, "driver op")[0]
            found[f"{quantity}_{name}"] = unit * sizes[device].units
    found["vgs_alone"] = ngspice.printed_values(alone, "vgs_follower", 1, "follower alone")[0]
    print(f"driver: schematic at tt, 27 C, 3.3 V {found}")
    return found, cells


# With the body on the source, the follower's gain is gm / (gm + gds + gds of the mirror output
# that feeds it); the 50 fF on OUTP costs nothing at 100 kHz (31 nS against 25 uS of gm). Held to
# a tenth of 1 - A, so that a gds lost or doubled is caught.
def test_gain_matches_the_operating_point(schematic):
    found, _ = schematic
    hand = found["gm_follower"] / (found["gm_follower"] + found["gds_follower"] + found["gds_source"])
    bench = 10 ** (found["gain_db"] / 20)
    print(f"driver: gain {bench:.6f} against gm / (gm + gds + gds of the source) {hand:.6f}")
    assert 1 - bench == pytest.approx(1 - hand, rel=0.1)


# OUTP sits at REF plus the follower's V_GS; the same two units fed 3 uA from an ideal source give
# that V_GS in a second simulation. Half or twice the current moves it by tens of mV.
def test_level_is_ref_plus_the_followers_vgs(schematic):
    found, _ = schematic
    hand = PARAMS["ref"] + found["vgs_alone"]
    print(f"driver: OUTP {found['level_v'][0]:.4f} V, OUTN {found['level_v'][1]:.4f} V, REF + V_GS {hand:.4f} V")
    for level in found["level_v"]:
        assert level == pytest.approx(hand, abs=0.005)


# VDD carries the 2 uA of IBIAS in MBD and 6 / 4 of it in each of MBF and MBR: 2 x (1 + 2 x 1.5) = 8 uA.
def test_current_follows_the_mirror_ratio(schematic):
    found, _ = schematic
    sizes = sizing.read(AGC_SIZES)
    ratio = sizes["MBF"].units / sizes["MBD"].units
    hand = 2.0 * (1 + 2 * ratio)
    print(f"driver: idd {found['idd_ua']:.3f} uA against 2 uA x (1 + 2 x {ratio:g}) = {hand:.3f} uA")
    assert found["idd_ua"] == pytest.approx(hand, rel=0.03)
    assert found["ids_source"] == pytest.approx(2.0e-6 * ratio, rel=0.03)


def kit_threshold_mismatch():
    """The kit's threshold mismatch of an HV PMOS, in V um: sigma of delvto = this / sqrt(W L)."""
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "sg13g2_moshv_mismatch.lib"
    found = re.search(r"(?m)^\.param\s+sg13g2_hv_pmos_delvto_mm\s*=\s*(\S+)", path.read_text())
    assert found, f"{path} names no sg13g2_hv_pmos_delvto_mm"
    return float(found[1])


# The offset's sigma from the kit's threshold mismatch: each follower's V_T moves OUTP directly,
# each mirror output's moves its current by (gm / Id) of the mirror, which the follower turns into
# a step of V_GS of 1 / (gm / Id) of the follower. Both devices of each kind count, so
# sigma^2 = 2 sigma_F^2 + 2 (ratio sigma_M)^2. Mobility and size mismatch add well under 0.3 mV.
def test_offset_sigma_matches_the_kits_threshold_mismatch(schematic, tmp_path):
    found, cells = schematic
    sizes = sizing.read(AGC_SIZES)
    mismatch = kit_threshold_mismatch()
    follower = mismatch / math.sqrt(sizes["MF"].units * sizes["MF"].unit_w * sizes["MF"].unit_l)
    source = mismatch / math.sqrt(sizes["MBF"].units * sizes["MBF"].unit_w * sizes["MBF"].unit_l)
    ratio = (found["gm_source"] / found["ids_source"]) / (found["gm_follower"] / found["ids_follower"])
    hand = 1000 * math.sqrt(2 * follower ** 2 + 2 * (ratio * source) ** 2)

    def sample(seed):
        text = ngspice.compose(DRIVER, f"driver sample {seed}", "tt", "typ", 27, cells, PARAMS, seed=seed)
        output = ngspice.run(tmp_path / f"sample_{seed}", "driver.sp", text, timeout=120)
        return ngspice.printed_values(output, "offset_mv", 1, f"driver sample {seed}")[0]

    offsets, failures = ngspice.run_pool(sample, range(1, SAMPLES + 1), 2)
    assert not failures and len(offsets) == SAMPLES
    sigma = statistics.stdev(offsets)
    print(f"driver: offset mean {statistics.mean(offsets):.3f} mV, sigma {sigma:.3f} mV of {SAMPLES} samples; "
          f"hand {hand:.3f} mV (followers {1000 * follower:.3f} mV, mirror outputs {1000 * source:.3f} mV x {ratio:.3f})")
    assert sigma == pytest.approx(hand, rel=0.3)


def test_bench_without_the_driver_fails(kit_environment, tmp_path):
    text = ngspice.compose(DRIVER, "driver without cells", "tt", "typ", 27, [], PARAMS)
    with pytest.raises(ngspice.SimulationError) as failure:
        figures(ngspice.run(tmp_path, "driver.sp", text, timeout=120), "driver without cells")
    print(f"driver: without its cells, {failure.value}")
