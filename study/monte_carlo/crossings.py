#!/usr/bin/env python3
# Crossed transistor and resistor corners

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402
from runs import ROOT, RunError  # noqa: E402

TRAN_BENCH = ROOT / "benches" / "tran.sp"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RESISTORS = ("bcs", "wcs")
EXTREMES = ((-40, 2.97), (-40, 3.63), (125, 2.97), (125, 3.63))


def crossings():
    """Every transistor corner against both resistor corners at the four extreme points of the grid."""
    return [(process, resistor, temp, vdd) for process in PROCESSES for resistor in RESISTORS
            for temp, vdd in EXTREMES]


def read_tran(output, where):
    """Delays of the rising and then the falling edge, and the settled output levels."""
    figures = runs.read_figures(output, ("voh_drop_v", "vol_v"), where)
    figures["delay_rise_ns"], figures["delay_fall_ns"] = runs.read_values(output, "delay_ns", 2, where)
    for edge in ("delay_rise_ns", "delay_fall_ns"):
        if figures[edge] <= 0:
            raise RunError(f"{where}: {edge} = {figures[edge]:g}, OUT switched before INP reached its trip")
    return figures


def tran_run(folder, process, resistor, temp, vdd, cells=None):
    title = f"tran.sp at {process} with res {resistor}, {runs.label(temp, vdd)}"
    output, seconds = runs.simulate(folder, runs.deck(TRAN_BENCH, title, process, resistor, temp, vdd, cells=cells))
    return read_tran(output, folder), seconds


def worst_delay(figures):
    """The slower edge and its delay in ns."""
    return max((figures["delay_rise_ns"], "rise"), (figures["delay_fall_ns"], "fall"))


def misses(width, centre, delay):
    """The rows that one crossing misses, in words; empty when it meets them all."""
    found = []
    if not runs.WIDTH_MIN <= width <= runs.WIDTH_MAX:
        found.append(f"width {width:.1f} mV outside {runs.WIDTH_MIN:g} to {runs.WIDTH_MAX:g}")
    if abs(centre) > runs.CENTRE_MAX:
        found.append(f"centre {centre:+.1f} mV beyond +-{runs.CENTRE_MAX:g}")
    if delay > runs.DELAY_MAX:
        found.append(f"delay {delay:.1f} ns above {runs.DELAY_MAX:g}")
    return found


def main():
    parser = argparse.ArgumentParser(description="Run the dc bench and a delay transient at each crossed corner.")
    parser.add_argument("--processes", nargs="+", default=list(PROCESSES), choices=list(PROCESSES))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "crossings")
    args = parser.parse_args()
    if not 1 <= args.jobs <= runs.MOST_JOBS:
        parser.error(f"--jobs must be between 1 and {runs.MOST_JOBS}")
    points = [point for point in crossings() if point[0] in args.processes]
    print(f"runs in {args.run_dir}, {len(points)} crossings, {args.jobs} jobs", flush=True)

    # Run the dc bench and the transient
    def work(point):
        process, resistor, temp, vdd = point
        folder = args.run_dir / f"{process}_res_{resistor}_{temp}_{vdd}"
        row = dict(process=process, resistor=resistor, temp=temp, vdd=vdd)
        try:
            row["width"], row["centre"], seconds = runs.dc_run(folder / "dc", process, temp, vdd, process, resistor)
            figures, tran_seconds = tran_run(folder / "tran", process, resistor, temp, vdd)
        except RunError as error:
            row["error"] = str(error)
            print(f"{process} res {resistor} {runs.label(temp, vdd)}: FAILS {error}", flush=True)
            return row
        row.update(figures)
        row["delay"], row["edge"] = worst_delay(figures)
        row["misses"] = misses(row["width"], row["centre"], row["delay"])
        print(f"{process} res {resistor} {runs.label(temp, vdd)}: width {row['width']:.1f} mV centre "
              f"{row['centre']:+.2f} mV delay rise {figures['delay_rise_ns']:.1f} ns fall {figures['delay_fall_ns']:.1f} ns "
              f"in {seconds + tran_seconds:.1f} s", flush=True)
        return row

    rows = runs.run_all(work, points, args.jobs)

    # Print the table
    print()
    print("| transistors | resistor | point | width (mV) | centre (mV) | delay rise (ns) | delay fall (ns) "
          "| VDD - OUT high (mV) | OUT low (mV) | rows |")
    print("|---" * 10 + "|")
    failed = 0
    for row in rows:
        place = f"| {row['process']} | {row['resistor']} | {runs.label(row['temp'], row['vdd'])} "
        if "error" in row:
            failed += 1
            print(place + f"| | | | | | | stops working: {row['error']} |")
            continue
        failed += bool(row["misses"])
        print(place + f"| {row['width']:.1f} | {row['centre']:+.2f} | {row['delay_rise_ns']:.1f} "
              f"| {row['delay_fall_ns']:.1f} | {row['voh_drop_v'] * 1e3:.2f} | {row['vol_v'] * 1e3:.2f} "
              f"| {'; '.join(row['misses']) if row['misses'] else 'met'} |")

    # Print the worst of each figure
    done = [row for row in rows if "error" not in row]
    if done:
        print()
        least, greatest = min(done, key=lambda row: row["width"]), max(done, key=lambda row: row["width"])
        centre = max(done, key=lambda row: abs(row["centre"]))
        slowest = max(done, key=lambda row: row["delay"])
        for name, row, text in (("least width", least, f"{least['width']:.1f} mV"),
                                ("greatest width", greatest, f"{greatest['width']:.1f} mV"),
                                ("farthest centre", centre, f"{centre['centre']:+.2f} mV"),
                                ("slowest edge", slowest, f"{slowest['delay']:.1f} ns ({slowest['edge']})")):
            print(f"{name}: {text} at {row['process']} res {row['resistor']} {runs.label(row['temp'], row['vdd'])}")
    if failed:
        print(f"{failed} crossing(s) fail or miss a row")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
