* QUOTL filter core
*
* Four half-integrators (1P, 1N, 2P, 2N) and the generator half (G), all
* drawn alike. Unit translinear device: nfet_01v8 w=4 l=2, source tied to
* body. From tables/gmid_nfet_01v8.csv at l=2 and 15 nA: VGS 0.416 V, gm/ID
* 24.9, n 1.55, cgg 31 fF (tt, 27 C) and VGS 0.466 V (ss, 0 C), so the D
* node at two VGS stays under 0.95 V. The unit is small on purpose: every
* A node carries a current that moves with g, and its gate area sets a pole
* that moves with it (design notes, IMD sweep of unit sizes).
*
* Devices whose source is off VSS sit in their own p-well in deep n-well.
* Each well's junction to the deep n-well (24 um2, 20 um) is an 11 fF
* capacitor to VDD, the kit's pw2dn figure at 1.4 V reverse. The pw2dn diode
* itself stalls the operating point, so only its capacitance is kept.
.subckt quotl_core VDD VSS A1P A1N A2P A2N IG D1P D1N D2P D2N DG CG F
+ L1P L1N X2P X2N GMC GAP GAN GEP GEN XS VCN NIO

* half 1P
xm1_1p A1P A1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1p D1P D1P A1P A1P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_1p A1P VDD 11f
xm3_1p XS D1P C1P C1P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_1p C1P VDD 11f
xm4_1p K1P C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode holds the output device's drain near one VGS, as on its diode
xk_1p L1P VCN K1P VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy gates, ten to match the eleven gates on CG
* Drain, source and body at VSS. The gate-load budget table gives 38 fF each
* against 30 fF for a conducting copy, 0.76 % of C in all, inside the 1 %.
xy1_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy3_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy4_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy5_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy6_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy7_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy8_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy9_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy10_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_1p C1P NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_1pa C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1pb C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1pc C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1pd C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* half 1N
xm1_1n A1N A1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1n D1N D1N A1N A1N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_1n A1N VDD 11f
xm3_1n XS D1N C1N C1N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_1n C1N VDD 11f
xm4_1n K1N C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_1n L1N VCN K1N VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy1_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy3_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy4_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy5_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy6_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy7_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy8_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy9_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy10_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_1n C1N NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_1na C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1nb C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1nc C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1nd C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* half 2P, with the feedback copy of I2 into A1P and the copy to the expander
xm1_2p A2P A2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2p D2P D2P A2P A2P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_2p A2P VDD 11f
xm3_2p XS D2P C2P C2P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_2p C2P VDD 11f
xm4_2p A1P C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_2p K2P C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_2p X2P VCN K2P VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy1_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy3_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy4_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy5_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy6_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy7_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy8_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy9_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_2p C2P NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_2pa C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2pb C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2pc C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2pd C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* half 2N
xm1_2n A2N A2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2n D2N D2N A2N A2N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_2n A2N VDD 11f
xm3_2n XS D2N C2N C2N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_2n C2N VDD 11f
xm4_2n A1N C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_2n K2N C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_2n X2N VCN K2N VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy1_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy3_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy4_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy5_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy6_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy7_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy8_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy9_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_2n C2N NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_2na C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2nb C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2nc C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2nd C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* generator half, input IG, eleven Ig_f outputs on CG
* Three copies sink 3·Ig_f at each expander E node, so that node's pole
* moves three times higher and the expander's diode can be a single unit.
xm1_g IG IG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_g DG DG IG IG sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_g IG VDD 11f
xm3_g F DG CG CG sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_g CG VDD 11f
xm4_g KG CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_g GMC VCN KG VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_g GAP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_g GAN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_g GEP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8_g GEN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9_g GEP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10_g GEP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11_g GEN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12_g GEN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm13_g GAP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14_g GAN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C_G sink, plain Io on the DAC's nfet line
xs_g CG NIO VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_ga CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_gb CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_gc CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_gd CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* compensation fold
* F takes 2·Io from the DAC and Io + IC from xm3_g, so Io - IC flows down
* the common-gate pfet. Its gate sits at VSS, which puts F one VSG above
* ground (0.75 to 0.9 V), clear of CG + vds_sat and of VDD - 0.12 V. Its
* n-well sits on F, so body effect does not tie F to VDD.
xcg NF VSS F F sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* same unit as the four sinks so the copy is 1:1; w=4 l=8 for matching
* (sigma 1.7 % from tables/mismatch.csv), VGS 0.444 V at 14 nA (tt)
xnf NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drain rail of the translinear M3 devices
* XS takes sixteen Io units from the DAC and holds one pfet VSG above VSS, so
* every M3 sees about the VDS of its diode M2 whatever VDD is. The nfet's
* weak-inversion VA is only 8 V (tables, l=4), so a drain at VDD would move
* each loop's gain by 6 % over the supply range. The n-well of xcs sits on
* XS for the same reason as the fold's.
xcs VSS VSS XS XS sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
cw_a1p A1P VSS 5f
cw_a1n A1N VSS 5f
cw_a2p A2P VSS 5f
cw_a2n A2N VSS 5f
cw_ig IG VSS 5f
cw_d1p D1P VSS 3f
cw_d1n D1N VSS 3f
cw_d2p D2P VSS 3f
cw_d2n D2N VSS 3f
cw_dg DG VSS 3f
cw_c1p C1P VSS 20f
cw_c1n C1N VSS 20f
cw_c2p C2P VSS 20f
cw_c2n C2N VSS 20f
cw_cg CG VSS 20f
cw_f F VSS 5f
cw_nf NF VSS 20f
cw_xs XS VSS 60f
cw_k1p K1P VSS 2f
cw_k1n K1N VSS 2f
cw_k2p K2P VSS 2f
cw_k2n K2N VSS 2f
cw_kg KG VSS 2f
.ends quotl_core
