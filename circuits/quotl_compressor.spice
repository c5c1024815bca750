* QUOTL input compressor
*
* Per side a stacked translinear multiplier I* = 3·Iin·Ig_f/Iref. The input
* pin is the diode of the loop, so the pin sits one VGS above VSS. The loop
* devices are the core's unit, nfet w=4 l=2 (VGS 0.416 V at 15 nA, tt,
* tables), and the pfet mirrors are w=4 l=1 (VSG 0.80 V at 15 nA and
* 0.91 V at 30 nA at ss, 0 C, n 2.0 to 2.3, tables). Ig_f
* enters as a sink at the pin (from the core) and as a pfet source at the
* D node, and Iref is sunk at the E node. The output device is three units,
* which sets k = 3 without a width ratio.
.subckt quotl_compressor VDD VSS INP INN NREF GMC A1P A1N XS VCN PCAS

* Ig_f pfet mirror, shared by both sides
* w/l 4 keeps VSG near 0.77 V at 8 nA and the gate load near 11 fF, so its
* pole stays above 300 kHz at the trough of g. The cascodes on PCAS hold
* every copy at the diode's VSD, as VDD and the D nodes move.
xpg SG GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc GMC PCAS SG VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_p SGP GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc_p DCP PCAS SGP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpg_n SGN GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc_n DCN PCAS SGN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side P multiplier
xm1_p INP INP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_p DCP DCP INP INP sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_p INP VDD 11f
xm3_p XS DCP ECP ECP sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_p ECP VDD 11f
xr_p ECP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a_p KCP ECP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b_p KCP ECP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c_p KCP ECP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode on VCN holds the output units' drain near one VGS, as on M1
xk_p OCP VCN KCP VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascoded output mirror into A1P, w/l 4 for VSG 0.8 V at 30 nA, cascodes
* at w/l 8 to leave the mirror devices their VSD at 30 nA
xpo_p SOP OCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpoc_p OCP PCAS SOP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm_p SMP OCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmc_p A1P PCAS SMP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side N multiplier
xm1_n INN INN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_n DCN DCN INN INN sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_n INN VDD 11f
xm3_n XS DCN ECN ECN sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_n ECN VDD 11f
xr_n ECN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a_n KCN ECN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b_n KCN ECN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c_n KCN ECN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_n OCN VCN KCN VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpo_n SON OCN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpoc_n OCN PCAS SON VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpm_n SMN OCN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpmc_n A1N PCAS SMN VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw_gmc GMC VSS 10f
cw_dcp DCP VSS 3f
cw_dcn DCN VSS 3f
cw_ecp ECP VSS 3f
cw_ecn ECN VSS 3f
cw_ocp OCP VSS 5f
cw_ocn OCN VSS 5f
cw_sg SG VSS 1f
cw_sgp SGP VSS 1f
cw_sgn SGN VSS 1f
cw_sop SOP VSS 1f
cw_son SON VSS 1f
cw_smp SMP VSS 1f
cw_smn SMN VSS 1f
cw_kcp KCP VSS 2f
cw_kcn KCN VSS 2f
.ends quotl_compressor
