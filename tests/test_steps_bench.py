# The attenuator's gain steps: the steps bench on the schematic against a hand calculation of the
# ladder, the step error's search, and the decoder's choice of tap at each code

import math
import re

import pytest

from conftest import CASES, ROOT
from drylay import netlist, ngspice

AGC_SIZES = ROOT / "design" / "agc.toml"
STEPS = ROOT / "benches" / "steps.sp"


def agc_netlists(folder, ladder=None):
    """The attenuator's netlists written from the ring's sizing table, the ladder's replaced by a case file's."""
    netlist.write_all(["r2r_ladder", "gain_decoder", "attenuator"], str(AGC_SIZES), str(folder))
    ladder = ladder or folder / "r2r_ladder.spice"
    return [ladder, folder / "gain_decoder.spice", folder / "attenuator.spice"]


def run_steps(folder, cells):
    text = ngspice.compose(STEPS, "steps at tt, 27 C, 3.3 V", "tt", "typ", 27, cells, {"vdd": 3.3, "ref": 1.0})
    output = ngspice.run(folder / "run", "steps.sp", text, timeout=300)
    return {name: ngspice.printed_values(output, name, 1, "steps")[0]
            for name in ("error1", "error2", "error3", "step_error_db")}


# Hand calculation of the ladder. Every strip is one unit of the same size, so that R is one strip
# and 2R two in series, contacts and all, whatever the kit's model makes of one strip. Looking into
# T3, its two 2R shunts in parallel make R; into T2, its 2R shunt beside R + R makes R again, and so
# on, so each tap carries half of the tap before it: code k is 20 log10(2^-k) = -6.0206 k dB, and
# its error against -6.02 k dB is k (6.02 - 6.0206) = -0.0006 k dB. The gates carry no current into
# 50 fF at 100 kHz worth a thousandth of a dB (1 / (2 pi 100 kHz 50 fF) = 32 Mohm against the
# ladder's few tens of kohm). Code 3's error is the largest: -0.0018 dB.
def hand_error(code):
    return code * (6.02 - 20 * math.log10(2))


def test_steps_bench_matches_the_hand_calculation(kit_environment, tmp_path):
    found = run_steps(tmp_path, agc_netlists(tmp_path))
    print(f"steps: schematic at tt, 27 C, 3.3 V {found}; hand {[round(hand_error(code), 5) for code in (1, 2, 3)]}")
    for code in (1, 2, 3):
        assert found[f"error{code}"] == pytest.approx(hand_error(code), abs=1e-4)
    assert found["step_error_db"] == pytest.approx(hand_error(3), abs=1e-4)


# The 2R shunt at T1 as one strip: T1 sees R against the 2R beyond it, 2R/3, so that T1 carries
# (2R/3) / (R + 2R/3) = 0.4 of T0 instead of 0.5, and every code below it falls by 20 log10(0.8) =
# -1.938 dB. Code 3 is 20 log10(0.1) = -20 dB, an error of -20 + 18.06 = -1.94 dB, the largest.
def test_steps_bench_sees_a_shunt_of_one_strip(kit_environment, tmp_path):
    found = run_steps(tmp_path, agc_netlists(tmp_path, CASES / "r2r_ladder_short_shunt.spice"))
    print(f"steps: the shunt at T1 of one strip {found}")
    for code in (1, 2):
        assert found[f"error{code}"] == pytest.approx(20 * math.log10(0.4 * 0.5 ** (code - 1)) + 6.02 * code, abs=2e-3)
    assert found["step_error_db"] == pytest.approx(20 * math.log10(0.1) + 18.06, abs=2e-3)


def worst(folder, errors):
    """The step error that the bench's search picks from the errors of codes 1 to 3."""
    deck = CASES / ("worst_step.sp" if len(errors) == 3 else "worst_step_missing.sp")
    params = {f"e{code}": value for code, value in enumerate(errors, 1)}
    output = ngspice.run(folder, "worst.sp", ngspice.compose(deck, "worst step", "tt", "typ", 27, [], params), timeout=60)
    return ngspice.printed_values(output, "step_error_db", 1, "worst step")[0]


# the largest magnitude wins with its sign, wherever it stands and whichever sign it has
@pytest.mark.parametrize("errors, expected", [
    ((0.1, -0.2, 0.05), -0.2), ((-0.2, 0.1, 0.05), -0.2), ((0.05, 0.1, -0.2), -0.2),
    ((-0.1, 0.2, -0.05), 0.2), ((0.2, -0.1, -0.05), 0.2), ((-0.05, -0.1, 0.2), 0.2),
    ((0.25, 0.26, 0.0), 0.26), ((0.26, 0.25, 0.0), 0.26),
])
def test_search_picks_the_largest_error_with_its_sign(kit_environment, tmp_path, errors, expected):
    found = worst(tmp_path, errors)
    print(f"worst step: {errors} -> {found}")
    assert found == pytest.approx(expected, abs=1e-9)


def test_search_fails_without_an_error(kit_environment, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="error3"):
        worst(tmp_path, (0.1, -0.2))


# the decoder puts exactly the tap of the code on TAP, each tap at its own level
def test_decoder_puts_one_tap_on_tap_at_each_code(kit_environment, tmp_path):
    cells = agc_netlists(tmp_path)[1:2]
    output = ngspice.run(tmp_path / "run", "codes.sp",
                         ngspice.compose(CASES / "decoder_codes.sp", "decoder codes", "tt", "typ", 27, cells, {"vdd": 3.3}),
                         timeout=120)
    levels = (0.4, 0.8, 1.2, 1.6)
    for code in range(4):
        tap = ngspice.printed_values(output, f"tap_{code}", 1, "decoder codes")[0]
        line = re.search(rf"(?m)^selects_{code} = (.*)$", output)
        assert line, f"decoder codes: no selects printed at code {code}"
        selects = [float(value) for value in line[1].split()]
        print(f"decoder: code {code} TAP {tap:.4f} V, selects {selects}")
        assert tap == pytest.approx(levels[code], abs=1e-3)
        assert [select > 3.0 for select in selects] == [index == code for index in range(4)]
