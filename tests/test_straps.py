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
follower_cases = _module("follower_cases")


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


def run(capsys, path, cell, bodies=()):
    code = straps.main([str(path), cell] + [argument for net in bodies for argument in ("--body", net)])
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
    bodies = [argument for net in follower_cases.bodies(name) for argument in ("--body", net)]
    result = subprocess.run([sys.executable, "-m", "drylay.checks.straps", str(path), name] + bodies,
                            cwd=ROOT, capture_output=True, text=True)
    print(" ".join(["straps", name] + bodies), result.stdout, result.stderr)
    assert result.returncode == 0


# source followers

# the follower's ring has the box of the hand-drawn child above; a second device sits 10 um to its right
FOLLOWER_RING = "n+ ring at (-1.300, -1.300) to (3.300, 2.300) um"
SECOND_RING = "n+ ring at (8.700, -1.300) to (13.300, 2.300) um"


@pytest.mark.parametrize("name, bodies, summary, lines", [
    ("follower_ring", ["OUTP"], "0 p+ rings for VSS, 0 n+ rings for VDD, 1 n+ ring for OUTP",
     [f"straps: {FOLLOWER_RING} holds a follower of OUTP and reaches OUTP"]),
    # the mirror has OUTP on its drain and VDD on its source, so its ring keeps the VDD rule
    ("follower_and_mirror", ["OUTP"], "0 p+ rings for VSS, 1 n+ ring for VDD, 1 n+ ring for OUTP",
     [f"straps: {FOLLOWER_RING} holds a follower of OUTP and reaches OUTP", f"straps: {SECOND_RING} reaches VDD"]),
    ("follower_main_and_replica", ["OUTP", "OUTN"], "0 p+ rings for VSS, 0 n+ rings for VDD, 1 n+ ring for OUTP, 1 n+ ring for OUTN",
     [f"straps: {FOLLOWER_RING} holds a follower of OUTP and reaches OUTP",
      f"straps: {SECOND_RING} holds a follower of OUTN and reaches OUTN"]),
])
def test_follower_ring_reaching_its_body_passes(followers, capsys, name, bodies, summary, lines):
    code, found, _ = run(capsys, followers / f"{name}.gds", name, bodies)
    assert code == 0
    assert found[0] == f"straps: {name}: {summary}"
    assert all(line in found for line in lines)
    assert found[-1] == f"straps: pass {name}, {len(lines)} of {len(lines)} rings reach their label"


@pytest.mark.parametrize("name, bodies, fault", [
    ("follower_ring_vdd", ["OUTP"], f"{FOLLOWER_RING} holds a follower of OUTP and reaches VDD, not OUTP"),
    ("follower_ring_other", ["OUTP"], f"{FOLLOWER_RING} holds a follower of OUTP and reaches OUTN, not OUTP"),
    # the ring's Activ runs 0.7 um further right to a contact under VDD
    ("follower_ring_also_vdd", ["OUTP"],
     "n+ ring at (-1.300, -1.300) to (4.000, 2.300) um holds a follower of OUTP and reaches OUTP and also VDD"),
    # the strap stops one grid step short of the ring
    ("follower_ring_unstrapped", ["OUTP"],
     f"{FOLLOWER_RING} holds a follower of OUTP and reaches no labelled net (1 unlabelled metal net), not OUTP"),
    ("follower_between_bodies", ["OUTP", "OUTN"], f"{FOLLOWER_RING} holds followers of OUTN and OUTP, which no one ring can reach alone"),
    # run without --body, the follower's ring wants VDD as every other n+ ring does
    ("follower_and_mirror", [], f"{FOLLOWER_RING} reaches OUTP, not VDD"),
])
def test_follower_ring_on_another_net_fails_with_its_place(followers, capsys, name, bodies, fault):
    code, lines, _ = run(capsys, followers / f"{name}.gds", name, bodies)
    assert code == 1
    assert [line for line in lines if line.startswith("straps: FAIL ") and " at (" in line] == [f"straps: FAIL {fault}"]


@pytest.mark.parametrize("name, bodies, message", [
    ("follower_ring", ["OUTQ"], "has no OUTQ label on metal in the cell itself"),
    ("follower_ring", ["OUTP", "OUTQ"], "has no OUTQ label on metal in the cell itself"),
    # TAP labels the gate, which no diffusion touches
    ("follower_ring", ["TAP"], "has no pmos with its source or drain on TAP, so --body TAP names no follower"),
    ("follower_mirror_only", ["OUTP"], "has 1 pmos on OUTP, each with VDD on its other side, so --body OUTP names no follower"),
    ("follower_ring", ["VDD"], "--body VDD names a supply"),
    # without --body, or with OUTN left out, a cell of followers alone has no VDD for the rings that keep the VDD rule
    ("follower_ring", [], "has an n+ ring but no VDD label on metal in the cell itself"),
    ("follower_main_and_replica", ["OUTP"], "has an n+ ring but no VDD label on metal in the cell itself"),
    # a ring cut by one grid step is no ring
    ("follower_ring_cut", ["OUTP"], "has no closed p+ ring outside NWell and no closed n+ ring in NWell"),
])
def test_follower_case_that_cannot_be_checked_fails(followers, capsys, name, bodies, message):
    code, lines, err = run(capsys, followers / f"{name}.gds", name, bodies)
    assert (code, lines) == (2, [])
    assert err.startswith("straps: error: ") and message in err


def test_body_in_a_cell_without_it_fails(drawn, capsys):
    code, lines, err = run(capsys, drawn / "straps_both.gds", "straps_both", ["OUTP"])
    assert (code, lines) == (2, [])
    assert "has no OUTP label on metal in the cell itself" in err


def test_body_on_missing_or_garbled_gds_fails(capsys, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file" * 8)
    code, _, err = run(capsys, tmp_path / "absent.gds", "absent", ["OUTP"])
    assert code == 2 and "absent.gds: no such file" in err
    code, _, err = run(capsys, garbled, "garbled", ["OUTP"])
    assert code == 2 and "unreadable GDS" in err


def test_body_without_a_net_is_refused(followers, capsys):
    with pytest.raises(SystemExit) as stop:
        straps.main([str(followers / "follower_ring.gds"), "follower_ring", "--body"])
    output = capsys.readouterr()
    print(f"straps: exit {stop.value.code}\n{output.err}")
    assert stop.value.code == 2 and "--body: expected one argument" in output.err
