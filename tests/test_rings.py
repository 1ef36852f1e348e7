# Guard-ring check

import importlib.util
import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import BUILT, CASES, ROOT
from drylay import netlist
from drylay.checks import rings

# built cells with MOS devices
WITH_MOS = [name for name in BUILT if any(isinstance(wiring, netlist.Mos) for _, wiring in netlist.CELLS[name][1])]
PATCH = ROOT / "tests" / "faults" / "deleted_guard_ring.patch"

# the follower cases, whose script also reads the body nets of a built cell
_spec = importlib.util.spec_from_file_location("follower_cases", CASES / "follower_cases.py")
follower_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(follower_cases)

# device drawn at the origin: gate 0.75 to 1.25 um across Activ 0 to 1 um, so its centre is (1.000, 0.500)
AT_ORIGIN = "at (1.000, 0.500) um"
# ring Activ inner box (-1, -1) to (3, 2) um, 0.3 um wide, so its outer box is (-1.3, -1.3) to (3.3, 2.3)
RING_BOX = "at (-1.300, -1.300) to (3.300, 2.300) um"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Every drawn case, written once by the case script."""
    folder = tmp_path_factory.mktemp("rings")
    result = subprocess.run([sys.executable, str(CASES / "draw_rings.py"), str(folder)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder


def run(capsys, path, cell, bodies=()):
    code = rings.main([str(path), cell] + [argument for net in bodies for argument in ("--body", net)])
    output = capsys.readouterr()
    print(f"rings: exit {code}\n{output.out}{output.err}")
    failures = [line.removeprefix("rings: FAIL ") for line in output.out.splitlines()
                if line.startswith("rings: FAIL ") and " at (" in line]
    return code, output.out, output.err, failures


@pytest.mark.parametrize("name, line", [
    ("nmos_ring", f"rings: p+ ring on VSS {RING_BOX} encloses 1 nmos"),
    ("pmos_ring", f"rings: n+ ring on VDD {RING_BOX} encloses 1 pmos"),
])
def test_intact_ring_passes(cases, capsys, name, line):
    code, out, _, failures = run(capsys, cases / f"{name}.gds", name)
    assert (code, failures) == (0, [])
    assert line in out.splitlines()


@pytest.mark.parametrize("name, fault", [
    ("nmos_ring_cut", f"nmos {AT_ORIGIN} has a p+ ring with a gap"),
    ("nmos_ring_psd_cut", f"nmos {AT_ORIGIN} has a p+ ring with a gap"),
    ("nmos_ring_wrong_net", f"nmos {AT_ORIGIN} has its p+ ring tied to S, not VSS"),
    ("nmos_ring_not_tied", f"nmos {AT_ORIGIN} has a p+ ring that is not tied to any labelled net"),
    ("pmos_ring_cut", f"pmos {AT_ORIGIN} has an n+ ring with a gap"),
    ("pmos_ring_vss", f"pmos {AT_ORIGIN} has its n+ ring tied to VSS, not VDD"),
    # the innermost ring is named, whichever ring was drawn first
    ("nested_inner_first", f"nmos {AT_ORIGIN} has its p+ ring tied to S, not VSS"),
    ("nested_outer_first", f"nmos {AT_ORIGIN} has its p+ ring tied to S, not VSS"),
])
def test_faulty_ring_is_reported(cases, capsys, name, fault):
    code, _, _, failures = run(capsys, cases / f"{name}.gds", name)
    assert (code, failures) == (1, [fault])


# two cells abutted in one ring: the second device's gate centre is 2.21 um to the right of the first
SECOND = "at (3.210, 0.500) um"
SHARED_BOX = "at (-1.300, -1.300) to (5.510, 2.300) um"


def test_shared_ring_around_two_abutted_cells_passes(cases, capsys):
    code, out, _, failures = run(capsys, cases / "shared_ring.gds", "shared_ring")
    assert (code, failures) == (0, [])
    assert f"rings: p+ ring on VSS {SHARED_BOX} encloses 2 nmos" in out.splitlines()


def test_shared_ring_cut_by_one_grid_step_fails_with_each_place(cases, capsys):
    code, _, _, failures = run(capsys, cases / "shared_ring_cut.gds", "shared_ring_cut")
    assert (code, sorted(failures)) == (1, [f"nmos {AT_ORIGIN} has a p+ ring with a gap", f"nmos {SECOND} has a p+ ring with a gap"])


@pytest.mark.parametrize("name", ["pair_ringed_first", "pair_bare_first"])
def test_only_the_device_without_a_ring_is_reported(cases, capsys, name):
    code, out, _, failures = run(capsys, cases / f"{name}.gds", name)
    # second device 10 um to the right of the first, so its centre is (11.000, 0.500)
    assert (code, failures) == (1, ["nmos at (11.000, 0.500) um has no closed p+ ring tied to VSS"])
    assert f"rings: p+ ring on VSS {RING_BOX} encloses 1 nmos" in out.splitlines()


def test_missing_gds_fails(capsys, tmp_path):
    code, _, err, _ = run(capsys, tmp_path / "absent.gds", "absent")
    assert code == 2 and "absent.gds: no such file" in err


def test_garbled_gds_fails(capsys, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 8)
    code, _, err, _ = run(capsys, path, "garbled")
    assert code == 2 and "unreadable GDS" in err


def test_missing_cell_fails(cases, capsys):
    code, _, err, _ = run(capsys, cases / "nmos_ring.gds", "nocell")
    assert code == 2 and "no cell 'nocell' (top cells: nmos_ring)" in err


def test_cell_without_labels_fails(cases, capsys):
    code, _, err, _ = run(capsys, cases / "no_labels.gds", "no_labels")
    assert code == 2 and "has MOS devices but no labels" in err


def test_cell_without_mos_fails(cases, capsys):
    code, _, err, _ = run(capsys, cases / "no_mos.gds", "no_mos")
    assert code == 2 and "has no MOS gate" in err


@pytest.mark.parametrize("name", WITH_MOS)
def test_built_primitive_has_its_rings(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    assert path.exists(), f"{path} is missing; run make first"
    bodies = [argument for net in follower_cases.bodies(name) for argument in ("--body", net)]
    result = subprocess.run([sys.executable, "-m", "drylay.checks.rings", str(path), name] + bodies,
                            cwd=ROOT, capture_output=True, text=True)
    print(" ".join(["rings", name] + bodies), result.stdout, result.stderr)
    assert result.returncode == 0


def test_deleted_guard_ring_is_caught(capsys, tmp_path):
    """Patch a copy of the generators, rebuild its cc_pair and check it."""
    for tool in ("klayout", "patch"):
        assert shutil.which(tool), f"{tool} is not installed"
    for folder in ("drylay", "design"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    print(patched.stdout, patched.stderr)
    assert patched.returncode == 0

    # build the patched cc_pair as make does
    environment = dict(os.environ, PDK="ihp-sg13g2", KLAYOUT_PYTHONPATH=str(tmp_path),
                       KLAYOUT_PATH=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout"))
    built = subprocess.run(["klayout", "-zz", "-r", "drylay/build.py", "-rd", "cells=cc_pair",
                            "-rd", "sizes=design/comparator.toml", "-rd", "out=build/gds"],
                           cwd=tmp_path, capture_output=True, text=True, env=environment)
    print(built.stdout, built.stderr)
    assert built.returncode == 0

    # every unit of the pair is reported, 2 rows of 4 units and 2 dummies
    code, _, _, failures = run(capsys, tmp_path / "build" / "gds" / "cc_pair.gds", "cc_pair")
    assert code == 1 and len(failures) == 12
    assert all(re.fullmatch(r"nmos at \(-?\d+\.\d{3}, -?\d+\.\d{3}\) um has no closed p\+ ring tied to VSS", line) for line in failures)


# ---------------------------------------------------------------- placed cells

def _placed_cases(folder, names):
    result = subprocess.run([sys.executable, str(CASES / "placed.py"), str(folder)] + names, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder


@pytest.fixture(scope="module")
def placed(tmp_path_factory):
    """Two tail mirrors drawn by the generators and placed in a top cell, with and without their straps."""
    return _placed_cases(tmp_path_factory.mktemp("placed"), ["two_tails", "two_tails_one_open"])


@pytest.fixture(scope="module")
def strap_cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("straps")
    result = subprocess.run([sys.executable, str(CASES / "draw_straps.py"), str(folder)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    return folder


def test_placed_rings_strapped_to_the_top_label_pass(placed, capsys):
    code, _, _, failures = run(capsys, placed / "two_tails.gds", "two_tails")
    assert (code, failures) == (0, [])


def test_child_label_does_not_tie_a_placed_ring(placed, capsys):
    code, out, _, failures = run(capsys, placed / "two_tails_one_open.gds", "two_tails_one_open")
    # every device of the second copy fails, since its own VSS label names nothing at the top
    devices = int(re.search(r": (\d+) nmos, 0 pmos", out).group(1))
    assert code == 1 and devices > 0 and len(failures) == devices // 2
    assert all(line.endswith("has a p+ ring that is not tied to any labelled net") for line in failures)
    assert out.count("rings: p+ ring on VSS at ") == 1


def test_ring_on_two_labelled_nets_fails(strap_cases, capsys):
    code, _, _, failures = run(capsys, strap_cases / "straps_short.gds", "straps_short")
    # the device of the second copy sits 10 um right of the first, centre (11.000, 0.500)
    assert (code, failures) == (1, ["nmos at (11.000, 0.500) um has its p+ ring tied to S as well as VSS"])


@pytest.mark.parametrize("name, message", [
    ("straps_vss_twice", "label VSS names 2 separate nets"),
    ("straps_two_names", "one net carries the labels GND and VSS"),
])
def test_label_conflict_is_named(strap_cases, capsys, name, message):
    code, _, err, _ = run(capsys, strap_cases / f"{name}.gds", name)
    assert code == 2 and message in err


# source followers

# the follower at the origin has the device and ring of the cases above; a second device sits 10 um to its right
FOLLOWER = f"pmos {AT_ORIGIN} is a follower of OUTP and"
SECOND_RING = "at (8.700, -1.300) to (13.300, 2.300) um"


@pytest.mark.parametrize("name, bodies, lines", [
    ("follower_ring", ["OUTP"], ["rings: 1 pmos follows OUTP", f"rings: n+ ring on OUTP {RING_BOX} encloses 1 pmos"]),
    # the mirror has OUTP on its drain and VDD on its source, so it keeps the VDD rule
    ("follower_and_mirror", ["OUTP"], ["rings: 1 pmos follows OUTP", f"rings: n+ ring on OUTP {RING_BOX} encloses 1 pmos",
                                       f"rings: n+ ring on VDD {SECOND_RING} encloses 1 pmos"]),
    ("follower_main_and_replica", ["OUTP", "OUTN"], ["rings: 1 pmos follows OUTP", "rings: 1 pmos follows OUTN",
                                         f"rings: n+ ring on OUTN {SECOND_RING} encloses 1 pmos"]),
])
def test_follower_in_a_ring_on_its_body_passes(followers, capsys, name, bodies, lines):
    code, out, _, failures = run(capsys, followers / f"{name}.gds", name, bodies)
    assert (code, failures) == (0, [])
    assert all(line in out.splitlines() for line in lines)


@pytest.mark.parametrize("name, bodies, fault", [
    ("follower_ring_vdd", ["OUTP"], f"{FOLLOWER} has its n+ ring tied to VDD, not OUTP"),
    ("follower_ring_other", ["OUTP"], f"{FOLLOWER} has its n+ ring tied to OUTN, not OUTP"),
    ("follower_ring_also_vdd", ["OUTP"], f"{FOLLOWER} has its n+ ring tied to VDD as well as OUTP"),
    # the strap stops one grid step short of the ring, and the ring is cut by one grid step
    ("follower_ring_unstrapped", ["OUTP"], f"{FOLLOWER} has an n+ ring that is not tied to any labelled net"),
    ("follower_ring_cut", ["OUTP"], f"{FOLLOWER} has an n+ ring with a gap"),
    ("follower_no_ring", ["OUTP"], f"{FOLLOWER} has no closed n+ ring tied to OUTP"),
    ("follower_between_bodies", ["OUTP", "OUTN"],
     f"pmos {AT_ORIGIN} lies between the follower bodies OUTN and OUTP, which no one ring can reach alone"),
    # with one body named, the replica on OUTN keeps the VDD rule
    ("follower_main_and_replica", ["OUTP"], "pmos at (11.000, 0.500) um has its n+ ring tied to OUTN, not VDD"),
])
def test_faulty_follower_ring_is_reported(followers, capsys, name, bodies, fault):
    code, _, _, failures = run(capsys, followers / f"{name}.gds", name, bodies)
    assert (code, failures) == (1, [fault])


@pytest.mark.parametrize("name", ["follower_ring", "follower_and_mirror"])
def test_follower_checked_without_body_wants_vdd(followers, capsys, name):
    code, _, _, failures = run(capsys, followers / f"{name}.gds", name)
    assert (code, failures) == (1, [f"pmos {AT_ORIGIN} has its n+ ring tied to OUTP, not VDD"])


@pytest.mark.parametrize("name, bodies, message", [
    ("follower_ring", ["OUTQ"], "has no OUTQ label on metal in the cell itself"),
    ("follower_ring", ["OUTP", "OUTQ"], "has no OUTQ label on metal in the cell itself"),
    # TAP labels the gate, which no diffusion touches
    ("follower_ring", ["TAP"], "has no pmos with its source or drain on TAP, so --body TAP names no follower"),
    ("follower_mirror_only", ["OUTP"], "has 1 pmos on OUTP, each with VDD on its other side, so --body OUTP names no follower"),
    ("follower_ring", ["VDD"], "--body VDD names a supply"),
    ("nmos_ring", ["OUTP"], "has no OUTP label on metal in the cell itself"),
])
def test_body_that_names_no_follower_fails(cases, followers, capsys, name, bodies, message):
    folder = followers if name.startswith("follower") else cases
    code, out, err, _ = run(capsys, folder / f"{name}.gds", name, bodies)
    assert (code, out) == (2, "")
    assert err.startswith("rings: ERROR ") and message in err


def test_body_on_missing_or_garbled_gds_fails(capsys, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file" * 8)
    code, _, err, _ = run(capsys, tmp_path / "absent.gds", "absent", ["OUTP"])
    assert code == 2 and "absent.gds: no such file" in err
    code, _, err, _ = run(capsys, garbled, "garbled", ["OUTP"])
    assert code == 2 and "unreadable GDS" in err


def test_body_without_a_net_is_refused(followers, capsys):
    with pytest.raises(SystemExit) as stop:
        rings.main([str(followers / "follower_ring.gds"), "follower_ring", "--body"])
    output = capsys.readouterr()
    print(f"rings: exit {stop.value.code}\n{output.err}")
    assert stop.value.code == 2 and "--body: expected one argument" in output.err
