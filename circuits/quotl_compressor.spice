* QUOTL input compressor
*
* Per side an alternating translinear loop, I* = 3·Iin·Ig_f/Iref. The input
* diode M1 carries the pin current alone. The follower M2 and the diode M3
* share the node X, where four Iref sinks and the core's two Ig_f copies
* return their currents, so M2 carries 4·Iref on four units and M3 2·Ig_f
* on two. M1 and the three output units M4 have their sources and their
* p-well on the level VLC, which cancels around the loop. Every loop device
* runs at 5 nA per square at g = 1 (VGS 0.45 V at ss, 0 C, tables, l=2), and
* M1 pairs with M2 on INP and M3 with M4 on DC, so n cancels in each pair.
* Each loop device has an nfet cascode on VCN, which holds all four at the
* same VDS, about 0.22 V, because the nfet's VA of 5 V in weak inversion
* (tables, l=2) turned every VDS difference into gain drift over supply
* and temperature.
.subckt quotl_compressor VDD VSS INP INN NREF GMC XCP XCN A1P A1N XS VCN PCAS

* loop level VLC
* The diode's gate, drain and p-well are on VLC and its source on VSS, so the
* forward-biased well lowers its threshold and VLC sits near 0.25 V at ss,
* 0 C (.op), where a plain diode of this size would sit at 0.33 V (tables,
* 80 nA, l=1).
xvl VLC VLC VSS VLC sky130_fd_pr__nfet_01v8 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58
cj_vl VLC VDD 1p

* Ig_f pfet mirror, one diode and two copies a side
* The MIM capacitor of 169 fF of area (2 fF/um² on 9.2 x 9.2 um; 176 fF
* with the kit's 0.19 fF/um of perimeter, tt) on the diode's cascode node SG
* gives the mirror a lead that cancels most of the lag of
* GMC and DC. With the merged core, 144 fF left the compressor's g_f at
* -2.04° at ff_hot against the 2° budget; 169 fF gives -1.22°, -0.81° and
* -1.80° at tt, ss_cold and ff_hot at 5.12 kHz, with the worse IMD product
* unchanged within 0.3 dB (gpath, imd and imd_bias benches, design notes).
* Both the lead and the lags scale with Ig_f, so they track over g.
xcsg SG VSS sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xpg SG GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc GMC PCAS SG VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpga_p SGP GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgb_p SGP GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc_p DCP PCAS SGP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpga_n SGN GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgb_n SGN GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc_n DCN PCAS SGN VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side P loop
* M1 and M2 are w=8 l=4 for flicker noise, since INP takes gate load at
* no cost in IMD. M3 and M4 are only w=6 l=3, since DC and GMC set the
* compressor's g_f phase and most of its IMD.
xm1_p N1P INP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1_p INP VCN N1P N1P sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cj_n1p N1P VDD 11f
xm2a_p N2P INP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_p N2P INP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c_p N2P INP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d_p N2P INP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2_p XS VCN N2P N2P sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cj_n2p N2P VDD 11f
xm3a_p N3P DCP XCP XCP sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b_p N3P DCP XCP XCP sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc3_p DCP VCN N3P N3P sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_n3p N3P VDD 11f
cj_xcp XCP VDD 100f
xra_p XCP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb_p XCP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_p XCP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd_p XCP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a_p KCP DCP VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b_p KCP DCP VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4c_p KCP DCP VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* output cascode and pfet mirror into A1P, w=24 for VSG 0.84 V at 30 nA
* (ss, 0 C), which leaves the cascode and M4 about 0.2 V each
xk_p OCP VCN KCP KCP sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_kcp KCP VDD 11f
xpo_p SOP OCP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpoc_p OCP PCAS SOP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm_p SMP OCP VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpmc_p A1P PCAS SMP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* side N loop
xm1_n N1N INN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1_n INN VCN N1N N1N sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cj_n1n N1N VDD 11f
xm2a_n N2N INN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_n N2N INN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c_n N2N INN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d_n N2N INN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2_n XS VCN N2N N2N sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cj_n2n N2N VDD 11f
xm3a_n N3N DCN XCN XCN sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b_n N3N DCN XCN XCN sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc3_n DCN VCN N3N N3N sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_n3n N3N VDD 11f
cj_xcn XCN VDD 100f
xra_n XCN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrb_n XCN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrc_n XCN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrd_n XCN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a_n KCN DCN VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b_n KCN DCN VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4c_n KCN DCN VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xk_n OCN VCN KCN KCN sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_kcn KCN VDD 11f
xpo_n SON OCN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpoc_n OCN PCAS SON VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm_n SMN OCN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpmc_n A1N PCAS SMN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
cw_gmc GMC VSS 10f
cw_vlc VLC VSS 10f
cw_xcp XCP VSS 3f
cw_xcn XCN VSS 3f
cw_dcp DCP VSS 3f
cw_dcn DCN VSS 3f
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
