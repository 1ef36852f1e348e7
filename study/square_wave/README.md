# Square-wave trips and starved-tail delay

The trip points of the comparator can be read in two ways. The sign-off dc bench sweeps INP slowly enough to be static, and the reference laboratory (Laboratory Work, item 5) drives INP with a square wave and reads the trips off the transient. This study holds the second against the first on the generated schematic netlists. It then measures how the delay grows as the tail current falls, which sets the depth of the planted starved-tail fault.

You run `make netlists` first, because the script reads the cell netlists from `build/netlists/`.

```
python3 study/square_wave/square_wave.py trips
python3 study/square_wave/square_wave.py delay
```

Every deck, log and waveform goes to `build/runs/square_wave/`. Each deck runs with one ngspice thread beside the kit's `.spiceinit` and with `PDK=ihp-sg13g2`, at most two at a time (`--jobs`). The script exits with an error when ngspice prints an error, a figure or waveform is missing or does not parse, or a trip fails a check below. The figures on this page come from commit fc751ec, with the commands given under each table.

## Square wave against the DC sweep

INN is held at 1.65 V and OUT drives 0.1 pF. INP swings from 0 V to VDD (0 to 3.3 V at the 3.3 V supply) with a period of 4 ms: 1 ms low, a 1 ms rising edge, 1 ms high and a 1 ms falling edge, so the duty cycle at half supply is 50 %. Five periods are run and the first two are discarded. A trip is the value of INP where OUT crosses half supply, interpolated between time points. The upper trip comes from a rising edge and the lower one from a falling edge. The sign-off dc bench (`benches/dc.sp` with its search at 0.1 mV) runs on the same netlist just before, and every kept trip must lie within 2 mV of the DC trip of its edge.

On a 1 ms edge INP moves 3.3 mV in each microsecond. A maximum step of 30 ns over the whole 20 ms would resolve it, but at a cost of over 600 000 steps. The INP source is therefore a piecewise-linear wave with a point every 0.05 mV from INN to INN + 50 mV on each rising edge, and from INN to INN - 50 mV on each falling edge, of the kept periods. ngspice places a time step on every source point, so inside that band the step is at most 15 ns, and elsewhere it is at most 10 us. The script checks the largest INP step that ends within 1 us before each crossing and fails above 0.1 mV. It also fails when the kept periods do not give exactly one rising and one falling crossing each, or when OUT moves against the sense of INP.

The points are tt at its own supply and temperature, and the corners with the narrowest and the widest nominal width. Those were taken at the grid points where the width is extreme in the all-corner dc run of d11bb09 (ff_res_high at -40 C, 54.7 mV, and ss_res_low at 125 C, 2.97 V, 66.0 mV) and, in a second run, at their own supply and temperature.

| point | DC upper (mV) | DC lower (mV) | square-wave upper (mV) | square-wave lower (mV) | worst difference (mV) | dc run (s) | square-wave run (s) |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 3.3 V | +30.35 | -30.35 | +31.707 to +31.708 | -31.741 to -31.731 | -1.391 (lower) | 2.5 | 28.6 |
| ff_res_high, -40 C, 2.97 V (narrowest) | +27.35 | -27.35 | +28.336 to +28.343 | -28.361 to -28.359 | -1.011 (lower) | 2.5 | 30.5 |
| ss_res_low, 125 C, 2.97 V (widest) | +32.95 | -33.05 | +34.590 to +34.596 | -34.648 to -34.642 | +1.646 (upper) | 3.2 | 22.5 |
| ff_res_high, 125 C, 2.97 V (own) | +27.65 | -27.65 | +29.263 to +29.264 | -29.320 to -29.318 | -1.670 (lower) | 3.4 | 30.6 |
| ss_res_low, -40 C, 2.97 V (own) | +32.15 | -32.15 | +33.050 to +33.052 | -33.065 to -33.062 | -0.915 (lower) | 3.1 | 30.6 |

Trips are given from INN. The first three rows come from `square_wave.py trips` and the last two from `square_wave.py trips --points ff_res_high:125:2.97 ss_res_low:-40:2.97`. Every kept trip agrees with the dc bench within 2 mV, and the worst is 1.67 mV at ff_res_high, 125 C, 2.97 V. The largest INP step before a crossing was 0.027 mV. Each square-wave run takes about 28 500 time points, 22 to 31 s on one thread.

The square-wave trips always lie outside the DC trips, so the measured window is 1.8 to 3.3 mV wider. The time step does not cause this. At tt a point every 0.0125 mV (`--inp-step 0.0125e-3`, 108 800 time points, 83 s) gives -1.390 mV, against -1.391 mV at the default. The difference comes from the latch itself. Past the DC trip the positive feedback needs time to build up, and that time grows the slower INP moves past the trip, while INP keeps moving. With 10 ms edges (`--run-dir build/runs/square_wave_10ms trips --points ss_res_low:125:2.97 tt:27:3.3 --edge 10e-3 --hold 2e-3`) the difference falls to +0.395 mV at ss_res_low, 125 C and -0.326 mV at tt. Ten times slower edges give 0.24 times the difference, close to the 10^(-2/3) of a slow sweep through a fold. So at 1 ms edges OUT switches 0.3 to 0.56 us after INP passes the DC trip, and INP moves 0.9 to 1.7 mV in that time, not the 0.1 mV that the delay at 100 mV overdrive suggests. The hot corners keep only about 0.3 mV of margin to the 2 mV limit at 1 ms. If you need more, use slower edges, which the same scaling puts at about 1.05 mV for 2 ms.

## Delay against tail current

The delay is measured at ff_res_high (mos_ff with res_wcs), 125 C and 2.97 V, where the tail current is lowest. For each depth the script writes `tail_mirror.spice` into the run folder with `python3 -m drylay.netlist --set MT.units=N --set MT.unit_l=L tail_mirror` and takes the other cells from `build/netlists/`. A first deck finds the trips with the dc bench's search at 1 mV on that netlist. A second deck finds the operating point with INP below the window, where the tail current is the sum of the drain currents of the MT units, and then steps INP from 100 mV below the lower trip to 100 mV above the upper one at 100 ns and back 4 us later, with 1 ns edges and 0.1 pF on OUT. The delay of each edge runs from INP crossing its trip to OUT at half supply, and the larger of the two is kept. A delay that is missing or not inside its 4 us window fails the run.

| MT units | unit length (um) | tail (uA) | of nominal | MT / MTD current, measured and W/L | rise delay (ns) | fall delay (ns) | larger (ns) | exponent from the row above |
|---|---|---|---|---|---|---|---|---|
| 8 | 2 | 1.947 | 1 | 4.113, 4.000 | 38.8 | 48.5 | 48.5 | |
| 4 | 2 | 0.975 | 0.501 | 2.061, 2.000 | 65.1 | 79.7 | 79.7 | -0.719 |
| 2 | 2 | 0.489 | 0.251 | 1.032, 1.000 | 113.5 | 137.7 | 137.7 | -0.790 |
| 1 | 2 | 0.245 | 0.126 | 0.517, 0.500 | 203.3 | 245.9 | 245.9 | -0.838 |
| 1 | 4 | 0.150 | 0.0773 | 0.318, 0.250 | 310.7 | 374.6 | 374.6 | -0.865 |
| 1 | 8 | 0.083 | 0.0427 | 0.175, 0.125 | 525.1 | 631.9 | 631.9 | -0.880 |
| 1 | 16 | 0.044 | 0.0224 | 0.092, 0.0625 | 933.3 | 1121.3 | 1121.3 | -0.888 |
| 1 | 32 | 0.022 | 0.0114 | 0.047, 0.031 | 1701.5 | 2037.7 | 2037.7 | -0.891 |

The table comes from `square_wave.py delay`, which took 35 s for the eight depths (7 to 10 s for each). The curve stops at 32 um, where the tail is below 1/64 of nominal and the delay has passed 2 us. The falling edge is the slower one at every depth.

A least-squares fit over all eight depths gives delay = 0.70 ps x (tail / 1 A) ^ -0.842, so the delay falls off faster than the power of -0.6 that the plan assumed. The local exponent runs from -0.72 near nominal to -0.89 when starved, because the part of the delay that does not depend on the tail (the output stage) counts less and less against the slewing of N3 and N4.

Two figures are checked against a second source. At 8 units the measured ratio of MT to MTD current is 4.113 against the W/L ratio of 4, so the tail is the 4 x IREF of the design. Below one unit of 2 um the current falls more slowly than 1/L (0.318 against 0.25 at 4 um, 0.047 against 0.031 at 32 um), which is why 16 times the unit length reaches only 1/45 of the tail. The delay at 8 units matches the output stage study at the same points (`PDK_ROOT=/opt/pdk python3 study/output_stage/stage.py --corners ff_res_high --points 125:2.97 125:3.63 --jobs 1`, 38.8 / 48.5 ns at 2.97 V and 39.5 / 50.0 ns at 3.63 V), which finds its trips with a plain 1 mV sweep.

## Starved-tail depth

The planted starved-tail fault should draw MT as one unit of 2/4 um (`--set MT.units=1 --set MT.unit_l=4`), which is 0.077 of the nominal tail at ff_res_high, 125 C. The table below holds that depth and one unit of 2/8 um against nominal at the slowest points of the grid and at the fastest one, ss_res_low at -40 C and 3.63 V, where the tail is highest. It comes from `square_wave.py delay --points ff_res_high:125:3.63 ff:125:2.97 ss:125:2.97 fs:125:3.63 tt:27:3.3 ss_res_low:-40:3.63 --depths 8:2 1:4 1:8` (87 s), with the 2.97 V row of ff_res_high from the curve above.

| point | tail at 8 x 2/2 um (uA) | delay at 8 x 2/2 um (ns) | delay at 1 x 2/4 um (ns) | delay at 1 x 2/8 um (ns) |
|---|---|---|---|---|
| ff_res_high, 125 C, 3.63 V | 1.948 | 50.0 | 390.8 | 661.7 |
| ff_res_high, 125 C, 2.97 V | 1.947 | 48.5 | 374.6 | 631.9 |
| fs, 125 C, 3.63 V | 2.256 | 47.6 | 374.8 | 641.1 |
| ff, 125 C, 2.97 V | 2.197 | 44.5 | 339.3 | 573.9 |
| ss, 125 C, 2.97 V | 2.619 | 42.7 | 328.0 | 562.9 |
| tt, 27 C, 3.3 V | 4.319 | 27.2 | 224.5 | 401.9 |
| ss_res_low, -40 C, 3.63 V | 6.423 | 20.1 | 172.9 | 321.0 |

Each delay is the larger edge, which was the falling one everywhere. With one unit of 2/4 um the starved delay at the slow points is 328 to 391 ns, 3.3 to 3.9 times the 100 ns limit and 5.1 times below the 2 us that each edge is followed. Even the fastest point gives 173 ns, so the fault fails the delay row at every point checked. One unit of 2/8 um leaves only a factor of 3 below 2 us at the slowest point before extraction adds its parasitics. The slowest point of the grid for the nominal design is ff_res_high at 125 C and 3.63 V, 1.5 ns slower than at 2.97 V.

## What was not run

- The extracted netlist, because the comparator has no layout yet. Its parasitics on N3 and N4 will lengthen every delay here.
- Mismatch, and the square wave at the other corners (ss, ff, sf, fs) and other grid points.
- The starved depth at the other 56 points of the grid.
- The sign-off tran bench itself. The delay decks follow its definition in the plan's bench table (drylay architecture, section Simulation).

`tests/test_square_wave.py` holds the trip extraction, the agreement check, the choice of the larger delay and the power-law fit against hand-made cases, and runs the square wave once on a behavioural stand-in (`tests/cases/comparator_schmitt_rc.spice`) in under a second.
