# drylay

drylay is a Python library of layout generators for the IHP SG13G2 3.3 V devices (`sg13_hv_nmos`, `sg13_hv_pmos`, `rppd`, `cap_cmim`). Its first block is a hysteretic Allstot comparator that drives 0.1 pF. A layout counts only when it passes the kit's DRC and LVS and still meets the specification after extraction, and the smallest such layout wins.

The generators draw with `klayout.db` and place the kit's SG13_dev PCells. Every device size comes from one sizing table, `design/comparator.toml`. The netlist writer and the layout generators both read that table, and neither reads the other's output, so LVS proves that the layout built what the table says.

## What you need

| tool | used for |
|---|---|
| KLayout (`klayout`) with the Python `klayout` module | drawing the cells, and the kit's DRC |
| ngspice | simulation benches |
| Magic and netgen | extraction and LVS inside sign-off |
| `signoff` | the project's sign-off |
| GNU make, Python 3.11 or newer | the build and the tests |

The IHP SG13G2 kit must be installed under `PDK_ROOT` (default `/opt/pdk`). The Makefile sets `PDK=ihp-sg13g2`, because the machine's default kit is another one, and `KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout`, which loads the SG13_dev PCells into `klayout -zz -r`. drylay refuses to build for any other kit.

`signoff` is a tool that the project needs and does not contain. It runs the kit's DRC, LVS with Magic and netgen, extraction, the specification's benches, the area goals and the planted faults. Its last line is the verdict, and only a last line of `SIGNOFF PASS` means that the design is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Building and testing

Two commands do everything:

    make          # every netlist into build/netlists/ and every GDS into build/gds/
    make test     # the unit tests, the checks on the built GDS and the tt column of the hand analysis

On first use `make` installs drylay and its test packages with `python3 -m pip install -e '.[test]'`, and it does so again only after `pyproject.toml` changes (the stamp is `build/.python-packages`).

The netlists that LVS reads are committed in `netlists/`. After you change the sizing table, run `make update-netlists` and commit the result, because sign-off fails when a committed netlist differs from a fresh build.

`make signoff` runs `signoff run signoff/comparator.toml`. A whole run takes under a minute while only the primitives exist. Add `-v` to the command to see the items that passed, and `--only drc,lvs` while you work on a layout.

`.ci/run` is what CI runs on a fresh clone. It installs the Python packages, runs `make`, `make test` and sign-off, prints `signoff/pending`, and fails when sign-off fails. It works with an empty `HOME`.

## The sizing table

Each device of the comparator is one `[device.NAME]` table in `design/comparator.toml`, sized in unit devices so that ratios are unit counts.

| key | meaning |
|---|---|
| `kind` | `sg13_hv_nmos`, `sg13_hv_pmos` or `rppd` |
| `unit_w`, `unit_l` | width and length of one unit, in um, on the 5 nm grid |
| `units` | number of units |

The reader refuses a table with a missing device, a width or length that is not positive, a unit count that is not a whole number above zero, an unknown key, or a line that does not parse, and it names the file, and the line where there is one. Nothing is written when the table is refused. A `kit` other than `ihp-sg13g2`, in the table or in the `PDK` variable, is refused in the same way.

## Cells

| cell | devices | arrangement |
|---|---|---|
| `cc_pair` | M1, M2 (4 units of 2/2 um each) | two rows, ABBA over BAAB, shared diffusion, one dummy unit at both ends of each row, p+ ring |
| `cc_pair_plain` | M1, M2 | one row, M1 beside M2 sharing the middle source, no dummies, p+ ring; kept only for the area comparison |

Both cells have the ports below, labelled on metal in the top cell.

| port | layer | net |
|---|---|---|
| D1, D2 | Metal2 | drains of M1 and M2 |
| G1, G2 | Metal2 in `cc_pair`, Metal1 in `cc_pair_plain` | gates of M1 and M2 |
| S | Metal2 in `cc_pair`, Metal1 in `cc_pair_plain` | common source |
| VSS | Metal1 | p+ ring and substrate |

A dummy unit has its gate, source, drain and bulk on VSS, so LVS drops it as shorted and the netlist does not list it. Each NMOS group sits inside a closed p+ ring that is tied to VSS on Metal1 and doubles as the substrate tie. The ring keeps the ThickGateOx spacing (TGO.b) from the oxide that covers the devices.

The areas below come from `signoff run signoff/comparator.toml` on the commit that added the cells.

| figure | value |
|---|---|
| `cc_pair.area_um2` | 139.93 |
| `cc_pair_plain.area_um2` | 104.24 |
| `cc_pair_vs_plain` | 1.34 |

## Files

| path | holds |
|---|---|
| `drylay/` | `tech.py` (layers and rule values), `sizing.py` (the table reader), `devices.py` (PCells), `geometry.py` and `rows.py` (drawing helpers), `rings.py`, `pair.py`, `netlist.py`, `analysis.py` (the hand analysis and its core decks), `ngspice.py` (run folders), `build.py` (run by `make` under KLayout) |
| `drylay/checks/` | the project's own checks on built files (`gds.py`: one top cell, under 50 KB) |
| `design/comparator.toml` | the sizing table |
| `netlists/` | the generated netlists that LVS reads, committed; sign-off checks that they equal a fresh build |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
| `study/` | studies outside sign-off, each with its own report (`width_mismatch/`: the hysteresis width under mismatch; `hand_analysis/`: equations (1) and (3) and the inversion-level forms against the core sweep) |
| `tests/` | pytest files, with inputs in `tests/cases/` |
| `build/` | everything that `make` writes; never committed |
