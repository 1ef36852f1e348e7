# Wide-metal spacing

import subprocess
import sys

import klayout.db as kdb
import pytest

from cases import panel, wide_space_cases
from conftest import BUILT, ROOT
from drylay import tech
from drylay.checks import wide_space

RULE_NAMES = {rule.name for rule in wide_space.RULES}
SWEEPS = wide_space_cases.sweep_cases()
CASES = list(SWEEPS) + list(wide_space_cases.SHAPES)

# cases that the kit's deck judges otherwise than this check
KIT_MISSES = {
    "jogged_neighbour": "the kit measures the run edge by edge (projection_limits), so a neighbour with a 10 nm step "
                        "gives two 0.6 um runs instead of one 1.2 um run below 0.22 um",
    "jogged_wide_side": "the kit measures the run edge by edge, so a 5 nm step in the wide line's side splits "
                        "its 1.2 um run into two 0.6 um runs",
    "facing_line_end": "the kit's separation of Metal1 from its own wide part, shielded by default, finds nothing "
                       "when both lines are wide, because their coincident edges shield each other",
    "two_wide_lines": "the kit's separation of Metal1 from its own wide part, shielded by default, finds nothing "
                      "when both lines are wide, because their coincident edges shield each other",
}


@pytest.fixture(scope="module")
def cases_gds(tmp_path_factory):
    path = wide_space_cases.write(tmp_path_factory.mktemp("wide_space") / "wide_space_cases.gds")
    print(f"wide_space: drew {len(CASES)} cases into {path}")
    return path


@pytest.fixture(scope="module")
def kit_failed(cases_gds):
    """Cases that hold a wide-spacing marker of the kit's deck, run on all cases placed on one panel."""
    folder = cases_gds.parent
    panel_gds = panel.write_panel(cases_gds, CASES, folder / "panel.gds")
    markers = panel.run_deck(panel_gds, "panel", "metal1 metaln topmetal2", "flat", folder)
    return panel.failed_cases(markers, CASES, RULE_NAMES)


def measured(path, name):
    result = wide_space.measure(str(path), name)
    for line in wide_space.report(result):
        print(line)
    return result


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "drylay.checks.wide_space", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def built(name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make first")
    return path


@pytest.mark.parametrize("name", list(SWEEPS))
def test_sweep(cases_gds, name):
    rule, width, space, run, fails = SWEEPS[name]
    print(f"wide_space: {name}: {rule.layer} line {width:.3f} um wide, neighbour {space:.3f} um away over {run:.3f} um")
    result = measured(cases_gds, name)
    assert result.passed == (not fails)
    if fails:
        assert [(violation.rule, violation.space, violation.length) for violation in result.violations] == \
            [(rule.name, pytest.approx(space), pytest.approx(run))]


def test_violation_figures(cases_gds):
    # M1.e: line 0.305 um wide, neighbour 0.22 - 0.005 = 0.215 um away over 1.0 + 0.5 = 1.5 um,
    # in the gap from y = 0.305 to 0.305 + 0.215 = 0.52 and x = 1.0 to 2.5
    result = measured(cases_gds, "M1e_space_inside")
    (violation,) = result.violations
    assert (violation.space, violation.length, violation.margin) == pytest.approx((0.215, 1.5, -0.005))
    assert violation.box == pytest.approx((1.0, 0.305, 2.5, 0.52))


def test_margin_against_hand_calculation(cases_gds):
    # neighbour bottom at 0.80, line top at 0.50: 0.80 - 0.50 = 0.30 um, and 0.30 - 0.22 = +0.08 um
    result = measured(cases_gds, "margin_080")
    metal1 = result.layers["Metal1"]
    assert metal1.margin == pytest.approx(0.08)
    assert (metal1.closest.rule, metal1.closest.space, metal1.closest.length) == ("M1.e", pytest.approx(0.30), pytest.approx(2.0))
    assert result.passed


@pytest.mark.parametrize("name, bottom", [("closer_below", -0.26), ("closer_above", 0.5)])
def test_smaller_of_two_margins_is_reported(cases_gds, name, bottom):
    # neighbours 0.30 and 0.26 um away on either side: 0.26 - 0.22 = +0.04 um, in both orders
    result = measured(cases_gds, name)
    closest = result.layers["Metal1"].closest
    assert closest.margin == pytest.approx(0.04)
    assert closest.box[1] == pytest.approx(bottom)


def test_ten_micron_rule_can_set_the_margin(cases_gds):
    # 12 um line, neighbour 0.65 um away over 12 um: M1.e leaves 0.65 - 0.22 = 0.43, M1.f 0.65 - 0.60 = 0.05
    result = measured(cases_gds, "ten_micron_rule_sets_margin")
    closest = result.layers["Metal1"].closest
    assert (closest.rule, closest.margin) == ("M1.f", pytest.approx(0.05))


def test_run_follows_a_stepped_neighbour(cases_gds):
    # 0.6 um at 0.20 and 0.6 um at 0.21, all below 0.22: one run of 1.2 um
    result = measured(cases_gds, "jogged_neighbour")
    assert [(violation.space, violation.length) for violation in result.violations] == [pytest.approx((0.20, 1.2))]
    # the least the largest space over a 1 um window can be is 0.21, so 0.01 um short
    assert result.layers["Metal1"].margin == pytest.approx(-0.01)


def test_run_follows_a_stepped_wide_line(cases_gds):
    # 0.6 um at 0.215 and 0.6 um at 0.210
    result = measured(cases_gds, "jogged_wide_side")
    assert [(violation.space, violation.length) for violation in result.violations] == [pytest.approx((0.21, 1.2))]


def test_notch_breaks_the_run(cases_gds):
    # 0.6 um at 0.20, 0.2 um at 0.30, 0.6 um at 0.20: no stretch over 1 um stays below 0.22, and
    # every window over 1 um takes in the notch, so the margin is 0.30 - 0.22 = +0.08
    result = measured(cases_gds, "notched_neighbour")
    assert result.passed
    assert result.layers["Metal1"].margin == pytest.approx(0.08)


def test_run_is_limited_by_the_wide_line(cases_gds):
    short = measured(cases_gds, "short_wide_line")
    long = measured(cases_gds, "long_wide_line")
    assert short.passed
    assert [violation.length for violation in long.violations] == [pytest.approx(1.005)]


@pytest.mark.parametrize("name", ["facing_line_end", "two_wide_lines"])
def test_two_wide_lines_give_one_violation(cases_gds, name):
    result = measured(cases_gds, name)
    assert len(result.violations) == 1
    assert result.violations[0].space == pytest.approx(0.215)


def test_inductor_region_is_not_checked(cases_gds):
    result = measured(cases_gds, "inside_inductor")
    assert result.passed
    assert result.layers["TopMetal2"].wide["TM2.bR"] == 0


def test_command_passes_and_fails(cases_gds):
    passing = command(cases_gds, "margin_080")
    failing = command(cases_gds, "M2e_space_inside")
    print(passing.stdout + failing.stdout)
    assert passing.returncode == 0 and "smallest margin +0.080 um" in passing.stdout
    assert failing.returncode == 1 and "FAIL M2e_space_inside: M2.e space 0.235 um" in failing.stdout
    assert "at (1.000, 0.395; 2.500, 0.630) um" in failing.stdout


def test_missing_gds_fails(tmp_path):
    with pytest.raises(wide_space.CheckError, match="no such file"):
        wide_space.measure(str(tmp_path / "absent.gds"), "top")
    result = command(tmp_path / "absent.gds", "top")
    print(result.stderr)
    assert result.returncode == 2 and "no such file" in result.stderr


def test_garbled_gds_fails(tmp_path, cases_gds):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a stream file" * 8)
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(cases_gds.read_bytes()[:300])
    for path in (garbled, truncated):
        with pytest.raises(wide_space.CheckError, match="unreadable GDS"):
            wide_space.measure(str(path), "margin_080")
        result = command(path, "margin_080")
        print(result.stderr)
        assert result.returncode == 2 and "unreadable GDS" in result.stderr


def test_missing_cell_fails(cases_gds):
    with pytest.raises(wide_space.CheckError, match="no cell 'absent'"):
        wide_space.measure(str(cases_gds), "absent")
    result = command(cases_gds, "absent")
    print(result.stderr)
    assert result.returncode == 2 and "no cell 'absent'" in result.stderr


def test_non_manhattan_metal_fails(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("slanted")
    points = [kdb.Point(0, 0), kdb.Point(0, 500), kdb.Point(2000, 2500), kdb.Point(2500, 2500), kdb.Point(2500, 0)]
    cell.shapes(layout.layer(*tech.METAL1)).insert(kdb.Polygon(points))
    layout.write(str(tmp_path / "slanted.gds"))
    with pytest.raises(wide_space.CheckError, match="not Manhattan"):
        wide_space.measure(str(tmp_path / "slanted.gds"), "slanted")


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=KIT_MISSES[name])) if name in KIT_MISSES else name
    for name in CASES])
def test_kit_deck_agrees(cases_gds, kit_failed, name):
    result = measured(cases_gds, name)
    print(f"wide_space: the kit's deck {'fails' if name in kit_failed else 'passes'} {name}")
    assert (name in kit_failed) == (not result.passed)


@pytest.mark.parametrize("name", BUILT)
def test_built_primitive(name):
    result = measured(built(name), name)
    assert result.layers["Metal1"].shapes > 0
    assert result.passed


@pytest.mark.parametrize("name", BUILT)
def test_built_primitive_agrees_with_kit(name, tmp_path):
    path = built(name)
    result = measured(path, name)
    markers = [marker for marker in panel.run_deck(path, name, "metal1 metaln topmetal2", "flat", tmp_path)
               if marker[0] in RULE_NAMES]
    print(f"wide_space: the kit's deck gives {len(markers)} wide-spacing markers on {name}")
    assert (not markers) == result.passed
