# Transient bench

import re

import pytest

import benches
from conftest import CASES, ROOT, SIZES
from drylay import analysis, delay, sizing

DECK = ROOT / "benches" / "tran.sp"
PARAMS = {"vdd": 3.3, "vcm": 1.65}

# Operating points on each side of the window, OUT held at half supply to read its drive
POINT = """* operating points for the delay estimate
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
{includes}
.option itl1=1000
Vdd vdd 0 3.3
Vinn inn 0 1.65
Vinp inp inn 0.2
Vhold out 0 1.65
Xdut inp inn out vdd 0 comparator
.control
op
let tail_high = {tail}
let out_high = i(vhold)
let n3_high = v(xdut.n3)
let n4_high = v(xdut.n4)
let n8_high = v(xdut.n8)
print tail_high out_high n3_high n4_high n8_high
alter vinp dc = -0.2
op
let tail_low = {tail}
let out_low = -i(vhold)
let n3_low = v(xdut.n3)
let n4_low = v(xdut.n4)
let n8_low = v(xdut.n8)
print tail_low out_low n3_low n4_low n8_low
.endc
.end
"""

# Schmitt stand-in that drives OUT through a resistor, or holds its high level at a fraction of VDD
RESISTIVE = """* Stand-in comparator: Schmitt trigger driving OUT through {ohms} Ohm, high at {fraction} VDD
.subckt comparator INP INN OUT VDD VSS
Bstate STATE VSS V = v(VDD,VSS) * 0.5 * (1 + tanh((v(INP,INN) - 20m + 40m * v(STATE,VSS) / v(VDD,VSS)) / 1m))
Bdrive DRIVE VSS V = {fraction} * v(STATE,VSS)
Rout DRIVE OUT {ohms}
.ends
"""


def run_bench(folder, cells):
    output, seconds = benches.run_ngspice(folder, "tran.sp", benches.compose(DECK, cells, params=PARAMS))
    print(f"tran bench: ran in {seconds:.1f} s in {folder}")
    return output, seconds


def read_figures(output):
    """Both delays, in rising then falling order, and the two levels of a clean run."""
    found = benches.errors(output)
    if found:
        raise AssertionError(f"the run has errors: {found[:3]}")
    figures = benches.figures(output)
    counts = {"delay_ns": 2, "voh_drop_v": 1, "vol_v": 1}
    for name, count in counts.items():
        values = figures.get(name, [])
        if len(values) != count:
            raise AssertionError(f"the bench printed {name} {len(values)} times, not {count}")
        if not all(isinstance(value, float) for value in values):
            raise AssertionError(f"the bench printed {name} = {values}, which is not a number")
    return figures["delay_ns"], figures["voh_drop_v"][0], figures["vol_v"][0]


def stand_in(folder, ohms, fraction):
    path = folder / "comparator_stand_in.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(RESISTIVE.format(ohms=ohms, fraction=fraction))
    return path


# Output reading

@pytest.mark.parametrize("output, expected", [
    ("", "delay_ns 0 times"),
    ("delay_ns = 2.0e+01\nvoh_drop_v = 0\nvol_v = 0\n", "delay_ns 1 times"),
    ("delay_ns = 2.0e+01\ndelay_ns = nonsense\nvoh_drop_v = 0\nvol_v = 0\n", "not a number"),
    ("delay_ns = 2.0e+01\ndelay_ns = 3.0e+01\nvol_v = 0\n", "voh_drop_v 0 times"),
    ("Error: OUT settles low after the rising edge of INP\ndelay_ns = 20\ndelay_ns = 30\nvoh_drop_v = 0\nvol_v = 0\n",
     "errors"),
])
def test_missing_or_garbled_output_fails(output, expected):
    with pytest.raises(AssertionError, match=expected):
        read_figures(output)


# Stand-ins

def test_resistive_stand_in_gives_rc_delay(tmp_path):
    # 100 kOhm into 0.1 pF: tau = 10 ns, half supply at tau ln 2 = 6.931 ns on both edges. The 1 ns
    # largest step of the bench reads up to 0.17 ns early when the stand-in jumps inside a step.
    output, _ = run_bench(tmp_path / "run", [stand_in(tmp_path, "100k", 1)])
    delays, voh_drop, vol = read_figures(output)
    print(f"tran bench: RC stand-in delays {delays} ns, drop {voh_drop:.3g} V, low {vol:.3g} V")
    assert delays == pytest.approx([6.931, 6.931], abs=0.25)
    assert voh_drop == pytest.approx(0, abs=1e-3)
    assert vol == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("fraction, passes", [(0.51, True), (0.49, False)])
def test_high_level_just_past_half_supply(tmp_path, fraction, passes):
    output, _ = run_bench(tmp_path / "run", [stand_in(tmp_path, "1k", fraction)])
    found = benches.errors(output)
    print(f"tran bench: high level at {fraction} VDD gives {found[:3]}")
    if passes:
        _, voh_drop, _ = read_figures(output)
        assert voh_drop == pytest.approx(3.3 * (1 - fraction), abs=1e-3)
    else:
        assert found and found[0].startswith("Error")
        assert any("after the rising edge of INP" in line for line in found)


@pytest.mark.parametrize("case", ["comparator_dead.spice", "comparator_band.spice"])
def test_stand_in_without_a_clean_edge_fails(tmp_path, case):
    output, _ = run_bench(tmp_path, [CASES / case])
    found = benches.errors(output)
    print(f"tran bench: {case} gives {found[:3]}")
    assert found and found[0].startswith("Error")
    assert any("after the" in line and "edge of INP" in line for line in found)


# The comparator itself

def test_inverted_output_fails(kit_environment, tmp_path):
    cells = benches.comparator_files()

    # Rename the comparator and put an inverter behind its OUT
    text = cells[-1].read_text()
    assert re.search(r"(?m)^\.subckt comparator ", text), "no comparator subcircuit in the built netlist"
    inverted = tmp_path / "comparator_inverted.spice"
    inverted.write_text(re.sub(r"(?m)^\.subckt comparator ", ".subckt comparator_core ", text) + """
.subckt comparator INP INN OUT VDD VSS
Xcore INP INN MID VDD VSS comparator_core
XMP OUT MID VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMN OUT MID VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
.ends
""")
    output, _ = run_bench(tmp_path / "run", cells[:-1] + [inverted])
    found = benches.errors(output)
    print(f"tran bench: inverted OUT gives {found}")
    assert found and found[0].startswith("Error")
    assert any("OUT settles low after the rising edge of INP" in line for line in found)
    assert any("OUT settles high after the falling edge of INP" in line for line in found)


def test_delay_matches_charge_over_current(kit_environment, tmp_path):
    cells = benches.comparator_files()
    output, seconds = run_bench(tmp_path / "bench", cells)
    delays, voh_drop, vol = read_figures(output)

    # Read the operating points, the tail as the sum of the MT units
    mirror = next(path for path in cells if path.stem == "tail_mirror").read_text()
    tail = " + ".join(f"@n.xdut.xtail_mirror.{name.lower()}.nsg13_hv_nmos[ids]"
                      for name in analysis.unit_names(mirror, "MT"))
    deck = POINT.format(includes="\n".join(f".include {path}" for path in cells), tail=tail)
    reference, _ = benches.run_ngspice(tmp_path / "point", "point.sp", deck)
    assert not benches.errors(reference), benches.errors(reference)
    names = [f"{name}_{state}" for name in ("tail", "out", "n3", "n4", "n8") for state in ("high", "low")]
    point = analysis.read_values(reference, names, "operating points")
    point.update(vdd=3.3, load=0.1e-12, tail=(point.pop("tail_high") + point.pop("tail_low")) / 2)

    # Estimate each edge from the gate charge of its nodes
    devices = sizing.read(SIZES)
    for edge, measured in zip(("rise", "fall"), delays):
        nodes = delay.edge_nodes(devices, edge, point)
        estimate = delay.delay(nodes) * 1e9
        steps = ", ".join(f"{node.name} {node.time * 1e9:.2f}" for node in nodes)
        print(f"tran bench: tt, 27 C, 3.3 V, {edge}: {measured:.2f} ns against {estimate:.2f} ns ({steps}), "
              f"tail {point['tail'] * 1e6:.2f} uA, bench {seconds:.1f} s")
        assert 0.67 < measured / estimate < 1.5
    assert abs(voh_drop) < 1e-3 and abs(vol) < 1e-3
