#!/usr/bin/env python3
# Square-wave trips and delay against tail current

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from drylay import ngspice  # noqa: E402
from drylay.corners import COMPARATOR_CELLS, CORNERS, INN, NETLISTS  # noqa: E402

SIZES = ROOT / "design" / "comparator.toml"
DC_DECK = ROOT / "benches" / "dc.sp"
SEARCH = ROOT / "benches" / "trips.inc"
AGREEMENT = 2e-3
RESOLUTION = 0.1e-3
NOMINAL_UNITS, NOMINAL_LENGTH = 8, 2.0

FIXTURE = """Vdd vdd 0 {vdd}
Vinn inn 0 {inn}
Xdut inp inn out vdd 0 comparator
Cload out 0 0.1p
"""

SQUARE = """Vinp inp 0 pwl(
{points}
+ )
.control
tran {step} {stop} 0 {max_step}
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata wave.txt v(inp) v(out)
.endc
.end
"""

DC_TRIPS = """.control
let upper_trip_mv = (trip_upper - {inn}) * 1000
let lower_trip_mv = (trip_lower - {inn}) * 1000
print upper_trip_mv lower_trip_mv
.endc"""

COARSE = """.param vcm={inn}
.control
let trip_span = 0.2
let trip_step = 1m
let trip_far = 10m
let trip_zone = 1m
let trip_resolution = 1m
.endc
{search}
.control
let upper_trip_mv = (trip_upper - {inn}) * 1000
let lower_trip_mv = (trip_lower - {inn}) * 1000
print upper_trip_mv lower_trip_mv
.endc
.end
"""

STEP = """Vinp inp 0 pulse({below} {above} {start} 1n 1n {follow} {period})
.control
op
let tail_ua = ({tail}) * 1e6
let reference_ua = ({reference}) * 1e6
print tail_ua reference_ua
tran 1n {stop}
meas tran delay_rise trig v(inp) val={upper} rise=1 targ v(out) val={half} rise=1
meas tran delay_fall trig v(inp) val={lower} fall=1 targ v(out) val={half} fall=1
.endc
.end
"""


class RunError(RuntimeError):
    pass


def number(found, key, label):
    return ngspice.number(found, key, label, RunError)


def read_waveform(path):
    """Columns time, v(inp) and v(out) of a wrdata file, checked for shape and order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"no waveform {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["time", "v(inp)", "v(out)"]:
        raise RunError(f"{path}: the header is not 'time v(inp) v(out)'")
    rows = []
    for number_of_line, fields in enumerate(lines[1:], start=2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RunError(f"{path}:{number_of_line}: a value does not parse") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise RunError(f"{path}:{number_of_line}: expected three finite values")
        if rows and values[0] < rows[-1][0]:
            raise RunError(f"{path}:{number_of_line}: time runs backwards")
        rows.append(values)
    if len(rows) < 2:
        raise RunError(f"{path}: fewer than two points")
    return [list(column) for column in zip(*rows)]


def crossings(time_points, values, level):
    """Each crossing of level as (index after it, fraction of that step, +1 rising or -1 falling)."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            found.append((index, before / (before - after), 1 if after >= 0 else -1))
    return found


def square_wave_trips(time_points, inp, out, half, start, window):
    """INP where OUT crosses half supply after start: upper trips on rising INP, lower ones on falling INP.

    Each trip also carries the largest INP step that ends within the window before its crossing, the
    crossing step included, which is the resolution of that trip. A crossing against the sense of
    INP, or two alike in a row, is refused.
    """
    trips = []
    for index, fraction, sense in crossings(time_points, out, half):
        moment = time_points[index - 1] + fraction * (time_points[index] - time_points[index - 1])
        if moment < start:
            continue
        slope = inp[index] - inp[index - 1]
        if slope * sense <= 0:
            raise RunError(f"OUT {'rises' if sense > 0 else 'falls'} at {moment:.9g} s while INP "
                           f"is not {'rising' if sense > 0 else 'falling'}")
        edge = "upper" if sense > 0 else "lower"
        if trips and trips[-1]["edge"] == edge:
            raise RunError(f"OUT crosses half supply twice in the same sense, at {trips[-1]['time']:.9g} "
                           f"and {moment:.9g} s")
        step, point = 0.0, index
        while point > 0 and (point == index or time_points[point] >= moment - window):
            step = max(step, abs(inp[point] - inp[point - 1]))
            point -= 1
        trips.append(dict(edge=edge, time=moment, inp=inp[index - 1] + fraction * slope, step=step))
    return trips


def check_trips(trips, expected, label, resolution=RESOLUTION):
    """Refuse a wave with the wrong number of crossings or too coarse a step of INP before one."""
    if len(trips) != expected:
        raise RunError(f"{label}: {len(trips)} crossings of half supply in the kept periods, expected {expected}")
    coarse = [trip for trip in trips if trip["step"] > resolution]
    if coarse:
        raise RunError(f"{label}: INP moved {coarse[0]['step'] * 1e3:.3f} mV in one step before the crossing "
                       f"at {coarse[0]['time']:.9g} s, above {resolution * 1e3:g} mV")


def agreement(trips, dc_trips, limit=AGREEMENT):
    """The trip that lies farthest from the DC one of its edge, its difference, and whether all agree."""
    if not trips:
        raise RunError("no square-wave trips to compare")
    worst, worst_difference = None, None
    for trip in trips:
        if trip["edge"] not in dc_trips:
            raise RunError(f"no DC trip for the {trip['edge']} edge")
        difference = trip["inp"] - dc_trips[trip["edge"]]
        if worst is None or abs(difference) > abs(worst_difference):
            worst, worst_difference = trip, difference
    return worst, worst_difference, abs(worst_difference) <= limit


def worst_delay(rise, fall):
    """The larger of the two edge delays, named by its edge."""
    for name, value in (("rise", rise), ("fall", fall)):
        if value is None or not math.isfinite(value) or value <= 0:
            raise RunError(f"the {name} delay is not a positive number: {value}")
    return ("rise", rise) if rise >= fall else ("fall", fall)


def fit_power_law(currents, delays):
    """Exponent and factor of delay = factor * current ** exponent, by least squares in log-log."""
    if len(currents) != len(delays) or len(currents) < 2:
        raise RunError("a power law needs at least two pairs of current and delay")
    if not all(math.isfinite(value) and value > 0 for value in list(currents) + list(delays)):
        raise RunError("every current and delay of a power law must be positive")
    xs, ys = [math.log(value) for value in currents], [math.log(value) for value in delays]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise RunError("a power law needs at least two different currents")
    exponent = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return exponent, math.exp(mean_y - exponent * mean_x)


def square_wave_points(vdd, edge, hold, periods, band, inp_step, dense_from=0, inn=INN):
    """Time and value of the INP wave: low, rising edge, high, falling edge, once each period.

    From period dense_from on, the rising edge carries a point every inp_step volts from INN to
    INN + band, and the falling one from INN down to INN - band.
    """
    slope = vdd / edge
    points = [(0.0, 0.0)]
    for period in range(periods):
        begin = period * 2 * (hold + edge)
        for rising, edge_start in ((True, begin + hold), (False, begin + 2 * hold + edge)):
            points.append((edge_start, 0.0 if rising else vdd))
            if period >= dense_from:
                first, last = (inn, inn + band) if rising else (inn, inn - band)
                entry, leave = (edge_start + (value if rising else vdd - value) / slope for value in (first, last))
                count = math.ceil(band / inp_step)
                for step in range(count + 1):
                    points.append((entry + step * (leave - entry) / count, first + (last - first) * step / count))
            points.append((edge_start + edge, vdd if rising else 0.0))
    return points


def pwl_lines(points, per_line=4):
    pairs = [f"{moment:.12g} {value:.9g}" for moment, value in points]
    return "\n".join("+ " + " ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line))


def libraries(title, corner, temp, includes):
    mos, res = CORNERS[corner]
    return ngspice.header(title, mos, res, temp, includes)


def netlist_files(tail_mirror=None):
    files = [NETLISTS / f"{cell}.spice" for cell in COMPARATOR_CELLS]
    if tail_mirror is not None:
        files[COMPARATOR_CELLS.index("tail_mirror")] = tail_mirror
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise RunError(f"no netlist {', '.join(missing)}; run make netlists first")
    return files


def dc_deck(title, corner, temp, vdd, includes):
    """The sign-off dc bench at one point, printing its trips, with the point's parameters last."""
    mos, res = CORNERS[corner]
    try:
        return ngspice.compose(DC_DECK, title, mos, res, temp, includes, {"vdd": vdd, "vcm": INN},
                               control=DC_TRIPS.format(inn=INN))
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None


def simulate(folder, name, text):
    """Run one deck; return its figures and the seconds taken."""
    try:
        output, seconds = ngspice.run_timed(folder, f"{name}.sp", text, log=f"{name}.log")
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None
    errors = ngspice.errors(output)
    if errors:
        raise RunError(f"{folder / name}.sp: {errors[0]}")
    return dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output)), seconds


def parse_point(text):
    corner, temp, vdd = text.split(":")
    if corner not in CORNERS:
        raise argparse.ArgumentTypeError(f"unknown corner {corner}")
    return corner, int(temp), float(vdd)


def parse_depth(text):
    units, length = text.split(":")
    if int(units) < 1 or float(length) <= 0:
        raise argparse.ArgumentTypeError(f"bad depth {text}")
    return int(units), float(length)


def point_label(corner, temp, vdd):
    return f"{corner}_{temp}C_{vdd:g}V"


def run_square(args, corner, temp, vdd, includes=None):
    label = point_label(corner, temp, vdd)
    folder = args.run_dir / "trips" / label
    includes = includes or netlist_files()

    # Trips of the sign-off dc bench
    found, dc_seconds = simulate(folder, "dc", dc_deck(f"dc bench at {label}", corner, temp, vdd, includes))
    dc_trips = {"upper": INN + number(found, "upper_trip_mv", label) / 1e3,
                "lower": INN + number(found, "lower_trip_mv", label) / 1e3}
    print(f"{label}: dc bench upper {(dc_trips['upper'] - INN) * 1e3:+.2f} mV, lower "
          f"{(dc_trips['lower'] - INN) * 1e3:+.2f} mV in {dc_seconds:.1f} s", flush=True)

    # Square wave with slow edges
    points = square_wave_points(vdd, args.edge, args.hold, args.periods, args.band, args.inp_step, args.discard)
    deck = (libraries(f"square wave at {label}", corner, temp, includes) + FIXTURE.format(vdd=vdd, inn=INN)
            + SQUARE.format(points=pwl_lines(points), step=args.max_step / 10, stop=points[-1][0],
                            max_step=args.max_step))
    (folder / "wave.txt").unlink(missing_ok=True)
    _, tran_seconds = simulate(folder, "square", deck)
    time_points, inp, out = read_waveform(folder / "wave.txt")
    start = args.discard * 2 * (args.hold + args.edge)
    window = args.window_time
    trips = square_wave_trips(time_points, inp, out, vdd / 2, start, window)
    check_trips(trips, 2 * (args.periods - args.discard), label)
    worst, difference, agrees = agreement(trips, dc_trips)
    return dict(label=label, corner=corner, temp=temp, vdd=vdd, dc=dc_trips, trips=trips, worst=worst,
                difference=difference, agrees=agrees, dc_seconds=dc_seconds, tran_seconds=tran_seconds,
                points=len(time_points))


def print_square(row):
    upper = [trip["inp"] for trip in row["trips"] if trip["edge"] == "upper"]
    lower = [trip["inp"] for trip in row["trips"] if trip["edge"] == "lower"]
    step = max(trip["step"] for trip in row["trips"])
    print(f"{row['label']}: square wave upper {', '.join(f'{(value - INN) * 1e3:+.3f}' for value in upper)} mV, "
          f"lower {', '.join(f'{(value - INN) * 1e3:+.3f}' for value in lower)} mV; largest INP step before a "
          f"crossing {step * 1e3:.3f} mV; {row['points']} time points in {row['tran_seconds']:.1f} s", flush=True)
    print(f"{row['label']}: worst difference {row['difference'] * 1e3:+.3f} mV on the {row['worst']['edge']} edge "
          f"at {row['worst']['time'] * 1e3:.4f} ms, {'within' if row['agrees'] else 'OUTSIDE'} "
          f"{AGREEMENT * 1e3:g} mV", flush=True)


def trips_command(args):
    points = args.points or [("tt", 27, 3.3), ("ff_res_high", -40, 2.97), ("ss_res_low", 125, 2.97)]
    print(f"square wave: {len(points)} points in {args.run_dir / 'trips'}, {args.periods} periods of "
          f"{2 * (args.hold + args.edge) * 1e3:g} ms, first {args.discard} discarded, {args.jobs} jobs", flush=True)
    rows, failures = ngspice.run_pool(lambda point: run_square(args, *point), points, args.jobs, RunError, print_square)

    # Agreement table
    print()
    print("| point | DC upper (mV) | DC lower (mV) | square upper (mV) | square lower (mV) | worst difference (mV) "
          "| dc run (s) | tran run (s) |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        upper = [trip["inp"] for trip in row["trips"] if trip["edge"] == "upper"]
        lower = [trip["inp"] for trip in row["trips"] if trip["edge"] == "lower"]
        print(f"| {row['corner']}, {row['temp']} C, {row['vdd']:g} V | {(row['dc']['upper'] - INN) * 1e3:+.2f} "
              f"| {(row['dc']['lower'] - INN) * 1e3:+.2f} | {span(upper)} | {span(lower)} "
              f"| {row['difference'] * 1e3:+.3f} ({row['worst']['edge']}) | {row['dc_seconds']:.1f} "
              f"| {row['tran_seconds']:.1f} |")
    if failures or not all(row["agrees"] for row in rows):
        print(f"square wave: {len(failures)} failed point(s), "
              f"{sum(not row['agrees'] for row in rows)} outside {AGREEMENT * 1e3:g} mV", file=sys.stderr)
        return 1
    return 0


def span(values):
    low, high = (f"{(value - INN) * 1e3:+.3f}" for value in (min(values), max(values)))
    return low if low == high else f"{low} to {high}"


def tail_mirror_variant(folder, units, length):
    """Write tail_mirror.spice with MT at the given units and unit length into the run folder."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run([sys.executable, "-m", "drylay.netlist", "--sizes", str(SIZES), "--out", str(folder),
                             "--set", f"MT.units={units}", "--set", f"MT.unit_l={length:g}", "tail_mirror"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    path = folder / "tail_mirror.spice"
    if result.returncode != 0 or not path.is_file():
        raise RunError(f"{folder}: the netlist writer failed: {result.stderr.strip()}")
    text = path.read_text()
    counted = {name: len(re.findall(rf"^X{name}_\d+ ", text, re.M)) for name in ("MT", "MTD")}
    if counted["MT"] != units or not re.search(rf"^XMT_1 .* l={length:g}u ", text, re.M) or not counted["MTD"]:
        raise RunError(f"{path}: MT is not {units} units of length {length:g} um")
    return path, counted["MTD"]


def run_depth(args, corner, temp, vdd, units, length):
    label = f"{point_label(corner, temp, vdd)}_MT{units}x{length:g}"
    folder = args.run_dir / "delay" / label
    tail_mirror, reference_units = tail_mirror_variant(folder, units, length)
    includes = netlist_files(tail_mirror)

    # Trips by the dc bench's search at 1 mV
    found, search_seconds = simulate(folder, "trips", libraries(f"trip search at {label}", corner, temp, includes)
                                     + FIXTURE.format(vdd=vdd, inn=INN)
                                     + COARSE.format(inn=INN, search=SEARCH.read_text()))
    upper = INN + number(found, "upper_trip_mv", label) / 1e3
    lower = INN + number(found, "lower_trip_mv", label) / 1e3

    # Step 100 mV past each trip and follow each edge
    follow, start = args.follow, 100e-9
    tail = " + ".join(f"@n.xdut.xtail_mirror.xmt_{index}.nsg13_hv_nmos[ids]" for index in range(1, units + 1))
    reference = " + ".join(f"@n.xdut.xtail_mirror.xmtd_{index}.nsg13_hv_nmos[ids]"
                           for index in range(1, reference_units + 1))
    found, step_seconds = simulate(folder, "step", libraries(f"step at {label}", corner, temp, includes)
                                   + FIXTURE.format(vdd=vdd, inn=INN) + STEP.format(
        below=lower - 0.1, above=upper + 0.1, start=start, follow=follow, period=2 * follow + 2e-9 + start,
        tail=tail, reference=reference, stop=start + 2 * follow + 2e-9, upper=upper, lower=lower, half=vdd / 2))
    rise, fall = number(found, "delay_rise", label), number(found, "delay_fall", label)
    for name, value in (("rise", rise), ("fall", fall)):
        if not 0 < value < follow:
            raise RunError(f"{label}: the {name} delay {value:.4g} s lies outside the {follow * 1e6:g} us it is followed")
    edge, delay = worst_delay(rise, fall)
    return dict(label=label, corner=corner, temp=temp, vdd=vdd, units=units, length=length, upper=upper,
                lower=lower, tail=number(found, "tail_ua", label) * 1e-6,
                reference=number(found, "reference_ua", label) * 1e-6, reference_units=reference_units,
                rise=rise, fall=fall, edge=edge, delay=delay, seconds=search_seconds + step_seconds)


def delay_command(args):
    points = args.points or [("ff_res_high", 125, 2.97)]
    depths = args.depths or [(8, 2.0), (4, 2.0), (2, 2.0), (1, 2.0), (1, 4.0), (1, 8.0), (1, 16.0), (1, 32.0)]
    print(f"delay: {len(points)} point(s) x {len(depths)} depth(s) in {args.run_dir / 'delay'}, edges followed "
          f"for {args.follow * 1e6:g} us, {args.jobs} jobs", flush=True)

    def show(row):
        print(f"{row['label']}: tail {row['tail'] * 1e6:.3f} uA, trips {(row['upper'] - INN) * 1e3:+.0f} / "
              f"{(row['lower'] - INN) * 1e3:+.0f} mV, delay rise {row['rise'] * 1e9:.1f} ns, fall "
              f"{row['fall'] * 1e9:.1f} ns, in {row['seconds']:.1f} s", flush=True)

    runs = [(*point, *depth) for point in points for depth in depths]
    rows, failures = ngspice.run_pool(lambda run: run_depth(args, *run), runs, args.jobs, RunError, show)

    # Delay table and power law at each point
    for point in points:
        chosen = [row for row in rows if (row["corner"], row["temp"], row["vdd"]) == point]
        if not chosen:
            continue
        nominal = next((row["tail"] for row in chosen
                        if (row["units"], row["length"]) == (NOMINAL_UNITS, NOMINAL_LENGTH)), None)
        print()
        print(f"{point[0]}, {point[1]} C, {point[2]:g} V")
        print("| MT units | unit length (um) | tail (uA) | of nominal | MT / MTD current, hand | rise delay (ns) "
              "| fall delay (ns) | larger (ns) | exponent from the row above |")
        print("|---|---|---|---|---|---|---|---|---|")
        for above, row in zip([None] + chosen, chosen):
            fraction = f"{row['tail'] / nominal:.4f}" if nominal else "-"
            hand = (row["units"] * NOMINAL_LENGTH / row["length"]) / row["reference_units"]
            local = "-"
            if above is not None and above["tail"] != row["tail"]:
                local = f"{fit_power_law([above['tail'], row['tail']], [above['delay'], row['delay']])[0]:.3f}"
            print(f"| {row['units']} | {row['length']:g} | {row['tail'] * 1e6:.3f} | {fraction} "
                  f"| {row['tail'] / row['reference']:.3f}, {hand:.3f} | {row['rise'] * 1e9:.1f} "
                  f"| {row['fall'] * 1e9:.1f} | {row['delay'] * 1e9:.1f} ({row['edge']}) | {local} |")
        if len(chosen) >= 2:
            exponent, factor = fit_power_law([row["tail"] for row in chosen], [row["delay"] for row in chosen])
            print(f"delay = {factor:.4g} s x (tail / 1 A) ** {exponent:.3f} over {len(chosen)} depths")
    if failures:
        print(f"delay: {len(failures)} failed run(s)", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser(description="Square-wave trips against the dc bench, and delay against tail current.")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "square_wave")
    commands = parser.add_subparsers(dest="command", required=True)

    trips = commands.add_parser("trips", help="square-wave trips against the sign-off dc bench")
    trips.add_argument("--points", nargs="+", type=parse_point, help="corner:temperature:supply")
    trips.add_argument("--edge", type=float, default=1e-3, help="full-swing edge, s")
    trips.add_argument("--hold", type=float, default=1e-3, help="time at each rail, s")
    trips.add_argument("--periods", type=int, default=5)
    trips.add_argument("--discard", type=int, default=2, help="periods left out at the start")
    trips.add_argument("--band", type=float, default=0.05, help="INP span past INN with dense points, V")
    trips.add_argument("--inp-step", type=float, default=0.05e-3, help="INP between the dense points, V")
    trips.add_argument("--max-step", type=float, default=10e-6, help="largest time step elsewhere, s")
    trips.add_argument("--window-time", type=float, default=1e-6,
                       help="time before each crossing over which the INP step is checked, s")

    delay = commands.add_parser("delay", help="delay against tail current")
    delay.add_argument("--points", nargs="+", type=parse_point, help="corner:temperature:supply")
    delay.add_argument("--depths", nargs="+", type=parse_depth, help="MT units:unit length in um")
    delay.add_argument("--follow", type=float, default=4e-6, help="time each edge is followed, s")

    args = parser.parse_args()
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    if args.command == "trips" and not 0 <= args.discard < args.periods:
        parser.error("--discard must leave at least one period")
    return trips_command(args) if args.command == "trips" else delay_command(args)


if __name__ == "__main__":
    sys.exit(main())
