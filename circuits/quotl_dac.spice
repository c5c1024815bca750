* QUOTL tuning DAC
*
* Io(code) = Io_mid·(0.75 + code/62) from a copy of Iref. Code 16 gives
* 8.00 kHz at tt, 27 C with the extracted core (ac bench).
* Every Io source and sink of the five halves hangs on the two Io lines
* here: pfet sources on IOS (w=16 l=4, VSG 0.82 V and VA 73 V at 14 nA,
* tables, tt) and nfet sinks on NIO (w=16 l=8, sigma 0.9 % from
* tables/mismatch.csv at gm/ID 27). The C-node and CG sinks sit in the core
* on NIO.
*
* Matched groups, each drawn together:
*   - the pfet Io sources on IOS: xpm, xpd_1p to xpd_g, xpf, xpn
*   - the nfet Io sinks on NIO: xnn, xna_1p to xna_g
*
* Every pfet copy of Iref and Io sits under a cascode on PCAS, at the same
* VSD of about 0.2 V whatever VDD is. Uncascoded, Io rose 1.1 % from 1.5 to
* 1.98 V through the copies' VA of 73 V (.op at tt, 27 C); cascoded it rises
* 0.2 %, and the copies keep their ratios to each other.
*
* A copy whose width differs from the unit's sits in the unit's bin (W of
* 7 um or more), where the current follows W plus 1.12 um for the pfet
* and W less 0.21 um for the nfet at l=8 (.op of the kit's models at the
* three corners, within 0.3 %).
.subckt quotl_dac VDD VSS PREF VCN PCAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ D1P D1N D2P D2N DG A1P A1N A2P A2N IG F XG NIO

* reference diode
* xpr takes Iref/2, and the IOS diode below takes Io/2, which saves 12 nA
* of supply without a change of the unit widths. xnd at w=21.23 centres code 16
* at 8.00 kHz on the extracted core, whose wiring adds about 0.26 pF to
* each C node (ac bench at tt).
xpr SNDAC PREF VDD VDD sky130_fd_pr__pfet_01v8 w=7.44 l=4 ad=2.158 as=2.158 pd=15.46 ps=15.46
xcr NDAC PCAS SNDAC VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnd NDAC NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=21.23 l=8 ad=6.157 as=6.157 pd=43.04 ps=43.04

* base, 0.75·Io_mid at half scale on SUM
xbase SUM NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=24.84 l=8 ad=7.2 as=7.2 pd=50.3 ps=50.3

* binary units of Io_mid/62 at half scale, each through a switch on its TRIM pin
* The units keep l=8 of the reference diode so the ratios are widths only.
* The switches are minimum size, since they pass static nA currents.
xb0 B0 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=0.534 l=8 ad=0.16 as=0.16 pd=1.65 ps=1.65
xb1 B1 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=1.068 l=8 ad=0.31 as=0.31 pd=2.72 ps=2.72
xb2 B2 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=2.137 l=8 ad=0.62 as=0.62 pd=4.85 ps=4.85
xb3 B3 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=4.274 l=8 ad=1.24 as=1.24 pd=9.13 ps=9.13
xb4 B4 NDAC VSS VSS sky130_fd_pr__nfet_01v8 w=8.548 l=8 ad=2.48 as=2.48 pd=17.68 ps=17.68
xs0 SUM TRIM0 B0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1 SUM TRIM1 B1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 SUM TRIM2 B2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs3 SUM TRIM3 B3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 SUM TRIM4 B4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode
* Holds SUM one VGS below VCN, near the diode's own VDS, so Io does not
* follow VDD through the nfet's 8 V of VA.
xkd IOS VCN SUM VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pfet Io line at Io/2 and the D sources of the five halves
xpm IOS IOS VDD VDD sky130_fd_pr__pfet_01v8 w=7.44 l=4 ad=2.158 as=2.158 pd=15.46 ps=15.46
xpd_1p SD1P IOS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd_1p D1P PCAS SD1P VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_1n SD1N IOS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd_1n D1N PCAS SD1N VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_2p SD2P IOS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd_2p D2P PCAS SD2P VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_2n SD2N IOS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd_2n D2N PCAS SD2N VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd_g SDG IOS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcd_g DG PCAS SDG VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* fold source, Io + Ib with Ib = Io/3
xpf SF IOS VDD VDD sky130_fd_pr__pfet_01v8 w=21.71 l=4 ad=6.296 as=6.296 pd=44 ps=44
xcf F PCAS SF VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* feed of the XS holder's bias stack in the core, 2.7 nA at tt
* Two w=1 l=4 devices in series, because the w=1 bins at l=6 and l=8 fail the
* model's parameter check (negative pclm) at ss.
xpxa XG IOS SX VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpxb SX IOS VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nfet Io line and the A sinks
* The copy feeding NIO runs into a stacked diode, so it sits at the D
* sources' VSD (D near two VGS) and the A sinks match the D sources. Without
* it the sinks took 0.42 nA more than the sources at tt.
xpn SDN IOS VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcn DN PCAS SDN VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xns DN DN NIO NIO sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cj_ns NIO VDD 11f
xnn NIO NIO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna_1p A1P NIO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna_1n A1N NIO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna_2p A2P NIO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna_2n A2N NIO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xna_g IG NIO VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* estimated wire loads
cw_ndac NDAC VSS 20f
cw_ios IOS VSS 40f
cw_nio NIO VSS 40f
cw_f F VSS 5f
cw_sum SUM VSS 10f
cw_dn DN VSS 3f
cw_sndac SNDAC VSS 1f
cw_sd1p SD1P VSS 1f
cw_sd1n SD1N VSS 1f
cw_sd2p SD2P VSS 1f
cw_sd2n SD2N VSS 1f
cw_sdg SDG VSS 1f
cw_sf SF VSS 1f
cw_sdn SDN VSS 1f
cw_xg XG VSS 3f
cw_sx SX VSS 1f
cw_b0 B0 VSS 1f
cw_b1 B1 VSS 1f
cw_b2 B2 VSS 1f
cw_b3 B3 VSS 1f
cw_b4 B4 VSS 1f
.ends quotl_dac
