* Behavioural stand-in for the quotl macro

* The filter is a linear Butterworth section whose cutoff follows the trim code
* the way Io(code) does, with small supply and temperature terms. It holds no
* transistors and serves only to exercise the trim bench.

.subckt quotl VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
.param fc_mid=8600 gain=0.985 offset=0.3n

* input pins near VGS
vsensep INP inp_load 0
rinp inp_load inp_bias 3.6meg
vinp inp_bias VSS 0.36
vsensen INN inn_load 0
rinn inn_load inn_bias 3.6meg
vinn inn_bias VSS 0.36

* reference pins and supply load
riref IREF iref_bias 3.6meg
viref iref_bias VSS 0.36
rig IG ig_bias 3.6meg
vig ig_bias VSS 0.36
rvdd VDD VSS 3meg

* trim code decode
rtrim4 TRIM4 VSS 1g
rtrim3 TRIM3 VSS 1g
rtrim2 TRIM2 VSS 1g
rtrim1 TRIM1 VSS 1g
rtrim0 TRIM0 VSS 1g
bcode code VSS v = (v(TRIM4,VSS) > v(VDD,VSS)/2 ? 16 : 0) + (v(TRIM3,VSS) > v(VDD,VSS)/2 ? 8 : 0)
+ + (v(TRIM2,VSS) > v(VDD,VSS)/2 ? 4 : 0) + (v(TRIM1,VSS) > v(VDD,VSS)/2 ? 2 : 0)
+ + (v(TRIM0,VSS) > v(VDD,VSS)/2 ? 1 : 0)
bomega omega VSS v = 6.2831853*fc_mid*(0.75 + v(code,VSS)/62)*(1 + 0.01*(v(VDD,VSS) - 1.8))*(1 + 2e-4*(temper - 27))

* input current as volts, 1 V per 10 nA
bin u VSS v = 1e8*(i(vsensep) - i(vsensen))

xcore u omega VSS state standin_core

* outputs sink 10 nA each plus half the differential signal
bop OUTP VSS i = 10n + 0.5*(gain*1e-8*v(state,VSS) + offset)
bon OUTN VSS i = 10n - 0.5*(gain*1e-8*v(state,VSS) + offset)
.ends quotl

.subckt standin_core u omega VSS state
c1p c1p VSS 1n
c2p state VSS 1n
b1 VSS c1p i = 1n*v(omega,VSS)*(v(u,VSS) - 1.41421356*v(c1p,VSS) - v(state,VSS))
b2 VSS state i = 1n*v(omega,VSS)*v(c1p,VSS)

* Leak both states to avoid a structurally singular matrix at the first iteration.
rleak1 c1p VSS 1e12
rleak2 state VSS 1e12
.ends standin_core
