QUOTL intermodulation with the input bias following g
.include ../circuits/quotl.spice

* supply, trim code 16 and gain code 39
vdd VDD 0 {vdd}
vss VSS 0 0
vt4 T4 0 {vdd}
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
rt4 T4 TRIM4 1k
rt3 T3 TRIM3 1k
rt2 T2 TRIM2 1k
rt1 T1 TRIM1 1k
rt0 T0 TRIM0 1k
* gain code as a parameter, so that a run can sweep it
.param gain_code=39
.func gbit(n) {floor(gain_code/2**n) - 2*floor(gain_code/2**(n+1))}
vgt6 GT6 0 {vdd*gbit(6)}
vgt5 GT5 0 {vdd*gbit(5)}
vgt4 GT4 0 {vdd*gbit(4)}
vgt3 GT3 0 {vdd*gbit(3)}
vgt2 GT2 0 {vdd*gbit(2)}
vgt1 GT1 0 {vdd*gbit(1)}
vgt0 GT0 0 {vdd*gbit(0)}
rgt6 GT6 GTRIM6 1k
rgt5 GT5 GTRIM5 1k
rgt4 GT4 GTRIM4 1k
rgt3 GT3 GTRIM3 1k
rgt2 GT2 GTRIM2 1k
rgt1 GT1 GTRIM1 1k
rgt0 GT0 GTRIM0 1k

* mean of g as a parameter, so that a run can take it to the low end of g
.param g_mean=0.8

* g low-passed at 5.65 kHz, the generator's own pole at the trimmed code
bgl GL 0 v = g_mean*(1+0.2*sin(2*3.14159265358979*5120*time))
rgl GL GF 28.2k
cgl GF 0 1n

* input tone, 5.6 kHz on a bias of 10 nA/g_f per side
* The tone is 4 nA/g_mean, 5 nA at the default mean, so that the core sees the
* same states whatever the mean of g is.
binp 0 INP i = 10n/v(GF) + 4n/g_mean*sin(2*3.14159265358979*5600*time)
rinp INP 0 10g
cinp INP 0 0.5p
binn 0 INN i = 10n/v(GF) - 4n/g_mean*sin(2*3.14159265358979*5600*time)
rinn INN 0 10g
cinn INN 0 0.5p

* PTAT reference and g = g_mean·(1 + 0.2·sin) at 5.12 kHz
bref 0 IREF i = 10n*(temper+273.15)/300.15
rref IREF 0 10g
cref IREF 0 0.5p
bg 0 IG i = 10n*(temper+273.15)/300.15*g_mean*(1+0.2*sin(2*3.14159265358979*5120*time))
rg IG 0 10g
cg IG 0 0.5p

* outputs held at 0.6 V, current sensed
vop OUTPS 0 0.6
rop OUTP OUTPS 100k
cop OUTP 0 1p
von OUTNS 0 0.6
ron OUTN OUTNS 100k
con OUTN 0 1p

xdut VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 quotl

.options abstol=1e-15 reltol=1e-4 method=gear
.control
* check the operating point
op
let op_c1p_v = v(xdut.xcore.c1p)
let op_idd_na = -i(vdd)*1e9
print op_c1p_v op_idd_na
if op_c1p_v < 0.25 or op_c1p_v > 0.7
  echo ERROR: the operating point failed, C1P is off its bias
end

* run 2 ms of settling and one 6.25 ms common period
save i(vop) i(von) v(xdut.cg) v(xdut.a1p) v(xdut.a1n)
tran 0.5u 8.25m 0 0.5u
let iout = i(von) - i(vop)
let gf = exp(v(xdut.cg)/0.0388)
wrdata imd.txt iout gf

* trough of integrator 1's input, as the voltage of its diode
meas tran a1p_min_v min v(xdut.a1p) from=2m to=8.25m
meas tran a1n_min_v min v(xdut.a1n) from=2m to=8.25m
.endc
.end
