Design notes
============

Hysteresis width with mismatch
------------------------------

The upper trip point is set by the current ratio of M4 and M5, and the lower one by that of M3 and M6, so mismatch of the loads moves the two trips apart and changes the width. Mismatch of M1 and M2 moves both trips together and changes only the centre. The specification's width row is simulated on nominal devices, so it cannot see the load term.

The width must therefore hold 40 to 80 mV with mismatch as well. You hold the design to this rule in two ways:

- The sign-off row ``hysteresis_width_mismatch`` in the project's configuration draws 40 fixed-seed mismatch samples at the typical process over the grid of -40, 27 and 125 C and 2.97, 3.3 and 3.63 V, and requires mean +- 3 sigma inside 40 to 80 mV.
- The project's Monte Carlo bench must repeat the samples at the other process corners, because sign-off draws mismatch at the typical process only.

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

The hot corners sit at or past the upper limit with a constant tail. Doubling the load units to 2/1 um lowered the width sigma by only 11 to 13 % in the same study, so the margin has to come from the bias. A tail current that falls with temperature lowers the hot width, and the threshold-referenced reference of the plan does that. The bias decision of step 2 must be checked against this rule at every corner before layout.

Load array units
----------------

The load array holds M3 and M4 at 5 units and M5 and M6 at 8 units of 1/1 um in the plan, so alpha is 1.6. Two rows of such units cannot put every device on one centre, because each device needs the same number of units in both rows and 5 is odd. One row cannot do it either without a dummy in its middle. Every unit is therefore drawn as two units of 0.5/1 um, so the sizing table holds M3 and M4 at 10 units and M5 and M6 at 16 units, with the same gate area and the same alpha.

Each row then carries 13 units on N3 and 13 on N4. Units meet in pairs at shared drain columns, so one unit of each net stands alone at an end of the row, and the dummies at the row ends keep their own Activ. The lower row is the mirror image of the upper row, which puts the centre of every device in the middle of the array. The centroid check in ``make test`` reports all four devices at (19.980, 1.050) um.

The width Monte Carlo study above was run with 1/1 um load units. The half-width units keep the gate area of each device, so the mismatch sigma of the loads is expected to stay close, but the study has not been rerun with them.
