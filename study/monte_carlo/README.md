# Mismatch at every corner, and the crossed corners

The whole schematic comparator (the generated netlists in `build/netlists/`) is run here with the dc bench of sign-off (`benches/dc.sp` with its trip search in `benches/trips.inc`) in two ways. `monte_carlo.py` draws 40 fixed-seed mismatch samples at every process corner of the specification, at the two grid points where the nominal width is smallest and largest. `crossings.py` runs the nominal dc bench and a delay transient at every transistor corner against both resistor corners. Both studies run outside CI. You run `make netlists` first.

```
PDK_ROOT=/opt/pdk python3 study/monte_carlo/monte_carlo.py
PDK_ROOT=/opt/pdk python3 study/monte_carlo/crossings.py
```

Every sample and every deck runs in its own folder under `build/runs/monte_carlo/` or `build/runs/crossings/`, beside a copy of the kit's `.spiceinit` with `set num_threads=1` added, at most two runs at a time (`--jobs 1` or `2`). The deck is put together as the design notes describe (Running a bench by hand): the kit's corner sections, `.option seed` for a sample, the temperature, the cell netlists, the bench with its include read in, and `vdd` and `vcm` last. A script fails when ngspice exits with an error, prints an `Error` line (the trip search prints one when a crossing is missing or doubled), or prints a figure that is missing, doubled or not a number. Each script prints every run as it finishes, then the tables below, and exits with status 1 when a run fails or a row is missed.

## How a sample is drawn

A mismatch sample uses the `_mismatch` sections of the kit's corner libraries in place of the nominal ones, for example `mos_ss_mismatch` from `cornerMOShv.lib` with `res_wcs_mismatch` from `cornerRES.lib` at the ss corner. These sections draw threshold, mobility, width and length of every instance with `agauss`, and `.option seed=N` in the deck fixes the draw. Sign-off draws its samples in the same way, with seeds 1 to 40. Seeds 1 and 2 of these decks give exactly sign-off's two samples at tt, 27 C and 3.3 V (a test checks this), and seeds 1 to 40 give its width sigma of 3.1 mV and its range of 50.2 to 70.7 mV (see below). The study therefore draws seeds 1001 to 1040 by default (`--first-seed`), so that its samples are independent of sign-off's.

The same seeds are used at every corner and point, so each corner sees the same 40 sets of draws. The differences between corners are therefore measured much more closely than the spread of any one of them, which is why the centre mean is -0.68 mV everywhere.

The script also checks that:

- the first seed gives the same width and centre when it is run a second time;
- the nominal width of each point (a run without mismatch) agrees with sign-off's nominal printout within 0.15 mV;
- the samples of each point do not all give the same width.

## Points

The points come from sign-off's nominal widths over the grid (`signoff sim signoff/comparator.toml dc --schematic --samples 0` at d11bb09, kept in `tests/fixtures/`, `--nominal` to read another). For each corner, the point of the smallest and of the largest nominal width is taken, and a tie goes to the first point in grid order (-40, 27, 125 C, then 2.97, 3.3, 3.63 V). The supply moves the width by 0.2 mV at most, so most ties are between supplies. tt at 27 C and 3.3 V is added for the comparison with sign-off.

## Results at each corner

The figures below come from `PDK_ROOT=/opt/pdk python3 study/monte_carlo/monte_carlo.py` at commit d9c5824: 616 runs (15 points of 40 samples, 15 nominal runs and one repeated seed) in 9 minutes with two jobs, under 2 s per run. Every run found both trips, seed 1001 repeated exactly, and every nominal width equalled sign-off's. Earlier runs on commits 9e48fe1 and 2056b8a, before the dc bench allowed 2000 Newton steps at a sweep point, gave the same table within 0.1 mV. Widths and centres are in mV, and sigma is the sample standard deviation. The limits are a width of 40 to 80 mV for mean +- 3 sigma and 20 mV for abs(mean) + 3 sigma of the centre.

| corner | point | nominal width | width mean | width sigma | mean - 3 sigma | mean + 3 sigma | centre mean | centre sigma | abs(mean) + 3 sigma | rows |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -40 C 2.97 V | 59.3 | 59.6 | 2.72 | 51.5 | 67.8 | -0.68 | 2.80 | 9.1 | met |
| tt | 27 C 2.97 V | 60.7 | 61.0 | 2.59 | 53.2 | 68.8 | -0.68 | 2.76 | 9.0 | met |
| tt | 27 C 3.3 V | 60.7 | 61.0 | 2.59 | 53.2 | 68.8 | -0.68 | 2.76 | 9.0 | met |
| ss | -40 C 2.97 V | 60.5 | 60.7 | 2.73 | 52.5 | 68.9 | -0.68 | 2.81 | 9.1 | met |
| ss | 125 C 2.97 V | 63.6 | 63.8 | 2.53 | 56.2 | 71.4 | -0.68 | 2.75 | 8.9 | met |
| ff | 125 C 3.63 V | 57.0 | 57.2 | 2.46 | 49.8 | 64.6 | -0.69 | 2.73 | 8.9 | met |
| ff | 27 C 2.97 V | 58.9 | 59.2 | 2.59 | 51.4 | 67.0 | -0.68 | 2.76 | 9.0 | met |
| sf | -40 C 2.97 V | 60.9 | 61.1 | 2.78 | 52.8 | 69.4 | -0.69 | 2.82 | 9.1 | met |
| sf | 27 C 2.97 V | 62.3 | 62.6 | 2.65 | 54.6 | 70.5 | -0.68 | 2.78 | 9.0 | met |
| fs | -40 C 2.97 V | 57.9 | 58.1 | 2.67 | 50.1 | 66.1 | -0.69 | 2.78 | 9.0 | met |
| fs | 27 C 2.97 V | 59.1 | 59.3 | 2.54 | 51.7 | 67.0 | -0.67 | 2.75 | 8.9 | met |
| ss_res_low | -40 C 2.97 V | 64.3 | 64.5 | 2.73 | 56.3 | 72.7 | -0.68 | 2.81 | 9.1 | met |
| ss_res_low | 125 C 2.97 V | 66.0 | 66.2 | 2.52 | 58.6 | 73.8 | -0.68 | 2.74 | 8.9 | met |
| ff_res_high | -40 C 2.97 V | 54.7 | 55.0 | 2.71 | 46.8 | 63.1 | -0.69 | 2.80 | 9.1 | met |
| ff_res_high | 27 C 2.97 V | 56.1 | 56.3 | 2.58 | 48.5 | 64.0 | -0.69 | 2.76 | 9.0 | met |

Every corner meets both rows at both points, so no change of the design is proposed. The least width bound is 46.8 mV at ff_res_high, -40 C and 2.97 V, the greatest is 73.8 mV at ss_res_low, 125 C and 2.97 V, and the greatest centre bound is 9.1 mV. The width sigma hardly moves between corners (2.46 to 2.78 mV), so the corners shift the window and do not widen its spread. The nominal width sets the margin, so the narrowest window is at ff_res_high and -40 C and the widest at ss_res_low and 125 C.

## Width sigma against sign-off's

Sign-off's `hysteresis_width_mismatch/schematic` figure at tt, 27 C and 3.3 V is a width sigma of 3.1 mV over 40 samples (`signoff sim signoff/comparator.toml dc --corner tt --schematic` at d11bb09). The study's sigma at the same point is 2.59 mV from 40 other seeds. Two sigmas of 40 independent samples each have a relative standard error of 1/sqrt(2 x 39), so their difference has sqrt(2) times that. The two must agree within twice this, 32 % of their mean. `monte_carlo.py` makes this comparison at the end of each run that includes tt (`runs.sigmas_agree`), and `--signoff-values` reads sign-off's figure from its `spec/values.csv` in place of the 3.1 mV of d11bb09.

| draw | seeds | width sigma at tt, 27 C, 3.3 V | mean +- 3 sigma over the tt points | command and commit |
|---|---|---|---|---|
| sign-off | 1 to 40 | 3.1 mV | 50.2 to 70.7 mV over the grid | `signoff sim signoff/comparator.toml dc --corner tt --schematic`, d11bb09 |
| this study | 1001 to 1040 | 2.59 mV | 51.5 to 68.8 mV | `monte_carlo.py`, d9c5824 |
| this study | 1 to 40 | 3.10 mV | 50.2 to 70.7 mV | `monte_carlo.py --corners tt --first-seed 1 --run-dir build/runs/monte_carlo_seeds_1_to_40`, d9c5824 |

The difference of 0.51 mV is within the 0.91 mV allowed, so the two agree. With sign-off's own seeds the decks here reproduce its figure, its range of 50.2 to 70.7 mV and the centre bound of 8.4 mV that sign-off reports at tt, so the difference is sampling alone. Note that a sigma from 40 samples is uncertain by about 11 %. If the sigma of every corner were 20 % larger, as sign-off's draw is at tt, the least width bound would be about 45.2 mV at ff_res_high and the greatest about 75.3 mV at ss_res_low, both still inside the row.

## Crossed corners

`crossings.py` runs each of tt, ss, ff, sf and fs with the `res_bcs` and with the `res_wcs` section at the four extreme points of the grid (-40 and 125 C at 2.97 and 3.63 V), without mismatch. These 40 crossings include the slow cold ones (ss, -40 C, 2.97 V with both resistor corners) and the fast hot ones at low supply (ff, 125 C, 2.97 V with both). The dc bench gives the width and centre, and the tran bench the delay of each edge.

The transient is sign-off's tran bench, `benches/tran.sp`. It finds both trips at 1 mV in the same run, steps INP at 100 ns from 100 mV below the lower trip to 100 mV above the upper one and back 2 us later, with 1 ns edges, into 0.1 pF on OUT, and follows each edge for 2 us. The delay runs from INP crossing its trip to OUT crossing half supply. The bench prints `delay_ns` for the rising and then the falling edge, and an `Error` line when OUT does not cross half supply exactly once after each edge. The delay was checked at four crossings against the transient of `study/output_stage/stage.py` (`--corners ff_res_high ss_res_low` at -40 C and at 125 C, 2.97 V, run at commit 14073c7), which agrees within 0.1 ns, for example 38.8 and 48.5 ns there against 38.8 and 48.4 ns here at ff with res wcs, 125 C and 2.97 V. Before the bench landed on main, a transient of the study's own with the same definition ran all 40 crossings (`crossings.py` at commit 08fc551), and it agreed with the bench within 0.1 ns at every one.

The figures below come from `PDK_ROOT=/opt/pdk python3 study/monte_carlo/crossings.py` at commit d9c5824: 80 runs in 2 minutes with two jobs. The rows are a width of 40 to 80 mV, a centre within +-20 mV and a delay of at most 100 ns on both edges. OUT settled within 0.01 mV of both rails at every crossing.

| transistors | resistor | point | width (mV) | centre (mV) | delay rise (ns) | delay fall (ns) | rows |
|---|---|---|---|---|---|---|---|
| tt | bcs | -40 C 2.97 V | 61.3 | 0.00 | 16.9 | 20.1 | met |
| tt | bcs | -40 C 3.63 V | 61.3 | 0.00 | 17.2 | 20.2 | met |
| tt | bcs | 125 C 2.97 V | 61.9 | 0.00 | 33.8 | 41.2 | met |
| tt | bcs | 125 C 3.63 V | 61.7 | 0.00 | 34.3 | 42.2 | met |
| tt | wcs | -40 C 2.97 V | 57.7 | 0.00 | 18.4 | 22.2 | met |
| tt | wcs | -40 C 3.63 V | 57.7 | 0.00 | 19.0 | 22.7 | met |
| tt | wcs | 125 C 2.97 V | 59.7 | 0.00 | 36.5 | 44.8 | met |
| tt | wcs | 125 C 3.63 V | 59.5 | 0.00 | 37.2 | 46.0 | met |
| ss | bcs | -40 C 2.97 V | 64.3 | 0.00 | 17.1 | 20.0 | met |
| ss | bcs | -40 C 3.63 V | 64.4 | +0.05 | 17.3 | 20.1 | met |
| ss | bcs | 125 C 2.97 V | 66.0 | -0.05 | 32.8 | 39.2 | met |
| ss | bcs | 125 C 3.63 V | 65.9 | 0.00 | 33.2 | 40.2 | met |
| ss | wcs | -40 C 2.97 V | 60.5 | 0.00 | 18.6 | 22.1 | met |
| ss | wcs | -40 C 3.63 V | 60.5 | 0.00 | 19.0 | 22.2 | met |
| ss | wcs | 125 C 2.97 V | 63.6 | -0.05 | 35.4 | 42.5 | met |
| ss | wcs | 125 C 3.63 V | 63.5 | 0.00 | 35.8 | 43.5 | met |
| ff | bcs | -40 C 2.97 V | 58.1 | 0.00 | 16.8 | 20.2 | met |
| ff | bcs | -40 C 3.63 V | 58.1 | 0.00 | 17.2 | 20.7 | met |
| ff | bcs | 125 C 2.97 V | 57.1 | 0.00 | 35.7 | 44.4 | met |
| ff | bcs | 125 C 3.63 V | 57.0 | -0.05 | 36.4 | 45.6 | met |
| ff | wcs | -40 C 2.97 V | 54.7 | 0.00 | 18.4 | 22.4 | met |
| ff | wcs | -40 C 3.63 V | 54.7 | 0.00 | 19.1 | 23.1 | met |
| ff | wcs | 125 C 2.97 V | 55.3 | 0.00 | 38.8 | 48.4 | met |
| ff | wcs | 125 C 3.63 V | 55.1 | 0.00 | 39.5 | 49.9 | met |
| sf | bcs | -40 C 2.97 V | 62.9 | 0.00 | 16.3 | 19.2 | met |
| sf | bcs | -40 C 3.63 V | 62.9 | 0.00 | 16.4 | 19.8 | met |
| sf | bcs | 125 C 2.97 V | 63.5 | 0.00 | 32.1 | 38.6 | met |
| sf | bcs | 125 C 3.63 V | 63.4 | -0.05 | 32.4 | 39.6 | met |
| sf | wcs | -40 C 2.97 V | 59.1 | 0.00 | 18.2 | 21.3 | met |
| sf | wcs | -40 C 3.63 V | 59.1 | 0.00 | 18.3 | 22.1 | met |
| sf | wcs | 125 C 2.97 V | 61.3 | 0.00 | 34.5 | 42.0 | met |
| sf | wcs | 125 C 3.63 V | 61.1 | 0.00 | 35.2 | 43.1 | met |
| fs | bcs | -40 C 2.97 V | 59.7 | 0.00 | 17.3 | 20.7 | met |
| fs | bcs | -40 C 3.63 V | 59.7 | 0.00 | 17.3 | 21.1 | met |
| fs | bcs | 125 C 2.97 V | 59.9 | 0.00 | 36.0 | 44.2 | met |
| fs | bcs | 125 C 3.63 V | 59.7 | 0.00 | 36.4 | 45.3 | met |
| fs | wcs | -40 C 2.97 V | 56.1 | 0.00 | 19.3 | 23.1 | met |
| fs | wcs | -40 C 3.63 V | 56.1 | 0.00 | 19.3 | 23.2 | met |
| fs | wcs | 125 C 2.97 V | 57.9 | 0.00 | 39.0 | 48.2 | met |
| fs | wcs | 125 C 3.63 V | 57.7 | 0.00 | 39.5 | 49.3 | met |

The block works and meets every row at all 40 crossings, so no change of the design is proposed here either. The width spans 54.7 to 66.0 mV, the centre stays within 0.05 mV (one step of the search), and the slowest edge is the falling one at 49.9 ns at ff with res wcs, 125 C and 3.63 V, half the limit. The crossings at ss with res bcs and ff with res wcs are the ss_res_low and ff_res_high corners, and those at ss with res wcs and ff with res bcs are the ss and ff corners. All of them give sign-off's nominal widths. Low resistance widens the window and high resistance narrows it at every transistor corner (by 3.4 to 3.9 mV at -40 C and 1.8 to 2.4 mV at 125 C), and high resistance with heat is the slow case, which is where the bias current is least. The falling edge is always the slower one, by 16 to 26 %. The supply changes the width by 0.2 mV at most, and 3.63 V is slower than 2.97 V by 1.5 ns at most.

## What was not run

- Mismatch at the crossings, and the delay under mismatch.
- The crossings at 27 C and at 3.3 V.
- The extracted layout, which does not exist yet for the whole comparator.
- Common modes other than 1.65 V.

## Tests

`tests/test_monte_carlo.py` checks the statistics against hand calculations, every limit with a case just past it, each pick of a worst value with unequal values in both orders, the reading of sign-off's printout, of its `values.csv` and of every run's output with missing and garbled cases, and the sigma comparison at both ends of its allowance. Two short simulations (about 3 s) check the tran bench, as `crossings.py` reads it, on a stand-in comparator whose OUT charges 0.1 pF through 100 kohm rising and 300 kohm falling, against 10 ns ln 2 and 30 ns ln 2, and that seeds 1 and 2 give sign-off's two samples.
