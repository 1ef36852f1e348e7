# Square-wave study: trips, agreement, delay and power law

import argparse
import importlib.util
import math

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("square_wave", ROOT / "study" / "square_wave" / "square_wave.py")
square_wave = importlib.util.module_from_spec(spec)
spec.loader.exec_module(square_wave)

HALF = 1.65


def ramp_wave(levels, out):
    """A wave one microsecond a point, INP at the given levels and OUT at the given values."""
    return [index * 1e-6 for index in range(len(levels))], list(levels), list(out)


def trip(edge, inp, step=1e-5):
    return dict(edge=edge, time=0.0, inp=inp, step=step)


# Trip extraction

@pytest.mark.parametrize("window, upper_step, lower_step", [(0.4e-6, 0.001, 0.002), (1.5e-6, 0.001, 0.05)])
def test_trip_is_interpolated_where_out_crosses_half_supply(window, upper_step, lower_step):
    # OUT rises from 0 to 2.2 V while INP goes from 1.680 to 1.681 V, so 1.65 V is three quarters of the way;
    # it falls from 2.2 to 1.1 V while INP goes from 1.621 to 1.619 V, so 1.65 V is half way
    time_points, inp, out = ramp_wave([1.679, 1.680, 1.681, 1.700, 1.650, 1.621, 1.619, 1.600],
                                      [0.0, 0.0, 2.2, 3.3, 3.3, 2.2, 1.1, 0.0])
    trips = square_wave.square_wave_trips(time_points, inp, out, HALF, 0.0, window)
    print(f"square wave: extracted {[(found['edge'], round(found['inp'], 6)) for found in trips]}")
    assert [found["edge"] for found in trips] == ["upper", "lower"]
    assert trips[0]["inp"] == pytest.approx(1.68075, abs=1e-12)
    assert trips[1]["inp"] == pytest.approx(1.620, abs=1e-12)
    assert trips[0]["time"] == pytest.approx(1.75e-6)
    assert trips[1]["time"] == pytest.approx(5.5e-6)
    assert trips[0]["step"] == pytest.approx(upper_step)
    assert trips[1]["step"] == pytest.approx(lower_step)


def test_crossings_before_the_start_are_left_out():
    time_points, inp, out = ramp_wave([1.6, 1.7, 1.6, 1.7], [0.0, 3.3, 0.0, 3.3])
    trips = square_wave.square_wave_trips(time_points, inp, out, HALF, 1.5e-6, 1e-6)
    assert [found["edge"] for found in trips] == ["lower", "upper"]


def test_out_rising_on_a_falling_input_is_refused():
    time_points, inp, out = ramp_wave([1.7, 1.69, 1.68], [0.0, 0.0, 3.3])
    with pytest.raises(square_wave.RunError, match="OUT rises .* while INP is not rising"):
        square_wave.square_wave_trips(time_points, inp, out, HALF, 0.0, 1e-6)


def test_two_rising_crossings_in_a_row_are_refused():
    time_points, inp, out = ramp_wave([1.60, 1.64, 1.68, 1.70, 1.72, 1.74], [0.0, 0.0, 3.3, 3.3, 1.0, 3.3])
    inp[4] = 1.73
    out[4] = 1.0
    with pytest.raises(square_wave.RunError):
        square_wave.square_wave_trips(time_points, inp, out, HALF, 0.0, 1e-6)


@pytest.mark.parametrize("count, step, message", [
    (3, 0.05e-3, "3 crossings of half supply in the kept periods, expected 4"),
    (0, 0.05e-3, "0 crossings"),
    (4, 0.1001e-3, "INP moved 0.100 mV in one step"),
])
def test_wrong_count_or_coarse_step_is_refused(count, step, message):
    trips = [trip("upper" if index % 2 == 0 else "lower", HALF, step) for index in range(count)]
    with pytest.raises(square_wave.RunError, match=message):
        square_wave.check_trips(trips, 4, "case")


def test_step_at_the_resolution_passes():
    square_wave.check_trips([trip("upper", HALF, 0.1e-3), trip("lower", HALF, 0.0999e-3)], 2, "case")


# Agreement with the dc bench

DC = {"upper": 1.68, "lower": 1.62}


def test_difference_inside_the_limit_agrees():
    worst, difference, agrees = square_wave.agreement([trip("upper", 1.68 + 1.999e-3), trip("lower", 1.62)], DC)
    assert agrees and difference == pytest.approx(1.999e-3)


@pytest.mark.parametrize("edge, inp", [("upper", 1.68 + 2.001e-3), ("lower", 1.62 - 2.001e-3)])
def test_difference_just_past_the_limit_fails(edge, inp):
    worst, difference, agrees = square_wave.agreement([trip("upper", 1.68), trip(edge, inp)], DC)
    print(f"square wave: {edge} trip {difference * 1e3:+.3f} mV from the dc bench, agrees {agrees}")
    assert not agrees and worst["edge"] == edge


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_picks_the_largest_difference_in_both_orders(order):
    trips = [trip("upper", 1.68 + 0.5e-3), trip("lower", 1.62 - 1.5e-3), trip("upper", 1.68 + 1.2e-3)][::order]
    worst, difference, agrees = square_wave.agreement(trips, DC)
    assert worst["edge"] == "lower" and difference == pytest.approx(-1.5e-3) and agrees


def test_agreement_without_trips_or_dc_trip_fails():
    with pytest.raises(square_wave.RunError, match="no square-wave trips"):
        square_wave.agreement([], DC)
    with pytest.raises(square_wave.RunError, match="no DC trip for the lower edge"):
        square_wave.agreement([trip("lower", 1.62)], {"upper": 1.68})


# Waveform file

def test_waveform_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(inp) v(out)\n 0.0 0.0 0.0\n 1e-6 1.0e-3 2.5e-3\n")
    assert square_wave.read_waveform(path) == [[0.0, 1e-6], [0.0, 1e-3], [0.0, 2.5e-3]]


@pytest.mark.parametrize("text, message", [
    (None, "no waveform"),
    ("", "header"),
    ("time v(inp)\n0 0\n1 1\n", "header"),
    ("time v(inp) v(out)\n0 0 0\n1e-6 0.1 nan\n", "three finite values"),
    ("time v(inp) v(out)\n0 0 0\n1e-6 0.1\n", "three finite values"),
    ("time v(inp) v(out)\n0 0 0\n1e-6 0.1 0.2x\n", "does not parse"),
    ("time v(inp) v(out)\n0 0 0\n2e-6 0.1 0\n1e-6 0.2 0\n", "time runs backwards"),
    ("time v(inp) v(out)\n0 0 0\n", "fewer than two points"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(square_wave.RunError, match=message):
        square_wave.read_waveform(path)


@pytest.mark.parametrize("found", [{}, {"delay_rise": "failed"}, {"delay_rise": "4.1e-0x"}])
def test_missing_or_garbled_figure_fails(found):
    with pytest.raises(square_wave.RunError, match="case: no value for delay_rise"):
        square_wave.number(found, "delay_rise", "case")


# Input wave

def test_dense_points_lie_on_the_edges():
    points = square_wave.square_wave_points(3.3, 1e-3, 1e-3, 3, 0.05, 0.05e-3, dense_from=1)
    times = [moment for moment, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    dense = [(moment, value) for moment, value in points if 0 < value < 3.3]
    print(f"square wave: {len(points)} points, {len(dense)} on the edges")
    assert len(dense) == 4 * 1001
    for moment, value in dense:
        phase = moment % 4e-3
        expected = (phase - 1e-3) * 3.3e3 if phase < 2e-3 else 3.3 - (phase - 3e-3) * 3.3e3
        assert value == pytest.approx(expected, abs=1e-9)
    rising = [value for moment, value in dense if moment % 4e-3 < 2e-3]
    assert min(rising) == pytest.approx(1.65) and max(rising) == pytest.approx(1.70)
    assert max(abs(later - earlier) for earlier, later in zip(rising, rising[1:1001])) <= 0.05e-3 + 1e-12


# Delay

@pytest.mark.parametrize("rise, fall, expected", [(30e-9, 50e-9, ("fall", 50e-9)), (50e-9, 30e-9, ("rise", 50e-9))])
def test_larger_delay_is_picked_in_both_orders(rise, fall, expected):
    assert square_wave.worst_delay(rise, fall) == expected


@pytest.mark.parametrize("rise, fall", [(None, 30e-9), (30e-9, math.nan), (0.0, 30e-9), (30e-9, -1e-9)])
def test_missing_delay_fails(rise, fall):
    with pytest.raises(square_wave.RunError, match="delay is not a positive number"):
        square_wave.worst_delay(rise, fall)


def test_exponent_of_a_hand_made_power_law():
    # 40 ns at 2 uA, going as the current to the power -0.6
    currents = [2e-6 / 2 ** step for step in range(7)]
    delays = [40e-9 * (current / 2e-6) ** -0.6 for current in currents]
    exponent, factor = square_wave.fit_power_law(currents, delays)
    print(f"square wave: fitted exponent {exponent:.6f}, factor {factor:.4g}")
    assert exponent == pytest.approx(-0.6, abs=1e-9)
    assert factor * (1e-6) ** exponent == pytest.approx(40e-9 * 2 ** 0.6, rel=1e-9)


def test_exponent_of_two_unequal_slopes_lies_between_them():
    currents = [1.0, 0.5, 0.25]
    delays = [1.0, 2 ** 0.5, 2 ** 0.5 * 2 ** 0.9]
    exponent, _ = square_wave.fit_power_law(currents, delays)
    assert -0.9 < exponent < -0.5


@pytest.mark.parametrize("currents, delays", [
    ([1e-6], [40e-9]),
    ([1e-6, 0.5e-6], [40e-9]),
    ([1e-6, 0.0], [40e-9, 60e-9]),
    ([1e-6, 0.5e-6], [40e-9, -60e-9]),
    ([1e-6, 1e-6], [40e-9, 60e-9]),
])
def test_power_law_refuses_bad_input(currents, delays):
    with pytest.raises(square_wave.RunError):
        square_wave.fit_power_law(currents, delays)


# Short run on the behavioural stand-in

def test_stand_in_square_wave_agrees_with_the_dc_bench(tmp_path):
    args = argparse.Namespace(run_dir=tmp_path, edge=1e-3, hold=0.2e-3, periods=3, discard=1, band=0.05,
                              inp_step=0.05e-3, max_step=10e-6, window_time=1e-6)
    row = square_wave.run_square(args, "tt", 27, 3.3, includes=[CASES / "comparator_schmitt_rc.spice"])
    square_wave.print_square(row)
    upper = [found["inp"] for found in row["trips"] if found["edge"] == "upper"]
    lower = [found["inp"] for found in row["trips"] if found["edge"] == "lower"]
    assert len(upper) == 2 and len(lower) == 2
    # the stand-in switches about 17 mV each side of INN and settles in a few ns
    assert all(0.010 < value - 1.65 < 0.020 for value in upper)
    assert all(-0.020 < value - 1.65 < -0.010 for value in lower)
    assert row["agrees"] and abs(row["difference"]) < 0.2e-3
