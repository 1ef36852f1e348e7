# Figures under the planted faults

import pytest

from conftest import CASES
from drylay import fault_figures

REPORTS = CASES / "fault_reports"


def test_caught_faults_give_their_figures(capsys):
    assert fault_figures.main([str(REPORTS / "caught")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "| starved_tail | yes | delay (at most 100) | 887.97 ns | ff_res_high temp=125 vcm=1.65 vdd=3.63 | 308.85 | 887.97 | 126 of 126 |" in out
    assert "| removed_supply_strap | yes |" in out
    assert "all 2 faults caught" in out


def test_fault_not_caught_fails(capsys):
    assert fault_figures.main([str(REPORTS / "missed")]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "| starved_tail | NO |" in out and "not caught: starved_tail" in out


@pytest.mark.parametrize("case, expected", [
    ("garbled", "not a sign-off report"),
    ("absent", "cannot read the report"),
    ("no_figures", "row delay: no figures in 'the bench printed no delay_ns'"),
])
def test_missing_or_garbled_report_fails(capsys, case, expected):
    assert fault_figures.main([str(REPORTS / case)]) == 2
    err = capsys.readouterr().err
    print(err)
    assert expected in err


@pytest.mark.parametrize("text, least, greatest", [
    ("-0.001 mV (at least 40, at most 80) at ss temp=-40 vcm=1.65 vdd=3.3; 63 values from -0.001 to 0.001, 63 outside", -0.001, 0.001),
    ("164.4 mV (at least 40, at most 80) at ss_res_low temp=125 vcm=1.65 vdd=2.97; 63 values from 133.8 to 164.4, 63 outside", 133.8, 164.4),
])
def test_row_words_are_read(text, least, greatest):
    row = fault_figures.parse_row("hysteresis_width", text)
    print(f"fault_figures: {row}")
    assert (row.least, row.greatest, row.count, row.outside) == (least, greatest, 63, 63)
    assert row.worst in (least, greatest)


def test_least_above_greatest_is_refused():
    with pytest.raises(fault_figures.ReportError, match="least 0.001 above greatest -0.001"):
        fault_figures.parse_row("hysteresis_width", "0.001 mV (at least 40) at tt; 63 values from 0.001 to -0.001, 63 outside")


def test_row_of_one_figure_is_read():
    row = fault_figures.parse_row("cc_pair_area", "204.4564 um2 (at most 139.9338) at the bounding box of cc_pair")
    print(f"fault_figures: {row}")
    assert (row.worst, row.least, row.greatest, row.count, row.outside) == (204.4564, 204.4564, 204.4564, 1, 1)
    assert row.where == "the bounding box of cc_pair" and row.limit == "at most 139.9338"
