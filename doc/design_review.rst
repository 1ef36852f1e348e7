Design review
=============

This table keeps the faults that reviewers found in the comparator's plan, with the fix that the plan took and the test or run that covers each one. Rows 1 to 8 come from the first review of the plan, in which three reviewers simulated concrete cases on the schematic with the kit's models and an ideal tail source. Row 9 comes from a second review, which read the plan and the specification without simulating, and was then checked with the width Monte Carlo study. Rows 10 to 14 come from the review of the step 2 and 3 issues, in which one reviewer ran short schematic simulations. Rows 15 to 19 come from the review of the step 4 and 5 issues, in which one reviewer read the generators and checks and ran the checks on small test layouts without simulating. Rows 20 to 26 come from the review of the smaller block and the second ring, in which one reviewer read the plan, both specifications, the planning probes and the project, and ran one distortion transient of the planning chain. A covering test that does not exist yet is named with its row in the sign-off pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - With alpha = 1.5 (6:4 load units) the width fell to 40.1 mV at ff_res_high, -40 C, 2.97 V, and to 43.3 mV at ff and fs, -40 C, with an ideal 4 uA tail, against the 8 mV of margin that the plan claimed.
     - high
     - alpha = 1.6 from 8:5 units of 1/1 um. The sizing table holds each of those units as two half-width units (M5/M6 at 16 units of 0.5/1 um, M3/M4 at 10), so that the load array can put every device on one centre, and its test checks the ratio.
     - The sign-off row ``hysteresis_width`` on the schematic at every corner and point. On commit 76664f8 (``signoff run signoff/comparator.toml --only spec``) the width was 54.7 to 66.0 mV, the least at ff_res_high, -40 C, as on commit d11bb09. On the extracted netlist of the whole layout (sign-off run of commit 7ac595b) the width is 54.7 to 66.0 mV, the same.
   * - 2
     - With 4 um loads the delay into 0.1 pF was 104 to 117 ns at ss and ff_res_high, 2.97 V, 125 C. N3 and N4 carry 40 um2 of gate each and are slewed by 3 to 4 uA. The slowest corner is ff_res_high, not ss, because the threshold-referenced bias gives its lowest tail there.
     - high
     - Loads and M7/M8 at L = 1 um (half-width units of 0.5/1 um in the sizing table), and the delay budget stated at ff_res_high, 125 C.
     - The tran bench (``benches/tran.sp``) in the sign-off row ``delay`` on the schematic at every corner and point. On commit 76664f8 (``signoff run signoff/comparator.toml --only spec``) the worst delay was 48.0 ns at ff_res_high, 125 C, 3.63 V (design notes, Output stage). On the extracted netlist of the whole layout the worst delay was 90.3 ns at the same point (sign-off run of commit 7ac595b), 78.9 ns with the load array by gate net (fresh-clone CI run of commit 95e4248), and it is 85.1 ns on the smaller block with shared rings (sign-off run of commit c5734b2, design notes, Figures after extraction). The first layout gave 114.4 ns there, from 34 fF between N3 and N4, until the far gate tracks moved to Metal3 (design notes, Coupling between N3 and N4).
   * - 3
     - The planted starved tail (MT from two units to one) raised the delay only 1.5 to 2 times, because delay goes about as the tail current to the power -0.6, so a 20 ns design still passed.
     - high
     - MT is 8 units in the sizing table. The fault leaves one unit at several times the unit length, with the depth taken from the step 3 curve of delay against tail current, and the transient follows each edge for at least 2 us.
     - The delay curve of the square-wave study (``study/square_wave/``, commit fc751ec) names the depth: one MT unit of 2/4 um, 0.077 of the nominal tail, which gives 328 to 391 ns at the slow points and 173 ns at the fastest one on the schematic. The ``[[fault]]`` ``starved_tail`` (``tests/faults/starved_tail.patch``) swaps the unit counts of MT and MTD in the layout, which mirrors IREF at the same 1 : 4 as that one unit against MTD, since the mirror's drain-sharing pairs cannot hold one unit. In the sign-off run of commit 7ac595b it fails ``spec:delay`` at all 126 points with 308.9 to 888.0 ns, every run within the 2 us follow window (``python3 -m drylay.fault_figures``).
   * - 4
     - Cutting the M5/M6 gate wires floats both gates, so ngspice stops on a singular matrix or settles them at 0 V with OUT stuck low, and no width is ever read.
     - medium
     - The fault rewires the gates of M5 and M6 to their own drains (M5 on N3, M6 on N4), so they become diodes beside M3 and M4 and no node floats. Cutting their drain wires, the fix first taken, is not possible in ``load_array`` (row 15).
     - The ``[[fault]]`` ``drop_cross_coupling`` (``tests/faults/drop_cross_coupling.patch``). In the sign-off run of commit 7ac595b it fails ``spec:hysteresis_width`` at all 63 points with widths of -0.001 to 0.001 mV, with OUT switching in every run (``python3 -m drylay.fault_figures``).
   * - 5
     - Wildcard pending rows such as ``comparator:spec:*`` keep covering a met row that later regresses, so CI ends in SIGNOFF OPEN with exit 0.
     - medium
     - The landing that first meets an item under a wildcard replaces the wildcard with one row for each item that still fails.
     - The first landing replaced ``comparator:spec:*`` and ``comparator:goals:*`` with one row for each failing item, and dropped the rows under which nothing failed. It was checked by reading each item of ``signoff run signoff/comparator.toml -v`` against the list. Sign-off itself fails a row under which nothing fails.
   * - 6
     - With M5/M6 doubled (alpha = 3.2) the trip points lie 60 to 85 mV from INN, so a sweep sized to the passing window misses a crossing and the run is void.
     - low
     - The dc bench sweeps INN +- 200 mV in 0.1 mV steps, and its trip measures are never in ``may_fail``.
     - ``benches/dc.sp`` sweeps INN +- 200 mV, and the ``dc`` bench of ``signoff/comparator.toml`` has no ``may_fail``, so a missing crossing voids the run. The dc bench's tests void a run whose stand-in has no crossing (``tests/test_dc_bench.py::test_bad_crossings_void_the_run``). The ``[[fault]]`` ``double_feedback_width`` (``tests/faults/double_feedback_width.patch``, the layout's M5 and M6 at twice their units) fails ``spec:hysteresis_width`` at all 63 points with 133.8 to 164.4 mV in the sign-off run of commit 7ac595b, and ``double_feedback_width_lvs`` fails LVS, which finds M5 and M6 at W = 16 um against 8 um.
   * - 7
     - At 0.5x M5/M6 (alpha = 0.8) the sweep shows no window, while the weak and strong inversion forms give a negative width and equation (3) a positive shift.
     - low
     - The coded forms return no window for alpha of 1 or less, and the study reports where equation (3) disagrees with the sweep.
     - ``tests/test_analysis.py::test_no_window_at_or_below_one`` (alpha of 1.0 and 0.8 give no window in every form), and the 0.5x rows of the hand analysis study (``study/hand_analysis/``), where the sweep shows no window at tt, ss and ff.
   * - 8
     - A reviewer's uncompensated threshold-referenced source relaxation-oscillated when INP stepped, and the plan's start-up bench ramped only VDD.
     - medium
     - The start-up bench also steps INP across the window at every corner, and the reference current must settle within 1 % within 5 us without ringing.
     - The start-up bench (``benches/startup.sp`` with ``benches/startup.py``) in the project's sign-off rows ``startup_settling`` and ``startup_deviation`` at every corner over the temperature and supply grid, with ``tests/test_startup_bench.py``. On the schematic at commit 76664f8 (``signoff run signoff/comparator.toml --only spec``) the longest settling was 0.25 us and the largest deviation from 5 us after an event 0.0025 %, against 5 us and 1 % (design notes, Start-up).
   * - 9
     - The width row simulates nominal devices only, while load mismatch moves the two trip points apart. With 40 mismatch samples on the schematic core (ideal 4 uA tail, 2.97 V, 125 C) mean + 3 sigma of the width is 79.9 mV at tt and 81.8 mV at ss, outside 40 to 80 mV. The width sigma is 2.8 to 3.0 mV, smaller than the case assumed, because the trips are correlated and the pair offset moves both alike.
     - high
     - The project's configuration holds the width with mismatch as the row ``hysteresis_width_mismatch`` (mean +- 3 sigma of 40 samples at the typical process over the temperature and supply grid). The step 2 bias and load sizing must meet it at every corner, as the design notes state.
     - The sign-off row ``hysteresis_width_mismatch`` on the schematic, which on commit d11bb09 gave mean +- 3 sigma of 50.2 to 70.7 mV over the grid at tt (``signoff sim signoff/comparator.toml dc --corner tt --schematic``), and the project's Monte Carlo at every corner (``study/monte_carlo/``), which on commit d9c5824 gave mean +- 3 sigma of 46.8 to 73.8 mV and a centre bound of at most 9.1 mV over the seven corners, and met every row at the 40 crossed transistor and resistor corners (``study/monte_carlo/crossings.py``). The figures of the failing case come from the width Monte Carlo study, ``study/width_mismatch/width_mc.py`` with its defaults and with ``--process ss --points hot cold``.
   * - 10
     - The planning probe's reference stayed dead at ff (both resistor corners) at 125 C and at fs at 27 C and 125 C, all at 2.97 V. Start-up rows at each corner's own supply and temperature power up only one of those points, and the dc, tran and supply benches start from an operating point, so a dead start passes them all. The bias was to be chosen before any start-up transient existed.
     - high
     - The start-up transient (VDD ramps of 1 us and 1 ms) runs at every corner and grid point inside the bias comparison, before the dc rows close, and the sign-off start-up rows carry the specification's supply and temperature grid.
     - The 126 start-up runs of the bias study (``study/bias/bias_study.py`` on commit 76664f8), in which the chosen reference settled at every point and stayed dead in all 126 runs without its start-up devices (design notes, Bias reference). The project's sign-off rows ``startup_settling`` and ``startup_deviation`` at every corner and grid point (63 runs for each sign-off). A run whose operating point holds no current in RB, or came from ngspice's pseudo-transient fallback, gives no value and fails its row.
   * - 11
     - CI budget. A stand-in comparator took 11.8 s for one 0.1 mV sweep over INN +- 200 mV up and down, and 8.8 s for the 4.2 us transient. The specification implies 444 dc runs, 63 tran runs with their own trip sweeps, 63 supply runs, the start-up rows and 189 fault re-runs, about 78 minutes of simulation on 2 cores against 60 minutes for the whole of CI.
     - high
     - A coarse-then-fine trip search written once (``benches/trips.inc``) and shared by the dc and tran benches, each sweep started below the window where the state is unique, and a budget table of every bench in the design notes, re-measured when benches are added.
     - The budget table of the design notes (Simulation budget), measured in the fresh-clone ``.ci/run`` of commit 1aaa5e1 on 2 cores: 18 min 25 s in all, 947 s for the spec check, 1.68 s for a dc run and 4.67 s for a tran run. The time of each CI run is given in the closing notes.
   * - 12
     - The curve of delay against tail current was to stop at 0.25x of the tail. With delay going about as the tail current to the power -0.6, 100 ns needs about 0.05x to 0.07x, so the starved-tail depth would be an extrapolation, and too deep a fault leaves OUT unswitched within the 2 us follow window.
     - medium
     - The curve runs down to 1/64x or until the delay passes 2 us, and names a depth well between 100 ns and 2 us.
     - The delay curve of the square-wave study (``study/square_wave/square_wave.py delay``, commit fc751ec), down to one MT unit of 2/32 um (0.0114x, 2.04 us) at ff_res_high, 125 C, 2.97 V. The fitted exponent is -0.84, not -0.6. The depth for the planted fault is one unit of 2/4 um (0.077x).
   * - 13
     - Just below the upper trip (tt, 27 C, 3.3 V, INP = 1.6794 V) M3 carries about 1 nA and M6 about 2 nA while M4 and M5 carry 1.5 and 2.5 uA. Taking k and I_D5 / I_D3 for equation (3) from that operating point gives a current ratio near 2000, and the prediction then needs the swept trip that it is meant to predict.
     - medium
     - The hand analysis takes k = g_m^2 / (4 I_D) from the no-feedback core at INP = INN, where each load carries half the tail, and the current ratio from the unit counts.
     - ``tests/test_analysis.py::test_balance_is_read``, ``::test_core_deck_places_the_generated_cells`` (the operating point comes before the sweep, at INP = INN) and ``::test_study_takes_alpha_from_unit_counts``, with the table of the hand analysis study.
   * - 14
     - With the drains of M5 and M6 cut, OUT's trips sit 1.9 to 3.4 mV below INN over the grid in a reviewer's stand-in, from the output stage's systematic offset. A 1 mV check on OUT fails a reasonably sized stage, or grows the stage only to pass a test.
     - low
     - The 1 mV check applies to v(N3) - v(N4). OUT's trips are reported against a hand estimate of the stage's offset from the drain voltages of M7 to M10.
     - ``make no-feedback`` in ``make test`` (``drylay/checks/no_feedback.py`` on ``comparator_no_feedback`` at tt, 27 C, 3.3 V), with its tests in ``tests/test_no_feedback.py``. On commit 76664f8 both trips of v(N3) - v(N4) lay at +0.000 mV from INN, and OUT tripped at +5.748 mV against a hand estimate of +6.449 mV (+4.754 and +5.470 mV before M7 to M10 became half-width units, design notes, Schematic figures after the half-width units).
   * - 15
     - The dropped cross-connection was to cut the M5 and M6 drains from N3 and N4. In ``load_array`` every M3 unit shares its drain diffusion with an M5 unit and every M4 unit with an M6 unit, so the cut also cuts M3 and M4, N3 and N4 are left with no load, OUT never crosses half supply, and the run is void.
     - high
     - The patch rewires the gates of M5 and M6 to their own drains, so they become diodes beside M3 and M4 and the window closes. Row 4 is corrected to match.
     - The ``[[fault]]`` ``drop_cross_coupling``, whose widths are read from ``report.json`` by ``python3 -m drylay.fault_figures`` (tests in ``tests/test_fault_figures.py``): -0.001 to 0.001 mV at all 63 points in the sign-off run of commit 7ac595b, and no void run.
   * - 16
     - MS1 (0.3/60 um) draws as a unit cell 61.92 by 1.54 um, so the block's long side would be at least about 64 um, and a strip-by-strip count gave about 1800 to 2420 um2 before any channel.
     - medium
     - MS1 is four units of 0.3/15 um in series: a ``series`` count in the sizing table, a chain from drain to source in the netlist writer, and four stacked rows under one gate in ``startup_pmos``. The start-up rows and the bias study's ramps run on the new netlist, and the block gets a strip-by-strip estimate before it is drawn.
     - ``startup_pmos`` is 18.54 by 4.90 um (90.85 um2). The start-up rows pass on the extracted netlist at every point (longest settling 0.25 us, sign-off run of commit 7ac595b), and the bias study's 126 ramps on commit 76664f8 settled within 0.27 us (design notes, Start-up). The first block was 50.53 by 34.81 um, 1758.7 um2, as its strip estimate gave, and the smaller block with shared rings is 45.50 by 30.92 um, 1406.6 um2 (design notes, The whole layout). ``tests/test_netlist.py::test_series_device_is_a_chain`` and ``tests/test_sizing.py::test_bad_series_count_is_refused``.
   * - 17
     - Each primitive labels its own ring, so two primitives placed with no strap between them and no top-level label still pass the ring check, and LVS passes as well, because extraction shorts two grounds that tap the substrate. A ring that the floorplan leaves unstrapped returns its current through the substrate and passes every check.
     - medium
     - The block-level checks read net names only from labels in the top cell, and a strap check requires every ring to reach the top-level VSS or VDD label through metal.
     - ``make straps`` (``drylay/checks/straps.py``), which found all eleven rings of the first block on their labels and finds both shared rings of the smaller block on theirs. ``tests/test_straps.py::test_placed_tail_without_strap_fails`` and ``::test_unstrapped_ring_fails_with_its_place`` (a case with one unstrapped ring fails with the ring's place) and ``::test_two_placed_tails_pass``. The ``[[fault]]`` ``removed_supply_strap`` leaves the NMOS ring of the smaller block with only the Metal3 pad of its via stack to VSS, and the strap check on the block catches it.
   * - 18
     - The centroid check cannot run on the whole block. With ``cc_pair`` placed and top-level labels N3 and TAIL on its tracks, the gate nets read as ``D1,N3`` and ``S,TAIL``, and the netlist reader skips the primitives' subcircuit instances, so M1 to M6, MT and MTD are not found.
     - medium
     - The block-level checks read net names only from labels in the top cell, the netlist reader expands the project's own subcircuits through their instance ports, and each generator labels its ports with the nets passed to it.
     - ``make centroid`` on ``build/gds/comparator.gds`` with the block's netlists, which puts M1 and M2, MTD and MT, M3 to M6, M7 and M8, M9 and M10, and MB4 against MB3 + MB5 on one centre to 0.0 nm. ``tests/test_centroid.py::test_top_label_over_a_child_label_names_the_net``, ``::test_net_named_only_by_a_child_label_fails_by_name`` (a leaked child label fails by name) and ``::test_subcircuit_ports_name_the_nets_inside``.
   * - 19
     - The bias mirror MB3 : MB4 : MB5 is 1 : 3 : 1 units. The mirror generator refused odd counts and knew two devices, and in any abutted row the odd MB4 would put its drain on a column shared with MB3's or MB5's drain, which shorts A or IREF to C.
     - low
     - The sizing table holds the mirror as 2 : 6 : 2 half-width units of 0.5/4 um, with the same W/L and ratio. The mirror generator takes one diode and any number of outputs, places outputs with an odd pair count as couples on mirror places, and folds the 56 um row of the bias mirror in two.
     - ``tests/test_mirror.py::test_odd_outputs_go_in_mirrored_couples`` (MB4 MB3 MB4 MB5 MB4) and ``::test_unequal_couple_is_refused``; the centroid check of MB3 + MB5 about MB4 in ``bias_mirror`` and in the block (0.0 nm); LVS of ``bias_mirror`` and of the block in sign-off. The bias rows were re-run on the new units on commit 76664f8 (design notes, Schematic figures after the half-width units).
   * - 20
     - The first landing of the second ring lists the driver's and the top block's rows as pending, but the locked open list had no row under the name ``agc``, and the lock check refuses a project row that is not on the locked list, so no landing before the last could pass CI.
     - high
     - The locked open list holds ``agc:*`` while the ring is built, and each landing lists the ring's failing items by name.
     - ``signoff/pending`` names each row of the ring's specification that is not built yet as ``agc:spec:ROW`` with its reason (the driver's six rows, the whole ring's six and the loop's four), and ``signoff lock`` passes with them. The sign-off run of commit 48891eb, the attenuator's landing, ended in SIGNOFF OPEN with those rows and no other item open; the fresh-clone CI run of the merged main is given in the closing note of that landing.
   * - 21
     - CI budget. The offset row holds 40 samples at each of 9 grid points, the loop rows as first written needed about 150 windows a corner, the ring's spec faults re-ran whole rows, and cutting the comparator's three spec faults to one point saves about 11 minutes, not 18, because each fault still builds and extracts a patched copy. The ring would add about 17 minutes on 2 cores to a CI of 48 to 58 minutes.
     - high
     - The comparator's three spec faults each fail a project row that repeats its row at one point, where the clean block lies nearest the limit that the fault pushes towards, and the comparator's CI is brought to about 42 minutes before the ring joins it. The ring's benches are costed before they join CI.
     - The rows ``hysteresis_width_narrowest``, ``hysteresis_width_widest`` and ``delay_slowest`` in ``signoff/comparator.toml``, at the points of the sign-off runs of commits d297e05 and c5734b2, which chose the same ones, and the budget table of the design notes (Simulation budget). The ring's attenuator costs 16 s of spec and 24 s of faults on 4 cores (sign-off run of commit 48891eb, design notes, The attenuator); the driver's and the loop's benches are not built yet (pending rows ``drylay:agc:vga_driver`` and ``drylay:agc:loop_bench``).
   * - 22
     - ``step_error_mismatch`` names ``steps.step_error_db``, and a bench that prints it once for each of codes 1 to 3 cannot be judged with a statistic, so sign-off stops and CI fails instead of listing a miss.
     - medium
     - The step bench prints one value a run, the signed error of the code whose error is largest.
     - ``benches/steps.sp`` prints ``step_error_db`` once a run, picked by ``benches/worst_step.inc``, whose cases in ``tests/test_steps_bench.py`` put the largest error first, second and third with either sign, and fail with an error missing. ``signoff sim signoff/agc.toml steps --samples 2`` ran on the worktree before commit 48891eb, and the rows ``step_error`` and ``step_error_mismatch`` passed in the sign-off run of commit 48891eb (40 samples, mean +- 3 sigma -0.198 to +0.174 dB).
   * - 23
     - The ring's top block holds the whole comparator, the ladder, about 36 decoder and gate transistors, the followers and their mirror. A comparator brought just under 50 KB leaves the top block near 70 KB.
     - medium
     - The comparator's file goes to about 35 KB, every new generator writes unit rows and contact columns as arrays, and the size test covers every new GDS from its first build.
     - ``tests/test_gds.py`` on every built GDS, with the array pass of ``drylay/arrays.py`` and its geometry check ``tests/test_arrays.py``. The comparator's GDS fell from 72,688 to 48,224 bytes on commit 9aeced9, and to 45,040 bytes with the shared rings on commit c5734b2, short of the 35 KB aimed at (design notes, Size of the block's GDS). The ring's new cells write their devices' contacts and rows through the same pass and are in the size test from their first build: ``gain_decoder`` 39,850 bytes, ``attenuator`` 45,824 bytes and ``r2r_ladder`` 5,106 bytes on commit 48891eb, so the attenuator alone is near the limit too. The top block is not built yet (pending row ``drylay:agc:loop_bench``).
   * - 24
     - The block's area row stays at 1758.6967 um2. A smaller block of about 1460 um2 with a padded ``cc_pair`` row stays under it, so ``padded_dummy_row_block`` no longer turns a pass into a fail.
     - medium
     - Each smaller layout lowers the area goal and its project row to its own first passing figure, and the re-targeted padded fault is checked to grow the box.
     - The ``[[fault]]`` ``padded_dummy_row_block`` against the row ``comparator_area``. The load array by gate net kept the block at 1758.6967 um2. The smaller block lowered the goal and the row to its first passing figure, 1406.6325 um2, and the padded copy grows the block's box to 1679.3 um2 and fails the row (sign-off run of commit c5734b2).
   * - 25
     - The 2R shunt at IN sits directly across the input source, so drawing it as one strip leaves every step unchanged and ``spec:step_error`` passes under the fault.
     - low
     - The fault draws the shunt at T1 as one strip, which moves every code by about -1.9 dB.
     - The ``[[fault]]`` entries ``short_ladder_shunt_steps`` and ``short_ladder_shunt_lvs`` (``tests/faults/short_ladder_shunt.patch``) in the sign-off run of commit 48891eb: -1.940 dB at all 63 points of ``step_error``, and LVS of ``attenuator`` failed on the shunt's strips. ``tests/test_steps_bench.py`` holds the same figure against a hand calculation on the schematic.
   * - 26
     - Joining the main follower's NWell to VDD while its ring stays strapped to OUTP shorts OUTP to VDD through the well ties, so the gain row would fail on a short, not on the body effect.
     - low
     - The patch moves the follower ring's strap from OUTP to VDD, so that the well and the body sit on VDD and the gain falls to about 0.74.
     - The ``[[fault]]`` entries ``follower_body_on_vdd_gain`` and ``follower_body_on_vdd_lvs`` (``tests/faults/follower_body_on_vdd.patch``) in the sign-off run of commit 08cc10e: -2.40 to -2.92 dB at all 63 points of ``follower_gain``, and LVS of ``vga_driver`` failed on the follower's body (design notes, The VGA driver).
