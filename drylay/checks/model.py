# Verilog-A model against the transistor trips

import argparse
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from drylay import ngspice
from drylay.corners import CORNERS, INN, SUPPLIES, TEMPERATURES

ROOT = Path(__file__).resolve().parent.parent.parent
SOURCE = ROOT / "views" / "comparator.va"
OSDI = ROOT / "build" / "comparator.osdi"
MODEL = ROOT / "views" / "comparator_va.spice"
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"
DC = ROOT / "benches" / "dc.sp"
TRAN = ROOT / "benches" / "tran.sp"
CORNER = "tt"
REFERENCE = (3.3, 27)
TRIP_POINTS = tuple((vdd, temp) for temp in TEMPERATURES for vdd in SUPPLIES)
DELAY_POINTS = tuple((REFERENCE[0], temp) for temp in TEMPERATURES)
TRIP_LIMIT = 0.5
DELAY_LIMIT = 0.5
TERMS = ("trip_upper", "trip_lower", "trip_upper_tc1", "trip_upper_tc2", "trip_upper_vc",
         "trip_lower_tc1", "trip_lower_tc2", "trip_lower_vc", "temperature_reference", "supply_reference",
         "delay_rise", "delay_fall", "delay_rise_tc1", "delay_rise_tc2", "delay_fall_tc1", "delay_fall_tc2")


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    """One figure pair of the transistors and the model at one point: trips in mV or delays in ns."""
    vdd: float
    temp: float
    transistor: tuple
    model: tuple

    @property
    def errors(self):
        return tuple(mine - theirs for mine, theirs in zip(self.model, self.transistor))

    @property
    def worst(self):
        return max(abs(error) for error in self.errors)

    def within(self, limit):
        return self.worst <= limit


def read_parameters(path=SOURCE):
    """Defaults of the model's real parameters, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read the model ({error.strerror})") from None
    found = {}
    for name, value in re.findall(r"(?m)^\s*parameter\s+real\s+(\w+)\s*=\s*([^\s;]+)", text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}: parameter {name} has the default '{value}', which is not a number") from None
    missing = [name for name in TERMS if name not in found]
    if missing:
        raise ModelError(f"{path}: no parameter {', '.join(missing)}")
    return found


def values(output, name, count, label):
    """The count values that a run printed as 'name = value'; a run with an error line has none."""
    return ngspice.printed_values(output, name, count, label, ModelError)


def read_trips(output, label):
    """Upper and lower trip in mV against INN, from the width and centre that the dc bench prints."""
    width = values(output, "width_mv", 1, label)[0]
    centre = values(output, "centre_mv", 1, label)[0]
    if width <= 0:
        raise ModelError(f"{label}: width {width:g} mV, so the lower trip is not below the upper one")
    return (centre + width / 2, centre - width / 2)


def read_delays(output, label):
    """Rising and falling delay in ns, in the order that the tran bench prints them."""
    delays = values(output, "delay_ns", 2, label)
    if min(delays) <= 0:
        raise ModelError(f"{label}: delay {min(delays):g} ns is not positive")
    return tuple(delays)


def misses(rows, limit):
    """The rows with an error beyond the limit."""
    return [row for row in rows if not row.within(limit)]


def worst(rows):
    """The row with the largest error."""
    if not rows:
        raise ModelError("no rows to compare")
    return max(rows, key=lambda row: row.worst)


def check(trip_rows, delay_rows, trip_limit=TRIP_LIMIT, delay_limit=DELAY_LIMIT):
    """Hold every trip and delay of the model to the transistors'; name every point past its limit."""
    expected = {"trip": set(TRIP_POINTS), "delay": set(DELAY_POINTS)}
    for kind, rows in (("trip", trip_rows), ("delay", delay_rows)):
        found = [(row.vdd, row.temp) for row in rows]
        if sorted(found) != sorted(expected[kind]):
            raise ModelError(f"{kind} rows at {sorted(found)}, not at {sorted(expected[kind])}")
    failed = [f"trips at {row.vdd} V, {row.temp} C off by {row.errors[0]:+.3f} and {row.errors[1]:+.3f} mV"
              for row in misses(trip_rows, trip_limit)]
    failed += [f"delays at {row.vdd} V, {row.temp} C off by {row.errors[0]:+.3f} and {row.errors[1]:+.3f} ns"
               for row in misses(delay_rows, delay_limit)]
    if failed:
        raise ModelError(f"beyond {trip_limit:g} mV or {delay_limit:g} ns: " + "; ".join(failed))


def transistor_cells(netlists=(EXTRACTED,)):
    """The netlists of the transistor comparator in full, since each run reads them from its own folder."""
    cells = [Path(path).resolve() for path in netlists]
    missing = [str(path) for path in cells if not path.is_file()]
    if not cells or missing:
        raise ModelError(f"no netlist {', '.join(missing)}; run make extracted first")
    return cells


def model_control(osdi=OSDI, source=SOURCE):
    """The control block that loads the compiled model, which must be newer than its source."""
    osdi = Path(osdi)
    if not osdi.is_file():
        raise ModelError(f"no compiled model {osdi}; run make model first")
    if Path(source).is_file() and Path(source).stat().st_mtime > osdi.stat().st_mtime:
        raise ModelError(f"{osdi} is older than {source}; run make model first")
    return f"\n.control\npre_osdi {osdi.resolve()}\n.endc\n"


def simulate(bench, label, vdd, temp, folder, cells, control=""):
    """Run one bench at one point of the tt corner; return its output and seconds."""
    deck = ngspice.compose(bench, label, *CORNERS[CORNER], temp, cells, {"vdd": vdd, "vcm": INN}, control=control)
    try:
        return ngspice.run_timed(folder, bench.name, deck, timeout=600)
    except ngspice.SimulationError as error:
        raise ModelError(f"{label}: {error}") from None


def run(run_dir, netlists=(EXTRACTED,), osdi=OSDI, model=MODEL, jobs=2):
    """Run the dc bench on both sides at every trip point and the tran bench at every delay point."""
    sides = {"transistor": (transistor_cells(netlists), ""), "model": ([Path(model)], model_control(osdi))}
    work_list = [(DC, side, vdd, temp) for vdd, temp in TRIP_POINTS for side in sides]
    work_list += [(TRAN, side, vdd, temp) for vdd, temp in DELAY_POINTS for side in sides]

    def work(item):
        bench, side, vdd, temp = item
        label = f"{side} {bench.stem} at {vdd} V, {temp} C"
        cells, control = sides[side]
        output, seconds = simulate(bench, label, vdd, temp, run_dir / f"{side}_{bench.stem}_{vdd}V_{temp}C", cells, control)
        read = read_trips if bench == DC else read_delays
        figures = read(output, label)
        print(f"model: {label}: {', '.join(f'{figure:.3f}' for figure in figures)} in {seconds:.1f} s", flush=True)
        return item, figures

    done, failures = ngspice.run_pool(work, work_list, jobs, error=ModelError)
    if failures:
        raise ModelError(f"{len(failures)} of {len(work_list)} runs failed, the first: {failures[0]}")
    results = dict(done)
    trip_rows = [Row(vdd, temp, results[(DC, "transistor", vdd, temp)], results[(DC, "model", vdd, temp)])
                 for vdd, temp in TRIP_POINTS]
    delay_rows = [Row(vdd, temp, results[(TRAN, "transistor", vdd, temp)], results[(TRAN, "model", vdd, temp)])
                  for vdd, temp in DELAY_POINTS]
    return trip_rows, delay_rows


def table(rows, unit, names, limit):
    """The comparison as the lines of a Markdown table, one row a point."""
    heading = ["VDD (V)", "T (C)"]
    for name in names:
        heading += [f"{name}, transistors ({unit})", f"{name}, model ({unit})", f"error ({unit})"]
    heading.append(f"within {limit:g} {unit}")
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    for row in rows:
        cells = [f"{row.vdd:g}", f"{row.temp:g}"]
        for theirs, mine, error in zip(row.transistor, row.model, row.errors):
            cells += [f"{theirs:.3f}", f"{mine:.3f}", f"{error:+.3f}"]
        cells.append("yes" if row.within(limit) else "miss")
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def report(trip_rows, delay_rows):
    """Print both tables, every miss and the largest errors."""
    for line in table(trip_rows, "mV", ("upper", "lower"), TRIP_LIMIT):
        print(line)
    print()
    for line in table(delay_rows, "ns", ("rise", "fall"), DELAY_LIMIT):
        print(line)
    for rows, unit, limit in ((trip_rows, "mV", TRIP_LIMIT), (delay_rows, "ns", DELAY_LIMIT)):
        for row in misses(rows, limit):
            print(f"model: miss at {row.vdd} V, {row.temp} C: {row.errors[0]:+.3f} and {row.errors[1]:+.3f} {unit}")
        largest = worst(rows)
        print(f"model: largest error {largest.worst:.3f} {unit} at {largest.vdd} V, {largest.temp} C, limit {limit:g} {unit}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drylay.checks.model",
                                     description="Compare the Verilog-A model's trips and delays with the transistors'.")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "model")
    parser.add_argument("--netlists", type=Path, nargs="+", default=[EXTRACTED])
    parser.add_argument("--osdi", type=Path, default=OSDI)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    start = time.monotonic()
    try:
        parameters = read_parameters()
        print(f"model: terms of {SOURCE.name}: " + ", ".join(f"{name} = {parameters[name]:g}" for name in TERMS))
        print(f"model: {CORNER}, dc bench at {len(TRIP_POINTS)} points and tran bench at {len(DELAY_POINTS)}, "
              f"on {' '.join(str(path) for path in args.netlists)} and the model, {args.jobs} runs at a time, "
              f"in {args.run_dir}", flush=True)
        trip_rows, delay_rows = run(args.run_dir, args.netlists, args.osdi, jobs=args.jobs)
        report(trip_rows, delay_rows)
        check(trip_rows, delay_rows)
    except ModelError as error:
        print(f"model: FAIL {error}", file=sys.stderr)
        return 1
    print(f"model: pass in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
