# drylay

drylay is a Python library of layout generators for the IHP SG13G2 3.3 V devices (`sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`, `cap_cmim`). Its first block is a hysteretic Allstot comparator that drives 0.1 pF. The second ring, a gain-step loop of a receive chain, is being built: its attenuator (an R-2R ladder of `rppd` strips, a gain decoder and four transmission gates) and its VGA driver (two PMOS source followers and their mirror) are drawn and signed off, and the whole ring and the loop are not built yet. A layout counts only when it passes the kit's DRC and LVS and still meets the specification after extraction, and the smallest such layout wins.

The generators draw with `klayout.db` and place the kit's SG13_dev PCells. Every device size comes from a sizing table, `design/comparator.toml` for the comparator and `design/agc.toml` for the second ring. The netlist writer and the layout generators both read that table, and neither reads the other's output, so LVS proves that the layout built what the table says.

## What you need

| tool | used for |
|---|---|
| KLayout (`klayout`) with the Python `klayout` module | drawing the cells, and the kit's DRC |
| ngspice | simulation benches |
| OpenVAF (`openvaf`) | compiling the Verilog-A model for ngspice |
| Magic and netgen | extraction and LVS inside sign-off |
| xschem, OpenROAD | the tests of the symbol and of the LEF abstract |
| `signoff` | the project's sign-off |
| GNU make, Python 3.11 or newer | the build and the tests |

The IHP SG13G2 kit must be installed under `PDK_ROOT` (default `/opt/pdk`). The Makefile sets `PDK=ihp-sg13g2`, because the machine's default kit is another one, and `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, which loads the SG13_dev PCells into `klayout -zz -r`. drylay refuses to build for any other kit.

`signoff` is a tool that the project needs and does not contain. It runs the kit's DRC, LVS with Magic and netgen, extraction, the specification's benches, the area goals and the planted faults. Its last line is the verdict, and only a last line of `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

There are two sign-off configurations: `signoff/comparator.toml` for the comparator and `signoff/agc.toml` for the second ring. The rows of `signoff/pending` under `drylay:` are parts of the specification that are not built yet. Sign-off does not judge them, so a `SIGNOFF PASS` covers only what is built: the CI run of commit 64dfa1c ended in `SIGNOFF PASS` with five such rows open. The rows under `agc:` name each row of the ring's specification whose cell or bench is not built yet; sign-off still runs them and prints each as open, so the ring's verdict is `SIGNOFF OPEN` until every one of them is built and met.

## Building and testing

Two commands do everything:

    make          # every netlist into build/netlists/, every GDS into build/gds/ (the second ring's cells from design/agc.toml), the comparator's LEF into build/views/ and the Verilog-A model into build/comparator.osdi
    make test     # the unit tests, the checks on the built GDS, the no-feedback sweep, the tt column of the hand analysis and the model check

Each KLayout run of the Makefile gets a temporary folder of its own (`TMPDIR`), because the kit's PCell library writes each PCell's code to a fixed file name there while it loads: two runs at once under `make -j` removed each other's file, and the run that lost it drew its devices without the library, with the fallback cells of `drylay/drawn.py` and a GDS that differed from a build with one job.

On first use `make` installs drylay and its test packages with `python3 -m pip install -e '.[test]'`, and it does so again only after `pyproject.toml` changes (the stamp is `build/.python-packages`).

Before it writes a GDS, `drylay/build.py` makes the file smaller without changing its flat geometry. It replaces each kit PCell variant by a static copy of the same name. It moves runs of equal boxes of one layer at an even pitch into one shared cell for each layer and size, placed as an array, wherever that takes fewer bytes than the merged shapes did, so the contacts of the devices become arrays of the cell `ring_contact`. It then merges the shapes left on each layer, and places single instances of one cell at an even pitch as arrays. A box under a label stays in its cell, and so does every box of a labelled wire in the top cell, because the LEF writer reads a pin from the top cell's own metal. `tests/test_arrays.py` builds every cell under KLayout and checks that each layer, flattened, and every label are the same before the pass and in the written file.

The netlists that LVS reads are committed in `netlists/`. After you change the sizing table, run `make update-netlists` and commit the result, because sign-off fails when a committed netlist differs from a fresh build. The LEF abstract `views/comparator.lef` is committed and checked in the same way, so run `make update-views` and commit it after any change to the comparator's layout.

`make signoff` runs `signoff run signoff/comparator.toml` and then `signoff run signoff/agc.toml`. The comparator's run takes about 35 to 70 minutes on 2 cores, most of it the comparator's benches on the extracted netlist and the planted faults, and the ring's about a minute (design notes, Simulation budget, which names the runs). Add `-v` to a command to see the items that passed, and `--only drc,lvs` while you work on a layout.

`make plots` writes the datasheet's two plots, `doc/hysteresis.png` and `doc/step_response.png`, from the extracted comparator at tt, 27 C, 3.3 V. It runs `signoff extract signoff/comparator.toml comparator` and then `doc/plots.py`, which takes about 20 s and fails when a run fails or a plot is not written. It is not part of `make test`, so run it and commit the plots after any change of the layout.

`.ci/run` is what CI runs on a fresh clone. It runs `make`, `make test`, the comparator's sign-off and then the ring's, prints `signoff/pending`, and ends with both verdict lines. It fails when either sign-off fails. It works with an empty `HOME`.

## The sizing table

Each device of the comparator is one `[device.NAME]` table in `design/comparator.toml`, sized in unit devices so that ratios are unit counts. `design/agc.toml` holds the second ring's devices in the same way, and its key `block = "agc"` tells the reader which devices it must hold (a table without the key is the comparator's).

| key | meaning |
|---|---|
| `kind` | `sg13_hv_nmos`, `sg13_hv_pmos` or `rppd` |
| `unit_w`, `unit_l` | width and length of one unit, in um, on the 5 nm grid |
| `units` | number of units in parallel |
| `series` | optional, MOS only: number of units in series in each parallel unit, 1 when left out; the netlist writes each chain from drain to source, because netgen merges parallel devices but never series ones |

The reader refuses a table with a missing device, a width or length that is not positive, a unit count that is not a whole number above zero, an unknown key, or a line that does not parse, and it names the file, and the line where there is one. Nothing is written when the table is refused. A `kit` other than `ihp-sg13g2`, in the table or in the `PDK` variable, is refused in the same way.

## Cells

Every primitive is built from one unit device, so that ratios are unit counts. Each has a plain layout of the same devices, kept only for the area comparison.

| cell | devices | arrangement |
|---|---|---|
| `cc_pair` | M1, M2 (4 units of 2/2 um each) | two rows, ABBA over BAAB, shared diffusion, one dummy unit at both ends of each row, p+ ring |
| `cc_pair_plain` | M1, M2 | one row, M1 beside M2 sharing the middle source, no dummies, p+ ring |
| `tail_mirror` | MTD (2 units of 2/2 um), MT (8 units) | one row of drain-sharing pairs, MT MT MTD MT MT, gates on a poly bar, one dummy unit at both ends sharing the outer source, p+ ring |
| `tail_mirror_plain` | MTD, MT | one row, MT beside MTD, no dummies, p+ ring |
| `load_array` | M3, M4 (10 units of 0.5/1 um each), M5, M6 (16 units each) | two rows facing a drain channel, each half row holding the units of one gate net (M3 with M6 on N3, M4 with M5 on N4), A|B over B|A, a separate dummy at both ends of each row, n+ ring in one NWell |
| `load_array_plain` | M3 to M6 | M3 beside M5 over M6 beside M4, no dummies, n+ ring |
| `res_array` | RB (14 `rppd` strips of 0.5/16 um in series) | one row of strips at a 0.68 um pitch joined by Metal1 straps at alternate ends, a dummy strip at both sides, p+ ring |
| `res_array_plain` | RB | the same strips without dummies, p+ ring |
| `out_pair` | M7, M8 (10 units of 0.5/1 um each) | the pair generator of `cc_pair` by gate net: two rows, M7 beside M8 over M8 beside M7, a dummy at both ends of each row, the sources run out to the n+ ring |
| `out_pair_plain` | M7, M8 | one row, M7 beside M8, no dummies, n+ ring |
| `out_mirror` | M9 (4 units of 0.5/1 um), M10 (4 units) | the mirror generator of `tail_mirror`: M10 M9 M9 M10 in drain-sharing pairs, a dummy at both ends, p+ ring |
| `out_mirror_plain` | M9, M10 | one row, M10 beside M9, no dummies, p+ ring |
| `bias_mirror` | MB3, MB5 (2 units of 0.5/4 um each), MB4 (6 units) | the mirror generator: MB4 MB3 MB4 MB5 MB4 in drain-sharing pairs, the row cut in its middle and its right half placed under its left half, a separate dummy at both ends of each row, n+ ring |
| `bias_mirror_plain` | MB3 to MB5 | one row, MB3 beside MB5 beside MB4, no dummies, n+ ring |
| `bias_nmos` | MB1 (8 units of 2/2 um), MB2 (2 units of 1/8 um), MB6 (1 unit of 0.5/5 um), MS2, MS3 (1 unit of 2/2 um each) | two rows whose gate pads face one channel, MB1 with a dummy unit at both ends, then MS2 sharing the dummy's outer source, then MS3, over MB6 beside MB2, p+ ring |
| `startup_pmos` | MS1 (one chain of 4 units of 0.3/15 um in series) | the four units in rows stacked one above the other under one gate, joined end to end in a serpentine, n+ ring |
| `inverters` | M11, M13 (PMOS), M12, M14 (NMOS) | M12 beside M14 in a p+ ring, below M11 under M13 in an n+ ring in one NWell, the gate pads of both rings facing each other |

The cells have the ports below, labelled on metal in the top cell.

| cell | port | layer | net |
|---|---|---|---|
| `cc_pair` | D1, D2 | Metal2 | drains of M1 and M2 |
| | G1, G2 | Metal2 (Metal1 in the plain cell) | gates of M1 and M2 |
| | S | Metal2 (Metal1 in the plain cell) | common source |
| `tail_mirror` | IREF | Metal1 | drain and gate of MTD, gates of MT |
| | TAIL | Metal2 | drain of MT |
| `load_array` | N3, N4 | Metal2 | drains of M3 and M5, and of M4 and M6 |
| `res_array` | R1, R2 | Metal1 | the two ends of RB |
| `out_pair` | N7, N8 | Metal2 | drains of M7 and M8 |
| | N3, N4 | Metal2 | gates of M7 and M8 |
| `out_mirror` | N8 | Metal1 | drain and gate of M9, gates of M10 |
| | N7 | Metal2 | drain of M10 |
| `bias_mirror` | C | Metal1 | drain and gate of MB4, gates of MB3 and MB5 |
| | A, IREF | Metal2 | drains of MB3 and MB5 |
| `bias_nmos` | A, B, C, E, START | Metal1 | the nets of the bias (design notes, Bias reference) |
| `startup_pmos` | START, A | Metal1 | drain end and gate of MS1 |
| `inverters` | N7, N9, OUT | Metal1 | input, middle node and output of the two inverters |
| NMOS and resistor cells | VSS | Metal1 | p+ ring and substrate |
| `load_array`, `out_pair`, `bias_mirror`, `startup_pmos`, `inverters` | VDD | Metal1 | n+ ring, NWell and the PMOS sources |

A dummy unit has its gate, source, drain and bulk on its rail, so LVS drops it as shorted and the netlist does not list it. Each NMOS group and the resistor sit inside a closed p+ ring that is tied to VSS on Metal1 and doubles as the substrate tie. The PMOS loads sit in one NWell inside a closed n+ ring tied to VDD, which is also the well tie. Every ring keeps the ThickGateOx spacing (TGO.b) from the oxide that covers the devices, including the wider oxide that the kit's PMOS cell draws.

The load units are half-width units, two for each 1/1 um unit of the plan. Five units of one device cannot share a centre with the others in two rows, since each device needs the same count in both rows, so every unit is split in two rather than loosen the centroid tolerance. Each half row holds the units of one gate net, so no gate track runs the length of the array: the upper row has M3 and M6 (gate N3) on the left and M4 and M5 (gate N4) on the right, and the lower row is its point mirror. Every device therefore has its centre in the middle of the array, and N3 and N4 see the same wiring. Each drain channel track runs on Metal3 over one half of the array and on Metal2 over the other, the two nets the other way round. Where the drains of the two rows meet different tracks in the channel, the lower riser steps half a column aside. The Metal2 spines that join each gate track to its net's channel track at the nearer end of the array, which make the diode and cross connections, are drawn by the router.

The pair and mirror generators take the devices they arrange, and their nets, from the netlist writer's table, and label each port with its net, so one generator draws every pair or mirror of its shape. The pair generator runs the sources out to the ring where the source net is the bulk net (`out_pair`), and onto a Metal2 track in the channel otherwise (`cc_pair`). The mirror generator takes one diode and any number of outputs on the diode's gate net. Outputs with an odd number of drain-sharing pairs go in couples on mirror places, each output's drains meet a Metal2 track of its own, and `bias_mirror`'s row, 56 um long in one piece, is cut in its middle and its right half placed under its left half. In `cc_pair` each gate net runs on a Metal2 track beside the gate pads of one row and on a Metal3 track beyond them on the other row, which keeps the coupling between the two nets low. `out_pair` holds its rows by gate net, so only its lower row needs a Metal3 track beyond the pads (design notes, Coupling between N3 and N4).

The cells `bias_nmos`, `startup_pmos` and `inverters` come from one generator, `drylay/cluster.py`, which takes the devices and their nets from the netlist writer's table. It abuts the units of each device in a row, tries every split of the devices into rows and keeps the one with the smallest bounding box, and joins the nets with the router on Metal1 and Metal2. Before it adds a free track to the channels, it tries a few track pitches and the next best orders of each row. A device of four units or more gets a dummy unit at both ends of its row, and two devices of one unit size abut where their touching columns share a net. A device with units in series is folded into stacked rows instead, since netgen never merges series MOS. A caller can bound the number of rows, as the block does for its inverters. The generator refuses a device of another kind, a unit count that its arrangement cannot hold, or a unit too narrow for a via on its contact columns, and names the device.

The areas below come from `signoff run signoff/comparator.toml` on commit d11bb09, and that of `res_array` with RB as 14 strips of 0.5/16 um from the sign-off run named in the design notes (Figures after extraction). Each primitive's area is an area budget (`[[goal]]`) in `signoff/comparator.toml`, set at its first passing run and never raised; the budget of `res_array` was lowered with its new strips.

| cell | area (um2) | plain (um2) | ratio |
|---|---|---|---|
| `cc_pair` | 139.93 | 104.24 | 1.34 |
| `tail_mirror` | 139.08 | 117.44 | 1.18 |
| `load_array` | 220.09 | 187.39 | 1.17 |
| `res_array` | 218.39 | 193.97 | 1.13 |

The cells of `drylay/cluster.py` have no plain layout. Their areas come from `signoff run signoff/comparator.toml --only drc,lvs,pex` on commit c0300a8, and each is an area budget in the same way.

| cell | area (um2) |
|---|---|
| `bias_nmos` | 221.17 |
| `startup_pmos` | 90.85 |
| `inverters` | 57.51 |

The pair and mirror cells of the output stage and the bias were first signed off on commit 72abc8e (`signoff run signoff/comparator.toml`), and their areas are budgets in the same way.

| cell | area (um2) | plain (um2) | ratio |
|---|---|---|---|
| `out_pair` | 106.60 | 109.66 | 0.97 |
| `out_mirror` | 48.23 | 39.83 | 1.21 |
| `bias_mirror` | 157.83 | 167.41 | 0.94 |

## The whole comparator

`drylay/comparator.py` draws the cell `comparator` from the primitives in one layout, and `make` builds it into `build/gds/comparator.gds` like the primitives. Every generator can draw its devices without a ring (`ring=False`), and the block draws its cells that way in two shared rings: the NMOS cells and `res_array` in one p+ ring at the bottom, with `res_array` standing at the left, and the PMOS cells in one NWell and n+ ring above them. `cc_pair` sits centred under `load_array`, so that N3 and N4 run as mirror images, the output stage keeps to the right and the bias to the left. The output inverters are drawn as two cells, one in each ring. The block is 45.50 by 30.92 um (1406.6 um2), and the picture in `doc/comparator.png` is written from the built GDS by `doc/picture.py` (`make picture`).

| step | how |
|---|---|
| placement | each cell at a place that the floorplan computes: side by side 0.24 um apart, one above the other 0.30 um apart, a supply rail's width; the PMOS ring 0.21 um above the NMOS ring's pSD |
| supplies | one ThickGateOx over each group and one pSD over the PMOS units; a Metal1 rail on every side where a cell's supply wires end, run until it meets a cell or the ring, or a strip out to the ring; the ring of each group, and a via stack from it to its VSS or VDD label |
| nets | a via stack from each port up to a Metal3 pad, and the nets routed by the library's router on Metal3 (along x) and Metal4 (along y) over the cells; the bias nets A, C, E, IREF and START pass round `cc_pair`, `load_array` and `out_pair`, which hold N3 and N4, and between the rings in a lane beside `load_array`'s left end; N7, N8, N9 and OUT pass in a lane beside its right end, OUT and N9 round the bias cells as well |
| labels | every net on Metal3 in the top cell; INP, INN, OUT, VDD and VSS with a pin shape as well; the primitives' own labels and pin shapes, which name nothing in the block, are left out of its GDS |

`make` also writes three netlists besides those of the primitives, committed in `netlists/` like the others.

| netlist | holds |
|---|---|
| `comparator` | ports INP, INN, OUT, VDD, VSS; one instance each of `cc_pair`, `tail_mirror`, `load_array` and `res_array`, and the bias and output-stage devices as unit instances |
| `comparator_no_feedback` | the same with `load_array_no_feedback` |
| `load_array_no_feedback` | the load array with the drains of M5 and M6 cut from N3 and N4 and tied to VDD |

The bias is a threshold-referenced source with a triode NMOS in series with RB and its own start-up devices, and the tail carries four times its output. The output stage folds the copies of the two load currents onto one node and drives OUT through two inverters. The design notes give the devices, the reasons for the choice, the floorplan and the figures over every corner on the schematic and on the extracted layout.

Sign-off runs every row of the specification on the block's extracted netlist (capacitance only, design notes, Extraction). The planted faults of the block are patches in `tests/faults/`, and `python3 -m drylay.fault_figures` prints the figures that sign-off reports under each of them after a run.

## The attenuator

The attenuator is the first block of the second ring. An R-2R ladder of `rppd` strips halves the signal at each tap, T0 (IN) to T3, about REF, and the gain decoder closes one HV transmission gate from the tap of the code on G1 G0 to TAP, so that code k is -6.02 k dB. `drylay/attenuator.py` draws it from two primitives side by side, each in its own rings, with the taps routed on Metal3 and Metal4.

| cell | devices | arrangement |
|---|---|---|
| `r2r_ladder` | 13 strips of 0.5/16 um (RL): R is one strip, 2R two in series, so that the contacts scale with the ratio; a 2R shunt to REF at each tap and a second at T3 | one row with a dummy strip on VSS at both sides, p+ ring; neighbours with one net at one end share a Metal1 strap, each tap runs on a Metal2 track two pitches beyond the pads, REF on Metal3 over the pads at both ends; drawn by `drylay/resistor_array.py` |
| `r2r_ladder_plain` | the same strips | no dummies, kept for the area comparison |
| `gain_decoder` | two inverters for the code's complements, four NOR2 selects (one a tap, of the two code lines that are low at its code), an inverter for each select's complement and four transmission gates of 1/0.45 um | slices of two devices of one kind in two rows: each row's NMOS in a p+ ring of its own, the PMOS of both rows in one NWell and n+ ring between them; drawn by `drylay/decoder.py` with the same `Block` as the comparator |
| `attenuator` | `r2r_ladder` and `gain_decoder` | side by side, 0.31 um apart; ports IN, REF, G0, G1, TAP, VDD and VSS labelled on Metal3 in its top cell |

A block placed in another block keeps its own vias to Metal4, so the block that places it routes on the same grid: `Block.settle` records where its grid lies, and `Block.put` takes that grid, or refuses a second block placed off it. Where a port finds no place for its via stack among the stacks of other nets, the block draws the stacks again with that port first.

The areas come from the sign-off run of commit 48891eb (`signoff run signoff/agc.toml`), and each is an area budget (`[[goal]]`) in `signoff/agc.toml`.

| cell | area (um2) | plain (um2) | ratio |
|---|---|---|---|
| `r2r_ladder` | 223.63 | 197.14 | 1.13 |
| `gain_decoder` | 352.58 | | |
| `attenuator` | 625.39 | | |

`benches/steps.sp` runs on the attenuator with 50 fF on TAP: IN carries 1 V ac about REF = 1.0 V, every code is set in turn in one run, and the gain from IN to TAP at 100 kHz of codes 1, 2 and 3 is held against code 0. It prints `step_error_db` once a run, the signed error of the code whose error is largest, which `benches/worst_step.inc` picks, so that the mismatch row takes one value a sample. Run it by hand with `signoff sim signoff/agc.toml steps --corner tt` (add `--schematic` for the netlists alone). `tests/test_steps_bench.py` holds it against a hand calculation of the ladder, and the decoder's choice of tap at each code against the taps' levels.

## The VGA driver

The driver buffers the attenuator's tap and lifts it into the comparator's common-mode range. The main follower MF has its gate on TAP and its source on OUTP, and its replica MR has its gate on VTH and its source on OUTN, so that OUTN gives the comparator a threshold that tracks OUTP over process and temperature. Each follower's body is its own source: it lies in an NWell of its own inside an n+ ring strapped to its source. A PMOS mirror takes the 2 uA drawn out of IBIAS in its diode MBD and feeds each follower 3 uA from VDD.

| cell | devices | arrangement |
|---|---|---|
| `follower_pair` | MF and MR, three units of 2/1 um each | side by side as mirror images, each in its own NWell and n+ ring on its source, 1.8 um apart (NW.b1, wells on different nets); drawn by `drylay/driver.py` from two cluster cells |
| `follower_pair_plain` | the same | side by side in the same orientation, kept for the area comparison |
| `driver_mirror` | MBD of four units and MBF and MBR of six units each, of 0.5/2 um | the common-centroid row of the mirror generator folded in two, dummies at both ends, n+ ring on VDD |
| `driver_mirror_plain` | the same | one row, no dummies |
| `vga_driver` | `follower_pair` and `driver_mirror` | side by side, 1.8 um apart; ports TAP, VTH, OUTP, OUTN, IBIAS, VDD and VSS labelled on Metal3 in its top cell |

Because a follower's ring is tied to its source, the ring and strap checks take the followers' body nets as options, for example `python3 -m drylay.checks.rings build/gds/vga_driver.gds vga_driver --body OUTP --body OUTN`. A PMOS with a body net on one side and not VDD on the other is a follower of that net, and it must lie in a closed n+ ring whose metal reaches that net alone. The Makefile passes the options for `follower_pair`, `follower_pair_plain` and `vga_driver`.

The areas come from the sign-off run of commit 08cc10e (`signoff run signoff/agc.toml`), and each is an area budget in `signoff/agc.toml`.

| cell | area (um2) | plain (um2) | ratio |
|---|---|---|---|
| `follower_pair` | 89.46 | 89.46 | 1.00 |
| `driver_mirror` | 126.75 | 147.02 | 0.86 |
| `vga_driver` | 251.91 | | |

`benches/driver.sp` runs on `vga_driver` with 50 fF on each output, TAP and VTH at REF = 1.0 V and 2 uA drawn out of IBIAS. It prints `level_v` (OUTP, then OUTN), `offset_mv` (OUTP minus OUTN), `idd_ua`, `gain_db` (OUTP over TAP at 100 kHz) and `swing_gain` (the change of OUTP over the change of TAP from REF - 0.4 V to REF + 0.4 V) from one operating point, one ac point and one dc sweep of two points. `tests/test_driver_bench.py` holds each figure against a hand calculation at tt, 27 C, 3.3 V.

## Placing the comparator

The comparator is handed over as an xschem symbol and a LEF abstract, both in `views/`. The symbol is drawn by hand. The LEF is written by `drylay/lef.py` from `build/gds/comparator.gds`.

| port | symbol pin | LEF `DIRECTION` | LEF `USE` |
|---|---|---|---|
| INP | `in`, left | `INPUT` | `SIGNAL` |
| INN | `in`, left | `INPUT` | `SIGNAL` |
| OUT | `out`, right | `OUTPUT` | `SIGNAL` |
| VDD | `inout`, top | `INOUT` | `POWER` |
| VSS | `inout`, bottom | `INOUT` | `GROUND` |

### In xschem

The kit's xschemrc adds the folder in `XSCHEM_USER_LIBRARY_PATH` to the symbol path, so start xschem with the folder of the symbol there and insert `comparator.sym`:

    XSCHEM_USER_LIBRARY_PATH=$PWD/views xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc

The symbol is a primitive for xschem's SPICE netlister, so the netlist holds only its instance line, with the ports in the subcircuit's order (`x1 INP INN OUT VDD VSS comparator`). Your deck must include the subcircuits after the kit's model sections, with the kit's `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit` copied beside it:

    .lib cornerMOShv.lib mos_tt
    .lib cornerRES.lib res_typ
    .include /path/to/drylay/netlists/cc_pair.spice
    .include /path/to/drylay/netlists/tail_mirror.spice
    .include /path/to/drylay/netlists/load_array.spice
    .include /path/to/drylay/netlists/res_array.spice
    .include /path/to/drylay/netlists/comparator.spice

`tests/cases/comparator_symbol.sch` is an example. It places the symbol with its supply, INN at `vcm` and a 0.1 pF load on OUT, and INP is driven by the trip search of the dc bench. `tests/test_symbol.py` netlists it with the command below and requires its trip points at tt, 27 C, 3.3 V to equal those of `benches/dc.sp` within 0.1 mV. xschem needs a `.xschem` folder in `HOME`, and two runs that start in the same second can fail, so run them one at a time.

    XSCHEM_USER_LIBRARY_PATH=$PWD/views xschem -n -s -q -x --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -o build/xschem tests/cases/comparator_symbol.sch

### In a flow

The LEF holds the block as `CLASS BLOCK` with its bounding box as `SIZE`. Each pin is the Metal3 shape under its label in the top cell, and `OBS` covers all other metal of Metal1 to Metal4. The lower left corner of the bounding box is the macro's origin, and `FOREIGN` gives the place of the GDS cell's origin in the macro. Read it after the kit's technology LEF, as in this OpenROAD script for a top cell `top` that instantiates `comparator u_comparator (.INP(inp), .INN(inn), .OUT(out));`:

    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
    read_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    read_lef views/comparator.lef
    read_verilog top.v
    link_design top
    initialize_floorplan -die_area {0 0 120 100} -core_area {10 10 110 90} -site CoreSite
    make_tracks
    place_macro -macro_name u_comparator -location {20 20} -orientation R0
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect

OpenROAD warns that the macro has no Liberty cell (ORD-2011), since none is handed over, and that it could not align all the macro's pins to the track grid (MPL-0002), because the pins lie inside the block. Merge `build/gds/comparator.gds` into the final GDS for the macro's layout.

## Benches

Sign-off runs the decks in `benches/` on the comparator at every corner and point of the specification's grid. The start-up rows are the project's own, in `signoff/comparator.toml`. Each is a plain ngspice deck that prints its figures as `name = value`. signoff supplies the models, the temperature, the cells and the parameters `vdd` and `vcm`.

| bench | prints | method |
|---|---|---|
| `dc.sp` | `width_mv`, `centre_mv` | INN at `vcm`, INP swept from INN - 200 mV to INN + 200 mV and back in 2 mV steps, then fine sweeps around each trip down to 0.1 mV; a trip is where OUT crosses half supply |
| `tran.sp` | `delay_ns` (each edge), `voh_drop_v`, `vol_v` | the trips found as in `dc.sp` at 1 mV, then INP steps from 100 mV below the lower trip to 100 mV above the upper one and back with 1 ns edges, into 0.1 pF, each edge followed for 2 us |
| `supply.sp` | `idd_ua` (OUT high, OUT low) | operating points with INP 200 mV above and below INN |
| `startup.sp` | `settle_us`, `deviation_pct` (from `startup.py`, run after the deck) | VDD ramps from 0 in 1 us and in 1 ms, then INP steps from INN - 150 mV to INN + 150 mV and back, with every step after the ramp held within 100 ns; the current in RB, read as the voltage across it, must settle within 1 % of its dc value within 5 us of each event and stay there |

`benches/trips.inc` holds the trip search that `dc.sp` and `tran.sp` share. Every sweep of it starts below the window, where the latch has one state, and runs up and back down. All the sweeps of a search run in one dc analysis, paused at the end of each sweep while the next is laid out, so each later sweep starts from the solution where the one before ended instead of from a new operating point. A missing crossing, a second crossing on one half of a sweep, or OUT above half supply at the start prints an `Error` line, and sign-off voids the run.

To run one bench by hand at one corner, use `signoff sim signoff/comparator.toml dc --corner tt --schematic` (add `--samples 0` to leave out the mismatch samples).

## Verilog-A model

`views/comparator.va` is a behavioural model of the comparator with the same ports, for simulations of the blocks around it. `make` compiles it with OpenVAF into `build/comparator.osdi`. A deck loads it with `pre_osdi build/comparator.osdi` in its control block and includes `views/comparator_va.spice`, which defines the subcircuit `comparator` on the model, so that the benches run on it unchanged. Its parameters are the trip points against INN, the delays, the output levels and the supply current. The trip points and the delays have temperature terms, and the trip points a supply term that is zero by default. The output levels and the supply current keep their values of tt, 27 C and 3.3 V at every temperature and supply. The parameters' defaults and the check against the extracted comparator are in the design notes (Behavioural model).

## Checks on the built layouts

`make test` runs these on the GDS in `build/gds/` after the unit tests, and each prints its figures.

| check | command | passes when |
|---|---|---|
| common centre | `make centroid` (`python3 -m drylay.checks.centroid GDS CELL --netlist NETLIST ... --group A,B`) | the area-weighted gate centres of each matched group (M1 and M2; MTD and MT; M3 and M4, M5 and M6, M3 with M5 against M4 with M6; M7 and M8; M9 and M10; MB4 against MB3 with MB5) agree within 5 nm on each axis, in each primitive and in the whole block |
| guard rings | `make rings` (`python3 -m drylay.checks.rings GDS CELL [--body NET ...]`) | every NMOS lies in a closed p+ ring tied to VSS and every PMOS in a closed n+ ring tied to VDD, or a follower of a body net in a closed n+ ring tied to that net alone; the resistor cells have no MOS and are left out |
| ring straps | `make straps` (`python3 -m drylay.checks.straps GDS CELL [--body NET ...]`) | the metal on every closed p+ ring outside NWell reaches the cell's VSS label, and that on every closed n+ ring in NWell its VDD label, or the body net of the follower that it holds, through metal and vias alone, and each ring is printed with its box and the labels that it reaches |
| file limits | `python3 -m drylay.checks.gds` | each GDS has one top cell and stays under 50 KB |
| substrate ties | `make checks` (`python3 -m drylay.checks.latchup GDS CELL`) | every part of N+ Activ outside NWell lies within 20 um of a substrate tie (LU.b) |
| wide-metal spacing | `make checks` (`python3 -m drylay.checks.wide_space GDS CELL`) | every space beside a wide line keeps the wide-metal value of its layer |
| no-feedback trips | `make no-feedback` (`python3 -m drylay.checks.no_feedback`) | on `comparator_no_feedback` at tt, 27 C, 3.3 V, both trips of v(N3) - v(N4) lie within 1 mV of INN; OUT's trips are printed against a hand estimate of the output stage's offset |
| Verilog-A model | `make model-trips` (`python3 -m drylay.checks.model`) | at tt, the dc bench gives the model both trips within 0.5 mV of the extracted comparator's at each of the nine supply and temperature points, and the tran bench its delays within 0.5 ns at 3.3 V and -40, 27 and 125 C |

A missing or unreadable GDS, a missing cell, a cell without labels or a gate that cannot be assigned to a device is an error, never a pass. So is a cell with a ring but no VSS or VDD label for it, or with no ring at all, in the strap check.

The centroid, ring and strap checks name a net only by the labels of the named cell itself, on Metal1 (8/25), Metal2 (10/25), Metal3 (30/25) or Metal4 (50/25), and they trace it through Cont, Metal1, Via1, Metal2, Via2, Metal3, Via3 and Metal4 across every child cell. A primitive is its own top cell, so it is checked as before. In a block such as `comparator`, the labels inside the placed primitives name nothing, so every ring must be strapped in metal to the block's own VSS or VDD label, and every net of a matched group must carry a label of the block. A label that names two separate nets, or a net that carries two labels, is an error that names them. A label that lies on no metal of its layer is printed and names nothing.

On a block, give the centroid check the block's netlist and those of the primitives that it places, as in `--netlist netlists/comparator.spice netlists/cc_pair.spice netlists/tail_mirror.spice netlists/load_array.spice netlists/res_array.spice`. Each instance of the project's own subcircuits is expanded through its ports, so M1 inside `Xcc_pair N3 N4 INP INN TAIL VSS cc_pair` is read on N3, INP and TAIL, and the groups above keep their device names. A device name that two instances hold is written with its instance, as `Xleft.MT`. An instance of a subcircuit that no netlist given defines is an error, and the kit's devices are never expanded. A series chain such as MS1, four units from START to VDD whose inner nets carry no label, has its gate regions assigned along the chain, and the check prints that it did so.

## Files

| path | holds |
|---|---|
| `drylay/` | `tech.py` (layers and rule values), `sizing.py` (the table reader), `devices.py` (PCells, and `drawn.py`, the same cells drawn with klayout.db where the PCell library is not loaded), `geometry.py` and `rows.py` (drawing helpers), `rings.py`, `router.py` (the maze router on Metal1 and Metal2, or on Metal3 and Metal4), `pair.py` (the pair generator), `mirror.py` (the mirror generator), `load_array.py`, `resistor_array.py` (the resistor array and the R-2R ladder), `cluster.py` (the generator of `bias_nmos`, `startup_pmos` and `inverters`), `generators.py` (the generator of each primitive), `block.py` (a block of primitives in shared rings: placing, rails, rings, via stacks and the routes on Metal3 and Metal4), `comparator.py` (the comparator's floorplan), `decoder.py` (the gain decoder with its transmission gates), `attenuator.py` (the attenuator's floorplan), `driver.py` (the follower pair and the VGA driver's floorplan), `netlist.py`, `analysis.py` (the hand analysis and its core decks), `delay.py` (the hand estimate of the delay), `ngspice.py` (run folders, the composition of bench decks, reading a run's figures and running a pool of runs), `corners.py` (the specification's corners as kit sections, the grid, INN and the cells of a comparator deck), `lef.py` (the LEF abstract of a block), `fault_figures.py` (the figures under each planted fault, from sign-off's report), `build.py` (run by `make` under KLayout), `arrays.py` (the array pass that `build.py` runs before it writes a GDS) |
| `drylay/checks/` | the project's own checks on built files (`centroid.py`, `rings.py`, `straps.py`, `latchup.py`, `wide_space.py`, `no_feedback.py`, `model.py`: the Verilog-A model against the extracted comparator, and `gds.py`: one top cell, under 50 KB), `layout.py` (reading a GDS) and `nets.py` (nets named by the labels of the checked cell itself) |
| `design/comparator.toml`, `design/agc.toml` | the sizing tables of the comparator and of the second ring |
| `benches/` | the ngspice decks that sign-off runs (`dc.sp`, `tran.sp`, `supply.sp` and `startup.sp` on the comparator, `steps.sp` on the attenuator, `driver.sp` on the VGA driver), the trip search that `dc.sp` and `tran.sp` share, and the step error's search of `steps.sp` (`worst_step.inc`) |
| `netlists/` | the generated netlists that LVS reads, committed; sign-off checks that they equal a fresh build |
| `views/` | the comparator's xschem symbol, and its LEF abstract, committed; sign-off checks that the LEF equals a fresh build |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the datasheet with its two plots and `plots.py`, which writes them, the design review table, the design notes, and the picture of the block with the script that writes it |
| `study/` | studies outside sign-off, each with its own report (`width_mismatch/`: the hysteresis width under mismatch; `hand_analysis/`: equations (1) and (3) and the inversion-level forms against the ngspice sweep; `bias/`: the bias candidates and their start-up; `output_stage/`: the sizing of M7 to M14; `trip_search/`: the dc bench against a plain sweep; `square_wave/`: the reference laboratory's square wave against the dc bench, and the delay against tail current; `monte_carlo/`: 40 mismatch samples at every corner at its narrowest and widest grid point, and the dc and tran benches at the crossed transistor and resistor corners, both outside CI) |
| `views/` | the Verilog-A model of the comparator (`comparator.va`) and the subcircuit that instantiates it (`comparator_va.spice`) |
| `tests/` | pytest files, with inputs in `tests/cases/`, the planted faults in `tests/faults/` and the router's sign-off test cell in `tests/router/` |
| `build/` | everything that `make` writes; never committed |
