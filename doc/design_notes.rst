Design notes
============

Hysteresis width with mismatch
------------------------------

The upper trip point is set by the current ratio of M4 and M5, and the lower one by that of M3 and M6, so mismatch of the loads moves the two trips apart and changes the width. Mismatch of M1 and M2 moves both trips together and changes only the centre. The specification's width row is simulated on nominal devices, so it cannot see the load term.

The width must therefore hold 40 to 80 mV with mismatch as well. You hold the design to this rule in two ways:

- The sign-off row ``hysteresis_width_mismatch`` in the project's configuration draws 40 fixed-seed mismatch samples at the typical process over the grid of -40, 27 and 125 C and 2.97, 3.3 and 3.63 V, and requires mean +- 3 sigma inside 40 to 80 mV.
- The project's Monte Carlo bench must repeat the samples at the other process corners, because sign-off draws mismatch at the typical process only.

The Monte Carlo study of the whole schematic comparator (``study/monte_carlo/monte_carlo.py`` on commit d9c5824) repeats 40 samples at each corner at the grid points of least and greatest nominal width. Mean +- 3 sigma of the width stays within 46.8 mV (ff_res_high, -40 C, 2.97 V) and 73.8 mV (ss_res_low, 125 C, 2.97 V), and abs(mean) + 3 sigma of the centre is at most 9.1 mV. The width sigma is 2.5 to 2.8 mV at every corner, so the corners move the window without widening its spread. Its width sigma at tt, 27 C, 3.3 V (2.59 mV) agrees with sign-off's (3.1 mV from other seeds) within the 32 % that two sets of 40 samples allow.

The width Monte Carlo study on the schematic core, with an ideal 4 uA tail and 1/1 um load units, gave the figures below (``study/width_mismatch/width_mc.py`` with its defaults, and with ``--process ss --points hot cold``).

.. list-table::
   :header-rows: 1

   * - Process, supply, temperature
     - Nominal width (mV)
     - Width sigma (mV)
     - Mean +- 3 sigma (mV)
   * - tt, 2.97 V, -40 C
     - 52.3
     - 2.97
     - 44.1 to 61.9
   * - tt, 2.97 V, 125 C
     - 71.0
     - 2.80
     - 63.1 to 79.9
   * - ss, 2.97 V, 125 C
     - 72.9
     - 2.80
     - 65.0 to 81.8

The hot corners sit at or past the upper limit with a constant tail. Doubling the load units to 2/1 um lowered the width sigma by only 11 to 13 % in the same study, so the margin has to come from the bias. A tail current that falls with temperature lowers the hot width, which the chosen reference does (Bias reference below).

Load array units
----------------

The load array holds M3 and M4 at 5 units and M5 and M6 at 8 units of 1/1 um in the plan, so alpha is 1.6. Two rows of such units cannot put every device on one centre, because each device needs the same number of units in both rows and 5 is odd. One row cannot do it either without a dummy in its middle. Every unit is therefore drawn as two units of 0.5/1 um, so the sizing table holds M3 and M4 at 10 units and M5 and M6 at 16 units, with the same gate area and the same alpha.

Each row then carries 13 units on N3 and 13 on N4. Units meet in pairs at shared drain columns, so one unit of each net stands alone at an end of the row, and the dummies at the row ends keep their own Activ. The lower row is the mirror image of the upper row, which puts the centre of every device in the middle of the array. The centroid check in ``make test`` reports all four devices at (19.980, 1.050) um.

The width Monte Carlo study above was run with 1/1 um load units. The half-width units keep the gate area of each device, so the mismatch sigma of the loads is expected to stay close. The width study above has not been rerun with them, but the Monte Carlo of the whole comparator with them gives a width sigma of 2.5 to 2.8 mV over the corners (``study/monte_carlo/``, commit d9c5824).

Bias reference
--------------

The comparator has no bias pin, so it carries its own reference. MB1 holds its gate-source voltage across RB in series with the triode NMOS MB6, MB2 closes the loop from A onto B, and the PMOS mirror MB3 to MB5 returns a third of the current in RB to MB1 and passes another third to the tail mirror as IREF. MT then carries four times IREF.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Units (W/L um)
     - Role
   * - MB1
     - A, B, VSS
     - 8 (2/2)
     - sets the reference voltage across RB and MB6
   * - RB (``res_array``)
     - B to E
     - 7 strips (0.5/32)
     - about 116 kOhm of ``rppd``
   * - MB6
     - E, A, VSS
     - 1 (0.5/5)
     - triode resistor in series with RB
   * - MB2
     - C, A, B
     - 2 (1/8)
     - source follower that holds B at V_GS of MB1
   * - MB3, MB4, MB5
     - A, C and IREF from the diode MB4 on C
     - 2, 6, 2 (0.5/4)
     - PMOS mirror
   * - MS1, MS2, MS3
     - START, A; START, A; C, START
     - 4 in series (0.3/15), 1 (2/2), 1 (2/2)
     - start-up

The mirror's units of 1/4 um are drawn as two half-width units of 0.5/4 um each, because an odd count in one row would put the drains of two devices on one shared column. The ratio of 1 : 3 : 1 and the W/L of each device are unchanged. MS1 is 0.3/60 um drawn as four units of 0.3/15 um in series, so that its layout folds into rows. The netlist writes the chain from START through MS1_S1 to MS1_S3 to VDD, each unit with its gate on A.

With a constant tail the width grows with temperature, because the loads' transconductance per unit current falls, and the width Monte Carlo above put the hot corners at the upper limit. A tail that falls with temperature holds the width still. The gate-source voltage of MB1 falls with temperature and the resistance of MB6 rises, so the tail of the triode candidate falls by a factor of 2.2 to 2.5 from -40 C to 125 C at every corner, and the nominal width stays within 54.3 to 65.9 mV over the seven corners and the whole supply and temperature grid.

Four candidates were compared by ``study/bias/bias_study.py`` with its defaults on commit 76664f8 (each candidate at the 63 points of the seven corners and the grid, INP swept in 0.5 mV steps on the schematic core, with the tail mirror and RB from the generated netlists). The window column is the room that 3 sigma of the width's mismatch leaves, 48.4 to 71.6 mV. The device area adds the unit cells as drylay draws them, without dummies, rings or wiring. The triode candidate holds the devices of the sizing table, with the half-width mirror and MS1 as a chain of four. The other three keep units of 1/4 um in the mirror and one 0.3/60 um MS1, and gave the same figures as on commit d11bb09.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Nominal width (mV)
     - Margin to 48.4 / 71.6 mV
     - Tail (uA)
     - Core and bias current, greatest (uA)
     - Start-up draw, greatest (uA)
     - Device area (um2)
   * - threshold-referenced, MB1 8/2 um, RB 24 strips
     - 46.3 to 68.9
     - -2.1
     - 2.25 to 4.30
     - 9.86
     - 0.250
     - 977
   * - threshold-referenced, MB1 32/2 um, RB 24 strips
     - 49.3 to 71.4
     - +0.2
     - 2.40 to 5.17
     - 10.54
     - 0.277
     - 1134
   * - beta multiplier, MB2 eight times MB1, RB 4 strips
     - 46.2 to 85.4
     - -13.8
     - 3.00 to 6.33
     - 14.45
     - 0.499
     - 389
   * - threshold-referenced with the triode MB6, RB 7 strips (chosen)
     - 54.3 to 65.9
     - +5.7
     - 1.95 to 6.42
     - 14.59
     - 0.173
     - 562

The triode candidate is the only one with real margin on the width, it draws the least start-up current, and its RB of 7 strips takes the resistor array from 642.4 to 250.7 um2. The beta multiplier is smaller still, but its width spreads past the upper limit at the resistor-low corner. The two plain threshold-referenced candidates sit at the edge of the window, as the planning probe found, and need the 24-strip RB. The study fails when the sizing table holds any other candidate than the one that it picks.

The nominal widths of the chosen bias at every corner and grid point:

.. list-table::
   :header-rows: 1

   * - Corner
     - -40 C
     - 27 C
     - 125 C
     - Tail at 3.3 V, -40 / 27 / 125 C (uA)
   * - tt
     - 59.3
     - 60.3
     - 60.4
     - 5.56 / 4.32 / 2.44
   * - ss
     - 60.3
     - 62.3
     - 63.4
     - 5.48 / 4.35 / 2.62
   * - ff
     - 58.3
     - 58.4
     - 56.9 to 57.4
     - 5.62 / 4.24 / 2.20
   * - sf
     - 60.3
     - 62.3
     - 62.4
     - 5.74 / 4.49 / 2.61
   * - fs
     - 57.3
     - 59.3
     - 58.4
     - 5.37 / 4.13 / 2.25
   * - ss_res_low
     - 64.3
     - 65.3
     - 65.4 to 65.9
     - 6.41 / 5.02 / 2.95
   * - ff_res_high
     - 54.3
     - 55.4 to 56.3
     - 55.4
     - 4.79 / 3.67 / 1.95

The width changes by less than 1 mV with the supply, so each cell gives the range over 2.97, 3.3 and 3.63 V where it is not a single figure.

Start-up
~~~~~~~~

The reference has a second operating point at zero current, as every self-biased source has. While A is low, MS1 pulls START high and MS3 pulls C down, which turns on the PMOS mirror and lifts A. Once A rises, MS2 pulls START low and MS3 lets go. MS1 then draws a small current through its four 15 um units in series, at most 0.173 uA over the grid, within the 0.2 uA allowed for the start-up devices. The study refuses a point where MS3 still carries more than 0.1 % of the reference current, and it compares the operating point with and without the start-up devices (held at the same state by a ``.nodeset``), which differed by at most 5.0 ppm.

The bias study ramps VDD from 0 in 1 us and in 1 ms at each of the 63 points (126 runs) and requires the current in RB and in the tail to settle within 1 % of the operating point within 20 us of the end of the ramp. In the default run of commit 76664f8 every run settled, the slowest 0.27 us after a 1 us ramp (ff_res_high, 2.97 V, 125 C). The same ramps without MS1 to MS3 (``study/bias/bias_study.py --candidates triode --startup bare``, commit 76664f8) left the reference dead in all 126 runs, so the start-up devices carry the power-up at every point.

Sign-off's start-up rows ramp the whole comparator in the same way and then step INP across the window (``benches/startup.sp``). In the spec run of commit 76664f8 (``signoff run signoff/comparator.toml --only spec``) the longest settling was 0.252 us (ff_res_high, 125 C, 2.97 V), and the largest deviation from 5 us after an event was 0.0025 % (ff, 125 C, 2.97 V), against 5 us and 1 %.

The settling times grew when MS1 became a chain of four. With MS1 as one 0.3/60 um device the study's slowest ramp settled in 0.11 us (commit d11bb09), MS1 drew at most 0.169 uA, and sign-off's longest settling was 0.09 us (commit 84ca3ce). A one-off run of the study's decks on commit 76664f8 at ff_res_high, 2.97 V, 125 C, with MS1 put back to one 0.3/60 um device and the mirror left in half-width units, settled in 0.10 us against 0.27 us with the chain. The half-width mirror alone moved neither figure. In both cases the current in RB overshoots by about 9 % at the end of the 1 us ramp, and with the chain the overshoot decays more slowly. The chain also draws about 2.5 % more than the single device (70.4 against 68.7 nA at that point).

The largest deviation fell from 0.09 % (fs, -40 C, 3.3 V on commit 84ca3ce) to 0.0025 %. On commit 84ca3ce the operating point at that point came from ngspice's gmin stepping and lay 0.09 % from the current that the transient settles to. On the new netlist the two agree there.

The start-up bench gives its operating point 1000 Newton steps, as the dc and tran benches do. With the 500 steps that it had before, the operating point at ff, -40 C, 2.97 V failed on the new netlist, and ngspice's pseudo-transient fallback returned the dead state with 0.07 uV across RB, although both ramps power the reference up there to 0.4285 V. The bench refuses such a fallback, so the first spec run on the new netlist gave no value at that point. The operating point converges with 500 steps when any one of the three changes (MS1, the mirror, M7 to M10) is undone, so the failure is one of convergence and not of the circuit.

Output stage
------------

M7 and M8 copy the currents of the diode loads M3 and M4 at a ratio of 1, M9 and M10 fold the copy of M4 onto N7, and two inverters drive OUT. OUT is high when INP is above the upper trip.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain, gate, source
     - Units (W/L um)
   * - M7, M8 (PMOS)
     - N7, N3, VDD and N8, N4, VDD
     - 10 (0.5/1) each
   * - M9, M10 (NMOS)
     - N8, N8, VSS and N7, N8, VSS
     - 4 (0.5/1) each
   * - M11, M12
     - N9, N7
     - 1 (0.5/0.5) and 1 (1/0.5)
   * - M13, M14
     - OUT, N9
     - 2 (2/0.5) and 1 (2/0.5)

M7 and M8 are 5 units of 1/1 um each in the plan and are drawn as 10 half-width units each, so that the two can share a centre in two rows. M9 and M10 are 2 units of 1/1 um each, drawn as 4 half-width units each so that they share drains in pairs. Gate area and W/L stay those of the plan.

The tran and supply benches of sign-off gave the figures below on the schematic, in the spec run of commit 76664f8 (``signoff run signoff/comparator.toml --only spec``). Delay is given for the rising and the falling edge of OUT, each as its range over 2.97 to 3.63 V. The supply current is the worst point of each corner, with OUT high and with OUT low.

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay at -40 C (ns)
     - Delay at 27 C (ns)
     - Delay at 125 C (ns)
     - Supply current, high / low (uA)
   * - tt
     - 17.3 to 17.4 / 20.3 to 20.8
     - 22.3 / 26.2 to 26.7
     - 34.8 to 35.3 / 42.2 to 43.1
     - 12.70 / 18.24
   * - ss
     - 18.4 / 21.4 to 21.9
     - 23.3 / 27.2 to 27.6
     - 35.4 to 35.6 / 42.2 to 43.0
     - 12.54 / 17.98
   * - ff
     - 16.3 to 16.4 / 19.3 to 19.7
     - 21.3 / 25.3 to 26.0
     - 35.3 to 35.9 / 43.2 to 44.1
     - 12.81 / 18.44
   * - sf
     - 17.1 to 17.2 / 19.8 to 20.1
     - 21.3 to 21.4 / 25.0 to 25.4
     - 32.9 to 33.3 / 39.4 to 40.2
     - 13.13 / 18.84
   * - fs
     - 18.2 / 21.1 to 21.4
     - 23.1 to 23.3 / 27.3 to 27.9
     - 37.2 to 37.6 / 45.3 to 46.3
     - 12.24 / 17.60
   * - ss_res_low
     - 16.6 to 17.0 / 19.3 to 19.8
     - 21.4 / 25.0 to 25.2
     - 32.7 to 33.1 / 38.7 to 39.6
     - 14.68 / 21.01
   * - ff_res_high
     - 18.2 / 21.6 to 22.1
     - 23.3 to 23.5 / 28.1 to 28.4
     - 38.2 to 38.9 / 47.1 to 48.0
     - 10.94 / 15.75

The worst delay is 48.0 ns at ff_res_high, 125 C, 3.63 V, where the reference gives its lowest tail (1.95 uA), and the worst supply current is 21.01 uA at ss_res_low, -40 C, 3.63 V, where it gives its highest. The settled output stays within 1e-12 V of VDD and 7e-7 V of VSS at every point. The delay falls as the tail current rises, so the reference's fall with temperature, which holds the width, costs delay at 125 C. The supply current is higher with OUT low, because M8 and the diode M9 then carry the copy of the current in M4. With OUT high, M7 pulls N7 to VDD and M10 is off, so the copy of M3 finds no path to VSS.

The half-width units moved these figures. On commit 84ca3ce, the last with M7 and M8 in units of 1/1 um, the same benches gave 49.9 ns and 20.24 uA, as on commit d05e6b2. M7 and M8 now have the same 0.5/1 um unit as M3 and M4, so they copy the load currents at about 1.02 instead of about 0.90. With OUT low at tt, 27 C, 3.3 V, M8 carries 4.31 uA against the 4.22 uA of M4, where the wider units carried 3.82 uA (a one-off operating point of the supply deck on both netlists). The larger copy slews N7 and N8 faster, which shortens every delay, and with OUT low it raises the supply current through M8 and M9. The output stage study (``study/output_stage/stage.py`` with its defaults, on commits 84ca3ce and 76664f8) agrees: its largest current with OUT low rose from 20.24 to 21.01 uA and its largest falling delay fell from 48.45 to 47.13 ns at ff_res_high, 125 C, 2.97 V.

The supply bench gives its operating points 5000 Newton steps. On the new netlist the point with OUT low at ff_res_high, -40 C, 3.63 V needs 4000, and with the 1000 steps that the bench had before, ngspice's fallback returned 20.20 uA against the 15.75 uA of the converged point. Sign-off only notes such a fallback, so the wrong figure would have stood in the row, below the worst.

The tran bench checks itself against a hand estimate at tt, 27 C, 3.3 V (``drylay/delay.py``, charge over current on N3 or N4, N8, N7 and OUT, with gate capacitance only). On commit 76664f8 it gave 18.9 and 21.5 ns against the simulated 22.3 and 26.3 ns (``tests/test_tran_bench.py::test_delay_matches_charge_over_current``), and the test requires a ratio inside 0.67 to 1.5. The estimate did not move with the half-width units, because they keep the gate area and W/L of each device. The supply bench's figure equals the sum of the drain currents of the 86 PMOS units on VDD at the same point, 9.773 and 14.032 uA, to the 1 nA printed (``tests/test_supply_bench.py::test_current_matches_branch_sum``).

Schematic figures after the half-width units
--------------------------------------------

Commit e7ac679 drew M7 to M10 and MB3 to MB5 as half-width units and MS1 as a chain of four, with the same gate area and W/L. The table gives the worst figure of each sign-off row on the schematic before that change and in the spec run of commit 76664f8 (``signoff run signoff/comparator.toml --only spec``). The figures before are those of the pending list at commit e7ac679. The tt dc rows and the tran, supply and start-up benches were run again on commit 84ca3ce (``signoff sim signoff/comparator.toml BENCH --schematic``, with ``--corner tt`` for dc and ``--samples 0`` for the others) and gave the same figures.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - Commit 76664f8
     - Why it moved
   * - ``hysteresis_width``
     - 54.7 to 66.0 mV
     - 54.7 to 66.0 mV
     - did not move
   * - ``hysteresis_width_mismatch`` (mean +- 3 sigma, tt)
     - 50.2 to 70.7 mV
     - 50.2 to 70.8 mV (tt, 27 C, 2.97 V)
     - the same seeds now draw over more instances, so every sample differs
   * - ``window_centre`` (abs(mean) + 3 sigma, tt)
     - 8.4 mV
     - 8.4 mV (tt, -40 C, 2.97 V)
     - did not move
   * - ``delay``
     - 49.9 ns
     - 48.0 ns (ff_res_high, 125 C, 3.63 V)
     - M7 and M8 copy the load currents at 1.02 instead of 0.90 (Output stage)
   * - ``supply_current``
     - 20.2 uA
     - 21.0 uA (ss_res_low, -40 C, 3.63 V)
     - the same larger copy, through M8 and M9 with OUT low
   * - ``output_high``
     - within 1e-12 V of VDD
     - within 1e-12 V of VDD
     - did not move
   * - ``output_low``
     - within 6e-7 V of VSS
     - within 7e-7 V of VSS (ff, -40 C, 3.63 V)
     - the residue of the solver at a settled output, 6.2e-7 V at most
   * - ``startup_settling``
     - 0.09 us
     - 0.25 us (ff_res_high, 125 C, 2.97 V)
     - the chain of MS1 (Start-up)
   * - ``startup_deviation``
     - 0.09 %
     - 0.0025 % (ff, 125 C, 2.97 V)
     - the operating point at fs, -40 C, 3.3 V no longer comes from gmin stepping (Start-up)

The no-feedback check of ``make test`` moved as well. Both trips of v(N3) - v(N4) still lie at +0.000 mV from INN, and OUT trips at +5.748 mV against a hand estimate of +6.449 mV, where commit 84ca3ce gave +4.754 and +5.470 mV. The half-width units of M7, M8 and M10 have lower Early voltages (72.7, 72.7 and 4.9 V against 86.8, 86.8 and 6.0 V), which raise the output stage's systematic offset.

The Monte Carlo and crossing studies of the whole comparator (``study/monte_carlo/``, commit d9c5824) and the square-wave study (commit fc751ec) were run on the sizes before this change and have not been run again.

Bias and output-stage primitives
--------------------------------

Every device of the block now sits in a primitive of its own. The pair and mirror generators take the devices they arrange and their nets from the netlist writer's table, and label the ports with those nets, so one generator draws every pair or mirror of its shape. ``cc_pair`` and ``out_pair`` come from the pair generator, ``tail_mirror``, ``out_mirror`` and ``bias_mirror`` from the mirror generator, and ``bias_nmos``, ``startup_pmos`` and ``inverters`` from the cluster generator of ``drylay/cluster.py``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Area (um2)
     - Plain twin (um2)
     - Ratio
   * - ``out_pair``
     - M7, M8
     - 106.60
     - 109.66
     - 0.97
   * - ``out_mirror``
     - M9, M10
     - 48.23
     - 39.83
     - 1.21
   * - ``bias_mirror``
     - MB3, MB4, MB5
     - 157.83
     - 167.41
     - 0.94
   * - ``bias_nmos``
     - MB1, MB2, MB6, MS2, MS3
     - 221.17
     -
     -
   * - ``startup_pmos``
     - MS1
     - 90.85
     -
     -
   * - ``inverters``
     - M11 to M14
     - 57.51
     -
     -

The areas and ratios come from ``signoff run signoff/comparator.toml`` on commit 72abc8e, and each area is the cell's budget. The sources of ``out_pair`` are on VDD, so the pair generator runs them out across the gate tracks to the n+ ring instead of onto a track in the channel. Its channel then holds two drain tracks, and the pair is smaller than its plain twin.

One row of the bias mirror's 4 um units, 2 : 6 : 2 of them with a dummy at both ends, would be 55.7 um long, longer than the block's side. The row MB4 MB3 MB4 MB5 MB4 (in drain-sharing pairs) is therefore cut in its middle, and its right half is placed under its left half. The fold keeps point symmetry about the cell's centre, so MB4 and the couple MB3 + MB5 keep one centre. The middle pair of MB4 is split by the cut, so the drain of each half stands at a row end, and the dummies of the folded rows keep their own Activ. The folded cell is 34.84 by 4.53 um.

MS1 is four 0.3/15 um units in series, folded into four stacked rows under one gate and joined end to end, so that ``startup_pmos`` is 18.5 um long instead of the 62 um of one 0.3/60 um device (design review, row 16). The start-up figures with the chain are in Start-up above.

The centroid check in ``make test`` reports M7 and M8, M9 and M10, and MB4 against MB3 + MB5 on one centre to 0.0 nm, in the cells and in the whole block.

Coupling between N3 and N4
~~~~~~~~~~~~~~~~~~~~~~~~~~

N3 and N4 swing in opposite directions while the latch decides, so the capacitance between them counts twice in the delay. In the first whole layout (commit 0f59add, with the cells as they were drawn for the primitives) the extraction gave 34.1 fF between N3 and N4, 26.4 fF of it inside ``load_array``, whose N3 and N4 gate tracks ran side by side on Metal2 over both rows, and 5.8 fF inside ``out_pair``. The worst delay rose from 48.0 ns on the schematic to 114.4 ns at ff_res_high, 125 C, 3.63 V, and 13 of the 126 delays failed.

Both generators now draw the gate track beyond the pads on Metal3, and the lower row carries the nets the other way round, so that each net has a near track on Metal2 on one row and a far track on Metal3 on the other. In ``load_array`` the net of the upper channel track moved to Metal3 in the same way. The cells keep their size. One-off extractions of the single cells (``signoff extract signoff/comparator.toml load_array`` on each variant) gave:

.. list-table::
   :header-rows: 1

   * - ``load_array`` variant
     - N3 to N4 (fF)
   * - both gate tracks and both channel tracks on Metal2 (before)
     - 26.4
   * - far gate tracks three pitches out, for comparison only
     - 14.0
   * - far gate tracks on Metal3, the lower row's nets swapped
     - 12.9
   * - and the upper channel track on Metal3 (drawn)
     - 9.7

``out_pair`` fell from 5.8 to 1.7 fF in the same way, and N3 and N4 now see the same capacitance to VDD (10.7 fF each in ``load_array``, 3.7 fF each in ``out_pair``), where the far track had given N4 about 40 % more before.

Load array by gate net
~~~~~~~~~~~~~~~~~~~~~~

In the first whole layout N3 carried 42.4 fF of wiring and N4 40.3 fF, 17.5 fF of it between them, and the delay kept 9.7 % of margin (sign-off run of commit 7ac595b). Inside ``load_array`` the long gate tracks carried most of it, because every row held units of both gate nets. The array now holds the units of one gate net in each half row: M3 and M6 (gate N3) on the left of the upper row, M4 and M5 (gate N4) on its right, and the lower row is the point mirror of the upper one (A|B over B|A). Each gate track then spans half a row on Metal2 and joins its net's channel track at the nearer end of the array, so no Metal3 gate track is left. Every device keeps its centre in the middle of the array (0.0 nm in ``make centroid``), and the cell keeps its 42.82 by 5.14 um, since its ring is set by the thick-oxide spacing of the rows and not by the tracks.

Of the orders of the pairs in each half, the generator keeps the one whose drain columns agree most often with the mirrored row, because each column where they differ costs a jog in the channel. Two of the six column pairs must differ, with 2 diode pairs and 4 cross pairs a half, and the columns of the two end units differ as well.

Each drain channel track runs on Metal3 over one half of the array and on Metal2 over the other, the two nets the other way round. With the Metal3 track on one net alone, N3 carried 18.6 fF in the array and N4 16.6 fF, since N3's drain vias had Metal2 islands beside N4's Metal2 track.

``out_pair`` is sorted the same way, M7 beside M8 over M8 beside M7. Its upper row then needs no track beyond the pads, while in its lower row each net still runs past the other half to its end, so M7's gate net N3 keeps the near track there and M8's N4 the far one on Metal3. The bias nets A, C, E, IREF and START are routed round ``cc_pair``, ``load_array`` and ``out_pair`` by keep-out boxes of the router, over ``res_array`` at the right instead.

The table gives the wiring of N3 and N4 from ``signoff extract signoff/comparator.toml comparator``, summed from the capacitors of the extracted netlist, after each step on the way to commit d297e05. The first column is the layout of commit 64dfa1c.

.. list-table::
   :header-rows: 1

   * - Step
     - N3 (fF)
     - N4 (fF)
     - Between them (fF)
   * - first layout, commit 64dfa1c
     - 42.4
     - 40.3
     - 17.5
   * - load array by gate net
     - 33.7
     - 31.2
     - 10.3
   * - bias nets round the cells of N3 and N4
     - 32.1
     - 30.3
     - 10.6
   * - channel tracks half on Metal2 and half on Metal3
     - 31.9
     - 30.7
     - 10.8
   * - ``out_pair`` by gate net, N3 near in its lower row (commit d297e05)
     - 29.7
     - 29.7
     - 9.6

Extracted alone, ``load_array`` gives 18.0 fF on N3 and 18.1 fF on N4, 6.6 fF between them, where the first layout's array gave 25.9 fF on N3 and 12.8 fF between them. ``out_pair`` gives 6.7 and 7.2 fF, 1.5 fF between them, against 8.7 and 2.6 fF before. Of N3's 29.7 fF in the block, 13.3 fF is to VDD, mostly the gate and channel tracks over the array's NWell and the source wires that cross under the gate tracks, and 9.6 fF to N4, 6.6 fF of it between the two channel tracks, which run side by side over the whole array. Both nets meet the target of 30 fF and the coupling that of 12 fF.

The whole layout
----------------

The block is laid out by ``drylay/comparator.py``, its floorplan, with the ``Block`` of ``drylay/block.py``, in one ``klayout.db`` layout. It calls the generators of the primitives on that layout and places their cells, so each kit PCell variant exists once under a name of its own. The first layout (commit 72abc8e) placed every primitive with its own ring, 50.53 by 34.81 um, 1758.7 um2. Its cells' boxes added up to 1432 um2, and their rings with the rings' space to the devices took about 346 um2 of it.

Shared rings
~~~~~~~~~~~~

Each generator can now draw its devices without a ring (``ring=False``). The cell then ends where its oxide and its wiring end, and the wires that went to the ring (sources, dummy ties) end on the edge of its box. The box is kept as meta information of the cell, since no shape marks the clearances, and it is not written to the GDS. The standalone primitives keep their rings, their own sign-off and their budgets.

The block holds two groups: the NMOS cells and RB in one p+ ring tied to VSS, and the PMOS cells in one NWell inside one n+ ring tied to VDD. Inside a group the cells stand side by side 0.24 um apart (M2.e) and one above the other 0.30 um apart, the width of a Metal1 supply rail. On every side where a cell's supply wires end, the block draws a rail to the next cell, run along the gap until it meets a cell or the ring, or a strip out to the ring. Every rail must reach the ring, or the build stops with its place. One ThickGateOx covers the devices of a group and, in the NWell, one pSD covers the PMOS units, so no notch is left between cells; RB's pSD is carried to the ring's where the gap would be under pSD.b. The ring keeps 0.27 um (TGO.b) from the oxide. Each ring is the supply port of its group, with a via stack to its label on Metal3.

The ring check, the strap check, LU.b, the wide-metal check and the centroid check run on the block unchanged in meaning. On commit c5734b2 the ring check finds all 152 MOS devices in their rings, the strap check both rings on their labels, and the worst N+ point lies 8.8 um from a substrate tie against the 20 um of LU.b. ``tests/cases/draw_rings.py`` draws two cells abutted inside one ring, which passes, and the same ring cut by one grid step, which fails with the place of both devices.

Floorplan
~~~~~~~~~

The cells were reshaped where that packs the box better. RB holds the same 224 um of strip as 14 strips of 0.5/16 um, so that it stands no taller than the three NMOS rows beside it. Two strips of 16 um have 0.85 % more resistance than one of 32 um at tt (16.53 against 16.39 kOhm, one ngspice operating point), from the heads of the extra contacts, so the reference current falls by about as much. The output inverters are drawn as two cells, the NMOS pair in the NMOS ring and the PMOS pair in the NWell, each in one row, so that every gate pad faces out. ``tail_mirror``, ``bias_nmos`` and ``bias_mirror`` keep their shapes, since their rows fill the strips as they are.

The estimate below was made strip by strip from the sizes of the cells drawn without their rings before the floorplan was coded, and is given with the sizes of the final cells. The first estimate had the PMOS inverters in two rows (3.30 by 5.25 um), which would have made the second PMOS row 1.5 um taller.

.. list-table::
   :header-rows: 1

   * - Group, bottom to top
     - Cells (width x height, um)
     - Height (um)
   * - NMOS, left
     - RB (11.50 x 17.30) standing
     - 17.30
   * - NMOS, row 1
     - ``bias_nmos`` (30.00 x 5.89)
     - 5.89 + 0.30
   * - NMOS, row 2
     - ``tail_mirror`` (29.40 x 3.35)
     - 3.35 + 0.30
   * - NMOS, row 3
     - ``cc_pair`` (16.14 x 7.36) centred under ``load_array``, the NMOS inverters (3.48 x 4.01) beside it
     - 7.36
   * - NMOS, right
     - ``out_mirror`` (1.85 x 14.64) standing
     - 14.64
   * - NMOS ring
     - 0.27 (TGO.b) + 0.30 + 0.03 (pSD) at each side
     - 18.23 in all
   * - space
     - NW.f from the p+ ring
     - 0.21
   * - PMOS, row 1
     - ``load_array`` (41.20 x 3.52)
     - 3.52 + 0.30
   * - PMOS, row 2
     - ``startup_pmos`` (16.92 x 3.28), ``out_pair`` (19.12 x 3.77), the PMOS inverters (5.06 x 4.11)
     - 3.77 + 0.30
   * - PMOS, row 3
     - ``bias_mirror`` (33.22 x 2.94), beside the top of the PMOS inverters
     - 2.94
   * - PMOS ring
     - 0.27 (TGO.b) + 0.30 + 0.24 (NW.e) at each side
     - 12.43 in all

The NMOS group is 45.50 um wide: RB, 0.24, ``bias_nmos``, and ``out_mirror`` moved right until the lane beside ``load_array``'s right end holds five Metal4 tracks. The estimate gives 45.50 by 30.87 um, about 1405 um2, against 1460 um2 planned. The drawn block is 45.50 by 30.915 um, 1406.6 um2 (``make`` on commit c5734b2), since a via pad of the top-level routes reaches 0.045 um below the NMOS ring. That is 20.0 % less than the first layout, and the cells drawn without their rings add up to 1024.6 um2 (73 % of the box).

.. figure:: comparator.png

   The comparator as built by ``make`` on commit 43caec0, whose layout is that of commit c5734b2 (``doc/picture.py``).

``load_array`` sits above ``cc_pair``, which is centred under it, and N3 and N4 drop from the array to the pair's drains as mirror images, 3 um either side of the pair's centre. The output stage keeps to the right and the bias to the left. ``load_array`` spans the NWell, so every net between the two rings passes beside one of its ends: the bias nets A, C, IREF and START in a lane of four Metal4 tracks at the left, over RB and the n+ ring, and N7, N8, N9 and OUT in a lane of five tracks at the right. Keep-out boxes of the router hold each set of nets to its lane, keep the bias nets off ``cc_pair``, ``load_array`` and ``out_pair``, and keep OUT and N9 off those and the bias cells. In the extraction of commit c5734b2, no capacitance above 0.3 fF joins OUT or N9 to A, B, C, E, N3 or N4.

What would take the block further: the rails are 0.30 um wide and could be 0.16 um (M1.a), about 0.6 um of height; ``out_mirror`` stands 0.7 um further right than its neighbours need, to widen the output lane, and the space beside ``cc_pair`` and above ``tail_mirror`` at the right holds only the NMOS inverters (about 60 um2); ``bias_mirror`` leaves about 8 by 3 um free at the top right; and ``load_array``, which sets the NWell's width, could fold into four rows of one gate net each, at the cost of the N3 and N4 wiring measured above.

Top-level nets run on Metal3 along x and Metal4 along y over the cells, routed by the library's router on that stack of two metals. Each port is reached by a via stack at the point of its metal nearest the net's other ports, or at the point that the floorplan asks for N3 and N4. A stack keeps its space from the other nets' metal and from its own net's metal that it does not touch, which would leave a notch.

Every net of the block is labelled on Metal3 in the top cell, and only the ports INP, INN, OUT, VDD and VSS carry a pin shape. ``signoff extract signoff/comparator.toml comparator`` gives the subcircuit the ports INP INN OUT VDD VSS only, so no inner label became a pin.

Size of the block's GDS
~~~~~~~~~~~~~~~~~~~~~~~

Every cell file must stay under 50 KB, and the first layout's ``comparator.gds`` was 72,688 bytes: 45.0 KB of boundaries, 18.6 KB of single instances, 3.4 KB of arrays and 4.0 KB of texts. Before it writes a GDS, ``drylay/build.py`` now runs the array pass of ``drylay/arrays.py``, which keeps the flat geometry of every layer and every label (``tests/test_arrays.py`` builds every cell and compares each layer and label before and after). It makes static copies of the kit's device cells, moves runs of equal boxes at an even pitch into one shared cell placed as an array where that takes fewer bytes than the merged shapes did (so the devices' contacts become arrays), and places instances of one cell at an even pitch as arrays. The block also leaves out the labels and pin shapes of the primitives that it places, since its checks and its LEF read the top cell's labels alone.

.. list-table::
   :header-rows: 1

   * - Step, in the order of the commits
     - ``comparator.gds`` (bytes)
   * - first layout, commit 64dfa1c
     - 72,688
   * - array pass, instances in runs of three or more (commit d6a1ed5)
     - 53,280
   * - primitives' labels left out of the block
     - 49,060
   * - pairs of instances as arrays too (commit 9aeced9)
     - 48,224

The file is under the limit, but short of the 35 KB that the second ring's top block needs. Of the 48,224 bytes, the kit's 12 device and resistor cells take 11.1 KB (their boxes, pin shapes and texts), the top cell 9.0 KB (72 via stacks and the routes on Metal3 and Metal4), and the ten primitives 20.7 KB, in wires at no even pitch and in their ring frames. The shared rings of the smaller block removed most of the ring frames, bridges and supply stacks, but its cells drawn without rings and its rails added shapes of their own: ``comparator.gds`` of commit c5734b2 is 45,040 bytes.

Extraction
~~~~~~~~~~

Sign-off extracts the block's capacitance (``c``). With wire resistance (``rc``) as well, a one-off copy of the configuration with ``parasitics = "rc"`` on the comparator, run on commit 72abc8e at tt, 27 C, 3.3 V (``signoff sim ... dc --corner tt --samples 0``, and ``tran`` in the same way), gave:

.. list-table::
   :header-rows: 1

   * - Bench
     - ``c``
     - ``rc``
   * - dc width
     - 60.7 mV in 4.7 s
     - 60.7 mV in 72 s
   * - tran delay
     - 42.3 and 49.7 ns in 9.3 s
     - no figure: the operating point of the ``rc`` netlist (1798 resistors) diverged to -28 V on several nets, and the trip search found no crossing

The width agrees to the bench's resolution of 0.1 mV, and the wires are short against RB's 116 kOhm, so the block keeps ``c``.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

Every binding row is held on the extracted netlist at every corner and grid point. The table gives the worst figure of each row in three sign-off runs: the fresh-clone ``.ci/run`` of commit 7ac595b (the first layout), the fresh-clone ``.ci/run`` of commit 95e4248 (the load array by gate net, each primitive in its own ring), and ``signoff run signoff/comparator.toml -j 6`` in a clone of commit c5734b2 (the shared rings, RB as 14 strips). The last passed drc, lvs, pex, spec, goals and faults, and failed lef and rebuilt: its committed LEF was still that of the earlier layout, and the block's box started 0.33 um left of and 0.645 um below the origin, which sign-off's lef check does not accept (the block now starts at the origin). The schematic of commit 76664f8 is in Schematic figures after the half-width units above.

.. list-table::
   :header-rows: 1

   * - Row
     - Extracted, 7ac595b
     - Extracted, 95e4248
     - Extracted, c5734b2
     - Where (c5734b2)
   * - hysteresis_width
     - 54.7 to 66.0 mV
     - 54.7 to 66.0 mV
     - 54.5 to 65.9 mV
     - ff_res_high, -40 C, 2.97 V and ss_res_low, 125 C, 3.3 V
   * - hysteresis_width_mismatch (tt)
     - 50.1 to 69.2 mV
     - 50.2 to 69.5 mV
     - 50.3 to 69.7 mV
     - tt, -40 C, 2.97 V and tt, 27 C, 2.97 V
   * - window_centre (tt)
     - 9.1 mV
     - 9.6 mV
     - 8.2 mV
     - tt, -40 C, 3.3 V
   * - delay
     - 90.3 ns
     - 78.9 ns
     - 85.1 ns
     - ff_res_high, 125 C, 3.63 V
   * - supply_current
     - 21.0 uA
     - 21.0 uA
     - 20.8 uA
     - ss_res_low, -40 C, 3.63 V
   * - output_high, output_low
     - within 4e-13 V and 5e-7 V
     - within 3e-13 V and 5e-7 V
     - within 1.0e-6 V and 1.0e-6 V
     -
   * - startup_settling
     - 0.25 us
     - 0.25 us
     - 0.25 us
     - ff_res_high, 125 C, 2.97 V
   * - startup_deviation
     - 0.0000 %
     - 0.0001 %
     - 0.0000 %
     - every point
   * - area
     - 1758.7 um2
     - 1758.7 um2
     - 1406.6 um2
     -

The load array by gate net took N3 and N4 from about 41 fF of wiring each to 29.7 fF, and the worst delay from 90.3 to 78.9 ns (21 % of margin). The shared rings keep N3 and N4 at 29.8 fF each, 9.3 fF between them, but the output stage's nets run longer: N7 carries 14.4 fF and N8 15.3 fF, against 11.4 and 10.4 fF before, since ``out_mirror`` stands at the far right and ``out_pair`` above ``load_array``. The worst delay is 85.1 ns, 15 % from the limit. RB has 0.85 % more resistance, so the tail current is about as much lower, and the narrowest width is 0.2 mV and the largest supply current 0.2 uA lower than before. The output rows' figures are the solver's residue at every point; on the smaller block it settles 1.0 uV from the rails, against 3e-13 V before.

Planted faults
--------------

Each fault is a patch in ``tests/faults/`` that sign-off applies to a copy of the project before it rebuilds the block (``make build/gds/comparator.gds``). Each patch says in its first lines that it is a deliberate test bug.

Each of the three spec faults fails a project row that repeats its row's figure and limits at one point: the corner and grid point where the clean block lies nearest the limit that the fault pushes towards. The dropped cross-coupling pushes the width down, so ``hysteresis_width_narrowest`` holds the width at ff_res_high, -40 C, 2.97 V; the doubled feedback width pushes it up, so ``hysteresis_width_widest`` holds it at ss_res_low, 125 C, 2.97 V; and the starved tail slows the block, so ``delay_slowest`` holds the delay at ff_res_high, 125 C, 3.63 V. The sign-off run of commit d297e05 chose the points, and that of commit c5734b2 on the smaller block gives the same ones (the width there is 54.5 mV at all three supplies, and 65.9 mV at both 2.97 and 3.3 V). The full rows still run at every corner and grid point, and the LVS entry of the doubled width is unchanged.

The figures below are those that sign-off reports under each fault in the fresh-clone ``.ci/run`` of commit 95e4248 and in the run of commit c5734b2, read from ``report.json`` by ``python3 -m drylay.fault_figures``.

.. list-table::
   :header-rows: 1

   * - Fault
     - What the patch draws
     - Must fail
     - Under the fault, 95e4248
     - Under the fault, c5734b2
   * - ``drop_cross_coupling``
     - the gates of M5 and M6 on their own drains, so they are diodes beside M3 and M4
     - ``spec:hysteresis_width_narrowest``
     - 0 mV
     - 0 mV
   * - ``double_feedback_width``
     - M5 and M6 at twice their units (alpha = 3.2), the netlists unchanged
     - ``spec:hysteresis_width_widest``
     - 164.4 mV
     - 164.1 mV
   * - ``double_feedback_width_lvs``
     - the same
     - ``lvs:comparator``
     - M5 and M6 at W = 16 um against 8 um
     - the same
   * - ``starved_tail``
     - MT with the two units of MTD and MTD with the eight of MT, so the tail mirrors IREF at 1 : 4 instead of 4 : 1
     - ``spec:delay_slowest``
     - 637.4 and 770.1 ns
     - 663.1 and 853.4 ns
   * - ``deleted_block_ring``
     - on 95e4248, ``tail_mirror`` without its p+ ring; on the smaller block, the NMOS group without its shared p+ ring
     - the ring check on the block
     - "has no closed p+ ring tied to VSS", for ``tail_mirror``'s devices and ``cc_pair``'s
     - "has no closed p+ ring tied to VSS", for all 51 NMOS devices
   * - ``padded_dummy_row_block``
     - a third row of dummy units under ``cc_pair`` and ``out_pair``
     - the block's area row ``comparator_area``
     - 1967.4 um2 against 1758.7 um2
     - 1679.3 um2 against 1406.6 um2
   * - ``removed_supply_strap``
     - on 95e4248, ``res_array``'s ring without its bridge and via stack; on the smaller block, only the Metal3 pad of the NMOS ring's via stack to VSS
     - the strap check on the block
     - "1 of 11 rings do not reach their label"
     - "1 of 2 rings do not reach their label"
   * - ``padded_dummy_row`` and ``deleted_guard_ring``
     - the primitive faults of the first landing, on the pair generator
     - ``cc_pair_area``, and the ring check on the primitives
     - 204.5 um2 against 139.9 um2, and the ring check
     - the same

The starved tail follows the square-wave study's depth. Its one MT unit of 2/4 um against MTD's two of 2/2 um is a mirror ratio of 1 : 4, and the mirror generator draws drain-sharing pairs, which cannot hold one unit, so the patch reaches the same ratio by swapping the two unit counts. The delays stay inside the 2 us that the tran bench follows each edge, so every run gives a figure.

The padded dummy row grows ``cc_pair`` by a third row, which makes the NMOS group taller and wider, so the block's box grows from 1406.6 to 1679.3 um2. On the smaller block the deleted ring takes the shared ring of every NMOS cell, and the removed strap leaves the VSS label on a Metal3 pad of its own, so LVS fails under it as well.

Behavioural model
-----------------

The Verilog-A model ``views/comparator.va`` stands in for the comparator in simulations of the blocks around it. It has the comparator's ports, INP, INN, OUT, VDD and VSS. OUT goes high after a delay once INP rises past the upper trip point, and low after a delay once INP falls past the lower one. The supply draws a constant current that depends on OUT.

The window is a latch on an internal node. The node is driven to a smoothed step of INP - INN whose threshold moves from the upper trip to the lower one as the node goes from 0 to 1, so both states are stable inside the window. A dc sweep therefore keeps its state from point to point, as the trip search needs, and the benches run on the model unchanged. A first-order lag with one time constant for each edge follows the state, and OUT is driven through 100 Ohm from the rail on its side once the lag passes half way.

An ``@(cross)`` event was tried first in a one-off deck. OpenVAF compiled it, but in ngspice-45 it fired neither in a transient nor in a dc sweep, so the model keeps its state on the node. Two parts of the model are workarounds for ngspice:

- The latch is smoothed over 0.1 mV so that Newton converges at each sweep point. The smoothed latch folds about 0.4 mV inside its threshold, so the model moves each threshold out by that distance, which it calculates from the window and the smoothing.
- ngspice judges the convergence of a node against the node's own voltage, within 1 mV at 1 V. With the state near 1 V, a sweep in 0.1 mV steps carried the high state 0.45 mV past the lower trip. A second node holds the complement of the state, which is near 0 V whenever the state is near 1 V, and the trips became symmetric.

``make`` compiles the model with ``openvaf`` into ``build/comparator.osdi``, and again whenever ``views/comparator.va`` changes. To use it, load the compiled file with ``pre_osdi`` in a control block of your deck and include ``views/comparator_va.spice``, which defines the subcircuit ``comparator`` on the model. ngspice runs ``pre_osdi`` before it reads the netlist. If your deck runs in another folder, give both paths in full.

.. code-block:: spice

   .include /path/to/drylay/views/comparator_va.spice
   Xdut inp inn out vdd 0 comparator
   .control
   pre_osdi /path/to/drylay/build/comparator.osdi
   .endc

Parameters
~~~~~~~~~~

Each trip point is a voltage of INP against INN. With T in C and VDD in V, the model uses

- trip(T, VDD) = trip + tc1 (T - 27) + tc2 (T - 27)^2 + vc (VDD - 3.3) for each trip point, and
- delay(T) = delay (1 + tc1 (T - 27) + tc2 (T - 27)^2) for each edge.

The defaults come from the extracted comparator at tt. The trips are those of the model check in ``make test`` on commit 122e1b5 (``python3 -m drylay.checks.model``), whose transistor figures are those of the design of commit 72abc8e. The delays are those of the same check on the smaller block, commit 43caec0, whose wiring moved them; the trips of that block lie within 0.2 mV of these. The output levels and supply currents come from ``signoff sim signoff/comparator.toml tran supply --corner tt --samples 0 --at vdd=3.3 --at temp=27`` on commit 72abc8e.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Unit
     - Source
   * - ``trip_upper``, ``trip_lower``
     - 30.35e-3, -30.35e-3
     - V
     - dc bench at 27 C, 3.3 V
   * - ``trip_upper_tc1``, ``trip_upper_tc2``
     - 5.32e-6, -5.43e-8
     - V/K, V/K2
     - the parabola through the upper trip at -40, 27 and 125 C, 3.3 V
   * - ``trip_lower_tc1``, ``trip_lower_tc2``
     - -5.32e-6, 5.43e-8
     - V/K, V/K2
     - the same for the lower trip
   * - ``trip_upper_vc``, ``trip_lower_vc``
     - 0, 0
     - V/V
     - the trips move by 0.1 mV at most with the supply, one bench step, and in opposite directions at -40 and 125 C
   * - ``temperature_reference``, ``supply_reference``
     - 27, 3.3
     - C, V
     - the point of the defaults
   * - ``delay_rise``, ``delay_fall``
     - 36.37e-9, 45.31e-9
     - s
     - tran bench at 27 C, 3.3 V, OUT rising and falling
   * - ``delay_rise_tc1``, ``delay_rise_tc2``
     - 4.301e-3, 1.883e-5
     - 1/K, 1/K2
     - the parabola through the rising delay at -40, 27 and 125 C, 3.3 V
   * - ``delay_fall_tc1``, ``delay_fall_tc2``
     - 4.563e-3, 1.879e-5
     - 1/K, 1/K2
     - the same for the falling delay
   * - ``output_high_drop``
     - 0
     - V
     - tran bench, -2.1e-13 V, which is the solver's residue and lies below the parameter's range
   * - ``output_low``
     - 0.029e-6
     - V
     - tran bench, 2.89e-8 V
   * - ``supply_current_high``, ``supply_current_low``
     - 9.773e-6, 14.032e-6
     - A
     - supply bench, OUT high and OUT low

Check against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make model-trips`` runs ``python3 -m drylay.checks.model`` as the last step of ``make test``. At tt it runs the dc bench on the extracted comparator and on the model at the nine points of 2.97, 3.3 and 3.63 V and -40, 27 and 125 C, and the tran bench at 3.3 V and the three temperatures. Each trip of the model must lie within 0.5 mV of the transistors' and each delay within 0.5 ns, at every point. A point past either limit is listed as a miss and fails the check, as does a run that prints an error, no figure or a figure that does not parse.

The check compares the model with the extracted netlist rather than the schematic, because the two differ in delay. The trips are the same on both at all nine points. The delays are not. At tt, 27 C, 3.3 V the schematic gave 22.28 and 26.28 ns on commit 9eb79f7, and the extracted netlist of the smaller block gives 36.37 and 45.31 ns, so a model taken from the schematic would give about 60 % of the delay of the layout. ``make extracted`` writes the extracted netlist with ``signoff extract signoff/comparator.toml comparator`` in about 1.4 s, which is the netlist that sign-off simulates.

The dc bench refines each trip to 0.1 mV and reads it between two sweep points, which puts the trips of both sides on steps of about 0.1 mV. The delay limit of 0.5 ns is about 1 % of the delay at 27 C, the accuracy that the tran bench gives its delays with its 1 ns time step.

The check on the smaller block (``python3 -m drylay.checks.model`` on commit 43caec0) gave the tables below, and it ran in 89.5 s on a machine about half as fast as that of the first check (38.6 s on commit 122e1b5). The largest errors are 0.2 mV, two bench steps, and 0.06 ns. The schematic's delays come from the one-off run below.

.. list-table::
   :header-rows: 1

   * - Supply (V)
     - Temperature (C)
     - Upper trip, extracted / model (mV)
     - Lower trip, extracted / model (mV)
     - Largest error (mV)
   * - 2.97
     - -40
     - 29.65 / 29.75
     - -29.55 / -29.75
     - 0.20
   * - 3.3
     - -40
     - 29.65 / 29.75
     - -29.65 / -29.75
     - 0.10
   * - 3.63
     - -40
     - 29.65 / 29.75
     - -29.65 / -29.75
     - 0.10
   * - 2.97
     - 27
     - 30.35 / 30.35
     - -30.35 / -30.35
     - 0.00
   * - 3.3
     - 27
     - 30.35 / 30.35
     - -30.35 / -30.35
     - 0.00
   * - 3.63
     - 27
     - 30.25 / 30.35
     - -30.25 / -30.35
     - 0.10
   * - 2.97
     - 125
     - 30.25 / 30.35
     - -30.35 / -30.35
     - 0.10
   * - 3.3
     - 125
     - 30.25 / 30.35
     - -30.25 / -30.35
     - 0.10
   * - 3.63
     - 125
     - 30.25 / 30.35
     - -30.25 / -30.35
     - 0.10

.. list-table::
   :header-rows: 1

   * - Temperature (C)
     - Rising delay, extracted / model (ns)
     - Falling delay, extracted / model (ns)
     - Schematic, rising / falling (ns)
   * - -40
     - 28.97 / 29.03
     - 35.28 / 35.29
     - 17.32 / 20.48
   * - 27
     - 36.37 / 36.37
     - 45.31 / 45.32
     - 22.28 / 26.28
   * - 125
     - 58.28 / 58.30
     - 73.74 / 73.78
     - 35.15 / 42.54

The one-off schematic run was ``python3 -m drylay.checks.model --netlists`` with the netlists of ``cc_pair``, ``tail_mirror``, ``load_array``, ``res_array`` and ``comparator`` in ``build/netlists/``, on commit 9eb79f7. It gave the same trips as the extracted netlist at all nine points, and it failed on the delays at all three temperatures, by 16.1 to 36.8 ns.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

- Process corners and mismatch. The check runs at tt only, and the model has no corner parameters. Over the seven corners the nominal width of the schematic spans 54.3 to 65.9 mV (Bias reference).
- The common-mode input. The trips are taken at INN = 1.65 V. On the extracted netlist, ``signoff sim signoff/comparator.toml dc -j 2 --corner tt --samples 0 --at vdd=2.97,3.3,3.63 --at temp=-40,27,125`` on commit 72abc8e gave widths of 59.1 to 61.1 mV with INN at 1.4, 2.0 and 2.6 V.
- The delay's dependence on supply, overdrive and load. The delays are those of a 100 mV overdrive into 0.1 pF, and OUT drives its load through a fixed 100 Ohm.
- The supply current's dependence on temperature and supply, and the start-up of the bias. The model follows INP as soon as VDD is applied.

The attenuator
--------------

The attenuator is the first of the second ring's three blocks (the plan, The second ring). An R-2R ladder between IN and REF halves the signal at each tap, T0 to T3, and the gain decoder closes one transmission gate from the tap of the code on G1 G0 to TAP, so that code k gives -6.02 k dB. The sizing table is ``design/agc.toml``, read by the comparator's reader, and the netlists and the layout are written from it alone.

Ladder
~~~~~~

The unit strip is 0.5/16 um of ``rppd``, the size of the comparator's RB strips. R is one strip and 2R two strips in series, so that the contact heads scale with the ratio and the ratio is 2 whatever the kit's model makes of one strip. Each tap has a 2R shunt to REF, T3 a second one that ends the ladder, and the taps are joined by one strip each: 13 strips. Looking into T3, its two shunts in parallel make R; into T2, its shunt beside R + R makes R again, and so on, so each tap carries half of the one before it and code k is 20 log10(2^-k) = -6.0206 k dB. Against the specification's -6.02 k dB its error is k (6.02 - 6.0206) = -0.0006 k dB, -0.0018 dB at code 3. A gate carries no current that counts into the 50 fF on TAP at 100 kHz: 32 Mohm against the ladder's tens of kohm. ``tests/test_steps_bench.py`` holds the steps bench on the schematic at tt, 27 C, 3.3 V against this to 1e-4 dB, and against the same calculation with the 2R shunt at T1 as one strip, 0.4 of T0 at T1 instead of 0.5, or -1.94 dB at code 3. The shunt at IN sits across the source, so drawing it as one strip would change nothing (review row 25).

The strips stand in one row with a dummy strip on VSS at both sides, in this order from the left: the shunt at T0, the strip from T0 to T1, the shunt at T1, the strip from T1 to T2, the shunt at T2, the strip from T2 to T3, the shunt at T3 and the shunt that ends the ladder. Neighbours with one net at one end share a Metal1 strap. Each tap runs on a Metal2 track two pitches beyond the pads, which also joins a tap whose strips stand apart, and REF runs on Metal3 over the pads at both ends, joined over the first strip. The box is 11.48 by 19.48 um (223.63 um2), 1.52 um taller than the resistor array's strips alone, for the tap tracks; without dummies 10.12 by 19.48 um (197.14 um2, a ratio of 1.13), both as the hand calculation of ``tests/test_ladder.py`` gives them.

Decoder and gates
~~~~~~~~~~~~~~~~~

Two inverters give the code's complements G0B and G1B. Each tap's select is the NOR of the two code lines that are low at its code (G1 and G0 for code 0, G1 and G0B for code 1, G1B and G0 for code 2, G1B and G0B for code 3), so exactly one select is high at every code and no code leaves every gate open or two gates closed. Each select drives its gate's NMOS, and an inverter of its own gives the complement for the gate's PMOS. The gates are 1/0.45 um NMOS and PMOS; the NOR2s have 0.5/0.45 um NMOS in parallel and 2/0.45 um PMOS in series, the inverters 0.5/0.45 um NMOS and 1/0.45 um PMOS. ``tests/cases/decoder_codes.sp`` puts each tap at its own level and reads TAP at each code on the schematic: the tap of the code, to 1 mV, and that select alone high.

The 36 devices are drawn as slices of two devices of one kind, each in one row with its gate pads facing out, where the via stacks reach them: the code's inverters, and for each tap its NOR2 and the select's inverter beside the gate. A first version put the nine NMOS slices in one p+ ring and the nine PMOS slices above them in one NWell, 35.66 by 9.18 um, which made the attenuator 47.45 by 19.63 um (931 um2). The decoder now holds its slices in two rows, five and four: each row's NMOS in a p+ ring of its own at the bottom and the top, and the PMOS of both rows in one NWell and n+ ring between them, the upper row mirrored, 20.24 by 17.42 um (352.58 um2), about the ladder's height.

Floorplan
~~~~~~~~~

The block puts the ladder at the left and the decoder beside it, 0.31 um apart (pSD.b between the two rings' pSD), each in its own rings, and routes the taps and the ports on Metal3 and Metal4 with the comparator's ``Block``: 32.03 by 19.53 um, 625.39 um2 against the 700 um2 of the row. Two changes of the ``Block`` came with it, neither of which moves the comparator's GDS (its build compared byte for byte equal to that of commit 356d3a5):

- A block placed inside another keeps its own vias to Metal4, so the two grids must agree: two vias of one net 110 and 100 nm apart failed V3.a and M4.c1 on the first build. ``Block.settle`` records where the block's grid lies after it moves, and ``Block.put`` takes that grid for the block that places it, or refuses a second block placed off it.
- Where a port finds no place for its via stack among the stacks of other nets, as a select's drain did between the gate pads of the decoder's upper rows, the block draws every stack again with that port first; a port that finds no place even first stops the build.

What would take the block further: the ladder's tap tracks two pitches beyond its pads cost 2.26 um of its height and set the block's, and the decoder's slices leave room between their devices that a generator of logic cells in rows would close.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

From the sign-off run of commit 48891eb (``signoff run signoff/agc.toml -j 4``, SIGNOFF OPEN with only the ring's unbuilt rows open): DRC, LVS and extraction pass on ``r2r_ladder``, ``r2r_ladder_plain``, ``gain_decoder`` and ``attenuator``; the step error is -0.0018001 to -0.0018016 dB over the 63 points of every corner, the largest at ff_res_high, 125 C, 3.63 V, as the hand calculation gives; with 40 mismatch samples at tt, 27 C, 3.3 V its mean +- 3 sigma is -0.198 to +0.174 dB against +-0.25 dB, a mean of -0.012 dB and a sigma of 0.062 dB. ``signoff sim signoff/agc.toml steps --corner tt --at temp=27 --at vdd=3.3`` on the same commit gives a sigma of 0.040, 0.046 and 0.050 dB for codes 1 to 3, against 0.034 to 0.051 dB in the planning probe. The largest error of a sample takes either sign, so its sigma is larger than that of any one code. Wider or longer strips would lower it at the cost of area. The planted fault (``tests/faults/short_ladder_shunt.patch``, the first strip of the shunt at T1 shorted by Metal1) gives -1.940 dB at all 63 points and fails ``spec:step_error``, and LVS of ``attenuator`` fails on the shunt's strips (netgen reads the schematic's two strips in series as one of 32 um against the layout's one of 16 um). The whole run took 41 s on 4 cores: 16 s for the spec check and 24 s for the faults.

The VGA driver
--------------

The driver is the second of the ring's blocks. A PMOS source follower MF buffers TAP onto OUTP, and a replica MR of the same size, current and kind of well puts VTH onto OUTN, so that the comparator's threshold follows OUTP's level over process and temperature and only the followers' mismatch and the comparator's own offset move it. Each follower's body is its own source, which keeps the gain near 1: with the body on VDD the gain falls to about 0.74.

Sizes
~~~~~

The mirror's diode MBD carries the 2 uA drawn out of IBIAS, and each output carries 6 / 4 of it, 3 uA, the current of the planning probe. The driver then draws 2 x (1 + 2 x 1.5) = 8 uA from VDD against the 10 uA of its row. A ratio of 2 would draw exactly 10 uA and leave nothing for the outputs' channel-length modulation, and a ratio of 1 would halve the followers' gm, which the ring's bandwidth and distortion rows need.

The offset row sets the sizes. On the schematic at tt, 27 C, 3.3 V, 60 mismatch samples of the first sizes, followers of two units of 2/1 um and mirror units of 1/1 um, gave a sigma of 4.55 mV, and sign-off's 40 samples on the extracted block gave a 3 sigma of 16.1 mV against 15 mV (sign-off runs of the uncommitted sizes, before commit 08cc10e). Most of it came from the mirror: its units ran at 0.5 uA each with a high gm / Id, so their threshold mismatch moved the followers' currents. Units of 0.5/2 um brought the sigma to 3.55 mV, and sign-off's 3 sigma to 13.9 mV, still too close. Three units of 2/1 um for each follower, 6/1 um rather than the plan's 4/1 um, bring it to 10.5 mV. Four units would give about 7.8 mV at about 300 um2. The hand calculation of ``tests/test_driver_bench.py`` gives the parts: the kit's threshold mismatch of the HV PMOS is 4.5 mV um / sqrt(W L), 1.84 mV for a follower of 6 um2 and for a mirror output of 6 um2. A mirror output's V_T moves its current by (gm / Id) of the mirror, which the follower turns into (Id / gm) of V_GS, a factor of 0.56 at tt, so sigma = sqrt(2 x 1.84^2 + 2 x (0.56 x 1.84)^2) = 2.98 mV. Its 40 samples gave 2.60 mV.

Layout
~~~~~~

Each follower is a cluster cell of its three units with its n+ ring on its source, and ``follower_pair`` places the two as mirror images 1.8 um apart, the PWell width between NWells on different nets (NW.b1). The mirror is the common-centroid row of the mirror generator, MBF and MBR as a couple on either side of MBD's pairs, folded in two like ``bias_mirror``'s, which brings it to the followers' height. ``vga_driver`` places the mirror and the pair side by side, 1.8 um apart, in 46.18 by 5.46 um (251.91 um2). With the mirror in one row above the followers the block was 28.00 by 10.85 um (303.8 um2) for the first sizes. The ring and strap checks take OUTP and OUTN as the followers' body nets (README, Checks on the built layouts).

Figures
~~~~~~~

The hand calculations of ``tests/test_driver_bench.py`` hold the driver bench on the schematic at tt, 27 C, 3.3 V: the gain against gm / (gm + gds + gds of the mirror output) from the operating point (0.998517 against 0.998518), OUTP and OUTN against REF plus the V_GS of the same follower fed 3 uA from an ideal source (1.7987 against 1.7984 V), the current against the mirror ratio (8.015 against 8.000 uA), and the offset's sigma against the kit's threshold mismatch.

From the sign-off run of commit 08cc10e (``signoff run signoff/agc.toml -j 4``, SIGNOFF OPEN with only the whole ring's rows open), on the extracted block at every corner and point of the grid:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Range
     - Worst, where
   * - ``follower_gain`` (dB)
     - -0.1 to 0
     - -0.0155 to -0.0115
     - -0.0115, ff, -40 C, 3.63 V
   * - ``output_level`` (V)
     - 1.55 to 2.25
     - 1.646 to 1.908
     - 1.646, ff, 125 C, 2.97 V
   * - ``swing_gain`` (V/V)
     - at least 0.98
     - 0.9982 to 0.9986
     - 0.9982, ss, 125 C, 2.97 V
   * - ``replica_offset`` (mV, mean +- 3 sigma of 40 samples)
     - -15 to 15
     - -9.17 to 10.49
     - 10.49, tt, 125 C, 3.63 V (mean 0.66 mV, sigma 3.28 mV)
   * - ``driver_current`` (uA)
     - at most 10
     - 8.00 to 8.03
     - 8.03, ff, 125 C, 3.63 V
   * - ``driver_area`` (um2)
     - at most 400
     - 251.91
     -

The planted fault ``tests/faults/follower_body_on_vdd.patch`` straps the main follower's ring to VDD instead of OUTP and joins it to the block's VDD, so that its NWell and body sit on VDD. It gives -2.40 to -2.92 dB at all 63 points and fails ``spec:follower_gain``, and LVS of ``vga_driver`` fails on the follower's body. The whole run took 94 s on 4 cores: 52 s for the spec check, most of it the 360 mismatch runs of the offset row, and 41 s for the four faults.

Running a bench by hand
-----------------------

Sign-off composes each run of a bench from the kit's corner sections, the temperature, the cell netlists and the deck, and it sets the deck's parameters. The studies put their decks together in the same order, so that their figures can be compared with sign-off's:

1. ``.lib cornerMOShv.lib mos_tt`` and ``.lib cornerRES.lib res_typ``, or the sections of another corner, and the ``_mismatch`` sections with ``.option seed=N`` for a mismatch sample.
2. ``.temp`` with the point's temperature.
3. ``.include`` of the netlists of ``cc_pair``, ``tail_mirror``, ``load_array``, ``res_array`` and ``comparator`` from ``build/netlists/``.
4. The bench without its title line and ``.end``, with its own includes (``trips.inc``) read in.
5. ``.param vdd=... vcm=...`` last, so that they override the deck's defaults.

Each run goes into its own folder under ``build/runs/``, beside a copy of the kit's ``.spiceinit`` with ``set num_threads=1``, and with ``PDK=ihp-sg13g2`` set. ``drylay/ngspice.py`` holds this composition (``compose``) and the run (``run_timed``) for the tests and the studies.

Simulation budget
-----------------

CI must end within 60 minutes on 2 cores, and sign-off's benches take most of it. Every row now runs on the extracted netlist, and three planted faults run a row of their own: 63 dc runs for each width fault and 63 tran runs for the starved tail.

The table gives each bench's runs in one sign-off and the median time of one run in two fresh-clone ``.ci/run`` runs on 2 cores (``taskset -c 6,7``, with an empty HOME), read from the times of each run folder's deck and log. The schematic column is the run of commit 1aaa5e1, before the layout existed. The extracted column is the run of commit c706e70, in which sign-off passed and the whole of CI took 52 min 44 s: 12 minutes to build and test, 1848 s for the spec check and 951 s for the faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in one sign-off
     - Median run, schematic (s)
     - Median run, extracted (s)
     - Total, extracted (core-s)
   * - dc
     - 444 (63 nominal, 360 with mismatch, 21 for the common-mode stretch row)
     - 1.68
     - 3.54
     - 2131
   * - tran
     - 63
     - 4.67
     - 7.19
     - 463
   * - supply
     - 63
     - 0.63
     - 1.67
     - 144
   * - startup
     - 63 (each with both ramps)
     - 9.96
     - 14.41
     - 913
   * - faults
     - 63 dc for ``drop_cross_coupling``, 63 dc for ``double_feedback_width``, 63 tran for ``starved_tail``
     -
     - 8.01, 9.69 and 15.66
     - 2190

Extraction slowed the dc runs by a factor of 2.1, the tran runs by 1.5, the supply runs by 2.7 and the start-up runs by 1.4. The runs under a fault take longer than the clean ones: the starved tail's delays run to 888 ns, and the width faults move the trips away from the clean windows.

Two changes cut the time without changing what the benches measure, and CI now builds and tests with two jobs.

- The dc bench's coarse sweep steps 2 mV instead of 1 mV. The fine sweeps then start from a zone of 2 mV around each trip, and each trip is still found to 0.1 mV. At tt, 27 C, 3.3 V a run took 2.9 s against 3.9 s on one core, with the same trips to 0.01 mV, and the 63 nominal widths and the 21 common-mode widths of ``signoff sim signoff/comparator.toml dc --samples 0`` on commit 83d2ca0 spanned the same 54.7 to 66.0 mV and 54.3 to 64.3 mV.
- The start-up bench lets the 1 ms supply ramp take steps of up to 1 us, where nothing is measured, and holds every step after the ramp within 100 ns through the corners of a source that breaks every 100 ns from the end of the ramp on. The run at ff_res_high, 125 C, 2.97 V took 8.6 s against 14.0 s. Its settling read 0.253 against 0.258 us, and its largest deviation 0.0000 against 0.0115 %. The longer steps of before had left a drift of about 0.01 % in the current in RB after each INP step, at the size of ngspice's tolerance, and the new steps leave none.

The fresh-clone ``.ci/run`` of commit 7ac595b, with both changes and two jobs for the build and the tests, passed sign-off in 48 min 6 s on 2 cores: 1 min 5 s to build, 4 min 33 s to test, 1576 s for the spec check and 972 s for the faults.

.. list-table::
   :header-rows: 1

   * - Bench
     - Median run (s), 7ac595b
     - Total (core-s), 7ac595b
   * - dc
     - 3.13
     - 1935
   * - tran
     - 6.47
     - 423
   * - supply
     - 1.35
     - 119
   * - startup
     - 9.79
     - 636
   * - faults: dc for ``drop_cross_coupling`` and ``double_feedback_width``, tran for ``starved_tail``
     - 7.72, 8.92 and 16.51
     - 2272

The faults take a third of CI between them. Each builds its patched copy of the block in about 30 s, 22 s of it in ``bias_nmos``, whose generator tries its channels with one free track before it takes two, and extracts it before its rows run. The starved tail's 63 transients alone take 1027 core-s. CI keeps about 12 minutes to the limit on an idle machine with 2 cores.

The trip search now runs all its sweeps in one dc analysis, paused at the end of each sweep while the next is laid out, so the fine sweep starts from the solution where the coarse sweep ended instead of from a new operating point. At eight points of the grid, on the extracted netlist of commit 0f9e6f7, that operating point, found from scratch below the window, took 518 to 7459 of a run's 2908 to 16945 Newton iterations; a sweep point away from the trips takes about two. The 84 run folders of ``signoff sim signoff/comparator.toml dc --samples 0`` on commit 311e0ba, run again two at a time with the search before and after the change on a shared 8-core machine, took 752 s against 530 s (median 6.54 against 4.56 s) and 737121 against 499372 iterations, with the same trips, widths and centres in every folder. Two more sources in the trip search, which left its sweeps as they were, moved a run's iteration count by up to a factor of four at those points, so a change of this kind is judged on many runs. A coarse sweep of 4 or 5 mV needs a third sweep and took 25 and 15 % more iterations at the eight points; two guard steps instead of five, or far steps of 20 mV, leave out about 12 and 14 sweep points of a run.

The fresh-clone ``.ci/run`` of commit 95e4248, with the three spec faults at one point each and the trip search before that change, passed sign-off on 2 cores (``taskset -c 6,7``, an empty HOME) in 71 min 32 s: 1 min 41 s to build, 9 min 49 s to test, 3150 s for the spec check and 452 s for the faults, against 972 s for the faults of commit 7ac595b. The bench runs took about twice as long as in the runs above, on the same decks and netlists: one dc run at tt, 27 C, 3.3 V of commit 64dfa1c took 6.1 s alone on an idle core of this machine, against 2.9 s in the run of commit 83d2ca0, so the machine, not the block, set most of that. For the first 20 minutes another study ran two ngspice runs on two of the other six cores, and later one-off builds and sign-off runs of the smaller block used up to three.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs, 95e4248
     - Median run (s), 95e4248
     - Total (core-s), 95e4248
   * - dc
     - 444
     - 6.44
     - 3964
   * - tran
     - 63
     - 13.82
     - 906
   * - supply
     - 63
     - 2.70
     - 271
   * - startup
     - 63
     - 17.13
     - 1116
   * - faults
     - 1 dc for each width fault, 1 tran for the starved tail, and a build and extraction for each of the 9 entries
     -
     - 452 s of wall time on 2 cores

An estimate, not a measurement: on the machine of the run of commit 7ac595b, the new trip search would take about 580 of the dc bench's 1935 core-s, 290 s on 2 cores, off its 1576 s of spec, and the faults would take about the 243 s that the plan's trial of the one-point rows measured, so sign-off would take about 1530 s against 2548 s and CI about 33 minutes. On this machine it takes about twice as long. The run of commit c5734b2 (``-j 6`` on 8 cores) took 1035 s for the spec check and 170 s for the faults.
