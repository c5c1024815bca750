Design notes
============

Each entry is a failure met while the first cut was built, with its cause
and the fix that was kept. Figures name the run that showed them; every run
is at tt (1.8 V, 27 C) on the schematic unless it says otherwise.

Isolated p-well diode stalls the operating point
------------------------------------------------

The first netlist modelled each isolated p-well with the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn``. The operating point then
failed in gmin and source stepping, fell back to a transient one and gave
NaN on every node after 98 s. Without the diodes it converged in 6 s. The
diode's series resistance and knee current are scaled for area in m², which
overflows on the way to the solution. Each well is now a capacitor to VDD of
the junction's value at 1.4 V of reverse bias (16 fF for the 36 um² well of a
w=4 l=4 device, 11 fF for the 24 um² well of w=4 l=2, from an .ac of the kit's
diode). The wells' leakage, a few fA at 70 C, is left out.

Expander E node left open
-------------------------

The first top level tied the core's Ig_f sinks to ports GEP and GEN of the
expander, but the expander's M3 and M4 used an internal node. The expander
output rose to 5.9 µA per side in the first operating point. M3 and M4 now
sit on the port nodes.

Weak-inversion VA of nfet_01v8
------------------------------

A drain sweep at 15 nA gave the nfet a VA of 5 to 9 V at every length from
1 to 16 um (tables/gmid_nfet_01v8.csv, va_v), so any VDS difference inside a
translinear loop becomes a gain error. With M3 drains at VDD and output
devices on pfet diodes the compressor gave I* = 38.7 nA for 30 nA, 29 % high,
and every loop's gain moved with VDD. The fix has three parts:

* Every M3 drain sits on the rail XS, which a common-gate pfet with its
  gate at VSS holds one VSG above ground, so VDS of M3 is close to VDS of its
  diode M2 and no longer follows VDD.
* Every output device whose drain went to a pfet diode has an nfet cascode
  with its gate on VCN = 2·VGS(Iref), which holds that drain near one VGS.
* The DAC's current sources sum at a node held by an nfet cascode.

After the fix I* is 27.5 nA and the output 10.5 nA per side.

Binned pfet output conductance
------------------------------

The pfet Io and Iref sources were first drawn w=8 l=8. An .op of the kit's
model at 14 nA gave them VA = 10 V, against 113 V at w=4 l=8 and 73 V at
w=16 l=4: the bin that holds w ≥ 6 um at l = 8 um has ten times the output
conductance. The cutoff held from 1.8 V then moved from 7.35 to 8.43 kHz over
1.5 to 1.98 V and 0 to 70 C (trim bench, tt). The sources are now w=16 l=4,
and the same trim run gives 7.84 to 8.09 kHz. The gm/ID tables were swept at
w = 4 um only, so their va_v column does not show this bin; the sizes of the
pfet sources rest on the .op runs above.

IMD limited by inversion level and node capacitance
----------------------------------------------------

The first complete macro gave -37.1 dBc (imd bench, tt) with translinear
units of w=4 l=4 and pfet signal mirrors of w=8 l=2, against -20.6 dBc with
the C-node sinks held at plain Io. Splitting the output by normalising each
stage with V(C_G) showed -44 dBc at the compressor, -41 dBc after the core
and -37 dBc after the expander. Runs of the same bench with other unit sizes
gave:

========================  ==============
Translinear unit          Worse product
========================  ==============
w=16 l=4                  -31.7 dBc
w=8 l=4                   -34.7 dBc
w=4 l=4                   -37.1 dBc
w=4 l=2                   -39.9 dBc
w=2 l=2                   -40.7 dBc
w=4 l=1                   -41.1 dBc
========================  ==============

Both the gate area on g-scaled nodes and the inversion level count, since
w=4 l=2 beats w=2 l=4 at the same area. The units are now w=4 l=2 and the
pfet signal mirrors w=4 l=1 (a further 2.5 dB). The expander's diode of three
units was the largest single node, so the expander now sinks three copies of
Ig_f at its E node and uses a single-unit diode. The result is -42.8 dBc at
tt. The smaller devices cost matching: the untrimmed gain spread is the
reason trim_yield is still pending.

pfet signal mirrors follow VDD
------------------------------

With the Io sources fixed, the gain at 1 kHz still ran from -0.70 dB at
ss_cold to +0.78 dB at ff_hot (signoff run). The compressor's output mirror,
its Ig_f mirror and the expander's input mirror were plain w=4 l=1 pairs, VA
about 20 V, whose copies sit near 0.4 V while their diodes sit one VSG below
VDD. Each now has a cascode on PCAS, as the loop mirror had, and the gain runs
from -0.61 to +0.21 dB over the three corners.

Cascode gate PCAS left no room at ss_cold
-----------------------------------------

The .op at ss, 1.5 V, 0 C in doc/budgets.md gave the compressor's 30 nA
output mirror 0.096 V of VSD, under the 0.12 V knee, because PCAS came from a
w=0.5 l=20 diode at Iref. A w=0.42 diode fails the model's parameter check at
ss (negative pclm in its bin) and l=40 has no bin. PCAS now comes from the
same diode at 3·Iref, and the output mirror's cascodes are w=8 l=1. The
least VSD of a mirror device at ss_cold is now 0.185 V.

Input bias that follows g
-------------------------

A case from the second plan review: the pin table told users to bias each
input at 10 nA/g, a figure no bench used. The imd bench with that bias moving
at once with g (one run outside CI, tt) halved integrator 1's trough to
0.76 nA and raised the sum product from -45.7 to -37.2 dBc. A bias of
10 nA/g_f, g_f being g through a first-order low-pass at 5.65 kHz, keeps the
trough at 1.8 nA but still gives -37.4 dBc, because the bench's 0.5 pF on
each input pin makes a pole that moves with the bias. The pin table now
prescribes the 10 nA/g_f bias, and the imd_bias bench holds it to its own row
at every corner. The 10 dB lost against the fixed bias is open.

Noise over its limit
--------------------

The noise bench gives 55.1 pA at tt against 40 pA. Its contributor list
(tt) spreads the power over some thirty devices of the compressor (34 %),
the expander (33 %) and the core (29 %), and flicker noise is 52 % of it,
twice the share the plan assumed. A first attempt at a fix gave every
translinear unit four times the area at the same w/l (w=8 l=4). That run
(noise and imd benches at tt, outside CI, on a copy of the project) gave
46.8 pA and -37.6 dBc, so area alone trades the IMD margin for too little
noise. The row stays pending until the compressor and expander carry fewer
devices at the input current level.

Integrator 1 starved on a step of g
-----------------------------------

The gstep bench steps g from 1/16 to 1 and back with the input bias at
10 nA/g_f, where g_f follows the generator's own law (ln g_f tracks ln g at
ω0 and rises no faster than ω0, because the fold limits IC to Io). At tt,
ss_cold and ff_hot integrator 1's A node still falls to 21 to 30 mV for about
40 µs after the rise, so its input current is near zero. The output swing
recovers within 1.5 ms to 0.4 to 0.7 dB of its value at g = 1/16.

That last difference is static, so it was first put down to the generator's
half, whose input is only 0.62 nA at g = 1/16: its A sink took 0.42 nA more
than its D source gave (15.01 against 14.59 nA, .op of the idd bench's
circuit at tt), because the pfet copy feeding the NIO line sat at 1.35 V of
VSD while the D sources sit near 0.9 V. That copy now runs into a stacked
diode, as a half's D source does, and the gap is 0.08 nA. The step's
static difference stayed at 0.49 dB (gstep, tt), so the gap was not its
cause. The likelier cause is that the loops' devices run at 1 to 30 nA,
from weak into moderate inversion, where n is not the same for every device
of a loop. Both points are open.

Split C-node sinks and the fold's lag
-------------------------------------

Each C-node sink used to be one copy of the fold's NF diode carrying
Io - IC. NF then held 646 fF at 14.9 nA, a pole at 88 kHz that gave 3.3
degrees of IC's 3.9-degree lag (gpath, tt), and the fold's devices moved all
four sinks together. Each sink is now two devices on its C node: xs takes
the DC part Io - Ib from the DAC's NIO line and xf takes Ib - IC from the
fold, whose source is Io + Ib. The NF diode and the four xf copies are
w=1 l=2.

With Ib = Io/4, the plan's figure, IC still lagged 2.2 degrees (gpath, tt).
An .ac at 5.12 kHz with current probes in the generator (tt) split that into
0.53 degrees from the C_G sink's output conductance, 0.51 from F and 1.12
from NF. Ib = Io/3, a w=1 l=1 common-gate pfet and a cascode under the fold
source bring the lag to 1.51, 1.52 and 1.53 degrees at tt, ss_cold and
ff_hot (gpath). Ib above the plan also lets IC reach Io/3 on a fast rise of g, where
the fold clips it. On the gstep bench (tt) integrator 1's A node still falls
to 30 mV after the rise and the output settles 0.47 dB from its level at
g = 1/16, as with the old fold.

The lag that the 2-degree line removes had been helping. Capacitance added
at NF on a copy of the circuits moved imd_worst as follows (imd and gpath
benches, tt, before the cascodes of the DAC):

=====================  ==================  =============
Added at NF            IC lag (degrees)    Worse product
=====================  ==================  =============
none                   1.75                -41.2 dBc
50 fF                  2.47                -42.0 dBc
100 fF                 3.19                -42.8 dBc
200 fF                 not run             -44.1 dBc
300 fF                 6.07                -44.8 dBc
400 fF                 7.50                -44.6 dBc
=====================  ==================  =============

Normalising each stage of the imd bench by g_f from V(CG) shows why. With
the lag at 1.75 degrees the copy of I2 to the expander carries -48.6 dBc of
its own at its worse product and the output -41.2 dBc; with 200 fF more the
copy carries -52.7 dBc.
The core's states scale with a g that lags V(CG), through the compressor's
g_f (1.2 degrees, gpath) and the poles of the A nodes and mirrors, so an IC
that lags by about as much suits them better than one on V(CG). IC is kept
within 2 degrees of V(CG) as the budget asks, and imd_typical is -41.2 dBc
instead of the -44.3 dBc of the first cut. The budget line would serve the
IMD better if it were taken against the compressor's g_f.

The fold's devices move all four sinks together, so they count 1 on the
shared line of the gain-sigma table: xpf 1.7 %, xs_g 1.0 %, xnf 2.5 %, xpn
and xnn 0.5 and 0.3 %, 3.2 % in all (doc/budgets.md, ss). The NF diode
gives most of it, and it cannot grow without slowing NF again, so the
shared error stays above the 1.2 % that the plan expected.

Drain rail XS held by a follower
--------------------------------

The pfet shunt that held XS took 84 nA beside the 139.5 nA of the M3
drains, and it held XS at one pfet VSG, 30 to 60 mV above the D nodes
(.op at ss_cold and tt). An nfet follower xh in its own p-well now passes
the M3 currents alone (138 nA at tt). Its gate sits on a stack of two
diodes at the unit's current density and one replica of xh, fed with 2.7 nA
from the DAC, so XS sits 2.6 mV below D at tt, 4.8 mV above at ss_cold and
11 mV below at ff_hot (.op of the idd bench's circuit). The gate reaches
1.355 V at ss, 1.5 V, 0 C, which leaves the feed 0.145 V of VSD.

The feed first was a single w=1 l=8 pfet, then w=1 l=6: both abort the .op
at ss, because the kit's bin for w from 1 to 3 um and l from 4 to 8 um has a
negative pclm there. Two w=1 l=4 pfets in series work at every corner.

Supply current at tt fell from 721 to 606 nA (idd), with the DAC's
reference and Io diodes also taken to half current. The DAC, the loop
mirror and the holder draw 317 nA together (.op at tt, scripts/budgets.py),
of which about 76 nA are the compressor's and expander's M3 currents.

Gain held over supply and temperature
-------------------------------------

Without mismatch the macro's gain at 1 kHz moved -0.26 dB from 27 C and
1.8 V to ss_cold and +0.26 dB to ff_hot, at the same process. An .ac at
100 Hz with current probes at the compressor's output, the loop mirror and
the copies of I2 split the drift by stage. After the XS follower it was
-1.22 % in the compressor, -0.63 % in the core and -0.62 % in the expander
at ss_cold, and +1.35, +0.64 and +0.39 % at ff_hot.

The core's share came from the output devices' drains. The cascodes on VCN
held M4 and M5 at VCN less a body-affected VGS, 42 mV below the A nodes at
tt, 66 mV at ss_cold and 9 mV at ff_hot, while the feedback copy M4 of
integrator 2 sits on A1. Their VDS moved with the corner, and the nfet's
weak-inversion VA of 5 V turned that into gain. The cascodes now sit in
their own p-wells with their gates on XB2, two unit VGS from the holder's
stack, so every K node is within 5 mV of its A node at the three corners.
With the final sizes and the cascodes of the DAC the shares are -0.78 %
in the compressor, +0.08 % in the core and -0.65 % in the expander at
ss_cold, and +0.80, -0.19 and +0.39 % at ff_hot; the loop mirror's ratio
moves under 0.02 %. The drift is -0.12 dB at ss_cold and +0.09 dB at ff_hot
(the same .ac, gain at 1 kHz). The pfet shunt had also put XS on the pfet's
process corner, which moved the gain at 27 C by -0.16 and +0.16 dB at ss
and ff; with XS on nfet VGS the spread is under 0.07 dB.

The rest is the compressor and the expander, whose Ig_f copies sit at
different drain voltages (KG against GEP and GEN).

Io over the supply
------------------

Every pfet copy of the DAC sat at a VSD of VDD less two VGS, so Io rose
1.1 % from 1.5 to 1.98 V through the copies' VA (tt, 27 C), over the 1 %
that the cutoff budget allows a source. All of them (the reference feed,
the five D sources, the fold source and the NIO feed) now have a cascode on
PCAS, and Io rises 0.2 %. The cutoff held from 27 C and 1.8 V then stays
within -1.6 % and +1.4 % of its trimmed value (trim bench at the three
corners), against -1.9 and +1.5 % before.

Noise of the core
-----------------

The contributors of the core, the loop mirror and the DAC gave 1013 pA² of
input-referred power at tt, 53 % of it flicker (noise bench contributor
list). The four copies that leave the filter, M5 of integrator 2 (92 pA²
each) and the Ig_f sinks on INP and INN (90 pA² each), were the largest.
Devices grow as composites of four units, two in parallel over two in
parallel, because a single larger device at the same W/L sits in another
bin: w=8 l=4 carries 1.39 to 1.74 times the unit's current over the corners,
the composite 1.054 to 1.079 times. The composite also has lower white noise
in the models. Each attempt, noise and imd benches at tt:

======================================================  =======  =========  ========
Composites                                              Noise    Core,      Worse
                                                                 loop, DAC  product
======================================================  =======  =========  ========
none (sinks split, VCN cascodes)                        55.6 pA  1039 pA²   -41.2 dBc
M4 of both integrators                                  54.0 pA  907 pA²    -41.0 dBc
M4 of both, M5, M1 of integrator 2                      52.8 pA  792 pA²    -41.2 dBc
the same and M1 of integrator 1                         53.2 pA  803 pA²    -40.5 dBc
M5, M1 and M4 of integrator 2 (kept)                    54.0 pA  866 pA²    -41.0 dBc
all of integrator 2 (M2 and M3 too)                     53.2 pA  not run    -40.6 dBc
loop mirror w=8 l=2 beside the kept set                 53.9 pA  853 pA²    -40.9 dBc
======================================================  =======  =========  ========

The third line is the quietest, but M4 of integrator 1 then has no
composite partner in its loop: its factor of 1.065 raised the gain by
0.3 dB and added 0.06 to 0.08 dB to the gain's drift (.ac stage gains at ss
and ff). A composite M1 there as well cost 0.7 dB of IMD
through A1's capacitance. Growing M2 and M3 puts them on the D nodes, the
most sensitive nodes of the core (0.5 dB per 50 fF in the IMD sensitivity
table), and it took imd_following_bias at ff_hot to -35.3 dBc. The kept set
gives exact ratios in every loop.

With the cascodes of the DAC the macro reads 54.1, 55.7 and 53.0 pA at tt,
ss_cold and ff_hot (noise bench). The core, the loop mirror and the DAC give
870 pA² of it at tt, 48 % of that flicker, against 400 pA² and a quarter. Their white noise alone is about
450 pA². The Ig_f sinks on INP and INN still give 173 pA², and the model's
channel noise of a unit at 15 nA is 1.76 times 2qI (.noise of one device at
50 kHz). Without more current in the copies that leave the filter, the
figure cannot reach 400 pA²; it is reported as missed.
Top-plate contacts under a via4
-------------------------------

The first capacitor units carried a full column of via3 on the top plate
under the met4 strap, and the via4 from each met5 track landed on top of
some of them. Magic read each stacked pair as a MIM contact narrower than
0.32 um and gave 104 errors of "MiM cap contact width" (signoff run
signoff/quotl_core.toml --only drc). The strap of every unit now holds no
via3 within 1 um of any track height that can cross it, so every unit has
the same via3 pattern whichever track it takes.

C nodes coupled through the array wiring
----------------------------------------

The first array placed one unit of each node in every row, which needs five
met5 tracks per row, and ran them at 1.6 um spacing into five met4 spines at
0.5 um spacing. Magic's extraction (signoff extract) gave 107 fF between
neighbouring C nodes, such as C1P and C1N, and 324 to 373 fF of wiring per
node, the outer two nodes lighter than the inner three. VSS shields between
every pair of lines removed the coupling (8 fF) but raised the wiring to
414 fF per node, 4 % of C. The array now stacks each node's units in pairs,
two pairs placed point-symmetrically about the centre, so one met5 track per
node serves a band of two rows. The tracks sit 14.6 um apart, beyond Magic's
8 um coupling halo, and only the met4 lines down the left side and under the
array keep VSS shields between them. The same extraction gives 211 to 214 fF
of wiring per node and 3.8 to 4.0 fF between any two C nodes.

Holding pfet drawn as fingers
-----------------------------

The XS holding pfet (w=16 l=2) was first drawn as four fingers of w=4. LVS
merges them, but the extracted netlist simulates four w=4 devices, which fall
in another bin of the kit's model. The ac bench at tt then gave a gain of
-0.107 dB at 1 kHz against -0.016 dB for the schematic. The device is now one
finger of w=16, and the same bench gives -0.016 dB. Its 16 um diffusion is
too tall for the latch-up reach of the tap above it (Magic's LU.3), so a tap
also runs down its side.

Well junctions in the extracted core
------------------------------------

The schematic carried an 11 fF capacitor from each isolated p-well to VDD,
the kit's pw2dn junction at 1.4 V of reverse bias. Magic extracts the
p-well to deep n-well junction as an area capacitance of 0.12 fF/um² of the
p-well that it grows around each device and tap (its technology file), and
the extracted core gives 2.8 to 3.2 fF from each A and C node to VDD
(signoff extract signoff/quotl_core.toml quotl_core). The extracted core
therefore carries about a quarter of the junction capacitance that the
schematic assumed. The junction's voltage dependence and leakage are not
modelled either way.

N-well taps checked in windows
------------------------------

The second netlist version puts the XS follower and its replica stack in
p-well islands at the right end of the deep n-well, which then ran 250 um
from its single VDD tap on the left. Magic gave 14 errors of "All nwells
must contain metal-connected N+ taps" on the right part of the ring, although
the n-well is one piece (signoff run on the second design, drc only). Magic
computes that rule in windows of about 100 um. A tap with contacts now runs
along the whole bottom edge of the ring, inside the deep n-well.

Charge matrix of a reversed device
----------------------------------

benches/core_load.py first took ngspice's cgg to cbb parameters in the
netlist's terminal order. ngspice gives them in the device's own
orientation, with the source on the lower voltage, while capbd and capbs
follow the netlist. Magic names drain and source as it finds them, so the
extracted C-node sinks of the second version, drawn with the C node on the
left, showed 204 fF of source load on C1P against 12 fF of drain load on
C1N, an error of 2.4 % of C. The script now swaps drain and source of the
matrix for a device whose vds has the reverse sign, and the same sinks give
12.3 fF on every node.
Compressor and expander loops off the signal nodes
--------------------------------------------------

The first cut fed each compressor input node with an Ig_f source and an
Ig_f sink, and returned the expander's Iref at its input node AE. Both loops
are now alternating ones. The input diode M1 carries the pin current alone,
the follower M2 and the diode M3 share the node X (E in the expander), and
the sources and p-well of M1 and of the output device M4 sit on a level VL
that cancels around the loop. A plain nfet diode carrying the loop current
(80 nA at g = 1) sits at 0.38 to 0.46 V at ss, 0 C for W/L of 200 to 20
(gm/ID tables, l=1), too high to leave M4 and its cascode 0.2 V each under
the output mirror at 1.5 V. A diode whose p-well is tied to its gate (an
.op of the kit's model) sits at 0.27 V at ss, 0 C, 0.23 V at tt and 0.16 V
at ff, 70 C for w=400 l=1, and w=800 l=1 is used, with INP near 0.7 V at
ss, 0 C. The first version of these loops gave 49.4 pA of noise at tt, of
which the compressor, expander and gain DAC made 1601 pA², and -42.4 dBc
(noise and imd benches, tt), against 55.1 pA and -44.3 dBc before.

Gain drift of the new loops
---------------------------

Measured without mismatch on the ac bench's circuit, outside CI, the first
alternating loops moved the gain by -0.48 dB from 27 C and 1.8 V to 0 C and
1.5 V at ss, and by +0.56 dB from 27 C and 1.8 V to 70 C and 1.98 V at ff,
against -0.26 and +0.26 dB before. The compressor and expander each gave
about 0.2 dB of it (incremental block gains from two operating points).
The cause was the drain voltages: M2's drain sat on XS and M4's on a
cascode from VCN, while M1 and M3 are diodes, and the difference between
the two sums of VDS changed by about 60 mV over each pair of points. With
an nfet VA of only 5 V (gm/ID tables, l=2) that is 1.3 %. Every loop device
except the expander's M4, whose drain is the OUTP pin, now has a cascode on
VCN, so M1 to M3 share one VDS of about 0.22 V. A second error came from a
width ratio: the expander's M1 at w=6 against M4 at w=4 gave a loop error of
-7.6 %, and its change over temperature was most of the expander's drift.
Every loop now uses whole units and pairs devices of equal current density
(M1 with M2, M3 with M4). With the final sizes and gain code 42 the drift
is -0.22 dB at ss and +0.14 dB at ff (same kind of runs), of which the
compressor gives -0.08 and +0.09 dB, the expander -0.06 and -0.04 dB and
the core -0.09 and +0.09 dB.

Noise of the compressor and expander
------------------------------------

Each step below was one run of the noise, imd and gpath benches at tt on a
copy of the project, outside CI. The figure for the compressor, expander
and gain DAC is their share of the noise bench's contributor list.

==========================================================  =======  =======  =========  ==============
Change                                                      Noise    Own pA²  IMD (dBc)  Compressor g_f
==========================================================  =======  =======  =========  ==============
first alternating loops                                     49.4 pA  1601     -42.4      -2.3°
expander loop devices at four times the area (w=8 l=4)      46.7 pA  1341     -42.0      -2.3°
compressor loop devices at four times the area              47.6 pA  1422     -36.1      -6.1°
expander loop devices at sixteen times the area             45.9 pA  1264     -41.0      -2.3°
expander at four times, its input mirror too                46.2 pA  1285     -41.5      -2.3°
and the compressor's M3 at 2·Ig_f, two more core copies     45.8 pA  1194     -41.5      -2.6°
and the compressor's M2 at 4·Iref                           43.7 pA  1067     -42.6      -2.1°
and compressor M1, M2 at four times, expander M3 at 2·Iref  42.3 pA  926      -42.4      -2.1°
with the 98 fF lead capacitor on SG (next section)          42.3 pA  934      -44.9      -0.9°
and expander input mirror at twice the width, not kept      42.3 pA  927      -44.1      -0.9°
and compressor M3, M4 at w=8 l=4, 200 fF lead, not kept     41.2 pA  860      -41.8      -1.7°
and compressor M3, M4 at w=6 l=3, 144 fF lead               41.5 pA  879      -43.6      -1.2°
==========================================================  =======  =======  =========  ==============

The compressor's diode node DC and the Ig_f mirror node GMC set its g_f
phase and most of its IMD, so the mirror stays small and M3 and M4 grew
only to w=6 l=3, which cost 1.3 dB of IMD for 55 pA². The input
node takes gate load almost for free (IMD sensitivity table), so M1 and M2
grew. The expander's sixteenfold step pushed its g_f phase to -2.4° and was
not kept. What is left is mostly shot noise of devices whose current is
fixed by the signal (the compressor's M1 at Iin, the expander's M1 at I2 and
M4 at Iout), and the flicker noise of the compressor's small M3, M4 and Ig_f
copies.

Gain DAC units smaller than one unit
------------------------------------

The gain DAC's two smallest bits and the quarter unit of its base were
first built as four and two units in series. At tt the four-unit stack gave
1.33 times its share and the two-unit stack 1.19 times, so the step from
code 43 to 44 was 0.003 dB. Width scaling (w=0.5 and w=1 at l=8) gave 4.7
times the share, because narrow devices fall in another bin. Splitting one
unit over four or two equal devices on a cascode gate was exact on the pfet
side, but on the nfet side the unused shares had to go to VDD, and with an
nfet VA of 5 V at l=2 the used share came out 13 % low. The quarter units
now sit on a second reference diode of 56 units, so every DAC device is the
same unit at one of two currents. Every step then lies between 0.173 and
0.180 nA against the ideal 0.179 nA, and the DAC current is within 0.5 % of
its law at every code tried (.op at codes 0 to 5, 42 to 44, 63, 64 and
127, tt). The off switches leak 0.6 pA (l=4) and 1.4 pA (l=1) each at
ff_hot (.op at code 0), against a tenth of a step of 20 pA at 70 C.

Four DACs, one source and one sink per side, made the imd bench take about
three minutes at tt and six at ss_cold, against half a minute before
(signoff sim, while other runs shared the machine). Without the DACs' bits
it took 100 s, so most of the time went into their 260 devices. One DAC now
sums 2·x·Iref into a pfet diode whose copies feed both sides' sources and,
through an nfet diode, their sinks, so each source and its sink still pass
the same current. The cell has 70 devices, and the imd bench takes about
100 s at tt, against 48 s for the first cut in the same conditions.

Gain DAC sinks short of their sources
-------------------------------------

With the shared DAC the imd_bias bench lost 0.8 dB at tt against the four
DACs (-37.35 against -38.19 dBc, the same gain code, one run each). Its
sinks were nfet copies of a diode at its own VGS, about 0.43 V, while their
drains sit on the E nodes at 0.13 to 0.24 V, so with an nfet VA of 10 V
(tables, l=8) they ran 2.3 % short of the sources and the follower M2 lost
0.46 nA of its 30 nA (.op, tt). Extra capacitance on the DAC's diode nodes
changed nothing (-37.35 dBc). A cascode on the diode's drain with its gate
on the expander's own D node found a second operating point, with the
diode's gate at VDD, and was dropped. A cascode on VCN holds the diode's
drain NR near the E node instead: one w=0.42 l=4 device left NR at 0.33 V
(-37.65 dBc), l=16 left it at 0.27 V (-37.78 dBc at tt, -36.63 dBc at
ff_hot), and two l=16 devices in series leave it within 22 mV of the E node
at every corner, with the sink within 0.3 % of its diode (-36.99 dBc at
ff_hot).

Compressor g_f phase
--------------------

The compressor's g_f reached -2.2° against V(C_G) at 5.12 kHz (gpath, tt),
over its 2° budget. About 0.9° of it was the Ig_f mirror node GMC, 0.7° the
diode node DC, and the rest came from the follower M2, whose current holds
the difference between the core's Ig_f copies on X and the mirror's copies
into DC. Running M2 at 4·Iref halved that part (-2.6° to -2.1°). The IMD
sensitivity table showed that capacitance on the mirror diode's cascode node
SG lowers the products, and a MIM capacitor there gives the mirror a lead:
50 fF gave -1.6° and -44.0 dBc, 98 fF gave -0.9° and -44.9 dBc (gpath and
imd benches at tt, one run each on a copy of the project), against -2.2°
and -43.1 dBc without it. The lead and the lags both scale with Ig_f, so
the correction holds as g moves. The 98 fF capacitor is kept.

Figures of the revised compressor and expander
----------------------------------------------

One `signoff sim` of each bench at each corner (--samples 0, schematic,
gain code 42, trim code 16 where the bench holds it) gave the figures below.
The trim bench at tt chose code 18, and all four held points passed, with
the gain at 1 kHz between -0.22 and +0.16 dB.

=========================================  =============  =========  =========
Figure                                     tt             ss_cold    ff_hot
=========================================  =============  =========  =========
gain_1k (ac)                               -0.01 dB       -0.32 dB   +0.20 dB
noise (noise)                              41.52 pA       43.73 pA   40.03 pA
compressor, expander and gain DAC (noise)  880 pA²        958 pA²    840 pA²
their flicker share (noise)                30 %           32 %       28 %
difference product (imd)                   -43.6 dBc      -44.7 dBc  -41.9 dBc
sum product (imd)                          -58.8 dBc      -58.5 dBc  -58.5 dBc
worse product, 10 nA/g_f bias (imd_bias)   -38.6 dBc      -39.4 dBc  -37.5 dBc
compressor g_f phase (gpath)               -1.2°          -0.9°      -1.7°
expander g_f phase (gpath)                 -0.7°          -0.7°      -0.9°
supply current (idd)                       824.1 nA
cutoff, code held at 0 and 70 C (trim)     7.88-8.14 kHz
=========================================  =============  =========  =========

The noise row is still missed at every corner. The supply grew by 103.5 nA
against the first cut (QUOTL budgets, Supply current): the compressor's 4·Iref and 2·Ig_f
branches, the expander's 2·x·Iref and the gain DAC, whose own branches take
97 nA. The bias, compressor, expander and gain DAC draw 396 nA from VDD,
and the compressor's and expander's followers another 140 nA from XS.

The gain code at both ends of its range (imd bench at tt, one run each on a
copy of the project with the bench's GTRIM drive changed) gave -43.1 dBc at
code 0 and -44.5 dBc at code 127, with the fundamental 4.2 dB below and
4.7 dB above its level at code 42. Five seeded mismatch samples at ss_cold
(imd bench, --samples 5) gave -46.8 to -43.5 dBc.

The headroom table at ss, 1.5 V, 0 C (scripts/budgets.py) leaves the
compressor's output cascode 0.197 V, the expander's M3 cascode 0.190 V and
the gain DAC's cascode 0.181 V, a few millivolts to 20 mV short of the
80 mV of spare. Every translinear VGS stays at or under 0.448 V, and INP
sits at 0.68 V. The one device
that it lists as linear is the lower half of the gain DAC's two-device
cascode, which acts as one long device.

The moving-pole table leaves out the compressor's DC nodes, because their
setting devices M3 are l=3 and the gm/ID tables hold l = 1, 2, 4 and 8 only.

Cutoff code saturated on the extracted core
-------------------------------------------

Once the cutoff rows ran on the extracted core, whose wiring adds about
0.26 pF to each C node, the trim bench at ss_cold with 30 seeds passed 26
samples. All four failures had the cutoff code at its top, 31, with fc at
7.39 to 7.56 kHz (signoff sim, trim bench, --samples 30, the DAC's
reference diode at w=22.3). The trim range had been centred on the
schematic, which had only estimated wire loads. The reference diode xnd is
now w=21.23, so code 16 gives 8.00 kHz at tt on the extracted core (7.07 and
9.07 kHz at ss_cold and ff_hot, ac bench). The default gain code moved from
42 to 39 in the same step, which reads +0.01 dB at tt (ac bench). The
yield after the change is the trim_yield row of the README's run.

Compressor g_f phase on the merged core
---------------------------------------

With the split-sink core and its extraction merged, the compressor's g_f
lagged V(C_G) by 1.54°, 1.20° and 2.04° at tt, ss_cold and ff_hot at
5.12 kHz (gpath bench, --samples 0), over the 2° budget at ff_hot. The lead
capacitor on SG grew from 144 to 169 fF of area capacitance (8.5 and 9.2 um
squares; 151 and 176 fF with the perimeter term), and the same bench then
gives -1.22°, -0.81° and -1.80°. The IMD moved by a few tenths of a dB at
most: the worse product is -41.95 dBc at tt and -40.54 dBc at ff_hot (imd
bench) and -37.09 dBc at ff_hot with the following bias (imd_bias bench),
against -41.7, -40.5 and -37.1 dBc from the same benches on the previous
commits (the tt figure from before the cutoff DAC was re-centred).

Core fault after the split sinks
--------------------------------

The core fault of the split-sink core first took the fold copy off the C1P
sink and sized that sink's NIO copy for the whole Io, in the schematic
only. Once the macro's benches took the extracted core, the patch changed
nothing that they simulate. The fault now ties the
gate of the fold copy xf_1p to NIO in the schematic and in the drawing
(layout/quotl_core.py), and its [[fault]] entry builds the layout with the
patch before the benches run. On a copy of the project the imd bench at tt
then gave -28.8 dBc, which fails imd_typical.

Gain against g
--------------

The macro's gain should not depend on g once g stands still, yet the gstep
bench settles 1.68 to 1.80 dB higher at g = 1 than at g = 1/16. The ac bench
now measures the 1 kHz gain at g = 1/16, 1/8, 1/4, 1/2 and 0.8 beside its
sweep at g = 1, prints them (gain_1k_g16_db and so on) with the slope
against ln g at 0.8 (gain_slope_g0p8_db, a parabola through 0.5, 0.8 and 1),
and writes them with g at the pins to ac_gain.txt in its run folder. The
input bias follows 10 nA/g as the pin table asks, and input_bias_follows=0
holds it at 10 nA as the imd bench does. One `signoff sim` of the ac bench at
each corner (--samples 0, extracted core, gain code 39), with and without
input_bias_follows=0, gave:

=======  =======  =======  =======  ===========  ===========  ===========
g        tt       ss_cold  ff_hot   tt, 10 nA    ss_cold,     ff_hot,
                                                 10 nA        10 nA
=======  =======  =======  =======  ===========  ===========  ===========
1/16     -1.21    -1.34    -1.39    -0.29        -0.43        -0.72
1/8      -0.90    -0.96    -1.07    -0.02        -0.10        -0.28
1/4      -0.45    -0.51    -0.56    +0.10        +0.03        -0.09
1/2      -0.18    -0.23    -0.24    +0.10        +0.03        -0.04
0.8      -0.05    -0.10    -0.10    +0.04        -0.02        -0.04
1        +0.01    -0.05    -0.06    +0.01        -0.05        -0.06
slope    +0.26    +0.26    +0.22    -0.14        -0.12        -0.05
=======  =======  =======  =======  ===========  ===========  ===========

Gains are in dB at 1 kHz, and the slope is in dB per unit of ln g at 0.8.
The gstep bench runs its tone at 5.6 kHz, where the following bias gives
1.62, 1.74 and 1.69 dB between g = 1 and 1/16 at tt, ss_cold and ff_hot
(block runs below). About 1.2 dB of the step's difference is therefore
static and 0.4 dB is extra roll-off at low g, from nodes whose current
scales with g, such as the compressor's DC node at 2·Ig_f.

The split comes from block runs outside CI on the ac bench's circuit with
the schematic core, which gives the extracted core's gains within 0.01 dB at
tt. Zero-volt sources probed the compressor's output into A1, the feedback
copies, the A sinks and D sources, the loop mirror, the copy of I2 into the
expander and both E-node sinks, and an .ac from 10 Hz to 10 kHz kept its own
operating point at g = 1/16, 1/4, 0.7, 0.8, 0.9 and 1 under both bias rules.
Each block is taken against its ideal law with g_f read as the generator's
output into GMC over the IREF diode's current, so that g_f cancels between
the compressor and the expander. Within a translinear loop whose other two
devices carry fixed currents, the small-signal gain is the DC current ratio
of its output and input devices times the ratio of their gm·UT/I, and the
rest is listed as other. The rows multiply out to the measured gain at 10 Hz
(tt):

=================================================  =========  =========  =========  =========
Term                                               10 nA/g,   10 nA/g,   10 nA,     10 nA,
                                                   1/16       slope      1/16       slope
=================================================  =========  =========  =========  =========
compressor against 3·g_f                           +2.11      -0.12      +0.37      -0.15
  M4 to M1 DC ratio against the loop's law         +1.53      -0.07      +0.13      -0.02
  gm·UT/I of M4 over that of M1                    +0.71      -0.23      +0.38      -0.21
  M3 over M2 (Ig_f over Iref at the X node)        -0.36      +0.23      -0.13      +0.10
  other                                            +0.23      -0.05      -0.02      -0.03
core, I2 over I*                                   -0.17      +0.03      +0.15      -0.19
expander against (2/3)·x/g_f                       -3.13      +0.35      -0.85      +0.20
  M4 to M1 DC ratio against the loop's law         -0.89      -0.02      -0.05      +0.02
  gm·UT/I of M4 over that of M1                    -0.59      +0.23      -0.46      +0.23
  M3 over M2 (x·Iref over 1.5·Ig_f at the E node)  -1.65      +0.14      +0.11      -0.10
  other                                            -0.00      +0.01      -0.46      +0.05
macro at 10 Hz                                     -1.20      +0.26      -0.33      -0.14
=================================================  =========  =========  =========  =========

Values are in dB against g = 1, and slopes in dB per unit of ln g from the
runs at 0.7 and 0.9. The same runs at the three corners give these slopes at
0.8:

=====================  ==========  =====  ========  =====
Corner and bias        Compressor  Core   Expander  Macro
=====================  ==========  =====  ========  =====
tt, 10 nA/g            -0.12       +0.03  +0.35     +0.25
ss_cold, 10 nA/g       -0.17       +0.03  +0.39     +0.25
ff_hot, 10 nA/g        -0.10       +0.03  +0.31     +0.23
tt, 10 nA              -0.15       -0.19  +0.20     -0.14
ss_cold, 10 nA         -0.18       -0.19  +0.25     -0.11
ff_hot, 10 nA          -0.09       -0.20  +0.26     -0.03
=====================  ==========  =====  ========  =====

The terms have four causes.

* The gain DAC's sink at the E node. With the following bias the core's
  states no longer scale with g, so E sits n·UT·ln(I2/1.5·Ig_f) above VLE
  and rises from 0.196 to 0.354 V between g = 1 and 1/16 (tt). The sink
  (w=4 l=8, 2·x·Iref) then takes 0.38 nA more than its source gives, a VA of
  about 8 V, and all of it flows in M2, which should carry 3·Ig_f = 2.3 nA.
  The expander divides by a g_f 16 % too high. With that sink replaced by an
  ideal copy of its diode's current on a copy of the circuits, the 1 kHz
  gain at g = 1/16 is +0.19 dB instead of -1.21 dB against g = 1, and the
  slope at 0.8 is +0.16 instead of +0.25 dB. The compressor's X node sees
  the same effect through its four Iref sinks, weaker because M2 there
  carries 4·Iref.
* The input and output devices leave weak inversion. The compressor's M1
  carries the pin current alone, 160 nA at g = 1/16 on w=8 l=4, where its
  gm·UT/I is 0.601 against 0.659 at 10 nA, so I* reaches 46 nA where g_f
  asks for 39 nA. The expander's M4 at 140 nA errs the other way, and the two
  leave +0.76 dB between them. A w=8 cascode on M1, which gives it more than
  the 80 mV of VDS that the w=2 cascode leaves, made the gain at 1/16 worse
  (-1.95 dB), because that VDS offsets part of the error.
* The drains of the core's output devices. M4 of integrator 1 and M5 of
  integrator 2 sit one cascode VGS under XB2 while their diodes M1 sit one
  VGS above ground, so their VDS part by about 2·n·UT per unit of ln of the
  state current, and the nfet's VA of 5 V turns that into 1.5 to 2.7 % of
  ratio. With the fixed bias the states follow g: at g = 1/16 M4 of
  integrator 1 sees 0.508 V against 0.320 V on its diode and carries 6.5 %
  more. Holding both drains at their A nodes with ideal sources on a copy
  takes the core's slope at 0.8 from -0.19 to -0.05 dB and the macro's from
  -0.14 to 0.00 dB.
* n that differs between devices. gm·UT/I of the compressor's M4 rises from
  0.656 at 10 nA to 0.686 at 0.84 nA, so the compressor's slope term is
  -0.21 dB, but the expander's M1 and M4 run at nearly the currents of the
  compressor's M4 and M1 and cancel it within 0.03 dB under either bias.

The generator's own output runs 30 % above g at g = 1/16 (g_f 0.080 at tt),
because its A sink, whose drain is the IG pin at 0.30 V instead of 0.40 V,
takes 0.18 nA less. That error scales the compressor and the expander alike
and leaves the macro's gain alone, but the compressor's gain stands 2.8 dB
above 3·g at g = 1/16, against 0.2 dB at g = 1 (10 nA bias, tt).

One practical change was tried on a copy: the gain DAC's sinks and their
diode each as two w=4 l=8 devices in series. The gain at g = 1/16 is then
-0.65 dB (tt, following bias), the slope at 0.8 +0.21 dB, and the gain at
g = 1 moves +0.02 dB, which the gain trim absorbs. The imd benches were not
run on it, and circuits/ is unchanged.

With g moving as on the imd bench, ln g swings by ±0.2 at 5.12 kHz, and a
block whose gain has slope S modulates the 5.6 kHz tone by m = 0.2·S·ln10/20.
Each product is m/2 of the carrier where the error sits after the filter,
in the expander. In the compressor, before the filter, the sum product is
weighted by the filter's response at 10.72 kHz over that at 5.6 kHz, 0.54
(-5.3 dB, -50 degrees), and the difference product by its response at
480 Hz over that at 5.6 kHz, 1.11 (+0.9 dB, +58 degrees). With the 10 nA
bias of the imd bench, the slopes of the table above give a sum product of
-61 dBc and a difference product of -55 dBc at tt, -61 and -54 dBc at
ss_cold and -66 and -60 dBc at ff_hot, with the core's share counted at its
output. Counted at its input, the core's share raises them to -53 to
-55 dBc and -48 to -50 dBc over the corners. With the following bias the
expander's +0.35 dB dominates and sits after the filter, so the sum product
is not attenuated and both products are about -48 dBc at tt, -47 dBc at
ss_cold and -49 dBc at ff_hot. These lie 6 to 13 dB under the products that
the imd and imd_bias benches measure (-41.95 dBc at tt and -37.09 dBc at
ff_hot, earlier entries). At 5.6 kHz itself the gain's slope is -0.33 dB at
tt with 10 nA, more than twice the static slope, and that part belongs to
the poles that move with g.

Behavioural model and its parameters
------------------------------------

quotl/model.py integrates the companded state equations of both sides: the
generator's pole on g, the compressor, both lossy integrators with their
compensation term, the loop mirror and the expander, each g path as a gain
and a delay against V(C_G), and every diode node whose lag the block runs
can see as a charge Q = Cx·n·UT whose pole I/Q follows its current. The
model bench takes the parameters from ngspice block runs at the corner being
judged and runs the transistor imd bench beside them.

The products at the output are what is left of two modulations of about
-23 dBc, the one that the compressor and the core put on the tone and the
one that the expander takes off again. A 1 % or 1 degree error in either
moves the residue by 1 to 2 dB, so the way the g paths are measured decides
the agreement. Four ways were tried at tt on the circuits of 2ccd025, each
against the transistor imd bench (-41.95 dBc at 480 Hz, -49.65 dBc at
10.72 kHz) and against the sidebands of a transient of the same bench with
current probes at A1, L1, A2 and X2 (side P, outside CI):

=============================================================  =========  =========
Parameters                                                     480 Hz     10.72 kHz
=============================================================  =========  =========
g paths per side at the 10 nA bias, no nodes                   -41.8 dBc  -41.0 dBc
the same with the input, compressor, A1, loop, A2 and          -40.1 dBc  -53.0 dBc
expander nodes
g paths on a differential offset of ±0.5 nA, with nodes        -52.2 dBc  -44.2 dBc
g paths at 5, 10 and 15 nA per side, split into a part that    -46.9 dBc  -58.6 dBc
scales with the signal and one that does not, no nodes
=============================================================  =========  =========

Without nodes the compressor's sidebands at A1 came out symmetric (+55.3 and
-55.3 degrees against the tone), where the transistors give +54.7 and -51.5
degrees. The output node of the compressor and the node of the expander's
input mirror, whose poles follow g, make that asymmetry, and with them the
sidebands at A1, L1, A2 and X2 agree with the probed transient within 0.4 dB
and 1.5 degrees. The differential offset measures what a small differential
signal sees, and a transient with ±2.5 nA of differential DC and g moving
confirmed its figure at the output (0.0233 against 0.0231 of the modulation,
-122.4 against -123.5 degrees from V(C_G)), yet it puts the worse product on
the wrong side, since the tone swings each side from 5 to 15 nA, where the
g paths of the compressor and the core change by 2 to 4 %. The model keeps
the second row: g paths per side at the bias, and the six nodes. Its
products stay 1.6 to 2.1 dB above the transistors' on the difference
product at the three corners (model bench in `signoff run
signoff/quotl.toml` on the circuits of 2ccd025, which this commit keeps),
so it errs on the pessimistic side.

Two of the nodes are split by g: the signal .ac at g = 0.8 and 0.4 gives
each block's lag at 5.6 kHz, and the part that grows as atan(2x) from
atan(x) belongs to a node on a g-scaled current, the rest to a fixed pole.
At tt the compressor's 2.62 degrees beyond its input node split into 1.47
degrees that follow g and 1.15 that do not, and the expander's 3.27 degrees
into 1.84 and 1.43. The A nodes come from their admittance at 100 to
300 kHz, about 115 fF on A1 and 167 fF on A2 with the D nodes that follow
them.

The static gain against g enters the model as the integrators' losses
static1 and static2 and the DC exponents of the compressor and the expander,
and is printed as static_gain_db_per_octave from a differential .ac at
10 Hz. Its causes are those of the entry above (the gain DAC's sink at the
E node, the input and output devices leaving weak inversion, the drains of
the core's output devices). The model does not hold the generator's own
offset at g = 1/16, which scales the compressor and the expander alike.

The model fault ties two of C_G's four units to VSS in the schematic and the
drawing. On a copy of the project the model bench at tt then gave IC gains
of 0.48 and 0.50 against 0.94 and 0.95, and the model's worse product moved
from -40.2 to -25.7 dBc, with the transistors at -26.0 dBc.

Generator input without a remainder
-----------------------------------

The generator's M1 was a diode on the IG pin, and the pin also took the
generator's D source and returned its A sink, so M1 carried IG plus the
difference of two copies of Io. At g = 1/16 that difference has a sigma of
0.34 nA against 0.57 nA of IG (design review, W3). Even without mismatch the
trim bench at tt read g_f = 0.0785 against g = 0.0590 at the pins, and 0.988
at g = 1 (signoff sim, trim, --samples 0, extracted core, the point held at
0 C and 1.5 V, circuits of 734dae0).

M1's drain is now the pin and its gate the generator's A node AG. A follower
xfg, gate on the pin and source on AG, holds AG below the pin, and the A
sink xa_g takes Io + Io/3 from AG. The D source's Io and the sink meet in
the follower, which carries Io/3 and their mismatch, and M1 carries the
current that reaches the pin and nothing else. The A sink sits in the core
on NIO, so the DAC lost its IG port and xna_g. The generator's loop is still
VGS1(IG) + VGS2(Io) = VGS3(I3) + VGS4(Ig_f) with C_G's four units, so IC
keeps its form.

M1's drain on the pin sits a follower VGS above its gate, and the nfet's VA
of 5 V turned that into g_f. Each attempt below was measured with the ac
bench at the three corners, the trim bench and the imd bench at tt, the
imd_bias bench at tt and ff_hot, the noise bench at ss_cold, the idd bench
and the gpath bench at the three corners, all `signoff sim` with
--samples 0 on the extracted core unless marked schematic. g_f is the trim
bench's at its point held at 0 C and 1.5 V. The figures before the change
are those of the first paragraph and of the previous entries (-41.95 dBc on
imd at tt, -38.4 and -37.1 dBc on imd_bias, 40.99 pA, 772.8 nA).

=====================================================  ==========  ==============  =========  =========  =======
Generator                                              g_f, g = 1  g_f and g at    imd at tt  imd_bias   noise
                                                                   the pins, 1/16  (dBc)      ff_hot     ss_cold
=====================================================  ==========  ==============  =========  =========  =======
M1 diode on the pin (before)                           0.988       0.0785, 0.0590  -41.95     -37.1      40.99
follower only, w=16 l=1 (1, schematic core)            0.921       0.0553, 0.0554  not run    not run    not run
the same with the DAC and headroom changes below (3)   0.922       0.0553, 0.0554  -40.80     -36.93     41.53
cascode xc_g of M1 on DG, follower w=1 l=2, xk_g on    0.979       0.0553, 0.0542  -41.91     -37.26     41.08
DG at l=2 (5)
and xcg at l=2 (6)                                     not run     not run         not run    -37.27     41.00
the same with xk_g back on XB2 (6)                     0.994       0.0573, 0.0542  -41.16     -36.99     40.97
xk_g on DG at l=1 (7, kept)                            0.993       0.0560, 0.0542  -42.28     -37.38     40.985
=====================================================  ==========  ==============  =========  =========  =======

The number in brackets counts the design attempts of this revision, the
cutoff DAC and the headroom work below included. In attempt 1 M1 kept its
drain on the pin, 0.71 V at g = 1 against its gate at 0.40 V (.op at tt),
and g_f fell 8 % at g = 1, which cost 1.2 dB of IMD at tt and 0.5 pA of
noise at ss_cold (attempt 3). A cascode xc_g of M1, the size of M2 with its
gate on DG, now holds M1's drain JG at AG + n·UT·ln(Io/IG): 17 mV above AG
at g = 1 and 0.13 V at g = 1/16, about the VDS of the diode it replaces. The
follower became w=1 l=2 so that xc_g keeps 0.2 V of VDS at g = 1/16 at ff_hot
(0.213 V, .op), which puts the pin at 0.71 V at g = 1/16 and 0.83 V at
g = 1 at tt (0.57 and 0.70 V at ff_hot, 0.82 and 0.93 V at ss_cold). The
bench's 10 GOhm shunt then takes 11.5 % of the source's current at g = 1/16
at tt, where the diode's pin took 4.6 %, and the trim bench reads g = 0.0542
at the pins for 0.0625 at the source (0 C).

Two more errors of the generator's loop showed once the remainder was gone.
Its M3 drains into the fold node F, one pfet VSG above ground, while each
half's M3 drains into XS at about its D node. At l=1 the common-gate pfet
xcg left xm3_g 58 mV less VDS than xm2_g at tt and g_f 1.3 % low (.op at
g = 1); at l=2 F sits within 3 mV of DG at tt, 30 mV below at ss_cold and
30 mV above at ff_hot. IC's lag grew from 1.78 to 1.89 degrees at tt with it
(gpath). The cascode xk_g of the copy into GMC had its gate on XB2, so KG
rose from 0.43 to 0.54 V between g = 1 and 1/16 while JG stays at 0.42 V,
and that copy ran 5 % above M1 at g = 1/16 (.op at tt). On DG, KG follows JG
6 to 9 mV above it at w=4 l=1, and sits on it at l=2 (.op at tt). Two runs of
the noise bench on the schematic at ss_cold gave 40.84 pA with xk_g on DG at
l=2 and 40.81 pA with it on XB2, and the ac bench at ss_cold -0.114 and
-0.065 dB at 1 kHz: KG lower by 15 mV at g = 1 lowers the compressor's copy
against the expander's, whose E nodes sit near 0.2 V, and the noise bench
refers the output to the lower gain. xk_g on DG also puts a small lead on the
copy into GMC through the drain of xm4_g, since DG moves with IG ahead of
CG: the compressor's g_f lags V(C_G) by 0.39, -0.07 and 0.99 degrees at tt,
ss_cold and ff_hot at 5.12 kHz against 1.41, 0.98 and 2.01 degrees with xk_g
on XB2 (gpath, attempts 7 and 6).

The kept generator, attempt 7, gave these figures. The cutoff at g = 1 and
the IC lag move with the DAC and xcg; the rest of the table is the whole
macro.

==========================================  ==================  ==================  ==================
Figure                                      tt                  ss_cold             ff_hot
==========================================  ==================  ==================  ==================
gain at 1 kHz, g = 1 (ac)                   -0.019 dB           -0.093 dB           -0.062 dB
cutoff, g = 1 (ac)                          7.986 kHz           7.070 kHz           9.052 kHz
gain at 1 kHz, g = 1/16 (ac)                -1.867 dB           -2.017 dB           -2.141 dB
cutoff, g = 1/16 (ac)                       7.032 kHz           6.316 kHz           7.783 kHz
difference and sum products (imd)           -42.28, -49.93 dBc
worse product, 10 nA/g_f bias (imd_bias)    -38.67 dBc                              -37.38 dBc
the same at g_mean = 1/16 (imd_bias)        -36.58 dBc
noise (noise)                                                   40.985 pA
supply (idd)                                779.4 nA
compressor's g_f against V(C_G) (gpath)     -0.39 deg           +0.07 deg           -0.99 deg
expander's g_f against V(C_G) (gpath)       -0.74 deg           -0.68 deg           -1.01 deg
IC against its 90-degree lead (gpath)       -1.89 deg           -1.93 deg           -1.79 deg
==========================================  ==================  ==================  ==================

The trim bench at tt chose cutoff code 16 and gain code 40 and held the
cutoff at 7.90 to 8.06 kHz over the four points. g_f is 0.993 to 1.000 at
g = 1, and at g = 1/16 it reads 0.0560 against 0.0542 at the pins at 0 C and
0.0598 against 0.0574 at 70 C, 3 to 4 % high: at g = 1/16 CG falls 0.11 V
and xm3_g, whose drain F stays put, gains that much VDS over xm2_g, as each
half's M3 does on XS when its states fall.

The gain and cutoff at g = 1/16 are worse than before (-1.21 dB and
7.33 kHz at tt). The remainder had raised g_f by a third at g = 1/16, and
with it every pole of the compressor and the expander that follows Ig_f
(design review, W1). The ac bench at tt on a copy whose IG source gave 1.4
times the current at g = 1/16 (0.0806 at the pins, as the old g_f) read
-1.31 dB and 7.35 kHz there. With the remainder gone those poles sit where
g puts them, and the rows at g = 1/16 wait for the compressor and expander.
For the same reason g_f's modulation at g_mean = 1/16 reaches the core in
full: the imd_bias bench at tt with g_mean = 0.0625 gave -36.58 dBc and a
depth of 11.1 %, against -37.10 dBc and 8.6 % on the circuits of 734dae0.

Thirty seeded samples of the trim bench at ss_cold (signoff sim,
--samples 30, attempt 7) give g_f at g = 1/16 3.6 % above g at the pins on
average with a sigma of 7.1 %, against 59 % before (design review, W3), and
6.5 % at g = 1. That sigma is the mismatch of the generator's four loop
devices, and it scales g_f at every g, so the compressor and the expander
cancel it. What depends on g, the ratio of g_f/g at g = 1/16 to g_f at
g = 1, has a sigma of 0.30 % over the samples (1.035 to 1.050), under the
1.5 % that the rules over g allow. Every sample met the cutoff and gain rows
at g = 1, with the trimmed gain at -0.04 dB on average (sigma 0.09 dB) and
every sample inside the ±1.5 % window at 27 C. None met them at g = 1/16:
the 1 kHz gain changes by -1.34 dB on average from g = 1 to 1/16 with a
sigma of 2.02 dB (-4.24 to +5.33 dB), the expander's E-node remainder of
the design review's W2.

The cutoff codes ran from 14 to 31 over the same samples, with three at 30,
30 and 31, outside the 2 to 29 that the yield should leave free. The codes'
sigma of 4.9 steps is about 8 % of fc; a Monte Carlo .op of the macro at
ss_cold on 30 seeds (deck under build/, outside CI) gave Io a sigma of
3.75 % at the D sources, of which 2.4 % is PREF against IREF, 2.2 % the DAC's
copy xpr against PREF, 0.5 % the unit DAC and 2.4 % the IOS diode against
the D sources, and the C-node sinks carry 4.2 %. Code 29 gives 71/58 =
1.22 times the current of code 16, and a linear 5-bit DAC whose first step
stays under 2.5 % cannot give more than 70/57. The slow corner alone needs
about 1.13 at 27 C, and two sigma of 8 % above it ask for 1.31, so the range
is met only when the mismatch of the reference chain and of the C-node
sinks falls.

The follower, xc_g and the pin form a local loop: M1's gate current flows
back into the pin through xfg and xc_g. A step of 10 % of IG, with 1 us
edges, on the schematic macro (deck under build/, outside CI) gave an
overshoot of 8.1, 8.9 and 7.4 % at the IG pin and 5.2, 5.6 and 4.8 % at AG
and DG at g = 1 at tt, ss_cold and ff_hot, and none at g = 1/16, where the
pin's own pole at gm1/C (0.5 pF of the bench) dominates. JG moves by
0.03 mV on the step and overshoots by under 0.15 mV. CG settles without
overshoot at g = 1 and 1/16.

Cutoff DAC of unit copies
-------------------------

The cutoff DAC's bits were scaled widths from w=0.534 to w=8.548 at l=8,
most of them outside the bin of the base and the reference diode, so the
step from code 15 to 16 was 4.72 % at tt and 6.23 % at ss_cold (design
review, W9). Every device of the DAC's current now is one unit, nfet w=2
l=8, each its own instance: 37 in the reference diode, 42 in the base and 1,
2, 4, 8 and 16 in the bits. Io(code) = Io_mid·(42 + code)/58, so code 16 is
Io_mid, the largest step is 1/42 = 2.4 % from code 0 to 1, and the range is
0.72 to 1.26 times Io_mid. A base of 46 units would put code 16 on Io_mid
with the old range, but 42 is the smallest base that keeps the step under
2.5 % and leaves the most room above code 16 for the slow corner. The
width of the reference copy xpr now centres code 16: w=7.40 gives
7.986 kHz at tt on the extracted core (attempt 7, ac). The switches are
w=0.42 l=4, which leak under 1 pA at ff_hot, below the 1 pA that
scripts/budgets.py counts as off.

On the schematic core the ac bench at tt gave 5.990, 8.110, 8.250 and
10.351 kHz at codes 0, 15, 16 and 31 (attempt 2, signoff sim --schematic),
1.73 % from 15 to 16 against 1/57 = 1.75 %. `make code-sweep` runs the ac
bench at all 32 codes at tt and ss_cold and writes the steps with
scripts/code_steps.py. On the circuits of attempt 7 (extracted core,
--samples 0) every step rises, from 2.44 % (code 0 to 1) down to 1.38 % at
tt and from 2.40 % to 1.38 % at ss_cold, and the step from 15 to 16 is
1.76 and 1.79 %. fc runs from 5.787 to 10.033 kHz at tt and from 5.128 to
8.875 kHz at ss_cold, with 7.986 and 7.070 kHz at code 16. The target ends
with an error while the ac bench misses gain_1k_low_g, as `make low-g` does.

Headroom of the DAC, the bias and the holder
--------------------------------------------

scripts/budgets.py at ss_cold left the D sources, the NIO feed and the fold
source 0.187 to 0.199 V of VSD, the holder's feed xpxa 0.142 V and the bias
cascode xkp 0.197 V, against 0.12 V and 80 mV of spare (circuits of
734dae0). Attempt 3 changed three things:

* Every pfet cascode of the Io line (xcd_*, xcf, xcn) is w=8 l=1 instead of
  w=4 l=1. Its lower VSG takes each source's drain 34 mV lower at the same
  PCAS, and the least VSD is now 0.203 V (xpf), with every cascode above
  0.2 V.
* The holder xh is w=450 instead of w=75, as 36 fingers of w=12.5, whose
  bottom stays within the 15 um latch-up reach of the tap above them (30
  fingers of w=15 gave 21 errors of Magic's LU.2.1). XG falls to 1.29 V at
  ss, 1.5 V, 0 C and leaves the feed 0.21 V. Its replica xhr is w=8.4, at
  0.32 nA a micron against 0.43 nA in xh at tt, and XS sits 19, 14 and
  25 mV below D1P at tt, ss_cold and ff_hot (.op at g = 1). The VDS of
  each half's M3 now lies 11 to 19 mV under its M2's, against 5 to 15 mV
  before (scripts/budgets.py, tt and ss_cold). The holder moved into the
  generator's slice, where its row had room, so XG joined the shared
  tracks of the first row.
* The PREF cascode xkp is l=2 and keeps 0.207 V.

VCN and PCAS did not move. Over the four headroom tables (ss_cold and
ff_hot, g = 1 and 1/16, at rest and at the peak) the least VDS is now
0.203 V in the DAC and 0.207 V in the bias (scripts/budgets.py,
attempt 7). In the core the output cascodes xk_1p to xk_2n keep 0.114 to
0.160 V at ss_cold, because their drains are the pfet diodes of the loop
mirror and the expander, one VSG under VDD, and their sources sit near the
A nodes, one nfet VGS over VSS: 1.5 V less 0.95 V less 0.47 V at a 29 nA
peak. The Ig_f copies xm5_g to xm14_g keep 0.149 V at ss_cold and 0.033 to
0.138 V at ff_hot at g = 1, where their drains are the compressor's X and the
expander's E nodes. Neither can be mended inside the core. xk_g keeps
0.179 V at ss_cold, 9 mV more than on XB2, for the same reason.

Output cascodes on the D nodes
------------------------------

Attempt 4 put the gates of xk_1p to xk_2n on their halves' D nodes, w=4
l=2, so that each K node follows its A node as the states move. The imd
bench at tt gave -41.30 dBc against -41.51 dBc with the gates on XB2 (both
signoff sim --schematic on a copy of the circuits of attempt 3). It adds
gate load on the D nodes, the most sensitive nodes of the core, and leaves
the cascodes' room at rest unchanged, so it was not kept.

The planted core fault still ties the fold copy xf_1p to NIO in the
schematic and the drawing; on a copy of the project with the patch applied
the drawing still matched its schematic (signoff extract) and the imd bench
at tt gave -28.83 dBc, which fails imd_typical. `signoff run
signoff/quotl_core.toml` ends SIGNOFF PASS on attempt 7: DRC and LVS clean,
95239 um², 2353 fF of wiring, c_load_spread 0.154 % of C, and the layout
fault caught. The model bench, the crossings, the gstep and overload
targets, imd_compare, imd_mismatch on five seeds and a whole `signoff run
signoff/quotl.toml` were not run on these circuits.

E node held by its own sink
---------------------------

The expander's follower M2 carried the core's 3·Ig_f plus the gain DAC's
sink at the E node less its source. At g = 1/16 that difference, σ 0.47 nA
by the review's draw, met 1.9 nA (the second review of the revision after
the third landing, W2), and the sink left saturation where E fell to
0.046 V (W7). M2 now takes its current from a pfet mirror of its own: the
core's three copies at GEP reach the diode xpg through the cascode xkg on
VCN, and the copy xpf lays 3·Ig_f into M2's drain N2. The sink MF at the E
node returns what M2 and M3 bring there, and its gate follows N2 through the
level shift LS (one gain DAC unit, 0.7 nA), so the loop sets MF's current
and M2 carries the copy alone. The gain DAC lost its sinks: MF returns M3's
2·x·Iref at any E voltage, and whatever the DAC's source differs from a
sink would have ended in MF, which is no part of the translinear loop. M1
and M3 became plain diodes, because a diode through a cascode cannot give
both devices 0.2 V of VDS where VGS is under 0.4 V, which it is at ff_hot
(0.24 V for M1 with the input at its peak). The cascodes xc1 to xc3 on VCN
are gone, and with them the VDS of 3 to 54 mV that the headroom table gave
xc1 and xc3 at ff_hot.

The figures of each attempt name their runs. "signoff sim" means one run
of the bench at the corner with --samples 0 on the extracted core. "Deck
runs" are the bench decks, or short decks built from them, run with ngspice
on the same corner header and extracted core outside signoff; they are
named where they are used.

==  ================================================  ========================================================
#   Change                                            Figures and runs
==  ================================================  ========================================================
1   E-node sink with a replica follower at GEP, the   ac at tt before the lead (signoff sim): gain_1k
    DAC's sinks kept at 0.9 of the sources, 600 fF    +0.12 dB, fc 8.02 kHz, gain_1k_g16 -0.47 dB, fc_g16
    from N2 to ground, 288 fF lead on the mirror      7.98 kHz; imd at tt -43.1 dBc; noise at ss_cold
                                                      41.42 pA; I(VDD) 830.7 nA (.op at tt); expander g_f
                                                      -1.67°, -1.71°, -1.95° at tt, ss_cold, ff_hot (gpath
                                                      deck with the phase taken at EP)
2   M4 of three units with a cascode whose gate is    self-cascode w=24 l=1: M4 in triode, output 7.3 nA for
    DE: self-cascodes and a cascode with its well on  10; w=96 l=1: floor_delta 0.027 dB at 0.45 V (ss_cold)
    DE                                                but the gain at g = 1 spread from -0.11 to +0.11 dB over
                                                      the corners and rose 0.18 dB more from g = 1 to 1/16;
                                                      well on DE: 0.47 nA of junction current at ff_hot (floor
                                                      and ac deck runs)
3   M2 at 2·Ig_f to save 20 nA, M3 and M4 at three    ac at tt (signoff sim): gain_1k -0.55 dB, fc_g16
    units, a cascode on VCN at GEP                    9.71 kHz with 0.07 dB of peaking at g = 1/16
4   damping capacitor from N2 to E instead of to      fc_g16 7.92 kHz at tt, expander g_f -0.3° to -0.8° at
    ground                                            the three corners (ac and gpath deck runs)
5   M4 in weak inversion: 3, 6 and 12 units of w=8    inversion coefficient at 320 nA 0.16, 0.13 and 0.10 at
    l=4, with M1 or M3 grown to keep the gain         ss_cold; the expander's own gain change from g = 1 to
                                                      1/16 -0.85, -0.50 and -0.11 to -0.19 dB at tt; imd at
                                                      tt -40.5 dBc with three units and -37.8 dBc with
                                                      twelve and M2 at 2·Ig_f (deck runs)
6   kept: M2 at 3·Ig_f on two units, no DAC sinks,    the table below
    149 µm² from N2 to E, loop units as before
==  ================================================  ========================================================

Attempt 1 removed the remainder and the E-node lag at g = 1/16 (fc_g16
7.98 kHz), but it added 58 nA at tt against 50 allowed. By hand, the sink
loop's unity gain is gmF over the capacitance at N2 and its second pole is
gm2 over the E node's capacitance, which includes DE's through M3, so the
capacitor to ground must grow with gmF over gm2. The DAC's sinks at 0.9 kept
MF near M2's current; without them MF would carry eleven times M2's current
at g = 1/16.
Attempt 3 saved the current but slowed the E node, and the loop peaked at
g = 1/16. With the capacitor from N2 to E (attempt 4) MF's gate follows E at
high frequency, which damps the loop at every ratio of gmF to gm2, so the
DAC's sinks could go, which saves their 16.4 nA. That capacitor draws its
current through M2, so it adds a lag of about ω·C/gm2 at the E node, and
its size trades the cutoff at g = 1/16 against the products with the
following bias. Deck runs of the ac and imd_bias benches (ff_hot) gave:

=================  ========================  =====================================
N2 to E            fc_g16 tt, ss, ff (kHz)   imd_bias worse product, ff_hot (dBc)
=================  ========================  =====================================
10 x 10 um         7.56, 6.71, 8.53          -36.89 (signoff sim)
12.2 x 12.2 um     7.48, 6.62, 8.45          -37.17
14 x 14 um         7.36, 6.51, 8.35          -37.46
16 x 16 um         7.18, 6.34, 8.17          -37.83
20 x 20 um         6.64, 5.82, 7.62          -38.78
=================  ========================  =====================================

12.2 um keeps both figures at or better than the landed macro's (fc_g16
7.33, 6.54 and 8.24 kHz, imd_bias -37.09 dBc at ff_hot). 10 % steps of IG
and of the differential input, at g = 1/16 and 1 and at the three corners
(transient deck runs, a ramp of 1 µs), settle without ringing at N2, at
MF's gate and in M2's current: after an IG step none of them overshoots,
and after an input step N2 moves by at most 0.11 mV with one reversal. The
output overshoots by 3.3 to 4.5 % on the input step, against 4.3 % for an
ideal second-order Butterworth response.

Attempt 5 showed that the expander's own gain against g follows M4's
inversion level: with M4 at twelve units its gain moves by 0.1 to 0.2 dB
from g = 1 to 1/16. The capacitance of DE, however, reaches the E node
through M3, whose current does not follow the signal, and the E node's pole
gm2 over that capacitance moves with g: twelve units cost 4 dB of IMD at tt,
and three 1.6 dB. M4 therefore stays one unit, short of weak inversion
(inversion coefficient 0.234 at ss_cold, 0.177 at ff_hot), and the
expander's own gain falls 1.65 dB from g = 1 to 1/16 at tt (1.83 at ss_cold,
1.48 at ff_hot), against 2.37, 2.63 and 2.42 dB before, each taken as
Iout times the core's 3·Ig_f over I2 from the operating points at the two
values of g (deck runs). Weak inversion for M4 needs the E node faster,
which is more current in M2.

Figures of the kept circuit, one `signoff sim` each (--samples 0, extracted
core, gain code 39, cutoff code 16), against the same runs on the landed
circuits:

=========================================  ======================  ======================
Figure                                     before                  after
=========================================  ======================  ======================
gain_1k, tt / ss_cold / ff_hot (ac)        +0.01 / -0.05 / -0.06   +0.00 / -0.09 / +0.06
fc, tt / ss_cold / ff_hot (ac)             8.00 / 7.07 / 9.07 kHz  8.02 / 7.09 / 9.10 kHz
gain_1k_g16 (ac)                           -1.21 / -1.34 / -1.39   -0.39 / -0.44 / -0.36
fc_g16 (ac)                                7.33 / 6.54 / 8.24 kHz  7.49 / 6.63 / 8.46 kHz
worse product, tt (imd)                    -41.95 dBc              -41.95 dBc
worse product, 10 nA/g_f, tt (imd_bias)    -38.42 dBc (deck run)   -38.90 dBc
the same, ff_hot                           -37.09 dBc              -37.18 dBc
noise, ss_cold (noise)                     40.99 pA                40.65 pA
supply current, tt (idd)                   772.8 nA                814.6 nA
expander g_f phase, tt / ss / ff           -0.74 / -0.69 / -1.00°  -0.93 / -1.02 / -0.84°
output floor at 0.55 V, tt / ss / ff       not measured            0.055 / 0.061 / 0.047 dB
=========================================  ======================  ======================

The expander's g_f phase is taken at the follower M2, from AEP to EP, in a
copy of the gpath deck (deck runs); the gpath bench itself still takes
AEP less GEP, which is now the core's copies under the cascode xkg and reads
-5.1°, -4.5° and -5.8° with a gain of 2.1. The supply grew by 41.8 nA: the
mirror's copy into M2 (2 × 28.8 nA at tt) and 1.4 nA for the two level
shifts, less the 18.6 nA that fed the DAC's sinks. The
noise contributor list at ss_cold gives the Ig_f mirror's four pfets 0.8 %
of the summed device power each, and the DAC's former sinks had 1.1 % each;
MF, LS and xkg give 0.2 % together.

The noise bench at tt gives 39.06 pA. The trim bench at ss_cold
(--samples 0) trimmed to cutoff code 24 and gain code 39, +0.08 dB at
27 C, and held both within 7.87 to 8.11 kHz and -0.05 to +0.18 dB at the
four points at g = 1. At g = 1/16 the gain stays within -0.41 to -0.21 dB,
and fc_g16 reads 7.29 to 7.58 kHz, under the 7.6 kHz of cutoff_low_g at all
four points.

The same bench with 30 seeds at ss_cold (signoff sim --samples 30) passed
every seed at g = 1, with the trimmed gain at 0 C and 1.5 V at -0.06 dB on
average (σ 0.07 dB). At g = 1/16, with both codes held, 28 of the 30 seeds
stay within ±0.7 dB (-2.16 to -0.02 dB, σ 0.36 dB), and the gain change
from g = 1 to 1/16 has σ 0.39 dB, against 1.75 dB in the review's run on
the landed macro. The seed at -2.16 dB is also the one whose g_f at g = 1/16
reads 0.005 instead of 0.08, the generator's own offset (the review's W3),
and that offset spreads fc_g16 from 1.15 to 7.61 kHz, so trim_yield, which
now counts g = 1/16, reads 2 of 30. No seed lacked an operating point.

A deck run of the operating points at g = 1 and 1/16 on the same 30 seeds
at ss_cold (the corner's mismatch switched on, seeds 1 to 30) compares M2's
current with the core's 3·Ig_f under xkg. Their ratio is 0.993 with σ
3.4 % at g = 1, a gain factor that the trim takes out, and it changes by
σ 0.81 % from g = 1 to 1/16. Read as a remainder, that is σ 0.016 nA
against the 2.22 nA that M2 carries at g = 1/16, under the 1.5 % of the
rule over g. The expander's own gain change from g = 1 to 1/16 on these
seeds is -1.85 dB on average with σ 0.28 dB, the mean being M4's inversion
level (below).

Headroom over g
---------------

The headroom table of scripts/budgets.py (ss_cold and ff_hot, g = 1 and
1/16, at rest and with the input at ±94.5 % of its bias) leaves two
expander devices short of 0.12 V plus 80 mV, both set by the level VLE:

* MF, with E at its lowest: 0.150 V at ss_cold and 0.030 V at ff_hot, g = 1,
  on the side whose input is 5.5 % of its bias. E sits VLE plus
  VGS1(I2) less VGS2(3·Ig_f), and the trough takes 84 to 88 mV off it. MF in
  triode only raises its gate; M2's current stays the mirror's.
* xvl, the VLE diode itself: 0.127 V at ff_hot, g = 1, as before.

Every other expander and gain DAC device keeps 0.2 V or more, the input
mirror and the Ig_f mirror with cascodes grown to w=24 and w=16 (0.205 V
at ss_cold, g = 1/16, against 0.164 V), and the gain DAC's SUM cascode at
w=2 l=2 (0.216 V against 0.182 V). The core's copies at GEP sit at 0.26 to
0.41 V over the corners and g, off the signal; on the E node they used to
share they fell to 0.043 V at ff_hot.

A saturated sink at E needs VLE at 0.29 V or more at every corner, and the
output device then sits on that level. With a cascode above it, M4 and the
cascode would need VLE + 0.4 V under the 0.6 V pin of the benches, which no
VLE allows once E is held; lowering VLE only moves MF further into triode.
The level stays as it was.

Output floor
------------

M4 stays without a cascode, and the floor bench (benches/floor.sp, own row
output_floor) holds the pins at 0.55 V through 1 kΩ. The 1 kHz gain there
differs from that at 0.6 V by 0.055, 0.061 and 0.047 dB at tt, ss_cold and
ff_hot (signoff sim), the larger of g = 1 and g = 1/16 with 160 nA a side,
against 0.1 dB. At 0.5 V the same deck gave 0.115, 0.129 and 0.099 dB at
tt, ss_cold and ff_hot (deck runs), through M4's VA of about 6.6 V. A
cascode whose gate follows DE cannot do better while VLE holds E: a
self-cascode leaves M4 in triode (attempt 2), and a gate lifted by a diode
above DE puts M4's drain 0.3 to 0.4 V over VLE, which moves the floor to
0.7 V at ss_cold by hand.

Compressor with its follower on a flipped follower
--------------------------------------------------

The follower M2 of each compressor loop carried 4·Iref plus the core's two
Ig_f copies on X less the GMC mirror's copies into M3, so the mismatch of
those copies, a current that scales with g, moved the gain between g = 1
and g = 1/16. Its input diode M1 sat on VCN cascodes that left it in the
linear region at the 311 nA peak at g = 1/16 and left its cascode with no
VDS at the 0.55 nA trough at ff, 70 C, and M1 itself (w/l 2) reached an
inversion coefficient of 0.23 at 320 nA (QUOTL budgets, weak-inversion
table). The compressor now works as follows:

* M2's drain is fed 3·Iref from a pfet Iref line, and the sink on X has its
  gate one level shift below M2's drain node HP (a flipped follower), so M2
  carries its feed alone. The core's two copies on X stay: they take M3's
  current as g moves, so the follower loop only corrects their difference
  from the GMC copies.
* M1 (eight w=8 l=2 units, w/l 32) has its gate on a line G driven by a
  follower from INP, and its drain on INP through a cascode whose gate is
  INP. M2's cascode has its gate on INP too, and both cascodes have 1/25.6
  of their device's w/l, so M1 and M2 share one VDS at every input current
  and g.
* M3 is a plain diode at 3·Ig_f (three GMC copies a side), paired with the
  three M4 units. A cascode on M3 would have to share M3's own VGS, which is
  0.22 V at g = 1/16 at ff, 70 C.

The attempts, each with the runs that gave its figures (signoff sim,
--samples 0, extracted core, gain code 39 unless stated; block runs are
decks of the compressor alone under build/, with ideal Ig_f and Iref):

=========================================================  =====================================================
Attempt                                                    Figures and runs
=========================================================  =====================================================
1. flipped follower on X, input follower, M1 three w=8     noise 40.93 pA (noise, ss_cold); supply 811.0 nA
   l=4 units, M2 nine units at 3·Iref, M3 at 2·Ig_f         (idd, tt); gain at 1 kHz -0.64, -0.80, -0.54 dB and
                                                           at g = 1/16 -2.66, -2.99, -2.60 dB (ac, tt, ss_cold,
                                                           ff_hot); compressor g_f -0.96, -0.66, -1.24 degrees
                                                           (gpath); M1's inversion coefficient 0.16 at ss_cold,
                                                           over the 0.1 allowed
2. M1 eight w=8 l=2 units, M2 24 units                     inversion coefficient 0.091; noise 41.48 pA (noise,
                                                           ss_cold); gain -0.74 dB and -3.58 dB at g = 1/16 (ac,
                                                           tt)
3. M3 at 3·Ig_f                                            noise 41.08 pA (noise, ss_cold); compressor g_f +0.26
                                                           degrees (gpath, tt)
4. level shift at half of Iref, output mirror w=48 and     noise 40.99 pA (noise, ss_cold); supply 822.4 nA
   its cascode w=8                                         (idd, tt)
5. HP capacitor 3.2 pF, then 2.6 pF                        noise 41.02 pA, then 41.00 pA (noise, ss_cold)
6. operating-point fixes (next paragraph), kept            the table below
=========================================================  =====================================================

The first flipped follower had no feed-forward: the core's copies were to
go, and the follower loop alone had to absorb M3's current as g moved. With
0.5 pF on HP it oscillated at 125 kHz at g = 1 (block runs, step of the
input), and once stable its tenfold gain at 5 kHz added about 4 degrees of
lead to the compressor's g_f (block runs). The copies therefore stay on X.
Two sizes of the earlier attempts left QUOTL budgets' operating point
at ff, 70 C and g = 1/16 to ngspice's true gmin stepping after its dynamic
gmin stepping failed, which the script refuses: a follower of w=3 l=2 and a
level shift sunk by two w=4 l=8 devices in series. The follower is w=6 l=4
and the level shift's sink one w=4 l=18 device, and every one of the
script's ten operating points now converges. Small size changes elsewhere
(the GMC copies' cascode at w=8 to 16, the sink at l=16 or l=20) moved the
failure back and forth between the two points at g = 1/16 at ff, 70 C, so
the operating point there should be watched when the core or the expander
change.

Figures of attempt 6, against the landed circuits (the same benches, runs
base and x under build/; the imd_bias and gpath figures of the landed
circuits are those of the earlier entries):

=====================================  =======================  =======================
Figure                                 landed                   attempt 6
=====================================  =======================  =======================
gain at 1 kHz, tt, ss_cold, ff_hot     +0.01, -0.05, -0.06 dB   -0.67, -0.86, -0.56 dB
cutoff, tt, ss_cold, ff_hot            8.00, 7.07, 9.07 kHz     8.14, 7.17, 9.28 kHz
gain at g = 1/16                       -1.21, -1.34, -1.39 dB   -3.50, -3.94, -3.35 dB
cutoff at g = 1/16                     7.33, 6.54, 8.24 kHz     7.59, 6.76, 8.60 kHz
products, imd, tt                      -41.95, -49.65 dBc       -45.02, -46.60 dBc
worse product, imd_bias, tt, ff_hot    -38.4, -37.1 dBc         -39.21, -38.22 dBc
noise, ss_cold                         40.99 pA                 40.98 pA
supply, idd, tt                        772.8 nA                 821.8 nA
compressor g_f at 5.12 kHz (gpath)     -1.22, -0.81, -1.80 deg  +0.53, +1.01, +0.07 deg
=====================================  =======================  =======================

The gain at 1 kHz dropped by about 0.7 dB at g = 1. The landed compressor
gave I* 4 % above 3·Iin·Ig_f/Iref in the macro (.op at tt), the default gain
code had been centred on that error, and the new compressor gives I* 1.4 %
under it (the same .op). The same ac decks with gain code 48 (copies of the
bench's netlists under build/, ngspice run directly) read +0.02, -0.17 and
+0.13 dB at g = 1 and -2.98, -3.43 and -2.89 dB at g = 1/16; with code 39
the gain row misses at ss_cold. The gain at g = 1/16 moved by a further 1.6
dB against g = 1 because the landed compressor's error over g (block runs:
+1.52 dB on its DC ratio and +2.41 dB on its incremental gain from g = 1 to
1/16 at tt, against 3·g) had covered part of the expander's (-3.13 dB, entry
Gain against g). The new compressor changes by +0.26 and +0.56 dB over the
same range (block runs, tt; +0.28 and +0.60 dB at ss_cold, +0.23 and +0.54
dB at ff_hot). What is left is n growing with the current density inside
weak inversion: M1 runs at 0.31 nA per square at g = 1 and at 5 nA per
square at g = 1/16, and M4's density stays put.

Thirty seeded mismatch samples of the compressor at ss, 1.5 V, 0 C (block
runs with unit copies standing in for the generator's, build/mc) gave:

========================================================  ===============  ===============
Figure                                                    landed           attempt 6
========================================================  ===============  ===============
change of M2's current from g = 1 to 1/16, sigma          1.39 nA          0.000 nA
M2's current less its pfet feed at g = 1/16               not applicable   -7.0 pA, sigma 0.03 pA
change of the incremental gain from g = 1 to 1/16         +2.78 dB,        +0.93 dB,
                                                          sigma 0.23 dB    sigma 0.17 dB
========================================================  ===============  ===============

No g-scaled branch of the compressor now carries a difference of bias
currents: M3 takes the GMC copies alone and M2 its feed alone, and the X
node's sink takes the rest.

Stability was shown with transients of the macro (decks under build/steps
made from the ac bench's netlists): steps of 10 % of the differential input
and of IG at g = 1 and 1/16 at the three corners. On the input steps the
output overshoots by 3.8 to 4.6 %, G by 23 to 31 % and X by 11 to 27 %, and
both settle to 5 % within 28 us at g = 1 and 10 us at g = 1/16; HP and the
level-shifted node move by under 0.3 mV. On the IG steps no compressor node
overshoots. The follower loop, broken at the sink's gate, has 52 degrees of
phase margin at g = 1 and 60 at g = 1/16 at every corner (block runs).

The headroom table of QUOTL budgets (x run) lists 6, 11, 4 and 6 compressor
devices under 80 mV of margin at ss_cold g = 1, ss_cold g = 1/16, ff_hot
g = 1 and ff_hot g = 1/16, against 13, 28, 14 and 29 before, and M1's
inversion coefficient at 320 nA is 0.091 at ss_cold and 0.080 at ff_hot
(0.23 and 0.18 before). The rule is still missed in four places:

* X's sink keeps 0.135 V at rest and 5 mV at the 0.55 nA trough at g = 1
  at ff, 70 C. X rests on VLC (0.14 V there), and at the trough it falls by
  n·UT·ln 18 with M1's VGS. Lifting VLC would take the room that M4 and its
  cascode need under the output mirror at ss, 0 C and 1.5 V.
* M4 keeps 0.166 to 0.19 V at g = 1/16 at ss, 0 C, and the output mirror
  0.174 to 0.185 V at the peaks at ss, 0 C, because VLC rises by 40 mV at
  g = 1/16 with M1's current and the mirror's diode sits at VDD less 0.85 V.
* xpoc_n keeps 0.138 V at the 1.6 nA trough at ff, 70 C, and xvl 0.14 V
  (its own VGS, as before).
* A diode and its cascode share the diode's VGS, so no cascode on M3 can
  keep 0.2 V each; M3 is a plain diode at 0.21 V or more.

INP now sits one follower VGS higher: 0.91 V at tt and 1.06 V at ss, 0 C at
g = 1, and up to 1.23 V at the 311 nA peak at g = 1/16 at ss, 0 C (block
runs).

The flipped-follower compressor was not kept. The whole sign-off run of
its last state (commit 11704e1, gain code 48, `signoff run`, --samples 0)
failed on model_agreement: 3.27 dB at ff_hot (1.73 at tt, 0.17 at
ss_cold), the model giving -40.49 and -49.30 dBc for the difference and sum
products against the transistors' -44.04 and -43.76 dBc. The same run gave
gain_1k_low_g -1.68 to -2.49 dB, where the former compressor with the same
core and expander (commit 3e67779, gain code 39, ac bench, signoff sim,
--samples 0) gives -0.52 to -0.62 dB, and model_agreement 1.65, 1.39 and
1.64 dB at tt, ss_cold and ff_hot (model bench, signoff sim). The macro
therefore carries the former compressor (the netlist of commit b3f154b) and
gain code 39 again. That compressor's remainder in M2 (sigma 1.39 nA of
change from g = 1 to 1/16 over 30 seeds, table above), its input devices
at an inversion coefficient of 0.23 and its error over g, which covers part
of the expander's, stand in signoff/pending. The attempt's netlist stays
in the history (commit 37b0d1a) as the start of the next compressor: the
model must first follow its response, and the expander's own error over g
must be removed with it, since the two were found to offset each other.

The low end of g after the revision
-----------------------------------

With the generator, the cutoff DAC and the expander of this revision and
the former compressor, `make low-g` (signoff sim, --samples 0, extracted
core, commit db5c459) gives the 1 kHz gain at g = 1/16 at -0.56, -0.62
and -0.52 dB at tt, ss_cold and ff_hot, within the gain row, where the
landed macro gave -1.21 to -1.39 dB. The gain over g is no longer
monotonic: it falls to -0.63, -0.71 and -0.58 dB at g = 1/8 and rises again
towards g = 1/16, so the row misses by 12 mdB at g = 1/8 at ss_cold (and
by 50 mdB at ff with 1.5 V and 0 C, `make crossings`). The cutoff at
g = 1/16 is 7.19, 6.38 and 8.03 kHz, against 7.33, 6.54 and 8.24 kHz on
the landed macro: the remainders of W2 and W3 had raised g_f at g = 1/16,
and with it every pole that follows Ig_f.

imd_bias with the mean of g at 1/16 gives -33.5, -33.9 and -32.8 dBc at
tt, ss_cold and ff_hot, under -36 dBc, and -40.9, -42.9 and -39.2 dBc with
the mean at 1/4. The generator's revision alone gave -36.58 dBc at tt at a
mean of 1/16 (entry Generator input without a remainder), so the 3 dB came
with the expander's revision. Its damping capacitor from N2 to E adds a lag
of about ω·C/gm2 at E by hand, sixteen times larger at g = 1/16, which is
the first suspect; no run has isolated it yet. The imd bench at the specification's point is unchanged (-42.58
dBc at tt), and the model's agreement there stays at 1.39 to 1.65 dB
(`signoff run`). Both figures at the low end stand in signoff/pending for
the next revision, whose response budget at g = 1/16 comes first.

Gain DAC reference diodes drawn once by the mismatch model
----------------------------------------------------------

The gain DAC's reference diodes were one instance each with m=14 and m=56,
so the kit's mismatch model drew one value for a whole diode with the
sigma of a single unit, while the base and the bits are separate units.
That overstated the spread of the DAC's full scale. Each diode is now
fourteen or fifty-six separate unit instances. The sign-off runs before and
after (commits db5c459 and 72af6ad) give the same figures at every corner
at --samples 0. Over the 30 yield seeds at ss_cold the untrimmed gain's
sigma went from 1.47 to 1.44 dB and the trimmed gain from -0.09 dB mean,
sigma 0.11 dB, to -0.08 dB, sigma 0.10 dB. The gain codes now run from 8 to
90, against 5 to 87 before.

Pin table and overload text that misled a user
----------------------------------------------

Three statements of the README and the datasheet were wrong, each shown by
a deck that the project does not keep. No circuit changed.

The output pins were given a range of 0.55 V to VDD, but no bench runs them
above 0.6 V, and the 1 kHz gain rises with the pin voltage through the
channel-length modulation of M4, which has no cascode. The floor bench's
slope (0.115 dB from 0.5 to 0.6 V at tt, deck run in the entry Output
floor) carried to 1.8 V gives about +1.3 dB by hand, outside the gain row.
The range is now 0.55 to 0.6 V, where every figure holds.

The overload deck measured INP's return above 0.2 V from 3.41667 ms, where
the input current is at +20 nA and falling, not from 3.91667 ms, where it
turns positive (11/12 of the cycle). The recovery row read 500 µs long. The
deck now counts from 3.91667 ms, and the row is the recorded run's crossing
less 500 µs: 76, 80 and 70 µs at tt, ss_cold and ff_hot. The deck now errors
when the last crossing comes before the current turns positive, which would
mean that the pin never fell in the last cycle.

The pin tables named no limit on the capacitance of the input source, while
with the 10 nA/g_f bias that capacitance takes C·n·UT·d(ln Iin)/dt from the
input diode and raises the intermodulation. Every bench uses 0.5 pF, so none
could show it. The datasheet and the README now ask for 0.5 pF or less.
