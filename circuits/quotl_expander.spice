* QUOTL output expander
.subckt quotl_expander VDD VSS X2P X2N GEP GEN EP EN DEP DEN OUTP OUTN VCN PCAS NG

* loop level VLE, as the compressor's VLC
xvl VLE VLE VSS VLE sky130_fd_pr__nfet_01v8 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58
cj_vl VLE VDD 1p

* side P input mirror, cascoded
* w=24 cascodes keep 0.205 V of VSD on the mirror at ss, 1.5 V, 0 C and
* g = 1/16, where w=8 left 0.164 V (.op, scripts/budgets.py)
xpi_p SIP X2P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpia_p X2P PCAS SIP VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpic_p SCP X2P VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpib_p AEP PCAS SCP VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* side P Ig_f mirror
* KG holds the core's copies at 0.26 to 0.41 V over the corners and g, off
* the signal, and keeps 0.22 V under the diode at ss, 0 C (.op). The pfets
* are w=8 l=2 for flicker noise (w=4 l=1 gave 1.2 % of the noise power
* each, 87 % flicker, noise bench at ss_cold); the w=16 cascodes keep 0.2 V
* on them at ss, 0 C.
* xkg w=2 l=4 at 29 nA: VA 8.8 V (tables, tt), VGS 0.56 V with its body on VSS (.op, tt)
xkg_p KGP VCN GEP VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg_p SGP KGP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpgc_p KGP PCAS SGP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpf_p SFP KGP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfc_p N2P PCAS SFP VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* side P divider
* Loop units w=8 l=4, four times the core's unit, for flicker noise; the
* expander's nodes took 50 fF each for under 0.3 dB of IMD (IMD sensitivity
* table). M1 and M3 are plain diodes,
* which keep VGS, 0.24 V or more, as VDS; a cascode under either would
* leave both devices under 0.2 V wherever VGS is below 0.4 V. M1 at w=7.91
* sets the 1 kHz gain at gain code 39 near 0 dB at tt (ac bench).
xm1_p AEP AEP VLE VLE sky130_fd_pr__nfet_01v8 w=7.91 l=4 ad=2.294 as=2.294 pd=16.4 ps=16.4
xm2a_p N2P AEP EP EP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_p N2P AEP EP EP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3a_p DEP DEP EP EP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b_p DEP DEP EP EP sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* p-well of M2 and M3 on EP to the deep n-well, as the E node had before
cj_ep EP VDD 100f
xm4_p OUTP DEP VLE VLE sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side P sink at the E node
* MF takes what M2 and M3 bring to E, and its gate follows M2's drain N2,
* so M2 carries the mirror's 3·Ig_f alone and no bias difference reaches
* it. LS runs on one gain DAC unit (0.7 nA) in its own p-well and lifts N2 one
* VGS above MF's gate, to 0.70 to 0.96 V, which leaves M2 0.3 V or more
* with E at its highest (0.43 V at ss, g = 1/16, input at its peak, .op).
* The 12.2 x 12.2 um MIM from N2 to E damps the loop. A larger one lowers
* the cutoff at g = 1/16, a smaller one raises the products with the
* following bias, and one from N2 to ground let the response at g = 1/16
* peak (ac and imd_bias benches, design notes).
* LS w=2 l=4: VGS 0.34 V at its 0.7 nA (tables, tt). MF w=1 l=2: VGS
* 0.52 V and 9.5 fF of gate at 47 nA (tables, tt), a small load on LS. LS's
* well is 11 fF to the deep n-well, as a w=4 l=2 well (design notes,
* Isolated p-well diode stalls the operating point).
xls_p VDD N2P GFP GFP sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cj_gfp GFP VDD 11f
xlb_p GFP NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_p EP GFP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_p N2P EP sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* side N input mirror, cascoded
xpi_n SIN X2N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpia_n X2N PCAS SIN VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpic_n SCN X2N VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpib_n AEN PCAS SCN VDD sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* side N Ig_f mirror
xkg_n KGN VCN GEN VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg_n SGN KGN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpgc_n KGN PCAS SGN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpf_n SFN KGN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpfc_n N2N PCAS SFN VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* side N divider
xm1_n AEN AEN VLE VLE sky130_fd_pr__nfet_01v8 w=7.91 l=4 ad=2.294 as=2.294 pd=16.4 ps=16.4
xm2a_n N2N AEN EN EN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2b_n N2N AEN EN EN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3a_n DEN DEN EN EN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3b_n DEN DEN EN EN sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
cj_en EN VDD 100f
xm4_n OUTN DEN VLE VLE sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side N sink at the E node
xls_n VDD N2N GFN GFN sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
cj_gfn GFN VDD 11f
xlb_n GFN NG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmf_n EN GFN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcn_n N2N EN sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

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
cw_ep EP VSS 5f
cw_en EN VSS 5f
cw_gep GEP VSS 5f
cw_gen GEN VSS 5f
cw_kgp KGP VSS 3f
cw_kgn KGN VSS 3f
cw_sgp SGP VSS 1f
cw_sgn SGN VSS 1f
cw_sfp SFP VSS 1f
cw_sfn SFN VSS 1f
cw_n2p N2P VSS 3f
cw_n2n N2N VSS 3f
cw_gfp GFP VSS 2f
cw_gfn GFN VSS 2f
.ends quotl_expander
