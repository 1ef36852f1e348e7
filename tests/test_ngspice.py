# ngspice runner and deck composer

import os
import shutil

import pytest

from conftest import ROOT
from drylay import ngspice

DIVIDER = """* divider
R1 a b 1k
R2 b 0 3k
V1 a 0 4
.control
op
print v(b)
.endc
.end
"""
TRANSISTOR = """* one transistor of the kit
.lib cornerMOShv.lib mos_tt
Vd d 0 1
Xm d d 0 0 sg13_hv_nmos w=1u l=1u ng=1
.control
op
print v(d)
.endc
.end
"""


def kit_spiceinit():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")


def fake_kit(tmp_path, text):
    """A PDK_ROOT whose kit holds only the given .spiceinit text."""
    folder = tmp_path / "root" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(text)
    return tmp_path / "root"


# Runner

def test_run_copies_the_kit_start_up_with_one_thread(tmp_path):
    output, seconds = ngspice.run_timed(tmp_path / "run", "divider.sp", DIVIDER, log="divider.log")
    print(f"ngspice: divider ran in {seconds:.2f} s")
    copied = (tmp_path / "run" / ".spiceinit").read_text()
    with open(kit_spiceinit()) as stream:
        assert copied == stream.read() + "set num_threads=1\n"
    assert (tmp_path / "run" / "divider.sp").read_text() == DIVIDER
    assert (tmp_path / "run" / "divider.log").read_text() == output
    assert "v(b) = 3.000000e+00" in output
    assert seconds > 0


def test_run_returns_the_output(tmp_path):
    output = ngspice.run(tmp_path, "divider.sp", DIVIDER)
    assert "v(b) = 3.000000e+00" in output and (tmp_path / "ngspice.log").is_file()


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not installed"):
        ngspice.run(tmp_path / "run", "deck.sp", "* empty\n.end\n")


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ngspice.SimulationError, match="no .*spiceinit"):
        ngspice.run(tmp_path / "run", "deck.sp", "* empty\n.end\n")


def test_absent_spiceinit_fails(tmp_path, monkeypatch):
    root = fake_kit(tmp_path, "")
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").unlink()
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(ngspice.SimulationError, match="no .*spiceinit; set PDK_ROOT"):
        ngspice.run(tmp_path / "run", "deck.sp", DIVIDER)


def test_garbled_spiceinit_fails(tmp_path, monkeypatch):
    # Cut the kit's file off in the middle of its first osdi line, so no model library is loaded
    with open(kit_spiceinit()) as stream:
        text = stream.read()
    garbled = text[:text.index("osdi") + 8]
    monkeypatch.setenv("PDK_ROOT", str(fake_kit(tmp_path, garbled)))
    with pytest.raises(ngspice.SimulationError, match="ngspice exited with 1"):
        ngspice.run(tmp_path / "run", "deck.sp", TRANSISTOR)
    assert (tmp_path / "run" / ".spiceinit").read_text() == garbled + "set num_threads=1\n"


def test_failed_run_fails_and_keeps_its_log(tmp_path):
    deck = DIVIDER.replace("R1 a b 1k", ".include /nokit/missing.spice\nR1 a b 1k")
    with pytest.raises(ngspice.SimulationError, match=r"run\.sp: ngspice exited with 1 \(see .*run\.log\)"):
        ngspice.run_timed(tmp_path, "run.sp", deck, log="run.log")
    assert "missing.spice" in (tmp_path / "run.log").read_text()


def test_kit_deck_runs(tmp_path):
    output = ngspice.run(tmp_path, "deck.sp", TRANSISTOR)
    assert not ngspice.errors(output) and "v(d) = 1.000000e+00" in output


def stand_in_ngspice(tmp_path, monkeypatch, script):
    """An ngspice on PATH that runs the given shell lines."""
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"#!/bin/sh\n{script}\n")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}{os.pathsep}{os.environ['PATH']}")
    assert shutil.which("ngspice") == str(stand_in)


def test_run_past_its_time_fails(tmp_path, monkeypatch):
    stand_in_ngspice(tmp_path, monkeypatch, "sleep 5")
    with pytest.raises(ngspice.SimulationError, match="ran past 0.2 s"):
        ngspice.run(tmp_path / "run", "deck.sp", DIVIDER, timeout=0.2)


@pytest.mark.parametrize("code", [1, 3])
def test_nonzero_exit_fails(tmp_path, monkeypatch, code):
    stand_in_ngspice(tmp_path, monkeypatch, f"echo 'v(b) = 3'\nexit {code}")
    with pytest.raises(ngspice.SimulationError, match=f"exited with {code}"):
        ngspice.run(tmp_path / "run", "deck.sp", DIVIDER)


def test_error_lines_are_picked():
    output = "v(b) = 3\nError: OUT crosses half supply 0 times\n  fatal: no model\nno error here\nErrors: none\n"
    assert ngspice.errors(output) == ["Error: OUT crosses half supply 0 times", "fatal: no model"]


# Composer

BENCH = """* Case bench
.param vdd=3.3 vcm=1.65
Vdd vdd 0 {vdd}
.include case.inc
.control
print v(vdd)
.endc
.end
"""


def write_bench(tmp_path, include="Vinn inn 0 {vcm}\n"):
    bench = tmp_path / "case.sp"
    bench.write_text(BENCH)
    if include is not None:
        (tmp_path / "case.inc").write_text(include)
    return bench


def test_composed_deck_by_line(tmp_path):
    bench = write_bench(tmp_path)
    text = ngspice.compose(bench, "case at ss", "ss", "wcs", -40, ["/cells/a.spice", "/cells/b.spice"],
                           {"vdd": 2.97, "vcm": 1.65})
    assert text.split("\n") == [
        "* case at ss",
        ".lib cornerMOShv.lib mos_ss",
        ".lib cornerRES.lib res_wcs",
        ".temp -40",
        ".include /cells/a.spice",
        ".include /cells/b.spice",
        ".param vdd=3.3 vcm=1.65",
        "Vdd vdd 0 {vdd}",
        "Vinn inn 0 {vcm}",
        "",
        ".control",
        "print v(vdd)",
        ".endc",
        "",
        ".param vdd=2.97 vcm=1.65",
        ".end",
        "",
    ]


def test_mismatch_deck_by_line(tmp_path):
    bench = write_bench(tmp_path)
    text = ngspice.compose(bench, "sample", "ff", "bcs", 125, ["/cells/a.spice"], {"vdd": 3.63}, seed=1001,
                           control=".control\nprint v(inn)\n.endc")
    assert text.split("\n") == [
        "* sample",
        ".lib cornerMOShv.lib mos_ff_mismatch",
        ".lib cornerRES.lib res_bcs_mismatch",
        ".option seed=1001",
        ".temp 125",
        ".include /cells/a.spice",
        ".param vdd=3.3 vcm=1.65",
        "Vdd vdd 0 {vdd}",
        "Vinn inn 0 {vcm}",
        "",
        ".control",
        "print v(vdd)",
        ".endc",
        ".control",
        "print v(inn)",
        ".endc",
        ".param vdd=3.63",
        ".end",
        "",
    ]


def test_missing_include_fails(tmp_path):
    bench = write_bench(tmp_path, include=None)
    with pytest.raises(ngspice.SimulationError, match="case.sp: no included file .*case.inc"):
        ngspice.bench_body(bench)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no bench .*nobench.sp"):
        ngspice.compose(tmp_path / "nobench.sp", "case", "tt", "typ", 27, [], {"vdd": 3.3})


def test_deck_without_parameters_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no parameters"):
        ngspice.compose(write_bench(tmp_path), "case", "tt", "typ", 27, [], {})


def test_dc_bench_reads_the_search_in():
    text = ngspice.compose(ROOT / "benches" / "dc.sp", "dc", "tt", "typ", 27, [], {"vdd": 2.97, "vcm": 1.65})
    print(f"ngspice: composed dc bench of {len(text.splitlines())} lines")
    assert "Btrip_inp inp 0" in text
    assert ".include" not in text and text.count("\n.end\n") == 1
    assert text.endswith("\n.param vdd=2.97 vcm=1.65\n.end\n")


# Figures and the pool of runs

class CaseError(RuntimeError):
    pass


def test_figure_is_read():
    assert ngspice.number({"delay_rise": "3.5e-08"}, "delay_rise", "case") == 3.5e-08


@pytest.mark.parametrize("found", [{}, {"delay_fall": "3.5e-08"}, {"delay_rise": "failed"},
                                   {"delay_rise": "3.5e-0x"}])
def test_missing_or_garbled_figure_fails(found):
    with pytest.raises(ngspice.SimulationError, match="case: no value for delay_rise"):
        ngspice.number(found, "delay_rise", "case")


def test_figure_fails_with_the_given_error():
    with pytest.raises(CaseError, match="case: no value for width_mv"):
        ngspice.number({}, "width_mv", "case", CaseError)


def test_pool_keeps_going_past_a_failure(capsys):
    def work(item):
        if item == 2:
            raise CaseError(f"point {item} failed")
        return item * 10

    shown = []
    rows, failures = ngspice.run_pool(work, [1, 2, 3, 4], 2, CaseError, shown.append)
    assert rows == [10, 30, 40] and shown == [10, 30, 40]
    assert [str(failure) for failure in failures] == ["point 2 failed"]
    assert isinstance(failures[0], CaseError)
    assert capsys.readouterr().err == "FAIL point 2 failed\n"


def test_pool_passes_other_errors_on():
    def work(item):
        raise ValueError("not a run failure")

    with pytest.raises(ValueError, match="not a run failure"):
        ngspice.run_pool(work, [1], 1, CaseError)
