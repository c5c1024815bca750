* Budget reader case
.subckt pair VDD VSS IN OUT
* mirror with a continued line
xm1 IN IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc1 IN VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
cw_in IN VSS 5f
.ends pair

.subckt top VDD VSS A B
xleft VDD VSS A MID pair
xright VDD VSS MID B pair
cj_mid MID VDD 11f
.ends top
