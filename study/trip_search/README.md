# DC bench against a plain sweep

This study runs the sign-off dc bench (`benches/dc.sp` with its search in `benches/trips.inc`) by hand at points of the corner grid, next to a plain DC sweep of the same netlist in 0.1 mV steps over INN +- 200 mV up and down. It prints both widths and centres, the time of each run, and how many times ngspice fell back from its dynamic gmin stepping in the bench. You run `make netlists` first.

```
PDK_ROOT=/opt/pdk python3 study/trip_search/compare.py
```

The default points are each corner at -40 C and 3.63 V and at 125 C and 2.97 V, one run at a time, in `build/runs/trip_search/`. `--no-plain` runs the bench alone, which is how its time per run is measured. The deck is put together as the design notes describe (Running a bench by hand): the kit's corner sections, the temperature, the cell netlists, the bench with its include read in, and `vdd` and `vcm` last.

The script fails when ngspice prints an error or a figure is missing.
