* QUOTL output expander
*
* Per side a stacked translinear divider Iout = (2/3)·I2·Iref/Ig_f. A pfet
* mirror lays the core's copy of I2 into the diode, Iref runs in the stacked
* diode, three copies of Ig_f are sunk at the E node straight from the core,
* and two output units sink the OUTP or OUTN current. Loop devices are the
* core's unit, nfet w=4 l=2; the Iref source is pfet w=16 l=4 (VSG 0.82 V,
* VA 73 V at 14 nA, tables, tt) and the Iref sink nfet w=4 l=8 (VGS 0.43 V
* at 10 nA).
.subckt quotl_expander VDD VSS X2P X2N GEP GEN NREF PREF OUTP OUTN XS PCAS

* side P input mirror, cascoded, w/l 4 for VSG 0.8 V at 15 nA
xpi_p SIP X2P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpia_p X2P PCAS SIP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpic_p SCP X2P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpib_p AEP PCAS SCP VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side P divider
xm1_p AEP AEP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_p DEP DEP AEP AEP sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_p AEP VDD 11f
* Iref source at D and its return sink at A, one pair
* Both run 3 % over Iref, which centres the gain over the corners: at 1:1
* the ac bench gave -0.26, -0.68 and +0.17 dB at tt, ss_cold and ff_hot.
xps_p DEP PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16.5 l=4 ad=4.79 as=4.79 pd=33.58 ps=33.58
xrs_p AEP NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4.12 l=8 ad=1.19 as=1.19 pd=8.82 ps=8.82
xm3_p XS DEP GEP GEP sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_p GEP VDD 11f
xm4a_p OUTP GEP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b_p OUTP GEP VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side N input mirror
xpi_n SIN X2N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpia_n X2N PCAS SIN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpic_n SCN X2N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpib_n AEN PCAS SCN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* side N divider
xm1_n AEN AEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2_n DEN DEN AEN AEN sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj2_n AEN VDD 11f
xps_n DEN PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16.5 l=4 ad=4.79 as=4.79 pd=33.58 ps=33.58
xrs_n AEN NREF VSS VSS sky130_fd_pr__nfet_01v8 w=4.12 l=8 ad=1.19 as=1.19 pd=8.82 ps=8.82
xm3_n XS DEN GEN GEN sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj3_n GEN VDD 11f
xm4a_n OUTN GEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4b_n OUTN GEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cw_x2p X2P VSS 5f
cw_x2n X2N VSS 5f
cw_sip SIP VSS 1f
cw_sin SIN VSS 1f
cw_scp SCP VSS 1f
cw_scn SCN VSS 1f
cw_aep AEP VSS 5f
cw_aen AEN VSS 5f
cw_dep DEP VSS 3f
cw_den DEN VSS 3f
cw_eep GEP VSS 5f
cw_een GEN VSS 5f
.ends quotl_expander
