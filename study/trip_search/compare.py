#!/usr/bin/env python3
# DC bench against a plain sweep

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from drylay import ngspice  # noqa: E402
from drylay.corners import COMPARATOR_CELLS, CORNERS, INN, NETLISTS  # noqa: E402

DECK = ROOT / "benches" / "dc.sp"

PLAIN = """Vdd vdd 0 {vdd}
Vinn inn 0 {inn}
Vinp inp 0 {low}
Xdut inp inn out vdd 0 comparator
.control
dc vinp {low} {high} 0.1m
meas dc upper find v(inp) when v(out)={half} cross=1
dc vinp {high} {low} -0.1m
meas dc lower find v(inp) when v(out)={half} cross=1
.endc
.end
"""


class RunError(RuntimeError):
    pass


def cell_files():
    return [f"{NETLISTS / cell}.spice" for cell in COMPARATOR_CELLS]


def header(corner, temp):
    mos, res = CORNERS[corner]
    return ngspice.header(f"{corner}, {temp} C", mos, res, temp, cell_files())


def bench_deck(corner, temp, vdd):
    """The dc bench at one point, with the point's parameters last."""
    mos, res = CORNERS[corner]
    try:
        return ngspice.compose(DECK, f"{corner}, {temp} C", mos, res, temp, cell_files(), {"vdd": vdd, "vcm": INN})
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None


def simulate(folder, text):
    try:
        output, seconds = ngspice.run_timed(folder, "run.sp", text, log="run.log")
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None
    errors = ngspice.errors(output)
    if errors:
        raise RunError(f"{folder}: {errors[0]}")
    return dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output)), seconds, output.count("gmin stepping failed")


def number(found, key, label):
    return ngspice.number(found, key, label, RunError)


def run_point(run_dir, corner, temp, vdd, plain):
    label = f"{corner}_{temp}_{vdd}"
    found, seconds, failures = simulate(run_dir / "bench" / label, bench_deck(corner, temp, vdd))
    row = dict(corner=corner, temp=temp, vdd=vdd, seconds=seconds, gmin_failures=failures,
               width=number(found, "width_mv", label), centre=number(found, "centre_mv", label))
    if plain:
        text = header(corner, temp) + PLAIN.format(vdd=vdd, inn=INN, low=INN - 0.2, high=INN + 0.2, half=vdd / 2)
        found, row["plain_seconds"], _ = simulate(run_dir / "plain" / label, text)
        upper, lower = number(found, "upper", label), number(found, "lower", label)
        row["plain_width"], row["plain_centre"] = (upper - lower) * 1e3, ((upper + lower) / 2 - INN) * 1e3
    return row


def main():
    parser = argparse.ArgumentParser(description="Run the dc bench, and a plain 0.1 mV sweep, at points of the grid.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--points", nargs="+", default=["-40:3.63", "125:2.97"], help="temperature:supply pairs")
    parser.add_argument("--no-plain", action="store_true", help="run the bench alone, for its time")
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "trip_search")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 3:
        parser.error("--jobs must be between 1 and 3")
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    missing = [cell for cell in COMPARATOR_CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        print(f"no built netlist for {', '.join(missing)}; run make netlists first", file=sys.stderr)
        return 1

    points = [(corner, int(temp), float(vdd)) for corner in args.corners
              for temp, vdd in (point.split(":") for point in args.points)]
    print(f"runs in {args.run_dir}, {len(points)} points, {args.jobs} jobs", flush=True)

    def show(row):
        text = (f"{row['corner']:12s} {row['temp']:4d} C {row['vdd']:4.2f} V  bench width {row['width']:6.2f} mV "
                f"centre {row['centre']:+6.2f} mV in {row['seconds']:5.2f} s, {row['gmin_failures']} gmin fallbacks")
        if "plain_width" in row:
            text += (f"; plain width {row['plain_width']:6.2f} mV centre {row['plain_centre']:+6.2f} mV "
                     f"in {row['plain_seconds']:5.2f} s")
        print(text, flush=True)

    rows, failures = ngspice.run_pool(lambda point: run_point(args.run_dir, *point, not args.no_plain), points,
                                      args.jobs, RunError, show)
    if failures:
        print(f"{len(failures)} failed point(s)", file=sys.stderr)
        return 1

    # Largest difference and the times
    seconds = [row["seconds"] for row in rows]
    print(f"\nbench: mean {sum(seconds) / len(seconds):.2f} s, least {min(seconds):.2f} s, most {max(seconds):.2f} s a run")
    if not args.no_plain:
        worst = max(max(abs(row["width"] - row["plain_width"]), abs(row["centre"] - row["plain_centre"])) for row in rows)
        plain = [row["plain_seconds"] for row in rows]
        print(f"plain sweep: mean {sum(plain) / len(plain):.2f} s a run")
        print(f"largest difference of width or centre: {worst:.3f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
