#!/usr/bin/env python3
# Hand analysis against the core sweep

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from drylay import analysis, netlist, ngspice, sizing  # noqa: E402

SIZES = ROOT / "design" / "comparator.toml"
INN = 1.65
REPORT = HERE / "README.md"
COMMAND = "python3 study/hand_analysis/hand_analysis.py"
START = "<!-- results: written by study/hand_analysis/hand_analysis.py; edit the script, not this block -->"
END = "<!-- end of results -->"

# corner section, temperature in C and supply in V of each point
POINTS = {
    "tt": ("mos_tt", 27, 3.3),
    "ss": ("mos_ss", 125, 2.97),
    "ff": ("mos_ff", -40, 3.63),
}

# M5/M6 unit count as a multiple of the table's, None for the drains cut
VARIANTS = {"no_feedback": None, "half": 0.5, "nominal": 1, "double": 2}
LABELS = {"no_feedback": "no feedback", "half": "0.5x", "nominal": "1x", "double": "2x"}
FORMS = ("equation (3)", "strong inversion", "weak inversion")


class StudyError(RuntimeError):
    pass


def parse_args(argv=None):
    parser = argparse.ArgumentParser(description="Hold equations (1) and (3) and the inversion-level forms "
                                                 "against the ngspice sweep of the comparator core.")
    parser.add_argument("--points", nargs="+", default=list(POINTS), choices=list(POINTS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--step", type=float, default=1e-4, help="DC sweep step of INP in volts")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "runs" / "hand_analysis")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 2:
        parser.error("--jobs must be 1 or 2")
    if not 0 < args.step <= 1e-3:
        parser.error("--step must be above 0 and at most 1 mV")
    return args


def write_netlists(folder):
    """Generated netlists of every variant, and alpha of each from the unit counts."""
    sizes = sizing.read(SIZES)
    if sizes["M5"].units != sizes["M6"].units or sizes["M3"].units != sizes["M4"].units:
        raise StudyError("M5/M6 or M3/M4 differ in unit count; the core must be symmetric")
    common = folder / "common"
    if netlist.main(["--sizes", str(SIZES), "--out", str(common), "cc_pair", "tail_mirror"]):
        raise StudyError("the netlist writer refused the pair or the mirror")

    files, alphas = {}, {}
    for variant, factor in VARIANTS.items():
        out = folder / variant
        if factor is None:
            cell, settings, units = "load_array_no_feedback", [], None
        else:
            units = sizes["M5"].units * factor
            if units != int(units):
                raise StudyError(f"{factor}x of {sizes['M5'].units} M5/M6 units is not a whole count")
            units = int(units)
            cell, settings = "load_array", ["--set", f"M5.units={units}", "--set", f"M6.units={units}"]
        if netlist.main(["--sizes", str(SIZES), "--out", str(out), *settings, cell]):
            raise StudyError(f"the netlist writer refused the {LABELS[variant]} load array")
        files[variant] = (common / "cc_pair.spice", out / f"{cell}.spice", common / "tail_mirror.spice")
        alphas[variant] = None if units is None else units / sizes["M3"].units
    return files, alphas


def simulate(run_dir, point, variant, files, step):
    section, celsius, vdd = POINTS[point]
    bench = analysis.Bench(section, celsius, vdd, inn=INN, step=step)
    folder = run_dir / point / variant
    label = f"{point} {LABELS[variant]} ({folder}/ngspice.log)"
    balance = variant == "no_feedback"
    started = time.monotonic()
    try:
        output = ngspice.run(folder, "core.sp", analysis.core_deck(bench, files, balance=balance))
    except ngspice.SimulationError as error:
        raise StudyError(f"{point} {LABELS[variant]}: {error}") from None
    sweep = analysis.read_sweep(output, label)
    found = analysis.read_balance(output, celsius, label) if balance else None
    return sweep, found, time.monotonic() - started


def predict(inn, balance, sweep, alpha, celsius):
    """Window of each form for one variant; equation (1) alone for the core without feedback (alpha None)."""
    if alpha is None:
        return {"equation (1)": analysis.Window(*[analysis.switching_point(inn, balance.k12, balance.k34)] * 2)}
    return {
        "equation (3)": analysis.window(inn, analysis.equation_3(alpha, balance.k12, balance.k34, sweep.dvo)),
        "strong inversion": analysis.window(inn, analysis.strong_half_width(alpha, balance.tail, balance.beta1)),
        "weak inversion": analysis.window(inn, analysis.weak_half_width(alpha, balance.n, celsius)),
    }


def commit():
    """Commit of the code that made the figures, marked when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        raise StudyError("git cannot name the commit of this tree") from None
    report = str(REPORT.relative_to(ROOT))
    changed = [line for line in status if not line.endswith(report)]
    return f"{head} with uncommitted changes" if changed else head


def _percent(error):
    return "-" if math.isnan(error.width_percent) else f"{error.width_percent:+.1f}"


def tables(points, results, alphas, inn):
    """Markdown tables of the parameters, the trip points and the largest error of each form."""
    lines = ["| point | I_T (uA) | k1,2 (uA/V2) | k3,4 (uA/V2) | sqrt(k3,4 / k1,2) | n | V_T (mV) "
             "| I_D / (g_m V_T) of M1 | dv_o at 0.5x, 1x, 2x (mV) |",
             "|---" * 9 + "|"]
    for point in points:
        balance = results[point]["no_feedback"]["balance"]
        celsius = POINTS[point][1]
        dvo = ", ".join(f"{results[point][variant]['sweep'].dvo * 1e3:.1f}" for variant in ("half", "nominal", "double"))
        lines.append(f"| {point} | {balance.tail * 1e6:.3f} | {balance.k12 * 1e6:.1f} | {balance.k34 * 1e6:.1f} "
                     f"| {math.sqrt(balance.k34 / balance.k12):.3f} | {balance.n:.3f} "
                     f"| {analysis.thermal_voltage(celsius) * 1e3:.2f} | {balance.n_at_bias:.2f} | {dvo} |")

    lines += ["", "| point | M5/M6 | alpha | source | upper (V) | lower (V) | width (mV) | centre - INN (mV) "
              "| width error (mV) | width error (%) | largest trip error (mV) | off by more than 20 % |",
              "|---" * 12 + "|"]
    for point in points:
        for variant in VARIANTS:
            row = results[point][variant]
            swept = row["sweep"].window
            alpha = "-" if alphas[variant] is None else f"{alphas[variant]:.1f}"
            lines.append(f"| {point} | {LABELS[variant]} | {alpha} | sweep | {swept.upper:.5f} "
                         f"| {swept.lower:.5f} | {swept.width * 1e3:.2f} | {(swept.centre - inn) * 1e3:+.2f} "
                         "| | | | |")
            for form, predicted in row["predicted"].items():
                error = row["errors"][form]
                lines.append(f"| {point} | {LABELS[variant]} | {alpha} | {form} "
                             f"| {predicted.upper:.5f} | {predicted.lower:.5f} | {predicted.width * 1e3:.2f} "
                             f"| {(predicted.centre - inn) * 1e3:+.2f} | {error.width_mv:+.2f} | {_percent(error)} "
                             f"| {error.trip_mv:.2f} | {'yes' if error.off else 'no'} |")

    lines += ["", "| form | largest width error where the sweep has a window (%) "
              "| largest width error where it has none (mV) | rows off by more than 20 % |",
              "|---" * 4 + "|"]
    windowed = {}
    for form in ("equation (1)",) + FORMS:
        percents, flat, off = [], [], []
        for point in points:
            for variant in VARIANTS:
                error = results[point][variant]["errors"].get(form)
                if error is None:
                    continue
                (percents if error.swept_window else flat).append(error.width_percent if error.swept_window
                                                                  else error.width_mv)
                if error.off:
                    off.append(f"{point} {LABELS[variant]}")
        if form in FORMS:
            windowed[form] = percents
        largest_percent = f"{analysis.largest(percents):+.1f}" if percents else "-"
        largest_flat = f"{analysis.largest(flat):+.2f}" if flat else "-"
        lines.append(f"| {form} | {largest_percent} | {largest_flat} | {', '.join(off) or 'none'} |")
    return lines, analysis.best_form(windowed)


def write_report(block):
    """Replace the results block of the report, and nothing else."""
    text = REPORT.read_text() if REPORT.is_file() else ""
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise StudyError(f"{REPORT} has no single results block between its two markers")
    head, rest = text.split(START)
    _, tail = rest.split(END)
    REPORT.write_text(head + START + "\n\n" + "\n".join(block) + "\n\n" + END + tail)
    print(f"hand analysis: wrote the results block of {REPORT}")


def main(argv=None):
    args = parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    started = time.monotonic()
    inn = INN
    print(f"hand analysis: points {' '.join(args.points)}, runs in {args.run_dir}, {args.jobs} at a time", flush=True)

    try:
        files, alphas = write_netlists(args.run_dir / "netlists")
    except (StudyError, sizing.SizingError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1

    # Run every sweep, two at a time
    def work(job):
        point, variant = job
        sweep, balance, seconds = simulate(args.run_dir, point, variant, files[variant], args.step)
        window = sweep.window
        print(f"{point} {LABELS[variant]:11s} upper {window.upper:.5f} V  lower {window.lower:.5f} V  "
              f"width {window.width * 1e3:6.2f} mV  ({seconds:.1f} s)", flush=True)
        return sweep, balance

    jobs = [(point, variant) for point in args.points for variant in VARIANTS]
    results = {point: {} for point in args.points}
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {job: pool.submit(work, job) for job in jobs}
        for (point, variant), future in futures.items():
            try:
                sweep, balance = future.result()
                results[point][variant] = dict(sweep=sweep, balance=balance)
            except (StudyError, analysis.AnalysisError) as error:
                failures.append(str(error))
                print(f"FAIL {error}", file=sys.stderr, flush=True)
    if failures:
        print(f"hand analysis: {len(failures)} run(s) failed, no table", file=sys.stderr)
        return 1

    # Hold the core without feedback at INN
    for point in args.points:
        try:
            analysis.check_no_feedback(results[point]["no_feedback"]["sweep"].window, inn)
        except analysis.AnalysisError as error:
            failures.append(f"{point}: {error}")
            print(f"FAIL {point}: {error}", file=sys.stderr, flush=True)
    if failures:
        return 1

    # Predict each window and compare it with the sweep
    for point in args.points:
        balance = results[point]["no_feedback"]["balance"]
        for variant in VARIANTS:
            row = results[point][variant]
            row["predicted"] = predict(inn, balance, row["sweep"], alphas[variant], POINTS[point][1])
            row["errors"] = {form: analysis.compare(window, row["sweep"].window)
                             for form, window in row["predicted"].items()}
    lines, best = tables(args.points, results, alphas, inn)
    seconds = time.monotonic() - started
    print()
    print("\n".join(lines))
    print(f"\nhand analysis: {best} tracks the sweep best; {len(jobs)} runs in {seconds:.0f} s")

    # Write the report only from every point
    if args.points != list(POINTS):
        print("hand analysis: only some points ran, so the report is left as it is")
        return 0
    try:
        block = [f"The figures below were made by `{COMMAND}` at commit {commit()}. "
                 f"It ran {len(jobs)} sweeps in {seconds:.0f} s, two at a time.", ""]
        block += lines
        block += ["", f"The form that tracks the sweep best, by its largest width error where the sweep has "
                      f"a window, is the {best} form."]
        write_report(block)
    except StudyError as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
