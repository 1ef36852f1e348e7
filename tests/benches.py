# Bench decks run by hand

import re

from drylay import ngspice
from drylay.corners import COMPARATOR_CELLS, NETLISTS
from drylay.ngspice import errors  # noqa: F401


def comparator_files():
    """The built netlists that the comparator's deck needs, in the order ngspice reads them."""
    files = [NETLISTS / f"{cell}.spice" for cell in COMPARATOR_CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    assert not missing, f"no built netlist {', '.join(missing)}; run make netlists first"
    return files


def compose(deck, cells, corner="tt", res="typ", temp=27, params=None):
    """A runnable deck of a bench at one corner, with its parameters last."""
    return ngspice.compose(deck, f"{deck.name} at {corner}, {temp} C", corner, res, temp, cells, params or {})


def run_ngspice(folder, name, text, timeout=600):
    """Run one deck with one thread in its own folder; return its output and the seconds taken."""
    return ngspice.run_timed(folder, name, text, log=f"{name}.log", timeout=timeout)


def figures(output):
    """Values of the lines 'name = number' by name, each name with every value printed."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", output):
        try:
            found.setdefault(name, []).append(float(value))
        except ValueError:
            found.setdefault(name, []).append(value)
    return found

