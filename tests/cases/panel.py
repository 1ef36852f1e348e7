# Drawn cases on one panel under the kit's DRC deck

import os
import pathlib
import shutil
import subprocess

import klayout.db as kdb
import klayout.rdb as rdb

# distance between case origins, um; every case stays within half of it
PITCH = 200.0
COLUMNS = 12
DECK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc"

# switches as sign-off passes them, with only the named tables left on
SWITCHES = ["no_feol=true", "no_beol=true", "no_offgrid=true", "no_angle=true", "no_pin=true",
            "no_forbidden=true", "no_recommended=false", "threads=1", "log=/dev/null"]


class KitError(Exception):
    """The kit's deck could not be run or read."""


def write_panel(cases_gds, names, path):
    """Place every named case cell, flattened, at its own slot of one top cell 'panel'."""
    layout = kdb.Layout()
    layout.read(str(cases_gds))
    panel = layout.create_cell("panel")
    step = round(PITCH / layout.dbu)
    for index, name in enumerate(names):
        cell = layout.cell(name)
        if cell is None:
            raise KitError(f"{cases_gds}: no case cell '{name}'")
        column, row = index % COLUMNS, index // COLUMNS
        panel.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(column * step, row * step)))
    panel.flatten(True)
    for cell in [cell for cell in layout.top_cells() if cell.name != "panel"]:
        cell.prune_cell()
    layout.write(str(path))
    return path


def slot(x, y):
    """Index of the case whose slot holds a point in um."""
    column = int((x + PITCH / 2) // PITCH)
    row = int((y + PITCH / 2) // PITCH)
    return row * COLUMNS + column


def run_deck(gds, top, tables, mode, folder):
    """Run the kit's deck with only the named tables; returns (rule, x, y) for every marker, in um."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise KitError("klayout is not installed")
    if not DECK.is_file():
        raise KitError(f"the kit's DRC deck {DECK} is missing")
    report = pathlib.Path(folder) / f"{top}_{tables.split()[0]}.lyrdb"
    command = [klayout, "-b", "-r", str(DECK), "-rd", f"input={gds}", "-rd", f"report={report}",
               "-rd", f"topcell={top}", "-rd", f"run_mode={mode}", "-rd", f"tables={tables}"]
    for switch in SWITCHES:
        command += ["-rd", switch]
    print(f"panel: running the kit's deck on {top}, tables '{tables}', {mode} mode")
    result = subprocess.run(command, capture_output=True, text=True, timeout=600, cwd=folder)
    if result.returncode != 0 or not report.is_file():
        raise KitError(f"the kit's deck failed (exit {result.returncode}): {(result.stdout + result.stderr)[-2000:]}")
    if not any("completed in" in line for line in result.stdout.splitlines()):
        raise KitError(f"the kit's deck did not report completion: {result.stdout[-2000:]}")

    # read the markers
    database = rdb.ReportDatabase("")
    database.load(str(report))
    markers = []
    for item in database.each_item():
        rule = database.category_by_id(item.category_id()).name()
        for value in item.each_value():
            if value.is_edge_pair():
                box = value.edge_pair().bbox()
            elif value.is_polygon():
                box = value.polygon().bbox()
            elif value.is_box():
                box = value.box()
            else:
                raise KitError(f"unread marker of {rule}: {value}")
            markers.append((rule, box.center().x, box.center().y))
    print(f"panel: {len(markers)} markers")
    return markers


def failed_cases(markers, names, rules):
    """Case names that hold a marker of one of the rules."""
    return {names[slot(x, y)] for rule, x, y in markers if rule in rules}
