# Ring strap check

import importlib.util
import subprocess
import sys
import time

import klayout.db as kdb
import pytest

from conftest import BUILT, CASES, ROOT

from drylay.checks import latchup, rings, straps, wide_space

# The hand-drawn child has its ring Activ from the inner box (-1.0, -1.0) to (3.0, 2.0) um,
# 0.3 um wide, so its outer box is (-1.3, -1.3) to (3.3, 2.3) um. The top cell places it at
# x = 0 and x = 10 um, which puts the second ring at (8.7, -1.3) to (13.3, 2.3) um.
FIRST = "p+ ring at (-1.300, -1.300) to (3.300, 2.300) um"
SECOND = "p+ ring at (8.700, -1.300) to (13.300, 2.300) um"

# built cells with a closed ring: every cell that make draws
RINGED = list(BUILT)

# the checks that must finish on a block in seconds
BLOCK_CHECKS = {"rings": rings.main, "latchup": latchup.main, "wide_space": wide_space.main, "straps": straps.main}
BLOCK_SECONDS = 60


def _module(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


placed = _module("placed")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every hand-drawn case, written once by its script."""
    folder = tmp_path_factory.mktemp("straps")
    result = subprocess.run([sys.executable, str(CASES / "draw_straps.py"), str(folder)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    """The placed primitives, drawn once by their script."""
    folder = tmp_path_factory.mktemp("placed")
    names = ["two_tails", "two_tails_one_open", "tail_and_pmos_on_vss", "comparator"]
    result = subprocess.run([sys.executable, str(CASES / "placed.py"), str(folder)] + names, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder


def run(capsys, path, cell):
    code = straps.main([str(path), cell])
    output = capsys.readouterr()
    print(f"straps: exit {code}\n{output.out}{output.err}")
    lines = output.out.splitlines()
    return code, lines, output.err


def test_both_strapped_pass(drawn, capsys):
    code, lines, _ = run(capsys, drawn / "straps_both.gds", "straps_both")
    assert code == 0
    assert f"straps: {FIRST} reaches VSS" in lines and f"straps: {SECOND} reaches VSS" in lines
    assert lines[-1] == "straps: pass straps_both, 2 of 2 rings reach their label"


@pytest.mark.parametrize("name, strapped, open_ring", [
    ("straps_one_open", FIRST, SECOND),
    ("straps_first_open", SECOND, FIRST),
])
def test_unstrapped_ring_fails_with_its_place(drawn, capsys, name, strapped, open_ring):
    code, lines, _ = run(capsys, drawn / f"{name}.gds", name)
    # the child labels its own frame VSS, which names nothing at the top
    assert code == 1
    assert f"straps: {strapped} reaches VSS" in lines
    assert f"straps: FAIL {open_ring} reaches no labelled net (1 unlabelled metal net), not VSS" in lines
    assert lines[-1] == f"straps: FAIL {name}, 1 of 2 rings do not reach their label"


def test_metal3_label_needs_its_via2(drawn, capsys):
    code, lines, _ = run(capsys, drawn / "straps_no_via2.gds", "straps_no_via2")
    assert code == 1
    assert sum(line.startswith("straps: FAIL p+ ring") for line in lines) == 2


def test_nwell_ring_on_vss_fails(drawn, capsys):
    code, lines, _ = run(capsys, drawn / "straps_nwell_on_vss.gds", "straps_nwell_on_vss")
    assert code == 1
    assert "straps: FAIL n+ ring at (8.700, -1.300) to (13.300, 2.300) um reaches VSS, not VDD" in lines


def test_ring_that_also_reaches_another_label_fails(drawn, capsys):
    code, lines, _ = run(capsys, drawn / "straps_short.gds", "straps_short")
    # the second ring's Activ runs 1 um further right to the contact under S
    assert code == 1
    assert "straps: FAIL p+ ring at (8.700, -1.300) to (14.300, 2.300) um reaches VSS and also S" in lines


@pytest.mark.parametrize("name, message", [
    ("straps_no_vdd", "has an n+ ring but no VDD label on metal in the cell itself"),
    ("straps_no_ring", "has no closed p+ ring outside NWell and no closed n+ ring in NWell"),
    ("straps_vss_twice", "label VSS names 2 separate nets (at (6.000, 6.000) um, (-2.000, -3.000) um)"),
    ("straps_two_names", "one net carries the labels GND and VSS"),
    ("straps_floating_label", "label VSS at (6.000, 6.000) um lies on no Metal2 and names nothing"),
])
def test_case_that_cannot_be_checked_fails(drawn, capsys, name, message):
    code, lines, err = run(capsys, drawn / f"{name}.gds", name)
    assert (code, lines) == (2, [])
    assert err.startswith("straps: error: ") and message in err


def test_missing_gds_fails(capsys, tmp_path):
    code, _, err = run(capsys, tmp_path / "absent.gds", "absent")
    assert code == 2 and "absent.gds: no such file" in err


def test_garbled_gds_fails(capsys, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 8)
    code, _, err = run(capsys, path, "garbled")
    assert code == 2 and "unreadable GDS" in err


def test_missing_cell_fails(drawn, capsys):
    code, _, err = run(capsys, drawn / "straps_both.gds", "nocell")
    assert code == 2 and "no cell 'nocell'" in err


def _placed_rings(primitive, count):
    """Ring boxes of a primitive stacked count times as placed.stacked does, from the primitive drawn alone."""
    source = kdb.Layout()
    source.dbu = 0.001
    cell = placed.build.GENERATORS[primitive](source, placed.sizing.read(placed.SIZES), primitive)
    box = cell.bbox()
    (kind, ring), = placed.rings_of(source, cell)
    found, y = [], 0
    for _ in range(count):
        shift = kdb.Trans(-box.left, y - box.bottom)
        found.append(f"{kind} ring at {straps.corners(ring.transformed(shift), 0.001)} um")
        y += box.height() + placed.GAP
    return found


def test_two_placed_tails_pass(blocks, capsys):
    code, lines, _ = run(capsys, blocks / "two_tails.gds", "two_tails")
    assert code == 0
    for ring in _placed_rings("tail_mirror", 2):
        assert f"straps: {ring} reaches VSS" in lines


def test_placed_tail_without_strap_fails(blocks, capsys):
    code, lines, _ = run(capsys, blocks / "two_tails_one_open.gds", "two_tails_one_open")
    first, second = _placed_rings("tail_mirror", 2)
    assert code == 1
    assert f"straps: {first} reaches VSS" in lines
    assert f"straps: FAIL {second} reaches no labelled net (1 unlabelled metal net), not VSS" in lines


def test_placed_pmos_ring_on_vss_fails(blocks, capsys):
    code, lines, _ = run(capsys, blocks / "tail_and_pmos_on_vss.gds", "tail_and_pmos_on_vss")
    assert code == 1
    failures = [line for line in lines if line.startswith("straps: FAIL n+ ring")]
    assert len(failures) == 1 and failures[0].endswith("reaches VSS, not VDD")


@pytest.mark.parametrize("check", sorted(BLOCK_CHECKS))
def test_block_check_finishes_in_seconds(blocks, capsys, check):
    start = time.monotonic()
    code = BLOCK_CHECKS[check]([str(blocks / "comparator.gds"), "comparator"])
    seconds = time.monotonic() - start
    output = capsys.readouterr()
    print(f"{check}: exit {code} in {seconds:.2f} s on the ten-cell block\n{output.out}{output.err}")
    assert code == 0
    assert seconds < BLOCK_SECONDS


@pytest.mark.parametrize("name", RINGED)
def test_built_primitive_reaches_its_labels(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.exists(), f"{path} is missing; run make first"
    result = subprocess.run([sys.executable, "-m", "drylay.checks.straps", str(path), name],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
