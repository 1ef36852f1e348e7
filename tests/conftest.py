# Shared test paths

import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from drylay import build, netlist, sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SIZES = ROOT / "design" / "comparator.toml"

# every cell that make draws
BUILT = tuple(build.GENERATORS)


def labels(cell):
    """Texts on the Metal1 and Metal2 label layers of a cell itself, with the metal layer of each."""
    layout = cell.layout()
    found = {}
    for spec in ((8, 25), (10, 25)):
        index = layout.find_layer(*spec)
        if index is not None:
            found |= {shape.text_string: spec[0] for shape in cell.shapes(index).each() if shape.is_text()}
    return found


def has_nmos(cell):
    """Whether a built cell holds an NMOS device, itself or in a cell that it places, read from the netlist
    writer's table and the cell's sizing table."""
    sizes = sizing.read(ROOT / build.table(cell))
    for name, wiring in netlist.CELLS[cell][1]:
        if isinstance(wiring, netlist.Instance) and has_nmos(wiring.cell):
            return True
        if isinstance(wiring, netlist.Mos) and sizes[wiring.unit or name].kind == "sg13_hv_nmos":
            return True
    return False


@pytest.fixture
def kit_environment(monkeypatch):
    """Run with the kit that the Makefile sets."""
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    return os.environ


def klayout_script(script, **variables):
    """Run a script under 'klayout -zz' with the kit's PCells and drylay on its path."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed"
    environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PYTHONPATH=str(ROOT),
                       KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout"))
    command = [klayout, "-zz", "-r", script]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)


@pytest.fixture
def run_klayout(kit_environment):
    return klayout_script


@pytest.fixture(scope="module")
def followers(tmp_path_factory):
    """Every follower case, written once by its script."""
    folder = tmp_path_factory.mktemp("followers")
    result = subprocess.run([sys.executable, str(CASES / "follower_cases.py"), str(folder)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder
