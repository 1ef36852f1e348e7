* Netlists of the top cells that tests/cases/placed.py draws around cc_pair; cc_pair itself is netlists/cc_pair.spice
.subckt placed_pair N3 N4 INP INN TAIL VSS
Xcc_pair N3 N4 INP INN TAIL VSS cc_pair
.ends

.subckt placed_pair_no_tail N3 N4 INP INN TAIL VSS
Xcc_pair N3 N4 INP INN TAIL VSS cc_pair
.ends
