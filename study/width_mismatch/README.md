# Hysteresis width under mismatch

This study takes the schematic core of the Allstot comparator and asks how far device mismatch moves its hysteresis window. The core is M1 to M6 on the SG13G2 3.3 V devices with an ideal tail source, as in the planning probes. M1 and M2 (sg13_hv_nmos, W/L 8/2 um) are each 4 units of 2/2 um. The diode loads M3 and M4 (sg13_hv_pmos) are each 5 units of 1/1 um, and the cross-coupled M5 and M6 are each 8 units of 1/1 um, so alpha is 1.6. INN is held at 1.65 V. Every unit is its own instance, because the kit draws mismatch per instance.

The study answers a case raised against the plan. The case says that load mismatch moves the width by twice the sigma it gives the centre, that this adds about 15.5 mV of width at 3 sigma, and that the planned width then spans about 34 to 82 mV.

## Running the study

You run every point with one command from any folder.

```
PDK_ROOT=/opt/pdk python3 study/width_mismatch/width_mc.py
```

The script sets `PDK=ihp-sg13g2`, writes one deck per sample from the template in this folder, copies the kit's `.spiceinit` beside it and runs ngspice with one thread, at most four runs at a time. The run folders are placed under `build/runs/width_mismatch/` and keep each deck and its log. The script prints every sample as it finishes and then the tables below. It exits with status 1 if any run fails, if a sweep has no crossing or a second crossing, if seed 1 does not repeat exactly, or if all seeds give the same width. `--process` picks the corner section of the kit's hv library (tt by default), and `--points`, `--samples`, `--first-seed`, `--step` and `--jobs` narrow or change a run.

Each sample sweeps INP from 1.45 to 1.85 V and back in 0.1 mV steps. The upper trip is where v(n3) - v(n4) first crosses zero on the way up and the lower trip is the crossing on the way down. The width is the upper trip minus the lower trip. The centre is the mean of the two trips minus INN. Mismatch samples use the `mos_tt_mismatch` section of the kit's hv corner library with seeds 1 to 40. Each point also has one run of the `mos_tt` section without mismatch, shown as the nominal width.

| point | supply | temperature | tail | load unit W/L | mismatch on |
|---|---|---|---|---|---|
| tt27 | 3.3 V | 27 C | 4 uA | 1/1 um | every device |
| cold | 2.97 V | -40 C | 4 uA | 1/1 um | every device |
| hot | 2.97 V | 125 C | 4 uA | 1/1 um | every device |
| tt27_tail2u8 | 3.3 V | 27 C | 2.8 uA | 1/1 um | every device |
| tt27_loads | 3.3 V | 27 C | 4 uA | 1/1 um | M3 to M6 only |
| tt27_pair | 3.3 V | 27 C | 4 uA | 1/1 um | M1 and M2 only |
| tt27_wide | 3.3 V | 27 C | 4 uA | 2/1 um | every device |
| cold_wide | 2.97 V | -40 C | 4 uA | 2/1 um | every device |
| hot_wide | 2.97 V | 125 C | 4 uA | 2/1 um | every device |

The points in this table use the typical process. The group points hold the other devices at their nominal with the kit's `mm_ok` instance parameter.

## Results

Every figure in the next two tables comes from the command above with its defaults (40 samples per point, seeds 1 to 40, 0.1 mV step). It ran 370 simulations in about 4 minutes, and all of them found exactly one crossing per sweep. Widths and centres are in mV, and sigma is the sample standard deviation.

| point | nominal width | width mean | width sigma | mean - 3 sigma | mean + 3 sigma | width min | width max | inside 40 to 80 mV |
|---|---|---|---|---|---|---|---|---|
| tt27 | 59.1 | 59.7 | 2.86 | 51.2 | 68.3 | 53.0 | 66.1 | yes |
| cold | 52.3 | 53.0 | 2.97 | 44.1 | 61.9 | 45.8 | 59.5 | yes |
| hot | 71.0 | 71.5 | 2.80 | 63.1 | 79.9 | 65.0 | 77.8 | yes, by 0.1 mV |
| tt27_tail2u8 | 52.3 | 52.9 | 2.88 | 44.3 | 61.6 | 46.1 | 59.3 | yes |
| tt27_loads | 59.1 | 59.0 | 2.40 | 51.8 | 66.2 | 52.7 | 63.5 | yes |
| tt27_pair | 59.1 | 59.1 | 0.05 | 59.0 | 59.3 | 59.1 | 59.3 | yes |
| tt27_wide | 59.4 | 59.9 | 2.51 | 52.4 | 67.5 | 53.9 | 65.6 | yes |
| cold_wide | 52.6 | 53.2 | 2.65 | 45.2 | 61.1 | 46.6 | 59.0 | yes |
| hot_wide | 71.3 | 71.8 | 2.43 | 64.5 | 79.1 | 66.0 | 77.3 | yes |

| point | centre mean | centre sigma | abs(mean) + 3 sigma | upper trip sigma | lower trip sigma | correlation of the trips |
|---|---|---|---|---|---|---|
| tt27 | +0.01 | 3.17 | 9.5 | 3.68 | 3.26 | +0.67 |
| cold | +0.00 | 3.22 | 9.7 | 3.75 | 3.32 | +0.65 |
| hot | +0.00 | 3.16 | 9.5 | 3.65 | 3.25 | +0.68 |
| tt27_tail2u8 | +0.00 | 3.17 | 9.5 | 3.68 | 3.26 | +0.66 |
| tt27_loads | -0.12 | 1.71 | 5.3 | 2.27 | 1.90 | +0.34 |
| tt27_pair | +0.07 | 2.31 | 7.0 | 2.30 | 2.32 | +1.00 |
| tt27_wide | +0.01 | 3.04 | 9.1 | 3.49 | 3.08 | +0.71 |
| cold_wide | +0.01 | 3.09 | 9.3 | 3.56 | 3.15 | +0.69 |
| hot_wide | +0.01 | 3.01 | 9.1 | 3.44 | 3.05 | +0.73 |

Because the hot point sits at the limit, it was run again with 200 samples (seeds 1 to 200) by `PDK_ROOT=/opt/pdk python3 study/width_mismatch/width_mc.py --points hot --samples 200`, which took about 2.5 minutes.

| point | samples | nominal width | width mean | width sigma | mean - 3 sigma | mean + 3 sigma | width min | width max | centre abs(mean) + 3 sigma |
|---|---|---|---|---|---|---|---|---|---|
| hot | 200 | 71.0 | 71.0 | 2.85 | 62.4 | 79.5 | 62.6 | 79.5 | 8.6 |

The slow corner was then run at the two temperature extremes by `PDK_ROOT=/opt/pdk python3 study/width_mismatch/width_mc.py --process ss --points hot cold`, with the `mos_ss` and `mos_ss_mismatch` sections, 40 samples each (about 1 minute).

| point | process | nominal width | width mean | width sigma | mean - 3 sigma | mean + 3 sigma | width min | width max | inside 40 to 80 mV |
|---|---|---|---|---|---|---|---|---|---|
| hot | ss | 72.9 | 73.4 | 2.80 | 65.0 | 81.8 | 67.0 | 79.7 | no |
| cold | ss | 53.6 | 54.2 | 2.98 | 45.3 | 63.1 | 47.0 | 60.6 | yes |

## Findings

At the typical process, mean +- 3 sigma of the width stays inside 40 to 80 mV at all three points. The lowest bound is 44.1 mV at 2.97 V and -40 C, and the highest is 79.9 mV at 2.97 V and 125 C (79.5 mV with 200 samples). The hot point therefore has no useful margin. A sigma taken from 40 samples can be off by 20 to 30 %, which moves that bound by about 2 mV either way.

The case does not hold as argued. Its mechanism overstates the load term, and its range is wider than the simulation gives.

- The two trips are not independent. With the loads alone they correlate at +0.34, and the width sigma is 1.4 times the centre sigma (2.40 against 1.71 mV), not twice.
- Mismatch of M1 and M2 moves both trips together (correlation +1.00) and leaves the width almost untouched, so nearly all width spread comes from the loads.
- The width sigma with every device mismatched and 1/1 um loads is 2.8 to 3.0 mV, so 3 sigma is under 9 mV rather than 15.5 mV. The centre's abs(mean) + 3 sigma is 9.5 to 9.7 mV, close to the plan's 10.8 mV.
- At the typical process the width spans 44.1 to 79.9 mV over the three points, not 34 to 82 mV.

The case is right in its conclusion, though. The hot nominal width of 71 mV at tt leaves only about 3 sigma of room below 80 mV, and at the ss corner, 2.97 V and 125 C the nominal width is 72.9 mV and mean + 3 sigma is 81.8 mV, outside the window. With a constant 4 uA tail the core therefore does not hold 40 to 80 mV with mismatch at the hot corners. The planned bias lowers the tail current when hot, which lowers the hot width, so the rule must be held on the real bias and not on this ideal tail.

Doubling the load units to 2/1 um lowers the width sigma by 11 to 13 % (2.86 to 2.51 mV at tt27, 2.97 to 2.65 mV cold, 2.80 to 2.43 mV hot). It also raises the nominal width by about 0.3 mV, so the hot upper bound only falls from 79.9 to 79.1 mV. If you need margin at the hot end, lowering the hot nominal width (for example a tail that falls with temperature, as in the planning probes) buys more than wider loads.

## Notes on the models

The seed is fixed with `.option seed` in the deck. The same seed gives identical trip points (the script checks seed 1 on every run), and different seeds give different draws. The `mos_tt_mismatch` section draws threshold, mobility, width and length per instance with `agauss`, scaled by the unit's own area. Setting `mm_ok=0` on an instance holds it at nominal, but it also shifts which draws the other instances get. For that reason the group points do not share samples with the full points at the same seed, and you should compare their sigmas, not single samples. The width resolution is about 0.1 mV, set by the sweep step.

## Not run

- Of the other process corners, only ss at 2.97 V and -40 C and 125 C was run with mismatch. The ff, sf and fs corners and the crossed resistor corners were not.
- The 3.3 V supply was not run at -40 C or 125 C, and 2.97 V was not run at 27 C.
- The tail current source is ideal and carries no mismatch or temperature drift of its own.
- The extracted layout was not simulated.
