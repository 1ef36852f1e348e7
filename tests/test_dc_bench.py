# DC bench and its trip search

import pytest

import benches
from conftest import CASES, ROOT

DECK = ROOT / "benches" / "dc.sp"
PARAMS = {"vdd": 3.3, "vcm": 1.65}

FULL_SWEEP = """* plain sweep of the comparator in 0.1 mV steps
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
{includes}
Vdd vdd 0 3.3
Vinn inn 0 1.65
Vinp inp 0 1.45
Xdut inp inn out vdd 0 comparator
.control
dc vinp 1.45 1.85 0.1m
meas dc upper find v(inp) when v(out)=1.65 cross=1
dc vinp 1.85 1.45 -0.1m
meas dc lower find v(inp) when v(out)=1.65 cross=1
.endc
.end
"""


def run_bench(folder, cells):
    output, seconds = benches.run_ngspice(folder, "dc.sp", benches.compose(DECK, cells, params=PARAMS))
    print(f"dc bench: ran in {seconds:.1f} s in {folder}")
    return output, seconds


def single(found, name):
    assert name in found, f"the bench printed no {name}"
    assert len(found[name]) == 1, f"the bench printed {name} {len(found[name])} times"
    return found[name][0]


def test_offset_stand_in_is_exact(tmp_path):
    output, _ = run_bench(tmp_path, [CASES / "comparator_offset.spice"])
    assert not benches.errors(output), benches.errors(output)
    found = benches.figures(output)
    print(f"dc bench: width {found.get('width_mv')} mV, centre {found.get('centre_mv')} mV")
    assert single(found, "width_mv") == pytest.approx(0.0, abs=1e-6)
    assert single(found, "centre_mv") == pytest.approx(12.34, abs=1e-6)


def test_schmitt_stand_in_matches_full_sweep(tmp_path):
    output, _ = run_bench(tmp_path / "bench", [CASES / "comparator_schmitt.spice"])
    assert not benches.errors(output), benches.errors(output)
    found = benches.figures(output)
    sweep = FULL_SWEEP.format(includes=f".include {CASES / 'comparator_schmitt.spice'}")
    reference, _ = benches.run_ngspice(tmp_path / "full", "full.sp", sweep)
    assert not benches.errors(reference), benches.errors(reference)
    trips = benches.figures(reference)
    upper, lower = single(trips, "upper"), single(trips, "lower")
    width, centre = (upper - lower) * 1e3, ((upper + lower) / 2 - 1.65) * 1e3
    print(f"dc bench: width {single(found, 'width_mv'):.3f} against {width:.3f} mV, "
          f"centre {single(found, 'centre_mv'):.3f} against {centre:.3f} mV")
    assert 30 < width < 40
    assert single(found, "width_mv") == pytest.approx(width, abs=0.2)
    assert single(found, "centre_mv") == pytest.approx(centre, abs=0.2)


@pytest.mark.parametrize("case, expected", [
    ("comparator_dead.spice", "OUT crosses half supply 0 times on the way up"),
    ("comparator_band.spice", "OUT crosses half supply 2 times on the way up"),
    ("comparator_inverted.spice", "OUT is above half supply at the start"),
])
def test_bad_crossings_void_the_run(tmp_path, case, expected):
    output, _ = run_bench(tmp_path, [CASES / case])
    found = benches.errors(output)
    print(f"dc bench: {case} gave {found[:3]}")
    assert any(expected in line for line in found)
    assert found[0].startswith("Error")


# One point of the comparator itself against a plain sweep in 0.1 mV steps
def test_comparator_matches_full_sweep(kit_environment, tmp_path):
    cells = benches.comparator_files()
    output, seconds = run_bench(tmp_path / "bench", cells)
    assert not benches.errors(output), benches.errors(output)
    found = benches.figures(output)
    includes = "\n".join(f".include {path}" for path in cells)
    reference, full_seconds = benches.run_ngspice(tmp_path / "full", "full.sp", FULL_SWEEP.format(includes=includes))
    assert not benches.errors(reference), benches.errors(reference)
    trips = benches.figures(reference)
    upper, lower = single(trips, "upper"), single(trips, "lower")
    width, centre = (upper - lower) * 1e3, ((upper + lower) / 2 - 1.65) * 1e3
    print(f"dc bench: tt, 27 C, 3.3 V: width {single(found, 'width_mv'):.3f} mV in {seconds:.1f} s, "
          f"plain sweep {width:.3f} mV in {full_seconds:.1f} s; centre {single(found, 'centre_mv'):.3f} "
          f"against {centre:.3f} mV")
    assert single(found, "width_mv") == pytest.approx(width, abs=0.2)
    assert single(found, "centre_mv") == pytest.approx(centre, abs=0.2)
