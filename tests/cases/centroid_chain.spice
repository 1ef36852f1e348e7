* Netlists of the series chains drawn by tests/cases/centroid_chain.py
* chain: MS1 as four links from START to VDD, its inner nets on no label
.subckt chain START A VDD
XMS1_1 START A MS1_S1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMS1_2 MS1_S1 A MS1_S2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMS1_3 MS1_S2 A MS1_S3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMS1_4 MS1_S3 A VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends

* chain_five: the same device with a fifth link, which the drawing of chain lacks
.subckt chain_five START A VDD
XMS1_1 START A MS1_S1 VDD sg13_hv_pmos w=1u l=1u ng=1
XMS1_2 MS1_S1 A MS1_S2 VDD sg13_hv_pmos w=1u l=1u ng=1
XMS1_3 MS1_S2 A MS1_S3 VDD sg13_hv_pmos w=1u l=1u ng=1
XMS1_4 MS1_S3 A MS1_S4 VDD sg13_hv_pmos w=1u l=1u ng=1
XMS1_5 MS1_S4 A VDD VDD sg13_hv_pmos w=1u l=1u ng=1
.ends

* chain_placed: chain as an instance, so its inner nets are those of Xstartup
.subckt chain_placed START A VDD
Xstartup START A VDD chain
.ends
