# Verilog-A model check and the model itself

import os

import pytest

from conftest import CASES, ROOT
from drylay.checks import model

WRAPPER = """* comparator model with its own parameters
.subckt comparator INP INN OUT VDD VSS
Nmodel INP INN OUT VDD VSS comparator_va
.model comparator_va comparator {parameters}
.ends
"""


def trip_row(upper_error, lower_error, vdd=3.3, temp=27):
    return model.Row(vdd, temp, (30.35, -30.35), (30.35 + upper_error, -30.35 + lower_error))


def delay_row(rise_error, fall_error, temp=27):
    return model.Row(3.3, temp, (42.342, 49.718), (42.342 + rise_error, 49.718 + fall_error))


def all_rows(trip=(0.0, 0.0), delay=(0.0, 0.0), at=model.REFERENCE):
    """Rows at every point of the check, exact but for the given errors at one point."""
    trips = [trip_row(*(trip if (vdd, temp) == at else (0.0, 0.0)), vdd=vdd, temp=temp)
             for vdd, temp in model.TRIP_POINTS]
    delays = [delay_row(*(delay if (vdd, temp) == at else (0.0, 0.0)), temp=temp) for vdd, temp in model.DELAY_POINTS]
    return trips, delays


# Readers

def test_trips_are_read_from_width_and_centre():
    trips = model.read_trips((CASES / "model_dc.out").read_text(), "case")
    print(f"model: trips {trips}")
    assert trips == pytest.approx((31.35, -29.35), abs=1e-9)


def test_delays_are_read_in_order():
    delays = model.read_delays((CASES / "model_tran.out").read_text(), "case")
    print(f"model: delays {delays}")
    assert delays == pytest.approx((42.34219, 49.71811), abs=1e-9)


def test_run_without_trip_fails():
    with pytest.raises(model.ModelError, match="ngspice said 'Error: OUT crosses half supply 0 times"):
        model.read_trips((CASES / "model_dc_no_trip.out").read_text(), "case")


def test_run_without_trip_or_error_fails():
    text = "\n".join(line for line in (CASES / "model_dc.out").read_text().split("\n") if "width_mv" not in line)
    with pytest.raises(model.ModelError, match="width_mv printed 0 times, not 1"):
        model.read_trips(text, "case")


def test_empty_output_fails():
    with pytest.raises(model.ModelError, match="width_mv printed 0 times"):
        model.read_trips("", "case")
    with pytest.raises(model.ModelError, match="delay_ns printed 0 times"):
        model.read_delays("", "case")


@pytest.mark.parametrize("value, expected", [("6.07O000e+01", "unreadable width_mv '6.07O000e+01'"),
                                             ("nan", "width_mv = nan is not finite"),
                                             ("-6.070000e+01", "width -60.7 mV"),
                                             ("0.0", "width 0 mV")])
def test_garbled_width_fails(value, expected):
    text = (CASES / "model_dc.out").read_text().replace("width_mv = 6.070000e+01", f"width_mv = {value}")
    with pytest.raises(model.ModelError) as error:
        model.read_trips(text, "case")
    print(f"model: width {value} refused: {error.value}")
    assert expected in str(error.value)


def test_garbled_centre_fails():
    text = (CASES / "model_dc.out").read_text().replace("centre_mv = 1.000000e+00", "centre_mv = 1.0e+0O")
    with pytest.raises(model.ModelError, match="unreadable centre_mv"):
        model.read_trips(text, "case")


def test_width_printed_twice_fails():
    text = (CASES / "model_dc.out").read_text() + "width_mv = 6.070000e+01\n"
    with pytest.raises(model.ModelError, match="width_mv printed 2 times, not 1"):
        model.read_trips(text, "case")


@pytest.mark.parametrize("change, expected", [
    (lambda text: text.replace("delay_ns = 4.971811e+01\n", ""), "delay_ns printed 1 times, not 2"),
    (lambda text: text.replace("4.971811e+01", "4.97l811e+01"), "unreadable delay_ns '4.97l811e+01'"),
    (lambda text: text.replace("delay_ns = 4.234219e+01", "delay_ns = -4.234219e+01"), "is not positive"),
    (lambda text: text + "Error: OUT settles low after the rising edge of INP\n", "ngspice said 'Error: OUT settles low"),
])
def test_bad_delays_fail(change, expected):
    with pytest.raises(model.ModelError) as error:
        model.read_delays(change((CASES / "model_tran.out").read_text()), "case")
    print(f"model: delays refused: {error.value}")
    assert expected in str(error.value)


# Limits

@pytest.mark.parametrize("upper, lower", [(0.49, 0.0), (-0.49, 0.0), (0.0, 0.49), (0.0, -0.49), (0.49, -0.49)])
def test_trips_inside_limit_pass(upper, lower):
    model.check(*all_rows(trip=(upper, lower)))


@pytest.mark.parametrize("upper, lower", [(0.51, 0.0), (-0.51, 0.0), (0.0, 0.51), (0.0, -0.51)])
def test_trips_past_limit_fail(upper, lower):
    with pytest.raises(model.ModelError, match="trips at 3.3 V, 27 C off by") as error:
        model.check(*all_rows(trip=(upper, lower)))
    print(f"model: refused: {error.value}")


def test_trip_past_limit_at_another_point_fails():
    with pytest.raises(model.ModelError, match="trips at 2.97 V, -40 C off by -0.510 and \\+0.000 mV"):
        model.check(*all_rows(trip=(-0.51, 0.0), at=(2.97, -40)))


@pytest.mark.parametrize("rise, fall", [(0.49, 0.0), (-0.49, 0.0), (0.0, 0.49), (0.0, -0.49)])
def test_delays_inside_limit_pass(rise, fall):
    model.check(*all_rows(delay=(rise, fall)))


@pytest.mark.parametrize("rise, fall", [(0.51, 0.0), (-0.51, 0.0), (0.0, 0.51), (0.0, -0.51)])
def test_delays_past_limit_fail(rise, fall):
    with pytest.raises(model.ModelError, match="delays at 3.3 V, 27 C off by"):
        model.check(*all_rows(delay=(rise, fall)))


def test_every_miss_is_named():
    trips, delays = all_rows()
    trips[0] = trip_row(0.6, 0.0, vdd=2.97, temp=-40)
    trips[-1] = trip_row(0.0, -0.7, vdd=3.63, temp=125)
    delays[2] = delay_row(0.0, 0.8, temp=125)
    with pytest.raises(model.ModelError) as error:
        model.check(trips, delays)
    print(f"model: refused: {error.value}")
    for text in ("trips at 2.97 V, -40 C", "trips at 3.63 V, 125 C", "delays at 3.3 V, 125 C"):
        assert text in str(error.value)
    assert [(row.vdd, row.temp) for row in model.misses(trips, model.TRIP_LIMIT)] == [(2.97, -40), (3.63, 125)]


def test_missing_point_fails():
    trips, delays = all_rows()
    with pytest.raises(model.ModelError, match="trip rows at"):
        model.check(trips[1:], delays)
    with pytest.raises(model.ModelError, match="delay rows at"):
        model.check(trips, delays[:-1])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_in_either_order(order):
    rows = [trip_row(0.2, -0.1, vdd=2.97), trip_row(0.1, -0.4, vdd=3.63)]
    rows = [rows[index] for index in order]
    assert model.worst(rows).vdd == 3.63
    assert model.worst(rows).worst == pytest.approx(0.4)


@pytest.mark.parametrize("upper, lower", [(0.3, -0.1), (0.1, -0.3)])
def test_worst_edge_in_either_order(upper, lower):
    assert trip_row(upper, lower).worst == pytest.approx(0.3)


def test_no_rows_fail():
    with pytest.raises(model.ModelError, match="no rows"):
        model.worst([])


def test_table_marks_a_miss():
    lines = model.table([trip_row(0.0, 0.0), trip_row(0.6, 0.0, vdd=2.97)], "mV", ("upper", "lower"), 0.5)
    print("\n".join(lines))
    assert lines[2].endswith("| yes |")
    assert lines[3] == "| 2.97 | 27 | 30.350 | 30.950 | +0.600 | -30.350 | -30.350 | +0.000 | miss |"


# Inputs of the check

def test_parameters_are_read():
    parameters = model.read_parameters()
    print(f"model: {len(parameters)} parameters, trips {parameters['trip_upper']} and {parameters['trip_lower']} V")
    assert set(model.TERMS) <= set(parameters)
    assert parameters["trip_upper"] > parameters["trip_lower"]


def test_garbled_parameter_fails(tmp_path):
    text = model.SOURCE.read_text().replace("trip_upper = 30.35e-3", "trip_upper = 30.35e-3x")
    (tmp_path / "comparator.va").write_text(text)
    with pytest.raises(model.ModelError, match="parameter trip_upper has the default '30.35e-3x'"):
        model.read_parameters(tmp_path / "comparator.va")


def test_missing_parameter_fails(tmp_path):
    text = model.SOURCE.read_text().replace("parameter real delay_fall_tc2", "localparam real delay_fall_tc2")
    (tmp_path / "comparator.va").write_text(text)
    with pytest.raises(model.ModelError, match="no parameter delay_fall_tc2"):
        model.read_parameters(tmp_path / "comparator.va")


def test_absent_model_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read the model"):
        model.read_parameters(tmp_path / "absent.va")


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no compiled model .*; run make model first"):
        model.model_control(tmp_path / "comparator.osdi", model.SOURCE)


def test_stale_osdi_fails(tmp_path):
    (tmp_path / "comparator.osdi").write_bytes(b"")
    (tmp_path / "comparator.va").write_text("// newer source\n")
    os.utime(tmp_path / "comparator.osdi", (1_000_000, 1_000_000))
    with pytest.raises(model.ModelError, match="is older than"):
        model.model_control(tmp_path / "comparator.osdi", tmp_path / "comparator.va")


@pytest.mark.parametrize("jobs", ["0", "3"])
def test_jobs_outside_one_and_two_are_refused(jobs):
    with pytest.raises(SystemExit) as error:
        model.main(["--jobs", jobs])
    assert error.value.code == 2


def test_netlists_are_given_in_full(monkeypatch):
    monkeypatch.chdir(CASES)
    assert model.transistor_cells(["comparator_schmitt.spice"]) == [CASES / "comparator_schmitt.spice"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no netlist .*absent.spice; run make extracted first"):
        model.transistor_cells([tmp_path / "absent.spice"])
    with pytest.raises(model.ModelError, match="no netlist"):
        model.transistor_cells([])


# The model in the benches

def run_model(folder, bench, parameters="", vdd=3.3, temp=27):
    """One bench on the compiled model, with its defaults or the given parameters."""
    cells = [model.MODEL]
    if parameters:
        folder.mkdir(parents=True, exist_ok=True)
        cells = [folder / "comparator_model.spice"]
        cells[0].write_text(WRAPPER.format(parameters=parameters))
    output, seconds = model.simulate(bench, f"model {bench.stem}", vdd, temp, folder, cells, model.model_control())
    print(f"model: {bench.name} at {vdd} V, {temp} C ran in {seconds:.2f} s")
    return output


def test_model_trips_are_its_defaults(tmp_path):
    parameters = model.read_parameters()
    trips = model.read_trips(run_model(tmp_path, model.DC), "model")
    print(f"model: trips {trips[0]:.3f} and {trips[1]:.3f} mV")
    assert trips[0] == pytest.approx(parameters["trip_upper"] * 1e3, abs=0.1)
    assert trips[1] == pytest.approx(parameters["trip_lower"] * 1e3, abs=0.1)


# Terms of 10 uV/K on the upper trip and 10 mV/V on the lower one:
# at 125 C the upper trip is 20 + 98 * 0.01 = 20.98 mV, at 3.63 V the lower one -45 + 0.33 * 10 = -41.7 mV
def test_model_trips_follow_their_terms(tmp_path):
    terms = "trip_upper=20m trip_lower=-45m trip_upper_tc1=10u trip_upper_tc2=0 trip_lower_tc1=0 trip_lower_tc2=0 trip_lower_vc=10m"
    trips = model.read_trips(run_model(tmp_path, model.DC, terms, vdd=3.63, temp=125), "model")
    print(f"model: trips {trips[0]:.3f} and {trips[1]:.3f} mV against 20.98 and -41.7 mV")
    assert trips[0] == pytest.approx(20.98, abs=0.1)
    assert trips[1] == pytest.approx(-41.7, abs=0.1)


def test_model_delays_are_its_defaults(tmp_path):
    parameters = model.read_parameters()
    rise, fall = model.read_delays(run_model(tmp_path, model.TRAN), "model")
    print(f"model: delays {rise:.3f} and {fall:.3f} ns")
    assert rise == pytest.approx(parameters["delay_rise"] * 1e9, abs=0.1)
    assert fall == pytest.approx(parameters["delay_fall"] * 1e9, abs=0.1)


def test_model_supply_current_is_its_defaults(tmp_path):
    parameters = model.read_parameters()
    high, low = model.values(run_model(tmp_path, ROOT / "benches" / "supply.sp"), "idd_ua", 2, "model")
    print(f"model: supply current {high:.3f} uA with OUT high, {low:.3f} uA with OUT low")
    assert high == pytest.approx(parameters["supply_current_high"] * 1e6, abs=1e-3)
    assert low == pytest.approx(parameters["supply_current_low"] * 1e6, abs=1e-3)


# The whole check against stand-ins of the transistors, the Schmitt trigger with a 1 ns lag
# tripping about 17 mV either side of INN

def test_check_against_a_schmitt_stand_in_fails(tmp_path):
    trip_rows, delay_rows = model.run(tmp_path, [CASES / "comparator_schmitt_rc.spice"])
    model.report(trip_rows, delay_rows)
    assert len(trip_rows) == 9 and len(delay_rows) == 3
    for row in trip_rows:
        assert 15 < row.transistor[0] < 20 and -20 < row.transistor[1] < -15
    with pytest.raises(model.ModelError) as error:
        model.check(trip_rows, delay_rows)
    print(f"model: refused: {error.value}")
    assert str(error.value).count("trips at") == 9
    assert str(error.value).count("delays at") == 3


def test_check_that_cannot_run_fails(tmp_path):
    with pytest.raises(model.ModelError, match="runs failed, the first: transistor dc at .*ngspice said 'Error: OUT crosses"):
        model.run(tmp_path, [CASES / "comparator_dead.spice"])
