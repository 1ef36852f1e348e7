# Decks, runs and statistics of the corner studies

import math
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from drylay import ngspice  # noqa: E402
from drylay.corners import COMPARATOR_CELLS, CORNERS, INN, NETLISTS, SUPPLIES, TEMPERATURES  # noqa: E402, F401

DC_BENCH = ROOT / "benches" / "dc.sp"

# Limits of the specification's rows
WIDTH_MIN = 40.0
WIDTH_MAX = 80.0
CENTRE_MAX = 20.0
DELAY_MAX = 100.0
MOST_JOBS = 2


class RunError(RuntimeError):
    pass


def label(temp, vdd):
    return f"{temp:g} C {vdd:g} V"


def cell_files():
    """The built netlists of the comparator, in the order ngspice reads them."""
    missing = [cell for cell in COMPARATOR_CELLS if not (NETLISTS / f"{cell}.spice").is_file()]
    if missing:
        raise RunError(f"no built netlist for {', '.join(missing)}; run make netlists first")
    return [NETLISTS / f"{cell}.spice" for cell in COMPARATOR_CELLS]


def deck(bench, title, mos, res, temp, vdd, seed=None, cells=None):
    """A bench at one point, nominal or one mismatch sample, with vdd and vcm last."""
    try:
        return ngspice.compose(bench, title, mos, res, temp, cells or cell_files(), {"vdd": vdd, "vcm": INN}, seed)
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None


def simulate(folder, text):
    """Run one deck with one thread in its own folder; return its output and the seconds taken."""
    try:
        return ngspice.run_timed(folder, "run.sp", text, log="run.log", timeout=1800)
    except ngspice.SimulationError as error:
        raise RunError(str(error)) from None


def read_values(output, name, count, where):
    """Every value that a run printed as 'name = number', which must be exactly count of them."""
    return ngspice.printed_values(output, name, count, where, RunError)


def read_figures(output, names, where):
    """The named figures of one run, each printed exactly once."""
    return {name: read_values(output, name, 1, where)[0] for name in names}


def dc_run(folder, corner, temp, vdd, mos=None, res=None, seed=None, cells=None):
    """Width and centre from the dc bench at one point, nominal or one mismatch sample."""
    mos = mos or CORNERS[corner][0]
    res = res or CORNERS[corner][1]
    title = f"dc.sp at {corner}, {label(temp, vdd)}" + ("" if seed is None else f", seed {seed}")
    output, seconds = simulate(folder, deck(DC_BENCH, title, mos, res, temp, vdd, seed, cells))
    figures = read_figures(output, ("width_mv", "centre_mv"), folder)
    return figures["width_mv"], figures["centre_mv"], seconds


def run_all(work, jobs, count):
    """Run the jobs with at most MOST_JOBS at once; return each result or its RunError, in order."""
    if not 1 <= count <= MOST_JOBS:
        raise ValueError(f"at most {MOST_JOBS} runs at once")

    def attempt(job):
        try:
            return work(job)
        except RunError as error:
            return error

    return ngspice.run_pool(attempt, jobs, count, RunError)[0]


def mean_sigma(values):
    """Mean and sample standard deviation (n - 1)."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise ValueError(f"a sigma needs at least 2 values, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("a value is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def summarize(widths, centres):
    """Width mean +- 3 sigma and abs(mean) + 3 sigma of the centre, in mV."""
    if len(widths) != len(centres):
        raise ValueError(f"{len(widths)} widths against {len(centres)} centres")
    width_mean, width_sigma = mean_sigma(widths)
    centre_mean, centre_sigma = mean_sigma(centres)
    return dict(
        samples=len(widths),
        width_mean=width_mean, width_sigma=width_sigma,
        width_low=width_mean - 3 * width_sigma, width_high=width_mean + 3 * width_sigma,
        width_min=min(widths), width_max=max(widths),
        centre_mean=centre_mean, centre_sigma=centre_sigma,
        centre_bound=abs(centre_mean) + 3 * centre_sigma,
    )


def misses(summary):
    """The rows that a summary misses, in words; empty when it meets them all."""
    found = []
    if summary["width_low"] < WIDTH_MIN:
        found.append(f"width mean - 3 sigma {summary['width_low']:.1f} mV is below {WIDTH_MIN:g}")
    if summary["width_high"] > WIDTH_MAX:
        found.append(f"width mean + 3 sigma {summary['width_high']:.1f} mV is above {WIDTH_MAX:g}")
    if summary["centre_bound"] > CENTRE_MAX:
        found.append(f"centre abs(mean) + 3 sigma {summary['centre_bound']:.1f} mV is above {CENTRE_MAX:g}")
    return found


def worst(rows):
    """Least width bound, greatest width bound and greatest centre bound, each with its row."""
    if not rows:
        raise ValueError("no rows to pick a worst from")
    return dict(
        width_low=min(rows, key=lambda row: row["width_low"]),
        width_high=max(rows, key=lambda row: row["width_high"]),
        centre_bound=max(rows, key=lambda row: row["centre_bound"]),
    )


def sampling_tolerance(first_count, second_count):
    """Twice the relative standard error of the difference of two sample sigmas."""
    if min(first_count, second_count) < 2:
        raise ValueError("a sigma needs at least 2 samples")
    return 2 * math.sqrt(1 / (2 * (first_count - 1)) + 1 / (2 * (second_count - 1)))


def sigmas_agree(first, first_count, second, second_count):
    """Whether two sample sigmas agree within twice their sampling error; also the difference and the allowance."""
    if not (first > 0 and second > 0):
        raise ValueError(f"sigmas {first} and {second} must be above zero")
    allowed = sampling_tolerance(first_count, second_count) * (first + second) / 2
    difference = abs(first - second)
    return difference <= allowed, difference, allowed
