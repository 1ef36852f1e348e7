Comparator datasheet
====================

``comparator`` is a hysteretic Allstot comparator on the IHP SG13G2 3.3 V devices. OUT goes to VDD when INP rises above the upper trip point and to VSS when INP falls below the lower trip point. Between the two trip points OUT keeps its state, so noise smaller than the window does not toggle it. The window is about 60 mV wide and centred on INN. The block carries its own bias reference and start-up devices, so it needs no bias pin, and its output inverters drive 0.1 pF.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - INP
     - input
     - the input that you compare against INN
   * - INN
     - input
     - the reference input, which sets the centre of the window
   * - OUT
     - output
     - high when INP has last risen past the upper trip point, low when it has last fallen past the lower one
   * - VDD
     - supply
     - positive supply, tied to every NWell and n+ ring
   * - VSS
     - supply
     - ground, tied to every p+ ring, which is also the substrate tie

The substrate of the block is on VSS, so connect VSS to the substrate potential of your chip.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - supply, VDD to VSS
     - 2.97 to 3.63 V (3.3 V +- 10 %)
   * - temperature
     - -40 to 125 C
   * - INN
     - 1.65 V for every binding row, and 1.4 to 2.6 V for the width alone (a stretch row)
   * - load on OUT
     - 0.1 pF
   * - process
     - the corners tt, ss, ff, sf and fs, and ss_res_low and ff_res_high, which cross the resistor corner against the transistors

Every binding row holds at each of the seven corners over the whole grid of 2.97, 3.3 and 3.63 V and -40, 27 and 125 C. The delay is specified for an INP step of 100 mV past the trip point.

Characteristics
---------------

The figures below come from ``signoff run signoff/comparator.toml -j 6`` in a clone of commit c5734b2, the smaller block, which ran every row on the extracted netlist of the block and passed drc, lvs, pex, spec, goals and faults; its lef and rebuilt items failed, because its committed LEF was still that of the earlier layout and the block's box did not start at the origin, which the block now does. They are taken from that run's table of the specification and its list of values at every point. The typical figure is the one at tt, 27 C, 3.3 V and INN = 1.65 V. The worst figure is the one nearest a limit, as sign-off picks it, with its corner and point. Where a row holds two figures at each point, such as both edges of the delay, both are given.

.. list-table:: The specification
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
   * - ``hysteresis_width``, upper minus lower trip point of INP
     - 40 to 80 mV
     - 60.7 mV
     - 65.9 mV
     - ss_res_low, 125 C, 3.3 V
   * - ``window_centre``, mean of the trip points minus INN, abs(mean) + 3 sigma of 40 mismatch samples at tt
     - -20 to 20 mV
     - 8.07 mV
     - 8.18 mV
     - tt, -40 C, 3.3 V
   * - ``delay``, INP step to OUT at half supply
     - at most 100 ns
     - 36.4 ns rising, 45.3 ns falling
     - 85.1 ns, falling
     - ff_res_high, 125 C, 3.63 V
   * - ``supply_current``, static current from VDD
     - at most 30 uA
     - 9.71 uA with OUT high, 13.95 uA with OUT low
     - 20.8 uA, OUT low
     - ss_res_low, -40 C, 3.63 V
   * - ``output_high``, VDD minus the settled high output
     - -0.01 to 0.1 V
     - -1.0e-6 V
     - -1.0e-6 V
     - ff, -40 C, 3.63 V
   * - ``output_low``, the settled low output
     - -0.01 to 0.1 V
     - 5.1e-7 V
     - -9.7e-7 V
     - ff, -40 C, 3.63 V
   * - ``area``, bounding box with the guard rings
     - at most 2500 um2
     - 1406.6 um2
     - 1406.6 um2
     - the layout, one figure
   * - ``hysteresis_common_mode`` (stretch), the width with INN at 1.4, 2.0 and 2.6 V
     - 40 to 80 mV
     - 60.5 to 60.7 mV
     - 54.3 mV
     - ff_res_high, INN = 2.6 V, at the corner's 2.97 V and 125 C

.. list-table:: The project's own rows
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
   * - ``hysteresis_width_mismatch``, mean +- 3 sigma of the width over 40 mismatch samples at tt
     - 40 to 80 mV
     - 52.2 to 69.7 mV
     - 50.3 mV
     - tt, -40 C, 2.97 V
   * - ``startup_settling``, time for the bias current to settle within 1 % after a supply ramp of 1 us or 1 ms and after each INP step
     - at most 5 us
     - 0.000 us
     - 0.253 us
     - ff_res_high, 125 C, 2.97 V
   * - ``startup_deviation``, largest deviation of the bias current from 5 us after each event
     - at most 1 %
     - 0.0000 %
     - 0.0000 %
     - every point
   * - ``comparator_area``, the block's area budget
     - at most 1406.6325 um2
     - 1406.6325 um2
     - 1406.6325 um2
     - the layout, one figure
   * - ``cc_pair_area``, the area budget of the input pair's cell
     - at most 139.9338 um2
     - 139.9338 um2
     - 139.9338 um2
     - the layout, one figure

The width spans 54.5 mV (ff_res_high, -40 C, 2.97 V) to 65.9 mV over the corners and the grid, and the delay 26.3 to 65.3 ns for OUT rising and 33.0 to 85.1 ns for OUT falling. The delay is longest at ff_res_high and 125 C, where the reference gives its lowest tail current.

OUT settles on the rails. The figures of the two output rows are the residue of the solver, within 1.0 uV of the rails at every point. Sign-off picks the negative residues as the worst figures because they lie nearest the lower limits, while the highest settled low output is 0.74 uV, at ff_res_high, 27 C, 3.63 V.

Supply current and area
~~~~~~~~~~~~~~~~~~~~~~~

The supply current is the static current from VDD, bias included, with INP 200 mV above or below INN. It is higher with OUT low, because the output stage's mirror then carries a copy of a load current.

.. list-table::
   :header-rows: 1

   * - OUT
     - Typical (uA)
     - Least (uA)
     - Greatest (uA)
   * - high
     - 9.71
     - 4.38 (ff_res_high, 125 C, 2.97 V)
     - 14.57 (ss_res_low, -40 C, 3.63 V)
   * - low
     - 13.95
     - 6.29 (ff_res_high, 125 C, 2.97 V)
     - 20.84 (ss_res_low, -40 C, 3.63 V)

The block is 45.50 by 30.915 um, 1406.6 um2 with its guard rings.

Hysteresis and step response
----------------------------

The two plots were made by ``make plots`` on commit 43caec0, whose layout is that of commit c5734b2. It extracts the block with ``signoff extract signoff/comparator.toml comparator``, which gives the same netlist that the sign-off run simulated, and runs ``doc/plots.py``, which simulates it with ngspice at tt, 27 C and 3.3 V with INN = 1.65 V. The whole target took 31.9 s on this machine (18.5 s for the first layout on the faster machine of its CI run). It is not part of ``make test``, since it needs the extraction. The tests of its waveform readers are.

.. figure:: hysteresis.png

   OUT against INP, swept from INN - 100 mV up to INN + 100 mV and back in 0.1 mV steps. The trips lie at +30.35 and -30.35 mV from INN, a width of 60.7 mV, as in the sign-off run.

.. figure:: step_response.png

   INP and OUT against time when INP steps from 100 mV below the lower trip to 100 mV above the upper one and back, with 1 ns edges, into 0.1 pF. The delays from INP crossing the trip to OUT crossing half supply are 36.38 ns rising and 45.32 ns falling. Sign-off's tran bench, which finds the trips in 1 mV steps, gave 36.37 and 45.31 ns at this point.

Views
-----

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Use
   * - xschem symbol
     - ``views/comparator.sym``
     - placing the block in your schematic
   * - LEF abstract
     - ``views/comparator.lef``
     - placing the block as a macro in a digital flow
   * - schematic netlists
     - ``netlists/comparator.spice`` with ``cc_pair.spice``, ``tail_mirror.spice``, ``load_array.spice`` and ``res_array.spice``
     - simulating the schematic
   * - extracted netlist
     - ``build/extracted/comparator.spice``, written by ``signoff extract signoff/comparator.toml comparator`` after ``make``
     - simulating the layout, as sign-off does
   * - layout
     - ``build/gds/comparator.gds``, written by ``make``
     - merging the block into your GDS
   * - Verilog-A model
     - ``views/comparator.va`` with ``views/comparator_va.spice``
     - fast simulations of the blocks around the comparator

The netlists, the symbol and the model keep the ports in the order INP, INN, OUT, VDD, VSS, as in ``x1 INP INN OUT VDD VSS comparator``.

Simulating the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~

Include the kit's corner sections before the netlists, and copy the kit's ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit`` beside your deck, since it loads the device models. Set ``PDK=ihp-sg13g2`` and give ngspice one thread. For the schematic, include the five netlists:

.. code-block:: spice

   .lib cornerMOShv.lib mos_tt
   .lib cornerRES.lib res_typ
   .temp 27
   .include /path/to/drylay/netlists/cc_pair.spice
   .include /path/to/drylay/netlists/tail_mirror.spice
   .include /path/to/drylay/netlists/load_array.spice
   .include /path/to/drylay/netlists/res_array.spice
   .include /path/to/drylay/netlists/comparator.spice

The extracted netlist is flat and holds the wiring capacitance of the layout, so include it alone in place of the five. Its delays are about 1.7 times those of the schematic, because N3 and N4 carry about 30 fF of wiring each (design notes, Figures after extraction). Use it whenever the delay matters. At tt, 27 C, 3.3 V the schematic gave 22.3 and 26.3 ns where the extracted netlist of the smaller block gives 36.4 and 45.3 ns (design notes, Behavioural model).

Placing the block
~~~~~~~~~~~~~~~~~

Start xschem with the folder ``views`` in ``XSCHEM_USER_LIBRARY_PATH`` and insert ``comparator.sym``. The symbol is a primitive for xschem's netlister, so your deck must include the netlists as above. In a digital flow, read ``views/comparator.lef`` after the kit's technology LEF. Its pins are the Metal3 shapes under the block's labels, and it blocks Metal1 to Metal4 over the rest of the block. The drylay README (Placing the comparator) gives both commands in full, with an OpenROAD script.

Verilog-A model
~~~~~~~~~~~~~~~

``views/comparator.va`` is a behavioural model with the same ports. OUT goes high a set delay after INP rises past the upper trip point, and low a set delay after INP falls past the lower one. The supply draws a fixed current that depends on OUT. Its defaults are the figures of the extracted comparator at tt, with temperature terms for the trip points and the delays. ``make`` compiles it with OpenVAF into ``build/comparator.osdi``. Load that file with ``pre_osdi`` in a control block of your deck and include ``views/comparator_va.spice``, which defines the subcircuit ``comparator`` on the model:

.. code-block:: spice

   .include /path/to/drylay/views/comparator_va.spice
   Xdut inp inn out vdd 0 comparator
   .control
   pre_osdi /path/to/drylay/build/comparator.osdi
   .endc

Its check, ``make model-trips`` in ``make test``, compares the model's trip points with those of the extracted transistor netlist at tt over the nine supply and temperature points, within 0.5 mV, and its delays at 3.3 V within 0.5 ns. The model leaves out the process corners, mismatch, the common mode, the start-up of the bias and the change of the supply current with temperature and supply (design notes, Behavioural model).
