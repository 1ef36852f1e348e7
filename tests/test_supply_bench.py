# Supply bench

import re

import pytest

import benches
from conftest import CASES, ROOT

DECK = ROOT / "benches" / "supply.sp"
PARAMS = {"vdd": 3.3, "vcm": 1.65}

# Operating points on each side of the window with every PMOS current that VDD feeds
BRANCHES = """* branch currents from VDD
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
{includes}
.option itl1=1000
Vdd vdd 0 3.3
Vinn inn 0 1.65
Vinp inp inn 0.2
Xdut inp inn out vdd 0 comparator
.control
op
let branches_high = {branches}
let vdd_high = -i(vdd)
print branches_high vdd_high
alter vinp dc = -0.2
op
let branches_low = {branches}
let vdd_low = -i(vdd)
print branches_low vdd_low
.endc
.end
"""

# Stand-in that draws 10 uA with OUT low and 15 uA with OUT high
DRAWING = """* Stand-in comparator: 10 uA from VDD, 5 uA more while INP is above INN
.subckt comparator INP INN OUT VDD VSS
Bdraw VDD VSS I = 10u + 2.5u * (1 + tanh(v(INP,INN) / 1m))
Bout OUT VSS V = v(VDD,VSS) * 0.5 * (1 + tanh(v(INP,INN) / 1m))
.ends
"""


def run_bench(folder, cells):
    output, seconds = benches.run_ngspice(folder, "supply.sp", benches.compose(DECK, cells, params=PARAMS))
    print(f"supply bench: ran in {seconds:.1f} s in {folder}")
    return output, seconds


def read_currents(output):
    """The currents with OUT high and with OUT low, in that order, of a clean run."""
    found = benches.errors(output)
    if found:
        raise AssertionError(f"the run has errors: {found[:3]}")
    values = benches.figures(output).get("idd_ua", [])
    if len(values) != 2:
        raise AssertionError(f"the bench printed idd_ua {len(values)} times, not 2")
    if not all(isinstance(value, float) for value in values):
        raise AssertionError(f"the bench printed idd_ua = {values}, which is not a number")
    return values


def pmos_from_vdd(path, instance):
    """Probe names of every PMOS unit whose source is on VDD in one generated cell."""
    names = re.findall(r"(?im)^(X\S+)\s+\S+\s+\S+\s+VDD\s+\S+\s+sg13_hv_pmos\b", path.read_text())
    assert names, f"no PMOS on VDD in {path}"
    return [f"@n.{instance}.{name.lower()}.nsg13_hv_pmos[ids]" for name in names]


@pytest.mark.parametrize("output, expected", [
    ("", "idd_ua 0 times"),
    ("idd_ua = 1.0e+01\n", "idd_ua 1 times"),
    ("idd_ua = 1.0e+01\nidd_ua = ten\n", "not a number"),
    ("Error: OUT is low with INP 200 mV above INN\nidd_ua = 10\nidd_ua = 12\n", "errors"),
])
def test_missing_or_garbled_output_fails(output, expected):
    with pytest.raises(AssertionError, match=expected):
        read_currents(output)


def test_drawing_stand_in_is_exact(tmp_path):
    (tmp_path / "cell").mkdir()
    cell = tmp_path / "cell" / "comparator_drawing.spice"
    cell.write_text(DRAWING)
    output, _ = run_bench(tmp_path / "run", [cell])
    high, low = read_currents(output)
    print(f"supply bench: stand-in draws {high} uA high, {low} uA low")
    assert high == pytest.approx(15.0, abs=1e-3)
    assert low == pytest.approx(10.0, abs=1e-3)


@pytest.mark.parametrize("case, expected", [
    ("comparator_inverted.spice", "OUT is low with INP 200 mV above INN"),
    ("comparator_dead.spice", "OUT is low with INP 200 mV above INN"),
])
def test_wrong_output_state_fails(tmp_path, case, expected):
    output, _ = run_bench(tmp_path, [CASES / case])
    found = benches.errors(output)
    print(f"supply bench: {case} gives {found}")
    assert found and found[0].startswith("Error")
    assert any(expected in line for line in found)


# One point of the comparator against the sum of its PMOS branch currents
def test_current_matches_branch_sum(kit_environment, tmp_path):
    cells = benches.comparator_files()
    output, seconds = run_bench(tmp_path / "bench", cells)
    high, low = read_currents(output)

    # Sum the drain currents of every PMOS on VDD in the comparator and its load array
    load_array = next(path for path in cells if path.stem == "load_array")
    branches = pmos_from_vdd(cells[-1], "xdut") + pmos_from_vdd(load_array, "xdut.xload_array")
    deck = BRANCHES.format(includes="\n".join(f".include {path}" for path in cells), branches=" + ".join(branches))
    reference, _ = benches.run_ngspice(tmp_path / "branches", "branches.sp", deck)
    assert not benches.errors(reference), benches.errors(reference)
    found = benches.figures(reference)
    for state, figure in (("high", high), ("low", low)):
        total = found[f"branches_{state}"][0] * 1e6
        print(f"supply bench: tt, 27 C, 3.3 V, OUT {state}: {figure:.3f} uA against {total:.3f} uA "
              f"in {len(branches)} PMOS units, source {found[f'vdd_{state}'][0] * 1e6:.3f} uA, bench {seconds:.1f} s")
        assert figure == pytest.approx(total, rel=0.02)
