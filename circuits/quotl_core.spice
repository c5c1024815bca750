* QUOTL filter core
*
* Four half-integrators (1P, 1N, 2P, 2N) and the generator half (G), all
* drawn alike. Unit translinear device: nfet_01v8 w=4 l=2, source tied to
* body. From tables/gmid_nfet_01v8.csv at l=2 and 15 nA: VGS 0.416 V, gm/ID
* 24.9, n 1.55, cgg 31 fF (tt, 27 C) and VGS 0.466 V (ss, 0 C), so the D
* node at two VGS stays under 0.95 V. The unit is small on purpose: every
* A and D node carries a current that moves with g, and its gate area sets a
* pole that moves with it (design notes, IMD sweep of unit sizes).
*
* In integrator 2, M1, M4 and M5 are four units each, two in parallel over
* two in parallel, for a third of the unit's noise power. The composite keeps
* the unit's W/L and bin, but at the same VGS it carries 1.054 to 1.079 times
* the unit's current over the corners (a single w=8 l=4 device 1.39 to 1.74
* times). M1 cancels that factor in the half's copies of I2, so the copies
* stay exact at every corner. M4 of integrator 1 has no such partner short of
* a composite M1 on A1, whose capacitance cost 0.5 dB of IMD, so it stays a
* unit (design notes).
*
* Matched groups, each drawn together:
*   - each half's loop: M1 to M5 and the half's cascode, in the generator
*     also xc_g and the follower xfg
*   - the Ig_f copies xm4_g to xm14_g with the dummy gates of every C node
*   - the Io sinks on NIO: xs_1p to xs_2n and xs_g
*   - the fold mirror: xnf and xf_1p to xf_2n
*   - the XS holder xh with its bias stack xha, xhb, xhr
*
* C is 10 pF a node, four MIM units of 35.2 x 35.2 um: 2 fF/um² and
* 0.19 fF/um of perimeter (kit, tt) give 2.505 pF a unit, 10.02 pF a node.
* Every C node and CG take the same four units in the common-centroid array.
*
* Devices whose source is off VSS sit in their own p-well in deep n-well,
* whose n-well is tied to VDD. The cell is drawn by layout/quotl_core.py, and
* its wire loads and well junctions come from the extracted netlist.
.subckt quotl_core VDD VSS A1P A1N A2P A2N IG D1P D1N D2P D2N DG CG F
+ L1P L1N X2P X2N GMC GAP GAN GEP GEN XS XG NIO

* half 1P
xm1_1p A1P A1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1p D1P D1P A1P A1P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_1p XS D1P C1P C1P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_1p K1P C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode on XB2 holds K at one VGS of the unit, as A sits on its diode
* It keeps 0.165 V of VDS at ss, 1.5 V, 0 C, seven UT, under the plan's
* spare but well clear of weak inversion's four UT.
xk_1p L1P XB2 K1P K1P sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy gates, so the C node carries the gate load of CG
* Drain, source and body at VSS. A dummy unit loads its node with 38 fF
* against 30 fF for a conducting one, so the count is set by the gate-load
* table of the budgets, not by the number of gates on CG.
xy1_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy3_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy4_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy5_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy6_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy7_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy8_1p VSS C1P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C-node sink, its DC part Io - Ib from NIO and Ib - IC from the fold
* w=10.74 takes 2/3 of the w=16 diode's Io in the same bin, sigma 1.1 %
* (gm/ID 27.3 at ss, 0 C, A_VT from tables/mismatch.csv). Ib = Io/3.
xs_1p C1P NIO VSS VSS sky130_fd_pr__nfet_01v8 w=10.74 l=8 ad=3.115 as=3.115 pd=22.06 ps=22.06
xf_1p C1P NF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_1pa C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1pb C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1pc C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1pd C1P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* half 1N
xm1_1n A1N A1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_1n D1N D1N A1N A1N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_1n XS D1N C1N C1N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_1n K1N C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_1n L1N XB2 K1N K1N sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy1_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy3_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy4_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy5_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy6_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy7_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy8_1n VSS C1N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_1n C1N NIO VSS VSS sky130_fd_pr__nfet_01v8 w=10.74 l=8 ad=3.115 as=3.115 pd=22.06 ps=22.06
xf_1n C1N NF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_1na C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1nb C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1nc C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_1nd C1N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* half 2P, with the feedback copy of I2 into A1P and the copy to the expander
xm1a_2p A2P A2P S1_2P VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b_2p A2P A2P S1_2P VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_2p S1_2P A2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d_2p S1_2P A2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2p D2P D2P A2P A2P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_2p XS D2P C2P C2P sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a_2p A1P C2P S4_2P VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b_2p A1P C2P S4_2P VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c_2p S4_2P C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4d_2p S4_2P C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5a_2p K2P C2P S5_2P VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b_2p K2P C2P S5_2P VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c_2p S5_2P C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5d_2p S5_2P C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_2p X2P XB2 K2P K2P sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy gates for the two extra Ig_f copies on CG
xy1_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_2p VSS C2P VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_2p C2P NIO VSS VSS sky130_fd_pr__nfet_01v8 w=10.74 l=8 ad=3.115 as=3.115 pd=22.06 ps=22.06
xf_2p C2P NF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_2pa C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2pb C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2pc C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2pd C2P VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* half 2N, with the feedback copy of I2 into A1N and the copy to the expander
xm1a_2n A2N A2N S1_2N VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b_2n A2N A2N S1_2N VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1c_2n S1_2N A2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1d_2n S1_2N A2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_2n D2N D2N A2N A2N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3_2n XS D2N C2N C2N sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a_2n A1N C2N S4_2N VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b_2n A1N C2N S4_2N VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4c_2n S4_2N C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4d_2n S4_2N C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5a_2n K2N C2N S5_2N VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5b_2n K2N C2N S5_2N VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5c_2n S5_2N C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5d_2n S5_2N C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xk_2n X2N XB2 K2N K2N sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy gates for the two extra Ig_f copies on CG
xy1_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xy2_2n VSS C2N VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_2n C2N NIO VSS VSS sky130_fd_pr__nfet_01v8 w=10.74 l=8 ad=3.115 as=3.115 pd=22.06 ps=22.06
xf_2n C2N NF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc_2na C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2nb C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2nc C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_2nd C2N VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* generator half, input IG, eleven Ig_f outputs on CG
* M1 carries the IG pin current alone. Its gate sits on the A node AG, which
* the follower xfg holds below the pin, so the D source's Io and the A
* sink's Io + Io/3 meet in xfg and their mismatch never reaches g_f. Until
* then M1 was a diode on the pin that also took the D source less the A
* sink, sigma 0.34 nA against 0.57 nA of IG at g = 1/16 (design review).
* Three copies sink 3·Ig_f at each expander E node, so that node's pole
* moves three times higher and the expander's diode can be a single unit.
xm1_g JG AG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_g DG DG AG AG sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode of M1 on DG, the size of M2
* It holds JG at AG + n·UT·ln(Io/IG), 17 mV over AG at g = 1 and 0.13 V
* at g = 1/16, so M1 keeps about the VDS of a diode. With M1's drain on the
* pin, 0.3 V higher, its VA of 5 V took g_f 8 % low at g = 1 (trim bench),
* which cost 0.5 pA of noise at ss_cold and 1.2 dB of IMD at tt.
xc_g IG DG JG JG sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* follower of the IG pin onto AG, at the Io/3 left over by the A sink
* w=1 l=2 at 5 nA: VGS 0.43 V at tt and 0.37 V at ff, 70 C (tables, l=2),
* which leaves the cascode 0.2 V of VDS at g = 1/16 at ff_hot. The pin
* then sits near 0.7 V at g = 1/16 at tt.
xfg VDD IG AG AG sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A sink, Io + Io/3 on NIO: the unit's bin at l=8 follows W less 0.21 um
xa_g AG NIO VSS VSS sky130_fd_pr__nfet_01v8 w=21.26 l=8 ad=6.165 as=6.165 pd=43.1 ps=43.1
xm3_g F DG CG CG sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4_g KG CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cascode of M4 on DG, so KG follows JG 6 to 9 mV above it and the copy
* into GMC keeps M1's VDS at every g. On XB2, KG rose from 0.43 to 0.54 V
* between g = 1 and 1/16 while JG stayed at 0.42 V (.op, tt). At l=2 KG
* sits on JG, which lowers the compressor's copy against the expander's,
* whose E nodes sit near 0.2 V, and the noise bench at ss_cold read 41.00
* pA against 40.985 pA at l=1 (design notes).
xk_g GMC DG KG KG sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5_g GAP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm6_g GAN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_g GEP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8_g GEN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9_g GEP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm10_g GEP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm11_g GEN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12_g GEN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* two more copies, so that each compressor X node takes 2·Ig_f
xm13_g GAP CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm14_g GAN CG VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C_G sink, plain Io on the DAC's nfet line: w=16 l=8, the size of the
* DAC's NIO diode, so it copies Io 1:1 in the same bin
xs_g CG NIO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc_ga CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_gb CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_gc CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xc_gd CG VSS sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* compensation fold
* F takes Io + Ib from the DAC and Io + IC from xm3_g, so Ib - IC flows down
* the common-gate pfet into the NF diode. Its gate sits at VSS, which puts F
* one VSG above ground (0.66 to 0.83 V), clear of CG + vds_sat and of
* VDD - 0.12 V. Its n-well sits on F, so body effect does not tie F to VDD.
* F and NF set IC's lag, so the device stays narrow. l=2 puts F 57 to 60 mV
* higher than l=1 (tables, 5 nA), near DG, so xm3_g keeps the VDS of xm2_g
* as each half's M3 does on XS. At l=1 xm3_g had 58 mV less at tt and took
* g_f 1.3 % low (.op at g = 1).
xcg NF VSS F F sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NF diode and the four copies are one size, so each copy is 1:1. w=1 l=2
* at Ib = 5 nA (VGS 0.43 V, gm/ID 24.7, tables, tt) puts NF's pole near
* 410 kHz. Their sigma of 7.4 % (ss, 0 C) enters each sink at a third.
xnf NF NF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* drain rail of the translinear M3 devices
* The follower xh passes the M3 currents alone and holds XS at two VGS of
* the unit, so every M3 sees the VDS of its diode M2 at every corner and
* supply. Its gate XG sits one replica VGS above XB2, where two diodes at
* the unit's density (xha, xhb, 2.7 nA from the DAC) stand in for M1 and M2.
* xh and xhr run near one density (0.43 and 0.32 nA a micron of width at
* tt), so their VGS nearly cancel and XS sits 14 to 25 mV below D over the
* three corners (.op at g = 1).
* xh is wide so that XG stays low: at w=75 XG reached 1.36 V at ss, 1.5 V,
* 0 C and left the DAC's feed 0.14 V of VSD. Six times the width takes
* about n·UT·ln 6 off its VGS, and XG sits at 1.29 V, which leaves the feed
* 0.21 V.
xh VDD XG XS XS sky130_fd_pr__nfet_01v8 w=450 l=1 ad=130.5 as=130.5 pd=900.58 ps=900.58
xhr XG XG XB2 XB2 sky130_fd_pr__nfet_01v8 w=8.4 l=1 ad=2.436 as=2.436 pd=17.38 ps=17.38
xhb XB2 XB2 XB1 XB1 sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38
xha XB1 XB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=4 ad=0.406 as=0.406 pd=3.38 ps=3.38

.ends quotl_core
