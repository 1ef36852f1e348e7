# ngspice run folders

import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from drylay import tech


class SimulationError(RuntimeError):
    pass


def kit_environment():
    """The environment of a run: this kit, whatever the machine's default PDK is."""
    environment = dict(os.environ, PDK=tech.KIT)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run(folder, deck, text, log="ngspice.log", timeout=None):
    """Write a deck into its own folder beside the kit's .spiceinit, run it in batch and return its output."""
    return run_timed(folder, deck, text, log, timeout)[0]


def run_timed(folder, deck, text, log="ngspice.log", timeout=None):
    """Run a deck as run() does; return its output and the seconds that ngspice took."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = kit_environment()
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")

    # Copy the kit's start-up file, which loads the OSDI models, and hold ngspice to one thread
    spiceinit = Path(environment["PDK_ROOT"]) / tech.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no {spiceinit}; set PDK_ROOT to the folder that holds {tech.KIT}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")
    (folder / deck).write_text(text)

    # Run in batch and keep the log
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                                env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder / deck}: ngspice ran past {timeout} s") from None
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{folder / deck}: ngspice exited with {result.returncode} (see {folder / log})")
    return output, seconds


def bench_body(bench):
    """A bench less its title and .end, with its own includes read in from beside it."""
    bench = Path(bench)
    if not bench.is_file():
        raise SimulationError(f"no bench {bench}")
    lines = []
    for line in bench.read_text().split("\n")[1:]:
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            path = bench.parent / found[1]
            if not path.is_file():
                raise SimulationError(f"{bench}: no included file {path}")
            lines.append(path.read_text())
        elif line.strip().lower() != ".end":
            lines.append(line)
    return "\n".join(lines)


def header(title, mos, res, temp, cells, seed=None):
    """Title, corner sections, temperature and cell netlists; the _mismatch sections and the seed when a seed is given."""
    suffix = "" if seed is None else "_mismatch"
    lines = [f"* {title}", f".lib cornerMOShv.lib mos_{mos}{suffix}", f".lib cornerRES.lib res_{res}{suffix}"]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {temp}")
    lines += [f".include {path}" for path in cells]
    return "\n".join(lines) + "\n"


def compose(bench, title, mos, res, temp, cells, params, seed=None, control=""):
    """A runnable deck: the header, the bench, any further control text, and the bench's parameters last."""
    if not params:
        raise SimulationError(f"{bench}: no parameters for the deck")
    values = " ".join(f"{name}={value}" for name, value in params.items())
    return header(title, mos, res, temp, cells, seed) + bench_body(bench) + control + f"\n.param {values}\n.end\n"


def errors(output):
    """The lines of a run's output that report an error or a fatal fault."""
    return [line.strip() for line in output.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]


def printed_values(output, name, count, label, error=SimulationError):
    """The count values that a run printed as 'name = value'; a run with an error line has none."""
    found = errors(output)
    if found:
        raise error(f"{label}: ngspice said '{found[0]}'")
    printed = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
    if len(printed) != count:
        raise error(f"{label}: {name} printed {len(printed)} times, not {count}")
    numbers = []
    for text in printed:
        try:
            value = float(text)
        except ValueError:
            raise error(f"{label}: unreadable {name} '{text}'") from None
        if not math.isfinite(value):
            raise error(f"{label}: {name} = {text} is not finite")
        numbers.append(value)
    return numbers


def number(found, key, label, error=SimulationError):
    """One figure of a run's 'name = value' lines as a float; a missing or garbled one raises error."""
    try:
        return float(found[key])
    except (KeyError, ValueError):
        raise error(f"{label}: no value for {key}") from None


def read_columns(path, names, error=SimulationError, what="waveform"):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    A missing file or column, a short row, a value that is not a finite number, or fewer
    than two points raises error.
    """
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error_found:
        raise error(f"{path}: cannot read the {what} ({error_found.strerror})") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise error(f"{path}: empty {what}")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise error(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(header):
            raise error(f"{path}:{number}: {len(row)} values for {len(header)} columns")
        for name, text in zip(header, row):
            try:
                value = float(text)
            except ValueError:
                raise error(f"{path}:{number}: unreadable value '{text}'") from None
            if not math.isfinite(value):
                raise error(f"{path}:{number}: value {text} is not finite")
            columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise error(f"{path}: fewer than two points")
    return columns


def run_pool(work, items, jobs, error=SimulationError, show=None):
    """Run work on every item, jobs at a time; show each row and print each error in order, and return both lists."""
    rows, failures = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(work, item) for item in items]
        for future in futures:
            try:
                row = future.result()
            except error as failure:
                failures.append(failure)
                print(f"FAIL {failure}", file=sys.stderr, flush=True)
                continue
            rows.append(row)
            if show is not None:
                show(row)
    return rows, failures
