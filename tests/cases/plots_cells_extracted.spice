* The cells of bench ac
* quotl_core, extracted by Magic
.subckt quotl_core VDD VSS A1P A1N
X0 VSS A1P VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4.5 as=1 ps=4.5 w=4 l=2
C0 A1P VSS 1.2f
.ends
