* Hand-written case: the R-2R ladder of the sizing table with the 2R shunt at T1 as one strip (RA1_1
* from T1 to REF), as the planted fault short_ladder_shunt draws it
.subckt r2r_ladder T0 T1 T2 T3 REF VSS
XRA0_1 T0 RA0_N1 VSS rppd w=0.5u l=16u
XRA0_2 RA0_N1 REF VSS rppd w=0.5u l=16u
XRS1_1 T0 T1 VSS rppd w=0.5u l=16u
XRA1_1 T1 REF VSS rppd w=0.5u l=16u
XRS2_1 T1 T2 VSS rppd w=0.5u l=16u
XRA2_1 T2 RA2_N1 VSS rppd w=0.5u l=16u
XRA2_2 RA2_N1 REF VSS rppd w=0.5u l=16u
XRS3_1 T2 T3 VSS rppd w=0.5u l=16u
XRA3_1 T3 RA3_N1 VSS rppd w=0.5u l=16u
XRA3_2 RA3_N1 REF VSS rppd w=0.5u l=16u
XRE3_1 T3 RE3_N1 VSS rppd w=0.5u l=16u
XRE3_2 RE3_N1 REF VSS rppd w=0.5u l=16u
.ends
