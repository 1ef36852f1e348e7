#!/usr/bin/env python3
# Hysteresis width Monte Carlo

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from drylay import ngspice  # noqa: E402

TEMPLATE = HERE / "core_mismatch.tpl"
INN = 1.65

# Name the operating points
BASE = dict(vdd=3.3, temp=27, itail="4u", wload="1u", mm_pair=1, mm_load=1)
COLD = dict(BASE, vdd=2.97, temp=-40)
HOT = dict(BASE, vdd=2.97, temp=125)
POINTS = {
    "tt27": BASE,
    "cold": COLD,
    "hot": HOT,
    "tt27_tail2u8": dict(BASE, itail="2.8u"),
    "tt27_loads": dict(BASE, mm_pair=0),
    "tt27_pair": dict(BASE, mm_load=0),
    "tt27_wide": dict(BASE, wload="2u"),
    "cold_wide": dict(COLD, wload="2u"),
    "hot_wide": dict(HOT, wload="2u"),
}


class SampleError(RuntimeError):
    pass


def parse_args():
    parser = argparse.ArgumentParser(description="Run the width Monte Carlo of the comparator core.")
    parser.add_argument("--points", nargs="+", default=list(POINTS), choices=list(POINTS))
    parser.add_argument("--process", default="tt", choices=["tt", "ss", "ff", "sf", "fs"])
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--first-seed", type=int, default=1)
    parser.add_argument("--step", default="0.0001", help="DC sweep step of INP in volts")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "width_mismatch")
    args = parser.parse_args()
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be between 1 and 4")
    if args.samples < 2:
        parser.error("--samples must be at least 2")
    return args


def simulate(run_dir, point, section, seed, step):
    folder = run_dir / point / f"{section}_seed{seed}"
    label = f"{point} {section} seed {seed}"

    # Write the deck and run it
    deck = Template(TEMPLATE.read_text()).substitute(
        section=section, seed=seed, step=step, **POINTS[point])
    try:
        output = ngspice.run(folder, "core.sp", deck)
    except ngspice.SimulationError as error:
        raise SampleError(f"{label}: {error}") from None
    return read_trips(output, f"{label} ({folder}/ngspice.log)")


def read_trips(output, label):
    """Upper and lower trip points from ngspice's measure lines, in volts."""
    found = dict(re.findall(r"^(up|dn|up_extra|dn_extra)\s*=\s*(\S+)", output, re.M))
    for name in ("up", "dn"):
        if name not in found:
            raise SampleError(f"{label}: no crossing for {name}")
    for name in ("up_extra", "dn_extra"):
        if name in found:
            raise SampleError(f"{label}: second crossing {name}")
    try:
        upper, lower = float(found["up"]), float(found["dn"])
    except ValueError:
        raise SampleError(f"{label}: unreadable trip point up = {found['up']}, dn = {found['dn']}") from None
    if upper <= lower:
        raise SampleError(f"{label}: upper trip {upper} is not above lower trip {lower}")
    return upper, lower


def summarize(point, trips):
    widths = (trips[:, 0] - trips[:, 1]) * 1e3
    centres = (trips.mean(axis=1) - INN) * 1e3
    width_mean, width_sigma = widths.mean(), widths.std(ddof=1)
    centre_mean, centre_sigma = centres.mean(), centres.std(ddof=1)
    return dict(
        point=point,
        width_mean=width_mean,
        width_sigma=width_sigma,
        width_low=width_mean - 3 * width_sigma,
        width_high=width_mean + 3 * width_sigma,
        width_min=widths.min(),
        width_max=widths.max(),
        width_spread=np.ptp(widths),
        centre_mean=centre_mean,
        centre_sigma=centre_sigma,
        centre_bound=abs(centre_mean) + 3 * centre_sigma,
        upper_sigma=trips[:, 0].std(ddof=1) * 1e3,
        lower_sigma=trips[:, 1].std(ddof=1) * 1e3,
        correlation=np.corrcoef(trips[:, 0], trips[:, 1])[0, 1],
    )


def main():
    args = parse_args()
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    seeds = range(args.first_seed, args.first_seed + args.samples)
    print(f"runs in {args.run_dir}, {args.samples} samples from seed {args.first_seed}, "
          f"step {args.step} V, {args.jobs} jobs", flush=True)

    # Queue the nominal and mismatch runs
    nominal, mismatch = f"mos_{args.process}", f"mos_{args.process}_mismatch"
    jobs = []
    for point in args.points:
        jobs.append((point, nominal, 0))
        jobs += [(point, mismatch, seed) for seed in seeds]
    jobs.append((args.points[0], mismatch, args.first_seed, "repeat"))

    def work(job):
        point, section, seed = job[:3]
        run_dir = args.run_dir / "repeat" if len(job) > 3 else args.run_dir
        upper, lower = simulate(run_dir, point, section, seed, args.step)
        width = (upper - lower) * 1e3
        centre = ((upper + lower) / 2 - INN) * 1e3
        tag = "repeat" if len(job) > 3 else section
        print(f"{point:13s} {tag:16s} seed {seed:3d}  width {width:7.2f} mV  "
              f"centre {centre:+7.2f} mV", flush=True)
        return job, upper, lower

    # Run the queue and collect every failure
    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        for future in futures:
            try:
                job, upper, lower = future.result()
                results[job] = (upper, lower)
            except SampleError as error:
                failures.append(str(error))
                print(f"FAIL {error}", file=sys.stderr, flush=True)
    if failures:
        print(f"{len(failures)} failed sample(s), no statistics printed", file=sys.stderr)
        return 1

    # Check that a seed repeats exactly
    first = (args.points[0], mismatch, args.first_seed)
    if results[first + ("repeat",)] != results[first]:
        print(f"FAIL seed {args.first_seed} did not repeat: {results[first]} and "
              f"{results[first + ('repeat',)]}", file=sys.stderr)
        return 1
    print(f"seed {args.first_seed} repeats exactly at {args.points[0]}")

    # Summarize every point
    rows = []
    for point in args.points:
        trips = np.array([results[(point, mismatch, seed)] for seed in seeds])
        row = summarize(point, trips)
        if row["width_spread"] == 0:
            print(f"FAIL {point}: every seed gave the same width", file=sys.stderr)
            return 1
        upper, lower = results[(point, nominal, 0)]
        row["nominal"] = (upper - lower) * 1e3
        rows.append(row)

    # Print the width table in mV
    print()
    print("| point | VDD | temp | tail | load unit | mismatch on | nominal width | width mean "
          "| width sigma | mean - 3 sigma | mean + 3 sigma | width min | width max "
          "| inside 40 to 80 mV |")
    print("|---" * 14 + "|")
    for row in rows:
        point = POINTS[row["point"]]
        groups = [name for name, key in (("pair", "mm_pair"), ("loads", "mm_load")) if point[key]]
        inside = "yes" if row["width_low"] >= 40 and row["width_high"] <= 80 else "no"
        print(f"| {row['point']} | {point['vdd']} V | {point['temp']} C | {point['itail']}A "
              f"| {point['wload']}/1u | {' and '.join(groups)} | {row['nominal']:.1f} "
              f"| {row['width_mean']:.1f} | {row['width_sigma']:.2f} | {row['width_low']:.1f} "
              f"| {row['width_high']:.1f} | {row['width_min']:.1f} | {row['width_max']:.1f} "
              f"| {inside} |")

    # Print the centre and trip table in mV
    print()
    print("| point | centre mean | centre sigma | abs(mean) + 3 sigma | upper trip sigma "
          "| lower trip sigma | trip correlation |")
    print("|---" * 7 + "|")
    for row in rows:
        print(f"| {row['point']} | {row['centre_mean']:+.2f} | {row['centre_sigma']:.2f} "
              f"| {row['centre_bound']:.1f} | {row['upper_sigma']:.2f} | {row['lower_sigma']:.2f} "
              f"| {row['correlation']:+.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
