# Hand analysis against the core sweep

This study holds the hand analysis of the Allstot decision circuit against an ngspice sweep of the same circuit. The circuit is the comparator core built from the generated netlists of `cc_pair` (M1, M2), `load_array` (M3 to M6) and `tail_mirror` (MTD, MT), with a 1 uA bench current into IREF, so the tail carries about 4 uA. INN is held at 1.65 V, and INP is swept from INN - 200 mV to INN + 200 mV and back in 0.1 mV steps. A trip point is where v(N3) - v(N4) changes sign: falling on the way up (the upper trip) and rising on the way down (the lower trip).

The load array is run in four variants. The cross-coupled loads are counted in half-width units of 0.5/1 um, like the diode loads, so alpha is the ratio of unit counts.

| variant | M5, M6 units each | M3, M4 units each | alpha |
|---|---|---|---|
| no feedback | 16, drains on VDD | 10 | none |
| 0.5x | 8 | 10 | 0.8 |
| 1x | 16 (the sizing table) | 10 | 1.6 |
| 2x | 32 | 10 | 3.2 |

The 0.5x and 2x netlists are written from the sizing table with `python3 -m drylay.netlist --set M5.units=8 --set M6.units=8 load_array` (and 32), into `build/` only. For the core without feedback the reference laboratory (Differential Voltage Comparator with Hysteresis, section 2, item 3) cuts the wires from M5 and M6 to the output nodes and leaves both transistors in place. A cut drain would float and settle at VDD with no current, so the `load_array_no_feedback` netlist ties each drain to VDD instead. M5 and M6 then carry no current, and their gates still sit on N4 and N3.

## Running the study

You run the three points with one command from the project root.

    python3 study/hand_analysis/hand_analysis.py

| point | corner section of `cornerMOShv.lib` | temperature | supply |
|---|---|---|---|
| tt | `mos_tt` | 27 C | 3.3 V |
| ss | `mos_ss` | 125 C | 2.97 V |
| ff | `mos_ff` | -40 C | 3.63 V |

The script sets `PDK=ihp-sg13g2`, writes the netlists into `build/runs/hand_analysis/netlists/`, and runs each of the 12 decks in its own folder under `build/runs/hand_analysis/POINT/VARIANT/`, beside a copy of the kit's `.spiceinit`, with one ngspice thread and at most two runs at a time. Each folder keeps its deck and its log. The script prints every run as it finishes, then the tables below, and it writes the block of results in this file only when all three points ran.

It exits with status 1 when a run fails, when a sweep has no crossing or a second one, when a value it needs is missing from the output or does not parse, or when a trip of the core without feedback lies more than 1 mV from INN. A disagreement between a form and the sweep is reported and never fails the run. `make test` runs the tt column alone through `make hand-analysis-tt` (`--points tt`), which leaves this file as it is.

## The forms

| form | trip points | parameters |
|---|---|---|
| equation (1) | both at the switching point, where vo+ = vo-, which is INN | k1,2 and k3,4, on which the switching point does not depend |
| equation (3) | INN +- (I_D5,6 / I_D3,4) sqrt(k3,4 / k1,2) dv_o | I_D5,6 / I_D3,4 = alpha from the unit counts; k and dv_o as below |
| strong inversion | INN +- sqrt(2 I_T / beta_1) (sqrt(alpha) - 1) / sqrt(1 + alpha) | I_T = I_D1 + I_D2 and beta_1 = 2 k1 |
| weak inversion | INN +- n V_T ln(alpha) | n of M1 in weak inversion, V_T = kT/q at the point's temperature |

Every form gives no window for alpha of 1 or less, and both of its trip points are then at INN. Equation (3) has no such condition of its own, so the code adds it.

The k of each device is taken from the core without feedback at INP = INN, where each load carries half the tail. An operating point there gives I_D and g_m of every unit, and k = g_m^2 / (4 I_D) of the whole device (the square-law k that gives the device its g_m at its bias). The pair and load values are the means of M1 and M2 and of M3 and M4. The slope factor n comes from a probe unit of M1 in the same deck, with its source on the tail node and a thousandth of its unit's share of the tail (0.5 nA), as n = I_D / (g_m V_T). None of these is taken next to a trip. A one-off sweep of the 1x deck at tt up to INP = 1.6794 V, just below the upper trip (run while writing this study with the commit named below, not by the script), left 0.94 nA in M3 and 1.5 nA in M6 against 1.56 uA in M4 and 2.48 uA in M5, so I_D5 / I_D3 there is about 2600 instead of 1.6.

The laboratory defines dv_o from vo+ = vo + dv_o and vo- = vo - dv_o, but not where it is read. This study reads it as half of abs(v(N3) - v(N4)) of the core with feedback at INP = INN, in the state that the core holds coming from each side, averaged over the sweep up and the sweep down. It needs no trip point. Where alpha is 1 or less the core holds no state, and dv_o is about 0.

## Results

<!-- results: written by study/hand_analysis/hand_analysis.py; edit the script, not this block -->

The figures below were made by `python3 study/hand_analysis/hand_analysis.py` at commit ab799b35bf2a. It ran 12 sweeps in 41 s, two at a time.

| point | I_T (uA) | k1,2 (uA/V2) | k3,4 (uA/V2) | sqrt(k3,4 / k1,2) | n | V_T (mV) | I_D / (g_m V_T) of M1 | dv_o at 0.5x, 1x, 2x (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 4.038 | 110.8 | 58.2 | 0.725 | 1.249 | 25.86 | 2.61 | 0.0, 351.6, 367.5 |
| ss | 4.043 | 71.3 | 35.7 | 0.708 | 1.278 | 34.31 | 2.45 | 0.0, 326.1, 345.4 |
| ff | 4.053 | 150.3 | 85.4 | 0.754 | 1.229 | 20.09 | 2.89 | 0.0, 351.8, 365.4 |

| point | M5/M6 | alpha | source | upper (V) | lower (V) | width (mV) | centre - INN (mV) | width error (mV) | width error (%) | largest trip error (mV) | off by more than 20 % |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | no feedback | - | sweep | 1.65000 | 1.65000 | 0.00 | +0.00 | | | | |
| tt | no feedback | - | equation (1) | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| tt | 0.5x | 0.8 | sweep | 1.65000 | 1.65000 | 0.00 | +0.00 | | | | |
| tt | 0.5x | 0.8 | equation (3) | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| tt | 0.5x | 0.8 | strong inversion | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| tt | 0.5x | 0.8 | weak inversion | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| tt | 1x | 1.6 | sweep | 1.67963 | 1.62037 | 59.26 | +0.00 | | | | |
| tt | 1x | 1.6 | equation (3) | 2.05781 | 1.24219 | 815.61 | +0.00 | +756.35 | +1276.4 | 378.18 | yes |
| tt | 1x | 1.6 | strong inversion | 1.68137 | 1.61863 | 62.74 | +0.00 | +3.48 | +5.9 | 1.74 | no |
| tt | 1x | 1.6 | weak inversion | 1.66518 | 1.63482 | 30.37 | +0.00 | -28.89 | -48.8 | 14.44 | yes |
| tt | 2x | 3.2 | sweep | 1.72303 | 1.57697 | 146.06 | +0.00 | | | | |
| tt | 2x | 3.2 | equation (3) | 2.50250 | 0.79750 | 1705.00 | +0.00 | +1558.95 | +1067.3 | 779.47 | yes |
| tt | 2x | 3.2 | strong inversion | 1.72350 | 1.57650 | 147.00 | +0.00 | +0.94 | +0.6 | 0.47 | no |
| tt | 2x | 3.2 | weak inversion | 1.68758 | 1.61242 | 75.16 | +0.00 | -70.90 | -48.5 | 35.45 | yes |
| ss | no feedback | - | sweep | 1.65000 | 1.65000 | 0.00 | +0.00 | | | | |
| ss | no feedback | - | equation (1) | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ss | 0.5x | 0.8 | sweep | 1.65000 | 1.65000 | 0.00 | +0.00 | | | | |
| ss | 0.5x | 0.8 | equation (3) | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ss | 0.5x | 0.8 | strong inversion | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ss | 0.5x | 0.8 | weak inversion | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ss | 1x | 1.6 | sweep | 1.68644 | 1.61347 | 72.97 | -0.05 | | | | |
| ss | 1x | 1.6 | equation (3) | 2.01929 | 1.28071 | 738.58 | +0.00 | +665.61 | +912.2 | 332.86 | yes |
| ss | 1x | 1.6 | strong inversion | 1.68913 | 1.61087 | 78.25 | +0.00 | +5.28 | +7.2 | 2.69 | no |
| ss | 1x | 1.6 | weak inversion | 1.67061 | 1.62939 | 41.22 | +0.00 | -31.75 | -43.5 | 15.92 | yes |
| ss | 2x | 3.2 | sweep | 1.74063 | 1.55936 | 181.27 | -0.00 | | | | |
| ss | 2x | 3.2 | equation (3) | 2.43227 | 0.86773 | 1564.53 | +0.00 | +1383.27 | +763.1 | 691.63 | yes |
| ss | 2x | 3.2 | strong inversion | 1.74167 | 1.55833 | 183.34 | +0.00 | +2.07 | +1.1 | 1.03 | no |
| ss | 2x | 3.2 | weak inversion | 1.70100 | 1.59900 | 102.01 | +0.00 | -79.26 | -43.7 | 39.63 | yes |
| ff | no feedback | - | sweep | 1.65000 | 1.65000 | 0.00 | +0.00 | | | | |
| ff | no feedback | - | equation (1) | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ff | 0.5x | 0.8 | sweep | 1.65000 | 1.65000 | 0.00 | +0.00 | | | | |
| ff | 0.5x | 0.8 | equation (3) | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ff | 0.5x | 0.8 | strong inversion | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ff | 0.5x | 0.8 | weak inversion | 1.65000 | 1.65000 | 0.00 | +0.00 | +0.00 | - | 0.00 | no |
| ff | 1x | 1.6 | sweep | 1.67562 | 1.62437 | 51.25 | +0.00 | | | | |
| ff | 1x | 1.6 | equation (3) | 2.07419 | 1.22581 | 848.38 | +0.00 | +797.13 | +1555.4 | 398.57 | yes |
| ff | 1x | 1.6 | strong inversion | 1.67698 | 1.62302 | 53.96 | +0.00 | +2.71 | +5.3 | 1.35 | no |
| ff | 1x | 1.6 | weak inversion | 1.66161 | 1.63839 | 23.22 | +0.00 | -28.03 | -54.7 | 14.02 | yes |
| ff | 2x | 3.2 | sweep | 1.71273 | 1.58727 | 125.45 | +0.00 | | | | |
| ff | 2x | 3.2 | equation (3) | 2.53116 | 0.76884 | 1762.32 | +0.00 | +1636.87 | +1304.8 | 818.44 | yes |
| ff | 2x | 3.2 | strong inversion | 1.71321 | 1.58679 | 126.41 | +0.00 | +0.96 | +0.8 | 0.48 | no |
| ff | 2x | 3.2 | weak inversion | 1.67873 | 1.62127 | 57.46 | +0.00 | -67.99 | -54.2 | 34.00 | yes |

| form | largest width error where the sweep has a window (%) | largest width error where it has none (mV) | rows off by more than 20 % |
|---|---|---|---|
| equation (1) | - | +0.00 | none |
| equation (3) | +1555.4 | +0.00 | tt 1x, tt 2x, ss 1x, ss 2x, ff 1x, ff 2x |
| strong inversion | +7.2 | +0.00 | none |
| weak inversion | -54.7 | +0.00 | tt 1x, tt 2x, ss 1x, ss 2x, ff 1x, ff 2x |

The form that tracks the sweep best, by its largest width error where the sweep has a window, is the strong inversion form.

<!-- end of results -->

## Findings

Equation (1) holds. Without feedback both trips lie at INN at all three points, well inside the 1 mV that the script allows. At 0.5x (alpha = 0.8) the sweep shows no window either, and every form, returning none, agrees. With the dv_o of this study, equation (3) without its alpha condition would give almost no shift at 0.5x as well, because the core holds no state there to read dv_o from.

The strong-inversion form tracks the sweep best. Its width is 5 to 7 % high at 1x and about 1 % high at 2x. With k = g_m^2 / (4 I_D) the form becomes sqrt(2) (I_T / g_m1) (sqrt(alpha) - 1) / sqrt(1 + alpha), so it uses only the g_m / I_D of the pair at its bias, and that sets the current split of the pair near balance whatever the inversion level. The bias decision can therefore start from this form, in which the width follows I_T / g_m1 of the pair.

The weak-inversion form is 44 to 55 % low at every point and both widths, so it is off by more than 20 % throughout. M1 and M2 sit in moderate inversion: I_D / (g_m V_T) of M1 at its bias is 2.45 to 2.89, about twice the weak-inversion slope factor n of 1.23 to 1.28, so the pair needs about twice the input difference for the same split. As arithmetic only (not a run), putting I_D / (g_m V_T) = 2.61 in place of n at tt gives 2.61 x 25.86 mV x ln(1.6) = 31.7 mV for the half-width at 1x, close to the strong-inversion form.

Equation (3) is 9 to 17 times the swept width, so it is off by more than 20 % at every point with a window. It is a small-signal result. It treats the diode loads as resistors of 1/g_m3,4 and assumes I_D5 / I_D3 much smaller than 1 (through sqrt(1 + x) close to 1 + x / 2), which alpha = 1.6 and 3.2 are not, although that alone accounts for only about 12 % at 1x (1.8 against sqrt(2.6) = 1.61). Most of the error is in dv_o. The held state is a large-signal state, in which one diode load and one cross-coupled load are off and v(N3) - v(N4) is 650 to 740 mV, so the small-signal link of equation (1) between output and input does not hold across it. For equation (3) to give the swept half-width at tt and 1x, dv_o would have to be 29.63 mV / (1.6 x 0.725) = 25.5 mV, about one V_T, not the 351.6 mV that the core holds. Equation (3) also does not shrink to zero as alpha falls to 1, where the latch ceases to exist.

The swept width at tt and 1x was compared with a second simulation by `tests/test_analysis.py::test_ramp_agrees_with_sweep`, which ramps INP over the same range in 2 ms each way. On the commit named above it gave 59.54 mV against 59.26 mV from the sweep, and each trip point within 0.2 mV.

## Not run

- The sf and fs corners, the resistor corners and the other temperatures and supplies of the grid were not run.
- Mismatch was not applied. Every centre is within 0.05 mV of INN.
- The tail comes from a bench reference current, not from the block's self-biased reference, whose current changes with corner and temperature.
- The output stage is not part of the core, so the trips are read on v(N3) - v(N4), not on OUT.
- The extracted layout was not simulated.
