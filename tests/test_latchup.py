# LU.b substrate tie distance

import math
import random
import subprocess
import sys

import klayout.db as kdb
import pytest

from cases import latchup_cases, panel
from conftest import BUILT, ROOT, has_nmos
from drylay import tech
from drylay.checks import latchup


# cases that the kit's deck judges otherwise than this check
KIT_MISSES = {
    "far_end_20_01": "the kit's LU.b flags only N+ Activ that lies wholly beyond its grown ties (not_interacting), "
                     "so an area that starts within 20 um and ends 20.01 um away passes there",
    "diagonal_20_008": "the kit's LU.b passes N+ Activ that starts within 20 um, however far it reaches",
    "diagonal_small": "the kit grows the ties in 0.5 um steps with octagon corners, which reach 20.23 um along this "
                      "3:4 diagonal (21.66 um at most), so N+ Activ 20.05 to 20.26 um away passes there",
    "ridge_20_01": "the kit's LU.b passes N+ Activ that starts within 20 um, however far it reaches",
    "nmos_far_drain": "the kit's LU.b passes N+ Activ that starts within 20 um, however far it reaches",
    "tie_without_contact": "the kit counts p+ Activ in PWell as a tie without asking for a contact",
}


@pytest.fixture(scope="module")
def cases_gds(tmp_path_factory):
    path = latchup_cases.write(tmp_path_factory.mktemp("latchup") / "latchup_cases.gds")
    print(f"latchup: drew {len(latchup_cases.CASES)} cases into {path}")
    return path


@pytest.fixture(scope="module")
def kit_failed(cases_gds):
    """Cases that hold an LU.b marker of the kit's deck, run on all cases placed on one panel."""
    folder = cases_gds.parent
    names = list(latchup_cases.CASES)
    panel_gds = panel.write_panel(cases_gds, names, folder / "panel.gds")
    markers = panel.run_deck(panel_gds, "panel", "latchup", "deep", folder)
    return panel.failed_cases(markers, names, {"LU.b"})


def measured(path, name):
    result = latchup.measure(str(path), name)
    for line in latchup.report(result):
        print(line)
    return result


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "drylay.checks.latchup", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


def test_far_end_just_inside_passes(cases_gds):
    # the tie ends at x = 1.0 and spans y 0 to 1, the N+ strip (y 0.2 to 0.8) ends at x = 20.99,
    # so its far end lies 20.99 - 1.0 = 19.99 um away, straight across
    result = measured(cases_gds, "far_end_19_99")
    assert result.worst == pytest.approx(19.99, abs=0.0005)
    assert result.place[0] == pytest.approx(20.99)
    assert result.passed


def test_far_end_just_outside_fails(cases_gds):
    # 21.01 - 1.0 = 20.01 um
    result = measured(cases_gds, "far_end_20_01")
    assert result.worst == pytest.approx(20.01, abs=0.0005)
    assert result.place[0] == pytest.approx(21.01)
    assert not result.passed


def test_area_wholly_beyond_reports_its_far_end(cases_gds):
    # N+ from x = 21.01 to 22.0: the far end is 22.0 - 1.0 = 21.0 um away
    result = measured(cases_gds, "beyond_20_01")
    assert result.worst == pytest.approx(21.0, abs=0.0005)
    assert not result.passed


def test_diagonal_distance_is_euclidean(cases_gds):
    # the far corner (13.0, 16.99) is (12.0, 15.99) from the tie corner (1, 1):
    # sqrt(144 + 255.6801) = sqrt(399.6801) = 19.9920; with 17.01, sqrt(144 + 256.3201) = 20.0080
    inside = measured(cases_gds, "diagonal_19_992")
    outside = measured(cases_gds, "diagonal_20_008")
    assert inside.worst == pytest.approx(19.992, abs=0.0005)
    assert outside.worst == pytest.approx(20.008, abs=0.0005)
    assert inside.passed and not outside.passed
    assert inside.tie_point == pytest.approx((1.0, 1.0))


def test_small_area_on_a_diagonal(cases_gds):
    # far corner (13.18, 17.19), that is (12.18, 16.19) from (1, 1): sqrt(148.3524 + 262.1161) = sqrt(410.4685) = 20.2600
    result = measured(cases_gds, "diagonal_small")
    assert result.worst == pytest.approx(20.260, abs=0.0005)
    assert not result.passed


def test_worst_point_between_two_ties(cases_gds):
    # ties end at x = 0 and start at x = 39.98, so the strip is farthest from both at x = 19.99, 19.99 um away;
    # with the second tie at 40.02 the middle is at 20.01, 20.01 um away
    inside = measured(cases_gds, "ridge_19_99")
    outside = measured(cases_gds, "ridge_20_01")
    assert inside.worst == pytest.approx(19.99, abs=0.0005) and inside.place[0] == pytest.approx(19.99, abs=0.001)
    assert outside.worst == pytest.approx(20.01, abs=0.0005) and outside.place[0] == pytest.approx(20.01, abs=0.001)
    assert inside.passed and not outside.passed


@pytest.mark.parametrize("name, place", [("two_areas_worse_right", 19.0), ("two_areas_worse_left", -18.0)])
def test_worse_of_two_areas_is_reported(cases_gds, name, place):
    # right area ends at 19.0 (19.0 - 1.0 = 18.0 um), left at -16.0 (16.0 um); the second case swaps them
    result = measured(cases_gds, name)
    assert result.areas == 2
    assert result.worst == pytest.approx(18.0, abs=0.0005)
    assert result.place[0] == pytest.approx(place)


def test_nmos_drain_counts_as_n_plus(cases_gds):
    result = measured(cases_gds, "nmos_far_drain")
    assert result.worst == pytest.approx(20.01, abs=0.0005)
    assert not result.passed


@pytest.mark.parametrize("name", ["no_tie", "tie_without_contact", "tie_in_nwell"])
def test_n_plus_without_tie_fails(cases_gds, name):
    result = measured(cases_gds, name)
    assert result.ties == 0 and result.areas == 1
    assert result.worst == math.inf
    assert not result.passed


@pytest.mark.parametrize("name", ["no_n_plus", "n_plus_in_nwell"])
def test_no_n_plus_passes_without_a_distance(cases_gds, name):
    result = measured(cases_gds, name)
    assert result.areas == 0 and result.worst is None
    assert result.passed
    assert "no N+ Activ in PWell" in "\n".join(latchup.report(result))


def test_command_passes_and_fails(cases_gds):
    passing = command(cases_gds, "far_end_19_99")
    failing = command(cases_gds, "far_end_20_01")
    print(passing.stdout + failing.stdout)
    assert passing.returncode == 0 and "worst 19.990 um" in passing.stdout
    assert failing.returncode == 1 and "FAIL far_end_20_01" in failing.stdout
    assert "at (21.010, 0.200) um" in failing.stdout


def test_missing_gds_fails(tmp_path):
    with pytest.raises(latchup.CheckError, match="no such file"):
        latchup.measure(str(tmp_path / "absent.gds"), "top")
    result = command(tmp_path / "absent.gds", "top")
    print(result.stderr)
    assert result.returncode == 2 and "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path, cases_gds):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file" * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(cases_gds.read_bytes()[:300])
    for path in (garbled, truncated):
        with pytest.raises(latchup.CheckError, match="unreadable GDS"):
            latchup.measure(str(path), "far_end_19_99")
        result = command(path, "far_end_19_99")
        print(result.stderr)
        assert result.returncode == 2 and "unreadable GDS" in result.stderr


def test_missing_cell_fails(cases_gds):
    with pytest.raises(latchup.CheckError, match="no cell 'absent'"):
        latchup.measure(str(cases_gds), "absent")
    result = command(cases_gds, "absent")
    print(result.stderr)
    assert result.returncode == 2 and "no cell 'absent'" in result.stderr


def test_non_manhattan_n_plus_fails(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("slanted")
    latchup_cases.tie(cell, 0.0, 0.0, 1.0, 1.0)
    points = [kdb.Point(3000, 0), kdb.Point(3000, 1000), kdb.Point(4000, 2000), kdb.Point(4000, 0)]
    cell.shapes(layout.layer(*tech.ACTIV)).insert(kdb.Polygon(points))
    layout.write(str(tmp_path / "slanted.gds"))
    with pytest.raises(latchup.CheckError, match="not Manhattan"):
        latchup.measure(str(tmp_path / "slanted.gds"), "slanted")


@pytest.mark.parametrize("seed", range(8))
def test_search_against_dense_sampling(seed):
    # the distance to a tie changes by at most the step between samples, so the true worst lies
    # between the best sample and that plus half a diagonal step
    generator = random.Random(seed)
    ties, n_plus = kdb.Region(), kdb.Region()
    for _ in range(generator.randint(1, 4)):
        x, y = generator.randrange(0, 30000, 5), generator.randrange(0, 30000, 5)
        ties.insert(kdb.Box(x, y, x + generator.randrange(200, 6000, 5), y + generator.randrange(200, 6000, 5)))
    for _ in range(generator.randint(1, 4)):
        x, y = generator.randrange(0, 30000, 5), generator.randrange(0, 30000, 5)
        n_plus.insert(kdb.Box(x, y, x + generator.randrange(200, 9000, 5), y + generator.randrange(200, 9000, 5)))
    ties.merge()
    n_plus = (n_plus - ties).merged()
    worst, point, _ = latchup.worst_distance(n_plus, ties)

    # sample every rectangle on a 41 x 41 grid
    segments = [(edge.p1.x, edge.p1.y, edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y,
                 (edge.p2.x - edge.p1.x) ** 2 + (edge.p2.y - edge.p1.y) ** 2) for edge in ties.edges().each()]
    sampled, slack = 0.0, 0.0
    for rectangle in n_plus.decompose_trapezoids_to_region().each():
        box = rectangle.bbox()
        slack = max(slack, math.hypot(box.width(), box.height()) / 80)
        for column in range(41):
            for row in range(41):
                x, y = box.left + box.width() * column / 40, box.bottom + box.height() * row / 40
                sampled = max(sampled, min(latchup._segment_distance(x, y, segment) for segment in segments))
    print(f"latchup: seed {seed}: search {worst:.2f} nm at {point}, samples {sampled:.2f} nm, slack {slack:.2f} nm")
    assert sampled - 1e-6 <= worst <= sampled + slack + 1e-6
    assert min(latchup._segment_distance(*point, segment) for segment in segments) == pytest.approx(worst)


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=KIT_MISSES[name])) if name in KIT_MISSES else name
    for name in latchup_cases.CASES])
def test_kit_deck_agrees(cases_gds, kit_failed, name):
    result = measured(cases_gds, name)
    print(f"latchup: the kit's deck {'fails' if name in kit_failed else 'passes'} {name}")
    assert (name in kit_failed) == (not result.passed)


@pytest.mark.parametrize("name", BUILT)
def test_built_primitive(name):
    result = measured(built(name), name)
    # PMOS sit in an NWell and the resistor has no N+ Activ, so only cells with NMOS have areas to judge
    if not has_nmos(name):
        assert result.areas == 0
    else:
        assert result.areas > 0 and result.ties > 0
    assert result.passed


@pytest.mark.parametrize("name", BUILT)
def test_built_primitive_agrees_with_kit(name, tmp_path):
    path = built(name)
    result = measured(path, name)
    markers = [marker for marker in panel.run_deck(path, name, "latchup", "deep", tmp_path) if marker[0] == "LU.b"]
    print(f"latchup: the kit's deck gives {len(markers)} LU.b markers on {name}")
    assert (not markers) == result.passed
