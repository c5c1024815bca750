* QUOTL input compressor
*
* Per side an alternating translinear loop, I* = 3·Iin·Ig_f/Iref. The input
* diode M1 carries the pin current alone, through a follower that drives its
* gate line G. The follower M2 (gate G) and the diode M3 share the node X.
* M2's drain is fed 3·Iref from a pfet Iref line, and a sink whose gate
* follows M2's drain holds X, so M2 carries its feed alone whatever M3 and
* the core's two Ig_f copies on X bring. M3 takes 3·Ig_f from the GMC
* mirror. M1 and the three output units M4 have their sources and their
* p-well on the level VLC, which cancels around the loop.
*
* Units: M1 and M2 are w=8 l=2, M3 and M4 w=6 l=3. M1 (eight units) runs
* at M2's density (24 units at 3·Iref) at rest, so X rests on VLC, and M3
* (three) pairs with M4 (three) at g = 1.
.subckt quotl_compressor VDD VSS INP INN NREF GMC XCP XCN A1P A1N XS VCN PCAS

* XS stays on the port list for the top level's instance line, although no
* device of this cell uses it since M2 took its feed from a pfet line.

* pfet Iref line PL for the feeds of M2, cascoded as the bias cell's PREF
xnl KL NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkl PL VCN KL VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpl PL PL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* loop level VLC
* The diode's gate, drain and p-well are on VLC and its source on VSS, so the
* forward-biased well lowers its threshold and VLC sits near 0.25 V at ss,
* 0 C (.op), where a plain diode of this size would sit at 0.33 V (tables,
* 80 nA, l=1).
xvl VLC VLC VSS VLC sky130_fd_pr__nfet_01v8 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58
cj_vl VLC VDD 1p

* Ig_f pfet mirror, one diode and three copies a side
* The third copy a side (M3 at 3·Ig_f instead of 2·Ig_f) took 0.4 pA off
* the noise at ss, 0 C and 5 degrees off the DC node's lag at 8 kHz at
* g = 1/16 (noise bench, block runs). The copies' cascode is w=20, which
* leaves the copies 0.22 V of VSD at ss, 0 C. At w=8 to 16 the operating
* point at ff, 70 C and g = 1/16 needed ngspice's true gmin stepping.
* The MIM capacitor of 169 fF of area (2 fF/um² on 9.2 x 9.2 um; 176 fF
* with the kit's 0.19 fF/um of perimeter, tt) on the diode's cascode node SG
* gives the mirror a lead that cancels most of the lag of GMC and DC. Both
* the lead and the lags scale with Ig_f, so they track over g.
xcsg SG VSS sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2
xpg SG GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc GMC PCAS SG VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpga_p SGP GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgb_p SGP GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgd_p SGP GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc_p DCP PCAS SGP VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpga_n SGN GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgb_n SGN GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgd_n SGN GMC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpgc_n DCN PCAS SGN VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* side P input
* The follower lifts INP one VGS above the gate line G, 0.43 V at 2·Iref
* (tables, l=4, w/l 1.5, tt; 0.37 V at ff, 70 C and 0.47 V at ss, 0 C), so
* INP reaches 1.23 V at the 311 nA peak at g = 1/16 at ss, 0 C (.op). Its
* two Iref sinks keep the input loop damped: a 10 % step of the input at
* g = 1 overshoots by 23 to 27 % at G and X (transient of the macro, three
* corners), and the input transfer peaks by 1.2 dB at 71 kHz (block runs).
* w=3 l=2 gave the same VGS, but the operating point at ff, 70 C and
* g = 1/16 then needed ngspice's true gmin stepping.
xf_p VDD INP GP GP sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfa_p GP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_p GP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_gp GP VDD 11f
* Eight units (w/l 32) keep M1's inversion coefficient at 0.091 at 320 nA
* at ss, 0 C and 0.080 at ff, 70 C, by the weak-inversion method of QUOTL
* budgets; three w=8 l=4 units gave 0.16, because n grows with the current
* density well inside weak inversion. The cascode has its gate on INP and
* 1/25.6 of M1's w/l, so M1 keeps the follower's VGS less n·UT·ln 25.6 as
* VDS at every input current, and the cascode its own VGS, 0.22 V at the
* 0.55 nA trough at ff, 70 C (tables, l=2).
xc1_p INP INP N1P N1P sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
cj_n1p N1P VDD 11f
xm1a_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1c_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1d_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1e_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1f_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1g_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1h_p N1P GP VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side P follower and its feed
* M2's cascode has its gate on INP and the same fraction of M2's w/l as M1's
* cascode, so M1 and M2 share one VDS at every g and input current.
xm2a_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2e_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2f_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2g_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2h_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2i_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2j_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2k_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2l_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2m_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2n_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2o_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2p_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2q_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2r_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2s_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2t_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2u_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2v_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2w_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2x_p N2P GP XCP XCP sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2_p HP INP N2P N2P sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
cj_n2p N2P VDD 11f
xpfa_p SHP PL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpfb_p SHP PL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpfc_p SHP PL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpfk_p HP PCAS SHP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* side P X-node sink
* HP sits at VGS(sink) plus VGS(level shift), 0.92 V at tt and 1.00 V at ss,
* 0 C (.op), which leaves M2's cascode 0.2 V at the 311 nA peak at g = 1/16
* and the pfet feed 0.2 V each at 1.5 V. The level shift runs at half of
* Iref from a w=4 l=18 sink, to stay inside the supply budget; two w=4 l=8
* sinks in series did the same, but the operating point at ff, 70 C and
* g = 1/16 then needed ngspice's true gmin stepping.
* HP is the loop's dominant node: 2.6 pF (36 x 36 um) give 52 degrees of
* phase margin at g = 1 and 60 at g = 1/16, at crossings of 49 and 38 kHz,
* at all three corners (block runs); 3.2 pF gave 4 degrees more and 41.02 pA
* of noise at ss, 0 C (noise bench). The core's Ig_f copies on X take M3's
* current as it moves with g, so the loop only corrects their difference
* from the GMC copies; without them, its tenfold gain at 5 kHz would add a
* lead of about 4 degrees to the compressor's g_f at g = 1 (block runs).
xch_p HP VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xb_p VDD HP BP BP sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbs_p BP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_bp BP VDD 16f
xs_p XCP BP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* side P diode M3 and output units M4
* M3 is a plain diode. A cascode on it would share M3's VGS, only 0.22 V at
* ff, 70 C and g = 1/16 (.op).
xm3a_p DCP DCP XCP XCP sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b_p DCP DCP XCP XCP sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3c_p DCP DCP XCP XCP sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
cj_xcp XCP VDD 250f
xm4a_p KCP DCP VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b_p KCP DCP VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4c_p KCP DCP VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* side P output cascode and pfet mirror into A1P
* The mirror is w=48 and the cascode w=8, twice the earlier widths, so that
* M4 keeps 0.24 V of VDS at rest at ss, 0 C and the cascode 0.2 V. M4's VDS
* still sits under M3's (its VGS), and the difference over VA lowers I* by
* about 1 % at tt (block runs).
xk_p OCP VCN KCP KCP sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cj_kcp KCP VDD 11f
xpo_p SOP OCP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpoc_p OCP PCAS SOP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm_p SMP OCP VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpmc_p A1P PCAS SMP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* side N input
xf_n VDD INN GN GN sky130_fd_pr__nfet_01v8 w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xfa_n GN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xfb_n GN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_gn GN VDD 11f
xc1_n INN INN N1N N1N sky130_fd_pr__nfet_01v8 w=2.5 l=2 ad=0.725 as=0.725 pd=5.58 ps=5.58
cj_n1n N1N VDD 11f
xm1a_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1b_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1c_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1d_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1e_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1f_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1g_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm1h_n N1N GN VLC VLC sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side N follower and its feed
xm2a_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2c_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2d_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2e_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2f_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2g_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2h_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2i_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2j_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2k_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2l_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2m_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2n_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2o_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2p_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2q_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2r_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2s_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2t_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2u_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2v_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2w_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2x_n N2N GN XCN XCN sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2_n HN INN N2N N2N sky130_fd_pr__nfet_01v8 w=7.5 l=2 ad=2.175 as=2.175 pd=15.58 ps=15.58
cj_n2n N2N VDD 11f
xpfa_n SHN PL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpfb_n SHN PL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpfc_n SHN PL VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpfk_n HN PCAS SHN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* side N X-node sink
xch_n HN VSS sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xb_n VDD HN BN BN sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbs_n BN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_bn BN VDD 16f
xs_n XCN BN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* side N diode M3 and output units M4
xm3a_n DCN DCN XCN XCN sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3b_n DCN DCN XCN XCN sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm3c_n DCN DCN XCN XCN sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
cj_xcn XCN VDD 250f
xm4a_n KCN DCN VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4b_n KCN DCN VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm4c_n KCN DCN VLC VLC sky130_fd_pr__nfet_01v8 w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* side N output cascode and pfet mirror into A1N
xk_n OCN VCN KCN KCN sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
cj_kcn KCN VDD 11f
xpo_n SON OCN VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpoc_n OCN PCAS SON VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpm_n SMN OCN VDD VDD sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpmc_n A1N PCAS SMN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
cw_gmc GMC VSS 10f
cw_kl KL VSS 2f
cw_pl PL VSS 5f
cw_vlc VLC VSS 10f
cw_gp GP VSS 5f
cw_gn GN VSS 5f
cw_n1p N1P VSS 2f
cw_n1n N1N VSS 2f
cw_n2p N2P VSS 2f
cw_n2n N2N VSS 2f
cw_hp HP VSS 3f
cw_hn HN VSS 3f
cw_bp BP VSS 2f
cw_bn BN VSS 2f
cw_shp SHP VSS 1f
cw_shn SHN VSS 1f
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
