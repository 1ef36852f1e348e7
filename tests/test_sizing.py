# Sizing table and netlist refusals

import subprocess

import pytest

from conftest import CASES, ROOT, SIZES
from drylay import netlist, sizing


def test_table_has_every_device(kit_environment):
    devices = sizing.read(SIZES)
    print(f"sizing: {len(devices)} devices in {SIZES.name}")
    assert set(sizing.REQUIRED["comparator"]) <= set(devices)
    assert devices["M1"].units == 4 and devices["M1"].unit_w == 2.0 and devices["M1"].unit_l == 2.0
    assert devices["M5"].units / devices["M3"].units == pytest.approx(1.6)


@pytest.mark.parametrize("case, expected", [
    ("sizes_missing_device.toml", "missing device M6"),
    ("sizes_negative_width.toml", "sizes_negative_width.toml:14: device M2 unit_w = -2.0 must be positive"),
    ("sizes_unparsable.toml", "sizes_unparsable.toml:23: unparsable line 'units = = 5'"),
    ("sizes_nokit.toml", "kit 'nokit' is not supported"),
])
def test_bad_table_writes_no_netlist(kit_environment, tmp_path, case, expected):
    out = tmp_path / "netlists"
    with pytest.raises(sizing.SizingError) as error:
        netlist.write_all(["cc_pair", "cc_pair_plain"], str(CASES / case), str(out))
    print(f"sizing: {case} refused: {error.value}")
    assert expected in str(error.value)
    assert not out.exists() or not any(out.iterdir())


def test_missing_table_is_refused(kit_environment, tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read the sizing table"):
        sizing.read(tmp_path / "absent.toml")


def test_other_kit_in_environment_is_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(sizing.SizingError, match="kit 'nokit' is not supported; drylay builds only for ihp-sg13g2"):
        netlist.write_all(["cc_pair"], str(SIZES), str(tmp_path))
    assert not any(tmp_path.iterdir())


def test_netlist_command_exits_non_zero(kit_environment, tmp_path):
    result = subprocess.run(
        ["python3", "-m", "drylay.netlist", "--sizes", str(CASES / "sizes_negative_width.toml"), "--out", str(tmp_path)],
        cwd=ROOT, capture_output=True, text=True)
    print(f"sizing: netlist command said {result.stderr.strip()}")
    assert result.returncode == 1
    assert ":14:" in result.stderr
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("case, expected", [
    ("sizes_negative_width.toml", ":14: device M2 unit_w"),
    ("sizes_nokit.toml", "kit 'nokit'"),
])
def test_bad_table_writes_no_gds(run_klayout, tmp_path, case, expected):
    result = run_klayout("drylay/build.py", cells="cc_pair", sizes=CASES / case, out=tmp_path)
    print(f"sizing: layout build said {result.stderr.strip()}")
    assert result.returncode != 0
    assert expected in result.stderr
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("setting, expected", [
    ("MS1.series=0", "device MS1 series = 0 must be a whole number above 0"),
    ("MS1.series=1.5", "device MS1 series = 1.5 must be a whole number above 0"),
    ("RB.series=2", "device RB is a rppd; only a MOS takes a series count"),
])
def test_bad_series_count_is_refused(kit_environment, setting, expected):
    with pytest.raises(sizing.SizingError) as error:
        netlist.revise(sizing.read(SIZES), [setting])
    print(f"sizing: {setting} refused: {error.value}")
    assert expected in str(error.value)


def test_series_count_defaults_to_one(kit_environment):
    devices = sizing.read(SIZES)
    print(f"sizing: series counts {[(name, device.series) for name, device in devices.items() if device.series > 1]}")
    assert devices["M1"].series == 1
    assert devices["MS1"].series == 4 and devices["MS1"].unit_l * devices["MS1"].series == 60
