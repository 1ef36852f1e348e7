# No-feedback sweep of the comparator

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from drylay import ngspice
from drylay.corners import INN, NETLISTS

ROOT = Path(__file__).resolve().parent.parent.parent
CELLS = ("cc_pair", "tail_mirror", "load_array_no_feedback", "res_array", "comparator_no_feedback")
COLUMNS = ("v(inp)", "v(out)", "v(xdut.n3)", "v(xdut.n4)", "v(xdut.n7)", "v(xdut.n8)")
OPERATING = ("ids1", "gm1", "ids7", "gds7", "ids8", "gds8", "ids10", "gds10")
LIMIT = 1e-3

DECK = """* comparator_no_feedback: DC sweep up and down at {corner}, {temp} C, {vdd} V
.lib cornerMOShv.lib mos_{corner}
.lib cornerRES.lib res_typ
{includes}
.temp {temp}
Vdd vdd 0 {vdd}
Vinn inn 0 {inn}
Vinp inp 0 {inn}
Xdut inp inn out vdd 0 comparator_no_feedback

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* Small-signal figures of one unit of each device at INP = INN
op
let ids1 = @n.xdut.xcc_pair.xm1_1.nsg13_hv_nmos[ids]
let gm1 = @n.xdut.xcc_pair.xm1_1.nsg13_hv_nmos[gm]
let ids7 = @n.xdut.xm7_1.nsg13_hv_pmos[ids]
let gds7 = @n.xdut.xm7_1.nsg13_hv_pmos[gds]
let ids8 = @n.xdut.xm8_1.nsg13_hv_pmos[ids]
let gds8 = @n.xdut.xm8_1.nsg13_hv_pmos[gds]
let ids10 = @n.xdut.xm10_1.nsg13_hv_nmos[ids]
let gds10 = @n.xdut.xm10_1.nsg13_hv_nmos[gds]
print {operating}

* Sweep INP up and back down
dc vinp {low} {high} {step}
wrdata up.txt {columns}
dc vinp {high} {low} -{step}
wrdata down.txt {columns}
.endc
.end
"""


class SweepError(ValueError):
    pass


@dataclass
class Crossing:
    inp: float
    values: dict


def read_sweep(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    return ngspice.read_columns(path, COLUMNS, SweepError, "sweep")


def crossing(columns, signal, level, label):
    """The one point where signal crosses level, with every column interpolated there."""
    values = columns[signal]
    above = [value > level for value in values]
    found = [index for index in range(1, len(values)) if above[index] != above[index - 1]]
    if not found:
        raise SweepError(f"{label}: {signal} never crosses {level:g} V")
    if len(found) > 1:
        places = ", ".join(f"{columns['v(inp)'][index]:.5f}" for index in found)
        raise SweepError(f"{label}: {signal} crosses {level:g} V {len(found)} times, near INP = {places} V")
    index = found[0]
    before, after = values[index - 1] - level, values[index] - level
    share = before / (before - after)
    point = {name: column[index - 1] + share * (column[index] - column[index - 1]) for name, column in columns.items()}
    return Crossing(point["v(inp)"], point)


def core_trip(columns, label):
    """INP where v(N3) - v(N4) crosses zero."""
    columns = dict(columns, difference=[n3 - n4 for n3, n4 in zip(columns["v(xdut.n3)"], columns["v(xdut.n4)"])])
    return crossing(columns, "difference", 0.0, label).inp


def check_core(trip, inn, label, limit=LIMIT):
    distance = trip - inn
    if abs(distance) > limit:
        raise SweepError(f"{label}: v(N3) - v(N4) trips {distance * 1e3:+.3f} mV from INN, beyond {limit * 1e3:g} mV")
    return distance


def read_operating(text):
    """Unit figures printed by the deck, by name."""
    found = {}
    for line in text.split("\n"):
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in OPERATING:
            try:
                found[parts[0].strip()] = float(parts[1])
            except ValueError:
                raise SweepError(f"unreadable operating figure '{line.strip()}'") from None
    missing = [name for name in OPERATING if name not in found]
    if missing:
        raise SweepError(f"no operating figure {', '.join(missing)} in the ngspice output")
    for name, value in found.items():
        if not math.isfinite(value) or value <= 0:
            raise SweepError(f"operating figure {name} = {value} is not a positive number")
    return found


def hand_offset(figures, point, vdd):
    """INP - INN at which OUT trips, from the drain voltages of M7 to M10 at that trip.

    The stage trips where I7 = I10. Each device departs from the current that it mirrors by its
    drain voltage difference over its Early voltage ids / gds (M7 against M3, M8 against M4,
    M10 against M9), so the pair must split as I3 / I4 = (1 + e8)(1 + e10) / (1 + e7). A split
    of r needs INP - INN = (r - 1) / (gm / ids) of one input device.
    """
    n3, n4, n7, n8 = (point[f"v(xdut.{name})"] for name in ("n3", "n4", "n7", "n8"))
    early = {name: figures[f"ids{name}"] / figures[f"gds{name}"] for name in ("7", "8", "10")}
    e7 = ((vdd - n7) - (vdd - n3)) / early["7"]
    e8 = ((vdd - n8) - (vdd - n4)) / early["8"]
    e10 = (n7 - n8) / early["10"]
    ratio = (1 + e8) * (1 + e10) / (1 + e7)
    return (ratio - 1) / (figures["gm1"] / figures["ids1"])


def run(run_dir, corner="tt", temp=27, vdd=3.3, inn=INN, span=0.05, step=1e-4, netlists=NETLISTS):
    """Write and run the deck; return the ngspice output text."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for name in ("up.txt", "down.txt"):
        (run_dir / name).unlink(missing_ok=True)

    # Write the deck from the built netlists
    for cell in CELLS:
        if not (netlists / f"{cell}.spice").is_file():
            raise SweepError(f"no netlist {netlists / cell}.spice; run make netlists first")
    includes = "\n".join(f".include {(netlists / cell).resolve()}.spice" for cell in CELLS)
    deck = DECK.format(corner=corner, temp=temp, vdd=vdd, inn=inn, includes=includes, low=f"{inn - span:.6f}",
                       high=f"{inn + span:.6f}", step=f"{step:g}", columns=" ".join(COLUMNS), operating=" ".join(OPERATING))

    # Run ngspice
    try:
        output = ngspice.run(run_dir, "sweep.sp", deck, timeout=600)
    except ngspice.SimulationError as error:
        raise SweepError(str(error)) from None
    errors = [line for line in output.split("\n") if line.lstrip().lower().startswith("error")]
    if errors:
        raise SweepError(f"ngspice said '{errors[0].strip()}'; see {run_dir / 'ngspice.log'}")
    return output


def check(run_dir, vdd=3.3, inn=INN, **settings):
    """Sweep the no-feedback comparator, hold the core trips to INN and report OUT's trips."""
    output = run(run_dir, vdd=vdd, inn=inn, **settings)
    figures = read_operating(output)
    print(f"no-feedback: Early voltages of M7, M8, M10 "
          f"{figures['ids7'] / figures['gds7']:.1f}, {figures['ids8'] / figures['gds8']:.1f}, "
          f"{figures['ids10'] / figures['gds10']:.1f} V, gm / ids of M1 {figures['gm1'] / figures['ids1']:.2f} per V")
    for direction in ("up", "down"):
        columns = read_sweep(run_dir / f"{direction}.txt")
        label = f"sweep {direction}"
        core = check_core(core_trip(columns, label), inn, label)
        out = crossing(columns, "v(out)", vdd / 2, label)
        estimate = hand_offset(figures, out.values, vdd)
        print(f"no-feedback: {label}: v(N3) - v(N4) trips at {core * 1e3:+.3f} mV from INN "
              f"(limit {LIMIT * 1e3:g} mV)")
        print(f"no-feedback: {label}: OUT trips at {(out.inp - inn) * 1e3:+.3f} mV from INN, hand estimate "
              f"{estimate * 1e3:+.3f} mV from N7 = {out.values['v(xdut.n7)']:.3f} V and N8 = "
              f"{out.values['v(xdut.n8)']:.3f} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m drylay.checks.no_feedback",
                                     description="Sweep the no-feedback comparator and hold its core trips to INN.")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "no_feedback")
    parser.add_argument("--netlists", type=Path, default=NETLISTS)
    args = parser.parse_args(argv)
    print(f"no-feedback: tt, 27 C, 3.3 V, INP over INN +- 50 mV in 0.1 mV steps, run in {args.run_dir}", flush=True)
    try:
        check(args.run_dir, netlists=args.netlists)
    except SweepError as error:
        print(f"no-feedback: FAIL {error}", file=sys.stderr)
        return 1
    print("no-feedback: pass")
    return 0


if __name__ == "__main__":
    sys.exit(main())
