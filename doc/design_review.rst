Design review
=============

This table keeps the faults that reviewers found in the comparator's plan, with the fix that the plan took and the test or run that covers each one. Rows 1 to 8 come from the first review of the plan, in which three reviewers simulated concrete cases on the schematic with the kit's models and an ideal tail source. Row 9 comes from a second review, which read the plan and the specification without simulating, and was then checked with the width Monte Carlo study. Rows 10 and on come from the review of the step 2 and 3 issues, in which one reviewer ran short schematic simulations. A covering test that does not exist yet is named with its row in the sign-off pending list.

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
     - The sign-off row ``hysteresis_width`` on the schematic at every corner and point. On commit 76664f8 (``signoff run signoff/comparator.toml --only spec``) the width was 54.7 to 66.0 mV, the least at ff_res_high, -40 C, as on commit d11bb09. The row on the extracted netlist waits for the comparator's layout (pending ``comparator:spec:hysteresis_width``).
   * - 2
     - With 4 um loads the delay into 0.1 pF was 104 to 117 ns at ss and ff_res_high, 2.97 V, 125 C. N3 and N4 carry 40 um2 of gate each and are slewed by 3 to 4 uA. The slowest corner is ff_res_high, not ss, because the threshold-referenced bias gives its lowest tail there.
     - high
     - Loads and M7/M8 at L = 1 um (half-width units of 0.5/1 um in the sizing table), and the delay budget stated at ff_res_high, 125 C.
     - The tran bench (``benches/tran.sp``) in the sign-off row ``delay`` on the schematic at every corner and point. On commit 76664f8 (``signoff run signoff/comparator.toml --only spec``) the worst delay was 48.0 ns at ff_res_high, 125 C, 3.63 V (design notes, Output stage). The row on the extracted netlist waits for the comparator's layout (pending ``comparator:spec:delay``).
   * - 3
     - The planted starved tail (MT from two units to one) raised the delay only 1.5 to 2 times, because delay goes about as the tail current to the power -0.6, so a 20 ns design still passed.
     - high
     - MT is 8 units in the sizing table. The fault leaves one unit at several times the unit length, with the depth taken from the step 3 curve of delay against tail current, and the transient follows each edge for at least 2 us.
     - The delay curve of the square-wave study (``study/square_wave/``, commit fc751ec) names the depth: one MT unit of 2/4 um, 0.077 of the nominal tail, which gives 328 to 391 ns at the slow points and 173 ns at the fastest one on the schematic. The ``[[fault]]`` is not built yet (pending ``drylay:fault:starved_tail``).
   * - 4
     - Cutting the M5/M6 gate wires floats both gates, so ngspice stops on a singular matrix or settles them at 0 V with OUT stuck low, and no width is ever read.
     - medium
     - The fault cuts the M5/M6 drain wires to N3 and N4, as the reference laboratory does for its no-feedback sweep.
     - Not built yet. The ``[[fault]]`` for the dropped cross-connection, failing ``spec:hysteresis_width`` (pending ``drylay:fault:drop_cross_coupling``).
   * - 5
     - Wildcard pending rows such as ``comparator:spec:*`` keep covering a met row that later regresses, so CI ends in SIGNOFF OPEN with exit 0.
     - medium
     - The landing that first meets an item under a wildcard replaces the wildcard with one row for each item that still fails.
     - The first landing replaced ``comparator:spec:*`` and ``comparator:goals:*`` with one row for each failing item, and dropped the rows under which nothing failed. It was checked by reading each item of ``signoff run signoff/comparator.toml -v`` against the list. Sign-off itself fails a row under which nothing fails.
   * - 6
     - With M5/M6 doubled (alpha = 3.2) the trip points lie 60 to 85 mV from INN, so a sweep sized to the passing window misses a crossing and the run is void.
     - low
     - The dc bench sweeps INN +- 200 mV in 0.1 mV steps, and its trip measures are never in ``may_fail``.
     - ``benches/dc.sp`` sweeps INN +- 200 mV, and the ``dc`` bench of ``signoff/comparator.toml`` has no ``may_fail``, so a missing crossing voids the run. The dc bench's tests void a run whose stand-in has no crossing (``tests/test_dc_bench.py::test_bad_crossings_void_the_run``). The ``[[fault]]`` for the doubled width is not built yet (pending ``drylay:fault:double_feedback_width``).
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
