# Bias reference study

This study compares candidate bias references for the comparator's tail, on the schematic core built from the generated netlists of `cc_pair`, `load_array`, `tail_mirror` and `res_array`, with each candidate's reference and start-up devices drawn as unit instances. The design notes (Bias reference) hold the decision and its tables.

| candidate | reference |
|---|---|
| `threshold_8` | threshold-referenced, MB1 8/2 um, RB 24 strips |
| `threshold_32` | threshold-referenced, MB1 32/2 um, RB 24 strips |
| `beta` | beta multiplier, MB2 eight times MB1, RB 4 strips |
| `triode` | threshold-referenced with the triode NMOS MB6 in series with RB, the mirror MB3 to MB5 in half-width units of 0.5/4 um and MS1 as four 0.3/15 um units in series, as in the sizing table; RB is 14 strips of 0.5/16 um since the smaller block, and was 7 strips of 0.5/32 um in the runs reported below |

The other three candidates keep the mirror in units of 1/4 um and MS1 as one 0.3/60 um device. A device with a series count is written as a chain from drain to source for each unit, with the inner nets named as the netlist writer names them, and its current is read in the first unit of each chain.

You run it from the project root after `make netlists`.

    python3 study/bias/bias_study.py

For every candidate and every point of the seven corners and the specification's grid (63 points), it sweeps INP over INN +- 200 mV in 0.5 mV steps up and back down and takes the trips where v(N3) - v(N4) changes sign. At the same operating point it reads the tail, reference and supply currents and the current of the start-up devices, and it runs the reference once more without its start-up devices from the same node voltages. It then picks the candidate that keeps the nominal width inside 48.4 to 71.6 mV and the start-up draw within 0.2 uA at every point, with the least area, and fails when the sizing table holds another one.

Last, it ramps VDD from 0 in 1 us and in 1 ms at each point for the picked candidate (126 runs), and requires the currents in RB and in the tail to settle within 1 % of the operating point within 20 us of the end of the ramp. `--startup bare` runs the same ramps without MS1 to MS3, and reports the runs where the reference stays dead.

Each run has its own folder under `build/runs/bias/`, with the kit's `.spiceinit` and one ngspice thread, at most three at a time (`--jobs`). The script exits with status 1 when a run fails, when a value is missing or does not parse, when the operating point came from ngspice's pseudo-transient fallback, when a reference is not running or its start-up still injects current, or when a ramp does not settle.

On commit 76664f8 the default run took 397 s with three jobs on four cores, while one other ngspice run shared them, and `--candidates triode --startup bare` took 268 s. The design notes (Bias reference, Start-up) give their figures.
