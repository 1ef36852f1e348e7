# Hand analysis forms, trip reader and ramp

import importlib.util
import math
import os

import pytest

from conftest import CASES, ROOT, SIZES
from drylay import analysis, netlist, ngspice

spec = importlib.util.spec_from_file_location("hand_analysis", ROOT / "study" / "hand_analysis" / "hand_analysis.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

SWEEP = (CASES / "hand_analysis_sweep.out").read_text()
BALANCE = (CASES / "hand_analysis_balance.out").read_text()
RUNS = ROOT / "build" / "runs" / "test_analysis"


# Forms against hand calculations

def test_equation_1_by_hand():
    # sqrt(k34 / k12) = sqrt(25 / 100) = 0.5; 1.65 + 0.5 * (2.0 - 1.8) = 1.75 V
    vin = analysis.equation_1(1.65, 100e-6, 25e-6, 2.0, 1.8)
    print(f"equation (1): INP {vin:.4f} V, switching point {analysis.switching_point(1.65, 100e-6, 25e-6)} V")
    assert vin == pytest.approx(1.75, abs=1e-9)
    assert analysis.switching_point(1.65, 100e-6, 25e-6) == 1.65


def test_equation_3_by_hand():
    # (I_D5 / I_D3) sqrt(k34 / k12) dvo = 1.6 * 0.5 * 0.05 V = 0.040 V
    shift = analysis.equation_3(1.6, 100e-6, 25e-6, 0.05)
    print(f"equation (3): shift {shift * 1e3:.2f} mV")
    assert shift == pytest.approx(0.040, abs=1e-9)


def test_strong_inversion_by_hand():
    # sqrt(2 * 4 uA / 200 uA/V2) = sqrt(0.04) = 0.2 V
    # (sqrt(1.6) - 1) / sqrt(2.6) = 0.264911 / 1.612452 = 0.164291; 0.2 V * 0.164291 = 32.858 mV
    half = analysis.strong_half_width(1.6, 4e-6, 200e-6)
    print(f"strong inversion: half-width {half * 1e3:.3f} mV")
    assert half == pytest.approx(32.858e-3, abs=1e-6)


def test_weak_inversion_by_hand():
    # V_T = 1.380649e-23 * 300.15 / 1.602176634e-19 = 25.8649 mV at 27 C
    # n V_T ln(1.6) = 1.25 * 25.8649 mV * 0.470004 = 15.196 mV
    half = analysis.weak_half_width(1.6, 1.25, 27)
    print(f"weak inversion: half-width {half * 1e3:.3f} mV")
    assert analysis.thermal_voltage(27) == pytest.approx(25.8649e-3, abs=1e-7)
    assert half == pytest.approx(15.196e-3, abs=1e-6)


def test_window_by_hand():
    # INN 1.65 V +- 32.858 mV: trips 1.682858 and 1.617142 V, width 65.716 mV, centre 1.65 V
    window = analysis.window(1.65, 32.858e-3)
    assert (window.upper, window.lower) == pytest.approx((1.682858, 1.617142), abs=1e-9)
    assert window.width == pytest.approx(65.716e-3, abs=1e-9)
    assert window.centre == pytest.approx(1.65, abs=1e-12)
    assert analysis.window(1.65, None) == analysis.Window(1.65, 1.65)


# No window where M5/M6 cannot latch

@pytest.mark.parametrize("alpha", [1.0, 0.8])
def test_no_window_at_or_below_one(alpha):
    forms = (analysis.equation_3(alpha, 100e-6, 25e-6, 0.05), analysis.strong_half_width(alpha, 4e-6, 200e-6),
             analysis.weak_half_width(alpha, 1.25, 27))
    print(f"alpha {alpha}: {forms}")
    assert forms == (None, None, None)


def test_small_window_just_above_one():
    # strong: 0.2 V * (sqrt(1.01) - 1) / sqrt(2.01) = 0.2 V * 0.0049876 / 1.417745 = 0.70359 mV
    # weak: 1.25 * 25.8649 mV * ln(1.01) = 1.25 * 25.8649 mV * 0.0099503 = 0.32171 mV
    # equation (3): 1.01 * 0.5 * 0.05 V = 25.25 mV, because it does not shrink near alpha = 1
    strong = analysis.strong_half_width(1.01, 4e-6, 200e-6)
    weak = analysis.weak_half_width(1.01, 1.25, 27)
    shift = analysis.equation_3(1.01, 100e-6, 25e-6, 0.05)
    print(f"alpha 1.01: strong {strong * 1e3:.5f} mV, weak {weak * 1e3:.5f} mV, equation (3) {shift * 1e3:.2f} mV")
    assert strong == pytest.approx(0.70359e-3, abs=1e-8)
    assert weak == pytest.approx(0.32171e-3, abs=1e-8)
    assert shift == pytest.approx(25.25e-3, abs=1e-9)


@pytest.mark.parametrize("call", [
    lambda: analysis.equation_1(1.65, -1e-4, 25e-6, 2.0, 1.8),
    lambda: analysis.equation_3(1.6, 100e-6, 0.0, 0.05),
    lambda: analysis.equation_3(1.6, 100e-6, 25e-6, -0.05),
    lambda: analysis.strong_half_width(math.nan, 4e-6, 200e-6),
    lambda: analysis.weak_half_width(1.6, 0.0, 27),
    lambda: analysis.weak_half_width(1.6, 1.25, None),
])
def test_bad_parameters_fail(call):
    with pytest.raises(analysis.AnalysisError):
        call()


# Trip reader

def test_sweep_is_read():
    # dv_o = (|0.7032148| + |-0.7032148|) / 4 = 0.3516074 V
    sweep = analysis.read_sweep(SWEEP, "case")
    print(f"trip reader: {sweep}")
    assert (sweep.upper, sweep.lower) == (1.679629, 1.620371)
    assert sweep.dvo == pytest.approx(0.3516074, abs=1e-9)
    assert sweep.window.width == pytest.approx(59.258e-3, abs=1e-9)


@pytest.mark.parametrize("output, expected", [
    ("", "no ngspice output"),
    ("\n  \n", "no ngspice output"),
    (SWEEP.replace("1.679629e+00", "1.6796x9e+00"), "unreadable value up"),
    (SWEEP.replace("1.620371e+00", "nan"), "dn = nan is not finite"),
    (SWEEP.replace("up                  =  1.679629e+00\n", ""), "no crossing on the way up"),
    (SWEEP.replace("dn                  =  1.620371e+00\n", ""), "no crossing on the way down"),
    (SWEEP + "up_extra            =  1.700000e+00\n", r"a second crossing \(up_extra\)"),
    (SWEEP + "dn_extra            =  1.600000e+00\n", r"a second crossing \(dn_extra\)"),
    (SWEEP.replace("dvo_dn              =  -7.032148e-01\n", ""), "no value of dvo_dn"),
    (SWEEP[:SWEEP.index("dvo_up")], "no crossing on the way down"),
])
def test_bad_sweep_fails(output, expected):
    with pytest.raises(analysis.AnalysisError, match=expected):
        analysis.read_sweep(output, "case")


def test_balance_is_read():
    # k1 = gm^2 / (4 I_D) = (29.90695 uS)^2 / (4 * 2.019007 uA) = 894.426e-12 / 8.076028e-6 = 110.751 uA/V2
    # k3 = (21.67955 uS)^2 / (4 * 2.019029 uA) = 470.003e-12 / 8.076116e-6 = 58.197 uA/V2
    # n = 0.500006 nA / (15.47651 nS * 25.8649 mV) = 1.24908
    balance = analysis.read_balance(BALANCE, 27, "case")
    print(f"balance: k12 {balance.k12 * 1e6:.3f} uA/V2, k34 {balance.k34 * 1e6:.3f} uA/V2, n {balance.n:.4f}")
    assert balance.k12 == pytest.approx(110.751e-6, rel=1e-4)
    assert balance.k34 == pytest.approx(58.197e-6, rel=1e-4)
    assert balance.beta1 == pytest.approx(2 * 110.751e-6, rel=1e-4)
    assert balance.tail == pytest.approx(4.038014e-6, rel=1e-6)
    assert balance.n == pytest.approx(1.24908, rel=1e-4)


@pytest.mark.parametrize("output, expected", [
    (BALANCE.replace("gm_m3 = 2.167955e-05\n", ""), "no value of gm_m3"),
    (BALANCE.replace("gm_probe = 1.547651e-08", "gm_probe = 0.000000e+00"), "gm_probe is zero"),
    (BALANCE.replace("ids_m2 = 2.019007e-06", "ids_m2 = 2.01.9e-06"), "unreadable value ids_m2"),
    ("", "no ngspice output"),
])
def test_bad_balance_fails(output, expected):
    with pytest.raises(analysis.AnalysisError, match=expected):
        analysis.read_balance(output, 27, "case")


RAMP = analysis.Bench("mos_tt", 27, 3.3)


def test_ramp_is_read():
    # 400 mV in 2 ms is 0.2 V/ms: up at 1.45 + 0.2 * 1.149 = 1.6798 V, down at 1.85 - 0.2 * 1.151 = 1.6198 V
    window = analysis.read_ramp("t_up = 1.149e-03\nt_dn = 3.151e-03\n", RAMP, 2e-3, "case")
    assert (window.upper, window.lower) == pytest.approx((1.6798, 1.6198), abs=1e-9)


@pytest.mark.parametrize("output, expected", [
    ("t_dn = 3.151e-03\n", "no crossing on the way up"),
    ("t_up = 1.149e-03\n", "no crossing on the way down"),
    ("t_up = 1.149e-03\nt_dn = 3.151e-03\nt_extra = 3.5e-03\n", "a second crossing"),
    ("t_up = 2.149e-03\nt_dn = 3.151e-03\n", "not one in each half"),
    ("t_up = 1.149e-03\nt_dn = 1.151e-03\n", "not one in each half"),
    ("t_up = 1.149e-03\nt_dn = x\n", "unreadable value t_dn"),
    ("", "no ngspice output"),
])
def test_bad_ramp_fails(output, expected):
    with pytest.raises(analysis.AnalysisError, match=expected):
        analysis.read_ramp(output, RAMP, 2e-3, "case")


# Picks and limits

@pytest.mark.parametrize("upper, lower", [(1.679, 1.618), (1.678, 1.619)])
def test_largest_trip_error_in_both_orders(upper, lower):
    # errors of 1 and 2 mV on the two trips, in either order: the larger is 2 mV
    error = analysis.compare(analysis.Window(1.680, 1.620), analysis.Window(upper, lower))
    assert error.trip_mv == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("values", [[-3.0, 2.0], [2.0, -3.0]])
def test_largest_keeps_its_sign_in_both_orders(values):
    assert analysis.largest(values) == -3.0


@pytest.mark.parametrize("errors", [
    {"equation (3)": [1200.0, -5.0], "strong inversion": [6.0, 1.0], "weak inversion": [-48.0, -8.0]},
    {"weak inversion": [-8.0, -48.0], "strong inversion": [1.0, 6.0], "equation (3)": [-5.0, 1200.0]},
])
def test_best_form_in_both_orders(errors):
    assert analysis.best_form(errors) == "strong inversion"


def test_best_form_needs_errors():
    with pytest.raises(analysis.AnalysisError):
        analysis.best_form({"strong inversion": []})


@pytest.mark.parametrize("predicted_mv, off", [(60.0 * 1.201, True), (60.0 * 1.199, False),
                                               (60.0 * 0.799, True), (60.0 * 0.801, False)])
def test_off_just_past_twenty_percent(predicted_mv, off):
    swept = analysis.window(1.65, 30e-3)
    error = analysis.compare(analysis.window(1.65, predicted_mv / 2e3), swept)
    print(f"off: {error.width_percent:+.2f} % is {'off' if error.off else 'on'}")
    assert error.off is off


@pytest.mark.parametrize("predicted_mv, off", [(1.01, True), (0.99, False)])
def test_off_where_the_sweep_has_no_window(predicted_mv, off):
    error = analysis.compare(analysis.window(1.65, predicted_mv / 2e3), analysis.window(1.65, None))
    assert math.isnan(error.width_percent)
    assert error.off is off


@pytest.mark.parametrize("upper, lower", [(1.65101, 1.65), (1.65, 1.64899)])
def test_no_feedback_just_past_one_millivolt_fails(upper, lower):
    with pytest.raises(analysis.AnalysisError, match="misses INN"):
        analysis.check_no_feedback(analysis.Window(upper, lower), 1.65)


@pytest.mark.parametrize("upper, lower", [(1.65099, 1.65), (1.65, 1.64901)])
def test_no_feedback_just_inside_one_millivolt_passes(upper, lower):
    analysis.check_no_feedback(analysis.Window(upper, lower), 1.65)


# Study

def test_study_predicts_equation_1_without_feedback():
    balance = analysis.read_balance(BALANCE, 27, "case")
    sweep = analysis.read_sweep(SWEEP, "case")
    assert study.predict(1.65, balance, sweep, None, 27) == {"equation (1)": analysis.Window(1.65, 1.65)}
    assert set(study.predict(1.65, balance, sweep, 1.6, 27)) == set(study.FORMS)


def test_report_without_markers_fails(tmp_path, monkeypatch):
    report = tmp_path / "README.md"
    report.write_text("# Report\n\nno block\n")
    monkeypatch.setattr(study, "REPORT", report)
    with pytest.raises(study.StudyError, match="no single results block"):
        study.write_report(["| a |"])


def test_report_block_is_replaced(tmp_path, monkeypatch):
    report = tmp_path / "README.md"
    report.write_text(f"# Report\n\n{study.START}\nold\n{study.END}\n\nafter\n")
    monkeypatch.setattr(study, "REPORT", report)
    study.write_report(["new"])
    assert report.read_text() == f"# Report\n\n{study.START}\n\nnew\n\n{study.END}\n\nafter\n"


def _fake_study(monkeypatch, no_feedback_upper=1.65, failure=None):
    """Run the study's main on the tt column with every run replaced by the case files."""
    balance = analysis.read_balance(BALANCE, 27, "case")
    swept = {"no_feedback": analysis.Sweep(no_feedback_upper, 1.65, 0.0), "half": analysis.Sweep(1.65, 1.65, 0.0),
             "nominal": analysis.read_sweep(SWEEP, "case"), "double": analysis.Sweep(1.723, 1.577, 0.37)}
    alphas = {"no_feedback": None, "half": 0.8, "nominal": 1.6, "double": 3.2}

    def simulate(run_dir, point, variant, files, step):
        if failure and variant == "nominal":
            raise failure
        return swept[variant], balance if variant == "no_feedback" else None, 0.0

    # let the environment that main sets be restored afterwards
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk"))
    monkeypatch.setattr(study, "write_netlists", lambda folder: ({variant: None for variant in alphas}, alphas))
    monkeypatch.setattr(study, "simulate", simulate)
    return study.main(["--points", "tt"])


def test_study_passes_on_good_runs(monkeypatch):
    assert _fake_study(monkeypatch) == 0


def test_study_fails_when_no_feedback_misses_inn(monkeypatch):
    assert _fake_study(monkeypatch, no_feedback_upper=1.6511) == 1


def test_study_fails_on_a_second_crossing(monkeypatch):
    assert _fake_study(monkeypatch, failure=analysis.AnalysisError("tt 1x: a second crossing (up_extra)")) == 1


def test_study_fails_on_a_failed_run(monkeypatch):
    assert _fake_study(monkeypatch, failure=study.StudyError("tt 1x: ngspice exited with 1")) == 1


# Decks

def test_core_deck_places_the_generated_cells(kit_environment, tmp_path):
    netlist.write_all(["cc_pair", "load_array_no_feedback", "tail_mirror"], str(SIZES), str(tmp_path))
    files = [tmp_path / "cc_pair.spice", tmp_path / "load_array_no_feedback.spice", tmp_path / "tail_mirror.spice"]
    deck = analysis.core_deck(analysis.Bench("mos_ss", 125, 2.97), files, balance=True)
    lines = deck.splitlines()
    print(f"deck: {len(lines)} lines")
    for path in files:
        assert f".include {path.resolve()}" in lines
    for line in (".lib cornerMOShv.lib mos_ss", ".temp 125", "vdd vdd 0 2.97", "vinn inn 0 1.65", "vinp inp 0 1.65",
                 "iref vdd iref 1e-06", "xpair n3 n4 inp inn tail 0 cc_pair",
                 "xload n3 n4 vdd load_array_no_feedback", "xmirror iref tail 0 tail_mirror",
                 "set num_threads=1", "dc vinp 1.45 1.85 0.0001", "dc vinp 1.85 1.45 -0.0001",
                 "xprobe probe probe probe_source 0 sg13_hv_nmos w=2u l=2u ng=1"):
        assert line in lines
    # 1 uA * 8 / 2 of the mirror, shared by 2 * 4 units of the pair, a thousandth of it: 0.5 nA
    assert "iprobe vdd probe 5e-10" in lines
    gm_m3 = next(line for line in lines if line.startswith("let gm_m3 = "))
    assert gm_m3.count("@n.xload.xm3_") == 10 and "nsg13_hv_pmos[gm]" in gm_m3

    # take k at INP = INN, before any sweep moves INP
    assert lines.index("op") < lines.index("dc vinp 1.45 1.85 0.0001")


def test_study_takes_alpha_from_unit_counts(kit_environment, tmp_path):
    # M5/M6 at 8, 16 and 32 half-width units over 10 of M3/M4: alpha 0.8, 1.6 and 3.2
    files, alphas = study.write_netlists(tmp_path)
    print(f"study: alphas {alphas}")
    assert alphas == {"no_feedback": None, "half": 0.8, "nominal": 1.6, "double": 3.2}
    for variant, units in (("half", 8), ("nominal", 16), ("double", 32)):
        text = files[variant][1].read_text()
        assert len(analysis.unit_names(text, "M5")) == len(analysis.unit_names(text, "M6")) == units
        assert len(analysis.unit_names(text, "M3")) == 10
    assert files["no_feedback"][1].name == "load_array_no_feedback.spice"


# Second simulation: a slow ramp of INP against the DC sweep

def test_ramp_agrees_with_sweep(kit_environment):
    out = RUNS / "netlists"
    netlist.write_all(["cc_pair", "load_array", "tail_mirror"], str(SIZES), str(out))
    files = [out / "cc_pair.spice", out / "load_array.spice", out / "tail_mirror.spice"]
    bench = analysis.Bench("mos_tt", 27, 3.3)

    # sweep INP up and down in 0.1 mV steps
    swept = analysis.read_sweep(ngspice.run(RUNS / "sweep", "core.sp", analysis.core_deck(bench, files)),
                                "sweep").window
    print(f"sweep: upper {swept.upper:.5f} V, lower {swept.lower:.5f} V, width {swept.width * 1e3:.2f} mV")

    # ramp INP over the same range in 2 ms each way, at most 0.5 us a step (0.1 mV of INP)
    ramp_time, max_step = 2e-3, 0.5e-6
    ramped = analysis.read_ramp(ngspice.run(RUNS / "ramp", "ramp.sp",
                                            analysis.ramp_deck(bench, files, ramp_time, max_step)),
                                bench, ramp_time, "ramp")
    print(f"ramp: upper {ramped.upper:.5f} V, lower {ramped.lower:.5f} V, width {ramped.width * 1e3:.2f} mV")

    assert swept.width > 40e-3
    assert abs(ramped.width - swept.width) < 1e-3
    assert abs(ramped.upper - swept.upper) < 1e-3
    assert abs(ramped.lower - swept.lower) < 1e-3
