* QUOTL bias
*
* The IREF pin is the gate line of every Iref copy (nfet w=4 l=8, VGS
* 0.430 V at 10 nA and VA 9.8 V, tables, tt, l=8). From it
* come the pfet Iref line PREF, the cascode gate PCAS of every pfet signal
* mirror and the nfet cascode gate VCN.
.subckt quotl_bias VDD VSS IREF PREF PCAS VCN

* IREF diode, same unit as every Iref sink
xir IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* pfet Iref line, its copy cascoded so that PREF does not follow VDD
* The cascode is l=2, whose larger VGS keeps KP 10 mV lower than l=1 did
* and leaves it 0.2 V of VDS at ss, 1.5 V, 0 C.
xnp KP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkp PREF VCN KP VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpp PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* nfet cascode gate at two VGS
* Fed from its own uncascoded branch so that VCN cannot rest at zero. The
* stacked diode has its own p-well, so VCN = 2·VGS(Iref), 0.87 V at tt and
* 0.95 V at ss, 0 C, which leaves the pfet source 0.5 V of VSD at 1.5 V.
xnv PV IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpv PV PV VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpvc VCN PV VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xv2 VCN VCN VB1 VB1 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p-well junction of the stacked diode, taken at the 16 fF of a w=4 l=4 well
* although this well is larger; only VCN's settling depends on it
cj_v2 VB1 VDD 16f
xv1 VB1 VB1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate of every pfet signal mirror
* 3·Iref in a w/l 1/40 diode against the cascodes' w/l 4 to 8 puts PCAS
* about n·UT·ln(480·Iref/I) below the mirrors' own VSG (pfet n 2.0 to 2.3 at
* these currents, tables, l=1), which leaves each mirror device 0.15 V or
* more of VSD at ss, 1.5 V, 0 C, up to 30 nA. l=20 is the longest that the
* models bin, and w=0.42 at that length has a broken bin at ss.
xnc_a PCAS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc_b PCAS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc_c PCAS IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc PCAS PCAS VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

* estimated wire loads
cw_iref IREF VSS 30f
cw_pref PREF VSS 20f
cw_pcas PCAS VSS 10f
cw_vcn VCN VSS 30f
cw_kp KP VSS 2f
cw_pv PV VSS 5f
cw_vb1 VB1 VSS 2f
.ends quotl_bias
