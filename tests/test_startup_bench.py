# Start-up bench and its settling measure

import importlib.util
import math
import tomllib

import pytest

import benches
from conftest import CASES, ROOT

DECK = ROOT / "benches" / "startup.sp"
POST = ROOT / "benches" / "startup.py"
WAVEFORMS = ["startup_1us.txt", "startup_1000us.txt"]
PARAMS = {"vdd": 3.3, "vcm": 1.65}
DC = 0.4

specification = importlib.util.spec_from_file_location("startup_post", POST)
startup = importlib.util.module_from_spec(specification)
specification.loader.exec_module(startup)


def row_limit(name):
    rows = tomllib.loads((ROOT / "signoff" / "comparator.toml").read_text())["spec"]
    found = [row for row in rows if row["name"] == name]
    assert len(found) == 1, f"signoff/comparator.toml holds {len(found)} rows {name}"
    return found[0]["max"]


SETTLE_LIMIT = row_limit("startup_settling")
DEVIATION_LIMIT = row_limit("startup_deviation")


# Synthetic waveforms: a 1 us ramp, INP up at 21 us and down at 41 us, 10 ns samples to 61 us.
# INP jumps between two samples, so each step counts from the sample 10 ns before its nominal time.
def waveform(deviation, ramp=1e-6, stop=61e-6, step_up=21e-6, step_down=41e-6):
    """Rows of the deck's wrdata file, with RB's voltage off its dc value by deviation(time) as a fraction."""
    rows = []
    for index in range(int(round(stop / 10e-9)) + 1):
        time = index * 10e-9
        supply = 3.3 * min(time / ramp, 1.0)
        inp = 1.8 if step_up <= time < step_down else 1.5
        rows.append((time, supply, inp, DC * (1 + deviation(time)) if time >= ramp else 0.0))
    return rows


def write_run(folder, waves, log=f"rb_dc_v = {DC}\n"):
    folder.mkdir(parents=True, exist_ok=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    for name, rows in zip(WAVEFORMS, waves):
        lines = [" time v(vdd) v(inp) rb_v"] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
        (folder / name).write_text("\n".join(lines) + "\n")


def run_post(folder, capsys):
    code = startup.main(WAVEFORMS + ["--folder", str(folder)])
    captured = capsys.readouterr()
    found = benches.figures(captured.out)
    print(f"startup post: exit {code}, {found}, {captured.err.strip()}")
    return code, found, captured.err


def quiet(time):
    return 0.0


def settles_at(event, moment, level=0.02):
    """Off by level from the event until moment, then back to the dc value in 100 ns."""
    def deviation(time):
        if event <= time < event + moment:
            return level
        if event + moment <= time < event + moment + 100e-9:
            return level * (1 - (time - event - moment) / 100e-9)
        return 0.0
    return deviation


def bump(moment, level, width=200e-9):
    """A triangle of height level centred on moment."""
    def deviation(time):
        return level * max(0.0, 1 - abs(time - moment) / (width / 2))
    return deviation


def combined(*parts):
    return lambda time: sum(part(time) for part in parts)


# Settling time just inside and just past the row's limit; the band is crossed 50 ns into the fall
@pytest.mark.parametrize("moment, passes", [(4.90e-6, True), (5.00e-6, False)])
def test_settling_time_against_the_limit(tmp_path, capsys, moment, passes):
    write_run(tmp_path, [waveform(settles_at(1e-6, moment)), waveform(quiet)])
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    expected = (moment + 50e-9) * 1e6
    assert found["settle_us"] == [pytest.approx(expected, abs=0.002)]
    assert (found["settle_us"][0] <= SETTLE_LIMIT) == passes


# A current low by the same amount counts the same
def test_settling_below_the_dc_value(tmp_path, capsys):
    write_run(tmp_path, [waveform(settles_at(21e-6, 3e-6, level=-0.02)), waveform(quiet)])
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert found["settle_us"] == [pytest.approx(3.06, abs=0.002)]


# Deviation after the deadline just inside and just past the row's limit, 10 us after an INP step
@pytest.mark.parametrize("level, passes", [(0.0099, True), (0.0101, False)])
def test_deviation_against_the_limit(tmp_path, capsys, level, passes):
    write_run(tmp_path, [waveform(quiet), waveform(bump(31e-6, level))])
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert found["deviation_pct"] == [pytest.approx(level * 100, abs=1e-4)]
    assert (found["deviation_pct"][0] <= DEVIATION_LIMIT) == passes
    assert (found["settle_us"][0] <= SETTLE_LIMIT) == passes


# A bump that ends before the deadline is settling, not deviation after it
def test_deviation_before_the_deadline_is_left_out(tmp_path, capsys):
    write_run(tmp_path, [waveform(bump(44e-6, 0.05)), waveform(quiet)])
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert found["deviation_pct"] == [pytest.approx(0.0, abs=1e-9)]
    assert found["settle_us"] == [pytest.approx(3.01 + 0.1 * 0.8, abs=0.002)]


# The deviation exactly at the deadline, 5 us after the step at 20.99 us, is read between samples
def test_deviation_at_the_deadline(tmp_path, capsys):
    def deviation(time):
        return 0.008 * min(1.0, max(0.0, (25.995e-6 - time) / 10e-9)) if time >= 25e-6 else 0.0
    write_run(tmp_path, [waveform(deviation), waveform(quiet)])
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert found["deviation_pct"] == [pytest.approx(0.4, abs=1e-3)]


# The worst event is reported whichever comes first, within a ramp and across the ramps
@pytest.mark.parametrize("first, second", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_worst_settling_in_both_orders(tmp_path, capsys, first, second):
    events = combined(settles_at(21e-6, first), settles_at(41e-6, second))
    write_run(tmp_path / "events", [waveform(events), waveform(quiet)])
    code, found, _ = run_post(tmp_path / "events", capsys)
    assert code == 0 and found["settle_us"] == [pytest.approx(3.06, abs=0.002)]
    write_run(tmp_path / "ramps", [waveform(settles_at(1e-6, first)), waveform(settles_at(1e-6, second))])
    code, found, _ = run_post(tmp_path / "ramps", capsys)
    assert code == 0 and found["settle_us"] == [pytest.approx(3.05, abs=0.002)]


@pytest.mark.parametrize("first, second", [(0.003, 0.005), (0.005, 0.003)])
def test_worst_deviation_in_both_orders(tmp_path, capsys, first, second):
    events = combined(bump(30e-6, first), bump(50e-6, second))
    write_run(tmp_path / "events", [waveform(events), waveform(quiet)])
    code, found, _ = run_post(tmp_path / "events", capsys)
    assert code == 0 and found["deviation_pct"] == [pytest.approx(0.5, abs=1e-4)]
    write_run(tmp_path / "ramps", [waveform(bump(30e-6, first)), waveform(bump(30e-6, second))])
    code, found, _ = run_post(tmp_path / "ramps", capsys)
    assert code == 0 and found["deviation_pct"] == [pytest.approx(0.5, abs=1e-4)]


# A current that is still outside the band when the next event comes has not settled
def test_unsettled_event_reports_its_whole_window(tmp_path, capsys):
    write_run(tmp_path, [waveform(lambda time: 0.02 if 21e-6 <= time else 0.0), waveform(quiet)])
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert found["settle_us"][0] > SETTLE_LIMIT
    assert found["deviation_pct"] == [pytest.approx(2.0, abs=1e-4)]


def test_dead_operating_point_fails(tmp_path, capsys):
    write_run(tmp_path, [waveform(quiet), waveform(quiet)], log="rb_dc_v = 1.2e-09\n")
    code, found, error = run_post(tmp_path, capsys)
    assert code != 0 and "dead" in error and "settle_us" not in found


@pytest.mark.parametrize("log, expected", [
    (None, "no deck log"),
    ("op done\n", "0 rb_dc_v lines"),
    (f"rb_dc_v = {DC}\nrb_dc_v = {DC}\n", "2 rb_dc_v lines"),
    ("rb_dc_v = 4.0e-0x1\n", "unreadable rb_dc_v"),
    ("rb_dc_v = nan\n", "unreadable rb_dc_v"),
    (f"Note: Transient op started\nrb_dc_v = {DC}\n", "pseudo-transient fallback"),
])
def test_bad_log_fails(tmp_path, capsys, log, expected):
    write_run(tmp_path, [waveform(quiet), waveform(quiet)], log=log)
    code, found, error = run_post(tmp_path, capsys)
    assert code != 0 and expected in error and "settle_us" not in found


def test_missing_waveform_fails(tmp_path, capsys):
    write_run(tmp_path, [waveform(quiet)])
    code, found, error = run_post(tmp_path, capsys)
    assert code != 0 and "no waveform" in error and "settle_us" not in found


@pytest.mark.parametrize("damage, expected", [
    (lambda text: text.replace("rb_v", "rb"), "the header is not"),
    (lambda text: text.replace("e-06", "e-0x6", 1), "unreadable line"),
    (lambda text: "\n".join(text.split("\n")[:-3]) + "\n 1.0 2.0\n", "unreadable line"),
    (lambda text: text.replace("4.000000000e-01", "nan", 1), "unreadable line"),
    (lambda text: "\n".join(text.split("\n")[:2]) + "\n", "only 1 samples"),
])
def test_garbled_waveform_fails(tmp_path, capsys, damage, expected):
    write_run(tmp_path, [waveform(quiet), waveform(quiet)])
    path = tmp_path / WAVEFORMS[0]
    path.write_text(damage(path.read_text()))
    code, found, error = run_post(tmp_path, capsys)
    assert code != 0 and expected in error and "settle_us" not in found


def test_missing_steps_fail(tmp_path, capsys):
    write_run(tmp_path, [waveform(quiet, step_up=1, step_down=1), waveform(quiet)])
    code, found, error = run_post(tmp_path, capsys)
    assert code != 0 and "it must step both ways" in error


def test_short_window_fails(tmp_path, capsys):
    write_run(tmp_path, [waveform(quiet, step_up=21e-6, step_down=24e-6), waveform(quiet)])
    code, found, error = run_post(tmp_path, capsys)
    assert code != 0 and "followed by less than" in error


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main(WAVEFORMS) != 0
    assert "no run folder" in capsys.readouterr().err


# The deck on stand-ins for the comparator
def run_deck(folder, case):
    output, seconds = benches.run_ngspice(folder, "run.sp", benches.compose(DECK, [CASES / case], params=PARAMS))
    (folder / "run.log").write_text(output)
    print(f"startup bench: {case} ran in {seconds:.1f} s in {folder}")
    assert not benches.errors(output), benches.errors(output)
    return output


# A 0.9 us lag after a 1 us ramp leaves 100 (tau / ramp) (1 - exp(-ramp / tau)) % at the end of the ramp;
# a 0.3 V step through 1 pF onto 8 pF kicks 0.3 / 9 V off 0.66 V, which decays with the same lag
def test_lag_matches_hand_calculation(tmp_path, capsys):
    run_deck(tmp_path, "startup_rc.spice")
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    tau, ramp, dc = 0.9e-6, 1e-6, 0.66
    lag = tau / ramp * (1 - math.exp(-ramp / tau))
    kick = 0.3 / 9 / dc
    settle = tau * math.log(max(lag, kick) / 0.01)
    deviation = max(lag, kick) * math.exp(-5e-6 / tau)
    print(f"startup bench: lag {lag * 100:.2f} %, kick {kick * 100:.2f} %, hand settling {settle * 1e6:.3f} us, "
          f"deviation {deviation * 100:.4f} %")
    assert found["settle_us"] == [pytest.approx(settle * 1e6, rel=0.01)]
    assert found["deviation_pct"] == [pytest.approx(deviation * 100, rel=0.03)]


def test_slow_lag_fails_both_rows(tmp_path, capsys):
    run_deck(tmp_path, "startup_slow.spice")
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert found["settle_us"][0] > SETTLE_LIMIT
    assert found["deviation_pct"][0] > DEVIATION_LIMIT


def test_dead_reference_fails(tmp_path, capsys):
    run_deck(tmp_path, "startup_dead.spice")
    code, found, error = run_post(tmp_path, capsys)
    assert code != 0 and "dead" in error and "settle_us" not in found


def test_reference_dead_in_the_transient_fails_both_rows(tmp_path, capsys):
    run_deck(tmp_path, "startup_stuck.spice")
    code, found, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert found["settle_us"][0] > SETTLE_LIMIT
    assert found["deviation_pct"] == [pytest.approx(100.0, abs=1e-3)]
