# xschem symbol of the comparator

import os
import re
import shutil
import subprocess
import time

import pytest

import benches
from conftest import CASES, ROOT

from drylay import ngspice

SYMBOL = ROOT / "views" / "comparator.sym"
SCHEMATIC = CASES / "comparator_symbol.sch"
DC_BENCH = ROOT / "benches" / "dc.sp"
XSCHEMRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/xschem/xschemrc")
PARAMS = {"vdd": 3.3, "vcm": 1.65}

# Net of the test schematic on each port of the symbol
NETS = {"INP": "inp", "INN": "inn", "OUT": "out", "VDD": "vdd", "VSS": "GND"}

# Start of the last xschem run; runs that start in the same second can fail
last_start = [0.0]


def netlist_schematic(folder, library):
    """Netlist the test schematic with the kit's xschemrc and the symbol from library; return the netlist's text."""
    xschem = shutil.which("xschem")
    assert xschem, "xschem is not installed"
    assert os.path.isfile(XSCHEMRC), f"no {XSCHEMRC}"
    (folder / "home" / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(folder / "home"), PDK="ihp-sg13g2", XSCHEM_USER_LIBRARY_PATH=str(library))
    environment.setdefault("PDK_ROOT", "/opt/pdk")

    # Wait for the next second after the last run
    wait = int(last_start[0]) + 1 - time.time()
    if wait > 0:
        time.sleep(wait)
    last_start[0] = time.time()

    log = folder / "xschem.log"
    command = [xschem, "-n", "-s", "-q", "-x", "--rcfile", XSCHEMRC, "--tcl", "set undo_type memory",
               "-o", str(folder), "-l", str(log), str(SCHEMATIC)]
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=120)
    messages = result.stdout + result.stderr + (log.read_text() if log.is_file() else "")
    print(f"xschem: exit {result.returncode}\n{messages}")
    problems = [line for line in messages.splitlines() if re.match(r"\s*(error|warning)", line, re.I)]
    assert result.returncode == 0 and not problems, f"xschem exited with {result.returncode}: {problems}"
    netlist = folder / "comparator_symbol.spice"
    assert netlist.is_file(), f"xschem wrote no {netlist}"
    return netlist.read_text()


def subcircuit_ports():
    """The ports of the built comparator netlist in their order."""
    path = benches.comparator_files()[-1]
    found = re.search(r"(?im)^\.subckt\s+comparator\s+(.*)$", path.read_text())
    assert found, f"{path}: no .subckt comparator"
    return found[1].split()


def instance_nets(text):
    """The nets of the comparator's instance line in a netlist, and its subcircuit name."""
    lines = [line.split() for line in text.splitlines() if re.match(r"(?i)x\S*\s", line)]
    assert len(lines) == 1, f"{len(lines)} instance lines in the netlist"
    print(f"symbol: instance line {' '.join(lines[0])}")
    return lines[0][1:-1], lines[0][-1]


@pytest.fixture(scope="module")
def netlisted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("symbol")
    return folder, netlist_schematic(folder, SYMBOL.parent)


def test_symbol_pins_are_the_ports():
    text = SYMBOL.read_text()
    pins = re.findall(r"(?m)^B 5 .*\{name=(\S+) dir=(\w+)", text)
    print(f"symbol: pins {pins}")
    assert [name for name, _ in pins] == subcircuit_ports()
    assert dict(pins) == {"INP": "in", "INN": "in", "OUT": "out", "VDD": "inout", "VSS": "inout"}
    assert re.search(r"(?m)^K \{type=subcircuit$", text)


def test_instance_names_ports_in_subcircuit_order(netlisted):
    _, text = netlisted
    nets, cell = instance_nets(text)
    ports = subcircuit_ports()
    print(f"symbol: ports {ports}, nets {nets}")
    assert cell == "comparator"
    assert nets == [NETS[port] for port in ports]
    assert not re.search(r"(?im)^\.subckt\s+comparator\b", text), "xschem wrote an empty comparator subcircuit"


# A symbol whose format swaps INP and INN gives an instance line in the wrong order
def test_swapped_format_is_caught(tmp_path):
    library = tmp_path / "views"
    library.mkdir()
    swapped = SYMBOL.read_text().replace("@@INP @@INN", "@@INN @@INP")
    assert swapped != SYMBOL.read_text()
    (library / "comparator.sym").write_text(swapped)
    nets, _ = instance_nets(netlist_schematic(tmp_path, library))
    assert nets != [NETS[port] for port in subcircuit_ports()]
    assert nets[:2] == ["inn", "inp"]


def trips(output, label):
    assert not ngspice.errors(output), ngspice.errors(output)
    found = benches.figures(output)
    for name in ("trip_upper", "trip_lower"):
        assert len(found.get(name, [])) == 1, f"{label} printed {name} {len(found.get(name, []))} times"
    return found["trip_upper"][0], found["trip_lower"][0]


# The schematic's netlist and the dc bench at tt, 27 C, 3.3 V, both with the trip search of benches/trips.inc
def test_trips_equal_dc_bench(netlisted, kit_environment):
    folder, _ = netlisted
    cells = benches.comparator_files()
    shutil.copy(ROOT / "benches" / "trips.inc", folder / "trips.inc")
    deck = ngspice.compose(folder / "comparator_symbol.spice", "comparator symbol at tt, 27 C", "tt", "typ", 27,
                           cells, PARAMS)
    output, seconds = benches.run_ngspice(folder / "schematic", "schematic.sp", deck)
    upper, lower = trips(output, "the schematic")
    print(f"symbol: schematic trips {upper * 1e3:.3f} and {lower * 1e3:.3f} mV in {seconds:.1f} s")

    reference = ngspice.compose(DC_BENCH, "dc bench at tt, 27 C", "tt", "typ", 27, cells, PARAMS,
                                control=".control\nprint trip_upper trip_lower\n.endc\n")
    output, seconds = benches.run_ngspice(folder / "dc", "dc.sp", reference)
    bench_upper, bench_lower = trips(output, "the dc bench")
    print(f"symbol: dc bench trips {bench_upper * 1e3:.3f} and {bench_lower * 1e3:.3f} mV in {seconds:.1f} s")
    assert abs(upper - bench_upper) <= 0.1e-3
    assert abs(lower - bench_lower) <= 0.1e-3
    assert upper - lower > 0.01
