# Output stage delay and current

This study sizes the comparator's output stage (M7 to M14) on the whole schematic comparator, with the provisional bias in the sizing table. It runs the generated netlists in `build/netlists/`, so you run `make netlists` first.

```
PDK_ROOT=/opt/pdk python3 study/output_stage/stage.py
```

For each corner and each temperature and supply pair (by default 125 C at 2.97 V, -40 C at 3.63 V and 27 C at 3.3 V), the script runs two decks in `build/runs/output_stage/`, each with one ngspice thread and the kit's `.spiceinit`, at most three at a time (`--jobs`).

1. A DC sweep of INP over INN +- 200 mV in 1 mV steps finds the upper and lower trip points where OUT crosses half supply.
2. A transient steps INP from 100 mV below the lower trip to 100 mV above the upper one at 100 ns and back at 3.1 us, with 1 ns edges and 0.1 pF on OUT. The delay is taken from INP crossing the trip to OUT crossing half supply. The output levels are read at the end of each half. Two operating points with INP 200 mV above and below INN give the supply current and the output stage's current (the sources of M7, M8, M11 and M13).

The script fails when ngspice fails or a figure is missing, and prints the largest of each figure over the points.

`--corners` and `--points` narrow the run. The stage was sized with this script before the sign-off tran and supply benches existed. The design notes (Output stage) give the figures of those benches, and the square-wave study compares its delay at ff_res_high, 125 C with this script's.
