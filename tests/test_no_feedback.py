# No-feedback sweep reader and hand estimate

import pytest

from conftest import CASES
from drylay.checks import no_feedback


def test_sweep_is_read():
    columns = no_feedback.read_sweep(CASES / "no_feedback_up.txt")
    print(f"no-feedback: read {len(columns['v(inp)'])} points")
    assert columns["v(inp)"] == [1.648, 1.649, 1.650, 1.651, 1.652]
    assert columns["v(out)"][2] == 1.0


@pytest.mark.parametrize("case, expected", [
    ("no_feedback_garbled.txt", ":3: unreadable value '2.55#0000000e+00'"),
    ("no_feedback_short_row.txt", ":3: 5 values for 6 columns"),
    ("no_feedback_no_n7.txt", "no column v(xdut.n7)"),
    ("absent.txt", "cannot read the sweep"),
])
def test_bad_sweep_fails(case, expected):
    with pytest.raises(no_feedback.SweepError) as error:
        no_feedback.read_sweep(CASES / case)
    print(f"no-feedback: {case} refused: {error.value}")
    assert expected in str(error.value)


def test_empty_sweep_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(no_feedback.SweepError, match="empty sweep"):
        no_feedback.read_sweep(tmp_path / "empty.txt")


def test_header_only_fails(tmp_path):
    text = (CASES / "no_feedback_up.txt").read_text().split("\n")
    (tmp_path / "header.txt").write_text("\n".join(text[:2]) + "\n")
    with pytest.raises(no_feedback.SweepError, match="fewer than two points"):
        no_feedback.read_sweep(tmp_path / "header.txt")


# OUT crosses 1.65 V between INP = 1.650 V (OUT 1.0 V) and 1.651 V (OUT 3.0 V):
# share (1.65 - 1.0) / (3.0 - 1.0) = 0.325, so INP = 1.650325 V and N7 = 1.0 + 0.325 * 0.4 = 1.13 V.
def test_crossing_is_interpolated():
    columns = no_feedback.read_sweep(CASES / "no_feedback_up.txt")
    point = no_feedback.crossing(columns, "v(out)", 1.65, "case")
    print(f"no-feedback: OUT crossing at {point.inp:.6f} V")
    assert point.inp == pytest.approx(1.650325, abs=1e-9)
    assert point.values["v(xdut.n7)"] == pytest.approx(1.13, abs=1e-9)
    assert point.values["v(xdut.n3)"] == pytest.approx(2.55535, abs=1e-9)


# v(N3) - v(N4) runs 10, 6, 2, -2, -6 mV, so it crosses zero half way from 1.650 to 1.651 V
def test_core_trip_is_interpolated():
    columns = no_feedback.read_sweep(CASES / "no_feedback_up.txt")
    assert no_feedback.core_trip(columns, "case") == pytest.approx(1.6505, abs=1e-9)


def test_no_crossing_fails():
    columns = no_feedback.read_sweep(CASES / "no_feedback_flat.txt")
    with pytest.raises(no_feedback.SweepError, match="never crosses"):
        no_feedback.crossing(columns, "v(out)", 1.65, "case")
    with pytest.raises(no_feedback.SweepError, match="difference never crosses"):
        no_feedback.core_trip(columns, "case")


def test_two_crossings_fail():
    columns = no_feedback.read_sweep(CASES / "no_feedback_two_crossings.txt")
    with pytest.raises(no_feedback.SweepError, match="crosses 1.65 V 3 times"):
        no_feedback.crossing(columns, "v(out)", 1.65, "case")


@pytest.mark.parametrize("distance", [0.99e-3, -0.99e-3, 0.0])
def test_core_trip_inside_limit_passes(distance):
    assert no_feedback.check_core(1.65 + distance, 1.65, "case") == pytest.approx(distance)


@pytest.mark.parametrize("distance", [1.01e-3, -1.01e-3])
def test_core_trip_past_limit_fails(distance):
    with pytest.raises(no_feedback.SweepError, match="beyond 1 mV"):
        no_feedback.check_core(1.65 + distance, 1.65, "case")


# Early voltages 100, 100 and 10 V, gm / ids 20 per V, at the OUT crossing of the case:
# e7 = ((3.3 - 1.13) - (3.3 - 2.55535)) / 100 = 0.0142535
# e8 = ((3.3 - 0.68) - (3.3 - 2.55465)) / 100 = 0.0187465
# e10 = (1.13 - 0.68) / 10 = 0.045
# (1.0187465 * 1.045 / 1.0142535 - 1) / 20 = 0.0496292 / 20 = 2.4815 mV
def test_hand_offset_matches_hand_calculation():
    figures = no_feedback.read_operating((CASES / "no_feedback_operating.txt").read_text())
    columns = no_feedback.read_sweep(CASES / "no_feedback_up.txt")
    point = no_feedback.crossing(columns, "v(out)", 1.65, "case")
    estimate = no_feedback.hand_offset(figures, point.values, 3.3)
    print(f"no-feedback: hand estimate {estimate * 1e3:.4f} mV")
    assert estimate == pytest.approx(2.4815e-3, abs=1e-7)


def test_missing_operating_figure_fails():
    text = (CASES / "no_feedback_operating.txt").read_text().replace("gds10 = ", "gds1O = ")
    with pytest.raises(no_feedback.SweepError, match="no operating figure gds10"):
        no_feedback.read_operating(text)


@pytest.mark.parametrize("value, expected", [("6.0e-0x", "unreadable operating figure"),
                                             ("-6.0e-08", "is not a positive number"),
                                             ("nan", "is not a positive number")])
def test_bad_operating_figure_fails(value, expected):
    text = (CASES / "no_feedback_operating.txt").read_text().replace("6.000000000000e-08", value)
    with pytest.raises(no_feedback.SweepError, match=expected):
        no_feedback.read_operating(text)


def test_empty_output_fails():
    with pytest.raises(no_feedback.SweepError, match="no operating figure ids1"):
        no_feedback.read_operating("")
