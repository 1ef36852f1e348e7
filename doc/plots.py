# Datasheet plots

import argparse
import sys
import time
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from drylay import ngspice  # noqa: E402
from drylay.corners import INN  # noqa: E402

CORNER = ("tt", "typ")
TEMP = 27
VDD = 3.3
LOAD = "0.1p"
SPAN = 0.1
STEP = 1e-4
OVERDRIVE = 0.1
EDGE = 1e-9
RISE = 100e-9
HOLD = 2e-6
WINDOW = (-25e-9, 175e-9)
EXTRACTED = ROOT / "build" / "extracted" / "comparator.spice"

LOOP = """Vdd vdd 0 {{vdd}}
Vinn inn 0 {{vcm}}
Vinp inp 0 {{vcm}}
Xdut inp inn out vdd 0 comparator
.option itl1=5000 itl2=2000

.control
set wr_singlescale
set wr_vecnames
dc vinp {low} {high} {step}
wrdata up.txt v(inp) v(out)
dc vinp {high} {low} -{step}
wrdata down.txt v(inp) v(out)
.endc
"""

STEPS = """Vdd vdd 0 {{vdd}}
Vinn inn 0 {{vcm}}
Vinp inp 0 PWL(0 {below} {rise} {below} {risen} {above} {fall} {above} {fallen} {below})
Xdut inp inn out vdd 0 comparator
Cload out 0 {load}
.option itl1=1000 itl2=2000

.control
set wr_singlescale
set wr_vecnames
tran 0.5n {stop} 0 1n
wrdata step.txt v(inp) v(out)
.endc
"""


class PlotError(RuntimeError):
    pass


def read_columns(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    return ngspice.read_columns(path, names, PlotError)


def crossings(x, y, level):
    """Every x where y crosses level, interpolated, with the direction of each crossing."""
    found = []
    for index in range(1, len(y)):
        before, after = y[index - 1] - level, y[index] - level
        if (before > 0) != (after > 0):
            share = before / (before - after)
            found.append((x[index - 1] + share * (x[index] - x[index - 1]), after > 0))
    return found


def one_crossing(x, y, level, label):
    """The one x where y crosses level; none or more than one is an error."""
    found = crossings(x, y, level)
    if not found:
        raise PlotError(f"{label}: OUT never crosses {level:g} V")
    if len(found) > 1:
        places = ", ".join(f"{place:.6g}" for place, _ in found)
        raise PlotError(f"{label}: OUT crosses {level:g} V {len(found)} times, at {places}")
    return found[0]


def trip(columns, rising, label):
    """INP where OUT crosses half supply on one sweep, in the direction that the sweep must give."""
    place, upward = one_crossing(columns["v(inp)"], columns["v(out)"], VDD / 2, label)
    if upward != rising:
        raise PlotError(f"{label}: OUT crosses half supply {'down' if rising else 'up'}wards")
    return place


def delays(columns, upper, lower, fall):
    """Delay of each edge of OUT from INP at its trip, and OUT at the end of each half."""
    times, inp, out = columns["time"], columns["v(inp)"], columns["v(out)"]
    level = VDD / 2
    halves = {"rising": [], "falling": []}
    for place, upward in crossings(times, out, level):
        halves["falling" if place > fall else "rising"].append((place, upward))
    for edge, found in halves.items():
        if len(found) != 1:
            raise PlotError(f"step: OUT crosses half supply {len(found)} times after the {edge} edge of INP")
        if found[0][1] != (edge == "rising"):
            raise PlotError(f"step: OUT crosses half supply the wrong way after the {edge} edge of INP")
    start = [index for index, moment in enumerate(times) if moment <= fall]
    high, low = out[start[-1]], out[-1]
    if high < level or low > level:
        raise PlotError(f"step: OUT settles at {high:.3f} V and {low:.3f} V, not high then low")
    inp_rise = [place for place, upward in crossings(times, inp, upper) if upward]
    inp_fall = [place for place, upward in crossings(times, inp, lower) if not upward]
    if len(inp_rise) != 1 or len(inp_fall) != 1:
        raise PlotError("step: INP does not cross each trip exactly once")
    return halves["rising"][0][0] - inp_rise[0], halves["falling"][0][0] - inp_fall[0], high, low


def simulate(folder, deck, title, body):
    """Compose a deck on the extracted netlist as sign-off does, run it and refuse any error."""
    text = (ngspice.header(title, *CORNER, TEMP, [EXTRACTED]) + body + f"\n.param vdd={VDD} vcm={INN}\n.end\n")
    print(f"plots: ngspice -b {folder / deck} ({title})", flush=True)
    output, seconds = ngspice.run_timed(folder, deck, text, timeout=600)
    errors = ngspice.errors(output)
    if errors:
        raise PlotError(f"{folder / deck}: ngspice said '{errors[0]}'")
    print(f"plots: {deck} ran in {seconds:.1f} s", flush=True)


def save(figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None, "Description": "Written by doc/plots.py"})
    plt.close(figure)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"no figure {path}")
    print(f"plots: wrote {path} ({path.stat().st_size} bytes)", flush=True)


def plot_loop(up, down, upper, lower, path):
    figure, axes = plt.subplots(figsize=(5.6, 3.2))
    axes.plot([(inp - INN) * 1e3 for inp in up["v(inp)"]], up["v(out)"], color="tab:blue", label="INP rising")
    axes.plot([(inp - INN) * 1e3 for inp in down["v(inp)"]], down["v(out)"], color="tab:red", linestyle="--",
              label="INP falling")
    for place in (lower, upper):
        axes.axvline((place - INN) * 1e3, color="grey", linewidth=0.6)
    axes.set_xlim(-SPAN * 1e3, SPAN * 1e3)
    axes.set_xlabel(f"INP - INN (mV), INN = {INN} V")
    axes.set_ylabel("OUT (V)")
    axes.set_title(f"Trips at {(lower - INN) * 1e3:+.2f} and {(upper - INN) * 1e3:+.2f} mV, "
                   f"width {(upper - lower) * 1e3:.1f} mV", fontsize=10)
    axes.legend(loc="center right", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    save(figure, path)


def plot_steps(columns, rise_delay, fall_delay, fall, path):
    figure, axes = plt.subplots(2, 2, figsize=(6.4, 3.8), sharey="row", height_ratios=(1, 2))
    times = columns["time"]
    for column, (edge, start, delay) in enumerate((("INP rising", RISE, rise_delay),
                                                   ("INP falling", fall, fall_delay))):
        window = [index for index, moment in enumerate(times)
                  if start + WINDOW[0] <= moment <= start + WINDOW[1]]
        moments = [(times[index] - start) * 1e9 for index in window]
        axes[0][column].plot(moments, [columns["v(inp)"][index] for index in window], color="tab:blue")
        axes[1][column].plot(moments, [columns["v(out)"][index] for index in window], color="tab:red")
        axes[1][column].axhline(VDD / 2, color="grey", linewidth=0.6)
        axes[0][column].set_title(f"{edge}, delay {delay * 1e9:.1f} ns", fontsize=10)
        axes[1][column].set_xlabel("time from the INP edge (ns)")
        for row in axes:
            row[column].set_xlim(WINDOW[0] * 1e9, WINDOW[1] * 1e9)
            row[column].grid(alpha=0.3)
    axes[0][0].set_ylabel("INP (V)")
    axes[1][0].set_ylabel("OUT (V)")
    figure.tight_layout()
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 doc/plots.py",
                                     description="Hysteresis loop and step response of the extracted comparator.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "runs" / "plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)
    start = time.monotonic()
    print(f"plots: tt, {TEMP} C, {VDD} V, INN = {INN} V, on {EXTRACTED}", flush=True)
    try:
        if not EXTRACTED.is_file():
            raise PlotError(f"no {EXTRACTED}; run make and signoff extract signoff/comparator.toml comparator")

        # Sweep INP up and back down
        folder = args.runs / "loop"
        for name in ("up.txt", "down.txt"):
            (folder / name).unlink(missing_ok=True)
        low, high = INN - SPAN, INN + SPAN
        simulate(folder, "loop.sp", f"hysteresis loop, INP from {low:.3f} to {high:.3f} V and back in {STEP * 1e3:g} mV steps",
                 LOOP.format(low=f"{low:.6f}", high=f"{high:.6f}", step=f"{STEP:g}"))
        up = read_columns(folder / "up.txt", ("v(inp)", "v(out)"))
        down = read_columns(folder / "down.txt", ("v(inp)", "v(out)"))
        upper = trip(up, True, "sweep up")
        lower = trip(down, False, "sweep down")
        print(f"plots: trips at {(upper - INN) * 1e3:+.2f} and {(lower - INN) * 1e3:+.2f} mV from INN, "
              f"width {(upper - lower) * 1e3:.2f} mV", flush=True)
        plot_loop(up, down, upper, lower, args.out / "hysteresis.png")

        # Step INP 100 mV past each trip into the load
        folder = args.runs / "step"
        (folder / "step.txt").unlink(missing_ok=True)
        below, above = lower - OVERDRIVE, upper + OVERDRIVE
        fall = RISE + EDGE + HOLD
        simulate(folder, "step.sp", f"step response, INP from {below:.4f} to {above:.4f} V and back, {LOAD}F on OUT",
                 STEPS.format(below=f"{below:.6f}", above=f"{above:.6f}", rise=f"{RISE:g}",
                              risen=f"{RISE + EDGE:g}", fall=f"{fall:g}", fallen=f"{fall + EDGE:g}", load=LOAD,
                              stop=f"{fall + EDGE + HOLD:g}"))
        columns = read_columns(folder / "step.txt", ("time", "v(inp)", "v(out)"))
        rise_delay, fall_delay, high_level, low_level = delays(columns, upper, lower, fall)
        print(f"plots: delays {rise_delay * 1e9:.2f} ns rising and {fall_delay * 1e9:.2f} ns falling, "
              f"OUT settles at {high_level:.4f} and {low_level:.2e} V", flush=True)
        plot_steps(columns, rise_delay, fall_delay, fall, args.out / "step_response.png")
    except (PlotError, ngspice.SimulationError) as error:
        print(f"plots: FAIL {error}", file=sys.stderr)
        return 1
    print(f"plots: done in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
