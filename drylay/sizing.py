# Sizing table reader

import os
import re
import tomllib
from dataclasses import dataclass

from drylay import tech

KINDS = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd")
# every device of each block's table; a table names its block, the comparator's where it names none
REQUIRED = {
    "comparator": ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12", "M13", "M14",
                   "MT", "MTD", "RB", "MB1", "MB2", "MB3", "MB4", "MB5", "MB6", "MS1", "MS2", "MS3"),
    "agc": ("RL", "MGN", "MGP", "MIN", "MIP", "MNN", "MNP", "MF", "MR", "MBD", "MBF", "MBR"),
}
FIELDS = ("kind", "unit_w", "unit_l", "units")
# optional fields and their values when left out
OPTIONAL = {"series": 1}


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    unit_w: float
    unit_l: float
    units: int
    series: int = 1

    @property
    def w(self):
        return tech.snap(self.unit_w * self.units)


def check_kit(kit, where):
    if kit != tech.KIT:
        raise SizingError(f"{where}: kit '{kit}' is not supported; drylay builds only for {tech.KIT}")


def check_environment():
    """Refuse a PDK variable that names another kit."""
    kit = os.environ.get("PDK")
    if kit is not None:
        check_kit(kit, "environment variable PDK")


def _line_of(lines, name, field=None):
    header = re.compile(r"^\s*\[\s*device\s*\.\s*" + re.escape(name) + r"\s*\]")
    key = re.compile(r"^\s*" + re.escape(field or "") + r"\s*=")
    start = None
    for number, text in enumerate(lines, 1):
        if start is None:
            if header.match(text):
                start = number
                if field is None:
                    return start
        elif text.lstrip().startswith("["):
            break
        elif key.match(text):
            return number
    return start


def read(path):
    """Read the sizing table and return its devices by name."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing table ({error.strerror})") from None
    try:
        text = raw.decode("utf-8")
    except UnicodeDecodeError as error:
        raise SizingError(f"{path}: not UTF-8 text ({error.reason} at byte {error.start})") from None
    lines = text.splitlines()
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        found = re.search(r"at line (\d+)", str(error))
        if not found:
            raise SizingError(f"{path}: unparsable sizing table ({error})") from None
        number = int(found.group(1))
        shown = lines[number - 1].strip() if number <= len(lines) else ""
        raise SizingError(f"{path}:{number}: unparsable line '{shown}' ({error})") from None

    # kit and device tables
    check_kit(table.get("kit"), f"{path}")
    entries = table.get("device")
    if not isinstance(entries, dict):
        raise SizingError(f"{path}: no [device.NAME] tables")

    devices = {}
    for name, entry in entries.items():
        where = f"{path}:{_line_of(lines, name)}"
        if not isinstance(entry, dict):
            raise SizingError(f"{where}: device {name} is not a table")
        for field in FIELDS:
            if field not in entry:
                raise SizingError(f"{where}: device {name} has no {field}")
        unknown = sorted(set(entry) - set(FIELDS) - set(OPTIONAL))
        if unknown:
            raise SizingError(f"{where}: device {name} has unknown keys {', '.join(unknown)}")
        devices[name] = _device(name, entry, lambda field: f"{path}:{_line_of(lines, name, field)}")

    # every device the block needs
    block = table.get("block", "comparator")
    if block not in REQUIRED:
        raise SizingError(f"{path}: unknown block '{block}'; known: {', '.join(sorted(REQUIRED))}")
    missing = [name for name in REQUIRED[block] if name not in devices]
    if missing:
        raise SizingError(f"{path}: missing device {', '.join(missing)}")
    return devices


def _device(name, entry, where):
    kind = entry["kind"]
    if kind not in KINDS:
        raise SizingError(f"{where('kind')}: device {name} has unknown kind '{kind}'")
    for field in ("unit_w", "unit_l"):
        value = entry[field]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{where(field)}: device {name} {field} is not a number")
        if value <= 0:
            raise SizingError(f"{where(field)}: device {name} {field} = {value} must be positive")
        if abs(tech.snap(value) - value) > 1e-9:
            raise SizingError(f"{where(field)}: device {name} {field} = {value} is off the {tech.GRID} um grid")
    counts = {field: entry.get(field, OPTIONAL.get(field)) for field in ("units", "series")}
    for field, count in counts.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizingError(f"{where(field)}: device {name} {field} = {count} must be a whole number above 0")
    if counts["series"] > 1 and kind not in ("sg13_hv_nmos", "sg13_hv_pmos"):
        raise SizingError(f"{where('series')}: device {name} is a {kind}; only a MOS takes a series count")
    return Device(name, kind, float(entry["unit_w"]), float(entry["unit_l"]), counts["units"], counts["series"])
