#!/usr/bin/env python3
# DC bench against a plain sweep

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
NETLISTS = ROOT / "build" / "netlists"
DECK = ROOT / "benches" / "dc.sp"
CELLS = ("cc_pair", "tail_mirror", "load_array", "res_array", "comparator")
INN = 1.65
CORNERS = {
    "tt": ("tt", "typ"), "ss": ("ss", "wcs"), "ff": ("ff", "bcs"), "sf": ("sf", "typ"), "fs": ("fs", "typ"),
    "ss_res_low": ("ss", "bcs"), "ff_res_high": ("ff", "wcs"),
}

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
"""


class RunError(RuntimeError):
    pass


def header(corner, temp):
    mos, res = CORNERS[corner]
    lines = [f"* {corner}, {temp} C", f".lib cornerMOShv.lib mos_{mos}", f".lib cornerRES.lib res_{res}", f".temp {temp}"]
    return "\n".join(lines + [f".include {NETLISTS / cell}.spice" for cell in CELLS]) + "\n"


def bench_body(vdd):
    """The dc bench less its title and .end, with its include read in and the point's parameters last."""
    lines = []
    for line in DECK.read_text().split("\n")[1:]:
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            lines.append((DECK.parent / found[1]).read_text())
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines) + f"\n.param vdd={vdd} vcm={INN}\n"


def simulate(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")
    (folder / "run.sp").write_text(text + ".end\n")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = [line for line in output.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
    if result.returncode != 0 or errors:
        raise RunError(f"{folder}: {errors[0] if errors else f'exit code {result.returncode}'}")
    return dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", result.stdout)), seconds, output.count("gmin stepping failed")


def number(found, key, label):
    try:
        return float(found[key])
    except (KeyError, ValueError):
        raise RunError(f"{label}: no value for {key}") from None


def run_point(run_dir, corner, temp, vdd, plain):
    label = f"{corner}_{temp}_{vdd}"
    found, seconds, failures = simulate(run_dir / "bench" / label, header(corner, temp) + bench_body(vdd))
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
    missing = [cell for cell in CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        print(f"no built netlist for {', '.join(missing)}; run make netlists first", file=sys.stderr)
        return 1

    points = [(corner, int(temp), float(vdd)) for corner in args.corners
              for temp, vdd in (point.split(":") for point in args.points)]
    print(f"runs in {args.run_dir}, {len(points)} points, {args.jobs} jobs", flush=True)
    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run_point, args.run_dir, *point, not args.no_plain) for point in points]
        for future in futures:
            try:
                row = future.result()
            except RunError as error:
                failures.append(str(error))
                print(f"FAIL {error}", file=sys.stderr, flush=True)
                continue
            rows.append(row)
            text = (f"{row['corner']:12s} {row['temp']:4d} C {row['vdd']:4.2f} V  bench width {row['width']:6.2f} mV "
                    f"centre {row['centre']:+6.2f} mV in {row['seconds']:5.2f} s, {row['gmin_failures']} gmin fallbacks")
            if "plain_width" in row:
                text += (f"; plain width {row['plain_width']:6.2f} mV centre {row['plain_centre']:+6.2f} mV "
                         f"in {row['plain_seconds']:5.2f} s")
            print(text, flush=True)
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
