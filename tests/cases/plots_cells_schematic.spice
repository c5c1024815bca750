* The cells of bench ac
* quotl_core
.subckt quotl_core VDD VSS A1P A1N
xm1 VSS A1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1 as=1 pd=4.5 ps=4.5
.ends
