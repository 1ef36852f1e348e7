# GDS file limits

import re

import klayout.db as kdb
import pytest

from conftest import BUILT, ROOT
from drylay import build
from drylay.checks import gds



def write_layout(path, tops=("top",)):
    layout = kdb.Layout()
    for name in tops:
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def padded(path, size):
    """Grow a GDS to an exact size with null bytes after its end record."""
    with open(path, "ab") as stream:
        stream.write(b"\0" * (size - path.stat().st_size))
    return path


@pytest.mark.parametrize("name", BUILT)
def test_built_gds_keeps_limits(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    found = gds.problems(str(path))
    print(f"gds: {path.name} {path.stat().st_size if path.exists() else 'missing'} bytes, {found or 'one top cell'}")
    assert found == []


def test_every_gds_in_build_keeps_limits():
    paths = sorted((ROOT / "build").rglob("*.gds"))
    paths = [path for path in paths if "signoff" not in path.parts]
    assert paths, "no GDS under build/; run make first"
    for path in paths:
        found = gds.problems(str(path))
        print(f"gds: {path.relative_to(ROOT)} {found or 'keeps the limits'}")
        assert found == []


def test_size_just_under_limit_passes(tmp_path):
    path = padded(write_layout(tmp_path / "under.gds"), gds.MAX_BYTES - 1)
    assert gds.problems(str(path)) == []


def test_size_at_limit_fails(tmp_path):
    path = padded(write_layout(tmp_path / "at.gds"), gds.MAX_BYTES)
    found = gds.problems(str(path))
    print(f"gds: {found}")
    assert len(found) == 1 and f"{gds.MAX_BYTES} bytes" in found[0]


def test_two_top_cells_fail(tmp_path):
    found = gds.problems(str(write_layout(tmp_path / "two.gds", ("first", "second"))))
    assert len(found) == 1 and "2 top cells (first, second)" in found[0]


def test_no_top_cell_fails(tmp_path):
    found = gds.problems(str(write_layout(tmp_path / "empty.gds", ())))
    assert len(found) == 1 and "0 top cells" in found[0]


def test_missing_gds_fails(tmp_path):
    assert gds.problems(str(tmp_path / "absent.gds")) == [f"{tmp_path / 'absent.gds'}: no such file"]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file" * 8)
    found = gds.problems(str(path))
    assert len(found) == 1 and "unreadable GDS" in found[0]


def test_command_fails_on_no_match(tmp_path, capsys):
    assert gds.main([str(tmp_path / "*.gds")]) == 1
    assert "no file matches" in capsys.readouterr().err


def test_makefile_draws_the_ring_cells_from_the_ring_table():
    """The Makefile's AGC_CELLS are the cells that the build reads from the second ring's sizing table."""
    text = (ROOT / "Makefile").read_text()
    found = re.search(r"(?m)^AGC_CELLS := (.*)$", text)
    assert found, "the Makefile names no AGC_CELLS"
    print(f"gds: AGC_CELLS {found[1].split()}, build.RING_CELLS {list(build.RING_CELLS)}")
    assert found[1].split() == list(build.RING_CELLS)
    assert re.search(r"(?m)^AGC_SIZES := " + re.escape(build.TABLES["agc"]) + "$", text)
