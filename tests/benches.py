# Bench decks run by hand

import os
import re
import shutil
import subprocess
import time

from conftest import ROOT

NETLISTS = ROOT / "build" / "netlists"
COMPARATOR_CELLS = ("cc_pair", "tail_mirror", "load_array", "res_array", "comparator")


def comparator_files():
    """The built netlists that the comparator's deck needs, in the order ngspice reads them."""
    files = [NETLISTS / f"{cell}.spice" for cell in COMPARATOR_CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    assert not missing, f"no built netlist {', '.join(missing)}; run make netlists first"
    return files


def body(deck):
    """The deck less its title and .end, with its own includes read from beside it."""
    lines = deck.read_text().split("\n")[1:]
    text = []
    for line in lines:
        found = re.match(r"(?i)^\.include\s+(\S+)", line)
        if found:
            text.append(body_of_include(deck.parent / found[1]))
        elif line.strip().lower() != ".end":
            text.append(line)
    return "\n".join(text)


def body_of_include(path):
    assert path.is_file(), f"no included file {path}"
    return path.read_text()


def compose(deck, cells, corner="tt", res="typ", temp=27, params=None):
    """A runnable deck: corner libraries, temperature, cells, the bench, and its parameters last."""
    lines = [f"* {deck.name} at {corner}, {temp} C",
             f".lib cornerMOShv.lib mos_{corner}", f".lib cornerRES.lib res_{res}", f".temp {temp}"]
    lines += [f".include {path}" for path in cells]
    lines.append(body(deck))
    lines += [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join(lines) + "\n.end\n"


def run_ngspice(folder, name, text, timeout=600):
    """Run one deck with one thread in its own folder; return its output and the seconds taken."""
    simulator = shutil.which("ngspice")
    assert simulator, "ngspice is not installed"
    folder.mkdir(parents=True, exist_ok=True)
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    shutil.copy(kit, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as stream:
        stream.write("set num_threads=1\n")
    (folder / name).write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    start = time.monotonic()
    result = subprocess.run([simulator, "-b", name], cwd=folder, capture_output=True, text=True,
                            env=environment, timeout=timeout)
    seconds = time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    return result.returncode, output, seconds


def figures(output):
    """Values of the lines 'name = number' by name, each name with every value printed."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            found.setdefault(name, []).append(value)
    return found


def errors(output):
    return [line.strip() for line in output.split("\n") if re.match(r"\s*(error|fatal)\b", line, re.I)]
