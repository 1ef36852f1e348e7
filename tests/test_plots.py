# Datasheet plot script

import importlib.util

import pytest

from conftest import CASES, ROOT


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load("plots", "doc/plots.py")
COLUMNS = ("v(inp)", "v(out)")
STEP = ("time", "v(inp)", "v(out)")


def test_sweep_is_read():
    columns = plots.read_columns(CASES / "plots_up.txt", COLUMNS)
    print(f"plots: read {len(columns['v(inp)'])} points")
    assert columns["v(inp)"] == [1.678, 1.679, 1.680, 1.681, 1.682]
    assert columns["v(out)"][2] == 1.0


@pytest.mark.parametrize("case, expected", [
    ("plots_garbled.txt", ":3: unreadable value '3.4#000000e-10'"),
    ("plots_short_row.txt", ":3: 2 values for 3 columns"),
    ("plots_no_out.txt", "no column v(out)"),
    ("absent.txt", "cannot read the waveform"),
])
def test_bad_waveform_fails(case, expected):
    with pytest.raises(plots.PlotError) as error:
        plots.read_columns(CASES / case, COLUMNS)
    print(f"plots: {case} refused: {error.value}")
    assert expected in str(error.value)


def test_single_point_fails(tmp_path):
    (tmp_path / "one.txt").write_text(" v(inp) v(out)\n 1.65 0.0\n")
    with pytest.raises(plots.PlotError, match="fewer than two points"):
        plots.read_columns(tmp_path / "one.txt", COLUMNS)


def test_trip_is_interpolated():
    columns = plots.read_columns(CASES / "plots_up.txt", COLUMNS)
    place = plots.trip(columns, True, "sweep up")
    print(f"plots: trip at {place:.6f} V")
    assert place == pytest.approx(1.680 + 0.65 / 2.3 * 0.001, abs=1e-9)


def test_trip_in_the_wrong_direction_fails():
    columns = plots.read_columns(CASES / "plots_up.txt", COLUMNS)
    with pytest.raises(plots.PlotError, match="sweep down: OUT crosses half supply upwards"):
        plots.trip(columns, False, "sweep down")


def test_two_crossings_fail():
    columns = plots.read_columns(CASES / "plots_two_crossings.txt", COLUMNS)
    with pytest.raises(plots.PlotError, match="OUT crosses 1.65 V 3 times"):
        plots.trip(columns, True, "sweep up")


def test_flat_sweep_fails():
    columns = {"v(inp)": [1.6, 1.7, 1.8], "v(out)": [0.0, 1.0, 1.6]}
    with pytest.raises(plots.PlotError, match="OUT never crosses 1.65 V"):
        plots.trip(columns, True, "sweep up")


def test_delays_are_read():
    columns = plots.read_columns(CASES / "plots_step.txt", STEP)
    rise, fall, high, low = plots.delays(columns, 1.68, 1.62, 1e-6)
    print(f"plots: delays {rise * 1e9:.3f} and {fall * 1e9:.3f} ns")
    assert rise == pytest.approx(141e-9 - (100e-9 + 0.16 / 0.26 * 1e-9), abs=1e-13)
    assert fall == pytest.approx(1051e-9 - (1000e-9 + 0.16 / 0.26 * 1e-9), abs=1e-13)
    assert (high, low) == (3.3, 1e-8)


@pytest.mark.parametrize("case, expected", [
    ("plots_step_glitch.txt", "OUT crosses half supply 3 times after the rising edge"),
    ("plots_step_stuck.txt", "OUT crosses half supply 0 times after the falling edge"),
])
def test_bad_step_fails(case, expected):
    columns = plots.read_columns(CASES / case, STEP)
    with pytest.raises(plots.PlotError) as error:
        plots.delays(columns, 1.68, 1.62, 1e-6)
    print(f"plots: {case} refused: {error.value}")
    assert expected in str(error.value)


def test_trip_outside_the_step_fails():
    columns = plots.read_columns(CASES / "plots_step.txt", STEP)
    with pytest.raises(plots.PlotError, match="INP does not cross each trip exactly once"):
        plots.delays(columns, 1.79, 1.62, 1e-6)


def test_missing_figure_fails(monkeypatch, tmp_path):
    figure = plots.plt.figure()
    monkeypatch.setattr(figure, "savefig", lambda *args, **kwargs: None)
    with pytest.raises(plots.PlotError, match="no figure"):
        plots.save(figure, tmp_path / "hysteresis.png")


def test_missing_netlist_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(plots, "EXTRACTED", tmp_path / "comparator.spice")
    assert plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path)]) == 1
    assert "plots: FAIL no " in capsys.readouterr().err
    assert not (tmp_path / "hysteresis.png").exists()
