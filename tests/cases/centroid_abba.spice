* Netlists of the arrangements drawn by tests/cases/centroid_abba.py
* abba: M1 and M2, two units each, ABBA over two rows
.subckt abba D1 D2 G1 G2 S VSS
XM1_1 D1 G1 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM1_2 D1 G1 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM2_1 D2 G2 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM2_2 D2 G2 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
.ends

* abba_two: two such pairs side by side, M3 and M4 with twice the gate length
.subckt abba_two D1 D2 D3 D4 G1 G2 G3 G4 S VSS
XM1_1 D1 G1 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM1_2 D1 G1 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM2_1 D2 G2 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM2_2 D2 G2 S VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM3_1 D3 G3 S VSS sg13_hv_nmos w=1u l=1u ng=1
XM3_2 D3 G3 S VSS sg13_hv_nmos w=1u l=1u ng=1
XM4_1 D4 G4 S VSS sg13_hv_nmos w=1u l=1u ng=1
XM4_2 D4 G4 S VSS sg13_hv_nmos w=1u l=1u ng=1
.ends

* pmos_quad: the comparator load in an NWell, M3 M4 M5 M6 over M6 M5 M4 M3, dummies on VDD
.subckt pmos_quad N3 N4 VDD
XM3_1 N3 N3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM3_2 N3 N3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM4_1 N4 N4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM4_2 N4 N4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM5_1 N3 N4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM5_2 N3 N4 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM6_1 N4 N3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
XM6_2 N4 N3 VDD VDD sg13_hv_pmos w=1u l=0.5u ng=1
.ends
