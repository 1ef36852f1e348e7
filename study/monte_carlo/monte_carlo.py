#!/usr/bin/env python3
# Mismatch samples at every corner

import argparse
import csv
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402
from runs import CORNERS, ROOT, RunError  # noqa: E402

NOMINAL = ROOT / "tests" / "fixtures" / "dc_allcorners_d11bb09.txt"
COMPARISON_POINT = ("tt", 27, 3.3)

# Sign-off's width sigma at the comparison point, 40 samples, from
# 'signoff sim signoff/comparator.toml dc --corner tt --schematic' at d11bb09
SIGNOFF_SIGMA = 3.1
SIGNOFF_SAMPLES = 40
# Nominal widths of this deck and of sign-off's must agree within one step of the search
NOMINAL_TOLERANCE = 0.15


class ReadError(ValueError):
    pass


def read_nominal(text):
    """Nominal width by (corner, temperature, supply) from sign-off's dc printout."""
    widths = {}
    for number, line in enumerate(text.split("\n"), 1):
        line = line.strip()
        if not line or line.startswith("row ") or line.startswith("Not a sign-off"):
            continue
        found = re.fullmatch(r"dc (\w+) ([^:]*): (.*)", line)
        if not found:
            raise ReadError(f"line {number}: unparsed: {line}")
        corner, point, figures = found.groups()
        if point.endswith(" mismatch"):
            continue
        try:
            where = dict(item.split("=") for item in point.split())
            values = dict(item.split("=", 1) for item in figures.split(", "))
        except ValueError:
            raise ReadError(f"line {number}: unparsed: {line}") from None
        if "temp" not in where and "vdd" not in where:
            continue
        try:
            key = (corner, int(float(where["temp"])), float(where["vdd"]))
            width = float(values["width_mv"])
        except (KeyError, ValueError):
            raise ReadError(f"line {number}: no readable temp, vdd or width_mv: {line}") from None
        if not math.isfinite(width):
            raise ReadError(f"line {number}: width_mv is not a number: {line}")
        if key in widths:
            raise ReadError(f"line {number}: {corner} {runs.label(*key[1:])} appears twice")
        widths[key] = width
    return widths


def extreme_points(widths, corner):
    """Grid points of least and greatest nominal width; a tie goes to the first in grid order."""
    grid = [(temp, vdd) for temp in runs.TEMPERATURES for vdd in runs.SUPPLIES]
    missing = [runs.label(*point) for point in grid if (corner, *point) not in widths]
    if missing:
        raise ReadError(f"{corner}: no nominal width at {', '.join(missing)}")
    values = [widths[(corner, *point)] for point in grid]
    least = grid[values.index(min(values))]
    greatest = grid[values.index(max(values))]
    return least, greatest


def read_signoff_values(text, where):
    """Width sigma and sample count of sign-off's hysteresis_width_mismatch row at one point (its values.csv)."""
    rows = [row for row in csv.reader(text.splitlines()) if row]
    if not rows or rows[0][:3] != ["row", "where", "value"]:
        raise ReadError("not a sign-off values.csv: the header is missing")
    bounds, counts = [], set()
    for row in rows[1:]:
        if row[0] != "hysteresis_width_mismatch":
            continue
        found = re.fullmatch(r"(.*), 3sigma of (\d+) samples", row[1])
        if not found:
            raise ReadError(f"unparsed place {row[1]!r}")
        if found[1] != where:
            continue
        try:
            bounds.append(float(row[2]))
        except ValueError:
            raise ReadError(f"unreadable value {row[2]!r} at {where}") from None
        counts.add(int(found[2]))
    if len(bounds) != 2 or len(counts) != 1:
        raise ReadError(f"hysteresis_width_mismatch has {len(bounds)} values at {where}, not 2")
    low, high = sorted(bounds)
    sigma = (high - low) / 6
    if not sigma > 0:
        raise ReadError(f"hysteresis_width_mismatch at {where} has no spread")
    return sigma, counts.pop()


def parse_args():
    parser = argparse.ArgumentParser(description="Draw mismatch samples of the comparator with the dc bench at each corner.")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1001,
                        help="sign-off draws seeds 1 to 40, so the default keeps clear of them")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--nominal", type=Path, default=NOMINAL, help="sign-off's dc printout with --samples 0")
    parser.add_argument("--signoff-values", type=Path,
                        help="sign-off's spec/values.csv with the tt mismatch row; default its figure at d11bb09")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "monte_carlo")
    args = parser.parse_args()
    if not 1 <= args.jobs <= runs.MOST_JOBS:
        parser.error(f"--jobs must be between 1 and {runs.MOST_JOBS}")
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    return args


def main():
    args = parse_args()
    try:
        widths = read_nominal(args.nominal.read_text())
        points = []
        for corner in args.corners:
            for temp, vdd in extreme_points(widths, corner):
                if (corner, temp, vdd) not in points:
                    points.append((corner, temp, vdd))
        if "tt" in args.corners and COMPARISON_POINT not in points:
            points.append(COMPARISON_POINT)
        if args.signoff_values:
            where = f"tt temp={float(COMPARISON_POINT[1])} vcm={runs.INN} vdd={COMPARISON_POINT[2]}"
            signoff_sigma, signoff_samples = read_signoff_values(args.signoff_values.read_text(), where)
        else:
            signoff_sigma, signoff_samples = SIGNOFF_SIGMA, SIGNOFF_SAMPLES
    except (OSError, ReadError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    seeds = list(range(args.first_seed, args.first_seed + args.samples))
    print(f"runs in {args.run_dir}, {len(points)} points, {args.samples} samples each from seed "
          f"{args.first_seed}, {args.jobs} jobs", flush=True)

    # Queue a nominal run, the samples, and one repeated seed
    jobs = []
    for point in points:
        jobs.append((point, None, "nominal"))
        jobs += [(point, seed, f"seed_{seed}") for seed in seeds]
    jobs.append((points[0], seeds[0], "repeat"))

    def work(job):
        (corner, temp, vdd), seed, name = job
        folder = args.run_dir / f"{corner}_{temp}_{vdd}" / name
        width, centre, seconds = runs.dc_run(folder, corner, temp, vdd, seed=seed)
        print(f"{corner:12s} {runs.label(temp, vdd):12s} {name:10s} width {width:6.2f} mV "
              f"centre {centre:+6.2f} mV in {seconds:4.1f} s", flush=True)
        return width, centre, seconds

    results = dict(zip(jobs, runs.run_all(work, jobs, args.jobs)))
    failures = [f"{job[0]} {job[2]}: {result}" for job, result in results.items() if isinstance(result, RunError)]
    for failure in failures:
        print(f"FAIL {failure}", file=sys.stderr)
    if failures:
        print(f"{len(failures)} failed run(s), no statistics printed", file=sys.stderr)
        return 1
    seconds = sum(result[2] for result in results.values())

    # Check the repeated seed, the nominal widths and the spread
    problems = []
    first, repeat = results[(points[0], seeds[0], f"seed_{seeds[0]}")], results[(points[0], seeds[0], "repeat")]
    if first[:2] != repeat[:2]:
        problems.append(f"seed {seeds[0]} gave {first[:2]} and then {repeat[:2]}")
    rows = []
    with open(args.run_dir / "samples.csv", "w") as stream:
        stream.write("corner,temp,vdd,seed,width_mv,centre_mv\n")
        for point in points:
            nominal = results[(point, None, "nominal")][0]
            if abs(nominal - widths[point]) > NOMINAL_TOLERANCE:
                problems.append(f"{point}: nominal width {nominal} mV against sign-off's {widths[point]} mV")
            samples = [results[(point, seed, f"seed_{seed}")] for seed in seeds]
            for seed, (width, centre, _) in zip(seeds, samples):
                stream.write(f"{point[0]},{point[1]},{point[2]},{seed},{width},{centre}\n")
            row = runs.summarize([sample[0] for sample in samples], [sample[1] for sample in samples])
            if row["width_max"] == row["width_min"]:
                problems.append(f"{point}: every seed gave the same width")
            row.update(corner=point[0], temp=point[1], vdd=point[2], nominal=nominal, signoff=widths[point])
            rows.append(row)
    for problem in problems:
        print(f"FAIL {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"seed {seeds[0]} repeats exactly; {len(results)} runs, {seconds / 60:.1f} min of ngspice time")

    # Print the table in mV
    print()
    print("| corner | point | nominal width | sign-off nominal | width mean | width sigma | mean - 3 sigma "
          "| mean + 3 sigma | width min | width max | centre mean | centre sigma | abs(mean) + 3 sigma | rows |")
    print("|---" * 14 + "|")
    for row in rows:
        missed = runs.misses(row)
        print(f"| {row['corner']} | {runs.label(row['temp'], row['vdd'])} | {row['nominal']:.1f} | {row['signoff']:.1f} "
              f"| {row['width_mean']:.1f} | {row['width_sigma']:.2f} | {row['width_low']:.1f} | {row['width_high']:.1f} "
              f"| {row['width_min']:.1f} | {row['width_max']:.1f} | {row['centre_mean']:+.2f} | {row['centre_sigma']:.2f} "
              f"| {row['centre_bound']:.1f} | {'; '.join(missed) if missed else 'met'} |")

    # Print the worst of each figure
    print()
    for figure, row in runs.worst(rows).items():
        print(f"worst {figure}: {row[figure]:.1f} mV at {row['corner']} {runs.label(row['temp'], row['vdd'])}")
    missed = [row for row in rows if runs.misses(row)]

    # Compare the tt sigma with sign-off's
    status = 0
    match = [row for row in rows if (row["corner"], row["temp"], row["vdd"]) == COMPARISON_POINT]
    if match:
        row = match[0]
        agree, difference, allowed = runs.sigmas_agree(row["width_sigma"], row["samples"], signoff_sigma, signoff_samples)
        print(f"\nwidth sigma at tt {runs.label(*COMPARISON_POINT[1:])}: {row['width_sigma']:.2f} mV here "
              f"({row['samples']} samples) against {signoff_sigma:.2f} mV from sign-off ({signoff_samples} samples); "
              f"difference {difference:.2f} mV, allowed {allowed:.2f} mV: {'agree' if agree else 'DISAGREE'}")
        if not agree:
            status = 1
    if missed:
        print(f"{len(missed)} point(s) miss a row")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
