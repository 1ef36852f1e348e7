# Start-up settling of the reference

import argparse
import math
import os
import pathlib
import re
import sys

BAND = 0.01
DEADLINE = 5e-6

# A running reference holds 0.17 to 0.52 V across RB over the corners; a dead one holds microvolts
LIVE_FLOOR = 0.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
COLUMNS = ("time", "v(vdd)", "v(inp)", "rb_v")


class BenchError(Exception):
    pass


def read_dc(log):
    """The voltage across RB at the operating point, from the deck's one rb_dc_v line."""
    if "Transient op started" in log:
        raise BenchError("an operating point came from ngspice's pseudo-transient fallback, which can "
                         "return a state that is no solution")
    found = re.findall(r"(?m)^rb_dc_v\s*=\s*(\S+)\s*$", log)
    if len(found) != 1:
        raise BenchError(f"the log holds {len(found)} rb_dc_v lines, not one")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise BenchError(f"unreadable rb_dc_v = {found[0]}")
    value = float(found[0])
    if value < LIVE_FLOOR:
        raise BenchError(f"the reference is dead at the operating point: {value:.4g} V across RB, "
                         f"below {LIVE_FLOOR} V")
    return value


def read_waveform(path):
    """Columns of a wrdata file by name, each a list of floats."""
    if not path.is_file():
        raise BenchError(f"no waveform {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != list(COLUMNS):
        raise BenchError(f"{path.name}: the header is not {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS) or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise BenchError(f"{path.name}: unreadable line {number}")
        row = [float(field) for field in fields]
        if not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path.name}: line {number} is not finite")
        rows.append(row)
    if len(rows) < 3:
        raise BenchError(f"{path.name}: only {len(rows)} samples")
    times = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path.name}: time does not rise")
    return {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}


def crossing(times, values, index, level):
    """Time at which values pass level between samples index and index + 1."""
    low, high = values[index], values[index + 1]
    return times[index] + (times[index + 1] - times[index]) * (level - low) / (high - low)


def events(wave):
    """End of the supply ramp, then each moment at which INP leaves its level to step."""
    times, supply, inp = wave["time"], wave["v(vdd)"], wave["v(inp)"]
    final = supply[-1]
    ramp_end = next(time for time, value in zip(times, supply) if value >= final - 1e-6 * abs(final))
    if ramp_end <= times[0]:
        raise BenchError("the supply does not ramp")
    start = times.index(ramp_end)

    # Start each step where INP has moved a thousandth of its swing, so that the kick of a step
    # falls in the step's own window and not in the one before
    low, high = min(inp[start:]), max(inp[start:])
    rise_level, fall_level = low + 1e-3 * (high - low), high - 1e-3 * (high - low)
    rises, falls = [], []
    for index in range(start, len(times) - 1):
        if inp[index] < rise_level <= inp[index + 1]:
            rises.append(crossing(times, inp, index, rise_level))
        elif inp[index] > fall_level >= inp[index + 1]:
            falls.append(crossing(times, inp, index, fall_level))
    if not rises or not falls:
        raise BenchError(f"INP steps up {len(rises)} and down {len(falls)} times; it must step both ways")
    return [ramp_end] + sorted(rises + falls)


def judge_event(times, deviation, start, stop):
    """Settling time from start within band, and the largest deviation from start + DEADLINE to stop."""
    inside = [index for index, time in enumerate(times) if start <= time < stop]
    if times[-1] < start + DEADLINE or (stop - start) <= DEADLINE or not inside:
        raise BenchError(f"the event at {start * 1e6:.3f} us is followed by less than {DEADLINE * 1e6:g} us")
    outside = [index for index in inside if deviation[index] > BAND]
    if not outside:
        settle = 0.0
    elif outside[-1] == inside[-1]:
        settle = times[inside[-1]] - start
    else:
        last = outside[-1]
        settle = crossing(times, deviation, last, BAND) - start

    # Include the deviation at the deadline itself, between samples
    after = [deviation[index] for index in inside if times[index] >= start + DEADLINE]
    for index in range(inside[0], inside[-1]):
        if times[index] < start + DEADLINE <= times[index + 1]:
            fraction = (start + DEADLINE - times[index]) / (times[index + 1] - times[index])
            after.append(deviation[index] + fraction * (deviation[index + 1] - deviation[index]))
    return settle, max(after)


def judge(wave, dc):
    """Settling time and deviation after the deadline, for each event."""
    times = wave["time"]
    deviation = [abs(value - dc) / dc for value in wave["rb_v"]]
    moments = events(wave)
    results = []
    for number, start in enumerate(moments):
        stop = moments[number + 1] if number + 1 < len(moments) else math.inf
        settle, after = judge_event(times, deviation, start, stop)
        results.append((start, settle, after))
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description="settling of the reference after each start-up event")
    parser.add_argument("waveforms", nargs="+", help="wrdata files of the deck, one for each ramp")
    parser.add_argument("--folder", help="run folder; $SIGNOFF_DIR by default")
    options = parser.parse_args(arguments)
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --folder")
        folder = pathlib.Path(folder)
        log = folder / "run.log"
        if not log.is_file():
            raise BenchError(f"no deck log {log}")
        dc = read_dc(log.read_text(errors="replace"))
        worst_settle, worst_after = 0.0, 0.0
        for name in options.waveforms:
            for start, settle, after in judge(read_waveform(folder / name), dc):
                print(f"startup: {name}, event at {start * 1e6:9.3f} us: settled in {settle * 1e6:.3f} us, "
                      f"{after * 100:.4f} % after {DEADLINE * 1e6:g} us")
                worst_settle, worst_after = max(worst_settle, settle), max(worst_after, after)
    except BenchError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {worst_settle * 1e6:.4f}")
    print(f"deviation_pct = {worst_after * 100:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
