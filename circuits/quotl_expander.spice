* QUOTL output expander
*
* Per side an alternating translinear divider, Iout = (2/3)·I2·x·Iref/Ig_f.
* A pfet mirror lays the core's copy of I2 into the diode M1, the follower
* M2 carries the three Ig_f copies that the core sinks at the E node, and the
* diode M3 carries 2·x·Iref from the gain DAC, whose equal sink at the E node
* returns it. M1 and the output device M4 have their sources and their p-well
* on the level VLE, which cancels around the loop. M1 (15 nA) pairs with M2
* (30 nA on two units) on AE, and M3 (2·x·Iref on two units) with M4 (10 nA)
* on DE, so each pair runs at one density and n cancels. The loop devices
* are w=8 l=4, four times the core's unit, for flicker noise: the expander's
* nodes took 50 fF each for under 0.3 dB of IMD (IMD sensitivity table).
* M1 to M3 have nfet cascodes on VCN, as in the compressor. M4 drives the
* pin directly, since a cascode would not fit under the 0.6 V of the bench.
.subckt quotl_expander VDD VSS X2P X2N GEP GEN DEP DEN OUTP OUTN XS VCN PCAS

* loop level VLE, as the compressor's VLC
xvl VLE VLE VSS VLE sky130_fd_pr__nfet_01v8 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58
cj_vl VLE VDD 1p

* side P input mirror, cascoded, w/l 4 for VSG 0.91 V at 15 nA (ss, 0 C)
xpi_p SIP X2P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpia_p X2P PCAS SIP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpic_p SCP X2P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpib_p AEP PCAS SCP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side P divider
xm1_p N1P AEP VLE VLE sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1_p AEP VCN N1P N1P sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cj_n1p N1P VDD 11f
xm2a_p N2P AEP GEP GEP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_p N2P AEP GEP GEP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2_p XS VCN N2P N2P sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_n2p N2P VDD 11f
xm3a_p N3P DEP GEP GEP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b_p N3P DEP GEP GEP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3_p DEP VCN N3P N3P sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_n3p N3P VDD 11f
cj_gep GEP VDD 100f
xm4_p OUTP DEP VLE VLE sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side N input mirror
xpi_n SIN X2N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpia_n X2N PCAS SIN VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpic_n SCN X2N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpib_n AEN PCAS SCN VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side N divider
xm1_n N1N AEN VLE VLE sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc1_n AEN VCN N1N N1N sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cj_n1n N1N VDD 11f
xm2a_n N2N AEN GEN GEN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_n N2N AEN GEN GEN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc2_n XS VCN N2N N2N sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_n2n N2N VDD 11f
xm3a_n N3N DEN GEN GEN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b_n N3N DEN GEN GEN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xc3_n DEN VCN N3N N3N sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_n3n N3N VDD 11f
cj_gen GEN VDD 100f
xm4_n OUTN DEN VLE VLE sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw_vle VLE VSS 10f
cw_x2p X2P VSS 5f
cw_x2n X2N VSS 5f
cw_sip SIP VSS 1f
cw_sin SIN VSS 1f
cw_scp SCP VSS 1f
cw_scn SCN VSS 1f
cw_aep AEP VSS 5f
cw_aen AEN VSS 5f
cw_dep DEP VSS 5f
cw_den DEN VSS 5f
cw_eep GEP VSS 5f
cw_een GEN VSS 5f
.ends quotl_expander
