# Figures under the planted faults

import argparse
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# a failing row as sign-off words it in a fault's own report
ROW = re.compile(r"(?P<worst>-?\d[\d.e+-]*) (?P<unit>\S+) \((?P<limit>[^)]*)\) at (?P<where>[^;]+)"
                 r"(; (?P<count>\d+) values from (?P<least>-?\d[\d.e+-]*) to (?P<greatest>-?\d[\d.e+-]*), "
                 r"(?P<outside>\d+) outside)?$")


class ReportError(ValueError):
    pass


@dataclass
class RowFigures:
    """A row under a fault: its worst figure and where, its least and greatest, and how many runs missed the limit."""
    row: str
    worst: float
    unit: str
    limit: str
    where: str
    count: int
    least: float
    greatest: float
    outside: int


@dataclass
class Fault:
    name: str
    caught: bool
    text: str
    rows: list


def _load(path):
    try:
        return json.loads(Path(path).read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot read the report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not a sign-off report ({error.msg} at line {error.lineno})") from None


def parse_row(row, text):
    """The figures of one failing row from sign-off's words for it."""
    found = ROW.match(text.strip())
    if not found:
        raise ReportError(f"row {row}: no figures in '{text}'")
    values = found.groupdict()
    worst = float(values["worst"])

    # a row of one figure, such as an area, names no range
    if values["count"] is None:
        return RowFigures(row, worst, values["unit"], values["limit"], values["where"].strip(), 1, worst, worst, 1)
    least, greatest = float(values["least"]), float(values["greatest"])
    if least > greatest:
        raise ReportError(f"row {row}: least {least} above greatest {greatest} in '{text}'")
    return RowFigures(row, worst, values["unit"], values["limit"], values["where"].strip(),
                      int(values["count"]), least, greatest, int(values["outside"]))


def read(folder):
    """Every planted fault of a sign-off run, whether it was caught, and the figures of each row that it made fail."""
    folder = Path(folder)
    report = _load(folder / "report.json")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not isinstance(checks.get("faults"), dict):
        raise ReportError(f"{folder / 'report.json'}: no faults check in the report")
    items = checks["faults"].get("items")
    if not items:
        raise ReportError(f"{folder / 'report.json'}: the faults check lists no fault")
    faults = []
    for item in items:
        name, status = item.get("name"), item.get("status")
        if not name or status is None:
            raise ReportError(f"{folder / 'report.json'}: a fault item without a name or status: {item}")
        rows = []

        # a fault that simulated rows keeps its own report beside its patched copy
        own = folder / "faults" / name / "run" / "report.json"
        if own.exists():
            spec = _load(own).get("checks", {}).get("spec")
            for row in (spec or {}).get("items", []):
                if row.get("status") == "fail":
                    rows.append(parse_row(row.get("name"), row.get("text", "")))
        faults.append(Fault(name, status == "pass", item.get("text", ""), rows))
    return faults


def report(faults):
    """Lines for a table of the faults and their figures."""
    lines = ["| fault | caught | row | worst | where | least | greatest | runs outside |", "|---|---|---|---|---|---|---|---|"]
    for fault in faults:
        caught = "yes" if fault.caught else "NO"
        if not fault.rows:
            lines.append(f"| {fault.name} | {caught} | {fault.text} | | | | | |")
        for row in fault.rows:
            lines.append(f"| {fault.name} | {caught} | {row.row} ({row.limit}) | {row.worst:g} {row.unit} | {row.where} "
                         f"| {row.least:g} | {row.greatest:g} | {row.outside} of {row.count} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m drylay.fault_figures",
                                     description="Print the figures that sign-off reports under each planted fault.")
    parser.add_argument("folder", nargs="?", default="build/signoff/comparator", help="sign-off's output folder")
    args = parser.parse_args(argv)
    try:
        faults = read(args.folder)
    except ReportError as error:
        print(f"fault_figures: error: {error}", file=sys.stderr)
        return 2
    for line in report(faults):
        print(line)
    missed = [fault.name for fault in faults if not fault.caught]
    if missed:
        print(f"fault_figures: not caught: {', '.join(missed)}")
        return 1
    print(f"fault_figures: all {len(faults)} faults caught")
    return 0


if __name__ == "__main__":
    sys.exit(main())
