* Test case for benches/core_load.py: a resistor the reader does not take
.subckt quotl_core VDD VSS CG
X0 VSS CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
R0 CG VSS 1k
.ends quotl_core
