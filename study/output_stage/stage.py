#!/usr/bin/env python3
# Output stage delay and current

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from drylay import ngspice  # noqa: E402
from drylay.corners import COMPARATOR_CELLS, CORNERS, INN, NETLISTS  # noqa: E402

# Output stage devices with their unit counts, summed for the stage current
STAGE = {"m7": "pmos", "m8": "pmos", "m11": "pmos", "m13": "pmos"}

FIXTURE = """Vdd vdd 0 {vdd}
Vinn inn 0 {inn}
Xdut inp inn out vdd 0 comparator
Cload out 0 0.1p
"""

TRIPS = """Vinp inp 0 {inn}
.control
dc vinp {low} {high} 1m
meas dc upper find v(inp) when v(out)={half} cross=1
dc vinp {high} {low} -1m
meas dc lower find v(inp) when v(out)={half} cross=1
.endc
.end
"""

STEP = """Vinp inp 0 pulse({below} {above} 100n 1n 1n {width} 8u)
.control
{currents}
tran 1n {stop}
meas tran delay_rise trig v(inp) val={upper} rise=1 targ v(out) val={half} rise=1
meas tran delay_fall trig v(inp) val={lower} fall=1 targ v(out) val={half} fall=1
meas tran voh find v(out) at={high_end}
meas tran vol find v(out) at={low_end}
.endc
.end
"""

CURRENT = """alter vinp dc={level}
op
let idd_{name} = -i(vdd)
let stage_{name} = {stage}
print idd_{name} stage_{name}"""


class RunError(RuntimeError):
    pass


def unit_counts():
    """Units of each output stage device, counted in the comparator netlist."""
    text = (NETLISTS / "comparator.spice").read_text()
    return {name: len(re.findall(rf"^X{name}_\d+ ", text, re.M | re.I)) for name in STAGE}


def simulate(folder, name, text):
    try:
        output = ngspice.run(folder, f"{name}.sp", text, log=f"{name}.log")
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None
    return dict(re.findall(r"^(\w+)\s*=\s*(\S+)", output, re.M))


def number(found, key, label):
    return ngspice.number(found, key, label, RunError)


def run_point(run_dir, corner, temp, vdd, counts):
    mos, res = CORNERS[corner]
    label = f"{corner}_{temp}_{vdd}"
    folder = run_dir / label
    includes = [f"{NETLISTS / cell}.spice" for cell in COMPARATOR_CELLS]
    fixture = FIXTURE.format(vdd=vdd, inn=INN)
    half = vdd / 2

    # Find the trips in 1 mV steps
    found = simulate(folder, "trips", ngspice.header("trips", mos, res, temp, includes) + fixture
                     + TRIPS.format(inn=INN, low=INN - 0.2, high=INN + 0.2, half=half))
    upper, lower = number(found, "upper", label), number(found, "lower", label)

    # Step 100 mV past each trip, and take the currents with INP 200 mV off INN
    width, stop = 3e-6, 6.2e-6
    stage = " + ".join(f"@n.xdut.x{device}_1.nsg13_hv_{kind}[ids] * {counts[device]}"
                       for device, kind in STAGE.items())
    currents = "\n".join(CURRENT.format(level=INN + sign * 0.2, name=name, stage=stage)
                         for name, sign in (("high", 1), ("low", -1)))
    found = simulate(folder, "step", ngspice.header("step", mos, res, temp, includes) + fixture + STEP.format(
        below=lower - 0.1, above=upper + 0.1, width=width, stop=stop, currents=currents, upper=upper,
        lower=lower, half=half, high_end=100e-9 + width, low_end=stop))
    keys = ("delay_rise", "delay_fall", "voh", "vol", "idd_high", "idd_low", "stage_high", "stage_low")
    values = {key: number(found, key, label) for key in keys}
    values["voh_drop"] = vdd - values.pop("voh")
    return dict(corner=corner, temp=temp, vdd=vdd, upper=upper, lower=lower, **values)


def main():
    parser = argparse.ArgumentParser(description="Delay, output levels and currents of the comparator's output stage.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--points", nargs="+", default=["125:2.97", "-40:3.63", "27:3.3"],
                        help="temperature:supply pairs")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "output_stage")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be between 1 and 3")
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    if not (NETLISTS / "comparator.spice").exists():
        print(f"no {NETLISTS}/comparator.spice; run make netlists first", file=sys.stderr)
        return 1
    counts = unit_counts()
    if not all(counts.values()):
        print(f"the comparator netlist lacks an output stage device: {counts}", file=sys.stderr)
        return 1

    points = [(corner, int(temp), float(vdd)) for corner in args.corners
              for temp, vdd in (point.split(":") for point in args.points)]
    print(f"runs in {args.run_dir}, {len(points)} points, {args.jobs} jobs", flush=True)

    def show(row):
        print(f"{row['corner']:12s} {row['temp']:4d} C {row['vdd']:4.2f} V  delay {row['delay_rise'] * 1e9:6.1f} "
              f"/ {row['delay_fall'] * 1e9:6.1f} ns  high drop {row['voh_drop'] * 1e3:6.2f} mV  "
              f"low {row['vol'] * 1e3:6.2f} mV  idd {row['idd_high'] * 1e6:5.2f} / {row['idd_low'] * 1e6:5.2f} uA  "
              f"stage {row['stage_high'] * 1e6:5.2f} / {row['stage_low'] * 1e6:5.2f} uA", flush=True)

    rows, failures = ngspice.run_pool(lambda point: run_point(args.run_dir, *point, counts), points, args.jobs,
                                      RunError, show)
    if failures:
        print(f"{len(failures)} failed point(s)", file=sys.stderr)
        return 1

    # Worst figures over the points
    print()
    for key, unit, scale in (("delay_rise", "ns", 1e9), ("delay_fall", "ns", 1e9), ("voh_drop", "mV", 1e3),
                             ("vol", "mV", 1e3), ("idd_high", "uA", 1e6), ("idd_low", "uA", 1e6),
                             ("stage_high", "uA", 1e6), ("stage_low", "uA", 1e6)):
        worst = max(rows, key=lambda row: row[key])
        print(f"largest {key}: {worst[key] * scale:.2f} {unit} at {worst['corner']}, {worst['temp']} C, {worst['vdd']} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
