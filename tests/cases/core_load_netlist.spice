* Test case for benches/core_load.py: two C nodes, one unit each, made up
.subckt quotl_core VDD VSS CG XS
X0 c1p VSS sky130_fd_pr__cap_mim_m3_1 l=35.2 w=35.2
X1 CG VSS sky130_fd_pr__cap_mim_m3_1 l=35.2 w=35.2
X2 K1P c1p VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4.5 as=1 ps=4.5 w=4 l=2
X3 GEP CG VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4.5 as=1 ps=4.5 w=4 l=2
X4 XS D1P c1p c1p sky130_fd_pr__nfet_01v8 ad=2 pd=9
+ as=2 ps=9 w=4 l=2
X5 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=35.2 w=35.2
Cw0 c1p VSS 1e-14
Cw1 CG VSS 5f
Cw2 c1p CG 2f
.ends quotl_core
