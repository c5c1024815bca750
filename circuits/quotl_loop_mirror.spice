* QUOTL loop mirror
*
* Cascoded pfet mirror from integrator 1's output device to A2, one per
* side. The cascode holds both mirror devices at the same VSD, so the copy
* does not follow A2 or VDD.
.subckt quotl_loop_mirror VDD VSS PCAS L1P L1N A2P A2N

* side P
* w/l 4 for VSG 0.80 V at 15 nA (tables, tt, l=1); the gate load is 11 fF
xpm_p SIP L1P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc_p L1P PCAS SIP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmo_p SOP L1P VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpco_p A2P PCAS SOP VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* side N
xpm_n SIN L1N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc_n L1N PCAS SIN VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpmo_n SON L1N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpco_n A2N PCAS SON VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* estimated wire loads
cw_l1p L1P VSS 5f
cw_l1n L1N VSS 5f
cw_sip SIP VSS 2f
cw_sop SOP VSS 2f
cw_sin SIN VSS 2f
cw_son SON VSS 2f
.ends quotl_loop_mirror
