# Width Monte Carlo study arithmetic

import importlib.util

import numpy as np
import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("width_mc", ROOT / "study" / "width_mismatch" / "width_mc.py")
width_mc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(width_mc)

OUTPUT = "up                  =  1.680000e+00\ndn                  =  1.620000e+00\n"


def test_trips_are_read():
    assert width_mc.read_trips(OUTPUT, "case") == (1.68, 1.62)


@pytest.mark.parametrize("output, expected", [
    ("dn = 1.62\n", "no crossing for up"),
    ("up = 1.68\n", "no crossing for dn"),
    (OUTPUT + "up_extra = 1.70\n", "second crossing up_extra"),
    ("up = 1.6x\ndn = 1.62\n", "unreadable trip point"),
    ("up = 1.62\ndn = 1.68\n", "is not above lower trip"),
    ("", "no crossing for up"),
])
def test_bad_output_fails(output, expected):
    with pytest.raises(width_mc.SampleError, match=expected):
        width_mc.read_trips(output, "case")


def test_summary_matches_hand_calculation():
    # widths 60, 70 and 60 mV: mean 63.33 mV, sample sigma sqrt(33.33) = 5.774 mV
    # centres 0, +5 and -10 mV from INN = 1.65 V: mean -1.667 mV
    trips = np.array([[1.68, 1.62], [1.69, 1.62], [1.67, 1.61]])
    row = width_mc.summarize("case", trips)
    print(f"width study: {row['width_mean']:.3f} +- {row['width_sigma']:.3f} mV")
    assert row["width_mean"] == pytest.approx(63.333, abs=1e-3)
    assert row["width_sigma"] == pytest.approx(5.7735, abs=1e-3)
    assert row["width_high"] == pytest.approx(63.333 + 3 * 5.7735, abs=1e-3)
    assert row["width_low"] == pytest.approx(63.333 - 3 * 5.7735, abs=1e-3)
    assert row["centre_mean"] == pytest.approx(-1.667, abs=1e-3)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_extremes_in_both_orders(order):
    trips = np.array([[1.68, 1.62], [1.71, 1.63]])[order]
    row = width_mc.summarize("case", trips)
    assert row["width_min"] == pytest.approx(60.0)
    assert row["width_max"] == pytest.approx(80.0)
