#!/usr/bin/env python3
# Bias reference study

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from drylay import netlist, ngspice, sizing  # noqa: E402
from drylay.corners import CORNERS, INN, NETLISTS, SUPPLIES, TEMPERATURES  # noqa: E402

SIZES = ROOT / "design" / "comparator.toml"
RUNS = ROOT / "build" / "runs" / "bias"
SWEEP = 0.2
RAMPS = {"1us": 1e-6, "1ms": 1e-3}

# Limits of the decision
WIDTH_LOW, WIDTH_HIGH = 48.4, 71.6
SETTLE_BAND = 0.01
SETTLE_WINDOW = 20e-6
START_DRAW_LIMIT = 0.2e-6
LIVE_FLOOR = 0.2e-6
INJECT_LIMIT = 1e-3
MAX_JOBS = 3

# Wire each device as drain, gate, source, bulk, in the order of the deck
THRESHOLD = {
    "MB1": ("A", "B", "0", "0"),
    "MB2": ("C", "A", "B", "0"),
    "MB3": ("A", "C", "VDD", "VDD"),
    "MB4": ("C", "C", "VDD", "VDD"),
    "MB5": ("IREF", "C", "VDD", "VDD"),
    "MS1": ("START", "A", "VDD", "VDD"),
    "MS2": ("START", "A", "0", "0"),
    "MS3": ("C", "START", "0", "0"),
}
TRIODE = dict(THRESHOLD, MB6=("E", "A", "0", "0"))
BETA = dict(THRESHOLD, MB1=("A", "A", "0", "0"))
TOPOLOGIES = {"threshold": THRESHOLD, "triode": TRIODE, "beta": BETA}

# the far end of RB: VSS, or MB6's drain in the triode topology
RESISTOR_FOOT = {"threshold": "0", "triode": "E", "beta": "0"}
START_DEVICES = ("MS1", "MS2", "MS3")


class RunError(RuntimeError):
    pass


@dataclass(frozen=True)
class Candidate:
    name: str
    topology: str
    devices: dict
    about: str

    @property
    def nodes(self):
        return ("a", "b", "c", "iref") + (("e",) if self.topology == "triode" else ())


def _nmos(units, w, l, series=1):
    return ("sg13_hv_nmos", w, l, units, series)


def _pmos(units, w, l, series=1):
    return ("sg13_hv_pmos", w, l, units, series)


def _resistor(units, length=32.0):
    return ("rppd", 0.5, length, units, 1)


def _candidate(name, topology, about, **entries):
    """A candidate from (kind, unit_w, unit_l, units, series) entries; the start-up devices are shared unless given."""
    entries = {"MS1": _pmos(1, 0.3, 60.0), "MS2": _nmos(1, 2.0, 2.0), "MS3": _nmos(1, 2.0, 2.0), **entries}
    devices = {key: sizing.Device(key, kind, float(w), float(l), units, series)
               for key, (kind, w, l, units, series) in entries.items()}
    expected = set(TOPOLOGIES[topology]) | {"RB"}
    if set(devices) != expected:
        raise RunError(f"candidate {name}: devices {sorted(devices)} do not match the {topology} topology")
    return Candidate(name, topology, devices, about)


CANDIDATES = {item.name: item for item in (
    _candidate("threshold_8", "threshold", "threshold-referenced, MB1 8/2 um, RB 24 strips",
               MB1=_nmos(4, 2, 2), MB2=_nmos(4, 2, 2), MB3=_pmos(2, 1, 4), MB4=_pmos(2, 1, 4),
               MB5=_pmos(1, 1, 4), RB=_resistor(24)),
    _candidate("threshold_32", "threshold", "threshold-referenced, MB1 32/2 um, RB 24 strips",
               MB1=_nmos(16, 2, 2), MB2=_nmos(4, 2, 2), MB3=_pmos(3, 1, 4), MB4=_pmos(3, 1, 4),
               MB5=_pmos(2, 1, 4), RB=_resistor(24)),
    _candidate("beta", "beta", "beta multiplier, MB2 eight times MB1, RB 4 strips",
               MB1=_nmos(1, 2, 2), MB2=_nmos(8, 2, 2), MB3=_pmos(2, 1, 4), MB4=_pmos(2, 1, 4),
               MB5=_pmos(1, 1, 4), RB=_resistor(4)),
    # the mirror in half-width units and MS1 as four 15 um links in series, as the sizing table draws them
    _candidate("triode", "triode", "threshold-referenced, RB of 14 strips of 16 um in series with the triode NMOS MB6",
               MB1=_nmos(8, 2, 2), MB2=_nmos(2, 1, 8), MB3=_pmos(2, 0.5, 4), MB4=_pmos(6, 0.5, 4),
               MB5=_pmos(2, 0.5, 4), MB6=_nmos(1, 0.5, 5), RB=_resistor(14, 16.0), MS1=_pmos(1, 0.3, 15, series=4)),
)}


def table_candidate(path=SIZES):
    """The bias of the sizing table, as the candidate whose devices it holds."""
    devices = sizing.read(path)
    names = [name for name in ("MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MS1", "MS2", "MS3") if name in devices]
    table = {name: devices[name] for name in names + ["RB"]}
    for candidate in CANDIDATES.values():
        if candidate.devices == table:
            return candidate
    raise RunError(f"{path}: its bias devices {', '.join(names)} and RB match no candidate of the study")


# Deck text

def instance_lines(candidate, start=True):
    """One instance a unit; a series device is a chain from drain to source for each unit, named as in the netlist."""
    lines = []
    for name, (drain, gate, source, bulk) in TOPOLOGIES[candidate.topology].items():
        if not start and name in START_DEVICES:
            continue
        device = candidate.devices[name]
        size = f"{device.kind} w={device.unit_w:g}u l={device.unit_l:g}u ng=1"
        for unit in range(1, device.units + 1):
            prefix = f"{name}_S" if device.units == 1 else f"{name}_S{unit}_"
            nets = [drain] + [f"{prefix}{step}" for step in range(1, device.series)] + [source]
            for step in range(1, device.series + 1):
                index = (unit - 1) * device.series + step
                lines.append(f"X{name}_{index} {nets[step - 1]} {gate} {nets[step]} {bulk} {size}")
    return lines


def device_current(name, device):
    """Sum of the drain currents of one device, as an ngspice expression.

    Each chain of a series device carries one current, so take the first link of each chain.
    """
    model = "nsg13_hv_pmos" if device.kind == "sg13_hv_pmos" else "nsg13_hv_nmos"
    return " + ".join(f"@n.x{name.lower()}_{(unit - 1) * device.series + 1}.{model}[ids]"
                      for unit in range(1, device.units + 1))


def deck_head(candidate, corner, vdd, temperature, what, resistor):
    mos, res = CORNERS[corner]
    foot = RESISTOR_FOOT[candidate.topology]
    lines = [
        f"* Bias study {what}: {candidate.name} at {corner}, {vdd} V, {temperature} C",
        f".lib cornerMOShv.lib mos_{mos}",
        f".lib cornerRES.lib res_{res}",
    ]
    lines += [f".include {NETLISTS / name}.spice" for name in ("cc_pair", "load_array", "tail_mirror")]
    lines += [
        f".include {resistor}",
        "",
        "* Core, tail mirror and RB, with zero-volt probes in the tail, IREF and RB",
        "xpair N3 N4 INP INN TAILP 0 cc_pair",
        "xloads N3 N4 VDD load_array",
        "xmirror IREFM TAIL 0 tail_mirror",
        f"xresistor RBP {foot} 0 res_array",
        "vtail TAILP TAIL 0",
        "viref IREF IREFM 0",
        "vrb B RBP 0",
    ]
    return lines


def bench_lines(vdd, temperature, supply=None):
    return [
        "",
        "* Bench",
        supply or f"vdd VDD 0 {vdd}",
        f"vinn INN 0 {INN}",
        f"vinp INP 0 {INN - SWEEP:.3f}",
        f".option temp={temperature}",
        "",
        "* Give the operating point 500 Newton steps; with the default 100 some corners end in",
        "* ngspice's pseudo-transient fallback, whose result was 4 % off in the tail current",
        ".option itl1=500",
        "",
        ".control",
        "set num_threads=1",
    ]


def operating_point_lines(candidate):
    start_draw = device_current("MS1", candidate.devices["MS1"])
    inject = device_current("MS3", candidate.devices["MS3"])
    lines = [
        "op",
        "let i_supply = -i(vdd)",
        "let i_tail = i(vtail)",
        "let i_iref = i(viref)",
        "let i_rb = i(vrb)",
        f"let i_start = abs({start_draw})",
        f"let i_inject = abs({inject})",
    ]
    lines += [f"let v_{node} = v({node})" for node in candidate.nodes]
    lines.append("print " + " ".join(OPERATING + tuple(f"v_{node}" for node in candidate.nodes)))
    return lines


def dc_deck(candidate, corner, vdd, temperature, resistor, step):
    lines = deck_head(candidate, corner, vdd, temperature, "dc sweep", resistor)
    lines += ["", "* Reference and start-up units"] + instance_lines(candidate)
    lines += bench_lines(vdd, temperature)
    lines += operating_point_lines(candidate)
    low, high = INN - SWEEP, INN + SWEEP
    lines += [
        f"dc vinp {low:.3f} {high:.3f} {step}",
        "let d = v(n3) - v(n4)",
        "meas dc up when d=0 cross=1",
        "meas dc up_extra when d=0 cross=2",
        f"dc vinp {high:.3f} {low:.3f} -{step}",
        "let d = v(n3) - v(n4)",
        "meas dc dn when d=0 cross=1",
        "meas dc dn_extra when d=0 cross=2",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def free_deck(candidate, corner, vdd, temperature, resistor, nodes):
    """The reference without its start-up devices, held at the running state by a nodeset."""
    lines = deck_head(candidate, corner, vdd, temperature, "op without start-up", resistor)
    lines += ["", "* Reference units without the start-up devices"] + instance_lines(candidate, start=False)
    nodeset = " ".join(f"v({node})={value:.6f}" for node, value in nodes.items())
    lines += ["", f".nodeset {nodeset}"]
    lines += bench_lines(vdd, temperature)
    lines += ["op", "let i_rb = i(vrb)", "let i_tail = i(vtail)", "print i_rb i_tail", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def startup_deck(candidate, corner, vdd, temperature, resistor, ramp, start=True):
    what = f"start-up, {ramp * 1e6:g} us ramp" + ("" if start else ", no start-up devices")
    lines = deck_head(candidate, corner, vdd, temperature, what, resistor)
    lines += ["", "* Reference units" + (" and start-up units" if start else "")]
    lines += instance_lines(candidate, start)
    lines += bench_lines(vdd, temperature, f"vdd VDD 0 pwl(0 0 {ramp:g} {vdd})")
    stop = ramp + SETTLE_WINDOW
    lines += [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {ramp / 1000:g} {stop:g} 0 {min(ramp, SETTLE_WINDOW) / 200:g}",
        "wrdata startup.txt i(vrb) i(vtail)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Reading ngspice output

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_values(output, names, label):
    """One value of each name from ngspice's print and measure lines."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        if not found:
            raise RunError(f"{label}: no value for {name}")
        if len(found) > 1:
            raise RunError(f"{label}: {len(found)} values for {name}")
        if not re.fullmatch(NUMBER, found[0]):
            raise RunError(f"{label}: unreadable {name} = {found[0]}")
        value = float(found[0])
        if not math.isfinite(value):
            raise RunError(f"{label}: {name} = {found[0]} is not finite")
        values[name] = value
    return values


OPERATING = ("i_supply", "i_tail", "i_iref", "i_rb", "i_start", "i_inject")


def read_operating_point(output, candidate, label):
    values = read_values(output, OPERATING + tuple(f"v_{node}" for node in candidate.nodes), label)
    if values["i_rb"] < LIVE_FLOOR:
        raise RunError(f"{label}: reference current {values['i_rb'] * 1e6:.4f} uA, the reference is not running")
    if values["i_inject"] > INJECT_LIMIT * values["i_rb"]:
        raise RunError(f"{label}: MS3 still carries {values['i_inject'] * 1e6:.4f} uA, "
                       f"the start-up has not let go of the reference")
    return values


def read_dc(output, candidate, label):
    """Operating point and trip points of one dc run; the width in mV."""
    for name in ("up_extra", "dn_extra"):
        if re.search(rf"^{name}\s*=", output, re.M):
            raise RunError(f"{label}: second crossing {name}")
    values = read_operating_point(output, candidate, label)
    trips = read_values(output, ("up", "dn"), label)
    if trips["up"] <= trips["dn"]:
        raise RunError(f"{label}: upper trip {trips['up']} is not above lower trip {trips['dn']}")
    values.update(trips, width=(trips["up"] - trips["dn"]) * 1e3)
    return values


def read_waveform(text, label):
    """Rows of time, reference current and tail current from a wrdata file."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RunError(f"{label}: empty waveform file")
    if lines[0] != ["time", "i(vrb)", "i(vtail)"]:
        raise RunError(f"{label}: unexpected waveform header '{' '.join(lines[0])}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise RunError(f"{label}: unreadable waveform line {number}: '{' '.join(fields)}'")
        rows.append(tuple(float(field) for field in fields))
    if len(rows) < 10:
        raise RunError(f"{label}: only {len(rows)} waveform points")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise RunError(f"{label}: waveform time does not increase")
    return rows


class NotSettled(RunError):
    pass


def settling_time(times, values, final, ramp, label):
    """Time after the end of the ramp from which a current stays within the band around its dc value."""
    if final < LIVE_FLOOR:
        raise RunError(f"{label}: dc value {final * 1e6:.4f} uA, the reference is not running")
    band = SETTLE_BAND * final
    if abs(values[-1] - final) > band:
        raise NotSettled(f"{label}: {values[-1] * 1e6:.4f} uA at the end against {final * 1e6:.4f} uA dc; "
                         f"not settled within {SETTLE_WINDOW * 1e6:g} us of the ramp")
    outside = [moment for moment, value in zip(times, values) if abs(value - final) > band]
    if not outside:
        raise RunError(f"{label}: the current never left the band, so the ramp did not start from 0")
    return max(0.0, outside[-1] - ramp)


def read_startup(waveform, dc, ramp, label):
    """Settling of the reference and tail currents against the dc sweep's operating point."""
    rows = read_waveform(waveform, label)
    if rows[-1][0] < (ramp + SETTLE_WINDOW) * 0.999:
        raise RunError(f"{label}: the waveform ends at {rows[-1][0]:g} s, before the settling window")
    times = [row[0] for row in rows]
    reference = settling_time(times, [row[1] for row in rows], dc["i_rb"], ramp, f"{label} reference")
    tail = settling_time(times, [row[2] for row in rows], dc["i_tail"], ramp, f"{label} tail")
    return dict(settle_reference=reference, settle_tail=tail, settle=max(reference, tail))


# Summaries and the pick

def extremes(rows, key):
    """The rows with the least and the greatest value of key."""
    if not rows:
        raise RunError(f"no rows to take the extremes of {key} from")
    least = min(rows, key=lambda row: row[key])
    greatest = max(rows, key=lambda row: row[key])
    return least, greatest


def summarize(name, rows, area):
    narrow, wide = extremes(rows, "width")
    low_tail, high_tail = extremes(rows, "i_tail")
    _, high_supply = extremes(rows, "i_supply")
    _, high_draw = extremes(rows, "i_start")
    inside = WIDTH_LOW <= narrow["width"] and wide["width"] <= WIDTH_HIGH
    return dict(
        name=name, points=len(rows), narrow=narrow, wide=wide, inside=inside,
        ratio=wide["width"] / narrow["width"],
        margin=min(narrow["width"] - WIDTH_LOW, WIDTH_HIGH - wide["width"]),
        low_tail=low_tail, high_tail=high_tail, high_supply=high_supply, high_draw=high_draw,
        draw_ok=high_draw["i_start"] <= START_DRAW_LIMIT,
        shift=max(abs(row["shift"]) for row in rows), area=area,
    )


def pick(summaries):
    """The candidate that holds the width window and the start-up draw, with the least area, then the least supply current."""
    fit = [item for item in summaries if item["inside"] and item["draw_ok"]]
    if not fit:
        raise RunError("no candidate holds the width inside "
                       f"{WIDTH_LOW} to {WIDTH_HIGH} mV and the start-up draw at every point")
    return min(fit, key=lambda item: (round(item["area"], 1), item["high_supply"]["i_supply"]))


def device_area(candidate):
    """Sum of the bounding boxes of every unit cell as drylay draws it, um2; no dummies, rings or wiring."""
    import klayout.db as kdb

    from drylay import drawn
    layout = kdb.Layout()
    layout.dbu = 0.001
    cells = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd"}
    total = 0.0
    for device in candidate.devices.values():
        cell = drawn.draw(layout, cells[device.kind], w=device.unit_w, l=device.unit_l)
        box = cell.bbox()
        total += device.units * device.series * box.width() * box.height() * 1e-6
    return total


# Running ngspice

def run_ngspice(folder, deck, label):
    try:
        output, seconds = ngspice.run_timed(folder, "run.sp", deck)
    except ngspice.SimulationError as error:
        raise RunError(f"{label}: {error}") from None
    check_log(output, f"{label} ({folder}/ngspice.log)")
    return output, seconds


def check_log(text, label):
    """Refuse a run whose operating point came from ngspice's pseudo-transient fallback."""
    if "Transient op started" in text:
        raise RunError(f"{label}: the operating point did not converge and came from the pseudo-transient fallback")


def resistor_netlist(candidate, run_dir):
    """The generated res_array when RB is the table's, else one written from the candidate's RB."""
    table = sizing.read(SIZES)["RB"]
    built = NETLISTS / "res_array.spice"
    if candidate.devices["RB"] == table:
        if not built.exists():
            raise RunError(f"{built} is missing; run make netlists first")
        return built
    path = run_dir.resolve() / f"res_array_{candidate.name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist.render("res_array", {"RB": candidate.devices["RB"]},
                                   f"the RB of candidate {candidate.name} in study/bias"))
    return path


def folder_name(corner, vdd, temperature):
    return f"{corner}_{vdd:g}V_{temperature}C"


def dc_point(candidate, resistor, run_dir, step, point):
    """The dc sweep at one point, then the reference alone from the same operating point."""
    corner, vdd, temperature = point
    base = run_dir / candidate.name / folder_name(*point)
    label = f"{candidate.name} {corner} {vdd} V {temperature} C"
    output, seconds = run_ngspice(base / "dc", dc_deck(candidate, corner, vdd, temperature, resistor, step), label)
    values = read_dc(output, candidate, label)
    nodes = {node: values[f"v_{node}"] for node in candidate.nodes}
    output, _ = run_ngspice(base / "free", free_deck(candidate, corner, vdd, temperature, resistor, nodes),
                            f"{label} without start-up")
    free = read_values(output, ("i_rb", "i_tail"), f"{label} without start-up")
    values.update(corner=corner, vdd=vdd, temperature=temperature, seconds=seconds,
                  shift=values["i_rb"] / free["i_rb"] - 1)
    return values


def startup_point(candidate, resistor, run_dir, point, ramp_name, dc, start=True):
    corner, vdd, temperature = point
    ramp = RAMPS[ramp_name]
    folder = run_dir / candidate.name / folder_name(*point) / (f"start_{ramp_name}" if start else f"bare_{ramp_name}")
    label = f"{candidate.name} {corner} {vdd} V {temperature} C {ramp_name} ramp"
    deck = startup_deck(candidate, corner, vdd, temperature, resistor, ramp, start)
    _, seconds = run_ngspice(folder, deck, label)
    waveform = folder / "startup.txt"
    if not waveform.exists():
        raise RunError(f"{label}: ngspice wrote no waveform ({folder}/ngspice.log)")
    values = read_startup(waveform.read_text(), dc, ramp, label)
    values.update(corner=corner, vdd=vdd, temperature=temperature, ramp=ramp_name, seconds=seconds)
    return values


# Reports

def point_name(row):
    return f"{row['corner']}, {row['vdd']:g} V, {row['temperature']} C"


def print_candidates(summaries):
    print()
    print("| candidate | points | least width (mV) | at | greatest width (mV) | at | ratio "
          "| margin to 48.4 / 71.6 mV | inside | tail (uA) | supply, greatest (uA) "
          "| start-up draw, greatest (uA) | shift without start-up | device area (um2) |")
    print("|---" * 14 + "|")
    for item in summaries:
        print(f"| {item['name']} | {item['points']} | {item['narrow']['width']:.1f} | {point_name(item['narrow'])} "
              f"| {item['wide']['width']:.1f} | {point_name(item['wide'])} | {item['ratio']:.3f} "
              f"| {item['margin']:+.1f} | {'yes' if item['inside'] else 'no'} "
              f"| {item['low_tail']['i_tail'] * 1e6:.2f} to {item['high_tail']['i_tail'] * 1e6:.2f} "
              f"| {item['high_supply']['i_supply'] * 1e6:.2f} ({point_name(item['high_supply'])}) "
              f"| {item['high_draw']['i_start'] * 1e6:.3f} | {item['shift'] * 1e6:.1f} ppm | {item['area']:.0f} |")


def print_grid(name, rows):
    print()
    print(f"{name}: width (mV), tail (uA) and supply current (uA) at each point")
    print("| corner | temperature | " + " | ".join(f"width at {vdd:g} V" for vdd in SUPPLIES)
          + " | tail at 3.3 V | supply at 3.63 V |")
    print("|---" * 7 + "|")
    found = {(row["corner"], row["vdd"], row["temperature"]): row for row in rows}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            cells = [found.get((corner, vdd, temperature)) for vdd in SUPPLIES]
            widths = " | ".join(f"{cell['width']:.1f}" if cell else "-" for cell in cells)
            tail = f"{cells[1]['i_tail'] * 1e6:.2f}" if cells[1] else "-"
            supply = f"{cells[2]['i_supply'] * 1e6:.2f}" if cells[2] else "-"
            print(f"| {corner} | {temperature} C | {widths} | {tail} | {supply} |")


def print_startup(name, rows):
    print()
    print(f"{name}: start-up, settling time after VDD reaches its final value (us)")
    print("| ramp | runs | worst settling | at | reference worst | tail worst | runtime per run, longest (s) |")
    print("|---" * 7 + "|")
    for ramp in RAMPS:
        mine = [row for row in rows if row["ramp"] == ramp]
        if not mine:
            continue
        _, worst = extremes(mine, "settle")
        _, slow = extremes(mine, "seconds")
        print(f"| {ramp} | {len(mine)} | {worst['settle'] * 1e6:.2f} | {point_name(worst)} "
              f"| {max(row['settle_reference'] for row in mine) * 1e6:.2f} "
              f"| {max(row['settle_tail'] for row in mine) * 1e6:.2f} | {slow['seconds']:.1f} |")


# Command

def parse_args(argv=None):
    parser = argparse.ArgumentParser(description="Compare bias references of the comparator over every corner.")
    parser.add_argument("--candidates", nargs="+", default=list(CANDIDATES), choices=list(CANDIDATES))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--temperatures", nargs="+", type=int, default=list(TEMPERATURES))
    parser.add_argument("--supplies", nargs="+", type=float, default=list(SUPPLIES))
    parser.add_argument("--step", default="0.0005", help="DC sweep step of INP in volts")
    parser.add_argument("--startup", choices=["picked", "bare", "none"], default="picked",
                        help="ramp VDD for the picked candidate, for it without MS1 to MS3, or not at all")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--run-dir", type=Path, default=RUNS)
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be between 1 and {MAX_JOBS}")
    return args


def main(argv=None):
    args = parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    points = [(corner, vdd, temperature) for corner in args.corners
              for temperature in args.temperatures for vdd in args.supplies]
    began = time.monotonic()
    print(f"bias study: {len(args.candidates)} candidates at {len(points)} points, step {args.step} V, "
          f"{args.jobs} jobs, runs in {args.run_dir}", flush=True)

    # Check that the sizing table holds one of the candidates
    try:
        chosen = table_candidate()
    except (RunError, sizing.SizingError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"the sizing table holds candidate {chosen.name}", flush=True)

    # Sweep every candidate at every point
    candidates = [CANDIDATES[name] for name in args.candidates]
    resistors = {item.name: resistor_netlist(item, args.run_dir / item.name) for item in candidates}
    items = [(item, point) for item in candidates for point in points]

    def show(row):
        print(f"{row['name']:13s} {point_name(row):28s} width {row['width']:6.2f} mV  tail {row['i_tail'] * 1e6:5.2f} uA"
              f"  supply {row['i_supply'] * 1e6:6.2f} uA  start-up {row['i_start'] * 1e9:6.1f} nA  {row['seconds']:4.1f} s",
              flush=True)

    def work(item):
        candidate, point = item
        row = dc_point(candidate, resistors[candidate.name], args.run_dir, args.step, point)
        row["name"] = candidate.name
        return row

    rows, failures = ngspice.run_pool(work, items, args.jobs, RunError, show)

    # Summarize each candidate that ran at every point
    summaries = []
    for candidate in candidates:
        mine = [row for row in rows if row["name"] == candidate.name]
        if len(mine) != len(points):
            print(f"FAIL {candidate.name}: {len(points) - len(mine)} of {len(points)} points failed", file=sys.stderr)
            continue
        summaries.append(summarize(candidate.name, mine, device_area(candidate)))
    print_candidates(summaries)
    for item in summaries:
        print_grid(item["name"], [row for row in rows if row["name"] == item["name"]])
    if failures:
        print(f"{len(failures)} dc run(s) failed", file=sys.stderr)
        return 1

    # Pick and hold the pick against the sizing table
    try:
        best = pick(summaries)
    except RunError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    print(f"\npicked {best['name']}: widths {best['narrow']['width']:.1f} to {best['wide']['width']:.1f} mV, "
          f"device area {best['area']:.0f} um2", flush=True)
    if set(args.candidates) == set(CANDIDATES) and best["name"] != chosen.name:
        print(f"FAIL the sizing table holds {chosen.name}, but the study picks {best['name']}", file=sys.stderr)
        return 1

    # Ramp VDD for the pick at every point, with or without its start-up devices
    status = 0
    if args.startup != "none":
        candidate = CANDIDATES[best["name"]]
        start = args.startup == "picked"
        dc = {(row["corner"], row["vdd"], row["temperature"]): row for row in rows if row["name"] == candidate.name}
        items = [(point, ramp) for point in points for ramp in RAMPS]
        dead = []

        def show_start(row):
            if "dead" in row:
                print(f"no start-up {point_name(row):25s} {row['ramp']:>4s} ramp  stayed dead", flush=True)
            else:
                print(f"start-up {point_name(row):28s} {row['ramp']:>4s} ramp  settled {row['settle'] * 1e6:6.2f} us "
                      f"after the ramp  {row['seconds']:5.1f} s", flush=True)

        def ramp_up(item):
            point, ramp = item
            try:
                return startup_point(candidate, resistors[candidate.name], args.run_dir, point, ramp, dc[point], start)
            except NotSettled as error:
                if start:
                    raise
                dead.append(f"{point_name(dict(zip(('corner', 'vdd', 'temperature'), point)))} {ramp}")
                return dict(corner=point[0], vdd=point[1], temperature=point[2], ramp=ramp, dead=str(error))

        starts, failures = ngspice.run_pool(ramp_up, items, args.jobs, RunError, show_start)
        settled = [row for row in starts if "dead" not in row]
        if settled:
            print_startup(candidate.name, settled)
        if not start:
            print(f"\nwithout MS1 to MS3 the reference stayed dead in {len(dead)} of {len(items)} runs")
        if failures:
            print(f"{len(failures)} start-up run(s) failed", file=sys.stderr)
            status = 1
    print(f"\nbias study took {time.monotonic() - began:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
