* Comparator as its Verilog-A model

* Load build/comparator.osdi with pre_osdi in the deck's control block, which ngspice runs before it reads the netlist
.subckt comparator INP INN OUT VDD VSS
Nmodel INP INN OUT VDD VSS comparator_va
.model comparator_va comparator
.ends
