# Monte Carlo and crossing studies

import importlib.util
import math

import pytest

from conftest import CASES, ROOT

FIXTURES = ROOT / "tests" / "fixtures"
NOMINAL = FIXTURES / "dc_allcorners_d11bb09.txt"
SIGNOFF_VALUES = FIXTURES / "signoff_values_tt_27_3v3_2_samples.csv"
# sign-off's two samples on the netlists of the current sizing table
SIGNOFF_DRAWS = FIXTURES / "signoff_values_tt_27_3v3_2_samples_5e15dae.csv"
SIGNOFF_POINT = "tt temp=27.0 vcm=1.65 vdd=3.3"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "study" / "monte_carlo" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


monte_carlo = load("monte_carlo")
crossings = load("crossings")
runs = monte_carlo.runs

SUMMARY = dict(width_low=50.0, width_high=70.0, centre_bound=10.0)


# Statistics

def test_mean_and_sigma_match_hand_calculation():
    # widths 60, 70 and 60 mV: mean 63.333, squares about it 11.11 + 44.44 + 11.11 = 66.67, /2, root 5.7735
    mean, sigma = runs.mean_sigma([60, 70, 60])
    print(f"monte carlo: mean {mean:.4f} mV, sigma {sigma:.4f} mV")
    assert mean == pytest.approx(63.3333, abs=1e-4)
    assert sigma == pytest.approx(5.7735, abs=1e-4)


def test_summary_matches_hand_calculation():
    # centres -2, -4 and -6 mV: mean -4, sigma 2, abs(mean) + 3 sigma 10
    row = runs.summarize([60, 70, 60], [-2, -4, -6])
    assert row["samples"] == 3
    assert row["width_low"] == pytest.approx(63.3333 - 3 * 5.7735, abs=1e-3)
    assert row["width_high"] == pytest.approx(63.3333 + 3 * 5.7735, abs=1e-3)
    assert (row["width_min"], row["width_max"]) == (60, 70)
    assert row["centre_mean"] == pytest.approx(-4)
    assert row["centre_sigma"] == pytest.approx(2)
    assert row["centre_bound"] == pytest.approx(10)


@pytest.mark.parametrize("widths, centres", [([60], [0]), ([60, math.nan], [0, 1]), ([60, 61], [0])])
def test_too_few_or_bad_samples_fail(widths, centres):
    with pytest.raises(ValueError):
        runs.summarize(widths, centres)


@pytest.mark.parametrize("change, missed", [
    (dict(width_low=40.0), None),
    (dict(width_low=39.99), "below 40"),
    (dict(width_high=80.0), None),
    (dict(width_high=80.01), "above 80"),
    (dict(centre_bound=20.0), None),
    (dict(centre_bound=20.01), "above 20"),
])
def test_limits_of_the_summary(change, missed):
    found = runs.misses(dict(SUMMARY, **change))
    if missed is None:
        assert found == []
    else:
        assert len(found) == 1 and missed in found[0]


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_in_both_orders(order):
    rows = [dict(name="a", width_low=45.0, width_high=75.0, centre_bound=8.0),
            dict(name="b", width_low=44.0, width_high=76.0, centre_bound=9.0)]
    rows = [rows[index] for index in order]
    worst = runs.worst(rows)
    assert [worst[figure]["name"] for figure in ("width_low", "width_high", "centre_bound")] == ["b", "b", "b"]
    rows[0]["width_low"], rows[1]["width_low"] = rows[1]["width_low"], rows[0]["width_low"]
    assert runs.worst(rows)["width_low"]["width_low"] == 44.0


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        runs.worst([])


# Sigma against sign-off's

def test_sampling_tolerance_matches_hand_calculation():
    # relative error of one sigma of 40 samples 1/sqrt(78) = 0.1132; of a difference sqrt(2) times; doubled 0.3203
    assert runs.sampling_tolerance(40, 40) == pytest.approx(0.3203, abs=1e-4)


@pytest.mark.parametrize("other, agree", [(4.27, True), (4.30, False), (2.26, True), (2.23, False), (3.1, True)])
@pytest.mark.parametrize("swap", [False, True])
def test_sigmas_agree_just_inside_and_past(other, agree, swap):
    # 3.1 mV and x agree while abs(x - 3.1) <= 0.3203 (x + 3.1) / 2, from 2.244 to 4.282 mV
    first, second = (other, 3.1) if swap else (3.1, other)
    found, difference, allowed = runs.sigmas_agree(first, 40, second, 40)
    assert found is agree
    assert difference == pytest.approx(abs(other - 3.1))


@pytest.mark.parametrize("first, second", [(0.0, 3.1), (3.1, -1.0)])
def test_sigma_of_zero_fails(first, second):
    with pytest.raises(ValueError):
        runs.sigmas_agree(first, 40, second, 40)


def test_signoff_values_are_read():
    # sign-off's two samples are 57.1 and 60.9 mV: mean 59.0, sigma 3.8 / sqrt(2) = 2.687
    sigma, count = monte_carlo.read_signoff_values(SIGNOFF_VALUES.read_text(), SIGNOFF_POINT)
    assert count == 2
    assert sigma == pytest.approx(3.8 / math.sqrt(2), abs=1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("50.93898269447337", "5O.9"), "unreadable value"),
    (lambda text: "\n".join(line for line in text.split("\n") if "67.061" not in line), "1 values"),
    (lambda text: text.replace("hysteresis_width_mismatch", "other_row"), "0 values"),
    (lambda text: text.replace("3sigma of 2", "3sigma of two"), "unparsed place"),
    (lambda text: text.split("\n", 1)[1], "header is missing"),
    (lambda text: "", "header is missing"),
])
def test_bad_signoff_values_fail(edit, message):
    with pytest.raises(monte_carlo.ReadError, match=message):
        monte_carlo.read_signoff_values(edit(SIGNOFF_VALUES.read_text()), SIGNOFF_POINT)


def test_signoff_values_at_another_point_fail():
    with pytest.raises(monte_carlo.ReadError, match="0 values"):
        monte_carlo.read_signoff_values(SIGNOFF_VALUES.read_text(), "tt temp=125.0 vcm=1.65 vdd=3.3")


# Sign-off's nominal widths and the points they pick

def test_nominal_grid_is_read():
    widths = monte_carlo.read_nominal(NOMINAL.read_text())
    assert len(widths) == 63
    assert widths[("tt", 27, 3.3)] == 60.7
    assert widths[("ff_res_high", 27, 3.63)] == 55.901


@pytest.mark.parametrize("corner, least, greatest", [
    ("tt", (-40, 2.97), (27, 2.97)),
    ("ss", (-40, 2.97), (125, 2.97)),
    ("ff", (125, 3.63), (27, 2.97)),
    ("sf", (-40, 2.97), (27, 2.97)),
    ("fs", (-40, 2.97), (27, 2.97)),
    ("ss_res_low", (-40, 2.97), (125, 2.97)),
    ("ff_res_high", (-40, 2.97), (27, 2.97)),
])
def test_extreme_points(corner, least, greatest):
    widths = monte_carlo.read_nominal(NOMINAL.read_text())
    assert monte_carlo.extreme_points(widths, corner) == (least, greatest)


@pytest.mark.parametrize("reverse", [False, True])
def test_extreme_points_in_both_orders(reverse):
    grid = [(temp, vdd) for temp in runs.TEMPERATURES for vdd in runs.SUPPLIES]
    values = list(range(60, 69))
    if reverse:
        values.reverse()
    widths = {("tt", *point): float(value) for point, value in zip(grid, values)}
    least, greatest = monte_carlo.extreme_points(widths, "tt")
    assert (least, greatest) == ((grid[-1], grid[0]) if reverse else (grid[0], grid[-1]))


def test_tie_goes_to_first_point():
    grid = [(temp, vdd) for temp in runs.TEMPERATURES for vdd in runs.SUPPLIES]
    widths = {("tt", *point): 60.0 for point in grid}
    assert monte_carlo.extreme_points(widths, "tt") == (grid[0], grid[0])


def edited_nominal(old, new):
    text = NOMINAL.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("text, message", [
    (edited_nominal("width_mv=60.7, centre_mv=0\ndc tt temp=27 vcm=1.65 vdd=3.63",
                    "width_mv=6O.7, centre_mv=0\ndc tt temp=27 vcm=1.65 vdd=3.63"), "no readable"),
    (edited_nominal("dc tt temp=-40 vcm=1.65 vdd=2.97: trip_up", "dc tt temp=-40 vcm=1.65 vdd=2.97 trip_up"), "unparsed"),
    (edited_nominal("dc ss temp=-40 vcm=1.65 vdd=2.97:", "dc ss temp=-40 vcm=1.65 vdd=3.3:"), "appears twice"),
    (edited_nominal("width_mv=59.3, centre_mv=0", "width_mv=nan, centre_mv=0"), "not a number"),
    (NOMINAL.read_text() + "ngspice crashed\n", "unparsed"),
])
def test_bad_nominal_printout_fails(text, message):
    with pytest.raises(monte_carlo.ReadError, match=message):
        monte_carlo.read_nominal(text)


def test_missing_grid_point_fails():
    text = "\n".join(line for line in NOMINAL.read_text().split("\n") if not line.startswith("dc fs temp=125 vcm=1.65 vdd=3.3:"))
    widths = monte_carlo.read_nominal(text)
    with pytest.raises(monte_carlo.ReadError, match="fs: no nominal width at 125 C 3.3 V"):
        monte_carlo.extreme_points(widths, "fs")


# Reading a run

OUTPUT = "trip_up = 1.68\nwidth_mv = 6.0700000000e+01\ncentre_mv = -1.5e+00\n"


def test_figures_are_read():
    assert runs.read_figures(OUTPUT, ("width_mv", "centre_mv"), "case") == {"width_mv": 60.7, "centre_mv": -1.5}


@pytest.mark.parametrize("output, message", [
    ("width_mv = 60.7\n", "centre_mv printed 0 times"),
    (OUTPUT + "width_mv = 61\n", "width_mv printed 2 times"),
    (OUTPUT.replace("-1.5e+00", "-1.5e+0x"), "unreadable centre_mv"),
    (OUTPUT.replace("-1.5e+00", "nan"), "centre_mv = nan is not finite"),
    ("Error: OUT crosses half supply 0 times on the way up in sweep 0\n" + OUTPUT, "OUT crosses half supply 0"),
    ("", "width_mv printed 0 times"),
])
def test_bad_run_output_fails(output, message):
    with pytest.raises(runs.RunError, match=message):
        runs.read_figures(output, ("width_mv", "centre_mv"), "case")


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "NETLISTS", tmp_path)
    with pytest.raises(runs.RunError, match="run make netlists first"):
        runs.deck(runs.DC_BENCH, "case", "tt", "typ", 27, 3.3)


def test_more_than_two_jobs_are_refused():
    with pytest.raises(ValueError):
        runs.run_all(lambda job: job, [1], 3)


# Crossings

def test_crossings_cover_the_named_ones():
    points = crossings.crossings()
    assert len(points) == len(set(points)) == 40
    for point in [("ss", "wcs", -40, 2.97), ("ss", "bcs", -40, 2.97), ("ff", "bcs", 125, 2.97), ("ff", "wcs", 125, 2.97)]:
        assert point in points


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_slower_edge_in_both_orders(order):
    delays = [40.0, 55.0]
    figures = {"delay_rise_ns": delays[order[0]], "delay_fall_ns": delays[order[1]]}
    assert crossings.worst_delay(figures) == (55.0, "fall" if order == [0, 1] else "rise")


@pytest.mark.parametrize("width, centre, delay, missed", [
    (40.0, 0.0, 50.0, None),
    (39.99, 0.0, 50.0, "width 40.0 mV outside"),
    (80.0, 0.0, 50.0, None),
    (80.01, 0.0, 50.0, "width 80.0 mV outside"),
    (60.0, 20.0, 50.0, None),
    (60.0, 20.01, 50.0, "centre +20.0 mV"),
    (60.0, -20.01, 50.0, "centre -20.0 mV"),
    (60.0, 0.0, 100.0, None),
    (60.0, 0.0, 100.01, "delay 100.0 ns"),
])
def test_limits_of_a_crossing(width, centre, delay, missed):
    found = crossings.misses(width, centre, delay)
    if missed is None:
        assert found == []
    else:
        assert len(found) == 1 and missed in found[0]


TRAN = "delay_ns = 3.1e+01\ndelay_ns = 2.5e+01\nvoh_drop_v = 1e-4\nvol_v = 2e-4\n"


def test_tran_is_read():
    figures = crossings.read_tran(TRAN, "case")
    assert (figures["delay_rise_ns"], figures["delay_fall_ns"]) == (31.0, 25.0)
    assert (figures["voh_drop_v"], figures["vol_v"]) == (1e-4, 2e-4)


@pytest.mark.parametrize("old, new, message", [
    ("delay_ns = 2.5e+01\n", "", "delay_ns printed 1 times, not 2"),
    ("delay_ns = 2.5e+01\n", "delay_ns = 2.5e+01\ndelay_ns = 2.6e+01\n", "delay_ns printed 3 times, not 2"),
    ("delay_ns = 2.5e+01", "delay_ns = -2.5e+01", "delay_fall_ns = -25"),
    ("delay_ns = 3.1e+01", "delay_ns = 0", "delay_rise_ns = 0"),
    ("delay_ns = 3.1e+01", "delay_ns = 3.1e+0l", "unreadable delay_ns"),
    ("vol_v = 2e-4\n", "", "vol_v printed 0 times"),
    ("vol_v = 2e-4", "vol_v = 2e-4\nError: OUT crosses half supply 2 times after the rising edge of INP",
     "OUT crosses half supply 2 times"),
])
def test_bad_tran_fails(old, new, message):
    with pytest.raises(runs.RunError, match=message):
        crossings.read_tran(TRAN.replace(old, new), "case")


# Short simulations

def test_tran_bench_matches_hand_calculation(kit_environment, tmp_path):
    # OUT charges 0.1 pF through 100 kohm when high and 300 kohm when low: 10 ns ln 2 and 30 ns ln 2 to half supply
    stand_in = [CASES / "comparator_slow_edges.spice"]
    figures, seconds = crossings.tran_run(tmp_path, "tt", "typ", 27, 3.3, stand_in)
    print(f"tran bench: stand-in delay rise {figures['delay_rise_ns']:.2f} ns, fall {figures['delay_fall_ns']:.2f} ns "
          f"in {seconds:.1f} s")
    assert figures["delay_rise_ns"] == pytest.approx(10 * math.log(2), abs=0.3)
    assert figures["delay_fall_ns"] == pytest.approx(30 * math.log(2), abs=0.3)


def test_samples_repeat_signoff_draws(kit_environment, tmp_path):
    # seeds 1 and 2 of these decks must give sign-off's two samples at tt, 27 C, 3.3 V
    def work(seed):
        return runs.dc_run(tmp_path / f"seed_{seed}", "tt", 27, 3.3, seed=seed)

    results = runs.run_all(work, [1, 2], 2)
    assert not any(isinstance(result, runs.RunError) for result in results), results
    row = runs.summarize([result[0] for result in results], [result[1] for result in results])
    sigma, _ = monte_carlo.read_signoff_values(SIGNOFF_DRAWS.read_text(), SIGNOFF_POINT)
    print(f"monte carlo: seeds 1 and 2 give {[result[:2] for result in results]}, sigma {row['width_sigma']:.3f} "
          f"against sign-off's {sigma:.3f} mV")

    # sign-off's samples are 56.8 and 60.3 mV: mean 58.55, sigma 3.5 / sqrt(2) = 2.475
    assert row["width_sigma"] == pytest.approx(sigma, abs=0.01)
    assert row["width_mean"] == pytest.approx(58.55, abs=0.01)
