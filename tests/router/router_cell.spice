* router_cell: the four PMOS units that tests/router/router_cell.py routes
.subckt router_cell N3 N4 VDD
XM3 N3 N3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM5 N3 N4 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM6 N4 N3 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XM4 N4 N4 VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends
